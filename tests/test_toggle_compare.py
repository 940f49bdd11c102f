import math

import numpy as np
import pytest

from usableshift.benches import toggle_compare
from usableshift.benches.toggle_compare import CompareError, agree, hand_rate, reorder_ports, shape

PS = 1e-12


# HAND ESTIMATE

def test_hand_rate_of_the_first_drawn_up_shifter():
    # 346 ps rise and 751 ps fall: the duty reaches 60% where 405 ps is a tenth of the period, at 246.9 MHz
    assert hand_rate(346 * PS, 751 * PS) == pytest.approx(246.9e6, rel=1e-3)


def test_hand_rate_ignores_which_edge_is_slow():
    assert hand_rate(751 * PS, 346 * PS) == hand_rate(346 * PS, 751 * PS)
    assert hand_rate(300 * PS, 300 * PS) == math.inf


@pytest.mark.parametrize("one, other, expected", [
    (100.0, 125.0, True), (125.0, 100.0, True), (100.0, 125.1, False), (125.1, 100.0, False), (0.0, 100.0, False),
])
def test_agreement_in_both_orders(one, other, expected):
    assert agree(one, other) is expected


# DUTY AND POLARITY

def waves(rise_delay, fall_delay, frequency=100e6, inverted=False, rail_in=1.2, rail_out=3.3):
    """A square input and an output that follows it after the given delays, sampled finely."""
    period = 1 / frequency
    time = np.arange(0, toggle_compare.DUTY_PERIODS * period, period / 2000)
    phase = np.mod(time, period)
    high_in = phase >= period / 2
    # Y rises rise_delay after the input's rising edge at period/2 and falls fall_delay after its falling edge
    rise_at, fall_at = period / 2 + rise_delay, period + fall_delay
    high_out = ((phase >= rise_at) | (phase < fall_at - period)) & ~((phase >= fall_at - period) & (phase < rise_at))
    if inverted:
        high_out = ~high_out
    return {"time": time, "v(in)": high_in * rail_in, "v(y)": high_out * rail_out}


def test_a_slow_fall_gives_a_duty_above_half():
    found = shape(waves(200 * PS, 600 * PS), 100e6, 1.2, 3.3, "case")
    assert found.duty == pytest.approx(0.5 + 400 * PS * 100e6, abs=2e-3)
    assert found.polarity == 1
    assert found.rise_delay == pytest.approx(200 * PS, abs=5 * PS)
    assert found.fall_delay == pytest.approx(600 * PS, abs=5 * PS)


def test_swapped_edges_move_the_duty_the_other_way():
    found = shape(waves(600 * PS, 200 * PS), 100e6, 1.2, 3.3, "case")
    assert found.duty == pytest.approx(0.5 - 400 * PS * 100e6, abs=2e-3)
    assert found.rise_delay == pytest.approx(600 * PS, abs=5 * PS)


def test_an_inverted_output_is_told_apart():
    found = shape(waves(200 * PS, 600 * PS, inverted=True), 100e6, 1.2, 3.3, "case")
    assert found.polarity == -1


def test_an_output_that_never_moves_fails():
    wave = waves(200 * PS, 600 * PS)
    wave["v(y)"] = np.zeros_like(wave["v(y)"])
    with pytest.raises(CompareError, match="case: Y does not cross half its rail within a period"):
        shape(wave, 100e6, 1.2, 3.3, "case")


@pytest.mark.parametrize("rise, fall", [(4000, 3600), (3600, 4000)])
def test_a_delay_of_nearly_half_a_period_keeps_the_polarity(rise, fall):
    # at 100 MHz these delays leave A and Y at the same level for only about a fifth of each period
    found = shape(waves(rise * PS, fall * PS), 100e6, 1.2, 3.3, "case")
    assert found.polarity == 1
    assert found.rise_delay == pytest.approx(rise * PS, abs=5 * PS)
    assert shape(waves(rise * PS, fall * PS, inverted=True), 100e6, 1.2, 3.3, "case").polarity == -1


# NETLISTS

def test_ports_take_the_schematics_order(tmp_path):
    path = tmp_path / "kpex.spice"
    path.write_text("* made by KLayout-PEX\n.SUBCKT us_lsup_x1 VDDH Y A VDD VSS\nX1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ENDS\n")
    text = reorder_ports(path, "us_lsup_x1", ["A", "Y", "VDD", "VDDH", "VSS"])
    assert text.split("\n")[1] == ".SUBCKT us_lsup_x1 A Y VDD VDDH VSS"
    assert text.split("\n")[2] == "X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u"


