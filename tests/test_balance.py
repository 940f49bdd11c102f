import importlib.util
import math
import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from usableshift import ngspice
from usableshift.benches import toggle_report

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "balance"

_spec = importlib.util.spec_from_file_location("lsup_balance", ROOT / "studies" / "lsup_sizing" / "balance.py")
balance = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = balance
_spec.loader.exec_module(balance)

PERIOD = 10e-9
VDD, VDDH = 1.2, 3.3


def trapezoid(edges, high, ramp, stop):
    """Time and volts of a wave that starts low and ramps between levels at the given (start, rising) edges."""
    time, volts, level = [0.0], [0.0], 0.0
    for start, rising in edges:
        time += [start, start + ramp]
        volts += [level, high if rising else 0.0]
        level = high if rising else 0.0
    time.append(stop)
    volts.append(level)
    return np.array(time), np.array(volts)


def wave(rise_delay, fall_delay, periods=3, drift=0.0):
    """A with 20 ps ramps, Y with 200 ps ramps, so Y's half-rail point lies 100 ps after its ramp starts."""
    a_edges = [(period * PERIOD + PERIOD / 2 + half * PERIOD / 2, half == 0)
               for period in range(periods) for half in (0, 1)]
    a_time, a_volts = trapezoid(a_edges, VDD, 20e-12, periods * PERIOD + PERIOD / 2)
    y_edges = [(start + 10e-12 + (rise_delay if rising else fall_delay) + index * drift - 100e-12, rising)
               for index, (start, rising) in enumerate(a_edges)]
    y_time, y_volts = trapezoid(y_edges, VDDH, 200e-12, periods * PERIOD + PERIOD / 2)
    time = np.union1d(a_time, y_time)
    return {"time": time, "v(a)": np.interp(time, a_time, a_volts), "v(y)": np.interp(time, y_time, y_volts)}


# EDGES
def test_edges_match_the_hand_crossings():
    found = balance.edges(wave(300e-12, 700e-12), VDD, VDDH, PERIOD, 1, "synthetic")
    assert found.rise == pytest.approx(300e-12, abs=1e-15)
    assert found.fall == pytest.approx(700e-12, abs=1e-15)
    assert found.skew == pytest.approx(-400e-12, abs=1e-15)
    assert found.rise_time == pytest.approx(160e-12, abs=1e-15)
    assert found.switches(VDDH)


def test_edges_skew_sign_follows_the_later_edge():
    found = balance.edges(wave(700e-12, 300e-12), VDD, VDDH, PERIOD, 1, "synthetic")
    assert found.skew == pytest.approx(400e-12, abs=1e-15)


def test_edges_fail_when_periods_disagree():
    with pytest.raises(balance.BalanceError, match="synthetic: the rise of Y differs between periods"):
        balance.edges(wave(300e-12, 700e-12, drift=1e-12), VDD, VDDH, PERIOD, 1, "synthetic")


def test_edges_within_the_agreement_pass():
    balance.edges(wave(300e-12, 700e-12, drift=0.4e-12), VDD, VDDH, PERIOD, 1, "synthetic")


def test_edges_fail_without_an_output_edge():
    flat = wave(300e-12, 700e-12)
    flat["v(y)"] = np.zeros_like(flat["v(y)"])
    with pytest.raises(balance.BalanceError, match="synthetic: no rise of Y"):
        balance.edges(flat, VDD, VDDH, PERIOD, 1, "synthetic")


def test_edges_low_just_under_a_tenth_switches():
    stuck = wave(300e-12, 700e-12)
    stuck["v(y)"] = np.maximum(stuck["v(y)"], 0.32)
    found = balance.edges(stuck, VDD, VDDH, PERIOD, 1, "synthetic")
    assert found.highest_low == pytest.approx(0.32)
    assert found.switches(VDDH)


def test_edges_low_just_over_a_tenth_fails():
    stuck = wave(300e-12, 700e-12)
    stuck["v(y)"] = np.maximum(stuck["v(y)"], 0.34)
    with pytest.raises(balance.BalanceError, match="synthetic: no rise of Y from 10%"):
        balance.edges(stuck, VDD, VDDH, PERIOD, 1, "synthetic")


def test_switches_judges_a_high_under_nine_tenths():
    assert not balance.Edges(300e-12, 300e-12, 1e-10, 1e-10, 2.96, 0.0).switches(VDDH)
    assert balance.Edges(300e-12, 300e-12, 1e-10, 1e-10, 2.98, 0.0).switches(VDDH)


