import math
import os
import re
import shutil
from pathlib import Path

import pytest

from usableshift.benches import toggle, toggle_report
from usableshift.benches.toggle import Bisection, Outcome, Search, bisect, frequency, judge, kit_io, read_search
from usableshift.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "toggle"
GOOD_LOG = CASES / "us_lsup_x1_tt.out"
RUN = CASES / "run"
LIMITS = CASES / "limits.toml"
BEFORE = CASES / "rates_before.csv"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's netlists and models cannot be found"
    return Path(root)


def edited(tmp_path, change, source=GOOD_LOG):
    path = tmp_path / source.name
    path.write_bytes(change(source.read_bytes().decode()).encode())
    return path


def step_line(text, number):
    return re.search(rf"(?m)^toggle step {number} .*$", text)[0]


# SEARCH

def test_the_grid_resolves_two_percent():
    step = math.log(toggle.CEILING_HZ / toggle.FLOOR_HZ) / toggle.POINTS
    assert step <= math.log(toggle.RESOLUTION)
    assert toggle.STEPS == 11
    assert frequency(0) == pytest.approx(1e6)
    assert frequency(toggle.POINTS) == pytest.approx(10e9)


@pytest.mark.parametrize("true_rate", [1.0e6, 1.5e6, 123.4e6, 649.4e6, 2.2e9, 9.9e9])
def test_bisection_converges_to_the_resolution(true_rate):
    index, steps = bisect(lambda index: frequency(index) <= true_rate * (1 + 1e-12))
    assert len(steps) == toggle.STEPS
    assert frequency(index) <= true_rate * (1 + 1e-9)
    assert frequency(index) * toggle.RESOLUTION > true_rate


def test_bisection_with_no_pass_at_the_floor():
    index, steps = bisect(lambda index: False)
    assert index is None
    assert steps == [(0, False)]


def test_bisection_that_passes_at_the_ceiling_fails():
    with pytest.raises(SimulationError, match="passes at the ceiling"):
        bisect(lambda index: True)


def test_bisection_takes_no_step_after_its_end():
    search = Bisection()
    search.record(False)
    with pytest.raises(SimulationError, match="after the end"):
        search.record(True)


# PASS RULE

@pytest.mark.parametrize("figures, expected", [
    ((0.9, 0.0, 0.5, 0.5), (True, "none")),
    ((0.899999, 0.0, 0.5, 0.5), (False, "swing")),
    ((1.0, 0.1, 0.5, 0.5), (True, "none")),
    ((1.0, 0.100001, 0.5, 0.5), (False, "swing")),
    ((1.0, 0.0, 0.4, 0.5), (True, "none")),
    ((1.0, 0.0, 0.399999, 0.5), (False, "duty")),
    ((1.0, 0.0, 0.5, 0.6), (True, "none")),
    ((1.0, 0.0, 0.5, 0.600001), (False, "duty")),
    ((0.5, 0.0, 0.5, 0.7), (False, "swing+duty")),
])
def test_pass_rule_at_each_limit(figures, expected):
    assert judge(*figures) == expected


# LOG

def test_a_real_search_is_read_back():
    search = read_search(GOOD_LOG, "us_lsup_x1")
    assert [step.index for step in search.steps] == [0, 512, 256, 384, 320, 288, 304, 296, 300, 298, 297]
    assert search.index == 296
    assert search.rate == pytest.approx(205.353e6, rel=1e-5)
    assert search.limit == "duty"
    assert not search.miss


def test_no_pass_at_the_floor_is_a_listed_miss():
    search = read_search(CASES / "floor_miss.out", "us_lsup_x1")
    assert search.miss and search.rate == 0 and search.limit == "swing"

    outcome = outcome_of({cell.name: read_search(GOOD_LOG, cell.name) for cell in toggle.CELLS})
    outcome.searches["us_lsup_x1"] = search
    lines = toggle.report(outcome)
    assert "us_lsup_x1_mhz = 0" in lines
    assert "us_lsup_x1_over_kit = 0" in lines
    assert any(line.startswith("toggle: miss: us_lsup_x1 at tt has no pass at 1 MHz") for line in lines)


