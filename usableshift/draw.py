from collections import defaultdict

import klayout.db as kdb

from usableshift.files import replace_atomically
from usableshift.layers import layer as layer_number

# Lengths are integer nm on a 1 nm database unit.


class LayoutError(Exception):
    pass


class Canvas:
    def __init__(self, name, width, template):
        self.name = name
        self.template = template
        self.width = width
        self.height = template.cell.height
        if width <= 0 or width % template.site.width:
            raise LayoutError(f"{name}: width {width} nm is not a whole number of sites")
        self.shapes = defaultdict(list)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        grid = self.template.grid
        for value in (x0, y0, x1, y1):
            if value % grid:
                raise LayoutError(f"{self.name}: {layer} edge {value} nm is off the {grid} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box {x0},{y0} {x1},{y1}")
        self.shapes[layer].append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def half(self, upper):
        return Half(self, upper)

    def write_gds(self, path):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for name in sorted(self.shapes):
            index = layout.layer(*layer_number(name))
            region = kdb.Region()
            for x0, y0, x1, y1 in self.shapes[name]:
                region.insert(kdb.Box(x0, y0, x1, y1))
            region.merge()
            for polygon in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom,
                                                                  p.bbox().right, p.bbox().top)):
                top.shapes(index).insert(polygon)
        for name, text, x, y in sorted(self.labels):
            index = layout.layer(*layer_number(name))
            top.shapes(index).insert(kdb.Text(text, kdb.Trans(x, y)))

        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        return replace_atomically(path, lambda temporary: layout.write(temporary, options))


class Half:
    """One of the two stacked rows; y runs from its VSS rail towards the VDD rail."""

    def __init__(self, canvas, upper):
        self.canvas = canvas
        self.upper = upper

    def y(self, value):
        return self.canvas.height - value if self.upper else value

    def box(self, layer, x0, y0, x1, y1):
        return self.canvas.box(layer, x0, self.y(y0), x1, self.y(y1))

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, self.y(y))


# CONTACT ARRAYS

def contact_rows(lo, hi, template):
    """Centred contact positions (lo, hi pairs) that fit between lo and hi."""
    size = template.rules.contact_size
    pitch = size + template.rules.contact_space
    count = (hi - lo + template.rules.contact_space) // pitch
    if count < 1:
        raise LayoutError(f"no room for a contact between {lo} and {hi} nm")
    span = count * size + (count - 1) * template.rules.contact_space
    start = lo + (hi - lo - span) // 2
    start -= start % template.grid
    return [(start + i * pitch, start + i * pitch + size) for i in range(count)]


def diffusion_contacts(frame, x0, activ_y0, activ_y1, template):
    """A column of contacts on Activ with its Metal1 strap; returns the strap box."""
    rules = template.rules
    rows = contact_rows(activ_y0 + rules.activ_contact_enclosure,
                        activ_y1 - rules.activ_contact_enclosure, template)
    for y0, y1 in rows:
        frame.box("Cont.drawing", x0, y0, x0 + rules.contact_size, y1)
    return (x0, rows[0][0] - rules.metal1_endcap, x0 + rules.contact_size,
            rows[-1][1] + rules.metal1_endcap)


def diffusion_contact_row(frame, y0, activ_x0, activ_x1, template):
    """A row of contacts on Activ with its Metal1 strap, for devices with horizontal gates."""
    rules = template.rules
    columns = contact_rows(activ_x0 + rules.activ_contact_enclosure,
                           activ_x1 - rules.activ_contact_enclosure, template)
    for x0, x1 in columns:
        frame.box("Cont.drawing", x0, y0, x1, y0 + rules.contact_size)
    return (columns[0][0] - rules.metal1_endcap, y0, columns[-1][1] + rules.metal1_endcap,
            y0 + rules.contact_size)


def via1_stack(frame, x0, y0, x1, y1, template):
    """A column of Via1 centred in a Metal1 box."""
    rules = template.rules
    size = rules.via1_size
    pitch = size + rules.via1_space
    margin = rules.metal1_via1_enclosure
    if x1 - x0 < size + 2 * margin:
        raise LayoutError(f"Metal1 {x0}..{x1} nm is too narrow for Via1")
    count = (y1 - y0 - 2 * margin + rules.via1_space) // pitch
    if count < 1:
        raise LayoutError(f"no room for Via1 between {y0} and {y1} nm")
    left = (x0 + x1 - size) // 2
    left -= left % template.grid
    start = y0 + (y1 - y0 - count * pitch + rules.via1_space) // 2
    start -= start % template.grid
    for index in range(count):
        bottom = start + index * pitch
        frame.box("Via1.drawing", left, bottom, left + size, bottom + size)


