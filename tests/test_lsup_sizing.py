import argparse
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "lsup_sizing"

_spec = importlib.util.spec_from_file_location("lsup_sizing_sweep", ROOT / "studies" / "lsup_sizing" / "sweep.py")
sweep = importlib.util.module_from_spec(_spec)
sys.modules[_spec.name] = sweep
_spec.loader.exec_module(sweep)


COLD = sweep.Point("ss_skew", "mos_ss", "mos_ss", 1.08, 3.6, -40)
HOT = sweep.Point("ss_skew", "mos_ss", "mos_ss", 1.08, 3.6, 125)
COUNTS = {"pulldown": 2, "load": 1}
LSDN_THICK = (sweep.Device(0.72, 0.45, 2), sweep.Device(1.3, 0.45, 2))
LSDN_THIN = (sweep.Device(0.74, 0.13), sweep.Device(1.12, 0.13))


def read(name):
    return (CASES / name).read_text()


# TEMPLATES
def test_render_fills_every_marker():
    text = sweep.render(CASES / "template_left.sp.in", {"VOLTAGE": 1.2, "RESISTANCE": "1k"})
    assert "V1 a 0 1.2" in text and "@" not in text


def test_render_fails_on_unfilled_marker():
    with pytest.raises(sweep.SweepError, match="line 3: @RESISTANCE@"):
        sweep.render(CASES / "template_left.sp.in", {"VOLTAGE": 1.2})


def test_render_fails_on_unknown_key():
    with pytest.raises(sweep.SweepError, match="no @CURRENT@"):
        sweep.render(CASES / "template_left.sp.in", {"VOLTAGE": 1.2, "RESISTANCE": "1k", "CURRENT": 1})


# DC OUTPUT
def test_parse_dc_reads_every_value():
    currents = sweep.parse_dc(read("dc_good.out"), "dc_good.out", COUNTS, [-40, 25])
    assert currents[("pulldown", 1, 25)] == 54.0
    assert currents[("load", 0, -40)] == 68.5901
    assert len(currents) == 6