def test_a_pass_at_the_ceiling_fails_the_search():
    with pytest.raises(SimulationError, match=r"ceiling_pass.out:2: us_lsup_x1: the cell passes at the ceiling"):
        read_search(CASES / "ceiling_pass.out", "us_lsup_x1")


def test_missing_log_fails():
    with pytest.raises(SimulationError, match=r"nowhere.log: no ngspice log"):
        read_search(CASES / "nowhere.log", "us_lsup_x1")


def test_garbled_step_fails_with_its_line(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(step_line(text, 2), step_line(text, 2).replace("failed none", "failed nothing")))
    number = path.read_bytes().decode().split("\n").index(step_line(path.read_bytes().decode(), 2)) + 1
    with pytest.raises(SimulationError, match=rf"us_lsup_x1_tt.out:{number}: garbled step"):
        read_search(path, "us_lsup_x1")


def test_a_number_that_is_no_number_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("duty_low 0.585834", "duty_low 0.58x834"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: garbled step"):
        read_search(path, "us_lsup_x1")


def test_a_pass_printed_with_its_duty_outside_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("duty_high 0.599482 pass 1", "duty_high 0.600482 pass 1"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: the step says pass 1 failed none, "
                                              r"but its figures give pass 0 failed duty"):
        read_search(path, "us_lsup_x1")


def test_a_step_out_of_order_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("step 4 index 320", "step 4 index 352"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: step 4 tries index 352, but the search is due at index 320"):
        read_search(path, "us_lsup_x1")


def test_a_skipped_step_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace(step_line(text, 5) + "\n", ""))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: step 6 where step 5 was due"):
        read_search(path, "us_lsup_x1")


def test_a_wrong_frequency_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("frequency 1.77828E+08", "frequency 1.77838E+08"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: index 288 is 1.77828e\+08 Hz"):
        read_search(path, "us_lsup_x1")


def test_a_search_without_its_end_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("toggle end steps 11\n", ""))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out: the search of us_lsup_x1 did not finish"):
        read_search(path, "us_lsup_x1")


def test_a_search_that_stops_early_fails(tmp_path):
    def cut(text):
        for number in range(6, 11):
            text = text.replace(step_line(text, number) + "\n", "")
        return text.replace("toggle end steps 11", "toggle end steps 6")
    path = edited(tmp_path, cut)
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: the search of us_lsup_x1 ended at step 6, before it was decided"):
        read_search(path, "us_lsup_x1")


def test_a_wrong_step_count_at_the_end_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("toggle end steps 11", "toggle end steps 12"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: the search ends after 12 steps, but 11 were printed"):
        read_search(path, "us_lsup_x1")


def test_an_error_line_fails(tmp_path):
    path = edited(tmp_path, lambda text: text.replace("toggle end steps 11", "Error: no such vector passed\ntoggle end steps 11"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: Error: no such vector passed"):
        read_search(path, "us_lsup_x1")


def test_a_missing_vector_warning_fails(tmp_path):
    warning = "Reference value :  1.2e-06\rWarning from checkvalid: vector passed is not available or has zero length."
    path = edited(tmp_path, lambda text: text.replace("toggle end steps 11", warning + "\ntoggle end steps 11"))
    with pytest.raises(SimulationError, match=r"us_lsup_x1_tt.out:\d+: Warning from checkvalid"):
        read_search(path, "us_lsup_x1")


# KIT RATES

def outcome_of(searches):
    outcome = Outcome("tt", searches, {name: "extracted" for name in searches}, 60.0)
    return outcome


def test_ratio_of_each_cell_to_its_kit_cell():
    searches = {cell.name: read_search(GOOD_LOG, cell.name) for cell in toggle.CELLS}
    found = toggle.ratios(outcome_of(searches))
    assert found == {"us_lsup_x1": 1.0, "us_lsupen_x1": 1.0, "us_lsdn_x1": 1.0, "us_isolo_x1": 1.0}
    lines = toggle.report(outcome_of(searches))
    assert "us_lsup_x1_over_kit = 1" in lines
    assert "sg13g2_LevelUp_mhz = 205.353" in lines
    assert lines[-1] == "toggle: 77 runs in 7 searches, 1 core-minutes of ngspice"


def test_a_zero_kit_rate_fails():
    searches = {cell.name: read_search(GOOD_LOG, cell.name) for cell in toggle.CELLS}
    searches["sg13g2_LevelDown"] = read_search(CASES / "floor_miss.out", "sg13g2_LevelDown")
    with pytest.raises(SimulationError, match="sg13g2_LevelDown, the reference of us_lsdn_x1, has no pass at 1 MHz"):
        toggle.report(outcome_of(searches))


def test_a_missing_kit_rate_fails():
    searches = {cell.name: read_search(GOOD_LOG, cell.name) for cell in toggle.CELLS if cell.name != "sg13g2_and2_1"}
    with pytest.raises(SimulationError, match="no rate of sg13g2_and2_1, the reference of us_isolo_x1"):
        toggle.report(outcome_of(searches))


def test_the_bench_fails_without_signoff_settings(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert toggle.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# NETLISTS

def test_the_kit_pad_ring_shifters_with_the_protection_changed():
    text = kit_io(kit_root() / toggle.KIT_IO, toggle.IO_CELLS)
    names = re.findall(r"(?m)^\.subckt (\S+)", text)
    assert {"sg13g2_LevelUp", "sg13g2_LevelDown", "sg13g2_SecondaryProtection"} <= set(names)
    assert "dantenna" not in text
    assert "sub!" not in text
    capacitor = re.search(r"(?m)^CDN iovss core (\S+)$", text)
    assert float(capacitor[1]) == pytest.approx(1.995e-15, rel=1e-3)
    assert re.search(r"(?m)^XR pad core iovss rppd ", text)
    assert re.search(r"(?m)^XDP core iovdd dpantenna ", text)


def test_a_protection_without_its_diode_fails():
    with pytest.raises(SimulationError, match=r"io_no_diode.spi:3: sg13g2_SecondaryProtection has 0 dantenna lines"):
        kit_io(CASES / "io_no_diode.spi", ["sg13g2_LevelDown"])


def test_a_kit_netlist_without_the_cell_fails():
    with pytest.raises(SimulationError, match=r"io_no_diode.spi: no .subckt sg13g2_LevelUp"):
        kit_io(CASES / "io_no_diode.spi", ["sg13g2_LevelUp"])


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(SimulationError, match=r"io_open.spi:3: .subckt sg13g2_LevelUp has no .ends"):
        kit_io(CASES / "io_open.spi", ["sg13g2_LevelUp"])


def test_a_port_that_the_bench_does_not_drive_fails():
    cell = next(cell for cell in toggle.CELLS if cell.name == "us_lsup_x1")
    assert toggle.instance(cell, ["A", "Y", "VDD", "VDDH", "VSS"], "here") == "in y vdd vddh 0"
    with pytest.raises(SimulationError, match="here: us_lsup_x1 has a port EN that the bench does not drive"):
        toggle.instance(cell, ["A", "EN", "Y", "VDD", "VDDH", "VSS"], "here")
    with pytest.raises(SimulationError, match="here: us_lsup_x1 has no port vddh"):
        toggle.instance(cell, ["A", "Y", "VDD", "VSS"], "here")


# REAL SEARCH

def test_a_short_search_of_the_down_shifter_schematic(tmp_path, monkeypatch):
    # Eight points from 1 MHz to 10 GHz keep the search to five runs, a few seconds.
    monkeypatch.setattr(toggle, "POINTS", 8)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    models = kit_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerMOShv.lib mos_tt\n"
                      ".option seed=1\n.temp 25\n.param vdd=1.2\n.param vddh=3.3\n")
    netlist = tmp_path / "cells.spice"
    shutil.copyfile(ROOT / "cells/us_lsdn_x1.spice", netlist)
    cell = next(cell for cell in toggle.CELLS if cell.name == "us_lsdn_x1")
    outcome = toggle.measure(header, netlist, tmp_path, "tt", cells=(cell,))
    search = outcome.searches["us_lsdn_x1"]
    assert [step.index for step in search.steps] == [0, 8, 4, 6, 5]
    assert search.index == 5
    assert 316e6 < search.rate < 317e6
    assert search.limit == "duty"
    assert outcome.sources == {"us_lsdn_x1": "schematic"}


# REPORT

def test_lowest_rate_over_the_corners_in_both_orders():
    assert toggle_report.lowest({"tt": 205.0, "ss": 129.0}) == ("ss", 129.0)
    assert toggle_report.lowest({"ss": 129.0, "tt": 205.0}) == ("ss", 129.0)
    assert toggle_report.lowest({"tt": 129.0, "ss": 205.0}) == ("tt", 129.0)
    assert toggle_report.lowest({"ss": 205.0, "tt": 129.0}) == ("tt", 129.0)
    with pytest.raises(SimulationError):
        toggle_report.lowest({})


def test_report_of_a_run():
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    assert corners == ["tt", "ss"]
    assert [spec.name for spec in specs] == ["lsup_toggle", "lsdn_toggle", "isolo_toggle", "lsup_toggle_stretch"]
    before = toggle_report.read_saved(BEFORE, corners)
    text = toggle_report.document(toggle_report.collect(RUN, corners, specs), corners, specs, before)
    assert text.startswith("# Toggle rate\n\nThis file is written by `usableshift/benches/toggle_report.py`")
    assert "| us_lsup_x1 | ss | 130 | duty | sg13g2_LevelUp | 270 | duty | 0.481 | at least 1 |" in text
    assert "| us_lsup_x1 | 130 | ss |" in text
    assert "| us_lsdn_x1 | 0 | ss |" in text
    assert "| lsup_toggle | us_lsup_x1 | at least 1 | tt, ss | 0.333 | tt |" in text
    assert "| lsdn_toggle | us_lsdn_x1 | at least 1 | ss | 0.000 | ss |" in text
    assert "| lsup_toggle_stretch (stretch, gates nothing) | us_lsup_x1 | at least 2 | tt, ss | 0.333 | tt |" in text
    assert "isolo_toggle |" not in text.split("## Misses")[1]
    assert "No pass at the 1 MHz floor: us_lsdn_x1 at ss." in text
    assert "| all | 122 | 1.30 |" in text
    assert "come from a made-up run for the report's tests, saved in" in text
    assert "| us_lsup_x1 | tt | 150 | 0.250 | 200 | 0.333 | at least 1 |" in text
    assert "| us_lsup_x1 | ss | 90 | 0.333 | 130 | 0.481 | at least 1 |" in text
    assert "| us_lsdn_x1 | ss | 0 | 0.000 | 0 | 0.000 | at least 1 |" in text


def test_report_fails_without_saved_rates():
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    with pytest.raises(SimulationError, match=r"no saved rates from before the redraw"):
        toggle_report.document(toggle_report.collect(RUN, corners, specs), corners, specs)


def test_saved_rates_read_back(tmp_path):
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    results = toggle_report.collect(RUN, corners, specs)
    saved = tmp_path / "saved.csv"
    saved.write_text(toggle_report.saved_text(results, corners, "run X"))
    again, run = toggle_report.read_saved(saved, corners)
    assert run == "run X"
    assert {corner: {cell: row.mhz for cell, row in rows.items()} for corner, rows in again.items()} == \
        {corner: {cell: row.mhz for cell, row in rows.items()} for corner, rows in results.items()}
    assert "tt,us_lsup_x1,sg13g2_LevelUp,200,600,0.333333,duty,extracted,11,0.7" in saved.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(toggle_report.SAVED_MARK, "# rates "), r"rates_before.csv:1: the first line does not name the run"),
    (lambda text: text.replace("a made-up run for the report's tests", " "), r"rates_before.csv:1: the run is not named"),
    (lambda text: text.replace("kit_mhz,", "kit,"), r"rates_before.csv:2: the columns are not"),
    (lambda text: text.replace("ss,us_lsup_x1,sg13g2_LevelUp,90,", "ss,us_lsup_x1,sg13g2_LevelUp,9O,"), r"rates_before.csv:9: garbled row"),
    (lambda text: text.replace("ss,us_lsup_x1,", "ff,us_lsup_x1,"), r"rates_before.csv:9: a row of corner ff, which"),
    (lambda text: text.replace(",schematic of sg13g2_io.spi,11,0.6", ",11,0.6"), r"rates_before.csv:12: 9 fields, expected 10"),
    (lambda text: text.replace("tt,us_lsdn_x1,", "tt,us_lsup_x1,"), r"rates_before.csv:4: second row of us_lsup_x1 at tt"),
    (lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("ss,")), r"rates_before.csv: no rows of ss"),
])
def test_garbled_saved_rates_fail(tmp_path, change, message):
    saved = edited(tmp_path, change, BEFORE)
    with pytest.raises(SimulationError, match=message):
        toggle_report.read_saved(saved, ["tt", "ss"])


