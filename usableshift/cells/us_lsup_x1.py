from usableshift.cells import shifter_core
from usableshift.draw import Canvas, LayoutError, diffusion_contact_row, gate_contact, pin, rows_up

NAME = "us_lsup_x1"
WIDTH_SITES = 24

OUTPUT_PMOS_WIDTH = 1440
OUTPUT_NMOS_FINGER = 370    # two fingers
FIRST_PMOS_WIDTH = 300
FIRST_NMOS_WIDTH = 700      # one finger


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
    enclosure = rules.activ_contact_enclosure
    gap = rules.contact_gate_space
    space = rules.metal1_space
    endcap = rules.metal1_endcap
    height = canvas.height
    pin_half = template.pins.min_width // 2
    x_grid = template.pins.x_grid
    contact_end = enclosure + cont + gap

    front = shifter_core.draw_front(canvas)

    # OUTPUT PMOS
    # One horizontal gate, Y | YB | VDDH from the bottom. Its VDDH row carries
    # MP2 and MP1.
    zone_left = front.nwell_left + thick.thick_pmos_nwell_enclosure
    output = (zone_left, zone_left + OUTPUT_PMOS_WIDTH)
    output_bottom = shifter_core.VDDH_NWELL_BOTTOM + thick.thick_pmos_nwell_enclosure
    y_contact = output_bottom + enclosure
    output_gate = (y_contact + cont + gap, y_contact + cont + gap + rules.hv_pmos_length)
    loads = shifter_core.draw_column_loads(
        canvas, front, output_gate[1] + gap, output[1],
        output_gate[1] + gap + cont + enclosure + rules.psd_pplus_enclosure + rules.psd_nwell_nplus_space)
    strip = loads.strip
    lower.box(activ, output[0], output_bottom, output[1], loads.bus_top)
    y_strap = diffusion_contact_row(lower, y_contact, *output, template)

    # FIRST PMOS
    # In the upper row over the tie strip: YB | XB | VDDH
    first_pmos = shifter_core.draw_first_pmos(canvas, loads, FIRST_PMOS_WIDTH, NAME)
    first, first_y, first_contact_y = first_pmos.activ, first_pmos.y, first_pmos.contact_y
    yb_contact, vddh_contact = first_pmos.left_contact, first_pmos.right_contact
    vddh_top = first_contact_y + cont + endcap
    lower.box(m1, min(loads.vddh_upper[0], vddh_contact), loads.vddh_upper[1],
              max(loads.vddh_upper[2], vddh_contact + cont), vddh_top)
    yb_wire = (vddh_top + space, vddh_top + space + cont)
    lower.box(m1, yb_contact, first_contact_y - endcap, yb_contact + cont, yb_wire[1])

    nwell_right = max(output[1], strip[1], first[1]) + thick.thick_pmos_nwell_enclosure
    lower.box("NWell.drawing", front.nwell_left, shifter_core.VDDH_NWELL_BOTTOM, nwell_right,
              height - shifter_core.VDDH_NWELL_BOTTOM)

    # PSD
    # Over both PMOS rows and the columns, clear of the tie strip by pSD.d1
    gate_margin = rules.psd_thick_gate_space
    activ_margin = rules.psd_pplus_enclosure
    lower.box("pSD.drawing", zone_left - gate_margin, output_bottom - activ_margin,
              strip[0] - rules.psd_nwell_nplus_space, first_y[0] - gate_margin)
    lower.box("pSD.drawing", zone_left - gate_margin, output_bottom - activ_margin, output[1] + gate_margin,
              loads.bus_top + activ_margin)
    lower.box("pSD.drawing", first[0] - activ_margin, first_y[0] - gate_margin, first[1] + activ_margin,
              first_y[1] + gate_margin)

    # NMOS
    # The output NMOS has two horizontal fingers in the lower row, VSS | gate |
    # drain | gate | VSS. The first NMOS above it has one, VSS | gate | drain, and
    # ends at the side margin. A poly spine left of both carries YB from the
    # first stage's drain down to the output gates. It stands back from the
    # output NMOS as far as the first NMOS's gate end needs.
    nmos_rows = rows_up(front.pulldown_y[0], (contact_end, rules.hv_nmos_length, 2 * gap + cont,
                                              rules.hv_nmos_length, contact_end))
    output_nmos = (nwell_right + rules.nwell_thick_nplus_space,
                   nwell_right + rules.nwell_thick_nplus_space + OUTPUT_NMOS_FINGER)
    first_nmos = (canvas.width - thick.thick_nmos_side_margin - FIRST_NMOS_WIDTH,
                  canvas.width - thick.thick_nmos_side_margin)
    if first_nmos[0] < output_nmos[0]:
        raise LayoutError(f"{NAME}: first NMOS starts at {first_nmos[0]} nm, nearer the VDDH NWell "
                          f"than {output_nmos[0]} nm")
    spine_right = min(output_nmos[0] - rules.poly_activ_space,
                      first_nmos[0] - rules.poly_endcap - rules.poly_space)
    spine = (spine_right - rules.poly_width, spine_right)
    lower.box(activ, output_nmos[0], nmos_rows[0][0], output_nmos[1], nmos_rows[-1][1])
    upper.box(activ, first_nmos[0], nmos_rows[0][0], first_nmos[1], nmos_rows[2][0] + contact_end)

    first_spine = (first_nmos[1] + rules.poly_activ_space, first_nmos[1] + rules.poly_activ_space + rules.poly_width)
    for gate_row in (nmos_rows[1], nmos_rows[3]):
        lower.box(poly, spine[0], gate_row[0], output_nmos[1] + rules.poly_endcap, gate_row[1])
    upper.box(poly, first_nmos[0] - rules.poly_endcap, nmos_rows[1][0], first_spine[1], nmos_rows[1][1])

    # YB
    yb_head = gate_contact(lower, spine[1] - rules.poly_contact_enclosure - cont, yb_wire[0], template)
    lower.box(poly, spine[0], nmos_rows[1][0], spine[1], yb_head[3])
    lower.box(poly, output[0] - rules.poly_endcap, output_gate[0], spine[1], output_gate[1])
    middle = nmos_rows[2][0] + gap
    first_drain = diffusion_contact_row(upper, middle, *first_nmos, template)
    upper.box(m1, first_drain[0], middle - endcap, first_drain[2], middle + cont + endcap)
    lower.box(m1, yb_contact, yb_wire[0], first_drain[2], yb_wire[1])

    # XB
    xb_head = gate_contact(lower, first_spine[0], loads.xb_wire[0], template)
    lower.box(poly, first_spine[0], xb_head[1], first_spine[1], height - nmos_rows[1][0])
    lower.box(m1, loads.xb_head[0], loads.xb_wire[0], first_spine[0] + cont + endcap, loads.xb_wire[1])

    # VSS
    bottom = nmos_rows[0][0] + enclosure
    top = nmos_rows[4][0] + gap
    output_contact = shifter_core.centred_contact(*output_nmos, template)
    strap = output_contact + cont + space
    lower.box("Cont.drawing", output_contact, bottom, output_contact + cont, bottom + cont)
    lower.box(m1, output_contact, 0, output_contact + cont, bottom + cont + endcap)
    lower.box("Cont.drawing", output_contact, top, output_contact + cont, top + cont)
    lower.box(m1, output_contact, top - endcap, strap + cont, top + cont + endcap)
    lower.box(m1, strap, 0, strap + cont, top + cont + endcap)
    first_source = diffusion_contact_row(upper, bottom, *first_nmos, template)
    upper.box(m1, first_source[0], 0, first_source[2], first_source[3] + endcap)

    # Y
    lower.box("Cont.drawing", output_contact, middle, output_contact + cont, middle + cont)
    lower.box(m1, output_contact, middle - endcap, output_contact + cont, middle + cont + endcap)
    lower.box(m1, y_strap[0], y_strap[1], output_contact + cont, middle + cont)
    y_centre = (nwell_right + output_nmos[0]) // 2 // x_grid * x_grid
    pin(canvas, "Y", "Metal1", (y_centre - pin_half, front.pulldown_y[0], y_centre + pin_half,
                                loads.bus_strap[1] - space))

    # THICKGATEOX
    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    canvas.box("ThickGateOx.drawing", front.nwell_left - rules.nwell_thick_nplus_space,
               front.pulldown_y[0] - reach, first_nmos[1] + reach, height - front.pulldown_y[0] + reach)
    return canvas