@pytest.mark.parametrize("name, message", [
    ("dc_missing.out", "no value for load 0 at 25 C"),
    ("dc_garbled.out", "line 7: garbled"),
    ("dc_not_number.out", "line 7: '5x4.0' is not a number"),
    ("dc_negative.out", "line 5: current -68.5901 uA is not positive"),
])
def test_parse_dc_fails_on_bad_output(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.parse_dc(read(name), name, COUNTS, [-40, 25])


def test_parse_dc_fails_on_second_value():
    text = read("dc_good.out") + "load 0 25 59.1\n"
    with pytest.raises(sweep.SweepError, match="second value for load 0 at 25 C"):
        sweep.parse_dc(text, "twice", COUNTS, [-40, 25])


def test_parse_dc_fails_on_unexpected_temperature():
    with pytest.raises(sweep.SweepError, match="unexpected"):
        sweep.parse_dc(read("dc_good.out"), "dc_good.out", COUNTS, [-40])


# TRANSIENT OUTPUT
def test_parse_tran_reads_every_result():
    results = sweep.parse_tran(read("tran_good.out"), "tran_good.out")
    assert results["fall_delay"] == pytest.approx(1.412e-9)
    assert sweep.level_failures(results, 3.3) == []


@pytest.mark.parametrize("name, message", [
    ("tran_failed_measure.out", "garbled"),
    ("tran_missing.out", "no value for high3"),
])
def test_parse_tran_fails_on_bad_output(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.parse_tran(read(name), name)


def levels(high, low):
    results = sweep.parse_tran(read("tran_good.out"), "tran_good.out")
    results["high2"] = high
    results["low3"] = low
    return results


def test_levels_just_inside_pass():
    assert sweep.level_failures(levels(0.9 * 3.3 + 1e-6, 0.1 * 3.3 - 1e-6), 3.3) == []


def test_high_just_below_ninety_percent_fails():
    assert sweep.level_failures(levels(0.9 * 3.3 - 1e-6, 0.0), 3.3) == ["high2 2.970 V"]


def test_low_just_above_ten_percent_fails():
    assert sweep.level_failures(levels(3.3, 0.1 * 3.3 + 1e-6), 3.3) == ["low3 0.330 V"]


def test_delay_beyond_half_period_fails():
    results = levels(3.3, 0.0)
    results["fall_delay"] = sweep.HALF_PERIOD + 1e-12
    assert len(sweep.level_failures(results, 3.3)) == 1


# MARGIN
def test_worst_takes_least_margin_in_either_order():
    assert sweep.worst({COLD: 2.1, HOT: 2.5}) == (COLD, 2.1)
    assert sweep.worst({HOT: 2.5, COLD: 2.1}) == (COLD, 2.1)
    assert sweep.worst({COLD: 2.5, HOT: 2.1}) == (HOT, 2.1)


def test_worst_fails_on_no_points():
    with pytest.raises(sweep.SweepError):
        sweep.worst({})


def one_load_table(cold_pulls, hot_pulls):
    return {COLD: (cold_pulls, [10.0]), HOT: (hot_pulls, [10.0])}


def test_margin_just_below_target_at_one_point_is_rejected():
    pulldowns = [sweep.Pulldown(1.0, 1)]
    loads = [sweep.Load(0.3, 1.0)]
    target = sweep.MARGIN_TARGET
    table = one_load_table([10.0 * target + 1e-6], [10.0 * target - 1e-6])
    assert sweep.ranked_cores(table, pulldowns, loads, target) == []


def test_margin_just_above_target_everywhere_is_kept():
    pulldowns = [sweep.Pulldown(1.0, 1)]
    loads = [sweep.Load(0.3, 1.0)]
    target = sweep.MARGIN_TARGET
    table = one_load_table([10.0 * target + 1e-6], [10.0 * target + 1e-6])
    assert sweep.ranked_cores(table, pulldowns, loads, target) == [(0, 0)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_core_ranks_first_in_either_order(order):
    sizes = [sweep.Pulldown(1.5, 1), sweep.Pulldown(1.2, 2)]
    pulldowns = [sizes[i] for i in order]
    currents = {sweep.Pulldown(1.5, 1): 25.0, sweep.Pulldown(1.2, 2): 40.0}
    pulls = [currents[p] for p in pulldowns]
    ranked = sweep.ranked_cores(one_load_table(pulls, pulls), pulldowns, [sweep.Load(0.3, 1.0)], 2.2)
    assert [pulldowns[i] for i, _ in ranked] == [sweep.Pulldown(1.5, 1), sweep.Pulldown(1.2, 2)]


def test_total_width_counts_fingers():
    assert sweep.Pulldown(1.2, 2).width == 2.4
    assert sweep.core_area(sweep.Pulldown(1.2, 2), sweep.Load(0.3, 1.0)) == pytest.approx(2 * (2.4 * 0.45 + 0.3))


# FALL DELAY RULE
def tt_result(fall_delay):
    results = sweep.parse_tran(read("tran_good.out"), "tran_good.out")
    results["fall_delay"] = fall_delay
    return results


def test_fall_delay_at_limit_is_fast_enough():
    assert sweep.fast_enough(tt_result(sweep.FALL_DELAY_LIMIT))


def test_fall_delay_just_past_limit_is_too_slow():
    assert not sweep.fast_enough(tt_result(sweep.FALL_DELAY_LIMIT + 1e-12))


def test_fast_core_that_does_not_switch_at_tt_is_dropped():
    results = tt_result(sweep.FALL_DELAY_LIMIT / 2)
    results["high2"] = 0.5
    assert not sweep.fast_enough(results)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_fast_cores_keep_rank_and_drop_slow_in_either_order(order):
    pairs = [(0, 0), (1, 0)]
    ranked = [pairs[i] for i in order]
    results = {(0, 0): tt_result(sweep.FALL_DELAY_LIMIT + 1e-12), (1, 0): tt_result(sweep.FALL_DELAY_LIMIT - 1e-12)}
    assert sweep.fast_cores(ranked, results) == [(1, 0)]
    results[(0, 0)] = tt_result(sweep.FALL_DELAY_LIMIT - 2e-12)
    assert sweep.fast_cores(ranked, results) == ranked


def fake_transients(fall_delays, failing_at=()):
    def run(pairs, pulldowns, loads, inverters, points):
        found = {}
        for pair in pairs:
            found[pair] = {}
            for point in points:
                results = tt_result(fall_delays[pair])
                if point == sweep.SS and pair in failing_at:
                    results["low3"] = 3.0
                found[pair][point] = results
        return found
    return run


SELECTION_PULLDOWNS = [sweep.Pulldown(1.5, 1), sweep.Pulldown(1.8, 2), sweep.Pulldown(1.5, 4)]
SELECTION_TABLE = one_load_table([30.0, 40.0, 60.0], [30.0, 40.0, 60.0])
SLOW = sweep.FALL_DELAY_LIMIT + 1e-12
FAST = sweep.FALL_DELAY_LIMIT - 1e-12


@pytest.mark.parametrize("fall_delays, chosen", [
    ({(0, 0): SLOW, (1, 0): FAST, (2, 0): FAST}, (1, 0)),
    ({(0, 0): FAST, (1, 0): SLOW, (2, 0): FAST}, (0, 0)),
])
def test_rule_takes_least_area_that_is_fast_enough(monkeypatch, fall_delays, chosen):
    monkeypatch.setattr(sweep, "candidate_transients", fake_transients(fall_delays))
    selection = sweep.choose_core(SELECTION_TABLE, SELECTION_PULLDOWNS, [sweep.Load(0.3, 1.0)], None)
    assert selection.pair == chosen
    assert selection.rejected == []


def test_rule_skips_fast_core_that_fails_elsewhere(monkeypatch):
    fall_delays = {(0, 0): FAST, (1, 0): FAST, (2, 0): FAST}
    monkeypatch.setattr(sweep, "candidate_transients", fake_transients(fall_delays, failing_at=[(0, 0)]))
    selection = sweep.choose_core(SELECTION_TABLE, SELECTION_PULLDOWNS, [sweep.Load(0.3, 1.0)], None)
    assert selection.pair == (1, 0)
    assert [pair for pair, _ in selection.rejected] == [(0, 0)]


def test_rule_fails_when_every_core_is_slow(monkeypatch):
    fall_delays = {(0, 0): SLOW, (1, 0): SLOW, (2, 0): SLOW}
    monkeypatch.setattr(sweep, "candidate_transients", fake_transients(fall_delays))
    with pytest.raises(sweep.SweepError, match="falls in at most 700 ps"):
        sweep.choose_core(SELECTION_TABLE, SELECTION_PULLDOWNS, [sweep.Load(0.3, 1.0)], None)


# CORE OPTION
def test_core_option_reads_total_width_and_fingers():
    assert sweep.core_option("3.6,2,0.3,0.8") == (sweep.Pulldown(1.8, 2), sweep.Load(0.3, 0.8))


@pytest.mark.parametrize("text", ["3.6,2,0.3", "3.6,two,0.3,0.8", "3.6,2,0.3,0.8x", "3.6,0,0.3,0.8", "0,2,0.3,0.8"])
def test_core_option_fails_on_bad_text(text):
    with pytest.raises(argparse.ArgumentTypeError):
        sweep.core_option(text)


def test_main_refuses_garbled_core(capsys):
    with pytest.raises(SystemExit) as stop:
        sweep.main(["--core", "3.6,2,0.3"])
    assert stop.value.code == 2
    assert "pulldown_w,fingers,load_w,load_l" in capsys.readouterr().err


# DRAWN NETLISTS
def test_drawn_lsup_reads_core_and_both_stages():
    core = sweep.drawn_lsup(CASES / "lsup_good.spice")
    assert core.pulldown == sweep.Pulldown(1.8, 3)
    assert core.load == sweep.Load(0.3, 0.45)
    assert core.input_inverter == (sweep.Device(0.825, 0.13), sweep.Device(1.26, 0.13))
    assert core.first_inverter == (sweep.Device(0.7, 0.45), sweep.Device(0.3, 0.4))
    assert core.output_inverter == (sweep.Device(0.74, 0.45, 2), sweep.Device(1.44, 0.4))


def test_committed_lsup_passes_the_redrawn_cell():
    core = sweep.committed_lsup(CASES / "lsup_good.spice")
    assert (core.pulldown, core.load) == sweep.BALANCE_CORE


def test_committed_width_with_trailing_zero_passes():
    drawn = sweep.drawn_lsup(CASES / "lsup_good.spice")
    sweep.check_committed(CASES / "lsup_trailing_zero.spice", sweep.lsup_netlist(drawn))


def test_committed_width_just_past_expected_fails():
    drawn = sweep.drawn_lsup(CASES / "lsup_good.spice")
    with pytest.raises(sweep.SweepError, match="line 13: 'XMN4 .*w=0.701u', expected 'XMN4 .*w=0.7u'"):
        sweep.check_committed(CASES / "lsup_first_wider.spice", sweep.lsup_netlist(drawn))


def test_candidate_netlist_takes_y_from_x():
    drawn = sweep.drawn_lsup(CASES / "lsup_good.spice")
    candidate = sweep.Core(drawn.pulldown, drawn.load, drawn.input_inverter, drawn.output_inverter)
    _, devices, _ = sweep.parse_netlist(sweep.lsup_netlist(candidate), "candidate")
    assert devices["XMN4"][0] == ("Y", "x", "VSS", "VSS")
    assert devices["XMP4"][0] == ("Y", "x", "VDDH", "VDDH")
    assert "XMN5" not in devices and "XMP5" not in devices


@pytest.mark.parametrize("name, message", [
    ("lsup_unequal.spice", "line 8: XMN2 differs from XMN1"),
    ("lsup_no_load.spice", "line 17: no device XMP2 before .ends"),
    ("lsup_no_unit.spice", "line 10: XMP1 w=0.3 is not in um"),
    ("lsup_long_pulldown.spice", "line 7: XMN1 l=0.5u, the sweep holds only 0.45 um"),
    ("lsup_wrong_model.spice", "line 4: XMN3 is sg13_hv_nmos, expected sg13_lv_nmos"),
    ("lsup_garbled_fingers.spice", "line 13: XMN4 ng=two is not a finger count"),
    ("lsup_output_on_x.spice", "line 15: no device XMN5 before .ends"),
    ("lsup_no_first_inverter.spice", "line 15: no device XMN4 before .ends"),
    ("lsup_garbled_stage.spice", "line 16: garbled device 'XMN5 Y yb VSS VSS'"),
    ("lsup_first_from_x.spice", "line 13: 'XMN4 yb x VSS VSS .*', expected 'XMN4 yb xb VSS VSS "),
    ("lsup_output_from_xb.spice", "line 17: 'XMP5 Y xb VDDH VDDH .*', expected 'XMP5 Y yb VDDH VDDH "),
    ("lsup_second_output.spice", "line 17: second XMN5, the first is on line 16"),
    ("lsup_extra_device.spice", "line 18: XMN6 is not expected in this cell"),
    ("lsup_swapped_pins.spice", r"line 2: '\.subckt us_lsup_x1 A Y VDDH VDD VSS', expected"),
    ("lsup_no_ends.spice", "no .ends line"),
    ("lsup_absent.spice", "missing"),
])
def test_committed_lsup_fails_on_bad_netlist(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.committed_lsup(CASES / name)


def test_drawn_lsdn_reads_both_inverters():
    assert sweep.drawn_lsdn(CASES / "lsdn_good.spice") == (LSDN_THICK, LSDN_THIN)


def test_committed_netlist_matching_sizes_passes():
    sweep.check_committed(CASES / "lsdn_good.spice", sweep.lsdn_netlist(LSDN_THICK, LSDN_THIN))


@pytest.mark.parametrize("name, message", [
    ("lsdn_wider.spice", "line 5: 'XMP1 ab A VDD VDD sg13_hv_pmos l=0.45u ng=2 w=1.4u', expected .*w=1.3u'"),
    ("lsdn_bulk.spice", "line 5: 'XMP1 ab A VDD VSS .*', expected 'XMP1 ab A VDD VDD "),
    ("lsdn_garbled.spice", "line 7: garbled parameter 'l='"),
    ("lsdn_absent.spice", "missing"),
])
def test_committed_netlist_mismatch_fails(name, message):
    with pytest.raises(sweep.SweepError, match=message):
        sweep.check_committed(CASES / name, sweep.lsdn_netlist(LSDN_THICK, LSDN_THIN))


# REPORT PHRASES
def test_input_inverter_of_buf_1_sizes():
    assert "has the sizes of" in sweep.input_phrase(sweep.BUF_1_INPUT)


def test_input_inverter_scaled_from_buf_1():
    wider = (sweep.Device(0.825, 0.13), sweep.Device(1.26, 0.13))
    assert "1.5 times as wide as" in sweep.input_phrase(wider)


@pytest.mark.parametrize("inverter", [
    (sweep.Device(0.825, 0.13), sweep.Device(0.84, 0.13)),
    (sweep.Device(0.825, 0.13), sweep.Device(1.26, 0.13, 2)),
])
def test_input_inverter_not_scaled_from_buf_1(inverter):
    assert "not a scaled copy" in sweep.input_phrase(inverter)


def delays(rise, fall):
    results = sweep.parse_tran(read("tran_good.out"), "tran_good.out")
    results["rise_delay"] = rise
    results["fall_delay"] = fall
    return results


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_widest_skew_takes_largest_difference_in_either_order(order):
    points = [COLD, HOT]
    found = [delays(400e-12, 352e-12), delays(400e-12, 451e-12)]
    tran = {points[i]: found[i] for i in order}
    point, skew = sweep.widest_skew(tran)
    assert point == HOT and skew == pytest.approx(-51e-12)
    found = [delays(400e-12, 348e-12), delays(400e-12, 451e-12)]
    tran = {points[i]: found[i] for i in order}
    point, skew = sweep.widest_skew(tran)
    assert point == COLD and skew == pytest.approx(52e-12)


def test_widest_skew_fails_on_no_points():
    with pytest.raises(sweep.SweepError):
        sweep.widest_skew({})


# DRAIN SWEEP DATA
def test_wrdata_row_at_mid_rail():
    rows = sweep.parse_wrdata(CASES / "cross_good.dat", 5)
    assert sweep.row_at(rows, 1.8, "cross_good.dat")[4] == pytest.approx(22.79)


def test_wrdata_short_row_fails():
    with pytest.raises(sweep.SweepError, match="line 3: expected 5 columns"):
        sweep.parse_wrdata(CASES / "cross_short_row.dat", 5)


def test_wrdata_missing_point_fails():
    rows = sweep.parse_wrdata(CASES / "cross_good.dat", 5)
    with pytest.raises(sweep.SweepError, match="no sweep point at 1.5 V"):
        sweep.row_at(rows, 1.5, "cross_good.dat")


def test_wrdata_missing_file_fails():
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.parse_wrdata(CASES / "cross_absent.dat", 5)


# RUN SET-UP
def test_missing_pdk_root_fails_without_report(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(sweep, "REPORT", tmp_path / "report.md")
    assert sweep.main([]) == 1
    assert not (tmp_path / "report.md").exists()


def test_missing_spiceinit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sweep.SweepError, match=".spiceinit: missing"):
        sweep.prepare_run()


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    spiceinit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PATH", "")
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        sweep.prepare_run()