def test_garbled_waves_name_the_file_and_line():
    with pytest.raises(ngspice.SimulationError, match=r"garbled.txt:4: garbled row"):
        ngspice.waves(CASES / "garbled.txt", ["v(a)", "v(y)"], 1e-9)


# RATES
def edges_of(rise, fall, rise_time=100e-12, fall_time=100e-12):
    return balance.Edges(rise, fall, rise_time, fall_time, VDDH, 0.0)


def test_duty_rate_by_hand():
    assert balance.duty_rate(edges_of(300e-12, 400e-12)) == pytest.approx(1e9)
    assert balance.duty_rate(edges_of(400e-12, 300e-12)) == pytest.approx(1e9)
    assert balance.duty_rate(edges_of(300e-12, 300e-12)) == math.inf


def test_estimate_takes_the_lower_rule():
    assert balance.estimated_rate(edges_of(200e-12, 700e-12)) == (pytest.approx(0.2e9), "duty")
    rate, limit = balance.estimated_rate(edges_of(400e-12, 400e-12, fall_time=200e-12))
    assert limit == "swing" and rate == pytest.approx(1 / 1.2e-9)


def test_worst_skew_in_both_orders():
    small, large = edges_of(300e-12, 350e-12), edges_of(500e-12, 300e-12)
    assert balance.worst_skew({"tt": small, "ss": large}) == ("ss", pytest.approx(200e-12))
    assert balance.worst_skew({"ss": large, "tt": small}) == ("ss", pytest.approx(200e-12))
    with pytest.raises(balance.BalanceError, match="no points"):
        balance.worst_skew({})


# PICK
def result(name, margin, rates, skew=0.0):
    design = balance.Design(name, "test", balance.sweep.Load(0.3, 0.45), (balance.DRAWN_OUTPUT,))
    found = balance.Result(design, balance.sweep.Pulldown(1.8, 3), margin, "ss_skew mos_sf -40 C")
    found.edges = {"tt": edges_of(300e-12 + skew, 300e-12)}
    found.searched = {corner: (rate, "duty", 11) for corner, rate in rates.items()}
    return found


POINTS = {"tt": (None, 1.2, 3.3)}
TWICE = {corner: 2 * rate for corner, rate in balance.LEVELUP_MHZ.items()}


def test_least_ratio_in_both_orders():
    one = result("one", 2.3, {"tt": 649, "ss": 137})
    assert balance.least_ratio(one) == (pytest.approx(0.5), "ss")
    other = result("other", 2.3, {"ss": 137, "tt": 649})
    assert balance.least_ratio(other) == (pytest.approx(0.5), "ss")


def test_least_ratio_refuses_an_unknown_corner():
    with pytest.raises(balance.BalanceError, match="garbled: searched at nokit, which is no locked corner"):
        balance.least_ratio(result("garbled", 2.3, {"tt": 649, "nokit": 700}))


def test_pick_skips_a_margin_just_under_the_target():
    under = result("under", 2.199, TWICE)
    at = result("at", 2.2, TWICE, skew=50e-12)
    assert balance.pick({"under": under, "at": at}, POINTS).design.name == "at"
    assert balance.pick({"at": at, "under": under}, POINTS).design.name == "at"


def test_pick_takes_the_least_skew_in_both_orders():
    late = result("late", 2.3, TWICE, skew=-60e-12)
    early = result("early", 2.3, TWICE, skew=40e-12)
    assert balance.pick({"late": late, "early": early}, POINTS).design.name == "early"
    assert balance.pick({"early": early, "late": late}, POINTS).design.name == "early"


def test_pick_skips_a_ratio_just_under_one():
    short = result("short", 2.3, TWICE | {"ss_skew": 0.999 * 279}, skew=10e-12)
    level = result("level", 2.3, TWICE | {"ss_skew": 279}, skew=20e-12)
    slow = result("slow", 2.3, TWICE, skew=30e-12)
    assert balance.pick({"short": short, "slow": slow}, POINTS).design.name == "slow"
    assert balance.pick({"slow": slow, "level": level, "short": short}, POINTS).design.name == "level"


def test_pick_skips_a_design_not_searched_everywhere():
    partial = result("partial", 2.3, {corner: rate for corner, rate in TWICE.items() if corner != "sf_skew"})
    whole = result("whole", 2.3, TWICE, skew=90e-12)
    assert balance.pick({"partial": partial, "whole": whole}, POINTS).design.name == "whole"


def test_stretch_just_past_two():
    assert balance.reaches(result("at", 2.3, TWICE), 2.0)
    assert not balance.reaches(result("under", 2.3, TWICE | {"ff": 2 * 791 - 0.1}), 2.0)


