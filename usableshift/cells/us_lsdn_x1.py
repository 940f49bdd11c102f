from usableshift.draw import (Canvas, Row, boundary, bridged_output_inverter, diffusion_contacts,
                              gate_contact, pin, rails, substrate_ties, thick_oxide, thin_rows,
                              thin_wells)

NAME = "us_lsdn_x1"
WIDTH_SITES = 8
THICK_FINGERS = 2
NMOS_WIDTH = 740
PMOS_WIDTH = 1120


def build(template):
    rules = template.rules
    thick = template.thick
    canvas = Canvas(NAME, WIDTH_SITES * template.site.width, template)
    lower = canvas.half(upper=False)
    m1 = "Metal1.drawing"
    poly = "GatPoly.drawing"
    cont = rules.contact_size
    vdd_y = canvas.height // 2
    tie_top = template.ties.activ_half_height
    nwell_bottom = template.thin.nwell_bottom

    boundary(canvas)
    rails(canvas)
    substrate_ties(canvas)
    thin_wells(canvas)

    # THICK INVERTER ON VDD IN THE LOWER ROW
    # The 3.3 V input only meets thick gates. The NMOS sits below the thin NWell
    # band (NW.d1) and the PMOS inside it (NW.c1), both under one ThickGateOx that
    # clears the substrate and NWell ties (TGO.b).
    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    thick_nmos = (max(tie_top + thick.tgo_thin_activ_space, thick.tgo_side_margin) + reach,
                  nwell_bottom - rules.nwell_thick_nplus_space)
    thick_pmos = (nwell_bottom + thick.thick_pmos_nwell_enclosure,
                  vdd_y - template.ties.activ_half_height - thick.tgo_thin_activ_space - reach)
    inverter = Row(thick.thick_nmos_side_margin, THICK_FINGERS, template,
                   gate_length=rules.hv_nmos_length)
    activ = []
    for y0, y1 in (thick_nmos, thick_pmos):
        activ.append(lower.box("Activ.drawing", inverter.x0, y0, inverter.x1, y1))
    thick_oxide(lower, activ, template)
    for index in range(THICK_FINGERS):
        g0, g1 = inverter.gate(index)
        lower.box(poly, g0, thick_nmos[0] - rules.poly_endcap, g1, thick_pmos[1] + rules.poly_endcap)

    # sources on the outer columns, ab on the middle one
    for column in (0, 2):
        strap = diffusion_contacts(lower, inverter.contact_x(column), *thick_nmos, template)
        lower.box(m1, strap[0], 0, strap[2], strap[3])
        nmos_source_top = strap[3]
        strap = diffusion_contacts(lower, inverter.contact_x(column), *thick_pmos, template)
        lower.box(m1, strap[0], strap[1], strap[2], vdd_y)
        pmos_source_bottom = strap[1]
    ab_nmos = diffusion_contacts(lower, inverter.contact_x(1), *thick_nmos, template)
    ab_pmos = diffusion_contacts(lower, inverter.contact_x(1), *thick_pmos, template)
    lower.box(m1, ab_nmos[0], ab_nmos[1], ab_nmos[2], ab_pmos[3])

    # gate bar and the A head between the rows
    a_contact_y = nmos_source_top + rules.metal1_space + rules.metal1_endcap
    a_contact_x = inverter.contact_x(0)
    gate_contact(lower, a_contact_x, a_contact_y, template)
    bar = (a_contact_y - rules.poly_contact_enclosure, a_contact_y + cont + rules.poly_contact_enclosure)
    lower.box(poly, a_contact_x, bar[0], inverter.gate(THICK_FINGERS - 1)[1], bar[1])
    pin_width = template.pins.min_width
    pin_height = template.pins.min_height + 110
    pin(canvas, "A", "Metal1", (a_contact_x + cont - pin_width, a_contact_y - rules.metal1_endcap,
                                a_contact_x + cont, a_contact_y - rules.metal1_endcap + pin_height))

    # ab on to the bridge head right of the thick devices
    ab_y = pmos_source_bottom - rules.metal1_space - cont
    bridge_contact = inverter.x1 + rules.poly_contact_activ_space
    bridge_head = gate_contact(lower, bridge_contact, ab_y, template)
    lower.box(m1, ab_nmos[0], ab_y, bridge_contact + cont + rules.metal1_endcap, ab_y + cont)

    # THIN OUTPUT INVERTER IN THE UPPER ROW
    bridged_output_inverter(canvas, bridge_head, *thin_rows(template, NMOS_WIDTH, PMOS_WIDTH))
    return canvas
