import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from usableshift import template as template_module
from usableshift.layers import KitFileError, kit_path, layer

# SG13G2 layout rules, NWell section (nm)
NW_B1 = 1800   # PWell width between NWells on different nets
NW_D1 = 620    # NWell to N+ Activ inside ThickGateOx

# SG13G2 layout rules, ThickGateOx section (nm)
TGO_E = 860    # ThickGateOx space, shared half and half with a neighbour

# Figures are floats in nm, because a diagonal distance can fall between grid points.
TOLERANCE = 1e-6

KIT_GDS = ("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")


class CheckError(Exception):
    pass


# GDS INPUT

def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: GDS not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"{path}: not readable as GDS ({reason})") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise CheckError(f"{path}: database unit is {layout.dbu} um, expected 0.001 um")
    return layout


def top_cell(layout, path, name):
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise CheckError(f"{path}: no top cell {name} (top cells: {tops})")
    return cell


def region(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*layer(name)))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*layer(name)))
    if index is None:
        return db.Texts()
    return db.Texts(cell.begin_shapes_rec(index))


def boundary_box(layout, cell, path, recursive=True):
    index = layout.find_layer(db.LayerInfo(*layer("prBoundary.boundary")))
    if index is None:
        raise CheckError(f"{path}: cell {cell.name} has no prBoundary (189/4)")
    shapes = list(db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index)).each())
    if not shapes:
        raise CheckError(f"{path}: cell {cell.name} has no prBoundary (189/4)")
    if len(shapes) != 1 or not shapes[0].is_box():
        raise CheckError(f"{path}: cell {cell.name} needs one prBoundary box, found {len(shapes)} shapes")
    return shapes[0].bbox()


# DISTANCES

def _point_to_segment(x, y, edge):
    dx = edge.x2 - edge.x1
    dy = edge.y2 - edge.y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - edge.x1) * dx + (y - edge.y1) * dy) / length))
    return math.hypot(x - edge.x1 - t * dx, y - edge.y1 - t * dy)


def _edge_distance(first, second):
    if first.intersects(second):
        return 0.0
    return min(_point_to_segment(first.x1, first.y1, second), _point_to_segment(first.x2, first.y2, second),
               _point_to_segment(second.x1, second.y1, first), _point_to_segment(second.x2, second.y2, first))


