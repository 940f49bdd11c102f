import dataclasses
import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from usableshift import generate, lef_build
from usableshift.characterise import cells, corners, decks, measure, simulate, tables
from usableshift.characterise.__main__ import main
from usableshift.characterise.measure import CharacteriseError
from usableshift.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
EDITS = tomllib.loads((CASES / "cells_edits.toml").read_text())["edit"]
NS = 1e-9


# CORNERS

def test_corners_come_from_the_locked_file():
    found = {corner.name: corner for corner in corners.read(ROOT / "signoff/central.toml")}
    locked = tomllib.loads((ROOT / "signoff/central.limits.toml").read_text())["corner"]
    assert list(found) == [entry["name"] for entry in locked]
    for entry in locked:
        corner = found[entry["name"]]
        assert (corner.process, corner.vdd, corner.vddh, corner.temp) == (entry["process"], entry["vdd"], entry["params"]["vddh"], entry["temp"])


def test_liberty_names_of_the_three_corners():
    names = {corner.name: corners.liberty_name(corner) for corner in corners.read(ROOT / "signoff/central.toml")
             if corner.liberty}
    assert names == {"tt": "typ_1p20V_3p30V_25C", "ss": "slow_1p08V_3p00V_125C", "ff": "fast_1p32V_3p60V_m40C"}


def test_the_contention_corners_have_no_liberty():
    found = {corner.name: corner for corner in corners.read(ROOT / "signoff/central.toml")}
    assert not found["ss_skew"].liberty and not found["sf_skew"].liberty
    assert found["tt"].liberty == ("build/lib/usableshift_central_typ_1p20V_3p30V_25C.lib",)


def test_a_corner_lib_that_is_no_list_fails(tmp_path):
    path = tmp_path / "set.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nlib = "x.lib"\n')
    with pytest.raises(CharacteriseError, match=r"set.toml: corner\[0\]: lib of corner tt is not a list"):
        corners.read(path)


def test_liberty_name_follows_the_values():
    corner = corners.Corner("x", "ff", 0.9, -5.5, (("vddh", 1.8),))
    assert corners.liberty_name(corner) == "fast_0p90V_1p80V_m5p5C"
    with pytest.raises(CharacteriseError, match="'sf'"):
        corners.liberty_name(corners.Corner("x", "sf", 1.2, 25, (("vddh", 3.3),)))


def test_a_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CharacteriseError, match=r"limits.toml: corner\[0\]: corner tt has no key vdd"):
        corners.read(path)


def test_the_error_names_the_entry_at_fault(tmp_path):
    path = tmp_path / "limits.toml"
    good = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
    path.write_text(good + '[[corner]]\nname = "ss"\nprocess = "ss"\ntemp = 125\n')
    with pytest.raises(CharacteriseError, match=r"limits.toml: corner\[1\]: corner ss has no key vdd"):
        corners.read(path)
    path.write_text(good + '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\nlib = "x.lib"\n')
    with pytest.raises(CharacteriseError, match=r"limits.toml: corner\[1\]: lib of corner ss is not a list"):
        corners.read(path)
    path.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\ntemp = 125\n' + good)
    with pytest.raises(CharacteriseError, match=r"limits.toml: corner\[0\]: corner ss has no key vdd"):
        corners.read(path)


def test_corner_entries_of_one_name_add_up(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                                          'params = {vddh = 3.3}\n')
    config = tmp_path / "set.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "tt"\nlib = ["x.lib"]\n')
    (corner,) = corners.read(config)
    assert (corner.name, corner.vdd, corner.vddh) == ("tt", 1.2, 3.3)


def test_corner_entries_that_disagree_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    config = tmp_path / "set.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "tt"\nvdd = 1.1\n')
    with pytest.raises(CharacteriseError, match="vdd of corner tt differs"):
        corners.read(config)