def gate_contact(frame, contact_x0, contact_y0, template):
    """Poly head with one contact; returns the poly head box."""
    rules = template.rules
    size = rules.contact_size
    frame.box("Cont.drawing", contact_x0, contact_y0, contact_x0 + size, contact_y0 + size)
    enclosure = rules.poly_contact_enclosure
    return frame.box("GatPoly.drawing", contact_x0 - enclosure, contact_y0 - enclosure,
                     contact_x0 + size + enclosure, contact_y0 + size + enclosure)


# MOS ROWS

class Row:
    """Activ of one device row with gates at a contacted pitch.

    Columns alternate diffusion and gate from the left: d0 g0 d1 g1 ... dn.
    """

    def __init__(self, x0, gates, template, gate_length=None):
        rules = template.rules
        self.template = template
        self.length = rules.gate_length if gate_length is None else gate_length
        self.end = rules.activ_contact_enclosure + rules.contact_size + rules.contact_gate_space
        self.pitch = self.length + 2 * rules.contact_gate_space + rules.contact_size
        self.x0 = x0
        self.gates = gates
        self.x1 = x0 + 2 * self.end + gates * self.length + (gates - 1) * (
            self.pitch - self.length)

    def gate(self, index):
        left = self.x0 + self.end + index * self.pitch
        return (left, left + self.length)

    def contact_x(self, index):
        """Left edge of the contacts of diffusion column `index`."""
        rules = self.template.rules
        if index == 0:
            return self.x0 + rules.activ_contact_enclosure
        return self.gate(index - 1)[1] + rules.contact_gate_space


def rows_up(bottom, sizes):
    """Consecutive (y0, y1) rows of the given sizes, from `bottom` upwards."""
    rows = []
    for size in sizes:
        rows.append((bottom, bottom + size))
        bottom += size
    return rows


def thick_oxide(frame, activ_boxes, template):
    """ThickGateOx over thick devices: TGO.a past Activ, TGO.c past the gate ends."""
    thick = template.thick
    reach = max(thick.tgo_activ_enclosure, thick.tgo_gate_enclosure)
    x0 = min(box[0] for box in activ_boxes) - thick.tgo_activ_enclosure
    x1 = max(box[2] for box in activ_boxes) + thick.tgo_activ_enclosure
    y0 = min(box[1] for box in activ_boxes) - reach
    y1 = max(box[3] for box in activ_boxes) + reach
    return frame.box("ThickGateOx.drawing", x0, y0, x1, y1)


def thin_rows(template, nmos_width, pmos_width):
    """Activ y ranges of a thin NMOS and PMOS row, counted from the row's VSS rail."""
    rules = template.rules
    nmos_bottom = template.ties.psd_half_height + rules.psd_nfet_gate_space
    pmos_bottom = template.thin.nwell_bottom + rules.nwell_activ_enclosure
    return (nmos_bottom, nmos_bottom + nmos_width), (pmos_bottom, pmos_bottom + pmos_width)