def test_saved_rates_without_a_cell_fail(tmp_path):
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    saved = edited(tmp_path, lambda text: text.replace("ss,us_isolo_x1,", "ss,us_isolo_x2,"), BEFORE)
    with pytest.raises(SimulationError, match=r"have no row of us_isolo_x1 at ss"):
        toggle_report.document(toggle_report.collect(RUN, corners, specs), corners, specs,
                               toggle_report.read_saved(saved, corners))


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def test_report_fails_where_signoff_judged_another_ratio(tmp_path):
    run = copied_run(tmp_path)
    values = run / "spec/values.csv"
    values.write_text(values.read_text().replace("lsup_toggle,ss,0.481481", "lsup_toggle,ss,0.491481"))
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    with pytest.raises(SimulationError, match=r"values.csv: lsup_toggle at ss is 0.491481, but the bench's rates give 0.481481"):
        toggle_report.collect(run, corners, specs)


def test_report_fails_without_a_corner(tmp_path):
    run = copied_run(tmp_path)
    shutil.rmtree(run / "spec/toggle/ss")
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    with pytest.raises(SimulationError, match=r"ss/toggle.csv: no results of the toggle bench at ss"):
        toggle_report.collect(run, corners, specs)


def test_report_fails_on_a_garbled_row(tmp_path):
    run = copied_run(tmp_path)
    results = run / "spec/toggle/tt/toggle.csv"
    results.write_text(results.read_text().replace("tt,us_lsdn_x1,sg13g2_LevelDown,400,", "tt,us_lsdn_x1,sg13g2_LevelDown,4O0,"))
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    with pytest.raises(SimulationError, match=r"tt/toggle.csv:3: garbled row"):
        toggle_report.collect(run, corners, specs)


def test_report_fails_on_a_zero_kit_rate(tmp_path):
    run = copied_run(tmp_path)
    results = run / "spec/toggle/tt/toggle.csv"
    results.write_text(results.read_text().replace("tt,sg13g2_and2_1,,4800,", "tt,sg13g2_and2_1,,0,"))
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    with pytest.raises(SimulationError, match=r"us_isolo_x1 at tt: the kit cell sg13g2_and2_1 has no rate"):
        toggle_report.collect(run, corners, specs)


def test_report_fails_without_values(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec/values.csv").unlink()
    corners, specs = toggle_report.corners_and_specs(LIMITS)
    with pytest.raises(SimulationError, match=r"values.csv: no values from signoff"):
        toggle_report.collect(run, corners, specs)