def test_the_deck_header_is_signoffs():
    ss = {corner.name: corner for corner in corners.read(ROOT / "signoff/central.toml")}["ss"]
    folder = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    assert decks.header(ss).split("\n") == [
        f".lib {folder}/cornerMOSlv.lib mos_ss", f".lib {folder}/cornerMOShv.lib mos_ss", f".lib {folder}/cornerRES.lib res_typ",
        f".lib {folder}/cornerCAP.lib cap_typ", f".lib {folder}/cornerHBT.lib hbt_typ", f".lib {folder}/cornerDIO.lib dio_ss",
        f".include {folder}/sg13g2_bondpad.lib", ".option seed=1", ".temp 125", ".param vdd=1.08", ".param vddh=3.0"]


# WAVEFORM MEASUREMENTS

def ramp(start, end, high=1.2):
    """A rail-to-rail ramp from start to end (ns), flat on either side."""
    time = np.array([0, start, end, 10]) * NS
    return time, np.array([0, 0, high, high])


def test_the_50_percent_crossing_just_inside_the_window():
    time, volts = ramp(1, 2)
    assert measure.crossing(time, volts, 0.6, True, (0, 1.5001 * NS), "y") == pytest.approx(1.5 * NS)


def test_the_50_percent_crossing_just_outside_the_window_fails():
    time, volts = ramp(1, 2)
    with pytest.raises(CharacteriseError, match="y: no rise"):
        measure.crossing(time, volts, 0.6, True, (0, 1.4999 * NS), "y")
    with pytest.raises(CharacteriseError, match="y: no rise"):
        measure.crossing(time, volts, 0.6, True, (1.5001 * NS, 9 * NS), "y")


def test_a_crossing_exactly_at_either_end_of_the_window_counts():
    time, volts = ramp(1, 2)
    at = measure.crossing(time, volts, 0.6, True, (0, 9 * NS), "y")
    assert measure.crossing(time, volts, 0.6, True, (at, 9 * NS), "y") == at
    assert measure.crossing(time, volts, 0.6, True, (0, at), "y") == at


def test_a_crossing_in_the_other_direction_does_not_count():
    time, volts = ramp(1, 2)
    with pytest.raises(CharacteriseError, match="no fall"):
        measure.crossing(time, volts, 0.6, False, (0, 9 * NS), "y")


def test_the_slew_from_20_to_80_percent():
    time, volts = ramp(1, 2)
    assert measure.slew(time, volts, 1.2, True, (0, 1.8001 * NS), "y") == pytest.approx(0.6 * NS)
    with pytest.raises(CharacteriseError, match="80%"):
        measure.slew(time, volts, 1.2, True, (0, 1.7999 * NS), "y")
    with pytest.raises(CharacteriseError, match="20%"):
        measure.slew(time, volts, 1.2, True, (1.2001 * NS, 9 * NS), "y")


def test_the_delay_takes_each_pin_at_half_its_own_swing():
    time = np.array([0, 1, 2, 3, 4, 10]) * NS
    source = np.array([0, 0, 1.2, 1.2, 1.2, 1.2])
    output = np.array([0, 0, 0, 0, 3.3, 3.3])
    assert measure.delay(time, source, output, 1.2, 3.3, True, True, (0, 9 * NS), "y") == pytest.approx(2 * NS)


def test_an_output_just_outside_10_percent_of_its_rail_fails():
    time = np.array([0, 1]) * NS
    assert measure.settled(time, np.full(2, 3.3 - 0.329), 3.3, 3.3, 1 * NS, "y") == pytest.approx(2.971)
    with pytest.raises(CharacteriseError, match="not within 10%"):
        measure.settled(time, np.full(2, 3.3 - 0.331), 3.3, 3.3, 1 * NS, "y")
    with pytest.raises(CharacteriseError, match="not within 10%"):
        measure.settled(time, np.full(2, 0.331), 0, 3.3, 1 * NS, "y")


def test_the_integral_over_a_window():
    time = np.array([0, 1, 2, 3]) * NS
    values = np.array([0, 1, 1, 0.0])
    assert measure.integral(time, values, (0.5 * NS, 2.5 * NS)) == pytest.approx(1.75 * NS)


