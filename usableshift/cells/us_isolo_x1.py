from usableshift.draw import (Canvas, Row, boundary, bridged_output_inverter, diffusion_contacts,
                              gate_contact, pin, rails, substrate_ties, thin_rows, thin_wells)

NAME = "us_isolo_x1"
WIDTH_SITES = 4
NMOS_WIDTH = 740
PMOS_WIDTH = 1120
ACTIV_LEFT = 120


def build(template):
    rules = template.rules
    canvas = Canvas(NAME, WIDTH_SITES * template.site.width, template)
    lower = canvas.half(upper=False)
    m1 = "Metal1.drawing"
    poly = "GatPoly.drawing"
    cont = rules.contact_size

    boundary(canvas)
    rails(canvas)
    substrate_ties(canvas)
    thin_wells(canvas)

    nmos, pmos = thin_rows(template, NMOS_WIDTH, PMOS_WIDTH)
    vdd_y = canvas.height // 2

    # NAND2 IN THE LOWER ROW
    # NMOS: VSS | A | mid | EN | Z   PMOS: VDD | A | Z | EN | VDD
    nand = Row(ACTIV_LEFT, 2, template)
    for y0, y1 in (nmos, pmos):
        lower.box("Activ.drawing", nand.x0, y0, nand.x1, y1)
    for index in range(2):
        g0, g1 = nand.gate(index)
        lower.box(poly, g0, nmos[0] - rules.poly_endcap, g1, pmos[1] + rules.poly_endcap)

    vss_strap = diffusion_contacts(lower, nand.contact_x(0), *nmos, template)
    lower.box(m1, vss_strap[0], 0, vss_strap[2], vss_strap[3])
    z_nmos = diffusion_contacts(lower, nand.contact_x(2), *nmos, template)
    for column in (0, 2):
        strap = diffusion_contacts(lower, nand.contact_x(column), *pmos, template)
        lower.box(m1, strap[0], strap[1], strap[2], vdd_y)
    z_pmos = diffusion_contacts(lower, nand.contact_x(1), *pmos, template)

    # gate heads between the rows, turned away from the Z column
    head_y = max(nmos[1] + rules.poly_contact_activ_space,
                 vss_strap[3] + rules.metal1_space + rules.metal1_endcap)
    a_gate = nand.gate(0)
    a_contact = a_gate[1] - rules.poly_contact_enclosure - cont
    gate_contact(lower, a_contact, head_y, template)
    en_gate = nand.gate(1)
    en_contact = en_gate[0] + rules.poly_contact_enclosure
    gate_contact(lower, en_contact, head_y, template)

    pin_height = template.pins.min_height + 110
    pin_width = template.pins.min_width
    pin(canvas, "A", "Metal1", (a_contact + cont - pin_width, head_y - rules.metal1_endcap,
                                a_contact + cont, head_y - rules.metal1_endcap + pin_height))
    pin(canvas, "EN", "Metal1", (en_contact, head_y - rules.metal1_endcap,
                                 en_contact + pin_width, head_y - rules.metal1_endcap + pin_height))

    # Z: PMOS drain column down to the NMOS drain and on to the bridge head
    bridge_contact = nand.x1 + rules.poly_activ_space + rules.poly_contact_enclosure
    bridge_contact_y = (nmos[0] + nmos[1] - cont) // 2
    bridge_head = gate_contact(lower, bridge_contact, bridge_contact_y, template)
    lower.box(m1, z_pmos[0], z_nmos[1], z_pmos[2], z_pmos[3])
    lower.box(m1, z_pmos[0], z_nmos[1], bridge_contact + cont + rules.metal1_endcap, z_nmos[3])

    bridged_output_inverter(canvas, bridge_head, nmos, pmos)
    return canvas
