import os
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from usableshift.benches import contention
from usableshift.ngspice import SimulationError as BenchError
from usableshift.benches.contention import Result, least, read_netlist, read_results, report, splits

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "contention"
EXTRACTED = CASES / "us_lsup_x1_extracted.spice"
STANDIN = CASES / "us_lsupen_x1_standin.spice"
SF_SKEW_LOG = CASES / "sf_skew_m40.out"
LIMIT = next(row for row in tomllib.loads((ROOT / "signoff/central.limits.toml").read_text())["spec"]
             if row["name"] == "contention_margin")["min"]

# The first drawn core (3.6 um pull-downs, 0.3/0.8 um loads), which the extracted case still holds,
# at the sizing sweep's worst point (studies/lsup_sizing/report.md): ss_skew with the mos_sf thick
# section, -40 C, VDD 1.08 V, VDDH 3.60 V
SWEEP_PULLDOWN_UA = 147.09
SWEEP_LOAD_UA = 59.78
SWEEP_MARGIN = 2.460
# The balanced core of cells/us_lsup_x1.spice (5.4 um pull-downs, 0.3/0.45 um loads) at its worst
# point in the sizing sweep's report of the drawn core and in the balance study: the same bias at 25 C
BALANCE_PULLDOWN_UA = 180.41
BALANCE_LOAD_UA = 80.02
BALANCE_MARGIN = 2.255
# The same devices at the same bias, so only the reports' rounding and the solver's tolerance
# separate the two. 1% still catches a factor of 2, a side set up in the other side's input
# state (its pull-down off), and pull-down and load swapped (1/2.46).
SWEEP_TOLERANCE = 0.01


def edited(tmp_path, change, source=EXTRACTED):
    path = tmp_path / source.name
    path.write_text(change(source.read_text()))
    return path


def lines_of(split):
    return {line.split()[0]: line for line in split.text.split("\n") if line and not line.startswith(".")}


def printed(text):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))


def kit_header(folder, thin, thick, temp, vdd, vddh):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the kit's models cannot be found"
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib {thin}\n.lib {models}/cornerMOShv.lib {thick}\n"
                      f".option seed=1\n.temp {temp}\n.param vdd={vdd}\n.param vddh={vddh}\n")
    return header


# SIDES

def test_sides_of_the_extracted_cell():
    found = splits(EXTRACTED, read_netlist(EXTRACTED))
    assert [(split.cell, split.side.node) for split in found] == [("us_lsup_x1", "x"), ("us_lsup_x1", "xb")]
    side_x, side_xb = found
    assert [device.name for device in side_x.pulldowns] == ["X2", "X10"]
    assert [device.name for device in side_x.loads] == ["X1"]
    assert [device.name for device in side_xb.pulldowns] == ["X0", "X4"]
    assert [device.name for device in side_xb.loads] == ["X6"]

    assert side_x.text.startswith(".subckt us_lsup_x1_contention_x A Y VDD VDDH VSS x contention_pulldown "
                                  "contention_load xb an\n")
    lines = lines_of(side_x)
    assert lines["X2"].startswith("X2 contention_pulldown A VSS VSS sg13_hv_nmos ")
    assert lines["X10"].startswith("X10 VSS A contention_pulldown VSS sg13_hv_nmos ")
    assert lines["X1"].startswith("X1 contention_load xb VDDH VDDH sg13_hv_pmos ")
    assert lines["X6"].startswith("X6 xb x VDDH VDDH ")
    assert lines["X7"].startswith("X7 VSS x Y VSS ")
    assert lines["Cw9"] == "Cw9 x xb 0.12f"
    assert len(lines) == len(read_netlist(EXTRACTED)["us_lsup_x1"].elements)

    lines = lines_of(side_xb)
    assert lines["X4"].startswith("X4 VSS an contention_pulldown VSS ")
    assert lines["X6"].startswith("X6 contention_load x VDDH VDDH ")
    assert lines["X2"].startswith("X2 x A VSS VSS ")