# SLOWEST SIDE STATE

def test_the_slowest_side_state_is_picked_in_either_order():
    slow, fast = np.array([[0.7, 0.2]]), np.array([[0.5, 0.3]])
    assert measure.slowest([slow, fast]).tolist() == [[0, 1]]
    assert measure.slowest([fast, slow]).tolist() == [[1, 0]]
    transitions = [np.array([[10.0, 20.0]]), np.array([[30.0, 40.0]])]
    assert measure.pick(transitions, measure.slowest([slow, fast])).tolist() == [[10.0, 40.0]]
    assert measure.pick(transitions[::-1], measure.slowest([fast, slow])).tolist() == [[10.0, 40.0]]


def test_the_arc_keeps_the_slowest_side_states_tables():
    library = cells.load(CASES / "cells_base.toml")
    cell = library.cell("us_and")
    arc = cell.arcs[0]
    two = cells.Arc(arc.related, arc.pin, ((("B", 1),),) * 2)
    values = {"delay": {"rise": np.array([[[1.0]], [[2.0]]]), "fall": np.array([[[4.0]], [[3.0]]])},
              "transition": {"rise": np.array([[[10.0]], [[20.0]]]), "fall": np.array([[[40.0]], [[30.0]]])},
              "energy": {"rise": {"VDD": np.array([[[0.1]], [[0.2]]])}, "fall": {"VDD": np.array([[[0.4]], [[0.3]]])}}}
    entry = tables.arc_entry(cell, two, values)
    assert (entry["cell_rise"], entry["rise_transition"], entry["rise_energy"]) == ([[2.0]], [[20.0]], {"VDD": [[0.2]]})
    assert (entry["cell_fall"], entry["fall_transition"], entry["fall_energy"]) == ([[4.0]], [[40.0]], {"VDD": [[0.4]]})
    assert entry["timing_sense"] == "positive_unate"


# NGSPICE OUTPUT

@pytest.mark.parametrize("case, says", [
    ("waves_garbled.txt", r"waves_garbled.txt:3: garbled row"),
    ("waves_truncated.txt", r"waves_truncated.txt:4: garbled row"),
    ("waves_short.txt", r"waves_short.txt:4: ends at 1.5 ns, short of 2 ns"),
    ("waves_columns.txt", r"waves_columns.txt:1: columns time v\(a\) v\(z\)"),
    ("waves_missing.txt", r"waves_missing.txt: no waveform file"),
])
def test_bad_waveform_files_fail(case, says):
    with pytest.raises(SimulationError, match=says):
        decks.waves(CASES / case, ["v(a)", "v(y)"], 2 * NS)


def test_a_good_waveform_file_reads():
    found = decks.waves(CASES / "waves_good.txt", ["v(a)", "v(y)"], 2 * NS)
    assert found["v(a)"].tolist() == [0, 0.6, 1.2]


@pytest.mark.parametrize("case, says", [
    ("log_error.out", r"log_error.out:7: Error on line 18"),
    ("log_unfinished.out", r"log_unfinished.out: ngspice did not finish"),
    ("log_missing.out", r"log_missing.out: no ngspice log"),
])
def test_bad_logs_fail(case, says):
    with pytest.raises(SimulationError, match=says):
        decks.check_log(CASES / case)


def test_garbled_and_missing_leakage_values_fail():
    names = ["i(v_vdd)", "i(v_vddh)", "v(y)"]
    with pytest.raises(CharacteriseError, match=r"leakage_garbled.out:14: garbled value"):
        decks.printed(CASES / "leakage_garbled.out", 1, names)
    with pytest.raises(CharacteriseError, match=r"leakage_missing.out: state 1 has no i\(v_vddh\)"):
        decks.printed(CASES / "leakage_missing.out", 2, names)
    with pytest.raises(CharacteriseError, match=r"leakage_missing.out: no results for state 2"):
        decks.printed(CASES / "leakage_missing.out", 3, ["i(v_vdd)"])


