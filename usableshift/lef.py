from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from usableshift.files import write_text

INPUT = "INPUT"
OUTPUT = "OUTPUT"
INOUT = "INOUT"
POWER = "POWER"
GROUND = "GROUND"
KINDS = (INPUT, OUTPUT, INOUT, POWER, GROUND)

# Site width and height in nm
SITES = {"CoreSite": (480, 3780)}

BOUNDARY_LAYER = (189, 4)

# Front-end layers that carry a net to a gate or a diffusion
ACTIVE_LAYER = (1, 0)
POLY_LAYER = (5, 0)
CONTACT_LAYER = (6, 0)
VIA1_LAYER = (19, 0)


@dataclass(frozen=True)
class MetalLayer:
    name: str
    drawing: tuple[int, int]
    pin: tuple[int, int]
    label: tuple[int, int]


METALS = (
    MetalLayer("Metal1", (8, 0), (8, 2), (8, 25)),
    MetalLayer("Metal2", (10, 0), (10, 2), (10, 25)),
)


class LefError(Exception):
    pass


# GDS READING

def _read_cell(gds_path, cell_name):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LefError(f"{gds_path}: GDS file not found")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot read GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {cell_name}")

    # Coordinates are handled in integer nm, so the database unit must be a whole number of nm.
    scale = layout.dbu * 1000
    if scale < 1 - 1e-9 or abs(scale - round(scale)) > 1e-9:
        raise LefError(f"{gds_path}: database unit {layout.dbu} um is not a whole number of nm")
    return layout, cell, db.ICplxTrans(round(scale))


def _region(layout, cell, to_nm, layer, recursive=True):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index))

    # Shapes with different GDS properties are not merged with each other, so drop the properties.
    region.remove_properties()
    return region.transformed(to_nm)


