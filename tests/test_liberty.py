import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from usableshift import liberty
from usableshift.liberty import (
    LibertyError,
    expression_names,
    format_expression,
    load_cell,
    number,
    parse_expression,
    voltage_ranges_of,
    write_library,
    write_set,
)

CASES = Path(__file__).parent / "cases" / "liberty"
CHARACTERISED = CASES / "characterise"
CELLS = ["us_fill_dh", "us_isolo_x1", "us_lsdn_x1", "us_lsup_x1"]
TT_LIBRARY = "usableshift_central_typ_1p20V_3p30V_25C"
SS_LIBRARY = "usableshift_central_slow_1p08V_3p00V_125C"


# HELPERS

@pytest.fixture
def characterised(tmp_path):
    folder = tmp_path / "characterise"
    shutil.copytree(CHARACTERISED, folder)
    return folder


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    write_set(CHARACTERISED, "central", out)
    return out


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def header(path):
    """Simple and complex attributes of a Liberty file before its first group below the library."""
    found = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if not inside:
            inside = bool(re.match(r"library\s*\(", text))
            continue
        if text.endswith("{"):
            break
        simple = re.fullmatch(r"(\w+)\s*:\s*(.*?)\s*;", text)
        complex_ = re.fullmatch(r"(\w+)\s*\((.*)\)\s*;", text)
        if simple:
            found[simple.group(1)] = simple.group(2).strip('"')
        elif complex_:
            found[complex_.group(1)] = complex_.group(2).replace(" ", "")
    return found


def cell_text(path, cell):
    text = Path(path).read_text()
    start = text.index(f"  cell ({cell}) {{\n")
    end = text.index("\n  }\n", start)
    return text[start:end]


def group_text(text, opening):
    """The text of the first group that starts with opening, up to its closing brace."""
    start = text.index(opening)
    depth = 0
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise AssertionError(f"group {opening} is not closed")


def leftovers(folder):
    return sorted(path.name for path in Path(folder).iterdir()) if Path(folder).exists() else []