def test_the_stretch_ratio_comes_from_the_locked_row(tmp_path):
    assert balance.locked_stretch() == 3.0
    path = tmp_path / "limits.toml"
    corner = '[[corner]]\nname = "tt"\n'
    binding = '[[spec]]\nname = "lsup_toggle"\nfigure = "toggle.us_lsup_x1_over_kit"\nmin = 1.0\n'
    stretch = '[[spec]]\nname = "lsup_toggle_stretch"\nfigure = "toggle.us_lsup_x1_over_kit"\nmin = 2.5\nstretch = true\n'
    path.write_text(corner + binding + stretch)
    assert balance.locked_stretch(path) == 2.5
    path.write_text(corner + binding)
    with pytest.raises(balance.BalanceError, match="limits.toml: 0 toggle stretch rows of us_lsup_x1, expected one"):
        balance.locked_stretch(path)
    path.write_text(corner + binding + stretch + stretch.replace("_stretch", "_stretch_2"))
    with pytest.raises(balance.BalanceError, match="limits.toml: 2 toggle stretch rows of us_lsup_x1, expected one"):
        balance.locked_stretch(path)
    path.write_text('[[spec]\nname = "lsup_toggle_stretch"\n')
    with pytest.raises(toggle_report.ReportError, match="limits.toml: "):
        balance.locked_stretch(path)
    with pytest.raises(toggle_report.ReportError, match="nothing.toml: cannot read the limits"):
        balance.locked_stretch(tmp_path / "nothing.toml")


def test_pick_fails_with_no_design_left():
    with pytest.raises(balance.BalanceError, match="no design reaches a margin of 2.2"):
        balance.pick({"under": result("under", 2.199, TWICE)}, POINTS)
    with pytest.raises(balance.BalanceError, match="reaches 1 times sg13g2_LevelUp's searched rate"):
        balance.pick({"slow": result("slow", 2.3, TWICE | {"tt": 600})}, POINTS)


def test_switches_refuses_missing_points():
    with pytest.raises(balance.BalanceError, match="short: edges at tt, expected tt, ss"):
        result("short", 2.3, TWICE).switches({"tt": (None, 1.2, 3.3), "ss": (None, 1.08, 3.0)})


def test_search_stops_after_the_batch_that_qualifies(monkeypatch):
    found = {f"d{index}": result(f"d{index}", 2.3, {}, skew=index * 10e-12) for index in range(1, 6)}
    rates = {"d1": TWICE | {"tt": 600}, "d2": TWICE | {"ss": 200}, "d3": TWICE, "d4": TWICE, "d5": TWICE}
    batches = []

    def searches(chosen, points, counts):
        batches.append([one.design.name for one in chosen])
        for one in chosen:
            one.searched = {corner: (rate, "duty", 11) for corner, rate in rates[one.design.name].items()}

    monkeypatch.setattr(balance, "run_searches", searches)
    monkeypatch.setattr(balance, "FINALISTS", 2)
    balance.search_in_order(dict(reversed(found.items())), POINTS, {}, 2.2)
    assert batches == [["d1", "d2"], ["d3", "d4"]]
    assert not found["d5"].searched
    assert balance.pick(found, POINTS).design.name == "d3"


def test_search_takes_in_the_designs_close_to_the_first_that_qualifies(monkeypatch):
    skews = {"d1": 10e-12, "d2": 20e-12, "d3": 29e-12, "d4": 30.1e-12}
    found = {name: result(name, 2.3, {}, skew=skew) for name, skew in skews.items()}
    batches = []

    def searches(chosen, points, counts):
        batches.append([one.design.name for one in chosen])
        for one in chosen:
            one.searched = {corner: (rate, "duty", 11) for corner, rate in TWICE.items()}

    monkeypatch.setattr(balance, "run_searches", searches)
    monkeypatch.setattr(balance, "FINALISTS", 1)
    balance.search_in_order(found, POINTS, {}, 2.2)
    assert batches == [["d1"], ["d2"]]
    monkeypatch.setattr(balance, "FINALISTS", 2)
    batches.clear()
    for one in found.values():
        one.searched = {}
    found["d1"].searched = {"tt": (600, "duty", 11)}
    balance.search_in_order(found, POINTS, {}, 2.2)
    assert batches == [["d2"], ["d3"]]


def test_pick_takes_the_higher_ratio_among_close_skews_in_both_orders():
    least = result("least", 2.3, TWICE, skew=40e-12)
    close = result("close", 2.3, {corner: 3 * rate for corner, rate in balance.LEVELUP_MHZ.items()}, skew=-50e-12)
    assert balance.pick({"least": least, "close": close}, POINTS).design.name == "close"
    assert balance.pick({"close": close, "least": least}, POINTS).design.name == "close"


