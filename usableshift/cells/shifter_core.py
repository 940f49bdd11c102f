from dataclasses import dataclass

from usableshift.draw import (LayoutError, Row, boundary, contact_rows, diffusion_contacts, gate_contact,
                              inverter_straps, nwell_tie, pin, rails, substrate_ties, thin_rows, thin_wells,
                              via1_stack)

THIN_LEFT = 240
THIN_NMOS_WIDTH = 825
THIN_PMOS_WIDTH = 1260
PULLDOWN_FINGERS = 3
PULLDOWN_FINGER = 1800
LOAD_WIDTH = 300
LOAD_LENGTH = 450
VDDH_NWELL_BOTTOM = 900     # two shifters mirrored about a VSS rail keep NW.b1


@dataclass
class Front:
    """Wire tracks and edges of the input side, in lower-row coordinates."""
    x_wire: tuple
    xb_wire: tuple
    pulldown_y: tuple
    x_start: int
    nwell_left: int


def centred_contact(x0, x1, template):
    left = (x0 + x1 - template.rules.contact_size) // 2
    return left - left % template.grid


def draw_front(canvas):
    """Rails, ties, input inverter, guard ring and pull-downs, up to the VDDH NWell."""
    template = canvas.template
    rules = template.rules
    thick = template.thick
    lower = canvas.half(upper=False)
    upper = canvas.half(upper=True)
    m1 = "Metal1.drawing"
    poly = "GatPoly.drawing"
    tgo = "ThickGateOx.drawing"
    activ = "Activ.drawing"
    cont = rules.contact_size
    space = rules.metal1_space
    endcap = rules.metal1_endcap
    height = canvas.height
    vdd_y = height // 2
    rail_half = template.cell.rail_width // 2
    tie_top = template.ties.activ_half_height
    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    pin_width = template.pins.min_width

    def centred(x0, x1):
        return centred_contact(x0, x1, template)

    boundary(canvas)
    rails(canvas)
    substrate_ties(canvas)

    # WIRE TRACKS
    # Lower row: X on the track under the VDD rail, A one track lower.
    # The upper row mirrors them as XB and AN.
    x_wire = (vdd_y - rail_half - space - 120 - cont, vdd_y - rail_half - space - 120)
    a_wire = (x_wire[0] - space - cont, x_wire[0] - space)
    xb_wire = (height - x_wire[1], height - x_wire[0])
    an_wire = (height - a_wire[1], height - a_wire[0])

    # THIN ZONE
    # The input inverter sits in the upper row. Its gate runs down through a
    # gap in the NWell tie to the A pin in the lower row.
    thin_nmos, thin_pmos = thin_rows(template, THIN_NMOS_WIDTH, THIN_PMOS_WIDTH)
    inverter = Row(THIN_LEFT, 1, template)

    # A PMOS taller than the band holds with pSD.i at the rail's pSD gap moves
    # away from the rail, and the band's NWell and pSD step out beyond it by as
    # much. The step starts at the cell side, so that NW.c holds at its corner.
    step = max(0, thin_pmos[1] - (vdd_y - template.thin.psd_rail_gap - rules.psd_thin_gate_enclosure))
    thin_pmos = (thin_pmos[0] - step, thin_pmos[1] - step)
    for y0, y1 in (thin_nmos, thin_pmos):
        upper.box(activ, inverter.x0, y0, inverter.x1, y1)
    thin_nwell_right = inverter.x1 + rules.nwell_activ_enclosure
    thin_wells(canvas, 0, thin_nwell_right, right_overhang=False)
    if step:
        nwell_edge = height - template.thin.nwell_top
        psd_edge = height - template.thin.psd_top
        upper.box("NWell.drawing", 0, nwell_edge - step, thin_nwell_right, nwell_edge)
        upper.box("pSD.drawing", 0, psd_edge - step, thin_nwell_right, psd_edge)

    gate = inverter.gate(0)
    a_contact = centred(*gate)
    gate_contact(lower, a_contact, a_wire[0], template)
    lower.box(poly, gate[0], a_wire[0], gate[1], height - thin_nmos[0] + rules.poly_endcap)
    nwell_tie(canvas, 0, gate[0] - rules.poly_activ_space)

    an_pmos, an_nmos = inverter_straps(upper, inverter, thin_nmos, thin_pmos)
    upper.box(m1, an_nmos[0], an_nmos[1], an_nmos[2], an_pmos[3])

    pin(canvas, "A", "Metal1", (a_contact - endcap, a_wire[0] - 110,
                                a_contact - endcap + pin_width, a_wire[1] + 130))

    # GUARD RING
    # P+ Activ from rail to rail, merged with both substrate ties. Its Metal1
    # stops short of the A and AN wires that cross it.
    guard_left = thin_nwell_right + thick.guard_ring_nwell_space
    guard = (guard_left, guard_left + thick.guard_ring_width)
    psd_half = template.ties.psd_half_height
    canvas.box(activ, guard[0], -tie_top, guard[1], height + tie_top)
    canvas.box("pSD.drawing", guard[0] - 30, -psd_half, guard[1] + 30, height + psd_half)
    guard_contact = centred(*guard)
    for y0, y1 in ((0, a_wire[0] - space), (an_wire[1] + space, height)):
        for c0, c1 in contact_rows(max(y0, rail_half + space) + endcap,
                                   min(y1, height - rail_half - space) - endcap, template):
            canvas.box("Cont.drawing", guard_contact, c0, guard_contact + cont, c1)
        canvas.box(m1, guard_contact, y0, guard_contact + cont, y1)

    # PULL-DOWNS
    # MN1 (gate A) in the lower row, MN2 (gate AN) mirrored above it. The
    # columns alternate VSS and drain from the left, and the gates are joined
    # beyond the drain ends and contacted on the first one.
    tgo_n_left = guard[1] + thick.tgo_thin_activ_space
    pulldown = Row(tgo_n_left + thick.tgo_activ_enclosure, PULLDOWN_FINGERS, template,
                   gate_length=rules.hv_nmos_length)
    # ThickGateOx keeps tgo_side_margin from the top and bottom edges as well,
    # so that a shifter mirrored above or below clears TGO.e
    pulldown_bottom = max(tie_top + thick.tgo_thin_activ_space, thick.tgo_side_margin) + reach
    pulldown_y = (pulldown_bottom, pulldown_bottom + PULLDOWN_FINGER)
    bar = (pulldown_y[1] + rules.poly_activ_space,
           pulldown_y[1] + rules.poly_activ_space + rules.poly_width)
    head_gate = pulldown.gate(0)
    head_contact = centred(*head_gate)
    for frame in (lower, upper):
        frame.box(activ, pulldown.x0, pulldown_y[0], pulldown.x1, pulldown_y[1])
        for index in range(PULLDOWN_FINGERS):
            g0, g1 = pulldown.gate(index)
            frame.box(poly, g0, pulldown_y[0] - rules.poly_endcap, g1, bar[1])
        frame.box(poly, head_gate[0], bar[0], pulldown.gate(PULLDOWN_FINGERS - 1)[1], bar[1])
        frame.box(poly, head_gate[0], bar[0], head_gate[1], a_wire[1] + rules.poly_contact_enclosure)
        gate_contact(frame, head_contact, a_wire[0], template)
        for column in range(0, PULLDOWN_FINGERS + 1, 2):
            strap = diffusion_contacts(frame, pulldown.contact_x(column), *pulldown_y, template)
            frame.box(m1, strap[0], 0, strap[2], strap[3])
        for column in range(1, PULLDOWN_FINGERS + 1, 2):
            drain = diffusion_contacts(frame, pulldown.contact_x(column), *pulldown_y, template)
            frame.box(m1, drain[0], drain[1], drain[2], x_wire[1])
        frame.box(m1, head_contact - endcap, a_wire[0], head_contact + cont + endcap, a_wire[1])
    canvas.box(tgo, tgo_n_left, pulldown_y[0] - reach, pulldown.x1 + thick.tgo_activ_enclosure,
               height - pulldown_y[0] + reach)

    lower.box(m1, a_contact - endcap, a_wire[0], head_contact + cont, a_wire[1])
    upper.box(m1, an_nmos[0], a_wire[0], head_contact + cont, a_wire[1])

    return Front(x_wire=x_wire, xb_wire=xb_wire, pulldown_y=pulldown_y, x_start=pulldown.contact_x(1),
                 nwell_left=pulldown.x1 + rules.nwell_thick_nplus_space)