def test_sides_of_both_cells(tmp_path):
    both = tmp_path / "cells.spice"
    both.write_text("* The cells of bench contention\n" + EXTRACTED.read_text() + STANDIN.read_text())
    found = splits(both, read_netlist(both))
    assert [(split.cell, split.side.node) for split in found] == [
        ("us_lsup_x1", "x"), ("us_lsup_x1", "xb"), ("us_lsupen_x1", "x"), ("us_lsupen_x1", "xb")]
    assert [device.name for device in found[2].pulldowns] == ["XMN1"]
    assert [device.name for device in found[3].loads] == ["XMP2"]
    deck = contention.deck_text("header.spice", "cells.spice", found)
    assert "Xs3 s3_a vddh s3_y vdd vddh 0 s3_node s3_pulldown s3_load s3_gate s3_an us_lsupen_x1_contention_x" in deck


def test_deck_holds_each_side():
    found = splits(EXTRACTED, read_netlist(EXTRACTED))
    deck = contention.deck_text("/run/header.spice", "/run/cells.spice", found)
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    for line in ("Va_s1 s1_a 0 {vdd}", "Va_s2 s2_a 0 0", "Vgate_s1 s1_gate 0 0", "Vgate_s2 s2_gate 0 0",
                 "Vnode_s2 s2_node 0 {vddh/2}", "Vpulldown_s2 s2_pulldown 0 {vddh/2}", "Vload_s2 s2_load 0 {vddh/2}",
                 "let gate_s1 = v(s1_a)", "let gate_s2 = v(s2_an)", "let pulldown_s1 = -i(vpulldown_s1)",
                 "let load_s1 = i(vload_s1)", "set num_threads=1"):
        assert line in deck.split("\n"), line
    assert "@" not in deck


BAD_NETLISTS = [
    (lambda text: text.replace(".ends us_lsup_x1", "X11 x xb VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends us_lsup_x1"),
     r":24: X11 \(sg13_hv_nmos\) is on node x and is neither its pull-down nor its load"),
    (lambda text: re.sub(r"(?m)^X(2|10) .*\n", "", text), r":2: us_lsup_x1 has no pull-down on node x"),
    (lambda text: re.sub(r"(?m)^X6 .*\n", "", text), r":2: us_lsup_x1 has no load on node xb"),
    (lambda text: text.replace("X1 x xb VDDH VDDH sg13_hv_pmos", "X1 x xb VDDH VDDH sg13_lv_pmos"),
     r":4: X1 \(sg13_lv_pmos\) is on node x"),
    (lambda text: text.replace("X1 x xb VDDH VDDH sg13_hv_pmos", "X1 x xb VDDH VSS sg13_hv_pmos"),
     r":4: X1 \(sg13_hv_pmos\) is on node x"),
    (lambda text: text.replace("X2 x A VSS VSS", "X2 x A x VSS"), r":5: X2 \(sg13_hv_nmos\) is on node x"),
    (lambda text: text.replace("X2 x A VSS VSS", "X2 x xb VSS VSS"), r":5: X2 \(sg13_hv_nmos\) is on node x"),
    (lambda text: text.replace("Cw0 A VSS 0.8f", "R0 x x_1 12.5"), r":14: R0 is neither a MOS device nor a capacitor"),
    (lambda text: text.replace("Cw0 A VSS 0.8f", "Cw0 A"), r":14: garbled capacitor"),
    (lambda text: text.replace("X2 x A VSS VSS", "X2 x A VSS"), r":5: X2 is not a kit MOS device"),
    (lambda text: text.replace("X2 x A VSS VSS sg13_hv_nmos", "X2 x A VSS VSS us_other"), r":5: X2 is not a kit MOS device"),
    (lambda text: text.replace("us_lsup_x1 A", "us_lsup_x2 A"), r":2: no contention set-up for us_lsup_x2"),
    (lambda text: text.replace("A Y VDD VDDH VSS", "A Y VDD VSS VDDH"), r":2: us_lsup_x1 has ports A Y VDD VSS VDDH, expected"),
    (lambda text: text.replace(".ends us_lsup_x1", ""), r":2: .subckt us_lsup_x1 has no .ends"),
    (lambda text: text.replace("X0 ", ".subckt inner a b\nX0 ", 1), r":3: .subckt inside .subckt us_lsup_x1"),
    (lambda text: "X99 x A VSS VSS sg13_hv_nmos w=1u l=0.45u\n" + text, r":1: unexpected 'X99 .*' outside a .subckt"),
    (lambda text: text + text.split("\n", 1)[1], r":\d+: second .subckt us_lsup_x1"),
    (lambda text: "* nothing here\n", r": no \.subckt"),
    (lambda text: re.sub(r"\ban\b", "anb", text), r":2: us_lsup_x1 has no net an"),
    (lambda text: text.replace("Cw0 A VSS", "Cw0 A contention_load"), r":2: us_lsup_x1 already has a net contention_load"),
    (lambda text: "+ w=1u\n" + text, r": line 1: continuation with nothing before it"),
]