def _box_distance(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return math.hypot(dx, dy)


def distance(first, second):
    """Smallest Euclidean distance in nm between two regions, 0 where they touch or overlap."""
    if first.is_empty() or second.is_empty():
        return None
    if not (first & second).is_empty():
        return 0.0
    best = math.inf
    second_polygons = [(polygon, polygon.bbox(), list(polygon.each_edge())) for polygon in second.each_merged()]
    for polygon in first.each_merged():
        box = polygon.bbox()
        edges = list(polygon.each_edge())
        for _, other_box, other_edges in second_polygons:
            if _box_distance(box, other_box) >= best:
                continue
            for edge in edges:
                for other in other_edges:
                    best = min(best, _edge_distance(edge, other))
    return best


# KIT MEASUREMENT

@dataclass
class KitNumbers:
    path: Path
    overhang: int
    overhang_cells: list
    low_edge: int
    low_edge_cells: list
    cells: int


def _extreme(values, pick):
    best = pick(value for value, _ in values)
    return best, sorted(name for value, name in values if value == best)


def measure_kit(path):
    """Largest NWell overhang past a side and lowest NWell edge over the kit's cells, in nm."""
    path = Path(path)
    layout = read_gds(path)
    boundary_index = layout.find_layer(db.LayerInfo(*layer("prBoundary.boundary")))
    nwell_index = layout.find_layer(db.LayerInfo(*layer("NWell.drawing")))
    if boundary_index is None or nwell_index is None:
        raise CheckError(f"{path}: no prBoundary (189/4) or no NWell (31/0) layer")

    overhangs = []
    low_edges = []
    for cell in layout.each_cell():
        if cell.shapes(boundary_index).is_empty():
            continue
        nwell = db.Region(cell.begin_shapes_rec(nwell_index)).merged()
        if nwell.is_empty():
            continue
        side = boundary_box(layout, cell, path, recursive=False)
        well = nwell.bbox()
        overhangs.append((max(side.left - well.left, well.right - side.right), cell.name))
        low_edges.append((well.bottom - side.bottom, cell.name))

    if not overhangs:
        raise CheckError(f"{path}: no cell with both a prBoundary (189/4) and NWell (31/0)")
    overhang, overhang_cells = _extreme(overhangs, max)
    low_edge, low_edge_cells = _extreme(low_edges, min)

    # Stop on a kit without overhang, because a band of no width would let the neighbour checks pass on nothing.
    if overhang <= 0:
        raise CheckError(f"{path}: no kit cell's NWell reaches past a side (largest overhang {overhang} nm)")
    if low_edge <= 0:
        raise CheckError(f"{path}: NWell of {', '.join(low_edge_cells)} reaches down to the VSS side "
                         f"({low_edge} nm), so the neighbour band cannot be formed")
    return KitNumbers(path, overhang, overhang_cells, low_edge, low_edge_cells, len(overhangs))


# RESULTS

@dataclass
class Result:
    cell: str
    check: str
    passed: bool
    figure: float | None = None
    limit: int | None = None
    relation: str = ">="
    note: str = ""

    def line(self):
        verdict = "ok" if self.passed else "FAIL"
        if self.figure is None:
            return f"{self.cell}  {self.check}  {self.note}" + ("" if self.passed else "  FAIL")
        text = f"{self.cell}  {self.check}  {self.figure / 1000:.3f} {self.relation} {self.limit / 1000:.3f}  {verdict}"
        return text + (f"  ({self.note})" if self.note else "")


def at_least(cell, check, figure, limit, note=""):
    return Result(cell, check, figure >= limit - TOLERANCE, figure, limit, ">=", note)


def kit_results(kit, template):
    thick = template.thick
    return [
        Result("kit", "nwell_overhang", kit.overhang <= thick.kit_nwell_overhang_max + TOLERANCE,
               kit.overhang, thick.kit_nwell_overhang_max, "<=",
               f"{', '.join(kit.overhang_cells)} against template thick.kit_nwell_overhang_max"),
        Result("kit", "nwell_low_edge", kit.low_edge >= thick.kit_nwell_low_edge - TOLERANCE,
               kit.low_edge, thick.kit_nwell_low_edge, ">=",
               f"{', '.join(kit.low_edge_cells)} against template thick.kit_nwell_low_edge"),
    ]


# CELL GEOMETRY

@dataclass
class Cell:
    name: str
    side: db.Box
    nwell: db.Region
    vddh_nwell: db.Region
    vddh_metal2: db.Region
    vddh_labels: list
    vddh_problems: list
    separate_thick_nwell: db.Region
    thick_gox: db.Region
    thick_nmos_activ: db.Region


def _connectivity(layout, cell, path):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in ("NWell.drawing", "Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing",
                 "Via1.drawing", "Metal2.drawing"):
        layers[name] = l2n.make_layer(layout.layer(*layer(name)), name.split(".")[0])
    labels = {name: l2n.make_text_layer(layout.layer(*layer(name)), name.replace(".", "_"))
              for name in ("Metal1.text", "Metal2.text")}

    # NWell ties are the n+ Activ inside NWell
    tie = (layers["Activ.drawing"] & layers["NWell.drawing"]) - layers["pSD.drawing"]
    l2n.register(tie, "nwell_tie")

    chain = [layers["NWell.drawing"], tie, layers["Cont.drawing"], layers["Metal1.drawing"],
             layers["Via1.drawing"], layers["Metal2.drawing"]]
    for conductor in chain:
        l2n.connect(conductor)
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["Metal1.drawing"], labels["Metal1.text"])
    l2n.connect(layers["Metal2.drawing"], labels["Metal2.text"])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"{path}: connectivity of {cell.name} gave no circuit of that name")
    nets = []
    for net in circuit.each_net():
        names = set()
        for text_layer in labels.values():
            names.update(text.string for text in l2n.shapes_of_net(net, text_layer, True).each())
        nets.append((names, net))
    return l2n, layers, nets


def _net_shapes(l2n, nets, layer_region, wanted):
    shapes = db.Region()
    for names, net in nets:
        if wanted & names:
            shapes += l2n.shapes_of_net(net, layer_region, True)
    return shapes.merged()