# CELL DESCRIPTIONS

def test_the_library_describes_the_central_cells():
    library = cells.load()
    configured = tomllib.loads((ROOT / "signoff/central.toml").read_text())["library"]["cells"]
    for name in configured:
        library.cell(name)
    assert library.cell("us_lsdn_x1").pins["A"].level == "VDDH"
    assert library.cell("us_lsup_x1").pins["Y"].power == "VDDH"
    assert [arc.sides for arc in library.cell("us_isolo_x1").arcs] == [((("EN", 1),),), ((("A", 1),),)]


def test_the_grid_is_the_kits():
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_text()
    template = re.search(r"lu_table_template\s*\(\s*TIMING_DELAY_7x7\w*\s*\)\s*\{(.*?)\}", kit, re.S)
    assert template, "the kit's Liberty has no 7 by 7 delay template"
    indices = [[float(value) for value in text.split(",")] for text in re.findall(r'index_\d\s*\(\s*"([^"]*)"', template[1])]
    library = cells.load()
    assert indices == [list(library.slews), list(library.loads)]


def test_an_unknown_cell_fails_naming_the_file_and_key():
    with pytest.raises(CharacteriseError, match=r"cells.toml: no cell us_nothere \(key cell.us_nothere\)"):
        cells.load().cell("us_nothere")


@pytest.mark.parametrize("edit", EDITS, ids=[edit["name"] for edit in EDITS])
def test_a_bad_description_fails_naming_the_key(tmp_path, edit):
    text = (CASES / "cells_base.toml").read_text()
    assert text.count(edit["line"]) == 1, f"case {edit['name']!r} no longer matches cells_base.toml"
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(edit["line"], edit["replace"]))
    with pytest.raises(CharacteriseError) as error:
        cells.load(path)
    assert str(path) in str(error.value)
    for word in edit["says"]:
        assert word in str(error.value)


def test_the_base_description_loads():
    cell = cells.load(CASES / "cells_base.toml").cell("us_and")
    assert cell.inputs == ["A", "B"] and cell.outputs == ["Y"]
    assert cells.when((("A", 0), ("B", 1))) == "!A&B"
    assert cells.evaluate("!(A | B) ^ C", {"A": 0, "B": 0, "C": 1}) == 0


def test_a_missing_description_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="nothere.toml: no such file"):
        cells.load(tmp_path / "nothere.toml")


# RESULTS

def test_the_area_comes_from_the_lef(tmp_path):
    lef = tmp_path / "us_and.lef"
    lef.write_text("MACRO us_and\n  CLASS CORE ;\n  SIZE 1.920 BY 7.560 ;\nEND us_and\n")
    assert tables.area(lef, "us_and") == pytest.approx(14.5152)
    lef.write_text("MACRO us_and\n  CLASS CORE ;\nEND us_and\n")
    with pytest.raises(CharacteriseError, match="us_and.lef: MACRO us_and has no SIZE"):
        tables.area(lef, "us_and")