@dataclass
class Columns:
    """Places of the column loads that an output stage connects to, in cell coordinates."""
    x_wire: tuple
    xb_wire: tuple
    xb_head: tuple
    zone_left: int
    bus_top: int
    bus_strap: tuple
    lane1: tuple
    strip: tuple
    strip_top: int
    vddh_upper: tuple


def draw_column_loads(canvas, front, bus_contact_bottom, bus_right, strip_bottom):
    """MP2 and MP1 as columns standing on a VDDH row, with an NWell tie strip and the VDDH pin.

    The VDDH row is the top diffusion row of the caller's output PMOS, which
    reaches from the zone's left edge to `bus_right` and tops out where MP1's
    gate leaves poly space. MP2's gate lies under the VDD rail with its drain on
    the XB wire, and MP1's drain is on the X wire. The tie strip starts at
    `strip_bottom` and runs under the VDD rail, so that it carries VDDH to the
    upper row as well.
    """
    template = canvas.template
    rules = template.rules
    thick = template.thick
    lower = canvas.half(upper=False)
    m1 = "Metal1.drawing"
    poly = "GatPoly.drawing"
    activ = "Activ.drawing"
    cont = rules.contact_size
    enclosure = rules.activ_contact_enclosure
    space = rules.metal1_space
    endcap = rules.metal1_endcap
    gap = rules.contact_gate_space
    rail_bottom = canvas.height // 2 - template.cell.rail_width // 2
    x_wire = front.x_wire
    xb_wire = front.xb_wire

    # COLUMNS
    # MP2 first, then MP1 one gate end cap and poly space further on
    zone_left = front.nwell_left + thick.thick_pmos_nwell_enclosure
    mp2 = (zone_left, zone_left + LOAD_WIDTH)
    mp1 = (mp2[1] + rules.poly_endcap + rules.poly_activ_space,
           mp2[1] + rules.poly_endcap + rules.poly_activ_space + LOAD_WIDTH)
    bus_contact = (bus_contact_bottom, bus_contact_bottom + cont)
    mp1_gate = (bus_contact[1] + gap, bus_contact[1] + gap + LOAD_LENGTH)
    mp1_drain = (mp1_gate[1] + gap, mp1_gate[1] + gap + cont)
    if mp1_drain[0] > x_wire[1] or mp1_drain[1] > rail_bottom - space:
        raise LayoutError(f"{canvas.name}: MP1's drain contact at {mp1_drain} nm misses the X wire "
                          f"{x_wire} nm or comes too near the VDD rail")
    mp2_gate = (xb_wire[0] - gap - LOAD_LENGTH, xb_wire[0] - gap)
    bus_top = mp1_gate[0] - rules.poly_activ_space
    lower.box(activ, mp2[0], bus_contact[0] - enclosure, mp2[1], xb_wire[1] + enclosure)
    lower.box(activ, mp1[0], bus_contact[0] - enclosure, mp1[1], mp1_drain[1] + enclosure)
    mp2_contact = centred_contact(*mp2, template)
    mp1_contact = centred_contact(*mp1, template)
    for left in (mp2_contact, mp1_contact):
        lower.box("Cont.drawing", left, bus_contact[0], left + cont, bus_contact[1])

    # GATES
    # MP2's gate turns down to a head on the X wire, MP1's runs up lane 1 to
    # a head on the XB wire.
    lane2 = (mp2[0] - rules.poly_activ_space - rules.poly_width, mp2[0] - rules.poly_activ_space)
    head2 = gate_contact(lower, mp2[0] - rules.poly_contact_activ_space - cont, x_wire[0], template)
    lower.box(poly, lane2[0], head2[1], lane2[1], mp2_gate[1])
    lower.box(poly, lane2[0], mp2_gate[0], mp2[1] + rules.poly_endcap, mp2_gate[1])

    lane1 = (mp1[1] + rules.poly_activ_space, mp1[1] + rules.poly_activ_space + rules.poly_width)
    lower.box(poly, mp1[0] - rules.poly_endcap, mp1_gate[0], lane1[1], mp1_gate[1])
    xb_head = gate_contact(lower, lane1[1] - rules.poly_contact_enclosure - cont, xb_wire[0], template)
    lower.box(poly, lane1[0], mp1_gate[0], lane1[1], xb_head[3])

    # DRAINS
    lower.box("Cont.drawing", mp2_contact, xb_wire[0], mp2_contact + cont, xb_wire[1])
    lower.box("Cont.drawing", mp1_contact, mp1_drain[0], mp1_contact + cont, mp1_drain[1])
    lower.box(m1, mp1_contact - endcap, mp1_drain[0], mp1_contact + cont + endcap, mp1_drain[1])
    lower.box(m1, front.x_start, x_wire[0], mp1_contact + cont + endcap, x_wire[1])
    lower.box(m1, front.x_start, xb_wire[0], xb_head[2] - rules.poly_contact_enclosure + endcap, xb_wire[1])

    # NWELL TIE STRIP AND VDDH PIN
    # The strip keeps pSD's enclosure of MP1's gate plus pSD.d1 from MP1.
    strip_left = max(mp1[1] + rules.psd_thick_gate_space + rules.psd_nwell_nplus_space,
                     lane1[1] + rules.poly_activ_space)
    strip = (strip_left, strip_left + template.vddh_pin.width)
    strip_contact = centred_contact(*strip, template)
    low_contact = strip_bottom + enclosure
    high_contact = xb_wire[1] + space + endcap
    strip_top = high_contact + cont + enclosure
    lower.box(activ, strip[0], strip_bottom, strip[1], strip_top)
    for bottom in (low_contact, high_contact):
        lower.box("Cont.drawing", strip_contact, bottom, strip_contact + cont, bottom + cont)
    vddh_upper = lower.box(m1, strip_contact, high_contact - endcap, strip_contact + cont,
                           high_contact + cont + endcap)

    bus_strap = lower.box(m1, mp2_contact - endcap, bus_contact[0], strip[1], bus_contact[1])
    pad_top = low_contact + cont + endcap
    lower.box(m1, strip[0], bus_contact[0], strip[1], pad_top)
    via1_stack(lower, strip[0], bus_contact[0], strip[1], pad_top, template)
    pin(canvas, "VDDH", "Metal2", (strip[0], template.vddh_pin.bottom, strip[1], template.vddh_pin.top))

    return Columns(x_wire=x_wire, xb_wire=xb_wire, xb_head=xb_head, zone_left=zone_left, bus_top=bus_top,
                   bus_strap=bus_strap, lane1=lane1, strip=strip, strip_top=strip_top, vddh_upper=vddh_upper)