def test_pick_counts_a_skew_just_past_close_as_worse():
    least = result("least", 2.3, TWICE, skew=40e-12)
    past = result("past", 2.3, {corner: 3 * rate for corner, rate in balance.LEVELUP_MHZ.items()}, skew=50.1e-12)
    assert balance.pick({"least": least, "past": past}, POINTS).design.name == "least"
    assert balance.pick({"past": past, "least": least}, POINTS).design.name == "least"


# NETLISTS
def test_netlist_takes_y_from_xb_through_two_inverters():
    design = balance.Design("two", "xb side", balance.sweep.Load(0.3, 0.45),
                            (balance.Stage(1.0, 0.3, 2, 1), balance.DRAWN_OUTPUT), side="xb")
    text = balance.netlist(design, balance.sweep.Pulldown(1.8, 3))
    assert "XMN11 s1 xb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2" in text
    assert "XMP12 Y s1 VDDH VDDH sg13_hv_pmos w=1.44u l=0.4u ng=1" in text
    assert "XMN1 x A VSS VSS sg13_hv_nmos w=5.4u l=0.45u ng=3" in text


def test_netlist_refuses_an_inverted_output():
    design = balance.Design("odd", "xb side", balance.sweep.Load(0.3, 0.45), (balance.DRAWN_OUTPUT,), side="xb")
    with pytest.raises(balance.BalanceError, match="odd: 1 inverters from xb do not give Y = A"):
        balance.netlist(design, balance.sweep.Pulldown(1.8, 3))


def test_kit_buffer_missing_or_absent():
    with pytest.raises(balance.BalanceError, match="nothere.spice: missing"):
        balance.kit_buffer(CASES / "nothere.spice")
    with pytest.raises(balance.BalanceError, match="no_buffer.spice: no .subckt sg13g2_buf_1"):
        balance.kit_buffer(CASES / "no_buffer.spice")


def test_least_estimate_takes_the_lowest_ratio():
    found = result("one", 2.3, {"tt": 649})
    found.edges = {corner: edges_of(300e-12, 300e-12) for corner in balance.LOCKED}
    found.edges["ss"] = edges_of(300e-12, 665e-12)
    found.edges["ff"] = edges_of(300e-12, 400e-12)
    ratio, corner = balance.least_estimate(found)
    assert corner == "ss" and ratio == pytest.approx(0.1 / 365e-12 / 1e6 / 274)


def test_netlist_of_the_enable_cell():
    design = balance.Design("en", "test", balance.sweep.Load(0.3, 0.45), (balance.Stage(1.0, 0.3, 2, 1),), side="xb",
                            nor=balance.Nor(5.28, 2.88, 0.74, 2, 2))
    text = balance.netlist(design, balance.sweep.Pulldown(1.8, 3))
    assert ".subckt us_lsupen_x1 A EN Y VDD VDDH VSS" in text
    assert "XMN11 yb xb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2" in text
    assert "XMP6 mid enb VDDH VDDH sg13_hv_pmos w=5.28u l=0.4u ng=2" in text
    assert "XMP4 Y yb mid VDDH sg13_hv_pmos w=2.88u l=0.4u ng=2" in text
    assert "XMN6 Y enb VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1" in text
    assert balance.instance(design) == "Xcell a vddh y vdd vddh 0 us_lsupen_x1"


def test_netlist_refuses_a_nor_that_inverts_y():
    design = balance.Design("odd", "test", balance.sweep.Load(0.3, 0.45), (balance.Stage(1.0, 0.3, 2, 1),
                            balance.DRAWN_OUTPUT), side="xb", nor=balance.DRAWN_NOR)
    with pytest.raises(balance.BalanceError, match="odd: 2 inverters and a NOR from xb do not give Y = A"):
        balance.netlist(design, balance.sweep.Pulldown(1.8, 3))


def test_enable_designs_put_the_nor_in_place_of_the_output_inverter():
    base = result("base", 2.3, TWICE)
    base.design = balance.Design("base", "test", balance.sweep.Load(0.3, 0.45),
                                 (balance.Stage(1.0, 0.3, 2, 1), balance.DRAWN_OUTPUT), side="xb")
    found = {design.name: design for design in balance.enable_designs(base)}
    assert found["en_first_drawing"].side == "x" and found["en_first_drawing"].stages == ()
    assert found["en_p2.64_1.44_n1"].stages == (balance.Stage(1.0, 0.3, 2, 1),)
    assert found["en_p2.64_2.88_n1.5"].stages[0].n_width == pytest.approx(1.5)
    assert found["en_p2.64_1.44_n3"].stages[0] == balance.Stage(3.0, 0.3, 2, 1)
    assert len(found) == 1 + 4 * 2
    assert all(design.pulldown == base.pulldown for name, design in found.items() if name != "en_first_drawing")
    for design in found.values():
        design.check()