def test_the_document_has_the_writers_schema(tmp_path):
    library = cells.load(CASES / "cells_base.toml")
    cell = library.cell("us_and")
    corner = corners.Corner("tt", "tt", 1.2, 25, (("vddh", 3.3),))
    table = np.ones((1, 2, 2))
    arc = simulate.Result("us_and", "tt", "A_Y", {
        "delay": {"rise": table, "fall": table}, "transition": {"rise": table, "fall": table},
        "energy": {"rise": {"VDD": table}, "fall": {"VDD": -0.0 * table}}, "capacitance": {"rise": np.array([0.002]), "fall": np.array([0.003])}})
    leakage = simulate.Result("us_and", "tt", "leakage", {"leakage": [{"when": "!A&!B", "power": {"VDD": 12.5}}]})
    lef = tmp_path / "us_and.lef"
    lef.write_text("MACRO us_and\n  SIZE 1.920 BY 7.560 ;\nEND us_and\n")
    with pytest.raises(CharacteriseError, match="input B is the related pin of no arc"):
        tables.assemble(library, cell, corner, {"A_Y": arc, "leakage": leakage}, lef)
    cell = dataclasses.replace(cell, pins={"A": cell.pins["A"], "Y": dataclasses.replace(cell.pins["Y"], function="A")},
                               arcs=(cells.Arc("A", "Y", ((),)),))
    document = tables.assemble(library, cell, corner, {"A_Y": arc, "leakage": leakage}, lef)
    assert list(document) == ["cell", "corner", "area", "pg_pins", "level_shifter", "isolation", "index_1", "index_2", "pins", "arcs", "leakage"]
    assert document["corner"] == {"name": "tt", "process": "tt", "vdd": 1.2, "vddh": 3.3, "temp": 25, "liberty_name": "typ_1p20V_3p30V_25C"}
    assert document["pins"]["A"] == {"direction": "input", "related_power_pin": "VDD", "related_ground_pin": "VSS", "signal_level": "VDD",
                                      "rise_capacitance": 0.002, "fall_capacitance": 0.003}
    assert list(document["arcs"][0]) == ["related_pin", "pin", "timing_sense", "when", "cell_rise", "rise_transition", "cell_fall",
                                         "fall_transition", "rise_energy", "fall_energy"]
    assert str(document["arcs"][0]["fall_energy"]["VDD"][0][0]) == "0.0"
    path = tmp_path / "out" / "tt.json"
    tables.write(path, document)
    assert json.loads(path.read_text()) == document
    assert [entry.name for entry in path.parent.iterdir()] == ["tt.json"]


def test_the_command_fails_on_a_missing_netlist(tmp_path, capsys):
    code = main(["--config", str(ROOT / "signoff/central.toml"), "--netlists", str(tmp_path), "--lef", str(tmp_path),
                 "--out", str(tmp_path / "out"), "--cells", "us_lsup_x1", "--corners", "tt"])
    assert code == 1
    assert "us_lsup_x1.spice: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_the_command_fails_on_an_unknown_corner(tmp_path, capsys):
    code = main(["--config", str(ROOT / "signoff/central.toml"), "--netlists", str(tmp_path), "--lef", str(tmp_path),
                 "--out", str(tmp_path / "out"), "--corners", "sf"])
    assert code == 1
    assert "no corner sf" in capsys.readouterr().err


# AGAINST A HAND-WRITTEN DECK

def test_the_middle_point_agrees_with_a_hand_written_deck(tmp_path, extracted):
    netlist = extracted / "us_lsup_x1.spice"
    hand = tmp_path / "hand"
    hand.mkdir()
    shutil.copy(CASES / "hand_lsup_tt.sp", hand)
    shutil.copy(netlist, hand)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), hand)
    done = subprocess.run(["ngspice", "-b", "hand_lsup_tt.sp"], cwd=hand, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(hand)})
    assert done.returncode == 0, done.stdout + done.stderr
    expected = {name: float(value) * 1e9 for name, value in re.findall(r"(?m)^(cell_rise|cell_fall)\s*=\s*(\S+)", done.stdout)}
    assert set(expected) == {"cell_rise", "cell_fall"}, done.stdout

    library = cells.load()
    cell = library.cell("us_lsup_x1")
    tt = {corner.name: corner for corner in corners.read(ROOT / "signoff/central.toml")}["tt"]
    result = simulate.arc_job(library, cell, cell.arcs[0], tt, netlist, tmp_path / "run", [library.slews[3]], [library.loads[3]])
    assert (library.slews[3], library.loads[3]) == (0.3294, 0.0648)
    assert result.values["delay"]["rise"][0, 0, 0] == pytest.approx(expected["cell_rise"], rel=0.02)
    assert result.values["delay"]["fall"][0, 0, 0] == pytest.approx(expected["cell_fall"], rel=0.02)


