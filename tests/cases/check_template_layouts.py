import klayout.db as db

# Lengths in nm
HEIGHT = 7560
SITE = 3780
RAIL_HALF = 220

BOUNDARY = (189, 4)
NWELL = (31, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
THICK_GOX = (44, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)

KIT_NWELL_TOP = 4170


def _box(cell, layout, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def _text(cell, layout, layer, string, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(string, db.Trans(x, y)))


def _thick_nmos(cell, layout, x0, x1):
    _box(cell, layout, ACTIV, x0, 1000, x1, 2000)
    _box(cell, layout, GATPOLY, x0 + 100, 820, x0 + 230, 2180)
    _box(cell, layout, THICK_GOX, x0 - 270, 730, x1 + 270, 2270)


def build_cell(
    path,
    name="us_test",
    width=7200,
    thin_right=1000,
    vddh_left=3000,
    vddh_right=4600,
    nmos_left=5300,
    nmos_right=5700,
    tgo_left=None,
    tgo_right=None,
    pin_bottom=460,
    pin_top=3320,
    shifter=True,
    label=True,
    pin_shape=True,
    vddh_tie=True,
    left_nmos=None,
    label_position=None,
    vdd_short=False,
    vddh_in_subcell=False,
):
    """A shifter-like cell: thin zone, PWell gap, VDDH NWell with thick PMOS, thick NMOS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    _box(cell, layout, BOUNDARY, 0, 0, width, HEIGHT)

    # RAILS
    for net, centre in (("VSS", 0), ("VDD", SITE), ("VSS", HEIGHT)):
        for layer in (METAL1, METAL1_PIN):
            _box(cell, layout, layer, 0, centre - RAIL_HALF, width, centre + RAIL_HALF)
        _text(cell, layout, METAL1_TEXT, net, width // 2, centre)

    # THIN ZONE
    _box(cell, layout, NWELL, -240, 1750, thin_right, 5810)
    _box(cell, layout, ACTIV, 0, 3630, 240, 3930)
    _box(cell, layout, CONT, 40, 3700, 200, 3860)

    if left_nmos is not None:
        _thick_nmos(cell, layout, *left_nmos)
    if not shifter:
        return _write(layout, path)

    # VDDH NWELL AND THICK PMOS
    _box(cell, layout, NWELL, vddh_left, 800, vddh_right, 6760)
    pmos_left = vddh_left + 620
    _box(cell, layout, ACTIV, pmos_left, 1400, pmos_left + 280, 2400)
    _box(cell, layout, PSD, pmos_left - 180, 1220, pmos_left + 460, 2580)
    _box(cell, layout, GATPOLY, pmos_left + 80, 1220, pmos_left + 210, 2580)

    # THICK NMOS
    _thick_nmos(cell, layout, nmos_left, nmos_right)
    tgo_left = pmos_left - 270 if tgo_left is None else tgo_left
    tgo_right = nmos_right + 270 if tgo_right is None else tgo_right
    _box(cell, layout, THICK_GOX, tgo_left, 730, tgo_right, 2670)

    # VDDH TIE AND PIN
    # With vddh_in_subcell they are drawn in a child cell placed at the origin.
    top = cell
    if vddh_in_subcell:
        cell = layout.create_cell(f"{name}_vddh")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    bar = (vddh_right - 500, vddh_right - 200)
    if vddh_tie:
        _box(cell, layout, ACTIV, bar[0], 2700, bar[1], 3000)
        _box(cell, layout, CONT, bar[0] + 70, 2770, bar[1] - 70, 2930)
    _box(cell, layout, METAL1, bar[0], 2700, bar[1], 3000)
    _box(cell, layout, VIA1, bar[0] + 55, 2755, bar[1] - 55, 2945)

    # The bar is drawn in two abutting pieces, so that the VDDH net has to join shapes of one layer.
    _box(cell, layout, METAL2, bar[0], pin_bottom, bar[1], 2000)
    _box(cell, layout, METAL2, bar[0], 2000, bar[1], pin_top)
    if pin_shape:
        _box(cell, layout, METAL2_PIN, bar[0], pin_bottom, bar[1], pin_top)
    if vdd_short:
        _box(cell, layout, METAL1, bar[0], 3000, bar[1], SITE)
    if label:
        x, y = label_position or ((bar[0] + bar[1]) // 2, (pin_bottom + pin_top) // 2)
        _text(cell, layout, METAL2_TEXT, "VDDH", x, y)
    return _write(layout, path)


def build_kit(path, cells):
    """Kit-like cells as (name, width, left overhang, right overhang, NWell low edge), None for no NWell."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, width, left, right, low_edge in cells:
        cell = layout.create_cell(name)
        _box(cell, layout, BOUNDARY, 0, 0, width, SITE)
        for centre in (0, SITE):
            _box(cell, layout, METAL1, 0, centre - 150, width, centre + 150)
        if low_edge is not None:
            _box(cell, layout, NWELL, -left, low_edge, width + right, KIT_NWELL_TOP)
    return _write(layout, path)


def _write(layout, path):
    layout.write(str(path))
    return path
