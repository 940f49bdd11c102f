import importlib.util
import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from usableshift import lef_build
from usableshift.lef import GROUND, INOUT, INPUT, OUTPUT, POWER, LefError, write_lef

CASES = Path(__file__).parent / "cases"
CELLS = CASES / "lef_cells"
CELLS_FILE = CELLS / "cells.toml"

_spec = importlib.util.spec_from_file_location("lef_layouts", CASES / "lef_layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)


# LEF READER

def read_lef(path, macro):
    found = {"pins": {}, "obs": {}}
    inside = False
    pin = None
    layer = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if line.startswith("MACRO ") and words[1] == macro:
            inside = True
            continue
        if not inside:
            continue
        if line.startswith("END ") and words[1] == macro:
            return found
        keyword = words[0]
        if keyword in ("SIZE", "SITE", "SYMMETRY", "CLASS", "FOREIGN", "ORIGIN") and pin is None:
            found[keyword.lower()] = " ".join(words[1:])
        elif keyword == "PIN":
            pin = words[1]
            found["pins"][pin] = {"layers": {}}
        elif keyword == "OBS":
            pin = "OBS"
        elif keyword in ("DIRECTION", "USE") and pin not in (None, "OBS"):
            found["pins"][pin][keyword.lower()] = words[1]
        elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMODEL"):
            found["pins"][pin].setdefault("antenna", []).append(" ".join(words))
        elif keyword == "LAYER":
            layer = words[1]
        elif keyword == "RECT":
            target = found["obs"] if pin == "OBS" else found["pins"][pin]["layers"]
            target.setdefault(layer, set()).add(tuple(round(float(value) * 1000) for value in words[1:5]))
        elif keyword == "POLYGON":
            raise AssertionError(f"{path}: unexpected POLYGON in {macro}")
    raise AssertionError(f"{path}: no MACRO {macro}")


def region(rects):
    return db.Region([db.Box(*rect) for rect in rects])


def gds_region(gds_path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(db.LayerInfo(*layer))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit comparison cannot run"
    library = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    gds = library / "gds" / "sg13g2_stdcell.gds"
    lef = library / "lef" / "sg13g2_stdcell.lef"
    assert gds.is_file() and lef.is_file(), f"kit files missing under {library}"
    return gds, lef


@pytest.fixture
def good_gds(tmp_path):
    return layouts.build(tmp_path / "us_test.gds")


def build_fails(tmp_path, match, **faults):
    gds = layouts.build(tmp_path / "us_test.gds", **faults)
    out = tmp_path / "us_test.lef"
    with pytest.raises(LefError, match=match):
        write_lef(gds, "us_test", layouts.PORTS, out)
    assert not out.exists()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["us_test.gds"]


# GOOD CELL

def test_good_cell(good_gds, tmp_path):
    out = write_lef(good_gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")
    macro = read_lef(out, "us_test")

    assert macro["size"] == "2.880 BY 7.560"
    assert macro["site"] == "CoreSite"
    assert macro["symmetry"] == "Y"
    assert macro["class"] == "CORE"
    assert macro["foreign"] == "us_test 0 0"
    assert list(macro["pins"]) == ["A", "EN", "Y", "VDD", "VDDH", "VSS"]

    expected = {
        "A": ("INPUT", "SIGNAL"),
        "EN": ("INPUT", "SIGNAL"),
        "Y": ("OUTPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"),
        "VDDH": ("INOUT", "POWER"),
        "VSS": ("INOUT", "GROUND"),
    }
    for name, (direction, use) in expected.items():
        assert (macro["pins"][name]["direction"], macro["pins"][name]["use"]) == (direction, use)

    pins = {name: pin["layers"] for name, pin in macro["pins"].items()}
    assert pins["VSS"] == {"Metal1": {(0, -220, 2880, 220), (320, -220, 580, 1275), (0, 7340, 2880, 7780)}}
    assert pins["VDD"] == {"Metal1": {(0, 3560, 2880, 4000)}}
    assert pins["VDDH"] == {"Metal2": {(2160, 300, 2400, 7260)}}
    assert pins["A"] == {"Metal1": {(330, 1470, 620, 1900)}}
    assert pins["Y"] == {"Metal1": {(830, 1060, 1600, 1245), (1340, 620, 1600, 1245), (830, 1060, 1090, 3160)}}
    assert macro["obs"] == {
        "Metal1": {(1300, 5000, 1560, 6200), (2120, 5700, 2440, 6000)},
        "Metal2": {(300, 4400, 1400, 4600)},
    }


def test_all_metal_is_under_pin_or_obs(good_gds, tmp_path):
    out = write_lef(good_gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")
    macro = read_lef(out, "us_test")
    for name, layer in (("Metal1", (8, 0)), ("Metal2", (10, 0))):
        rects = set(macro["obs"].get(name, set()))
        for pin in macro["pins"].values():
            rects |= pin["layers"].get(name, set())
        assert (region(rects) ^ gds_region(good_gds, "us_test", layer)).is_empty(), name


def test_output_is_byte_equal(tmp_path):
    first_gds = layouts.build(tmp_path / "first.gds")
    second_gds = layouts.build(tmp_path / "second.gds")
    first = write_lef(first_gds, "us_test", layouts.PORTS, tmp_path / "first.lef")
    second = write_lef(second_gds, "us_test", layouts.PORTS, tmp_path / "second.lef")
    again = write_lef(first_gds, "us_test", layouts.PORTS, tmp_path / "again.lef")
    assert first.read_bytes() == second.read_bytes() == again.read_bytes()


# ANTENNA AREAS

def antennas(macro):
    return {name: pin.get("antenna", []) for name, pin in macro["pins"].items()}


def test_antenna_areas_of_good_cell(good_gds, tmp_path):
    out = write_lef(good_gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")
    assert antennas(read_lef(out, "us_test")) == {
        "A": ["ANTENNAMODEL OXIDE1", "ANTENNAGATEAREA 0.1500 LAYER Metal1"],
        "EN": ["ANTENNAMODEL OXIDE1", "ANTENNAGATEAREA 0.0780 LAYER Metal1"],
        "Y": ["ANTENNADIFFAREA 0.4500 LAYER Metal1"],
        "VDD": [],
        "VDDH": [],
        "VSS": [],
    }
    text = out.read_text()
    assert "    USE SIGNAL ;\n    ANTENNADIFFAREA 0.4500 LAYER Metal1 ;\n    PORT\n" in text
    assert "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.1500 LAYER Metal1 ;\n    PORT\n" in text


@pytest.mark.parametrize(("gate", "area"), [((5, 10), "0.0001"), ((15, 10), "0.0002"), ((300, 260), "0.0780")])
def test_smallest_gate_rounds_half_up(tmp_path, gate, area):
    gds = layouts.build(tmp_path / "us_test.gds", en_gate=gate)
    out = write_lef(gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")
    assert antennas(read_lef(out, "us_test"))["EN"] == ["ANTENNAMODEL OXIDE1", f"ANTENNAGATEAREA {area} LAYER Metal1"]


def test_gate_that_rounds_to_zero_fails(tmp_path):
    build_fails(tmp_path, r"us_test\.gds: cell us_test: input 'EN' reaches 0\.0000 um2 of gate", en_gate=(7, 7))


def test_input_without_gate_fails(tmp_path):
    build_fails(tmp_path, r"us_test\.gds: cell us_test: input 'A' reaches 0\.0000 um2 of gate", gate_contact=False)


def test_layout_without_active_fails(tmp_path):
    build_fails(tmp_path, r"us_test\.gds: cell us_test: input 'A' reaches 0\.0000 um2 of gate", active=False)


def test_output_without_diffusion_fails(tmp_path):
    build_fails(tmp_path, r"us_test\.gds: cell us_test: output 'Y' reaches 0\.0000 um2 of diffusion",
                drain_contacts=False)


def test_signal_ports_joined_below_metal_fail(tmp_path):
    build_fails(tmp_path, r"cell us_test: ports 'A' and 'EN' are one net", poly_bridge=True)


def test_inout_gives_what_it_reaches(good_gds, tmp_path):
    ports = [(name, INOUT if name in ("EN", "Y") else kind) for name, kind in layouts.PORTS]
    out = write_lef(good_gds, "us_test", ports, tmp_path / "us_test.lef")
    found = antennas(read_lef(out, "us_test"))
    assert found["EN"] == ["ANTENNAMODEL OXIDE1", "ANTENNAGATEAREA 0.0780 LAYER Metal1"]
    assert found["Y"] == ["ANTENNADIFFAREA 0.4500 LAYER Metal1"]


def test_inout_reaching_nothing_fails(tmp_path):
    gds = layouts.build(tmp_path / "us_test.gds", drain_contacts=False)
    ports = [(name, INOUT if name == "Y" else kind) for name, kind in layouts.PORTS]
    with pytest.raises(LefError, match=r"cell us_test: inout 'Y' reaches neither gate nor diffusion"):
        write_lef(gds, "us_test", ports, tmp_path / "us_test.lef")


# CLASS

@pytest.mark.parametrize(("signals", "macro_class"), [((), "CORE SPACER"), (("A",), "CORE"), (("Y",), "CORE")])
def test_cell_with_supplies_only_is_a_spacer(tmp_path, signals, macro_class):
    gds = layouts.build(tmp_path / "us_test.gds", signals=signals)
    ports = [(name, kind) for name, kind in layouts.PORTS if kind in (POWER, GROUND) or name in signals]
    macro = read_lef(write_lef(gds, "us_test", ports, tmp_path / "us_test.lef"), "us_test")
    assert (macro["class"], macro["symmetry"]) == (macro_class, "Y")
    assert list(macro["pins"]) == [name for name, _ in ports]


# LABEL AND PIN FAULTS

def test_pin_shape_without_label_fails(tmp_path):
    build_fails(tmp_path, r"Metal1 pin shape at \(1\.300, 5\.000\) has no label", unlabelled_pin=True)


def test_port_without_label_fails(tmp_path):
    build_fails(tmp_path, r"port 'EN' has no label", unlabelled_port="EN")


def test_metal2_port_without_label_fails(tmp_path):
    build_fails(tmp_path, r"port 'VDDH' has no label", unlabelled_port="VDDH")


def test_label_off_metal_fails(tmp_path):
    build_fails(tmp_path, r"Metal1 label 'A' at \(1\.000, 4\.300\) is not on Metal1", label_off_metal=True)


def test_label_naming_no_port_fails(tmp_path):
    build_fails(tmp_path, r"label 'B' .* names no port", stray_label="B")


def test_two_ports_on_one_shape_fail(tmp_path):
    build_fails(tmp_path, r"label 'Y' at \(0\.960, 2\.200\) is on the same Metal1 shape as port 'A'", shorted_label=True)


def test_failed_write_keeps_previous_lef(good_gds, tmp_path):
    out = write_lef(good_gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")
    before = out.read_bytes()
    with pytest.raises(LefError, match="port 'B' has no label"):
        write_lef(good_gds, "us_test", layouts.PORTS + [("B", INPUT)], out)
    assert out.read_bytes() == before


# FILE AND BOUNDARY FAULTS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match=r"nothing\.gds: GDS file not found"):
        write_lef(tmp_path / "nothing.gds", "us_test", layouts.PORTS, tmp_path / "us_test.lef")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(LefError, match=r"garbled\.gds: cannot read GDS"):
        write_lef(gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")


def test_missing_cell_fails(good_gds, tmp_path):
    with pytest.raises(LefError, match="no cell named us_other"):
        write_lef(good_gds, "us_other", layouts.PORTS, tmp_path / "us_other.lef")


@pytest.mark.parametrize(("boundaries", "match"), [(0, "has no boundary"), (2, "has 2 boundary shapes")])
def test_boundary_count_fails(tmp_path, boundaries, match):
    build_fails(tmp_path, match, boundaries=boundaries)


@pytest.mark.parametrize("width", [2880 - 5, 2880 + 5])
def test_width_off_site_grid_fails(tmp_path, width):
    build_fails(tmp_path, r"width 2\.8[78]5 of us_test is not a multiple of the CoreSite width 0\.480", width=width)


@pytest.mark.parametrize("width", [2880, 2880 - 480])
def test_width_on_site_grid_passes(tmp_path, width):
    gds = layouts.build(tmp_path / "us_test.gds", width=width)
    out = write_lef(gds, "us_test", layouts.PORTS, tmp_path / "us_test.lef")
    assert read_lef(out, "us_test")["size"] == f"{width / 1000:.3f} BY 7.560"


def test_height_off_site_grid_fails(tmp_path):
    build_fails(tmp_path, r"height 7\.565 of us_test is not a multiple of the CoreSite height 3\.780", height=7565)


def test_bad_port_kind_fails(good_gds, tmp_path):
    ports = [(name, "SIGNAL" if name == "A" else kind) for name, kind in layouts.PORTS]
    with pytest.raises(LefError, match="port 'A' has kind 'SIGNAL'"):
        write_lef(good_gds, "us_test", ports, tmp_path / "us_test.lef")


# KIT CELLS

def kit_ports(macro):
    ports = []
    for name, pin in macro["pins"].items():
        ports.append((name, pin["use"] if pin["use"] in (POWER, GROUND) else pin["direction"]))
    return ports


@pytest.mark.parametrize("cell", ["sg13g2_nand2_1", "sg13g2_a21o_1", "sg13g2_a22oi_1", "sg13g2_dlhq_1"])
def test_kit_cell_matches_kit_lef(tmp_path, cell):
    gds, kit_lef = kit_library()
    kit = read_lef(kit_lef, cell)
    out = write_lef(gds, cell, kit_ports(kit), tmp_path / f"{cell}.lef")
    ours = read_lef(out, cell)

    assert ours["size"].split() == [f"{float(value):.3f}" if value != "BY" else value for value in kit["size"].split()]
    assert list(ours["pins"]) == list(kit["pins"])
    for name, pin in kit["pins"].items():
        assert ours["pins"][name]["layers"] == pin["layers"], name
        assert (ours["pins"][name]["direction"], ours["pins"][name]["use"]) == (pin["direction"], pin["use"])
        assert antenna_figures(ours["pins"][name]) == antenna_figures(pin), name
    assert ours["obs"] == kit["obs"]


def antenna_figures(pin):
    figures = {}
    for line in pin.get("antenna", []):
        words = line.split()
        if words[0] != "ANTENNAMODEL":
            figures[words[0]] = float(words[1])
    return figures


def test_every_kit_cell_gives_the_kit_antenna_areas(tmp_path):
    gds, kit_lef = kit_library()
    cells = re.findall(r"^MACRO (\w+)", kit_lef.read_text(), re.MULTILINE)
    assert len(cells) > 80
    compared = 0
    for cell in cells:
        kit = read_lef(kit_lef, cell)
        out = tmp_path / f"{cell}.lef"
        if cell == "sg13g2_antennanp":
            # A diode's input reaches diffusion only, which our inputs never do
            with pytest.raises(LefError, match=r"input 'A' reaches 0\.0000 um2 of gate"):
                write_lef(gds, cell, kit_ports(kit), out)
            continue
        ours = read_lef(write_lef(gds, cell, kit_ports(kit), out), cell)
        for name, pin in kit["pins"].items():
            assert antenna_figures(ours["pins"][name]) == antenna_figures(pin), (cell, name)
            compared += bool(antenna_figures(pin))
    assert compared > 250


def test_kit_cell_with_metal2_pin_covers_same_metal(tmp_path):
    # The kit's abstract of this cell follows Via1 from the Metal2 pin D down to Metal1 and lists
    # Via1 cuts. We take only the labelled metal, so the Metal1 under that via lands in OBS.
    gds, kit_lef = kit_library()
    cell = "sg13g2_sdfbbp_1"
    kit = read_lef(kit_lef, cell)
    out = write_lef(gds, cell, kit_ports(kit), tmp_path / f"{cell}.lef")
    ours = read_lef(out, cell)

    for layer in ("Metal1", "Metal2"):
        kit_metal = region(kit["obs"].get(layer, set()))
        our_metal = region(ours["obs"].get(layer, set()))
        for name, pin in kit["pins"].items():
            kit_metal += region(pin["layers"].get(layer, set()))
            our_metal += region(ours["pins"][name]["layers"].get(layer, set()))
        assert (kit_metal ^ our_metal).is_empty(), layer

    assert antenna_figures(ours["pins"]["D"]) == antenna_figures(kit["pins"]["D"]) == {"ANTENNAGATEAREA": 0.1378}
    assert ours["pins"]["D"]["antenna"] == ["ANTENNAMODEL OXIDE1", "ANTENNAGATEAREA 0.1378 LAYER Metal2"]

    moved = {(1680, 1620, 2050, 2055)}
    assert kit["pins"]["D"]["layers"]["Metal1"] == moved
    assert "Metal1" not in ours["pins"]["D"]["layers"]
    assert (region(moved) - region(ours["obs"]["Metal1"])).is_empty()
    for name, pin in kit["pins"].items():
        for layer in ("Metal1", "Metal2"):
            if (name, layer) != ("D", "Metal1"):
                kit_pin = region(pin["layers"].get(layer, set()))
                our_pin = region(ours["pins"][name]["layers"].get(layer, set()))
                assert (kit_pin ^ our_pin).is_empty(), name


# NETLIST AND CELLS FILE

REPOSITORY_PORTS = {
    "us_fill_dh": [("VDD", POWER), ("VSS", GROUND)],
    "us_isolo_x1": [("A", INPUT), ("EN", INPUT), ("Y", OUTPUT), ("VDD", POWER), ("VSS", GROUND)],
    "us_lsdn_x1": [("A", INPUT), ("Y", OUTPUT), ("VDD", POWER), ("VSS", GROUND)],
    "us_lsup_x1": [("A", INPUT), ("Y", OUTPUT), ("VDD", POWER), ("VDDH", POWER), ("VSS", GROUND)],
    "us_lsupen_x1": [("A", INPUT), ("EN", INPUT), ("Y", OUTPUT), ("VDD", POWER), ("VDDH", POWER),
                     ("VSS", GROUND)],
}


@pytest.fixture(scope="module")
def library():
    return lef_build.read_cells(CELLS_FILE)


def test_cell_ports_in_netlist_order(library):
    assert lef_build.cell_ports(CELLS, library, "us_test") == [
        ("A", INPUT),
        ("EN", INPUT),
        ("Y", OUTPUT),
        ("VDD", POWER),
        ("VDDH", POWER),
        ("VSS", GROUND),
    ]


def test_netlist_order_wins_over_cells_file_order(library):
    assert lef_build.cell_ports(CELLS, library, "us_order") == [
        ("VSS", GROUND),
        ("Y", OUTPUT),
        ("A", INPUT),
        ("VDD", POWER),
    ]


# Gate areas by hand from cells/CELL.spice, W x L in um of every gate that the input drives
HAND_GATE_AREAS = {
    ("us_isolo_x1", "A"): (0.74 + 1.12) * 0.13,  # XMN1, XMP1
    ("us_isolo_x1", "EN"): (0.74 + 1.12) * 0.13,  # XMN2, XMP2
    ("us_lsdn_x1", "A"): (0.72 + 1.3) * 0.45,  # XMN1, XMP1
    ("us_lsup_x1", "A"): (0.825 + 1.26) * 0.13 + 5.4 * 0.45,  # XMN3, XMP3, XMN1
    ("us_lsupen_x1", "A"): (0.825 + 1.26) * 0.13 + 5.4 * 0.45,  # XMN3, XMP3, XMN1
    ("us_lsupen_x1", "EN"): (0.3 + 0.6) * 0.45,  # XMN5, XMP5
}


def magic_drain_areas(netlist, net):
    """Sum of ad and as over the device terminals on net, from Magic's extracted netlist, in um2."""
    scale = {"p": 1.0, "f": 1e-3}
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        drain, source = words[1], words[3]
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        for terminal, key in ((drain, "ad"), (source, "as")):
            if terminal == net:
                total += float(values[key][:-1]) * scale[values[key][-1]]
    return total


def test_repository_cells_antenna_areas_by_hand(extracted):
    lef = extracted.parent / "lef"
    for (cell, name), area in HAND_GATE_AREAS.items():
        pin = read_lef(lef / f"{cell}.lef", cell)["pins"][name]
        assert antenna_figures(pin) == {"ANTENNAGATEAREA": pytest.approx(area, rel=0.01)}, (cell, name)
    assert read_lef(lef / "us_lsup_x1.lef", "us_lsup_x1")["pins"]["A"]["antenna"] == [
        "ANTENNAMODEL OXIDE1", "ANTENNAGATEAREA 2.7011 LAYER Metal1"]

    # Magic shares a common drain out over its devices, so the sum over the terminals is the drain's area
    for cell in ("us_isolo_x1", "us_lsdn_x1", "us_lsup_x1", "us_lsupen_x1"):
        pin = read_lef(lef / f"{cell}.lef", cell)["pins"]["Y"]
        area = magic_drain_areas(extracted / f"{cell}.spice", "Y")
        assert area > 0.1
        assert antenna_figures(pin) == {"ANTENNADIFFAREA": pytest.approx(area, rel=0.01)}, cell

    filler = read_lef(lef / "us_fill_dh.lef", "us_fill_dh")
    assert (filler["class"], filler["symmetry"]) == ("CORE SPACER", "Y")


@pytest.mark.parametrize("cell", sorted(REPOSITORY_PORTS))
def test_repository_cells(cell):
    library = lef_build.read_cells(lef_build.CELLS_FILE)
    assert lef_build.cell_ports(lef_build.NETLISTS, library, cell) == REPOSITORY_PORTS[cell]


@pytest.mark.parametrize(
    ("cell", "match"),
    [
        ("us_garbled", r"us_garbled\.spice:2: port 'EN,' of \.subckt us_garbled is not a plain name"),
        ("us_noends", r"us_noends\.spice:1: \.subckt us_noends has no \.ends"),
        ("us_missing", r"us_missing\.spice: netlist not found"),
        ("us_unlisted", r"lef_cells/cells\.toml: no cell us_unlisted \(key cell\.us_unlisted\)"),
        (
            "us_undeclared",
            r"lef_cells/cells\.toml: cell\.us_undeclared: port EN of .*us_undeclared\.spice "
            r"is in neither cell\.us_undeclared\.supplies nor cell\.us_undeclared\.pins",
        ),
        ("us_extra", r"lef_cells/cells\.toml: cell\.us_extra\.pins\.EN: not on the \.subckt line of .*us_extra\.spice"),
        (
            "us_extrasupply",
            r"lef_cells/cells\.toml: cell\.us_extrasupply\.supplies\.VDDH: not on the \.subckt line of .*us_extrasupply\.spice",
        ),
        ("us_both", r"lef_cells/cells\.toml: cell\.us_both: VDD is in both cell\.us_both\.supplies and cell\.us_both\.pins"),
    ],
)
def test_bad_netlist_or_cells_entry_fails(library, cell, match):
    with pytest.raises(LefError, match=match):
        lef_build.cell_ports(CELLS, library, cell)


@pytest.mark.parametrize(
    ("name", "match"),
    [
        ("garbled.toml", r"lef_cells/garbled\.toml: .*line 3"),
        ("inout.toml", r"lef_cells/inout\.toml: cell\.us_test\.pins\.P\.direction: 'inout' is none of input, output"),
        ("nothing.toml", r"lef_cells/nothing\.toml: no such file"),
    ],
)
def test_bad_cells_file_fails(name, match):
    with pytest.raises(LefError, match=match):
        lef_build.read_cells(CELLS / name)


def test_netlist_without_subckt_fails(tmp_path):
    (tmp_path / "us_test.spice").write_text("* empty\n.subckt us_other A\n.ends\n")
    with pytest.raises(LefError, match=r"us_test\.spice: no \.subckt us_test line"):
        lef_build.read_subckt_ports(tmp_path / "us_test.spice", "us_test")


# COMMAND LINE

def copy_cell(cell, folder):
    folder.mkdir(exist_ok=True)
    shutil.copy(CELLS / f"{cell}.spice", folder / f"{cell}.spice")


def test_command_builds_every_netlist(tmp_path):
    netlists = tmp_path / "cells"
    copy_cell("us_test", netlists)
    (tmp_path / "gds").mkdir()
    layouts.build(tmp_path / "gds" / "us_test.gds")
    arguments = ["--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "lef"), "--netlists", str(netlists)]
    assert lef_build.main(arguments + ["--cells-file", str(CELLS_FILE)]) == 0
    assert list(read_lef(tmp_path / "lef" / "us_test.lef", "us_test")["pins"]) == [name for name, _ in layouts.PORTS]


def test_command_named_cells(tmp_path, capsys):
    netlists = tmp_path / "cells"
    copy_cell("us_test", netlists)
    (tmp_path / "gds").mkdir()
    layouts.build(tmp_path / "gds" / "us_test.gds")
    folders = ["--gds", str(tmp_path / "gds"), "--netlists", str(netlists), "--cells-file", str(CELLS_FILE)]
    assert lef_build.main(folders + ["--out", str(tmp_path / "positional"), "us_test"]) == 0
    assert lef_build.main(folders + ["--out", str(tmp_path / "option"), "--cells", "us_test"]) == 0
    first = (tmp_path / "positional" / "us_test.lef").read_bytes()
    assert first == (tmp_path / "option" / "us_test.lef").read_bytes()


def test_command_fails_on_netlist_without_gds(tmp_path, capsys):
    netlists = tmp_path / "cells"
    copy_cell("us_test", netlists)
    copy_cell("us_order", netlists)
    (tmp_path / "gds").mkdir()
    layouts.build(tmp_path / "gds" / "us_test.gds")
    arguments = ["--gds", str(tmp_path / "gds"), "--out", str(tmp_path / "lef"), "--netlists", str(netlists)]
    assert lef_build.main(arguments + ["--cells-file", str(CELLS_FILE)]) == 1
    assert "no GDS for us_order" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_command_fails_on_garbled_netlist(tmp_path, capsys):
    arguments = ["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "--netlists", str(CELLS), "us_garbled"]
    assert lef_build.main(arguments + ["--cells-file", str(CELLS_FILE)]) == 1
    assert "us_garbled.spice:2:" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_command_fails_on_garbled_cells_file(tmp_path, capsys):
    arguments = ["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "--netlists", str(CELLS), "us_test"]
    assert lef_build.main(arguments + ["--cells-file", str(CELLS / "garbled.toml")]) == 1
    assert "garbled.toml:" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_command_reads_project_cells_file_by_default(tmp_path, capsys):
    arguments = ["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "--netlists", str(CELLS), "us_test"]
    assert lef_build.main(arguments) == 1
    assert "usableshift/characterise/cells.toml: no cell us_test (key cell.us_test)" in capsys.readouterr().err
    assert not (tmp_path / "lef").exists()


def test_command_fails_on_empty_netlist_folder(tmp_path, capsys):
    arguments = ["--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "--netlists", str(tmp_path)]
    assert lef_build.main(arguments + ["--cells-file", str(CELLS_FILE)]) == 1
    assert "no CELL.spice netlists" in capsys.readouterr().err