# ISOLATION

def test_the_clamp_follows_the_function():
    library = cells.load()
    assert library.cell("us_isolo_x1").isolation == {"enable": "EN", "enable_level": 0, "clamp": 0, "data": ["A"]}
    assert library.cell("us_lsupen_x1").isolation == {"enable": "EN", "enable_level": 0, "clamp": 0, "data": ["A"]}
    assert library.cell("us_lsup_x1").isolation is None


@pytest.mark.parametrize("function, expected", [("A & B", [(0, 0)]), ("A | !B", [(0, 1)]), ("!(A | B)", [(1, 0)]),
                                                ("A ^ B", []), ("B", [(0, 0), (1, 1)])])
def test_clamp_levels_of_each_function(function, expected):
    text = (CASES / "cells_base.toml").read_text().replace('function = "A & B"', f'function = "{function}"')
    table = tomllib.loads(text)
    cell = cells._cell(cells._Reader("case"), "us_and", table["cell"]["us_and"] | {"arcs": []}, table["voltages"])
    assert cells.clamp(cell, "B") == expected
    if len(expected) != 1:
        with pytest.raises(CharacteriseError, match="case: cell.us_and.isolation.enable: no single level of B"):
            cells._cell(cells._Reader("case"), "us_and", table["cell"]["us_and"] | {"arcs": [], "isolation": {"enable": "B"}},
                        table["voltages"])


# INPUT CAPACITANCE AND CORNER TEMPERATURE

def one_arc_result(rise, fall):
    table = np.ones((1, 2, 2))
    return simulate.Result("us_and", "tt", "arc", {
        "delay": {"rise": table, "fall": table}, "transition": {"rise": table, "fall": table},
        "energy": {"rise": {"VDD": table}, "fall": {"VDD": table}},
        "capacitance": {"rise": np.array([rise]), "fall": np.array([fall])}})


def two_output_document(tmp_path, capacitances, temp=25):
    library = cells.load(CASES / "cells_base.toml")
    cell = library.cell("us_and")
    output = dataclasses.replace(cell.pins["Y"], function="A")
    cell = dataclasses.replace(cell, pins={"A": cell.pins["A"], "Y": output, "Z": dataclasses.replace(output, name="Z")},
                               arcs=(cells.Arc("A", "Y", ((),)), cells.Arc("A", "Z", ((),))))
    corner = corners.Corner("tt", "tt", 1.2, temp, (("vddh", 3.3),))
    results = {"A_Y": one_arc_result(*capacitances[0]), "A_Z": one_arc_result(*capacitances[1]),
               "leakage": simulate.Result("us_and", "tt", "leakage", {"leakage": [{"when": "!A", "power": {"VDD": 1.0}}]})}
    lef = tmp_path / "us_and.lef"
    lef.write_text("MACRO us_and\n  SIZE 1.920 BY 7.560 ;\nEND us_and\n")
    return tables.assemble(library, cell, corner, results, lef)


@pytest.mark.parametrize("capacitances", [((0.002, 0.005), (0.004, 0.001)), ((0.004, 0.001), (0.002, 0.005))])
def test_an_input_of_two_arcs_keeps_the_larger_capacitance_of_each_edge(tmp_path, capacitances):
    pin = two_output_document(tmp_path, capacitances)["pins"]["A"]
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == (0.004, 0.005)


def test_a_whole_temperature_is_written_as_an_integer(tmp_path):
    document = two_output_document(tmp_path, ((0.002, 0.002), (0.002, 0.002)), temp=25.0)
    assert type(document["corner"]["temp"]) is int and document["corner"]["temp"] == 25
    assert '"temp": 25,' in tables.text(document)


def test_a_fractional_temperature_is_kept(tmp_path):
    document = two_output_document(tmp_path, ((0.002, 0.002), (0.002, 0.002)), temp=27.5)
    assert document["corner"]["temp"] == 27.5
    assert '"temp": 27.5,' in tables.text(document)