def test_other_ports_fail_naming_the_line(tmp_path):
    path = tmp_path / "kpex.spice"
    path.write_text("* made by KLayout-PEX\n.SUBCKT us_lsup_x1 VDDH Y A VDD VSS VSUBS\n.ENDS\n")
    with pytest.raises(CompareError, match=r"kpex.spice:2: ports VDDH Y A VDD VSS VSUBS"):
        reorder_ports(path, "us_lsup_x1", ["A", "Y", "VDD", "VDDH", "VSS"])


def test_a_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "kpex.spice"
    path.write_text(".SUBCKT us_other A Y\n.ENDS\n")
    with pytest.raises(CompareError, match="kpex.spice: no .subckt us_lsup_x1"):
        reorder_ports(path, "us_lsup_x1", ["A", "Y"])


def test_a_missing_gds_fails(tmp_path):
    schematic = tmp_path / "us_lsup_x1.spice"
    schematic.write_text(".subckt us_lsup_x1 A Y VDD VDDH VSS\n.ends\n")
    with pytest.raises(CompareError, match="none.gds: no such GDS"):
        toggle_compare.kpex_netlist(tmp_path / "none.gds", schematic, "us_lsup_x1", tmp_path)


RAW_KPEX = "* made by KLayout-PEX\n.SUBCKT us_lsup_x1 VDDH Y A VDD VSS\nC1 Y VSS 1.5f\n.ENDS\n"


def stand_in_for_kpex(monkeypatch, raw, code=0):
    """Replaces the kpex run with one that writes raw (unless None) where -o points and exits with code."""
    commands = []

    def run(command, stdout, stderr, timeout):
        commands.append(command)
        if raw is not None:
            with open(command[command.index("-o") + 1], "w") as handle:
                handle.write(raw)
        return toggle_compare.subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(toggle_compare.subprocess, "run", run)
    return commands


def kpex_inputs(tmp_path):
    gds = tmp_path / "us_lsup_x1.gds"
    gds.write_bytes(b"stands for a GDS")
    schematic = tmp_path / "us_lsup_x1.spice"
    schematic.write_text(".subckt us_lsup_x1 A Y VDD VDDH VSS\n.ends\n")
    return gds, schematic


def test_the_kpex_netlist_is_written_in_the_schematics_port_order(tmp_path, monkeypatch):
    gds, schematic = kpex_inputs(tmp_path)
    commands = stand_in_for_kpex(monkeypatch, RAW_KPEX)
    path = toggle_compare.kpex_netlist(gds, schematic, "us_lsup_x1", tmp_path)
    assert path == tmp_path / "us_lsup_x1_kpex.spice"
    assert path.read_text().split("\n") == ["* made by KLayout-PEX", ".SUBCKT us_lsup_x1 A Y VDD VDDH VSS", "C1 Y VSS 1.5f", ".ENDS", ""]
    command = commands[0]
    assert [command[command.index(flag) + 1] for flag in ("--gds", "--schematic", "--cell")] == [str(gds), str(schematic), "us_lsup_x1"]
    assert sorted(entry.name for entry in tmp_path.iterdir() if entry.name.endswith(".spice")) == [
        "us_lsup_x1.spice", "us_lsup_x1_kpex.spice", "us_lsup_x1_kpex_raw.spice"]


@pytest.mark.parametrize("raw, code, says", [(None, 0, "kpex exited with code 0 and wrote no netlist at .*us_lsup_x1_kpex_raw.spice"),
                                              (RAW_KPEX, 1, "kpex exited with code 1$")])
def test_a_kpex_run_that_fails_or_writes_nothing_fails(tmp_path, monkeypatch, raw, code, says):
    gds, schematic = kpex_inputs(tmp_path)
    stand_in_for_kpex(monkeypatch, raw, code)
    with pytest.raises(CompareError, match=f"kpex.log: {says}"):
        toggle_compare.kpex_netlist(gds, schematic, "us_lsup_x1", tmp_path)
    assert not (tmp_path / "us_lsup_x1_kpex.spice").exists()


def test_an_input_edge_whose_answer_falls_after_the_run_is_left_out():
    wave = waves(4900 * PS, 4000 * PS)
    kept = wave["time"] < wave["time"][-1] - 1e-9
    found = shape({name: values[kept] for name, values in wave.items()}, 100e6, 1.2, 3.3, "case")
    assert found.polarity == 1
    assert found.rise_delay == pytest.approx(4900 * PS, abs=5 * PS)
