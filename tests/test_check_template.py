import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

from usableshift import check_template
from usableshift.check_template import CheckError, distance, measure_kit

CASES = Path(__file__).parent / "cases"

_spec = importlib.util.spec_from_file_location("check_template_layouts", CASES / "check_template_layouts.py")
layouts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layouts)

SLGCP = ("kit_slgcp", 8160, 300, 300, 1670)
XOR = ("kit_xor", 3840, 240, 240, 1750)
DLHQ = ("kit_dlhq", 8160, 250, 240, 1595)
TAP = ("kit_tap", 480, 0, 0, None)


@pytest.fixture(scope="module")
def kit_gds(tmp_path_factory):
    return layouts.build_kit(tmp_path_factory.mktemp("kit") / "kit.gds", [XOR, TAP, SLGCP, DLHQ])


def run(tmp_path, kit, capsys, cells=None, **options):
    gds = tmp_path / "gds"
    gds.mkdir(exist_ok=True)
    if cells is None:
        layouts.build_cell(gds / "us_test.gds", **options)
        cells = ["us_test"]
    code = check_template.main(["--gds", str(gds), "--cells", *cells, "--kit-gds", str(kit)])
    return code, capsys.readouterr().out


def line(output, check):
    found = [text for text in output.splitlines() if text.startswith(f"us_test  {check}  ")]
    assert len(found) == 1, output
    return found[0]


# CLEAN CELL

def test_clean_cell_passes(tmp_path, kit_gds, capsys):
    code, output = run(tmp_path, kit_gds, capsys)
    assert code == 0, output
    assert output.splitlines()[-1] == "check-template: 1 cells, all passed"
    assert line(output, "vddh_pin_to_rail").startswith("us_test  vddh_pin_to_rail  0.240 >= 0.240  ok")
    assert line(output, "vddh_nwell_to_thin_nwell") == "us_test  vddh_nwell_to_thin_nwell  2.000 >= 1.800  ok"
    assert "2.300 >= 1.800  ok  (right side)" in line(output, "vddh_nwell_to_neighbour_nwell")
    assert "1.230 >= 0.430  ok  (right side)" in line(output, "tgo_to_side")
    assert "0.700 >= 0.620  ok  (own NWell)" in line(output, "thick_nmos_to_nwell")
    assert "kit  nwell_overhang  0.300 <= 0.300  ok" in output
    assert "kit  nwell_low_edge  1.595 >= 1.595  ok" in output


def test_neighbour_band_stays_inside_the_cell_height():
    kit = check_template.KitNumbers(Path("kit.gds"), 300, ["kit_slgcp"], 1595, ["kit_dlhq"], 2)
    band = check_template.neighbour_band(db.Box(0, 0, 7200, 7560), kit)
    assert sorted((box.left, box.bottom, box.right, box.top) for box in (shape.bbox() for shape in band.each())) == [
        (-300, 1595, 300, 5965), (6900, 1595, 7500, 5965)]


def test_vddh_drawn_in_a_subcell_passes_alike(tmp_path, kit_gds, capsys):
    code, flat = run(tmp_path, kit_gds, capsys)
    assert code == 0, flat
    code, nested = run(tmp_path, kit_gds, capsys, vddh_in_subcell=True)
    assert code == 0, nested
    assert nested == flat


# LIMITS

LIMITS = [
    ("vddh_pin_to_rail", {"pin_bottom": 460}, {"pin_bottom": 455}, "0.235 >= 0.240"),
    ("vddh_pin_to_rail", {"pin_top": 3320}, {"pin_top": 3325}, "0.235 >= 0.240"),
    ("vddh_pin_to_rail", {"pin_top": 3320}, {"pin_top": 3560}, "0.000 >= 0.240"),
    ("vddh_pin_to_rail", {"pin_bottom": 460}, {"pin_bottom": 100}, "-0.120 >= 0.240"),
    ("vddh_nwell_to_thin_nwell", {"thin_right": 1200}, {"thin_right": 1205}, "1.795 >= 1.800"),
    ("vddh_nwell_to_neighbour_nwell", {"thin_right": 250, "vddh_left": 2100},
     {"thin_right": 250, "vddh_left": 2095}, "1.795 >= 1.800"),
    ("vddh_nwell_to_neighbour_nwell", {"vddh_right": 5100, "nmos_left": 5800, "nmos_right": 5900},
     {"vddh_right": 5105, "nmos_left": 5805, "nmos_right": 5900}, "1.795 >= 1.800"),
    ("tgo_to_side", {"tgo_left": 430}, {"tgo_left": 425}, "0.425 >= 0.430"),
    ("tgo_to_side", {"tgo_right": 6770}, {"tgo_right": 6775}, "0.425 >= 0.430"),
    ("thick_nmos_to_nwell", {"nmos_left": 5220}, {"nmos_left": 5215}, "0.615 >= 0.620"),
    ("thick_nmos_to_nwell", {"nmos_right": 6280}, {"nmos_right": 6285}, "0.615 >= 0.620"),
    ("thick_nmos_to_nwell", {"left_nmos": (1620, 1900)}, {"left_nmos": (1615, 1900)}, "0.615 >= 0.620"),
]