def test_enable_designs_need_an_output_inverter():
    base = result("bare", 2.3, TWICE)
    base.design = balance.Design("bare", "test", balance.sweep.Load(0.3, 0.45), ())
    with pytest.raises(balance.BalanceError, match="bare: no output inverter"):
        balance.enable_designs(base)


def test_input_stage_scales_in_drawn_fingers():
    assert balance.input_stage(2) == balance.Stage(1.1, 1.68, 2, 2, 0.13, 0.13)
    assert balance.input_stage(1.5) == balance.Stage(0.825, 1.26, 1, 1, 0.13, 0.13)
    with pytest.raises(balance.BalanceError, match="scale 0 is not positive"):
        balance.input_stage(0)


def test_gate_area_counts_the_nor_and_the_enable_inverter():
    plain = balance.Design("plain", "test", balance.sweep.Load(0.3, 0.45), (balance.DRAWN_OUTPUT,))
    enabled = balance.Design("en", "test", balance.sweep.Load(0.3, 0.45), (), nor=balance.DRAWN_NOR)
    pulldown = balance.sweep.Pulldown(1.8, 3)
    nor = (2.64 + 1.44) * 0.4 + 2 * 0.74 * 0.45 + 0.3 * 0.45 + 0.6 * 0.45
    assert balance.gate_area(enabled, pulldown) - balance.gate_area(plain, pulldown) == pytest.approx(
        nor - balance.DRAWN_OUTPUT.area)


# DRAWN CELLS
def drawn_pick():
    found = result("xb_0.45_in1.5_n0.7x1_p0.3", 2.3, TWICE)
    found.design = balance.Design(found.design.name, "test", balance.sweep.Load(0.3, 0.45),
                                  (balance.Stage(0.7, 0.3, 1, 1), balance.DRAWN_OUTPUT), side="xb",
                                  input=balance.input_stage(1.5))
    return found


def test_the_committed_us_lsup_x1_holds_the_pick():
    balance.check_drawn(drawn_pick(), ROOT / "cells" / "us_lsup_x1.spice")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("w=0.7u l=0.45u ng=1", "w=0.75u l=0.45u ng=1"), "are not those of the pick"),
    (lambda text: text.replace("sg13_lv_nmos w=0.825u", "sg13_lv_nmos w=X").replace("sg13_lv_pmos w=1.26u",
                               "sg13_lv_pmos w=0.825u").replace("sg13_lv_nmos w=X", "sg13_lv_nmos w=1.26u"),
     "are not those of the pick"),
    (lambda text: text.replace("w=0.7u l=0.45u ng=1", "w=0.7u l=0.45u ng=2"), "are not those of the pick"),
])
def test_a_schematic_other_than_the_pick_fails(tmp_path, change, message):
    schematic = tmp_path / "us_lsup_x1.spice"
    schematic.write_text(change((ROOT / "cells" / "us_lsup_x1.spice").read_text()))
    with pytest.raises(balance.BalanceError, match=message):
        balance.check_drawn(drawn_pick(), schematic)


def test_a_garbled_schematic_fails_naming_the_line(tmp_path):
    schematic = tmp_path / "us_lsup_x1.spice"
    text = (ROOT / "cells" / "us_lsup_x1.spice").read_text()
    schematic.write_text(text.replace("XMN4 yb xb VSS VSS sg13_hv_nmos w=0.7u", "XMN4 yb xb VSS VSS sg13_hv_nmos w=o.7u"))
    with pytest.raises(balance.sweep.SweepError, match=r"us_lsup_x1.spice: line \d+: 'o.7' is not a number"):
        balance.check_drawn(drawn_pick(), schematic)


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(balance.BalanceError, match="nothere.spice: missing"):
        balance.check_drawn(drawn_pick(), tmp_path / "nothere.spice")


def test_extracted_edges_need_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(balance, "EXTRACTED", tmp_path)
    monkeypatch.setattr(balance, "RUN", tmp_path / "run")
    with pytest.raises(balance.BalanceError, match=r"us_lsup_x1.spice: missing, run `make extract` first"):
        balance.extracted_edges((drawn_pick(),), {}, Counter(), "")
