from usableshift.cells import shifter_core
from usableshift.draw import Canvas, diffusion_contacts, gate_contact, pin

NAME = "us_lsup_x1"
WIDTH_SITES = 24

OUTPUT_PMOS_WIDTH = 1440
OUTPUT_PMOS_SOURCE = 400    # wider than a contact needs, so that MP2 clears the gate
OUTPUT_NMOS_FINGER = 370    # two fingers


def build(template):
    rules = template.rules
    thick = template.thick
    canvas = Canvas(NAME, WIDTH_SITES * template.site.width, template)
    lower = canvas.half(upper=False)
    m1 = "Metal1.drawing"
    poly = "GatPoly.drawing"
    activ = "Activ.drawing"
    cont = rules.contact_size
    enclosure = rules.activ_contact_enclosure
    space = rules.metal1_space
    endcap = rules.metal1_endcap
    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    pin_width = template.pins.min_width

    core = shifter_core.draw(canvas, OUTPUT_PMOS_WIDTH)
    x_wire = core.x_wire

    # OUTPUT PMOS: VDDH | gate X | Y, with MP2 standing on its source
    output_x0 = core.load2[0]
    output_gate = (output_x0 + OUTPUT_PMOS_SOURCE, output_x0 + OUTPUT_PMOS_SOURCE + rules.hv_pmos_length)
    output_x1 = output_gate[1] + rules.contact_gate_space + cont + enclosure
    output_y = core.source_y
    lower.box(activ, output_x0, output_y[0], output_x1, output_y[1])
    lower.box(poly, core.lane2[0], core.load2_gate[0], output_gate[1], core.load2_gate[1])
    lower.box(poly, output_gate[0], output_y[0] - rules.poly_endcap, output_gate[1], core.load2_gate[1])
    drain = diffusion_contacts(lower, output_gate[1] + rules.contact_gate_space, *output_y, template)

    nwell_right = output_x1 + thick.thick_pmos_nwell_enclosure
    lower.box("NWell.drawing", core.nwell_left, shifter_core.VDDH_NWELL_BOTTOM, nwell_right,
              canvas.height - shifter_core.VDDH_NWELL_BOTTOM)
    psd_margin = rules.psd_thick_gate_space
    lower.box("pSD.drawing", core.load1[0] - psd_margin, output_y[0] - psd_margin,
              output_x1 + rules.psd_pplus_enclosure, core.load2_top + psd_margin)

    # OUTPUT NMOS
    # Two horizontal fingers, VSS | X | Y | X | VSS from the bottom, joined by a
    # poly spine that is contacted on the X wire.
    nmos = (nwell_right + rules.nwell_thick_nplus_space,
            nwell_right + rules.nwell_thick_nplus_space + OUTPUT_NMOS_FINGER)
    end = enclosure + cont + rules.contact_gate_space
    rows = []
    y = core.pulldown_y[0]
    for size in (end, rules.hv_nmos_length, 2 * rules.contact_gate_space + cont,
                 rules.hv_nmos_length, end):
        rows.append((y, y + size))
        y += size
    lower.box(activ, nmos[0], rows[0][0], nmos[1], rows[-1][1])
    spine = (nmos[0] - rules.poly_activ_space - rules.poly_width, nmos[0] - rules.poly_activ_space)
    for gate_row in (rows[1], rows[3]):
        lower.box(poly, spine[0], gate_row[0], nmos[1] + rules.poly_endcap, gate_row[1])
    lower.box(poly, spine[0], rows[1][0], spine[1], x_wire[0])
    head3 = gate_contact(lower, spine[1] - cont, x_wire[0], template)

    nmos_contact = shifter_core.centred_contact(*nmos, template)
    bottom_row = rows[0][0] + enclosure
    lower.box("Cont.drawing", nmos_contact, bottom_row, nmos_contact + cont, bottom_row + cont)
    lower.box(m1, nmos_contact, 0, nmos_contact + cont, bottom_row + cont + endcap)
    y_row = rows[2][0] + rules.contact_gate_space
    lower.box("Cont.drawing", nmos_contact, y_row, nmos_contact + cont, y_row + cont)
    lower.box(m1, nmos_contact, y_row - endcap, nmos_contact + cont, y_row + cont + endcap)
    top_row = rows[4][0] + rules.contact_gate_space
    lower.box("Cont.drawing", nmos_contact, top_row, nmos_contact + cont, top_row + cont)
    vss_strap = nmos_contact + cont + space + 20
    lower.box(m1, nmos_contact, top_row - endcap, vss_strap + cont, top_row + cont + endcap)
    lower.box(m1, vss_strap, 0, vss_strap + cont, top_row + cont + endcap)

    canvas.box("ThickGateOx.drawing", core.tgo_left, core.pulldown_y[0] - thick.tgo_activ_enclosure,
               nmos[1] + reach, core.load2_top + thick.tgo_activ_enclosure)

    # WIRES
    lower.box(m1, core.x_start, x_wire[0], head3[2] - rules.poly_contact_enclosure + endcap, x_wire[1])
    lower.box(m1, drain[0], y_row, nmos_contact + cont, y_row + cont)
    pin(canvas, "Y", "Metal1", (drain[0], drain[1], drain[0] + pin_width, drain[3]))
    return canvas