@pytest.mark.parametrize("check, at_limit, past_limit, figure", LIMITS)
def test_limit(tmp_path, kit_gds, capsys, check, at_limit, past_limit, figure):
    code, output = run(tmp_path, kit_gds, capsys, **at_limit)
    assert code == 0, output
    assert " ok" in line(output, check)

    code, output = run(tmp_path, kit_gds, capsys, **past_limit)
    assert code != 0
    assert f"us_test  {check}  {figure}  FAIL" in line(output, check)
    assert output.splitlines()[-1].startswith("check-template: FAILED:")
    assert f"us_test {check}" in output.splitlines()[-1]


@pytest.mark.parametrize("left, right, worst, side", [(2095, 2200, "1.795", "left"), (2200, 2095, "1.795", "right")])
def test_neighbour_side_least_of_both(tmp_path, kit_gds, capsys, left, right, worst, side):
    width = 7200
    vddh_right = width - right
    code, output = run(tmp_path, kit_gds, capsys, thin_right=250, vddh_left=left, vddh_right=vddh_right,
                       nmos_left=vddh_right + 700, nmos_right=vddh_right + 800)
    assert code != 0
    assert f"{worst} >= 1.800  FAIL  ({side} side)" in line(output, "vddh_nwell_to_neighbour_nwell")


def test_thick_nmos_checked_without_vddh(tmp_path, kit_gds, capsys):
    code, output = run(tmp_path, kit_gds, capsys, shifter=False, left_nmos=(1620, 1900))
    assert code == 0, output
    assert line(output, "vddh_pin_to_rail") == "us_test  vddh_pin_to_rail  no VDDH pin"
    code, output = run(tmp_path, kit_gds, capsys, shifter=False, left_nmos=(1615, 1900))
    assert code != 0
    assert "0.615 >= 0.620  FAIL" in line(output, "thick_nmos_to_nwell")


# FAULTS

def test_no_vddh_label_with_separate_thick_nwell_fails(tmp_path, kit_gds, capsys):
    code, output = run(tmp_path, kit_gds, capsys, label=False)
    assert code != 0
    assert "GDS without the VDDH label" in line(output, "vddh_label")
    assert "FAILED" in output.splitlines()[-1]


def test_cell_without_vddh_or_thick_devices_passes(tmp_path, kit_gds, capsys):
    code, output = run(tmp_path, kit_gds, capsys, shifter=False)
    assert code == 0, output
    assert line(output, "tgo_to_side") == "us_test  tgo_to_side  no ThickGateOx"


@pytest.mark.parametrize("options, message", [
    ({"vddh_tie": False}, "VDDH net reaches no NWell"),
    ({"pin_shape": False}, "has no Metal2 pin shape (10/2)"),
    ({"label_position": (1000, 5000)}, "VDDH label at (1.000, 5.000) is on no Metal2"),
    ({"vdd_short": True}, "VDDH net is joined to VDD"),
])
def test_broken_vddh_pin_fails(tmp_path, kit_gds, capsys, options, message):
    code, output = run(tmp_path, kit_gds, capsys, **options)
    assert code != 0
    assert message in line(output, "vddh_label")


def test_missing_gds_fails(tmp_path, kit_gds, capsys):
    code = check_template.main(["--gds", str(tmp_path), "--cells", "us_absent", "--kit-gds", str(kit_gds)])
    captured = capsys.readouterr()
    assert code != 0
    assert f"{tmp_path / 'us_absent.gds'}: GDS not found" in captured.err
    assert "FAILED" in captured.out.splitlines()[-1]
    assert "us_absent.gds" in captured.out.splitlines()[-1]