def read_cell(path, name, template):
    layout = read_gds(path)
    cell = top_cell(layout, path, name)
    side = boundary_box(layout, cell, path)
    if side.height() != template.cell.height:
        raise CheckError(f"{path}: prBoundary of {name} is {side.height() / 1000:.3f} um tall, "
                         f"the template's cell.height is {template.cell.height / 1000:.3f} um")

    nwell = region(layout, cell, "NWell.drawing")
    activ = region(layout, cell, "Activ.drawing")
    poly = region(layout, cell, "GatPoly.drawing")
    thick_gox = region(layout, cell, "ThickGateOx.drawing")
    metal2 = region(layout, cell, "Metal2.drawing")
    metal2_pin = region(layout, cell, "Metal2.pin")

    # THICK DEVICES
    thick_gates = (activ & poly) & thick_gox
    thick_pmos_gates = thick_gates & nwell
    thick_nmos_gates = thick_gates - nwell
    thick_nmos_activ = activ.interacting(thick_nmos_gates)

    # VDDH NET
    labels = [text for text in texts(layout, cell, "Metal2.text").each() if text.string == "VDDH"]
    problems = []
    for text in labels:
        point = text.position()
        where = f"VDDH label at ({point.x / 1000:.3f}, {point.y / 1000:.3f})"
        single = db.Texts(text)
        if single.interacting(metal2).is_empty():
            problems.append(f"{where} is on no Metal2")
        elif single.interacting(metal2_pin).is_empty():
            problems.append(f"{where} has no Metal2 pin shape (10/2)")

    l2n, layers, nets = _connectivity(layout, cell, path)
    vddh_nwell = nwell.interacting(_net_shapes(l2n, nets, layers["NWell.drawing"], {"VDDH"}))
    vddh_metal2 = _net_shapes(l2n, nets, layers["Metal2.drawing"], {"VDDH"})
    for names, _ in nets:
        if "VDDH" in names and names & {"VDD", "VSS"}:
            problems.append(f"VDDH net is joined to {', '.join(sorted(names & {'VDD', 'VSS'}))}")
    if labels and vddh_nwell.is_empty() and not problems:
        problems.append("VDDH net reaches no NWell through an NWell tie")

    vdd_nwell = nwell.interacting(_net_shapes(l2n, nets, layers["NWell.drawing"], {"VDD"}))
    separate = nwell.interacting(thick_pmos_gates) - vdd_nwell

    return Cell(name, side, nwell, vddh_nwell, vddh_metal2, labels, problems, separate,
                thick_gox, thick_nmos_activ)


# CHECKS

def neighbour_band(side, kit):
    """NWell a kit neighbour in either row of the pair can have at each side.

    A neighbour's NWell crosses its own side, which is ours, and so ends `overhang` inside our cell.
    """
    bottom = side.bottom + kit.low_edge
    top = side.top - kit.low_edge
    return db.Region([db.Box(side.left - kit.overhang, bottom, side.left + kit.overhang, top),
                      db.Box(side.right - kit.overhang, bottom, side.right + kit.overhang, top)])


def rail_bands(side, template):
    half = template.cell.rail_width // 2
    centres = (side.bottom, side.bottom + template.site.height, side.top)
    return [(centre - half, centre + half) for centre in centres]


def _vertical_gap(shape, band):
    bottom, top = band
    if shape.top < bottom:
        return bottom - shape.top
    if shape.bottom > top:
        return shape.bottom - top
    return -(min(shape.top, top) - max(shape.bottom, bottom))


def _side_name(side, shape):
    box = shape.bbox()
    return "left" if abs(box.center().x - side.left) <= abs(box.center().x - side.right) else "right"


VDDH_CHECKS = ("vddh_pin_to_rail", "vddh_nwell_to_thin_nwell", "vddh_nwell_to_neighbour_nwell")