def inverter_straps(frame, inverter, nmos, pmos):
    """Source straps of a one-gate row to its rails; returns the drain contact columns (PMOS, NMOS)."""
    template = frame.canvas.template
    m1 = "Metal1.drawing"
    strap = diffusion_contacts(frame, inverter.contact_x(0), *pmos, template)
    frame.box(m1, strap[0], strap[1], strap[2], frame.canvas.height // 2)
    strap = diffusion_contacts(frame, inverter.contact_x(0), *nmos, template)
    frame.box(m1, strap[0], 0, strap[2], strap[3])
    return (diffusion_contacts(frame, inverter.contact_x(1), *pmos, template),
            diffusion_contacts(frame, inverter.contact_x(1), *nmos, template))


def bridged_output_inverter(canvas, bridge_head, nmos, pmos):
    """Thin inverter in the upper row driving Y, its gate fed from a poly head in the lower row.

    The poly runs up beside the lower devices, through a gap at the right end of
    the NWell tie, and jogs left just above the tie to the inverter's gate.
    """
    template = canvas.template
    rules = template.rules
    lower = canvas.half(upper=False)
    upper = canvas.half(upper=True)
    vdd_y = canvas.height // 2
    bridge_x0 = (bridge_head[0] + bridge_head[2] - rules.poly_width) // 2
    bridge_x0 -= bridge_x0 % template.grid
    bridge = (bridge_x0, bridge_x0 + rules.poly_width)
    nwell_tie(canvas, 0, bridge[0] - rules.poly_activ_space)

    width = Row(0, 1, template).x1
    inverter = Row(bridge[0] - rules.poly_activ_space - width, 1, template)
    for y0, y1 in (nmos, pmos):
        upper.box("Activ.drawing", inverter.x0, y0, inverter.x1, y1)
    gate = inverter.gate(0)
    jog_top = vdd_y + template.ties.activ_half_height + rules.poly_activ_space + rules.poly_width \
        + 30
    jog = (jog_top - rules.poly_width, jog_top)
    lower.box("GatPoly.drawing", bridge[0], bridge_head[1], bridge[1], jog[1])
    lower.box("GatPoly.drawing", gate[0], jog[0], bridge[1], jog[1])
    upper.box("GatPoly.drawing", gate[0], nmos[0] - rules.poly_endcap, gate[1],
              canvas.height - jog[0])

    y_pmos, y_nmos = inverter_straps(upper, inverter, nmos, pmos)
    y_x1 = y_pmos[2]
    pin(canvas, "Y", "Metal1", (y_x1 - template.pins.min_width, canvas.height - y_pmos[3], y_x1,
                                canvas.height - y_nmos[1]))


# RAILS, TIES AND WELLS

def rails(canvas):
    cell = canvas.template.cell
    half_width = cell.rail_width // 2
    boxes = {}
    for name, centre in (("VSS_bottom", 0), ("VDD", canvas.height // 2), ("VSS_top", canvas.height)):
        boxes[name] = canvas.box("Metal1.drawing", 0, centre - half_width, canvas.width,
                                 centre + half_width)
    for name, (x0, y0, x1, y1) in boxes.items():
        net = name.split("_")[0]
        pin(canvas, net, "Metal1", (x0, y0, x1, y1), draw=False)
    return boxes


def tie_contacts(canvas, centre, x0, x1):
    template = canvas.template
    pitch = template.ties.contact_pitch
    size = template.rules.contact_size
    enclosure = template.rules.activ_contact_enclosure
    for site_left in range(0, canvas.width, pitch):
        left = site_left + (pitch - size) // 2
        if left - enclosure >= x0 and left + size + enclosure <= x1:
            canvas.box("Cont.drawing", left, centre - size // 2, left + size, centre + size // 2)


def substrate_ties(canvas):
    ties = canvas.template.ties
    for centre in (0, canvas.height):
        canvas.box("Activ.drawing", 0, centre - ties.activ_half_height, canvas.width,
                   centre + ties.activ_half_height)
        canvas.box("pSD.drawing", -ties.psd_side_overhang, centre - ties.psd_half_height,
                   canvas.width + ties.psd_side_overhang, centre + ties.psd_half_height)
        tie_contacts(canvas, centre, 0, canvas.width)


def nwell_tie(canvas, x0, x1):
    ties = canvas.template.ties
    centre = canvas.height // 2
    canvas.box("Activ.drawing", x0, centre - ties.activ_half_height, x1,
               centre + ties.activ_half_height)
    tie_contacts(canvas, centre, x0, x1)


def thin_wells(canvas, x0=None, x1=None, left_overhang=True, right_overhang=True):
    """Thin NWell band and the thin pSD strips above and below the VDD rail."""
    thin = canvas.template.thin
    overhang = thin.nwell_side_overhang
    x0 = 0 if x0 is None else x0
    x1 = canvas.width if x1 is None else x1
    canvas.box("NWell.drawing", x0 - (overhang if left_overhang else 0), thin.nwell_bottom,
               x1 + (overhang if right_overhang else 0), thin.nwell_top)
    side = canvas.template.ties.psd_side_overhang
    centre = canvas.height // 2
    psd_x0 = x0 - (side if left_overhang else 0)
    psd_x1 = x1 + (side if right_overhang else 0)
    canvas.box("pSD.drawing", psd_x0, thin.psd_bottom, psd_x1, centre - thin.psd_rail_gap)
    canvas.box("pSD.drawing", psd_x0, centre + thin.psd_rail_gap, psd_x1, thin.psd_top)


def boundary(canvas):
    canvas.box("prBoundary.boundary", 0, 0, canvas.width, canvas.height)


# PINS

def pin(canvas, net, metal, box, draw=True):
    """Metal with its pin shape and a label at its centre."""
    x0, y0, x1, y1 = box
    if draw:
        canvas.box(f"{metal}.drawing", x0, y0, x1, y1)
    canvas.box(f"{metal}.pin", x0, y0, x1, y1)
    grid = canvas.template.grid
    x = (x0 + x1) // 2 // grid * grid
    y = (y0 + y1) // 2 // grid * grid
    canvas.label(f"{metal}.text", net, x, y)