@pytest.mark.parametrize("change, message", BAD_NETLISTS)
def test_unexpected_netlist_fails_naming_file_and_line(tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(BenchError, match=rf"^{re.escape(str(path))}{message}"):
        splits(path, read_netlist(path))


def test_continuation_lines_are_joined(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(" w=1.8u l=0.45u\nX3", "\n+ w=1.8u l=0.45u\nX3"))
    assert lines_of(splits(path, read_netlist(path))[0])["X2"].endswith("w=1.8u l=0.45u")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match=rf"{re.escape(str(tmp_path / 'cells.spice'))}: no such netlist"):
        read_netlist(tmp_path / "cells.spice")


# RESULTS

def chosen():
    return splits(EXTRACTED, read_netlist(EXTRACTED))


def with_values(tmp_path, values):
    text = SF_SKEW_LOG.read_bytes().decode()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^({name} = )\S+", lambda match: match[1] + value, text)
        assert count == 1, name
    path = tmp_path / "contention.log"
    path.write_bytes(text.encode())
    return path


def test_results_from_a_signoff_log():
    results = read_results(SF_SKEW_LOG, chosen())
    assert [(result.cell, result.node) for result in results] == [("us_lsup_x1", "x"), ("us_lsup_x1", "xb")]
    assert results[0].pulldown == 1.47089857e-04 and results[0].load == 5.97839718e-05
    assert printed(report(results)) == {
        "us_lsup_x1_x_pulldown_ua": "147.09", "us_lsup_x1_x_load_ua": "59.784", "us_lsup_x1_x_ratio": "2.46036",
        "us_lsup_x1_xb_pulldown_ua": "147.09", "us_lsup_x1_xb_load_ua": "59.784", "us_lsup_x1_xb_ratio": "2.46036",
        "margin": "2.46036",
    }


@pytest.mark.parametrize("ratios, expected", [((3.0, 2.5), "xb"), ((2.5, 3.0), "x")])
def test_least_side_in_both_orders(ratios, expected):
    results = [Result("us_lsup_x1", node, ratio * 1e-5, 1e-5, 1.08, 1.08) for node, ratio in zip(("x", "xb"), ratios)]
    assert least(results).node == expected
    assert least(list(reversed(results))).node == expected


@pytest.mark.parametrize("load, side", [("load_s1", "x"), ("load_s2", "xb")])
def test_margin_is_the_least_side_of_the_log(tmp_path, load, side):
    results = read_results(with_values(tmp_path, {load: "6.0e-05"}), chosen())
    assert printed(report(results))["margin"] == printed(report(results))[f"us_lsup_x1_{side}_ratio"]
    assert float(printed(report(results))["margin"]) == pytest.approx(1.47089857e-04 / 6.0e-05, rel=1e-5)


@pytest.mark.parametrize("ratio", [LIMIT - 0.001, LIMIT + 0.001])
def test_margin_near_the_limit_is_printed_as_it_is(tmp_path, ratio):
    log = with_values(tmp_path, {"pulldown_s2": f"{ratio * 5.97839718e-05:.8e}"})
    margin = float(printed(report(read_results(log, chosen())))["margin"])
    assert margin == pytest.approx(ratio, rel=1e-5)
    assert (margin < LIMIT) == (ratio < LIMIT)


@pytest.mark.parametrize("values, message", [
    ({"load_s2": "5.97x-05"}, r":17: load_s2 has no number: 'load_s2 = 5.97x-05'"),
    ({"load_s2": "nan"}, r":17: load_s2 is nan"),
    ({"pulldown_s1": "-1.47089857e-04"}, r":13: us_lsup_x1 node x: pull-down current -0.0001471 A is not positive"),
    ({"load_s2": "0.0"}, r":17: us_lsup_x1 node xb: load current 0 A is not positive"),
    ({"gate_s2": "0.0"}, r":18: us_lsup_x1 node xb: pull-down gate at 0 V, not at VDD \(1.08 V\)"),
    ({"gate_s1": "1.06"}, r":15: us_lsup_x1 node x: pull-down gate at 1.06 V, not at VDD"),
])
def test_bad_value_fails_naming_file_and_line(tmp_path, values, message):
    log = with_values(tmp_path, values)
    with pytest.raises(BenchError, match=rf"^{re.escape(str(log))}{message}"):
        read_results(log, chosen())