@dataclass
class FirstPmos:
    """The first inverter's PMOS over the tie strip: Activ x and y, and its two diffusion contacts."""
    activ: tuple
    y: tuple
    contact_y: int
    left_contact: int
    right_contact: int


def draw_first_pmos(canvas, loads, width, cell):
    """The PMOS of the inverter from xb, in the upper row over the tie strip with its gate on lane 1."""
    template = canvas.template
    rules = template.rules
    lower = canvas.half(upper=False)
    cont = rules.contact_size
    enclosure = rules.activ_contact_enclosure
    gap = rules.contact_gate_space
    contact_end = enclosure + cont + gap
    strip = loads.strip

    gate = (strip[0] - rules.hv_pmos_length, strip[0])
    activ = (gate[0] - contact_end, strip[0] + contact_end)
    if not gate[0] <= loads.lane1[0] < loads.lane1[1] <= gate[1]:
        raise LayoutError(f"{cell}: lane 1 {loads.lane1} nm is not under the first PMOS's gate {gate} nm")
    bottom = loads.strip_top + rules.psd_thick_gate_space + rules.psd_nwell_nplus_space
    y = (bottom, bottom + width)
    lower.box("Activ.drawing", activ[0], y[0], activ[1], y[1])
    lower.box("GatPoly.drawing", gate[0], y[0] - rules.poly_endcap, gate[1], y[1] + rules.poly_endcap)
    lower.box("GatPoly.drawing", loads.lane1[0], loads.xb_head[3], loads.lane1[1], y[0] - rules.poly_endcap)
    contact_y = y[0] + enclosure
    left, right = activ[0] + enclosure, gate[1] + gap
    for x0 in (left, right):
        lower.box("Cont.drawing", x0, contact_y, x0 + cont, contact_y + cont)
    return FirstPmos(activ=activ, y=y, contact_y=contact_y, left_contact=left, right_contact=right)
