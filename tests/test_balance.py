import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from usableshift import ngspice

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
def result(name, margin, rates):
    design = balance.Design(name, "test", balance.sweep.Load(0.3, 0.45), (balance.DRAWN_OUTPUT,))
    found = balance.Result(design, balance.sweep.Pulldown(1.8, 3), margin, "ss_skew mos_sf -40 C")
    found.edges = {"tt": edges_of(300e-12, 300e-12)}
    found.searched = {corner: (rate, "duty", 11) for corner, rate in rates.items()}
    return found


POINTS = {"tt": (None, 1.2, 3.3)}


def test_least_ratio_in_both_orders():
    one = result("one", 2.3, {"tt": 649, "ss": 137})
    assert balance.least_ratio(one) == (pytest.approx(0.5), "ss")
    other = result("other", 2.3, {"ss": 137, "tt": 649})
    assert balance.least_ratio(other) == (pytest.approx(0.5), "ss")


def test_pick_skips_a_margin_just_under_the_target():
    under = result("under", 2.199, {"tt": 1300})
    at = result("at", 2.2, {"tt": 700})
    assert balance.pick({"under": under, "at": at}, POINTS).design.name == "at"
    assert balance.pick({"at": at, "under": under}, POINTS).design.name == "at"


def test_pick_fails_with_no_design_left():
    with pytest.raises(balance.BalanceError, match="no design reaches a margin of 2.2"):
        balance.pick({"under": result("under", 2.199, {"tt": 1300})}, POINTS)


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
