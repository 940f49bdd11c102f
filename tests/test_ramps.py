import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from usableshift import verilog_models
from usableshift import ngspice
from usableshift.benches import ramps
from usableshift.ngspice import SimulationError
from usableshift.characterise import cells, corners, decks
from usableshift.verilog_models import SUPPLY_MINIMUM, X, supply_on

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "ramps"
LIBRARY = cells.load()
NOMINAL = {"VDD": 1.2, "VDDH": 3.3}


# HELPERS

def netlist_of(tmp_path, *names):
    """A netlist of port lists only, for plans that run no ngspice."""
    text = (CASES / "ports.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(re.search(rf"(?ms)^\.subckt {name} .*?^\.ends {name}$", text)[0] for name in names) + "\n")
    return path


def planned(tmp_path, *names):
    instances, ports = ramps.plan(LIBRARY, netlist_of(tmp_path, *names))
    return ramps.samples_of(instances), ports


def on_of(up, cell):
    return {supply: supply in up or kind == "primary_ground" for supply, kind in cell.supplies.items()} | \
        {supply: supply in up for supply in ramps.RAMPED}


def ideal_waves(samples, volts_of=None):
    """Waves that sit exactly on the plateaus, with Y at the rule's value (half its rail where the rule says X)."""
    times = [0.0, *(ramps.sample_time(plateau) for plateau in range(ramps.PLATEAUS)), ramps.stop_time()]
    data = {"time": np.array(times)}
    for order, levels in ramps.ORDERS.items():
        for supply in ramps.RAMPED:
            column = [NOMINAL[supply] if supply in up else 0.0 for up in levels]
            data[f"v({ramps.supply_node(order, supply)})"] = np.array([column[0], *column, column[-1]])
    for sample in samples:
        cell = sample.instance.cell
        rule = ramps.rules(cell)[sample.output]
        on = on_of(sample.up, cell)
        seen = {pin: value if on[cell.pins[pin].level] else 0 for pin, value in sample.instance.values}
        function = cell.pins[sample.output].function
        value = rule.value(on, seen, lambda levels: cells.evaluate(function, levels))
        rail = NOMINAL[cell.pins[sample.output].level]
        volts = volts_of(sample, value, rail) if volts_of else (0.5 if value == X else value) * rail
        probe = f"v({sample.instance.node(sample.output)})"
        column = data.setdefault(probe, np.zeros(len(times)))
        column[1 + sample.plateau] = volts
    return data


def mismatches(lines):
    (figure,) = [line for line in lines if re.match(r"\s*\w+\s*=", line)]
    return int(figure.split("=")[1])


# SUPPLY RULE

def test_a_supply_is_on_from_its_minimum():
    for nominal in (1.08, 1.2, 3.0, 3.6):
        minimum = SUPPLY_MINIMUM * nominal
        assert supply_on(minimum, nominal)
        assert supply_on(minimum + 1e-6, nominal)
        assert not supply_on(minimum - 1e-6, nominal)


@pytest.mark.parametrize("vdd, vddh, expected", [
    (1.2, 3.3, 1),
    (0.9 * 1.2 + 1e-6, 0.9 * 3.3 + 1e-6, 1),
    (0.9 * 1.2 - 1e-6, 3.3, X),
    (1.2, 0.9 * 3.3 - 1e-6, X),
])
def test_up_shifter_is_x_just_below_a_minimum(vdd, vddh, expected):
    rule = ramps.rules(LIBRARY.cells["us_lsup_x1"])["Y"]
    on = {"VDD": supply_on(vdd, 1.2), "VDDH": supply_on(vddh, 3.3), "VSS": True}
    assert rule.value(on, {"A": 1}, lambda levels: levels["A"]) == expected


def test_down_shifter_needs_only_vdd():
    rule = ramps.rules(LIBRARY.cells["us_lsdn_x1"])["Y"]
    assert rule.needs == ("VDD", "VSS") and rule.clamp is None
    assert rule.value({"VDD": True, "VDDH": False, "VSS": True}, {"A": 0}, lambda levels: levels["A"]) == 0
    assert rule.value({"VDD": False, "VDDH": True, "VSS": True}, {"A": 1}, lambda levels: levels["A"]) == X


def both(levels):
    return levels["A"] & levels["EN"]


@pytest.mark.parametrize("vdd, vddh, a, en, expected", [
    (0.0, 3.3, 1, 0, 0),                        # clamp with VDD off
    (0.0, 0.9 * 3.3 + 1e-6, 1, 0, 0),           # clamp just above the enable's minimum
    (0.0, 0.9 * 3.3 - 1e-6, 1, 0, X),           # just below it
    (0.0, 3.3, 1, 1, X),                        # enable off the clamp level, VDD off
    (0.9 * 1.2 - 1e-6, 3.3, 1, 1, X),
    (0.9 * 1.2 + 1e-6, 3.3, 1, 1, 1),
    (1.2, 3.3, 0, 1, 0),
    (1.2, 0.0, 1, 0, X),                        # the clamp needs its own output supply
])
def test_enabled_up_shifter_clamp(vdd, vddh, a, en, expected):
    rule = ramps.rules(LIBRARY.cells["us_lsupen_x1"])["Y"]
    assert rule.clamp == verilog_models.Clamp("EN", 0, 0, ("VDDH", "VSS"))
    on = {"VDD": supply_on(vdd, 1.2), "VDDH": supply_on(vddh, 3.3), "VSS": True}
    assert rule.value(on, {"A": a, "EN": en}, both) == expected


def test_isolation_cell_clamp_adds_nothing():
    rule = ramps.rules(LIBRARY.cells["us_isolo_x1"])["Y"]
    assert rule.clamp == verilog_models.Clamp("EN", 0, 0, ("VDD", "VSS"))
    assert not rule.clamp_matters
    assert rule.value({"VDD": False, "VDDH": True, "VSS": True}, {"A": 1, "EN": 0}, both) == X


def test_models_and_bench_derive_one_rule():
    library = verilog_models.read_liberty(CASES / "isolation.lib")
    for cell in library.children("cell"):
        model = verilog_models.cell_model(CASES / "isolation.lib", library, cell)
        assert model.rules == ramps.rules(LIBRARY.cells[cell.arguments[0]])


# READING Y

@pytest.mark.parametrize("fraction, expected", [
    (ramps.LOW - 1e-6, "0"), (ramps.LOW + 1e-6, ""), (0.5, ""), (ramps.HIGH - 1e-6, ""), (ramps.HIGH + 1e-6, "1"),
])
def test_thresholds(fraction, expected):
    for rail in (1.08, 3.6):
        assert ramps.reading(fraction * rail, rail) == expected


def test_y_between_thresholds_is_a_mismatch_where_the_rule_gives_a_value(tmp_path):
    samples, _ = planned(tmp_path, "us_lsup_x1")

    def volts(sample, value, rail):
        return (ramps.HIGH - 0.01) * rail if value == 1 else (0.5 if value == X else value) * rail

    ramps.read_netlist(samples, ideal_waves(samples, volts), NOMINAL, tmp_path / "ramps.dat")
    high = [sample for sample in samples if sample.rule == 1]
    assert high and all(sample.netlist == "" for sample in high)
    assert all(sample.netlist == X for sample in samples if sample.rule == X)
    for sample in samples:
        sample.model = str(sample.rule)
    assert mismatches(ramps.report(samples)) == len(high)
    assert "netlist between (2.937 V), model 1, rule 1" in "\n".join(ramps.report(samples))


def test_x_samples_ignore_the_netlist_value(tmp_path):
    samples, _ = planned(tmp_path, "us_lsup_x1")
    ramps.read_netlist(samples, ideal_waves(samples), NOMINAL, tmp_path / "ramps.dat")
    unpowered = [sample for sample in samples if "VDD" not in sample.up]
    assert unpowered and all(sample.rule == X and sample.netlist == X for sample in unpowered)


def test_supply_off_its_plateau_fails(tmp_path):
    samples, _ = planned(tmp_path, "us_lsdn_x1")
    data = ideal_waves(samples)
    data["v(vddh_first_vddh)"][2] = 0.5 * 3.3
    with pytest.raises(SimulationError, match=r"ramps.dat: v\(vddh_first_vddh\) is 1.65 V at 89 ns, off its plateau of up"):
        ramps.read_netlist(samples, data, NOMINAL, tmp_path / "ramps.dat")
    data["v(vddh_first_vddh)"][2] = 3.3
    data["v(vdd_first_vdd)"][5] = 0.02 * 1.2
    with pytest.raises(SimulationError, match=r"v\(vdd_first_vdd\) is 0.024 V at 239 ns, off its plateau of 0 V"):
        ramps.read_netlist(samples, data, NOMINAL, tmp_path / "ramps.dat")


# DECK AND TESTBENCH

def test_inputs_follow_their_level_supply(tmp_path):
    samples, ports = planned(tmp_path, "us_lsdn_x1", "us_lsupen_x1")
    instances = list(dict.fromkeys(sample.instance for sample in samples))
    text, probes = ramps.deck(instances, ports, NOMINAL, "tt", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert "x_us_lsdn_x1_vdd_first_a1 vdd_first_vddh y_us_lsdn_x1_vdd_first_a1 vdd_first_vdd 0 us_lsdn_x1" in text
    assert ("x_us_lsupen_x1_vddh_first_a1_en1 vddh_first_vdd vddh_first_vddh y_us_lsupen_x1_vddh_first_a1_en1 "
            "vddh_first_vdd vddh_first_vddh 0 us_lsupen_x1") in text
    assert "v_vdd_first_vddh vdd_first_vddh 0 pwl(0n 0 40n 0 50n 0 90n 0 100n 3.3 140n 3.3 150n 0 190n 0 200n 0 240n 0)" in text
    assert probes[:4] == ["v(vdd_first_vdd)", "v(vdd_first_vddh)", "v(vddh_first_vdd)", "v(vddh_first_vddh)"]
    assert len(probes) == 4 + len(instances)
    bench = ramps.testbench(instances)
    assert ("us_lsdn_x1 x_us_lsdn_x1_vdd_first_a1 (.A(vdd_first_vddh), .Y(y_us_lsdn_x1_vdd_first_a1), "
            ".VDD(vdd_first_vdd), .VSS(1'b0));") in bench
    assert ".A(1'b0), .EN(vddh_first_vddh)" in bench


def test_every_order_holds_each_supply_up_and_down_before_and_after_the_other():
    steps = set()
    for levels in ramps.ORDERS.values():
        assert len(levels) == ramps.PLATEAUS and levels[0] == levels[-1] == ()
        for before, after in zip(levels, levels[1:]):
            (changed,) = set(before) ^ set(after)
            other = next(supply for supply in ramps.RAMPED if supply != changed)
            steps.add((changed, "up" if changed in after else "down", other in before))
    assert steps == {(supply, edge, other) for supply in ramps.RAMPED for edge in ("up", "down") for other in (True, False)}


@pytest.mark.parametrize("name, message", [
    ("template_garbled.sp.in", r"template_garbled.sp.in:3: garbled field"),
    ("template_unknown.sp.in", r"template_unknown.sp.in:4: no value for the field supply"),
    ("template_missing.sp.in", r"template_missing.sp.in: no field netlist"),
])
def test_bad_templates_fail(name, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.fill(CASES / name, {"corner": "tt", "header": "h", "netlist": "n"})


def test_missing_template_fails(tmp_path):
    with pytest.raises(SimulationError, match=r"none.sp.in: cannot read the template"):
        ngspice.fill(tmp_path / "none.sp.in", {})


# MODELS IN ICARUS

def run_models(tmp_path, names, verilog):
    samples, ports = planned(tmp_path, *names)
    ramps.read_netlist(samples, ideal_waves(samples), NOMINAL, tmp_path / "ramps.dat")
    folder = tmp_path / "run"
    folder.mkdir()
    ramps.simulate_models(folder, samples, verilog)
    return samples


def test_a_model_that_gives_x_everywhere_mismatches(tmp_path):
    samples = run_models(tmp_path, ["us_isolo_x1"], CASES / "x_everywhere")
    defined = [sample for sample in samples if sample.rule != X]
    assert len(defined) == 16   # four plateaus with VDD up, four inputs
    assert all(sample.model == "x" for sample in samples)
    lines = ramps.report(samples)
    assert mismatches(lines) == len(defined)
    assert "mismatch us_isolo_x1 vdd_first A=1 EN=1 Y at 89 ns (VDD up, VDDH off): netlist 1 (1.2 V), model x, rule 1" in lines


def test_a_model_that_gives_a_value_where_the_rule_says_x_mismatches(tmp_path):
    samples = run_models(tmp_path, ["us_lsup_x1"], CASES / "value_everywhere")
    unpowered = [sample for sample in samples if sample.rule == X]
    assert len(unpowered) == 16 and all(sample.model in ("0", "1") for sample in unpowered)
    assert mismatches(ramps.report(samples)) == len(unpowered)


def test_models_follow_the_rule_at_every_sample(tmp_path):
    verilog = tmp_path / "verilog"
    shutil.copytree(ROOT / "views" / "verilog", verilog)
    verilog_models.write_models(CASES / "isolation.lib", verilog, ["us_lsupen_x1"])
    samples = run_models(tmp_path, ["us_isolo_x1", "us_lsdn_x1", "us_lsup_x1", "us_lsupen_x1"], verilog)
    assert mismatches(ramps.report(samples)) == 0
    clamped = [sample for sample in samples if sample.instance.cell.name == "us_lsupen_x1" and sample.up == ("VDDH",)
               and dict(sample.instance.values)["EN"] == 0]
    assert len(clamped) == 4 and all(sample.model == "0" for sample in clamped)


def test_a_model_without_the_clamp_mismatches(tmp_path):
    verilog = tmp_path / "verilog"
    (model,) = verilog_models.write_models(CASES / "isolation.lib", verilog, ["us_lsupen_x1"])
    plain = re.sub(r"assign Y = \(EN === 1'b0 .*\n\s+: ", "assign Y = ", model.read_text())
    assert "EN ===" not in plain
    model.write_text(plain)
    samples = run_models(tmp_path, ["us_lsupen_x1"], verilog)
    assert mismatches(ramps.report(samples)) == 4   # VDDH up, VDD off, EN low, both A, both orders


# BAD TOOL OUTPUT

def test_good_waves_are_read():
    data = ngspice.waves(CASES / "waves_good.dat", ["v(a)", "v(y)"], 2e-9)
    assert list(data["v(y)"]) == [1.0, 0.9, 0.8]


@pytest.mark.parametrize("name, message", [
    ("waves_short_row.dat", r"waves_short_row.dat:3: garbled row"),
    ("waves_text.dat", r"waves_text.dat:3: garbled row"),
    ("waves_truncated.dat", r"waves_truncated.dat:3: ends at 1 ns, short of 2 ns \(truncated\)"),
    ("waves_columns.dat", r"waves_columns.dat:1: columns time v\(a\), expected time v\(a\) v\(y\)"),
    ("none.dat", r"none.dat: no waveform file"),
])
def test_bad_waves_fail(name, message):
    with pytest.raises(SimulationError, match=message):
        ngspice.waves(CASES / name, ["v(a)", "v(y)"], 2e-9)


def test_ngspice_errors_fail_naming_the_line():
    with pytest.raises(SimulationError, match=r"ngspice_error.out:4: Error: unknown subckt"):
        ngspice.check_log(CASES / "ngspice_error.out")
    with pytest.raises(SimulationError, match=r"ngspice_unfinished.out: ngspice did not finish"):
        ngspice.check_log(CASES / "ngspice_unfinished.out")
    with pytest.raises(SimulationError, match=r"none.out: no ngspice log"):
        ngspice.check_log(CASES / "none.out")


def test_good_testbench_log_is_read(tmp_path):
    samples, _ = planned(tmp_path, "us_lsdn_x1")
    ramps.read_models(samples, CASES / "vvp_lsdn.out")
    assert [sample.model for sample in samples if sample.instance.tag == "us_lsdn_x1_vdd_first_a1"] == ["x", "0", "1", "0", "x"]


@pytest.mark.parametrize("old, new, message", [
    ("sample y_us_lsdn_x1_vdd_first_a1 2 1", "sample y_us_lsdn_x1_vdd_first_a1 2 q", r":10: 'q' is not 0, 1, x or z"),
    ("sample y_us_lsdn_x1_vdd_first_a1 2 1", "sample y_us_lsdn_x1_vdd_first_a1 2", r":10: garbled line"),
    ("sample y_us_lsdn_x1_vdd_first_a1 2 1", "sample y_us_lsdn_x1_vdd_first_a1 3 1", r":14: y_us_lsdn_x1_vdd_first_a1 on plateau 3 is sampled twice"),
    ("sample y_us_lsdn_x1_vdd_first_a1 2 1", "", r"vvp.out: no sample of y_us_lsdn_x1_vdd_first_a1 on plateau 2"),
    ("sample y_us_lsdn_x1_vdd_first_a1 2 1", "sample y_us_lsdn_x1_vdd_first_a2 2 1", r":10: no sample y_us_lsdn_x1_vdd_first_a2 on plateau 2"),
    ("done", "", r"vvp.out: the testbench did not finish"),
    ("done", "done\nVCD warning", r":22: garbled line 'VCD warning'"),
])
def test_bad_testbench_logs_fail(tmp_path, old, new, message):
    samples, _ = planned(tmp_path, "us_lsdn_x1")
    text = (CASES / "vvp_lsdn.out").read_text()
    assert old in text
    (tmp_path / "vvp.out").write_text(text.replace(old, new))
    with pytest.raises(SimulationError, match=message):
        ramps.read_models(samples, tmp_path / "vvp.out")


def test_missing_testbench_log_fails(tmp_path):
    samples, _ = planned(tmp_path, "us_lsdn_x1")
    with pytest.raises(SimulationError, match=r"none.out: no testbench log"):
        ramps.read_models(samples, tmp_path / "none.out")


def test_missing_model_fails(tmp_path):
    samples, _ = planned(tmp_path, "us_lsdn_x1")
    with pytest.raises(SimulationError, match=rf"{re.escape(str(tmp_path / 'none'))}/us_lsdn_x1.v: no model of us_lsdn_x1"):
        ramps.simulate_models(tmp_path, samples, tmp_path / "none")


def test_model_that_does_not_compile_fails(tmp_path):
    samples, _ = planned(tmp_path, "us_lsdn_x1")
    (tmp_path / "verilog").mkdir()
    (tmp_path / "verilog" / "us_lsdn_x1.v").write_text("module us_lsdn_x1 (input A, output Y);\nendmodule\n")
    with pytest.raises(SimulationError, match=r"iverilog.log: iverilog exited with code \d+"):
        ramps.simulate_models(tmp_path, samples, tmp_path / "verilog")


# CELLS

def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt us_lsdn_x1 A Y VDD\n.ends\n")
    with pytest.raises(SimulationError, match=r"cells.spice: .subckt us_lsdn_x1 has ports A Y VDD, .*cells.toml gives A Y VDD VSS"):
        ramps.plan(LIBRARY, path)


def test_undescribed_or_logic_free_cells_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt us_nope A Y VDD VSS\n.ends\n")
    with pytest.raises(SimulationError, match=r"cells.spice: .subckt us_nope is not described in"):
        ramps.plan(LIBRARY, path)
    path.write_text(".subckt us_fill_dh VDD VSS\n.ends\n")
    with pytest.raises(SimulationError, match=r"us_fill_dh has no output"):
        ramps.plan(LIBRARY, path)
    path.write_text("* nothing\n")
    with pytest.raises(SimulationError, match=r"cells.spice: no .subckt"):
        ramps.plan(LIBRARY, path)


def test_every_input_combination_and_order(tmp_path):
    samples, _ = planned(tmp_path, "us_isolo_x1", "us_lsdn_x1", "us_lsup_x1", "us_lsupen_x1")
    assert len({sample.instance for sample in samples}) == 2 * (4 + 2 + 2 + 4)
    assert len(samples) == 5 * 2 * (4 + 2 + 2 + 4)


# WHOLE BENCH

@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    corner = next(corner for corner in corners.read(ROOT / "signoff/central.toml") if corner.name == "tt")
    (tmp_path / "header.spice").write_text(decks.header(corner) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("us_isolo_x1", "us_lsdn_x1", "us_lsup_x1")))
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in {"HEADER": tmp_path / "header.spice", "NETLIST": netlist, "DIR": folder, "CORNER": "tt",
                        "PROCESS": "tt", "VDD": corner.vdd, "VDDH": corner.vddh, "TEMP": corner.temp}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


def test_schematics_match_the_models_at_tt(signoff_environment, capsys):
    assert ramps.main(["--verilog", str(ROOT / "views" / "verilog")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "mismatches = 0"
    assert "us_lsup_x1 vddh_first: 0 of 10 samples mismatch" in lines
    table = (signoff_environment / "run" / "samples.txt").read_text().splitlines()
    assert len(table) == 1 + 80
    assert "us_lsdn_x1 vdd_first A=1 Y 89 VDD 0" in "\n".join(table)


def test_missing_netlist_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(signoff_environment / "none.spice"))
    assert ramps.main(["--verilog", str(ROOT / "views" / "verilog")]) == 1
    assert re.search(r"ramps: error: .*none.spice: cannot read the netlist", capsys.readouterr().err)


def test_missing_setting_fails(signoff_environment, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDDH")
    assert ramps.main(["--verilog", str(ROOT / "views" / "verilog")]) == 1
    assert "SIGNOFF_VDDH is not set" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_VDDH", "3.3V")
    assert ramps.main(["--verilog", str(ROOT / "views" / "verilog")]) == 1
    assert "SIGNOFF_VDDH is '3.3V', not a number" in capsys.readouterr().err
