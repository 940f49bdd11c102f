import re
import tomllib
from pathlib import Path

import pytest

from usableshift.benches import isolation
from usableshift.benches.isolation import farthest_from_zero, figures, read_values
from usableshift.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "isolation"
ISOLO_LOG = CASES / "isolo_tt.out"
STANDIN_LOG = CASES / "standin_tt.out"
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/central.limits.toml").read_text())["spec"]}


def with_values(source, folder, values):
    """A copy of the log with the named measures set to the given text."""
    text = source.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(?m)^({name}\s*=\s*)\S+", lambda match: match[1] + value, text)
        assert count == 1, name
    path = folder / source.name
    path.write_text(text)
    return path


def printed(capsys):
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))


# FIGURES

def test_isolo_figure_from_a_signoff_log():
    assert figures(ISOLO_LOG, ["us_isolo_x1"]) == [("isolo_y_v", 5.370641e-08, "isolo_a0_y_v")]


def test_both_cells_from_the_stand_in_log():
    assert figures(STANDIN_LOG, list(isolation.CASES)) == [
        ("isolo_y_v", 5.370641e-08, "isolo_a0_y_v"),
        ("lsupen_y_v", 6.877785e-09, "lsupen_a0_y_v"),
    ]


@pytest.mark.parametrize("values, expected", [
    ({"a": -0.03, "b": 0.02}, ("a", -0.03)),
    ({"a": 0.02, "b": -0.03}, ("b", -0.03)),
    ({"a": -0.02, "b": 0.03}, ("b", 0.03)),
    ({"a": 0.03, "b": -0.02}, ("a", 0.03)),
])
def test_farthest_from_zero_keeps_the_sign_in_both_orders(values, expected):
    assert farthest_from_zero(values) == expected


def test_farthest_from_zero_needs_a_value():
    with pytest.raises(SimulationError, match="no cases"):
        farthest_from_zero({})


@pytest.mark.parametrize("values, expected", [
    ({"lsupen_a0_y_v": "-0.03", "lsupen_a1_vdd_off_y_v": "0.02"}, "-0.03"),
    ({"lsupen_a0_y_v": "0.02", "lsupen_a1_vdd_off_y_v": "-0.03"}, "-0.03"),
])
def test_worst_lsupen_case_from_the_log_in_both_orders(tmp_path, capsys, values, expected):
    log = with_values(STANDIN_LOG, tmp_path, values)
    assert isolation.main(["--log", str(log)]) == 0
    assert printed(capsys)["lsupen_y_v"] == expected


# LIMITS

@pytest.mark.parametrize("row, cell, case", [
    ("isolo_clamp", "us_isolo_x1", "isolo_a1_y_v"),
    ("lsupen_clamp", "us_lsupen_x1", "lsupen_a1_vdd_off_y_v"),
])
@pytest.mark.parametrize("side", ["max", "min"])
def test_a_case_just_past_the_limit_is_printed_past_it(tmp_path, capsys, row, cell, case, side):
    limit = LIMITS[row][side]
    beyond = limit + (0.001 if side == "max" else -0.001)
    log = with_values(STANDIN_LOG, tmp_path, {case: f"{beyond:.6e}"})
    assert isolation.main(["--log", str(log), "--cells", cell]) == 0
    value = float(printed(capsys)[LIMITS[row]["figure"].split(".")[1]])
    assert value == pytest.approx(beyond)
    assert value > LIMITS[row]["max"] or value < LIMITS[row]["min"]


def test_a_case_just_inside_the_limit_is_printed_inside_it(tmp_path, capsys):
    log = with_values(ISOLO_LOG, tmp_path, {"isolo_a0_y_v": "9.9900e-02"})
    assert isolation.main(["--log", str(log), "--cells", "us_isolo_x1"]) == 0
    assert float(printed(capsys)["isolo_y_v"]) == pytest.approx(0.0999)


# BAD INPUT

def test_failed_measure_fails_naming_file_and_line():
    with pytest.raises(SimulationError, match=rf"{re.escape(str(CASES / 'failed_measure.out'))}:54: Error: measure"):
        read_values(CASES / "failed_measure.out", ["isolo_a0_y_v", "isolo_a1_y_v"])