def _labels(layout, cell, to_nm, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return []
    labels = []
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.STexts
    while not shapes.at_end():
        text = shapes.shape().text.transformed(shapes.trans()).transformed(to_nm)
        labels.append((text.string, text.position()))
        shapes.next()
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def _boundary(gds_path, layout, cell, to_nm):
    # Only the top cell's boundary counts, a device subcell may carry its own.
    polygons = list(_region(layout, cell, to_nm, BOUNDARY_LAYER, recursive=False).each())
    layer = "%d/%d" % BOUNDARY_LAYER
    if not polygons:
        raise LefError(f"{gds_path}: cell {cell.name} has no boundary on {layer}")
    if len(polygons) > 1:
        raise LefError(f"{gds_path}: cell {cell.name} has {len(polygons)} boundary shapes on {layer}")
    if not polygons[0].is_box():
        raise LefError(f"{gds_path}: boundary of {cell.name} on {layer} is not a rectangle")
    return polygons[0].bbox()


# NUMBER FORMAT

def _um(nm):
    sign = "-" if nm < 0 else ""
    return f"{sign}{abs(nm) // 1000}.{abs(nm) % 1000:03d}"


def _point(point):
    return f"({_um(point.x)}, {_um(point.y)})"


# SHAPE DECOMPOSITION

def _maximal_rectangles(polygon):
    """Every rectangle inside a Manhattan polygon that cannot grow in any direction."""
    xs = sorted({edge.p1.x for edge in polygon.each_edge()})
    ys = sorted({edge.p1.y for edge in polygon.each_edge()})
    columns = len(xs) - 1
    rows = len(ys) - 1
    column_of = {x: index for index, x in enumerate(xs)}

    region = db.Region(polygon)
    filled = [[False] * columns for _ in range(rows)]
    for row in range(rows):
        slab = region & db.Region(db.Box(xs[0], ys[row], xs[-1], ys[row + 1]))
        for piece in slab.merged().each():
            box = piece.bbox()
            for column in range(column_of[box.left], column_of[box.right]):
                filled[row][column] = True

    rectangles = []
    for first in range(columns):
        full = [True] * rows
        for last in range(first, columns):
            full = [full[row] and filled[row][last] for row in range(rows)]
            if not any(full):
                break
            row = 0
            while row < rows:
                if not full[row]:
                    row += 1
                    continue
                bottom = row
                while row < rows and full[row]:
                    row += 1
                span = range(bottom, row)
                grows_left = first > 0 and all(filled[r][first - 1] for r in span)
                grows_right = last < columns - 1 and all(filled[r][last + 1] for r in span)
                if not grows_left and not grows_right:
                    rectangles.append((ys[bottom], xs[first], ys[row], xs[last + 1]))

    # Drop rectangles that the others already cover, smallest first
    rectangles.sort(key=lambda rect: ((rect[2] - rect[0]) * (rect[3] - rect[1]), rect))
    kept = list(rectangles)
    for rect in rectangles:
        others = db.Region([_box(other) for other in kept if other != rect])
        if (db.Region(_box(rect)) - others).is_empty():
            kept.remove(rect)
    return kept


def _box(rect):
    bottom, left, top, right = rect
    return db.Box(left, bottom, right, top)


def _geometry_lines(polygons, indent):
    # Manhattan shapes are written as overlapping maximal rectangles, as in the kit's own abstracts,
    # rather than as slabs, because a slab cut from a wide shape can be a sliver below minimum width.
    rects = set()
    others = set()
    for polygon in polygons:
        if polygon.is_box():
            box = polygon.bbox()
            rects.add((box.bottom, box.left, box.top, box.right))
        elif polygon.is_rectilinear():
            rects.update(_maximal_rectangles(polygon))
        elif polygon.holes() == 0:
            others.add(tuple((point.x, point.y) for point in polygon.each_point_hull()))
        else:
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                if piece.is_box():
                    box = piece.bbox()
                    rects.add((box.bottom, box.left, box.top, box.right))
                else:
                    others.add(tuple((point.x, point.y) for point in piece.each_point()))

    lines = []
    for bottom, left, top, right in sorted(rects):
        lines.append(f"{indent}RECT {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} ;")
    for points in sorted(others):
        coordinates = " ".join(f"{_um(x)} {_um(y)}" for x, y in points)
        lines.append(f"{indent}POLYGON {coordinates} ;")
    return lines


# PORT ASSIGNMENT

def _assign(gds_path, layout, cell, to_nm, port_names):
    """Return {(layer name, port or None): [polygons]} and {port: [(layer name, label position)]}."""
    groups = {}
    anchors = {}
    for metal in METALS:
        drawing = _region(layout, cell, to_nm, metal.drawing).merged()
        polygons = sorted(drawing.each(), key=lambda polygon: (polygon.bbox().p1.y, polygon.bbox().p1.x, str(polygon)))
        owners = [None] * len(polygons)
        labels = _labels(layout, cell, to_nm, metal.label)

        for name, position in labels:
            where = f"{metal.name} label '{name}' at {_point(position)}"
            if name not in port_names:
                raise LefError(f"{gds_path}: cell {cell.name}: {where} names no port of the cell")
            hits = [index for index, polygon in enumerate(polygons) if polygon.inside(position)]
            if not hits:
                raise LefError(f"{gds_path}: cell {cell.name}: {where} is not on {metal.name} drawing metal")
            for index in hits:
                if owners[index] not in (None, name):
                    raise LefError(
                        f"{gds_path}: cell {cell.name}: {where} is on the same {metal.name} shape "
                        f"as port '{owners[index]}'"
                    )
                owners[index] = name
            anchors.setdefault(name, []).append((metal.name, position))

        pins = _region(layout, cell, to_nm, metal.pin).merged()
        for pin in pins.each():
            where = f"{metal.name} pin shape at {_point(pin.bbox().p1)}"
            if not any(pin.inside(position) for _, position in labels):
                raise LefError(f"{gds_path}: cell {cell.name}: {where} has no label on it")
            if not (db.Region(pin) - drawing).is_empty():
                raise LefError(f"{gds_path}: cell {cell.name}: {where} is not covered by {metal.name} drawing metal")

        for polygon, owner in zip(polygons, owners):
            groups.setdefault((metal.name, owner), []).append(polygon)
    return groups, anchors


# ANTENNA AREAS

def _square_um(nm2):
    """Area in um2 to 0.0001 um2, the kit's precision, rounded half up."""
    units = (nm2 + 50) // 100
    return f"{units // 10000}.{units % 10000:04d}"


def _antenna_areas(gds_path, layout, cell, to_nm, ports, anchors):
    """Return {signal port: (gate area, diffusion area)} in nm2, traced through the cell's own connections."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(layer, name):
        index = layout.find_layer(db.LayerInfo(*layer))
        return l2n.make_layer(name) if index is None else l2n.make_layer(index, name)

    active = make(ACTIVE_LAYER, "active")
    poly = make(POLY_LAYER, "poly")
    contact = make(CONTACT_LAYER, "contact")
    via1 = make(VIA1_LAYER, "via1")
    metals = {metal.name: make(metal.drawing, metal.name) for metal in METALS}
    diffusion = active - poly
    l2n.register(diffusion, "diffusion")

    # CONNECTIONS
    for conductor in (poly, diffusion, *metals.values()):
        l2n.connect(conductor)
    for lower in (poly, diffusion, metals["Metal1"]):
        l2n.connect(contact, lower)
    l2n.connect(via1, metals["Metal1"])
    l2n.connect(via1, metals["Metal2"])
    l2n.extract_netlist()

    gates = _region(layout, cell, to_nm, ACTIVE_LAYER) & _region(layout, cell, to_nm, POLY_LAYER)
    areas = {}
    owners = {}
    for name, kind in ports:
        if kind in (POWER, GROUND):
            continue
        nets = {}
        for layer_name, position in anchors[name]:
            net = l2n.probe_net(metals[layer_name], db.DPoint(position.x / 1000, position.y / 1000))
            nets[net.cluster_id] = net
        for cluster in nets:
            if cluster in owners:
                raise LefError(f"{gds_path}: cell {cell.name}: ports '{owners[cluster]}' and '{name}' are one net "
                               "through poly, diffusion or vias")
            owners[cluster] = name
        gate = diffusion_area = 0
        for net in nets.values():
            net_poly = l2n.shapes_of_net(net, poly, True).transformed(to_nm)
            gate += (net_poly & gates).area()
            diffusion_area += l2n.shapes_of_net(net, diffusion, True).transformed(to_nm).area()
        areas[name] = (gate, diffusion_area)
    return areas


def _antenna_lines(where, name, kind, areas, layers):
    # Inputs give their gate area and outputs their diffusion area, as the kit's abstracts do.
    zero = _square_um(0)
    gate, diffusion = (_square_um(area) for area in areas)
    if kind == INPUT and gate == zero:
        raise LefError(f"{where}: input '{name}' reaches {gate} um2 of gate (GatPoly over Activ)")
    if kind == OUTPUT and diffusion == zero:
        raise LefError(f"{where}: output '{name}' reaches {diffusion} um2 of diffusion (Activ)")
    if kind == INOUT and gate == diffusion == zero:
        raise LefError(f"{where}: inout '{name}' reaches neither gate nor diffusion")

    lines = []
    if kind != INPUT and diffusion != zero:
        lines += [f"    ANTENNADIFFAREA {diffusion} LAYER {layer} ;" for layer in layers]
    if kind != OUTPUT and gate != zero:
        lines.append("    ANTENNAMODEL OXIDE1 ;")
        lines += [f"      ANTENNAGATEAREA {gate} LAYER {layer} ;" for layer in layers]
    return lines


# LEF WRITER

def write_lef(gds_path, cell_name, ports, out_path, site="CoreSite"):
    out_path = Path(out_path)
    if site not in SITES:
        raise LefError(f"unknown site {site}")
    names = [name for name, _ in ports]
    for name, kind in ports:
        if kind not in KINDS:
            raise LefError(f"{cell_name}: port '{name}' has kind '{kind}', not one of {', '.join(KINDS)}")
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise LefError(f"{cell_name}: port '{duplicates[0]}' is listed twice")

    layout, cell, to_nm = _read_cell(gds_path, cell_name)
    boundary = _boundary(gds_path, layout, cell, to_nm)
    site_width, site_height = SITES[site]
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{gds_path}: boundary of {cell_name} starts at {_point(boundary.p1)}, not at the origin")
    if boundary.width() % site_width:
        raise LefError(
            f"{gds_path}: width {_um(boundary.width())} of {cell_name} is not a multiple of the {site} "
            f"width {_um(site_width)}"
        )
    if boundary.height() % site_height:
        raise LefError(
            f"{gds_path}: height {_um(boundary.height())} of {cell_name} is not a multiple of the {site} "
            f"height {_um(site_height)}"
        )

    groups, anchors = _assign(gds_path, layout, cell, to_nm, set(names))
    for name in names:
        if name not in anchors:
            raise LefError(f"{gds_path}: cell {cell_name}: port '{name}' has no label on Metal1 or Metal2")
    antennas = _antenna_areas(gds_path, layout, cell, to_nm, ports, anchors)

    # MACRO TEXT
    # A cell with supplies only is a filler, and the kit's fillers are CORE SPACER
    spacer = all(kind in (POWER, GROUND) for _, kind in ports)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE SPACER ;" if spacer else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {_um(boundary.width())} BY {_um(boundary.height())} ;",
        # No X symmetry: flipped about X on an odd row pair, a double-height cell puts its VSS rails on the
        # kit's VDD rails, and OpenROAD's placer does that without check_placement noticing.
        "  SYMMETRY Y ;",
        f"  SITE {site} ;",
    ]
    for name, kind in ports:
        direction = INOUT if kind in (POWER, GROUND) else kind
        use = kind if kind in (POWER, GROUND) else "SIGNAL"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        layers = [metal.name for metal in METALS if groups.get((metal.name, name))]
        if name in antennas:
            lines += _antenna_lines(f"{gds_path}: cell {cell_name}", name, kind, antennas[name], layers)
        lines.append("    PORT")
        for metal in METALS:
            polygons = groups.get((metal.name, name))
            if polygons:
                lines.append(f"      LAYER {metal.name} ;")
                lines += _geometry_lines(polygons, "        ")
        lines += ["    END", f"  END {name}"]

    obstruction = []
    for metal in METALS:
        polygons = groups.get((metal.name, None))
        if polygons:
            obstruction.append(f"    LAYER {metal.name} ;")
            obstruction += _geometry_lines(polygons, "      ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {cell_name}", "", "END LIBRARY", ""]

    # ATOMIC WRITE
    try:
        write_text(out_path, "\n".join(lines))
    except OSError as error:
        raise LefError(f"{out_path}: cannot write LEF ({error})") from None
    return out_path