def check_cell(cell, kit, template):
    name = cell.name
    results = []
    band = neighbour_band(cell.side, kit)

    # VDDH
    if not cell.vddh_labels:
        if not cell.separate_thick_nwell.is_empty():
            box = cell.separate_thick_nwell.bbox()
            results.append(Result(name, "vddh_label", False, note=(
                f"GDS without the VDDH label, thick PMOS in a separate NWell at "
                f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f})")))
        else:
            results += [Result(name, check, True, note="no VDDH pin") for check in VDDH_CHECKS]
    elif cell.vddh_problems:
        results += [Result(name, "vddh_label", False, note=problem) for problem in cell.vddh_problems]
    else:
        gaps = [(_vertical_gap(shape.bbox(), rail), rail) for shape in cell.vddh_metal2.each()
                for rail in rail_bands(cell.side, template)]
        gap, rail = min(gaps)
        rail_centre = (rail[0] + rail[1]) / 2000
        results.append(at_least(name, "vddh_pin_to_rail", gap, template.vddh_pin.rail_clearance,
                                f"rail at y = {rail_centre:.3f}"))

        thin = cell.nwell - cell.vddh_nwell
        figure = distance(cell.vddh_nwell, thin)
        if figure is None:
            results.append(Result(name, "vddh_nwell_to_thin_nwell", True, note="no thin NWell"))
        else:
            results.append(at_least(name, "vddh_nwell_to_thin_nwell", figure, NW_B1))

        sides = []
        for piece in band.each():
            sides.append((distance(cell.vddh_nwell, db.Region(piece)), _side_name(cell.side, piece)))
        figure, where = min(sides)
        results.append(at_least(name, "vddh_nwell_to_neighbour_nwell", figure, NW_B1, f"{where} side"))

    # THICKGATEOX
    tgo_limit = TGO_E // 2
    if cell.thick_gox.is_empty():
        results.append(Result(name, "tgo_to_side", True, note="no ThickGateOx"))
    else:
        box = cell.thick_gox.bbox()
        margins = [(box.left - cell.side.left, "left side"), (cell.side.right - box.right, "right side")]
        figure, where = min(margins)
        results.append(at_least(name, "tgo_to_side", figure, tgo_limit, where))

    # THICK NMOS
    if cell.thick_nmos_activ.is_empty():
        results.append(Result(name, "thick_nmos_to_nwell", True, note="no thick NMOS"))
    else:
        candidates = []
        own = distance(cell.thick_nmos_activ, cell.nwell)
        if own is not None:
            candidates.append((own, "own NWell"))
        for piece in band.each():
            candidates.append((distance(cell.thick_nmos_activ, db.Region(piece)),
                               f"neighbour NWell, {_side_name(cell.side, piece)} side"))
        figure, where = min(candidates)
        results.append(at_least(name, "thick_nmos_to_nwell", figure, NW_D1, where))
    return results


# COMMAND LINE

def default_kit_gds():
    try:
        return kit_path(*KIT_GDS)
    except KitFileError as error:
        raise CheckError(str(error)) from None


def cell_names(gds_folder, requested):
    if requested:
        return requested
    if not gds_folder.is_dir():
        raise CheckError(f"{gds_folder}: GDS folder not found")
    names = sorted(path.stem for path in gds_folder.glob("*.gds"))
    if not names:
        raise CheckError(f"{gds_folder}: no CELL.gds files")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.check_template")
    parser.add_argument("--gds", type=Path, required=True, help="folder with CELL.gds")
    parser.add_argument("--cells", nargs="+", default=[], metavar="NAME")
    parser.add_argument("--kit-gds", type=Path, default=None, help="kit standard-cell GDS")
    parser.add_argument("--template", type=Path, default=template_module.DEFAULT_PATH)
    arguments = parser.parse_args(argv)

    failures = []
    try:
        template = template_module.load(arguments.template)
        kit = measure_kit(arguments.kit_gds or default_kit_gds())
        names = cell_names(arguments.gds, arguments.cells)
    except (CheckError, template_module.TemplateError) as error:
        print(f"check-template: error: {error}", file=sys.stderr)
        print(f"check-template: FAILED: {error}")
        return 1

    print(f"kit  {kit.path}  {kit.cells} cells with NWell measured")
    for result in kit_results(kit, template):
        print(result.line())
        if not result.passed:
            failures.append(f"kit {result.check}")

    for name in names:
        path = arguments.gds / f"{name}.gds"
        try:
            results = check_cell(read_cell(path, name, template), kit, template)
        except CheckError as error:
            print(f"check-template: error: {error}", file=sys.stderr)
            print(f"{name}  error  {error}  FAIL")
            failures.append(f"{name} ({error})")
            continue
        for result in results:
            print(result.line())
            if not result.passed:
                failures.append(f"{name} {result.check}")

    if failures:
        print(f"check-template: FAILED: {', '.join(failures)}")
        return 1
    print(f"check-template: {len(names)} cells, all passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