def test_gate_just_inside_the_tolerance_passes(tmp_path):
    read_results(with_values(tmp_path, {"gate_s2": f"{1.08 * (1 - contention.GATE_TOLERANCE) + 1e-6:.8e}"}), chosen())


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("load_s2 = 5.97839718e-05\n", ""), r": no value of load_s2$"),
    (lambda text: text.replace("contention end\n", ""), r": ngspice did not reach the end of the control block"),
    (lambda text: text.replace("supply = 1.08000000e+00\n", "supply = 1.08000000e+00\nError: no such vector vdd\n"),
     r":13: Error: no such vector vdd"),
    (lambda text: text + "pulldown_s1 = 1.0e-04\n", r":\d+: second value of pulldown_s1"),
    (lambda text: text.replace("Using SPARSE", "doAnalyses: iteration limit reached\nUsing SPARSE"), r":9: doAnalyses"),
    (lambda text: "", r": no value of supply, pulldown_s1"),
])
def test_garbled_log_fails_naming_file(tmp_path, change, message):
    log = tmp_path / "contention.log"
    log.write_bytes(change(SF_SKEW_LOG.read_bytes().decode()).encode())
    with pytest.raises(BenchError, match=rf"^{re.escape(str(log))}{message}"):
        read_results(log, chosen())


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match=rf"{re.escape(str(tmp_path / 'contention.log'))}: no ngspice log"):
        read_results(tmp_path / "contention.log", chosen())


def test_command_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert contention.main([]) == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


def test_command_with_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert contention.main([]) == 1
    error = capsys.readouterr()
    assert f"{tmp_path / 'cells.spice'}: no such netlist" in error.err and error.out == ""


def test_command_with_a_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert contention.main([]) == 1
    assert f"{tmp_path / 'header.spice'}: no such header" in capsys.readouterr().err


# NGSPICE

def test_schematic_matches_the_balance_study(tmp_path):
    header = kit_header(tmp_path, "mos_ss", "mos_sf", 25, 1.08, 3.6)
    results = contention.measure(ROOT / "cells/us_lsup_x1.spice", header, tmp_path)
    assert [result.node for result in results] == ["x", "xb"]
    for result in results:
        assert result.pulldown * 1e6 == pytest.approx(BALANCE_PULLDOWN_UA, rel=SWEEP_TOLERANCE)
        assert result.load * 1e6 == pytest.approx(BALANCE_LOAD_UA, rel=SWEEP_TOLERANCE)
        assert result.ratio == pytest.approx(BALANCE_MARGIN, rel=SWEEP_TOLERANCE)


def test_command_on_the_extracted_cell(tmp_path, monkeypatch, capsys):
    header = kit_header(tmp_path, "mos_sf", "mos_sf", -40, 1.08, 3.6)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(EXTRACTED))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert contention.main([]) == 0
    figures = printed(capsys.readouterr().out)
    assert sorted(figures) == sorted(["margin"] + [f"us_lsup_x1_{side}_{what}" for side in ("x", "xb")
                                                   for what in ("pulldown_ua", "load_ua", "ratio")])
    assert float(figures["margin"]) == pytest.approx(SWEEP_MARGIN, rel=SWEEP_TOLERANCE)


def test_one_pull_down_finger_halves_the_margin(tmp_path):
    header = kit_header(tmp_path, "mos_sf", "mos_sf", -40, 1.08, 3.6)
    netlist = edited(tmp_path, lambda text: re.sub(r"(?m)^X10 .*\n", "", text))
    results = contention.measure(netlist, header, tmp_path)
    assert results[0].ratio == pytest.approx(SWEEP_MARGIN / 2, rel=SWEEP_TOLERANCE)
    assert results[1].ratio == pytest.approx(SWEEP_MARGIN, rel=SWEEP_TOLERANCE)
    assert least(results).node == "x"