def test_missing_cell_fails(tmp_path, kit_gds, capsys):
    (tmp_path / "gds").mkdir()
    layouts.build_cell(tmp_path / "gds" / "us_other.gds", name="us_renamed")
    code, output = run(tmp_path, kit_gds, capsys, cells=["us_other"])
    assert code != 0
    assert "us_other.gds: no top cell us_other" in output


def test_garbled_gds_fails(tmp_path, kit_gds, capsys):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "us_garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    code, output = run(tmp_path, kit_gds, capsys, cells=["us_garbled"])
    assert code != 0
    assert "us_garbled.gds: not readable as GDS" in output


def test_missing_kit_gds_fails(tmp_path, capsys):
    code, output = run(tmp_path, tmp_path / "absent_kit.gds", capsys)
    assert code != 0
    assert "absent_kit.gds: GDS not found" in output
    assert "FAILED" in output.splitlines()[-1]


def test_empty_gds_folder_fails(tmp_path, kit_gds, capsys):
    (tmp_path / "gds").mkdir()
    code = check_template.main(["--gds", str(tmp_path / "gds"), "--kit-gds", str(kit_gds)])
    assert code != 0
    assert "no CELL.gds files" in capsys.readouterr().out


# KIT MEASUREMENT

@pytest.mark.parametrize("cells", [[XOR, SLGCP], [SLGCP, XOR]])
def test_kit_overhang_is_largest(tmp_path, cells):
    kit = measure_kit(layouts.build_kit(tmp_path / "kit.gds", cells))
    assert kit.overhang == 300
    assert kit.overhang_cells == ["kit_slgcp"]


@pytest.mark.parametrize("cells", [[("left", 3840, 300, 240, 1750), ("right", 3840, 240, 299, 1750)],
                                   [("right", 3840, 240, 299, 1750), ("left", 3840, 300, 240, 1750)]])
def test_kit_overhang_either_side(tmp_path, cells):
    assert measure_kit(layouts.build_kit(tmp_path / "kit.gds", cells)).overhang == 300


@pytest.mark.parametrize("cells", [[XOR, DLHQ], [DLHQ, XOR]])
def test_kit_low_edge_is_lowest(tmp_path, cells):
    kit = measure_kit(layouts.build_kit(tmp_path / "kit.gds", cells))
    assert kit.low_edge == 1595
    assert kit.low_edge_cells == ["kit_dlhq"]


@pytest.mark.parametrize("cell, check", [
    (("kit_wide", 3840, 305, 240, 1750), "kit nwell_overhang"),
    (("kit_low", 3840, 240, 240, 1590), "kit nwell_low_edge"),
])
def test_kit_worse_than_template_fails(tmp_path, capsys, cell, check):
    kit = layouts.build_kit(tmp_path / "kit.gds", [XOR, cell])
    code, output = run(tmp_path, kit, capsys)
    assert code != 0
    assert check in output.splitlines()[-1]


def test_kit_without_nwell_fails(tmp_path):
    with pytest.raises(CheckError, match="no NWell"):
        measure_kit(layouts.build_kit(tmp_path / "kit.gds", [TAP]))


def test_real_kit():
    kit = measure_kit(check_template.default_kit_gds())
    assert abs(kit.overhang - 300) <= 1
    assert abs(kit.low_edge - 1595) <= 1


# DISTANCE

def test_distance_corner_to_corner():
    first = db.Region(db.Box(0, 0, 1000, 1000))
    second = db.Region(db.Box(1300, 1400, 2000, 2000))
    assert distance(first, second) == pytest.approx(500.0)
    assert distance(second, first) == pytest.approx(500.0)
    assert distance(first, db.Region(db.Box(1000, 0, 2000, 1000))) == 0.0
    assert distance(first, db.Region(db.Box(200, 200, 300, 300))) == 0.0
    assert distance(first, db.Region()) is None


def test_output_format(tmp_path, kit_gds, capsys):
    _, output = run(tmp_path, kit_gds, capsys, thin_right=1205)
    assert re.search(r"^us_test  vddh_nwell_to_thin_nwell  1\.795 >= 1\.800  FAIL$", output, re.MULTILINE)
