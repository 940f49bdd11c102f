import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "block/rowtest_central"
CASES = Path(__file__).parent / "cases" / "rowtest"
PLATFORM = Path("/opt/orfs/flow/platforms/ihp-sg13g2")
CELLS = ["us_fill_dh", "us_isolo_x1", "us_lsdn_x1", "us_lsup_x1", "us_lsupen_x1"]
SHIFTERS = {"toggle_shifter", "sample_shifter"}


def run_tcl(tmp_path, body, **env):
    """Runs body in OpenROAD after the block's procs, and returns (passed, printed text)."""
    script = tmp_path / "case.tcl"
    script.write_text(f"source {BLOCK / 'procs.tcl'}\n{body}\n")
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300,
                          env=os.environ | {"ROWTEST_HOME": str(BLOCK)} | env)
    text = done.stdout + done.stderr
    return done.returncode == 0 and "Error:" not in text, text


def config_value(name):
    match = re.search(rf"(?m)^export {name} = (\S+)$", (BLOCK / "config.mk").read_text())
    assert match, f"{BLOCK / 'config.mk'} sets no {name}"
    return match[1]


# PORT DOMAINS

def test_domains_of_the_block(tmp_path):
    passed, text = run_tcl(tmp_path, f"puts \"PORTS [high_ports {BLOCK / 'domains.toml'}]\"")
    assert passed, text
    ports = re.search(r"(?m)^PORTS (.*)$", text)[1].split()
    assert ports == tomllib.loads((BLOCK / "domains.toml").read_text())["high"]
    assert set(ports) == {"hv_in", "hv_en", "hv_toggle", "hv_sample"}


def test_domains_with_comments_and_a_trailing_comma(tmp_path):
    passed, text = run_tcl(tmp_path, f"puts \"PORTS [high_ports {CASES / 'domains_comment.toml'}]\"")
    assert passed, text
    assert re.search(r"(?m)^PORTS (.*)$", text)[1].split() == ["hv_in", "hv_en"]


@pytest.mark.parametrize("case, says", [
    ("domains_garbled.toml", r"domains_garbled\.toml:1: expected one line high"),
    ("domains_unquoted.toml", r"domains_unquoted\.toml:2: hv_en is not a quoted port name"),
    ("domains_other_key.toml", r"domains_other_key\.toml:2: expected one line high"),
    ("domains_twice.toml", r"domains_twice\.toml:2: expected one line high"),
    ("domains_empty.toml", r"domains_empty\.toml:1: high names no port"),
    ("domains_no_high.toml", r"domains_no_high\.toml: no line high"),
    ("missing.toml", r"missing\.toml"),
])
def test_domains_that_cannot_be_read(tmp_path, case, says):
    passed, text = run_tcl(tmp_path, f"high_ports {CASES / case}")
    assert not passed
    assert re.search(says, text), text


# SPACING TO THE BAR
# A 300 nm bar from (0, 0) to (300, 2860), and a least spacing of 210 nm.

BAR = "{0 0 300 2860}"


def nearest(tmp_path, shapes):
    passed, text = run_tcl(tmp_path, f"read_lef {PLATFORM}/lef/sg13g2_tech.lef\n"
                                     f"puts \"NEAREST [nearest_shape {BAR} {{{shapes}}} 210]\"")
    found = re.search(r"(?m)^NEAREST (\S+)$", text)
    return passed, int(found[1]) if found else None, text


def test_via_at_the_least_spacing_passes(tmp_path):
    passed, value, text = nearest(tmp_path, "{-920 3070 920 3360}")
    assert passed, text
    assert value == 210


def test_via_just_inside_the_least_spacing_fails(tmp_path):
    passed, _, text = nearest(tmp_path, "{-920 3069 920 3360}")
    assert not passed
    assert "below the 0.21 um spacing" in text


def test_via_on_the_bar_fails(tmp_path):
    passed, _, text = nearest(tmp_path, "{100 2800 200 3000}")
    assert not passed
    assert "below the 0.21 um spacing" in text


@pytest.mark.parametrize("shapes", ["{-920 3175 920 3465} {-920 -605 920 -315}",
                                    "{-920 -605 920 -315} {-920 3175 920 3465}"])
