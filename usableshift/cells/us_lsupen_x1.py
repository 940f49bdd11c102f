from usableshift.cells import shifter_core
from usableshift.draw import Canvas, diffusion_contact_row, diffusion_contacts, gate_contact, pin, rows_up

NAME = "us_lsupen_x1"
WIDTH_SITES = 31

SOURCE_HEIGHT = 1440        # VDDH column under MP2
NOR_ENB_PMOS_WIDTH = 2640
NOR_X_PMOS_WIDTH = 1440     # as us_lsup_x1's output PMOS, because a wider gate slows the rise of x
NOR_NMOS_WIDTH = 740
NOR_MID_STEP = 250          # Act.c, drain of the ENB PMOS beside the narrower X PMOS
INVERTER_PMOS_WIDTH = 600
INVERTER_NMOS_WIDTH = 300
EN_PIN_HEIGHT = 700


def build(template):
    rules = template.rules
    thick = template.thick
    canvas = Canvas(NAME, WIDTH_SITES * template.site.width, template)
    lower = canvas.half(upper=False)
    upper = canvas.half(upper=True)
    m1 = "Metal1.drawing"
    poly = "GatPoly.drawing"
    activ = "Activ.drawing"
    cont = rules.contact_size
    endcap = rules.poly_endcap
    height = canvas.height
    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    pin_half = template.pins.min_width // 2
    x_grid = template.pins.x_grid
    contact_end = rules.activ_contact_enclosure + cont + rules.contact_gate_space
    contact_gap = 2 * rules.contact_gate_space + cont
    pmos_bottom = shifter_core.VDDH_NWELL_BOTTOM + thick.thick_pmos_nwell_enclosure

    core = shifter_core.draw(canvas, SOURCE_HEIGHT)

    # NOR2 PMOS
    # One Activ with horizontal gates, VDDH | ENB | mid | X | Y from the bottom.
    # The mid node has no contact. A poly connector beside MP2 takes the X gate
    # up to MP2's gate.
    connector = (core.load2[1] + rules.poly_activ_space,
                 core.load2[1] + rules.poly_activ_space + rules.poly_width)
    stack_x0 = connector[1] + rules.poly_activ_space
    enb_right = stack_x0 + NOR_ENB_PMOS_WIDTH
    x_right = stack_x0 + NOR_X_PMOS_WIDTH
    vddh_row, enb_gate, mid, x_gate, y_row = rows_up(pmos_bottom, (
        contact_end, rules.hv_pmos_length, NOR_MID_STEP + rules.poly_activ_space, rules.hv_pmos_length,
        contact_end))
    lower.box(activ, stack_x0, vddh_row[0], enb_right, mid[0] + NOR_MID_STEP)
    lower.box(activ, stack_x0, vddh_row[0], x_right, y_row[1])

    nwell_right = enb_right + thick.thick_pmos_nwell_enclosure
    lower.box("NWell.drawing", core.nwell_left, shifter_core.VDDH_NWELL_BOTTOM, nwell_right,
              height - shifter_core.VDDH_NWELL_BOTTOM)

    # NOR2 NMOS
    # Y | ENB | VSS | X | Y from the bottom, the upper Y row level with the PMOS's.
    nmos_x0 = nwell_right + rules.nwell_thick_nplus_space
    nmos = (nmos_x0, nmos_x0 + NOR_NMOS_WIDTH)
    nmos_sizes = (contact_end, rules.hv_nmos_length, contact_gap, rules.hv_nmos_length, contact_end)
    nmos_rows = rows_up(y_row[1] - sum(nmos_sizes), nmos_sizes)
    lower.box(activ, nmos[0], nmos_rows[0][0], nmos[1], nmos_rows[-1][1])

    # GATE LINES
    # Both gates run on to the NMOS. ENB comes down from the upper row on a poly
    # jumper right of the NMOS.
    jumper = (nmos[1] + endcap + rules.poly_space, nmos[1] + endcap + rules.poly_space + rules.poly_width)
    lower.box(poly, core.lane2[0], core.load2_gate[0], connector[1], core.load2_gate[1])
    lower.box(poly, connector[0], x_gate[0], connector[1], core.load2_gate[0])
    lower.box(poly, connector[0], x_gate[0], nmos[0] - endcap, x_gate[1])
    lower.box(poly, nmos[0] - endcap, nmos_rows[3][0], nmos[1] + endcap, nmos_rows[3][1])
    lower.box(poly, stack_x0 - endcap, enb_gate[0], nmos[0] - endcap, enb_gate[1])
    lower.box(poly, nmos[0] - endcap, nmos_rows[1][0], jumper[1], nmos_rows[1][1])

    # LOWER ROW METAL
    vddh_strap = diffusion_contact_row(lower, vddh_row[0] + rules.activ_contact_enclosure, stack_x0, enb_right,
                                       template)
    lower.box(m1, core.source[0], vddh_strap[1], vddh_strap[2], vddh_strap[3])
    y_pmos = diffusion_contact_row(lower, y_row[0] + rules.contact_gate_space, stack_x0, x_right, template)
    y_top = diffusion_contact_row(lower, nmos_rows[4][0] + rules.contact_gate_space, *nmos, template)
    y_bottom = diffusion_contact_row(lower, nmos_rows[0][0] + rules.activ_contact_enclosure, *nmos, template)
    vss = diffusion_contact_row(lower, nmos_rows[2][0] + rules.contact_gate_space, *nmos, template)
    lower.box(m1, y_pmos[0], y_pmos[1], y_top[2], y_pmos[3])

    # Y pin: a bar left of the NMOS from its lower Y row to the upper, on the pin grid
    y_pin_centre = (vss[0] - rules.metal1_space - pin_half) // x_grid * x_grid
    y_pin = (y_pin_centre - pin_half, y_bottom[1], y_pin_centre + pin_half, y_top[3])
    pin(canvas, "Y", "Metal1", y_pin)
    lower.box(m1, y_pin[0], y_bottom[1], y_bottom[2], y_bottom[3])
    vss_column = (y_bottom[2] + rules.metal1_space, y_bottom[2] + rules.metal1_space + cont)
    lower.box(m1, vss[0], vss[1], vss_column[1], vss[3])
    lower.box(m1, vss_column[0], 0, vss_column[1], vss[3])

    # ENABLE INVERTER
    # In the upper row: PMOS in the VDDH NWell, NMOS above the NOR2 NMOS, one
    # horizontal EN gate. VDDH reaches it through the NWell tie, which runs on
    # under the VDD rail with contacts in both rows.
    source, gate, drain = rows_up(pmos_bottom, (contact_end, rules.hv_nmos_length, contact_end))
    inverter_pmos = (enb_right - INVERTER_PMOS_WIDTH, enb_right)
    inverter_nmos = (nmos[0], nmos[0] + INVERTER_NMOS_WIDTH)
    for x0, x1 in (inverter_pmos, inverter_nmos):
        upper.box(activ, x0, source[0], x1, drain[1])
    upper.box(poly, inverter_pmos[0] - endcap, gate[0], inverter_nmos[1] + endcap, gate[1])

    tie = core.tie
    canvas.box(activ, tie[0], core.tie_y[0], tie[1], height - core.tie_y[0])
    tie_strap = diffusion_contacts(upper, shifter_core.centred_contact(*tie, template), *core.tie_y, template)
    upper.box(m1, *tie_strap)
    vddh_upper = diffusion_contact_row(upper, source[0] + rules.activ_contact_enclosure, *inverter_pmos, template)
    upper.box(m1, tie_strap[0], vddh_upper[1], vddh_upper[2], vddh_upper[3])
    vss_upper = diffusion_contact_row(upper, source[0] + rules.activ_contact_enclosure, *inverter_nmos, template)
    upper.box(m1, vss_upper[0], 0, vss_upper[2], vss_upper[3])

    en_centre = ((inverter_pmos[1] + inverter_nmos[0]) // 2 + x_grid // 2) // x_grid * x_grid
    en_contact_y = gate[0] + rules.poly_contact_enclosure
    gate_contact(upper, en_centre - cont // 2, en_contact_y, template)
    en_pin_bottom = en_contact_y + cont + rules.metal1_endcap
    pin(canvas, "EN", "Metal1", (en_centre - pin_half, height - en_pin_bottom, en_centre + pin_half,
                                 height - en_pin_bottom + EN_PIN_HEIGHT))

    enb_pmos = diffusion_contact_row(upper, drain[0] + rules.contact_gate_space, *inverter_pmos, template)
    diffusion_contact_row(upper, drain[0] + rules.contact_gate_space, *inverter_nmos, template)
    jumper_contact = (jumper[0] + jumper[1] - cont) // 2 // template.grid * template.grid
    head = gate_contact(upper, jumper_contact, drain[0] + rules.contact_gate_space, template)
    upper.box(m1, enb_pmos[0], enb_pmos[1], jumper_contact + cont + rules.metal1_endcap, enb_pmos[3])
    canvas.box(poly, jumper[0], nmos_rows[1][0], jumper[1], head[3])

    # WELLS AND IMPLANTS
    psd_margin = rules.psd_thick_gate_space
    lower.box("pSD.drawing", core.load1[0] - psd_margin, pmos_bottom - psd_margin, enb_right + psd_margin,
              height - pmos_bottom + psd_margin)
    canvas.box("ThickGateOx.drawing", core.tgo_left, nmos_rows[0][0] - reach, nmos[1] + reach,
               height - pmos_bottom + reach)
    return canvas