def test_ngspice_error_fails_naming_file_and_line():
    with pytest.raises(SimulationError, match=rf"unknown_subckt.out:1: Error: unknown subckt"):
        figures(CASES / "unknown_subckt.out", ["us_isolo_x1"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match=rf"{re.escape(str(tmp_path / 'run.log'))}: no ngspice log"):
        figures(tmp_path / "run.log", ["us_isolo_x1"])


@pytest.mark.parametrize("value, message", [
    ("5.37x-08", r"isolo_tt.out:\d+: isolo_a1_y_v has no number"),
    ("nan", r"isolo_tt.out:\d+: isolo_a1_y_v is nan"),
    ("failed", r"isolo_tt.out:\d+: isolo_a1_y_v has no number"),
    ("", r"isolo_tt.out:\d+: isolo_a1_y_v has no number"),
])
def test_garbled_value_fails_naming_file_and_line(tmp_path, value, message):
    log = with_values(ISOLO_LOG, tmp_path, {"isolo_a1_y_v": value})
    with pytest.raises(SimulationError, match=message):
        figures(log, ["us_isolo_x1"])


def test_missing_case_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"(?m)^isolo_a1_y_v .*\n", "", ISOLO_LOG.read_text()))
    with pytest.raises(SimulationError, match=rf"run.log: no value of isolo_a1_y_v$"):
        figures(log, ["us_isolo_x1"])


def test_lsupen_cases_missing_from_an_isolo_log_fail():
    with pytest.raises(SimulationError, match=r"no value of lsupen_a0_y_v, lsupen_a1_y_v, lsupen_a0_vdd_off_y_v"):
        figures(ISOLO_LOG, list(isolation.CASES))


def test_second_value_fails(tmp_path):
    log = tmp_path / "run.log"
    text = ISOLO_LOG.read_bytes().decode()
    log.write_bytes((text + "isolo_a0_y_v        =  1.0e-03\n").encode())
    with pytest.raises(SimulationError, match=rf"run.log:{text.count(chr(10)) + 1}: second value of isolo_a0_y_v"):
        figures(log, ["us_isolo_x1"])


def test_unknown_cell_fails():
    with pytest.raises(SimulationError, match="no isolation cases for us_lsup_x1"):
        figures(ISOLO_LOG, ["us_lsup_x1"])


# COMMAND LINE

def test_post_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(ISOLO_LOG.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert isolation.main(["--cells", "us_isolo_x1"]) == 0
    assert printed(capsys) == {"isolo_y_v": "5.37064e-08"}


def test_post_without_a_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert isolation.main(["--cells", "us_isolo_x1"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_post_fails_on_a_missing_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert isolation.main([]) == 1
    error = capsys.readouterr()
    assert f"{tmp_path / 'run.log'}: no ngspice log" in error.err and error.out == ""


# DECKS

def measures(path):
    return re.findall(r"(?im)^\.meas\s+tran\s+(\w+)\s", path.read_text())


def test_decks_measure_the_cases_that_the_post_reads():
    assert measures(ROOT / "benches/isolation.sp") == [*isolation.CASES["us_isolo_x1"][1], *isolation.CASES["us_lsupen_x1"][1]]


def test_every_case_holds_en_low():
    ports = {"us_isolo_x1": "A EN Y VDD VSS", "us_lsupen_x1": "A EN Y VDD VDDH VSS"}
    found = re.findall(r"(?im)^x\S+\s+(.*?)\s+(us_\w+)$", (ROOT / "benches/isolation.sp").read_text())
    assert sorted(cell for _, cell in found) == ["us_isolo_x1"] * 2 + ["us_lsupen_x1"] * 4
    for nodes, cell in found:
        connected = dict(zip(ports[cell].split(), nodes.split()))
        assert connected["EN"] == "0" and connected["VSS"] == "0", nodes
        assert connected["A"] in ("0", "vdd"), nodes
        assert connected["VDD"] in ("vdd", "vdd_off"), nodes