def test_nearest_of_two_vias_in_either_order(tmp_path, shapes):
    passed, value, text = nearest(tmp_path, shapes)
    assert passed, text
    assert value == 315


def test_no_shape_to_measure_fails(tmp_path):
    passed, _, text = nearest(tmp_path, "")
    assert not passed
    assert "no shape to measure" in text


# VIA CHOICE

@pytest.mark.parametrize("candidates", ["{290 Via2_XX} {210 Via2_YY}", "{210 Via2_YY} {290 Via2_XX}"])
def test_narrowest_via_in_either_order(tmp_path, candidates):
    passed, text = run_tcl(tmp_path, f"puts \"VIA [narrowest {{{candidates}}}]\"")
    assert passed, text
    assert re.search(r"(?m)^VIA 210 Via2_YY$", text)


@pytest.mark.parametrize("candidates", ["{210 Via2_YY} {210 Via2_YX}", "{210 Via2_YX} {210 Via2_YY}"])
def test_equal_vias_go_by_name(tmp_path, candidates):
    passed, text = run_tcl(tmp_path, f"puts \"VIA [narrowest {{{candidates}}}]\"")
    assert passed, text
    assert re.search(r"(?m)^VIA 210 Via2_YX$", text)


def test_no_via_to_choose_fails(tmp_path):
    passed, text = run_tcl(tmp_path, "narrowest {}")
    assert not passed
    assert "no via to choose from" in text


# PLACEMENT AND THE VDDH STRAP
# The hooks as the flow runs them, on the committed views, up to the VDDH strap.

def post_pdn(tmp_path, netlist=BLOCK / "rowtest_central.v", width=None):
    reads = "\n".join(f"read_lef {ROOT / 'views/lef' / cell}.lef" for cell in CELLS)
    body = f"""
read_lef {PLATFORM}/lef/sg13g2_tech.lef
read_lef {PLATFORM}/lef/sg13g2_stdcell.lef
{reads}
read_liberty {PLATFORM}/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty {ROOT}/views/lib/usableshift_central_typ_1p20V_3p30V_25C.lib
read_verilog {netlist}
link_design rowtest_central
initialize_floorplan -utilization {config_value('CORE_UTILIZATION')} -aspect_ratio {config_value('CORE_ASPECT_RATIO')} \\
    -core_space 17.5 -site CoreSite
source {PLATFORM}/make_tracks.tcl
source {BLOCK}/dont_touch.tcl
source {BLOCK}/place_cells.tcl
source {BLOCK}/pre_pdn.tcl
source {PLATFORM}/pdn.tcl
pdngen
source {BLOCK}/post_pdn.tcl

set block [ord::get_db_block]
set die [$block getDieArea]
puts "DIE [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
foreach row [$block getRows] {{
    puts "ROW [[$row getBBox] yMin] [$row getOrient]"
}}
foreach inst [usableshift_instances $block] {{
    lassign [$inst getLocation] x y
    puts "INST [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$inst getPlacementStatus] $x $y [$inst isDoNotTouch]"
    foreach iterm [$inst getITerms] {{
        if {{[$iterm getNet] != "NULL"}} {{
            puts "ITERM [$inst getName] [[$iterm getMTerm] getName] [[$iterm getNet] getName]"
        }}
    }}
    if {{[has_vddh $inst]}} {{
        puts "BAR [$inst getName] [lrange [placed_bar $inst] 1 end]"
    }}
}}
foreach box [[lindex [[$block findNet VDD] getSWires] 0] getWires] {{
    if {{![$box isVia] && [$box getWireShapeType] == "STRIPE" && [$box getDY] > [$box getDX]}} {{
        puts "STRAP [[$box getTechLayer] getName] [$box xMin] [$box xMax]"
    }}
}}
set net [$block findNet VDDH]
puts "NET [$net getName] [$net isSpecial] [$net getSigType]"
foreach swire [$net getSWires] {{
    foreach box [$swire getWires] {{
        if {{[$box isVia]}} {{
            puts "VIA [[$box getTechVia] getName] [$box getViaXY]"
        }} else {{
            puts "WIRE [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
        }}
    }}
}}
foreach bpin [[$block findBTerm VDDH] getBPins] {{
    foreach box [$bpin getBoxes] {{
        puts "PIN [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
    }}
}}
"""
    env = {"ROWTEST_DOMAINS": str(BLOCK / "domains.toml"),
           "VDDH_STRAP_WIDTH": width or config_value("VDDH_STRAP_WIDTH")}
    return run_tcl(tmp_path, body, **env)