def opensta_read(library, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH, so the Liberty read check cannot run"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "foreach cell [get_lib_cells */*] { puts \"CELL [get_name $cell]\" }\n"
                      "exit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    cells = [line.split()[1] for line in output.splitlines() if line.startswith("CELL ")]
    return result.returncode, problems, cells


def yosys_read(library):
    assert shutil.which("yosys"), "Yosys is not on PATH, so the Liberty read check cannot run"
    result = subprocess.run(["yosys", "-p", f"read_liberty -lib {library}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def kit_liberty():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the comparison with the kit cannot run"
    path = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    assert path.is_file(), f"{path} not found"
    return path


# LIBRARY FILES

def test_one_library_per_corner_with_sorted_cells(libraries):
    assert sorted(leftovers(libraries)) == sorted([f"{TT_LIBRARY}.lib", f"{SS_LIBRARY}.lib"])
    for name in (TT_LIBRARY, SS_LIBRARY):
        text = (libraries / f"{name}.lib").read_text()
        assert text.startswith(f"library ({name}) {{\n")
        assert re.findall(r"^  cell \((\w+)\)", text, re.MULTILINE) == CELLS


def test_command_line(characterised, tmp_path, capsys):
    out = tmp_path / "lib"
    assert liberty.main(["--characterised", str(characterised), "--set", "core", "--out", str(out)]) == 0
    assert sorted(leftovers(out)) == sorted(["usableshift_core_typ_1p20V_3p30V_25C.lib",
                                              "usableshift_core_slow_1p08V_3p00V_125C.lib"])
    assert "wrote" in capsys.readouterr().out


def test_units_and_thresholds_match_the_kit(libraries):
    kit = header(kit_liberty())
    ours = header(libraries / f"{TT_LIBRARY}.lib")
    keys = ["delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
            "leakage_power_unit", "capacitive_load_unit", "slew_derate_from_library"]
    keys += [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
             for edge in ("rise", "fall")]
    for key in keys:
        assert key in kit, f"the kit's Liberty has no {key}"
        assert ours.get(key) == kit[key], key


def test_corner_in_header(libraries):
    ours = header(libraries / f"{SS_LIBRARY}.lib")
    assert ours["nom_voltage"] == "1.08"
    assert ours["nom_temperature"] == "125"
    assert ours["voltage_map"] == "VSS,0"
    text = (libraries / f"{SS_LIBRARY}.lib").read_text()
    for line in ("voltage_map (VDD, 1.08);", "voltage_map (VDDH, 3);",
                 "default_operating_conditions : slow_1p08V_3p00V_125C;"):
        assert line in text
    conditions = group_text(text, "operating_conditions (slow_1p08V_3p00V_125C)")
    assert "voltage : 1.08;" in conditions and "temperature : 125;" in conditions


@pytest.mark.parametrize("name", [TT_LIBRARY, SS_LIBRARY])
def test_opensta_reads_without_warning(libraries, tmp_path, name):
    returncode, problems, cells = opensta_read(libraries / f"{name}.lib", tmp_path)
    assert returncode == 0
    assert problems == []
    assert sorted(cells) == CELLS


def test_opensta_check_sees_a_warning(libraries, tmp_path):
    broken = tmp_path / "broken.lib"
    text = (libraries / f"{TT_LIBRARY}.lib").read_text()
    broken.write_text(text.replace("timing_sense : positive_unate;", "timing_sense : positive;", 1))
    returncode, problems, _ = opensta_read(broken, tmp_path)
    assert any("timing_sense" in problem for problem in problems)


@pytest.mark.parametrize("name", [TT_LIBRARY, SS_LIBRARY])
def test_yosys_reads(libraries, name):
    returncode, output = yosys_read(libraries / f"{name}.lib")
    assert returncode == 0, output
    assert "Imported 4 cell types from liberty file." in output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


def test_yosys_check_sees_a_broken_file(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text("library (broken) {\n  cell (x) {\n    area : 1;\n")
    returncode, output = yosys_read(broken)
    assert returncode != 0


def test_output_is_deterministic(tmp_path):
    first = write_set(CHARACTERISED, "central", tmp_path / "first")
    second = write_set(CHARACTERISED, "central", tmp_path / "second")
    for one, other in zip(sorted(first), sorted(second)):
        assert one.read_bytes() == other.read_bytes()


# KIT TEMPLATES AND MERGED LIBRARIES

FLOW_LIBRARIES = Path("/opt/orfs/flow/platforms/ihp-sg13g2/lib")
KIT_CORNERS = {"tt": "typ_1p20V_25C", "ss": "slow_1p08V_125C", "ff": "fast_1p32V_m40C"}
TEMPLATE_GROUPS = ("lu_table_template (TIMING_DELAY_7x7ds1)", "power_lut_template (POWER_7x7ds1)")


def flow_liberty(corner):
    path = FLOW_LIBRARIES / f"sg13g2_stdcell_{KIT_CORNERS[corner]}.lib"
    assert path.is_file(), f"{path} not found, so the check against the flow's kit Liberty cannot run"
    return path


def template_lines(path, opening):
    return [line.strip() for line in group_text(Path(path).read_text(), opening).splitlines()]


@pytest.mark.parametrize("kit", ["tt", "ss", "ff", "pdk"])
def test_templates_are_the_kits(libraries, kit):
    kit_path = kit_liberty() if kit == "pdk" else flow_liberty(kit)
    for opening in TEMPLATE_GROUPS:
        assert template_lines(libraries / f"{TT_LIBRARY}.lib", opening) == template_lines(kit_path, opening)


def merge(paths, out):
    """One library with the first file's header and every file's cells, as a flow's Liberty merge writes it."""
    lines = []
    for number, path in enumerate(paths):
        text = Path(path).read_text().splitlines()
        first = next(index for index, line in enumerate(text) if re.match(r"\s*cell\s*\(", line))
        last = max(index for index, line in enumerate(text) if line.strip() == "}")
        lines += (text[:first] if number == 0 else []) + text[first:last]
    Path(out).write_text("\n".join(lines + ["}", ""]))
    return out


PATH_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+\s+[v^]\s+(\w+)/\w+ \((\w+)\)$")


def timed_paths(libraries, tmp_path):
    """OpenSTA's paths through merged_top: {(edge, start): [(instance, cell, delay)]} and any warnings."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH, so the merged library check cannot run"
    reads = "".join(f"read_liberty {path}\n" for path in libraries)
    script = tmp_path / "paths.tcl"
    script.write_text(reads + f"read_verilog {CASES / 'merged_top.v'}\nlink_design merged_top\n"
                      "create_clock -name clk -period 10\n"
                      "set_input_delay 0 -clock clk [all_inputs]\nset_output_delay 0 -clock clk [all_outputs]\n"
                      "set_input_transition 0.1 [all_inputs]\nset_load 0.01 [all_outputs]\n"
                      "foreach edge {rise fall} {\n  foreach port {a en} {\n"
                      "    puts \"PATH $edge $port\"\n"
                      "    report_checks -${edge}_from [get_ports $port] -to [get_ports y] -digits 4\n  }\n}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    output = result.stdout + result.stderr
    paths = {}
    key = None
    for line in output.splitlines():
        if line.startswith("PATH "):
            key = tuple(line.split()[1:])
            paths[key] = []
        elif match := PATH_LINE.match(line):
            paths[key].append((match.group(2), match.group(3), float(match.group(1))))
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    return paths, problems


@pytest.mark.parametrize("corner, name", [("tt", TT_LIBRARY), ("ss", SS_LIBRARY)])
def test_merged_library_keeps_our_tables(libraries, tmp_path, corner, name):
    kit, ours = flow_liberty(corner), libraries / f"{name}.lib"
    merged, problems = timed_paths([merge([kit, ours], tmp_path / "merged.lib")], tmp_path)
    assert problems == []
    apart, problems = timed_paths([kit, ours], tmp_path)
    assert problems == []
    assert merged == apart

    for edge in ("rise", "fall"):
        cells = {cell: delay for _, cell, delay in merged[(edge, "a")]}
        assert list(cells) == ["sg13g2_buf_1", "us_lsup_x1", "us_lsdn_x1", "us_isolo_x1"], edge
        assert all(delay > 0.01 for delay in cells.values()), (edge, cells)
        assert [(cell, delay > 0.01) for _, cell, delay in merged[(edge, "en")]] == [("us_isolo_x1", True)], edge


def test_merged_check_sees_templates_that_the_kit_lacks(libraries, tmp_path):
    ours = tmp_path / "old_names.lib"
    text = (libraries / f"{TT_LIBRARY}.lib").read_text()
    ours.write_text(text.replace("TIMING_DELAY_7x7ds1", "delay_7x7").replace("POWER_7x7ds1", "energy_7x7"))
    paths, problems = timed_paths([merge([flow_liberty("tt"), ours], tmp_path / "merged.lib")], tmp_path)
    assert any("Warning 1253" in problem and "delay_7x7 not found" in problem for problem in problems)
    assert any("Warning 1311" in problem for problem in problems)
    assert all(cell != "us_lsup_x1" for _, cell, _ in paths[("rise", "a")])


# CELL CONTENTS

def test_leakage_and_capacitance(libraries):
    text = cell_text(libraries / f"{TT_LIBRARY}.lib", "us_lsup_x1")
    # !A: 23.6 + 412.5 pW, A: 38.9 + 376.1 pW
    assert "cell_leakage_power : 425.55;" in text
    assert re.search(r'when : "!A";\s+value : 436.1;', text)
    assert re.search(r'when : "A";\s+value : 415;', text)
    assert "related_pg_pin" not in group_text(text, "leakage_power ()")
    pin = group_text(text, "pin (A)")
    assert "capacitance : 0.001925;" in pin
    assert "rise_capacitance : 0.00196;" in pin and "fall_capacitance : 0.00189;" in pin


def test_leakage_mean_does_not_depend_on_order(characterised, tmp_path):
    path = characterised / "us_lsup_x1" / "tt.json"
    edit(path, lambda data: data["leakage"].reverse())
    write_library([path], "tt", tmp_path / "x.lib", "x")
    assert "cell_leakage_power : 425.55;" in (tmp_path / "x.lib").read_text()


def test_level_shifter_attributes(libraries):
    library = libraries / f"{TT_LIBRARY}.lib"
    up = cell_text(library, "us_lsup_x1")
    for line in ("is_level_shifter : true;", "level_shifter_type : LH;",
                 "input_voltage_range (1.08, 1.2);", "output_voltage_range (3, 3.3);"):
        assert line in up
    assert "std_cell_main_rail : true;" in group_text(up, "pg_pin (VDD)")
    assert "std_cell_main_rail" not in group_text(up, "pg_pin (VDDH)")
    assert "level_shifter_data_pin : true;" in group_text(up, "pin (A)")
    assert "input_signal_level" not in up
    assert "related_power_pin : VDDH;" in group_text(up, "pin (Y)")

    down = cell_text(library, "us_lsdn_x1")
    for line in ("is_level_shifter : true;", "level_shifter_type : HL;",
                 "input_voltage_range (3, 3.3);", "output_voltage_range (1.08, 1.2);"):
        assert line in down
    pin = group_text(down, "pin (A)")
    assert "input_signal_level : VDDH;" in pin and "related_power_pin : VDD;" in pin
    assert "std_cell_main_rail" not in down

    for cell in ("us_isolo_x1", "us_fill_dh"):
        assert "level_shifter" not in cell_text(library, cell)


def test_isolation_attributes(libraries):
    for name in (TT_LIBRARY, SS_LIBRARY):
        library = libraries / f"{name}.lib"
        cell = cell_text(library, "us_isolo_x1")
        assert "is_isolation_cell : true;" in cell
        assert "isolation_cell_data_pin : true;" in group_text(cell, "pin (A)")
        assert "isolation_cell_enable_pin" not in group_text(cell, "pin (A)")
        assert "isolation_cell_enable_pin : true;" in group_text(cell, "pin (EN)")
        assert "isolation_cell_data_pin" not in group_text(cell, "pin (EN)")
        output = group_text(cell, "pin (Y)")
        assert 'function : "A & EN";\n      clamp_0_function : "!EN";' in output
        assert "clamp_1_function" not in output
        for other in ("us_lsup_x1", "us_lsdn_x1", "us_fill_dh"):
            assert "isolation" not in cell_text(library, other) and "clamp" not in cell_text(library, other)


def _enabled_shifter(data):
    """us_lsup_x1 turned into an enabled shifter, Y = A & EN with EN on VDDH."""
    data["cell"] = "us_lsupen_x1"
    data["pins"] = {"A": data["pins"]["A"], "EN": dict(data["pins"]["A"], related_power_pin="VDDH", signal_level="VDDH"),
                    "Y": dict(data["pins"]["Y"], function="A & EN")}
    data["arcs"] = [dict(data["arcs"][0], when="EN"), dict(data["arcs"][0], related_pin="EN", when="A")]
    data["isolation"] = {"enable": "EN", "enable_level": 0, "clamp": 0, "data": ["A"]}


def test_enabled_shifter_is_both_shifter_and_isolation_cell(characterised, tmp_path):
    path = characterised / "us_lsup_x1" / "tt.json"
    edit(path, _enabled_shifter)
    write_library([path], "tt", tmp_path / "x.lib", "x")
    text = cell_text(tmp_path / "x.lib", "us_lsupen_x1")
    assert "is_level_shifter : true;" in text and "is_isolation_cell : true;" in text
    data_pin, enable_pin = group_text(text, "pin (A)"), group_text(text, "pin (EN)")
    assert "level_shifter_data_pin : true;" in data_pin and "isolation_cell_data_pin : true;" in data_pin
    assert "isolation_cell_enable_pin : true;" in enable_pin
    assert "level_shifter_data_pin" not in enable_pin and "isolation_cell_data_pin" not in enable_pin
    assert 'clamp_0_function : "!EN";' in group_text(text, "pin (Y)")
    returncode, problems, cells = opensta_read(tmp_path / "x.lib", tmp_path)
    assert (returncode, problems, cells) == (0, [], ["us_lsupen_x1"])
    returncode, output = yosys_read(tmp_path / "x.lib")
    assert returncode == 0 and not re.search(r"warning|error", output, re.IGNORECASE), output


@pytest.mark.parametrize("function, enable_level, clamp, attribute", [
    ("A | !EN", 0, 1, 'clamp_1_function : "!EN";'),
    ("A & !EN", 1, 0, 'clamp_0_function : "EN";'),
    ("A | EN", 1, 1, 'clamp_1_function : "EN";'),
])
def test_clamp_attribute_follows_level_and_value(characterised, tmp_path, function, enable_level, clamp, attribute):
    path = characterised / "us_isolo_x1" / "tt.json"
    edit(path, _set(function, "pins", "Y", "function"))
    edit(path, _set(enable_level, "isolation", "enable_level"))
    edit(path, _set(clamp, "isolation", "clamp"))
    write_library([path], "tt", tmp_path / "x.lib", "x")
    output = group_text(cell_text(tmp_path / "x.lib", "us_isolo_x1"), "pin (Y)")
    assert attribute in output
    assert output.count("clamp_") == 1


@pytest.mark.parametrize("entry", ["absent", None])
def test_cell_without_isolation_entry_has_no_attributes(characterised, tmp_path, entry):
    path = characterised / "us_isolo_x1" / "tt.json"
    edit(path, _delete("isolation") if entry == "absent" else _set(entry, "isolation"))
    write_library([path], "tt", tmp_path / "x.lib", "x")
    text = cell_text(tmp_path / "x.lib", "us_isolo_x1")
    assert "isolation" not in text and "clamp" not in text


def test_fill_cell_has_area_supplies_and_leakage_only(libraries):
    text = cell_text(libraries / f"{TT_LIBRARY}.lib", "us_fill_dh")
    assert "area : 7.2576;" in text and "cell_leakage_power : 1.25;" in text
    assert text.count("pg_pin (") == 2
    for word in ("pin (A", "timing", "leakage_power ()", "internal_power"):
        assert word not in text


def test_timing_and_internal_power(libraries):
    text = cell_text(libraries / f"{TT_LIBRARY}.lib", "us_lsup_x1")
    timing = group_text(text, "timing ()")
    for line in ('related_pin : "A";', "timing_sense : positive_unate;", "timing_type : combinational;"):
        assert line in timing
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        assert f"{table} (TIMING_DELAY_7x7ds1)" in timing
    assert "when" not in timing
    assert '"0.2221, 0.3484, 0.4361, 0.5809, 0.8234, 1.227, 1.9"' in group_text(timing, "cell_rise")
    powers = re.findall(r"related_pg_pin : (\w+);", text)
    assert powers == ["VDD", "VDDH"]
    assert text.count("rise_power (POWER_7x7ds1)") == 2 and text.count("fall_power (POWER_7x7ds1)") == 2


def test_when_is_written_on_timing_and_power(characterised, tmp_path):
    path = characterised / "us_isolo_x1" / "tt.json"
    edit(path, lambda data: data["arcs"][0].update(when="EN"))
    write_library([path], "tt", tmp_path / "x.lib", "x")
    text = (tmp_path / "x.lib").read_text()
    assert 'related_pin : "A";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n' \
           '        when : "EN";' in text
    assert re.search(r'related_pin : "A";\s+related_pg_pin : VDD;\s+when : "EN";', text)
    returncode, problems, _ = opensta_read(tmp_path / "x.lib", tmp_path)
    assert returncode == 0 and problems == []


def test_write_library_uses_its_own_corner_for_ranges(tmp_path):
    paths = [CHARACTERISED / cell / "tt.json" for cell in CELLS]
    out = write_library(paths, "tt", tmp_path / "single.lib", "single")
    text = out.read_text()
    assert text.startswith("library (single) {")
    assert "input_voltage_range (1.2, 1.2);" in text


def test_voltage_ranges_in_both_orders():
    low = {"vdd": 1.08, "vddh": 3.6}
    high = {"vdd": 1.32, "vddh": 3.0}
    expected = {"VDD": (1.08, 1.32), "VDDH": (3.0, 3.6), "VSS": (0.0, 0.0)}
    assert voltage_ranges_of([low, high]) == expected
    assert voltage_ranges_of([high, low]) == expected


# NUMBERS AND EXPRESSIONS

@pytest.mark.parametrize("value, text", [
    (0.1234567, "0.123457"), (0.12345649, "0.123456"), (1234567.0, "1.23457e+06"), (25, "25"),
    (3.0, "3"), (-0.0, "0"), (-40, "-40"), (0.0000123456789, "1.23457e-05"),
])
def test_number_has_six_significant_digits(value, text):
    assert number(value) == text


@pytest.mark.parametrize("text, liberty_text, names", [
    ("A", "A", {"A"}),
    ("A & EN", "A & EN", {"A", "EN"}),
    ("A*EN", "A & EN", {"A", "EN"}),
    ("A EN", "A & EN", {"A", "EN"}),
    ("!A | B'", "!A | !B", {"A", "B"}),
    ("(A ^ B) & C", "(A ^ B) & C", {"A", "B", "C"}),
    ("A + B * C", "A | (B & C)", {"A", "B", "C"}),
    ("!(A & B)", "!(A & B)", {"A", "B"}),
])
def test_expressions(text, liberty_text, names):
    tree = parse_expression(text)
    assert format_expression(tree, liberty.LIBERTY_OPERATORS) == liberty_text
    assert expression_names(tree) == names


@pytest.mark.parametrize("text", ["", "A &", "(A", "A )", "A $ B", "& A"])
def test_garbled_expressions_fail(text):
    with pytest.raises(ValueError):
        parse_expression(text)


# BAD INPUT

def _delete(*keys):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        del target[keys[-1]]
    return change


def _set(value, *keys):
    def change(data):
        target = data
        for key in keys[:-1]:
            target = target[key]
        target[keys[-1]] = value
    return change


BAD_CELLS = [
    ("us_lsup_x1", _delete("arcs", 0, "cell_rise"), "arcs[0].cell_rise: missing"),
    ("us_lsup_x1", _delete("corner", "vddh"), "corner.vddh: missing"),
    ("us_lsup_x1", _delete("pins", "A", "rise_capacitance"), "pins.A.rise_capacitance: missing"),
    ("us_lsup_x1", _delete("area"), "area: missing"),
    ("us_lsup_x1", lambda data: data["arcs"][0]["cell_fall"][2].pop(), "arcs[0].cell_fall[2]: expected 7 values"),
    ("us_lsup_x1", lambda data: data["arcs"][0]["cell_fall"][2].append(1.0),
     "arcs[0].cell_fall[2]: expected 7 values (index_2), found 8"),
    ("us_lsup_x1", lambda data: data["arcs"][0]["fall_transition"].pop(), "arcs[0].fall_transition: expected 7 rows"),
    ("us_lsup_x1", _set("fast", "arcs", 0, "rise_transition", 0, 1),
     "arcs[0].rise_transition[0][1]: expected a finite number"),
    ("us_lsup_x1", _set(True, "area"), "area: expected a finite number"),
    ("us_lsup_x1", _set(-1.0, "area"), "area: -1 is below 0"),
    ("us_lsup_x1", _set("VDDX", "pins", "Y", "related_power_pin"), "pins.Y.related_power_pin: 'VDDX' is not one of"),
    ("us_lsup_x1", _set("VSS", "pins", "Y", "related_power_pin"), "pins.Y.related_power_pin: 'VSS' is not one of"),
    ("us_lsup_x1", _set("A &", "pins", "Y", "function"), "pins.Y.function:"),
    ("us_lsup_x1", _set("B", "pins", "Y", "function"), "pins.Y.function: 'B' names B"),
    ("us_lsup_x1", _set("Y", "arcs", 0, "related_pin"), "arcs[0].related_pin: 'Y' is not one of A"),
    ("us_lsup_x1", _set("rising", "arcs", 0, "timing_sense"), "arcs[0].timing_sense"),
    ("us_lsup_x1", _set("LL", "level_shifter", "type"), "level_shifter.type: 'LL' is not one of"),
    ("us_lsup_x1", _set("HL", "level_shifter", "type"), "level_shifter.type: HL but VDD is 1.2 V and VDDH is 3.3 V"),
    ("us_lsdn_x1", _set("LH", "level_shifter", "type"), "level_shifter.type: LH but VDDH is 3.3 V"),
    ("us_lsup_x1", _set([0.0186, 0.0966, 0.0966, 0.3294, 0.6408, 1.263, 2.5074], "index_1"),
     "index_1: not increasing at 0.0966, 0.0966"),
    ("us_lsup_x1", _set({"VDD": 0.0, "VDDH": 0.0}, "leakage", 0, "power"), "leakage[0].power: total 0 pW is not above 0"),
    ("us_lsup_x1", _set({"VDD": 5.0, "VDDH": -5.0}, "leakage", 1, "power"), "leakage[1].power: total 0 pW"),
    ("us_lsup_x1", _set({"VDD": 1.0, "VSS": 2.0}, "leakage", 0, "power"),
     "leakage[0].power.VSS: 'VSS' is not a power pin"),
    ("us_lsdn_x1", lambda data: data["arcs"][0]["rise_energy"].update(VDDH=data["arcs"][0]["rise_energy"]["VDD"]),
     "arcs[0].rise_energy.VDDH: 'VDDH' is not a power pin of us_lsdn_x1"),
    ("us_isolo_x1", lambda data: data["arcs"].pop(1), "arcs: no arc from EN to Y"),
    ("us_isolo_x1", lambda data: data["arcs"].append(data["arcs"][0]),
     "arcs[2]: second arc from A to Y with the same 'when'"),
    ("us_lsup_x1", _set("VSS", "pins", "A", "signal_level"), "pins.A.signal_level: 'VSS' is not one of VDD, VDDH"),
    ("us_isolo_x1", _set(None, "leakage", 2, "when"), "leakage: a state without 'when' beside other states"),
    ("us_fill_dh", _set({"VDD": {"type": "primary_power", "voltage_name": "VDD"}}, "pg_pins"),
     "pg_pins: a cell needs a primary_power and a primary_ground pin"),
    ("us_fill_dh", _set({"type": "primary_ground", "voltage_name": "VDD"}, "pg_pins", "VSS"),
     "pg_pins.VSS: primary_ground pin on voltage VDD"),
    ("us_lsup_x1", _set(float("nan"), "pins", "A", "fall_capacitance"), "pins.A.fall_capacitance: expected a finite number"),
    ("us_isolo_x1", _delete("isolation", "enable"), "isolation.enable: missing"),
    ("us_isolo_x1", _set("B", "isolation", "enable"), "isolation.enable: 'B' is not one of A, EN"),
    ("us_isolo_x1", _set("Y", "isolation", "enable"), "isolation.enable: 'Y' is not one of A, EN"),
    ("us_isolo_x1", _set(2, "isolation", "enable_level"), "isolation.enable_level: expected 0 or 1, found 2"),
    ("us_isolo_x1", _set(True, "isolation", "enable_level"), "isolation.enable_level: expected 0 or 1, found true"),
    ("us_isolo_x1", _set(0.0, "isolation", "clamp"), "isolation.clamp: expected 0 or 1, found 0.0"),
    ("us_isolo_x1", _delete("isolation", "clamp"), "isolation.clamp: missing"),
    ("us_isolo_x1", _set(1, "isolation", "clamp"), "isolation.clamp: Y = A & EN is not 1 at A = 0, EN = 0"),
    ("us_isolo_x1", _set(1, "isolation", "enable_level"), "isolation.clamp: Y = A & EN is not 0 at A = 1, EN = 1"),
    ("us_isolo_x1", _set([], "isolation", "data"), "isolation.data: none, expected the inputs other than EN: A"),
    ("us_isolo_x1", _set(["EN"], "isolation", "data"), "isolation.data: EN, expected the inputs other than EN: A"),
    ("us_isolo_x1", _set(["A", "A"], "isolation", "data"), "isolation.data: A, A, expected"),
    ("us_isolo_x1", _set("A", "isolation", "data"), "isolation.data: expected a list"),
    ("us_isolo_x1", _set(["Q"], "isolation", "data"), "isolation.data[0]: 'Q' is not one of A, EN"),
    ("us_isolo_x1", _set("EN", "isolation"), "isolation: expected an object"),
]


@pytest.mark.parametrize("cell, change, message", BAD_CELLS)
def test_bad_field_fails_naming_file_and_key(characterised, tmp_path, cell, change, message):
    path = characterised / cell / "tt.json"
    edit(path, change)
    out = tmp_path / "lib"
    with pytest.raises(LibertyError) as error:
        write_set(characterised, "central", out)
    assert str(path) in str(error.value)
    assert message in str(error.value)
    assert leftovers(out) == []


def test_small_positive_leakage_passes(characterised, tmp_path):
    path = characterised / "us_lsup_x1" / "tt.json"
    edit(path, _set({"VDD": 5.0, "VDDH": -4.999}, "leakage", 1, "power"))
    assert len(write_set(characterised, "central", tmp_path / "lib")) == 2


def test_garbled_json_fails_naming_file_and_line(characterised, tmp_path):
    path = characterised / "us_isolo_x1" / "ss.json"
    path.write_text(path.read_text()[:400])
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}:\d+: garbled JSON"):
        write_set(characterised, "central", tmp_path / "lib")
    assert leftovers(tmp_path / "lib") == []


def test_cell_missing_at_one_corner(characterised, tmp_path):
    missing = characterised / "us_lsdn_x1" / "ss.json"
    missing.unlink()
    with pytest.raises(LibertyError, match=rf"{re.escape(str(missing))}: missing, so us_lsdn_x1 is not "
                                          r"characterised at corner ss"):
        write_set(characterised, "central", tmp_path / "lib")
    assert leftovers(tmp_path / "lib") == []


def test_named_cell_missing_everywhere(characterised, tmp_path):
    with pytest.raises(LibertyError, match=r"us_lsupen_x1"):
        write_set(characterised, "central", tmp_path / "lib", cells=["us_lsup_x1", "us_lsupen_x1"])


@pytest.mark.parametrize("key, values, shown", [
    ("index_2", [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.4], "0.18, 0.4"),
    ("index_2", [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3000001], "0.18, 0.3000001\\)"),
    ("index_1", [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5073], "1.263, 2.5073"),
    ("index_1", [0.0185, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], "\\(0.0185, 0.0966"),
])
def test_grid_off_the_kit_index_fails(characterised, tmp_path, key, values, shown):
    path = characterised / "us_lsdn_x1" / "tt.json"
    edit(path, _set(values, key))
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: {key}: .*{shown}.* is not the {key} of the "
                                           r"kit's TIMING_DELAY_7x7ds1 and POWER_7x7ds1"):
        write_set(characterised, "central", tmp_path / "lib")
    assert leftovers(tmp_path / "lib") == []


def test_grid_of_another_size_fails(characterised, tmp_path):
    def six_loads(data):
        data["index_2"] = data["index_2"][:6]
        for arc in data["arcs"]:
            for table in liberty.DELAY_TABLES:
                arc[table] = [row[:6] for row in arc[table]]
            for edge in ("rise_energy", "fall_energy"):
                for supply in arc[edge]:
                    arc[edge][supply] = [row[:6] for row in arc[edge][supply]]
    path = characterised / "us_lsup_x1" / "ss.json"
    edit(path, six_loads)
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: index_2: \(0.001, .*, 0.18\) is not"):
        write_set(characterised, "central", tmp_path / "lib")


def test_grid_of_a_cell_without_arcs_is_not_compared(characterised, tmp_path):
    edit(characterised / "us_fill_dh" / "tt.json", _set([0.001, 0.3], "index_2"))
    assert len(write_set(characterised, "central", tmp_path / "lib")) == 2


def test_mismatched_grid_size_fails(characterised, tmp_path):
    path = characterised / "us_lsdn_x1" / "tt.json"
    edit(path, _set([0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18], "index_2"))
    with pytest.raises(LibertyError, match=r"arcs\[0\]\.cell_rise\[0\]: expected 6 values \(index_2\), found 7"):
        write_set(characterised, "central", tmp_path / "lib")


def test_corner_record_mismatch_fails(characterised, tmp_path):
    path = characterised / "us_lsup_x1" / "tt.json"
    edit(path, _set(27, "corner", "temp"))
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: corner.temp: 27.0 differs"):
        write_set(characterised, "central", tmp_path / "lib")


def test_file_of_another_corner_or_cell_fails(characterised, tmp_path):
    path = characterised / "us_lsup_x1" / "ss.json"
    edit(path, _set("ff", "corner", "name"))
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: corner.name: 'ff' in a file named ss"):
        write_set(characterised, "central", tmp_path / "lib")

    edit(path, _set("ss", "corner", "name"))
    edit(path, _set("us_lsdn_x1", "cell"))
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: cell: 'us_lsdn_x1' in the folder of us_lsup_x1"):
        write_set(characterised, "central", tmp_path / "lib")


def test_missing_folder_fails_on_the_command_line(tmp_path, capsys):
    assert liberty.main(["--characterised", str(tmp_path / "none"), "--set", "central",
                         "--out", str(tmp_path / "lib")]) == 1
    assert "characterisation folder not found" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path):
    (tmp_path / "characterise" / "us_lsup_x1").mkdir(parents=True)
    with pytest.raises(LibertyError, match="no cell folders"):
        write_set(tmp_path / "characterise", "central", tmp_path / "lib")


def test_named_cell_without_json_fails(tmp_path):
    (tmp_path / "characterise" / "us_lsup_x1").mkdir(parents=True)
    with pytest.raises(LibertyError, match="no CELL/CORNER.json files"):
        write_set(tmp_path / "characterise", "central", tmp_path / "lib", cells=["us_lsup_x1"])


def test_run_folders_beside_the_cells_are_skipped(characterised, tmp_path):
    (characterised / "work" / "us_lsup_x1" / "tt").mkdir(parents=True)
    write_set(characterised, "central", tmp_path / "lib")
    assert sorted(path.name for path in (tmp_path / "lib").iterdir())


def test_fill_may_leak_nothing(characterised, tmp_path):
    path = characterised / "us_fill_dh" / "tt.json"
    edit(path, lambda data: data["leakage"][0]["power"].update({"VDD": 0.0}))
    load_cell(path)


@pytest.mark.parametrize("value", [0.0, -1.0])
def test_a_conditional_state_must_leak(characterised, value):
    path = characterised / "us_isolo_x1" / "tt.json"

    def zero(data):
        for supply in data["leakage"][0]["power"]:
            data["leakage"][0]["power"][supply] = value
    edit(path, zero)
    with pytest.raises(LibertyError, match="not above 0"):
        load_cell(path)


def test_unreadable_json_path_fails(tmp_path):
    with pytest.raises(LibertyError, match=r"nothing.json: cannot read"):
        load_cell(tmp_path / "nothing.json")
