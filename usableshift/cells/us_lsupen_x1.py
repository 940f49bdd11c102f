from usableshift.cells import shifter_core
from usableshift.draw import Canvas, LayoutError, contact_rows, diffusion_contact_row, pin, rows_up

NAME = "us_lsupen_x1"
WIDTH_SITES = 27

NOR_ENB_PMOS_WIDTH = 2640
NOR_YB_PMOS_WIDTH = 1440
NOR_YB_NMOS_WIDTH = 740
NOR_ENB_NMOS_WIDTH = 740
FIRST_PMOS_WIDTH = 300
FIRST_NMOS_FINGER = 525     # two fingers
ENABLE_PMOS_WIDTH = 600
ENABLE_PMOS_LENGTH = 450
ENABLE_NMOS_WIDTH = 300
EN_PIN_HEIGHT = 700
STEP_EXTENSION = 250        # Act.c, diffusion beyond each NOR2 NMOS gate where their widths differ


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
    gap = rules.contact_gate_space
    space = rules.metal1_space
    endcap = rules.metal1_endcap
    poly_endcap = rules.poly_endcap
    poly_activ = rules.poly_activ_space
    height = canvas.height
    pin_half = template.pins.min_width // 2
    x_grid = template.pins.x_grid
    contact_end = enclosure + cont + gap
    gate_margin = rules.psd_thick_gate_space
    activ_margin = rules.psd_pplus_enclosure
    # Wires along the VDD rail keep M1.e from it
    rail_half = template.cell.rail_width // 2
    lower_contact_top = height // 2 - rail_half - rules.metal1_wide_space
    upper_contact_bottom = height // 2 + rail_half + rules.metal1_wide_space

    def centred(x0, x1):
        return shifter_core.centred_contact(x0, x1, template)

    def contact(x0, y0):
        lower.box("Cont.drawing", x0, y0, x0 + cont, y0 + cont)

    front = shifter_core.draw_front(canvas)

    # ENB PMOS
    # One horizontal gate, MID | ENB | VDDH from the bottom. Its VDDH row
    # carries MP2 and MP1.
    zone_left = front.nwell_left + thick.thick_pmos_nwell_enclosure
    enb_pmos = (zone_left, zone_left + NOR_ENB_PMOS_WIDTH)
    pmos_bottom = shifter_core.VDDH_NWELL_BOTTOM + thick.thick_pmos_nwell_enclosure
    mid_contact = pmos_bottom + enclosure
    enb_gate = (mid_contact + cont + gap, mid_contact + cont + gap + rules.hv_pmos_length)
    bus_contact = enb_gate[1] + gap
    loads = shifter_core.draw_column_loads(
        canvas, front, bus_contact, enb_pmos[1],
        bus_contact + cont + enclosure + activ_margin + rules.psd_nwell_nplus_space)
    strip = loads.strip
    lower.box(activ, enb_pmos[0], pmos_bottom, enb_pmos[1], loads.bus_top)
    mid_strap = lower.box(m1, *diffusion_contact_row(lower, mid_contact, *enb_pmos, template))

    # YB PMOS
    # A column right of the tie strip, MID | YB | Y from the left, with a
    # vertical gate that runs up under the VDD rail to a head in the upper
    # row. Its diffusion is contacted in the lower row only.
    yb_left = strip[1] + rules.psd_nwell_nplus_space + activ_margin
    yb_gate = (yb_left + contact_end, yb_left + contact_end + rules.hv_pmos_length)
    yb_pmos = (yb_left, yb_gate[1] + contact_end)
    yb_y = (loads.bus_top + poly_activ + poly_endcap,
            loads.bus_top + poly_activ + poly_endcap + NOR_YB_PMOS_WIDTH)
    lower.box(activ, yb_pmos[0], yb_y[0], yb_pmos[1], yb_y[1])
    (column_contact, _), = contact_rows(yb_y[0] + enclosure, lower_contact_top, template)[-1:]
    mid_x = yb_pmos[0] + enclosure
    y_x = yb_gate[1] + gap
    for x0 in (mid_x, y_x):
        contact(x0, column_contact)

    # The XB wire drops to the track just above the VDD rail on its way to the
    # first NMOS, so that the YB head fits under the enable PMOS.
    xb_track = (upper_contact_bottom, upper_contact_bottom + cont)
    yb_head = (xb_track[1] + space, xb_track[1] + space + cont)
    if yb_head[0] - yb_y[1] < rules.poly_contact_activ_space:
        raise LayoutError(f"{NAME}: YB PMOS of {NOR_YB_PMOS_WIDTH} nm reaches {yb_y[1]} nm, too near its "
                          f"gate contact at {yb_head[0]} nm")
    yb_head_x = centred(*yb_gate)
    lower.box(poly, yb_gate[0], yb_y[0] - poly_endcap, yb_gate[1],
              yb_head[1] + rules.poly_contact_enclosure)
    contact(yb_head_x, yb_head[0])

    # FIRST PMOS
    # In the upper row over the tie strip: VDDH | XB | YB
    first_pmos = shifter_core.draw_first_pmos(canvas, loads, FIRST_PMOS_WIDTH, NAME)
    first, first_y, first_contact_y = first_pmos.activ, first_pmos.y, first_pmos.contact_y
    first_vddh, first_yb = first_pmos.left_contact, first_pmos.right_contact

    # ENABLE PMOS
    # Above the YB head: ENB | EN | VDDH from the bottom. Its VDDH row clears
    # the first PMOS's contacts by Metal1 space.
    vddh_track = (first_contact_y + cont + endcap + space, first_contact_y + cont + endcap + space + cont)
    enable_rows = rows_up(vddh_track[0] - gap - ENABLE_PMOS_LENGTH - contact_end,
                          (contact_end, ENABLE_PMOS_LENGTH, gap + cont + enclosure))
    enable_y = (enable_rows[0][0], enable_rows[-1][1])
    if enable_y[0] < yb_head[1] + rules.poly_contact_enclosure + poly_activ:
        raise LayoutError(f"{NAME}: the enable PMOS at {enable_y} nm overlaps the YB head")
    if enable_y[1] > height - shifter_core.VDDH_NWELL_BOTTOM - thick.thick_pmos_nwell_enclosure:
        raise LayoutError(f"{NAME}: the enable PMOS at {enable_y} nm leaves the VDDH NWell")
    enable = (strip[1] + rules.psd_nwell_nplus_space + gate_margin,
              strip[1] + rules.psd_nwell_nplus_space + gate_margin + ENABLE_PMOS_WIDTH)
    enable_gate = enable_rows[1]
    lower.box(activ, enable[0], enable_y[0], enable[1], enable_y[1])
    enb_strap = diffusion_contact_row(lower, enable_rows[0][0] + enclosure, *enable, template)
    vddh_strap = diffusion_contact_row(lower, vddh_track[0], *enable, template)
    lower.box(poly, enable[0] - poly_endcap, enable_gate[0], enable[1] + poly_endcap, enable_gate[1])

    nwell_right = max(enb_pmos[1], yb_pmos[1], enable[1], strip[1]) + thick.thick_pmos_nwell_enclosure
    lower.box("NWell.drawing", front.nwell_left, shifter_core.VDDH_NWELL_BOTTOM, nwell_right,
              height - shifter_core.VDDH_NWELL_BOTTOM)

    # NMOS
    # All NMOS have horizontal gates. The NOR2 NMOS sit in the lower row,
    # Y | YB | VSS | ENB | Y from the bottom. The first NMOS (XB gates) starts
    # in the lower row with a VSS end and has its YB drain above the VDD rail,
    # and the enable NMOS is above it.
    nmos_left = nwell_right + rules.nwell_thick_nplus_space
    nor_width = max(NOR_YB_NMOS_WIDTH, NOR_ENB_NMOS_WIDTH)
    nmos_right = nmos_left + max(nor_width, FIRST_NMOS_FINGER, ENABLE_NMOS_WIDTH)
    needed = max(nmos_right + thick.thick_nmos_side_margin, nwell_right + thick.vddh_nwell_side_margin)
    if needed > canvas.width:
        raise LayoutError(f"{NAME}: the NOR2 sizes need {-(-needed // template.site.width)} sites for the side "
                          f"margins of the NMOS and the VDDH NWell, and WIDTH_SITES is {WIDTH_SITES}")
    nmos_bottom = thick.tgo_side_margin + thick.tgo_activ_enclosure
    vss_row = 2 * gap + cont
    if NOR_YB_NMOS_WIDTH != NOR_ENB_NMOS_WIDTH:
        vss_row = max(vss_row, 2 * STEP_EXTENSION)
    nor_rows = rows_up(nmos_bottom, (contact_end, rules.hv_nmos_length, vss_row, rules.hv_nmos_length,
                                     contact_end))
    nor_split = (nor_rows[2][0] + nor_rows[2][1]) // 2
    lower.box(activ, nmos_left, nor_rows[0][0], nmos_left + NOR_YB_NMOS_WIDTH, nor_split)
    lower.box(activ, nmos_left, nor_split, nmos_left + NOR_ENB_NMOS_WIDTH, nor_rows[-1][1])

    drain_row = upper_contact_bottom + cont + gap - (lower_contact_top + gap + rules.hv_nmos_length)
    first_rows = rows_up(lower_contact_top - cont - enclosure,
                         (contact_end, rules.hv_nmos_length, drain_row, rules.hv_nmos_length, contact_end))
    first_nmos = (nmos_left, nmos_left + FIRST_NMOS_FINGER)
    lower.box(activ, first_nmos[0], first_rows[0][0], first_nmos[1], first_rows[-1][1])
    enable_nmos = (nmos_left, nmos_left + ENABLE_NMOS_WIDTH)
    enable_nmos_rows = rows_up(first_rows[-1][1] + rules.activ_space,
                               (contact_end, rules.hv_nmos_length, contact_end))
    if enable_nmos_rows[-1][1] > height - nmos_bottom:
        raise LayoutError(f"{NAME}: the enable NMOS ends at {enable_nmos_rows[-1][1]} nm, past ThickGateOx room")
    lower.box(activ, enable_nmos[0], enable_nmos_rows[0][0], enable_nmos[1], enable_nmos_rows[-1][1])

    # RISERS AND JUMPER
    # Right of the NMOS: a VSS riser in each row, and the YB jumper from the
    # first NMOS's drain down to the NOR2's YB gate.
    nmos_strap_right = nmos_right - enclosure + endcap
    lower_riser = (nmos_strap_right + space, nmos_strap_right + space + cont)
    jumper = (nmos_right + poly_endcap + rules.poly_space,
              nmos_right + poly_endcap + rules.poly_space + rules.poly_width)
    jumper_contact = centred(*jumper)
    upper_riser = max(first_nmos[1], enable_nmos[1]) - enclosure + endcap + space
    upper_riser = (upper_riser, upper_riser + cont)

    # NOR2 NMOS STRAPS
    y_low = diffusion_contact_row(lower, nor_rows[0][0] + enclosure, nmos_left, nmos_left + NOR_YB_NMOS_WIDTH,
                                  template)
    nor_vss = diffusion_contact_row(lower, nor_split - cont // 2, nmos_left,
                                    nmos_left + min(NOR_YB_NMOS_WIDTH, NOR_ENB_NMOS_WIDTH), template)
    y_high = diffusion_contact_row(lower, nor_rows[4][0] + gap, nmos_left, nmos_left + NOR_ENB_NMOS_WIDTH,
                                   template)
    lower.box(m1, nor_vss[0], nor_vss[1], lower_riser[1], nor_vss[3])

    # FIRST NMOS STRAPS
    first_nmos_contact = centred(*first_nmos)
    first_low = first_rows[0][0] + enclosure
    first_mid = first_rows[2][1] - gap - cont
    first_high = first_rows[4][0] + gap
    for y0 in (first_low, first_mid, first_high):
        contact(first_nmos_contact, y0)
    lower.box(m1, first_nmos_contact - endcap, first_low, lower_riser[1], first_low + cont)
    lower.box(m1, lower_riser[0], 0, lower_riser[1], first_low + cont)
    lower.box(m1, first_nmos_contact - endcap, first_mid, jumper_contact + cont + endcap, first_mid + cont)
    lower.box(m1, first_nmos_contact - endcap, first_high, upper_riser[1], first_high + cont)

    # ENABLE NMOS STRAPS
    enable_nmos_contact = centred(*enable_nmos)
    enable_enb = enable_nmos_rows[0][0] + enclosure
    enable_vss = enable_nmos_rows[2][0] + gap
    for y0 in (enable_enb, enable_vss):
        contact(enable_nmos_contact, y0)
    lower.box(m1, enable_nmos_contact - endcap, enable_vss, upper_riser[1], enable_vss + cont)
    lower.box(m1, upper_riser[0], first_high, upper_riser[1], height - rail_half)

    # NMOS GATES
    # The first NMOS's gates hang on a spine with the XB head; the NOR2's YB
    # gate runs on to the jumper.
    spine = (nmos_left - poly_endcap - 2 * rules.poly_contact_enclosure - cont, nmos_left - poly_endcap)
    for gate_row in (first_rows[1], first_rows[3]):
        lower.box(poly, spine[0], gate_row[0], first_nmos[1] + poly_endcap, gate_row[1])
    lower.box(poly, spine[0], first_rows[1][0], spine[1], first_rows[3][1])
    xb_contact = spine[0] + rules.poly_contact_enclosure
    contact(xb_contact, xb_track[0])

    lower.box(poly, spine[1], nor_rows[1][0], jumper[1], nor_rows[1][1])
    lower.box(poly, jumper[0], nor_rows[1][0], jumper[1], first_mid + cont + rules.poly_contact_enclosure)
    lower.box(poly, jumper_contact - rules.poly_contact_enclosure, first_mid - rules.poly_contact_enclosure,
              jumper_contact + cont + rules.poly_contact_enclosure, first_mid + cont + rules.poly_contact_enclosure)
    contact(jumper_contact, first_mid)

    # ENB
    # The ENB PMOS's gate runs on to the NOR2's ENB gate. A poly riser beside
    # the YB PMOS carries it up to a head level with the enable PMOS's drain.
    head_width = cont + 2 * rules.poly_contact_enclosure
    head_left = max(enable[1] + poly_endcap + rules.poly_space,
                    max(yb_pmos[1], enb_pmos[1]) + poly_activ - (head_width - rules.poly_width) // 2)
    head_left += -head_left % template.grid
    enb_riser_head = (head_left, head_left + head_width)
    riser_left = head_left + (head_width - rules.poly_width) // 2
    riser_left += -riser_left % template.grid
    enb_riser = (riser_left, riser_left + rules.poly_width)
    if enb_riser_head[1] + rules.poly_space > spine[0]:
        raise LayoutError(f"{NAME}: the ENB riser head {enb_riser_head} nm is too near the XB spine")
    enb_head_contact = enb_riser_head[0] + rules.poly_contact_enclosure
    enb_contact_y = enb_strap[1]
    lower.box(poly, enb_pmos[0] - poly_endcap, enb_gate[0], spine[1], enb_gate[1])
    lower.box(poly, spine[1] - poly_endcap, nor_rows[3][0], nmos_left + NOR_ENB_NMOS_WIDTH + poly_endcap,
              nor_rows[3][1])
    lower.box(poly, spine[1] - poly_endcap, enb_gate[0], spine[1], nor_rows[3][1])
    lower.box(poly, enb_riser[0], enb_gate[0], enb_riser[1], enb_contact_y)
    lower.box(poly, enb_riser_head[0], enb_contact_y - rules.poly_contact_enclosure, enb_riser_head[1],
              enb_contact_y + cont + rules.poly_contact_enclosure)
    contact(enb_head_contact, enb_contact_y)
    lower.box(m1, enb_strap[0], enb_strap[1], enb_head_contact + cont + endcap, enb_strap[3])
    lower.box(m1, enb_head_contact, enb_contact_y, enb_head_contact + cont, enable_enb + cont)
    lower.box(m1, enb_head_contact, enable_enb, enable_nmos_contact + cont + endcap, enable_enb + cont)

    # EN
    # The enable PMOS's gate runs right over the ENB head and up to the enable
    # NMOS's gate, with the EN pin on the climb.
    en_centre = (spine[0] - rules.poly_space) // x_grid * x_grid
    en_climb = (en_centre - cont // 2 - rules.poly_contact_enclosure, spine[1])
    en_line = enb_contact_y + cont + rules.poly_contact_enclosure + rules.poly_space
    lower.box(poly, enable[1], en_line, en_climb[1], enable_gate[1])
    lower.box(poly, en_climb[0], en_line, en_climb[1], enable_nmos_rows[1][1])
    lower.box(poly, en_climb[1], enable_nmos_rows[1][0], enable_nmos[1] + poly_endcap, enable_nmos_rows[1][1])
    en_pin_bottom = enable_enb + cont + space
    en_contact_y = en_pin_bottom + endcap
    contact(en_centre - cont // 2, en_contact_y)
    if en_contact_y + cont + rules.poly_contact_enclosure > enable_nmos_rows[1][1]:
        raise LayoutError(f"{NAME}: the EN contact at {en_contact_y} nm is above the EN poly")
    pin(canvas, "EN", "Metal1", (en_centre - pin_half, en_pin_bottom, en_centre + pin_half,
                                 en_pin_bottom + EN_PIN_HEIGHT))

    # XB
    lower.box(m1, loads.xb_head[0], xb_track[0], xb_contact + cont + endcap, xb_track[1])

    # YB
    # From the first PMOS's drain down past the tie strip's pad, along the head
    # of the YB PMOS's gate, to the first NMOS's drain.
    yb_drop = (strip[1] + space, strip[1] + space + cont)
    lower.box(m1, first_yb - endcap, first_contact_y, yb_drop[1], first_contact_y + cont)
    lower.box(m1, yb_drop[0], yb_head[0], yb_drop[1], first_contact_y + cont)
    lower.box(m1, yb_drop[0], yb_head[0], first_nmos_contact + cont, yb_head[1])
    lower.box(m1, first_nmos_contact, first_mid, first_nmos_contact + cont, yb_head[1])

    # VDDH
    # The tie strip's upper contact feeds the first PMOS's source and, over its
    # contacts, the enable PMOS's source.
    vddh_upper = loads.vddh_upper
    lower.box(m1, first_vddh, vddh_upper[1], vddh_upper[2], vddh_upper[1] + cont)
    lower.box(m1, first_vddh, vddh_upper[1], first_vddh + cont, vddh_track[1])
    lower.box(m1, first_vddh, vddh_track[0], vddh_strap[2], vddh_track[1])

    # MID AND Y
    lower.box(m1, mid_x, mid_strap[1], mid_x + cont, column_contact + cont + endcap)
    y_centre = (nwell_right + nmos_left) // 2 // x_grid * x_grid
    y_pin = (y_centre - pin_half, y_low[1], y_centre + pin_half, y_high[3])
    pin(canvas, "Y", "Metal1", y_pin)
    lower.box(m1, y_pin[0], y_low[1], y_low[2], y_low[3])
    lower.box(m1, y_x, y_high[1], y_high[2], y_high[3])
    lower.box(m1, y_x, y_high[1], y_x + cont, column_contact + cont + endcap)

    # WELLS AND IMPLANTS
    # pSD over the PMOS, clear of the tie strip by pSD.d1
    psd_right = strip[1] + rules.psd_nwell_nplus_space
    lower.box("pSD.drawing", zone_left - gate_margin, pmos_bottom - activ_margin,
              strip[0] - rules.psd_nwell_nplus_space, first_y[0] - gate_margin)
    lower.box("pSD.drawing", zone_left - gate_margin, pmos_bottom - activ_margin, enb_pmos[1] + gate_margin,
              loads.bus_top + activ_margin)
    lower.box("pSD.drawing", psd_right, yb_y[0] - gate_margin, yb_pmos[1] + activ_margin,
              enable_y[0] - activ_margin)
    lower.box("pSD.drawing", psd_right, enable_y[0] - activ_margin, enable[1] + gate_margin,
              enable_y[1] + activ_margin)
    lower.box("pSD.drawing", first[0] - activ_margin, first_y[0] - gate_margin, enable[0],
              first_y[1] + gate_margin)

    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    canvas.box("ThickGateOx.drawing", front.nwell_left - rules.nwell_thick_nplus_space,
               nmos_bottom - thick.tgo_activ_enclosure, nmos_right + reach,
               height - nmos_bottom + thick.tgo_activ_enclosure)
    return canvas