def lines(text, key):
    return [line.split()[1:] for line in text.splitlines() if line.startswith(key + " ")]


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    passed, text = post_pdn(tmp_path_factory.mktemp("post_pdn"))
    assert passed, text
    return text


def test_every_cell_is_fixed_in_r0_on_an_r0_row_below_an_mx_row(placed):
    rows = {int(y): orient for y, orient in lines(placed, "ROW")}
    heights = sorted(rows)
    instances = lines(placed, "INST")
    assert sorted(master for _, master, *_ in instances) == CELLS
    for name, master, orient, status, x, y, held in instances:
        assert (orient, status, held) == ("R0", "FIRM", "1"), name
        assert rows[int(y)] == "R0", name
        assert rows[heights[heights.index(int(y)) + 1]] == "MX", name


def test_every_supply_pin_is_joined(placed):
    joined = {(name, pin): net for name, pin, net in lines(placed, "ITERM")}
    for name, *_ in lines(placed, "INST"):
        assert joined[(name, "VDD")] == "VDD"
        assert joined[(name, "VSS")] == "VSS"
    assert {name for (name, pin), net in joined.items() if pin == "VDDH" and net == "VDDH"} == SHIFTERS


def test_the_up_shifter_bar_lies_under_a_vdd_strap(placed):
    bars = {name: [int(value) for value in box] for name, *box in lines(placed, "BAR")}
    x1, _, x2, _ = bars["toggle_shifter"]
    assert any(int(left) <= x1 and x2 <= int(right) for _, left, right in lines(placed, "STRAP"))


def test_one_strap_reaches_the_block_edge_and_the_pin(placed):
    die = [int(value) for value in lines(placed, "DIE")[0]]
    assert lines(placed, "NET") == [["VDDH", "1", "POWER"]]
    wires = lines(placed, "WIRE")
    assert len(wires) == 1
    layer, *strap = wires[0]
    x1, y1, x2, y2 = map(int, strap)
    assert layer == "Metal3"
    assert x1 == die[0] or x2 == die[2]
    pins = lines(placed, "PIN")
    assert len(pins) == 1
    pin_layer, *pin = pins[0]
    px1, py1, px2, py2 = map(int, pin)
    assert pin_layer == "Metal3"
    assert px1 == die[0] or px2 == die[2]
    assert x1 <= px1 and px2 <= x2 and (py1, py2) == (y1, y2)
    bars = [list(map(int, box)) for _, *box in lines(placed, "BAR")]
    assert all(x1 <= bx1 and bx2 <= x2 and by1 <= y1 and y2 <= by2 for bx1, by1, bx2, by2 in bars)


def test_one_via_on_each_bar(placed):
    bars = [list(map(int, box)) for _, *box in lines(placed, "BAR")]
    vias = lines(placed, "VIA")
    assert len(vias) == len(bars) == 2
    for name, x, y in vias:
        assert name.startswith("Via2")
        assert sum(bx1 < int(x) < bx2 and by1 < int(y) < by2 for bx1, by1, bx2, by2 in bars) == 1


# The enabled shifter stands in for the plain one, so that the die keeps its size.
def test_a_block_with_no_up_shifter_fails(tmp_path):
    netlist = tmp_path / "rowtest_central.v"
    text = (BLOCK / "rowtest_central.v").read_text()
    text, count = re.subn(r"us_lsup_x1 toggle_shifter \(", "us_lsupen_x1 toggle_shifter (.EN(hv_en), ", text)
    assert count == 1
    netlist.write_text(text)
    passed, text = post_pdn(tmp_path, netlist)
    assert not passed
    assert "has no us_lsup_x1 to place under a VDD strap" in text


# The bars of both shifters cover y = 0.46 to 3.32 um of the cell, 2.86 um.
def test_strap_as_tall_as_the_bars_fits(tmp_path):
    passed, text = post_pdn(tmp_path, width="2.86")
    assert passed, text


def test_strap_just_taller_than_the_bars_fails(tmp_path):
    passed, text = post_pdn(tmp_path, width="2.861")
    assert not passed
    assert "VDDH strap does not fit" in text
