import klayout.db as db

HEIGHT = 7560
WIDTH = 2880

BOUNDARY = (189, 4)
METAL1 = {"drawing": (8, 0), "pin": (8, 2), "label": (8, 25)}
METAL2 = {"drawing": (10, 0), "pin": (10, 2), "label": (10, 25)}
VIA1 = (19, 0)
ACTIVE = (1, 0)
POLY = (5, 0)
CONTACT = (6, 0)

PORTS = [
    ("A", "INPUT"),
    ("EN", "INPUT"),
    ("Y", "OUTPUT"),
    ("VDD", "POWER"),
    ("VDDH", "POWER"),
    ("VSS", "GROUND"),
]

# Shapes in nm
Y_SHAPE = [(830, 1060), (1340, 1060), (1340, 620), (1600, 620), (1600, 1245), (1090, 1245), (1090, 3160), (830, 3160)]
OBSTRUCTION_METAL1 = db.Box(1300, 5000, 1560, 6200)
VDDH_BAR = db.Box(2160, 300, 2400, 7260)
VIA_METAL1 = db.Box(2120, 5700, 2440, 6000)
VIA = db.Box(2190, 5760, 2370, 5940)
STRAP_METAL2 = db.Box(300, 4400, 1400, 4600)

# Devices: A gates 150 x 400 and 150 x 600 nm, EN gate 300 x 260 nm, Y contacts 450 x 400 and 450 x 600 nm of drain
ACTIVES = [db.Box(700, 1400, 1700, 1800), db.Box(700, 2000, 1700, 2600), db.Box(800, 4900, 1100, 5500)]
A_POLY = [db.Box(345, 1200, 605, 1815), db.Box(345, 1200, 1300, 1300), db.Box(1150, 1200, 1300, 2700)]
A_CONTACT = db.Box(395, 1605, 555, 1765)
EN_POLY = db.Box(345, 5085, 800, 5345)
EN_CONTACT = db.Box(395, 5135, 555, 5295)
Y_CONTACTS = [db.Box(870, 1520, 1030, 1680), db.Box(870, 2220, 1030, 2380)]
POLY_BRIDGE = db.Box(345, 1200, 605, 5345)


def _pin(cell, layout, metal, shape, name, position, label=True, pin=True):
    cell.shapes(layout.layer(*metal["drawing"])).insert(shape)
    if pin:
        cell.shapes(layout.layer(*metal["pin"])).insert(shape)
    if label:
        cell.shapes(layout.layer(*metal["label"])).insert(db.Text(name, db.Trans(db.Vector(*position))))


def build(
    path,
    cell_name="us_test",
    width=WIDTH,
    height=HEIGHT,
    boundaries=1,
    unlabelled_pin=False,
    unlabelled_port=None,
    label_off_metal=False,
    stray_label=None,
    shorted_label=False,
    signals=("A", "EN", "Y"),
    en_gate=(300, 260),
    gate_contact=True,
    drain_contacts=True,
    poly_bridge=False,
    active=True,
):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)

    # BOUNDARY
    for index in range(boundaries):
        cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height + index * 10))

    # RAILS
    rails = [("VSS", 0), ("VDD", HEIGHT // 2), ("VSS", HEIGHT)]
    for name, centre in rails:
        _pin(cell, layout, METAL1, db.Box(0, centre - 220, width, centre + 220), name, (width // 2, centre))
    cell.shapes(layout.layer(*METAL1["drawing"])).insert(db.Box(320, 220, 580, 1275))

    # SIGNAL PINS
    pins = [
        ("A", METAL1, db.Box(330, 1470, 620, 1900), (1000, 4300) if label_off_metal else (475, 1685)),
        ("EN", METAL1, db.Box(330, 5000, 620, 5430), (475, 5215)),
        ("Y", METAL1, db.Polygon([db.Point(x, y) for x, y in Y_SHAPE]), (960, 2200)),
        ("VDDH", METAL2, VDDH_BAR, (2280, 3000)),
    ]
    for name, metal, shape, position in pins:
        present = name != unlabelled_port and (name in signals or name == "VDDH")
        _pin(cell, layout, metal, shape, name, position, label=present, pin=present)

    # DEVICES
    for box in ACTIVES if active else []:
        cell.shapes(layout.layer(*ACTIVE)).insert(box)
    poly = A_POLY + [EN_POLY, db.Box(700, 5085, 800 + en_gate[0], 5085 + en_gate[1])]
    if poly_bridge:
        poly.append(POLY_BRIDGE)
    for box in poly:
        cell.shapes(layout.layer(*POLY)).insert(box)
    contacts = [EN_CONTACT] + ([A_CONTACT] if gate_contact else []) + (Y_CONTACTS if drain_contacts else [])
    for box in contacts:
        cell.shapes(layout.layer(*CONTACT)).insert(box)

    # OBSTRUCTIONS
    cell.shapes(layout.layer(*METAL1["drawing"])).insert(OBSTRUCTION_METAL1)
    cell.shapes(layout.layer(*METAL1["drawing"])).insert(VIA_METAL1)
    cell.shapes(layout.layer(*VIA1)).insert(VIA)
    cell.shapes(layout.layer(*METAL2["drawing"])).insert(STRAP_METAL2)

    # FAULTS
    if unlabelled_pin:
        cell.shapes(layout.layer(*METAL1["pin"])).insert(OBSTRUCTION_METAL1)
    if stray_label:
        cell.shapes(layout.layer(*METAL1["label"])).insert(db.Text(stray_label, db.Trans(db.Vector(1430, 5600))))
    if shorted_label:
        cell.shapes(layout.layer(*METAL1["label"])).insert(db.Text("A", db.Trans(db.Vector(960, 3000))))

    layout.write(str(path))
    return path
