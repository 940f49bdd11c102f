import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from usableshift import port_domain
from usableshift.port_domain import KitPin, read_kit_lef

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "port_domain"
FIXTURES = Path(__file__).parent / "fixtures" / "port_domain"
EDITS = {edit["name"]: edit for edit in tomllib.loads((CASES / "edits.toml").read_text())["edit"]}
EDITED = {}  # the folder that the edited netlists are written to, once a session


def make_command(*variables):
    """The words of the check-port-domain recipe as make would run it with these variables."""
    # Under make test the outer make's flags would reach this one, so they are left out.
    outer = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"}
    environment = {name: value for name, value in os.environ.items() if name not in outer}
    done = subprocess.run(["make", "--no-print-directory", "-n", "check-port-domain", *variables], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return [word for word in done.stdout.split() if word != "\\"]


def kit_lef_of(words):
    return Path(words[words.index("--kit-lef") + 1])


KIT_LEF = kit_lef_of(make_command())


@pytest.fixture(scope="module", autouse=True)
def edited_netlists(tmp_path_factory):
    """Each case of edits.toml as a netlist file: clean.v with its one line changed."""
    folder = tmp_path_factory.mktemp("port_domain")
    clean = (CASES / "clean.v").read_text().splitlines()
    for name, edit in EDITS.items():
        lines = list(clean)
        assert lines[edit["line"] - 1] == edit["old"], f"edits.toml: case {name} no longer matches line {edit['line']} of clean.v"
        lines[edit["line"] - 1:edit["line"]] = edit["new"].split("\n") if edit["new"] else []
        (folder / name).write_text("\n".join(lines) + "\n")
    EDITED["folder"] = folder


def case(name):
    return EDITED["folder"] / name if name in EDITS else CASES / name


def run(capsys, netlist, domains="clean.toml", *options):
    code = port_domain.main(["--netlist", str(case(netlist)), "--domains", str(CASES / domains), "--kit-lef", str(KIT_LEF), *options])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def problems(lines):
    return [line.removeprefix("problem: ") for line in lines if line.startswith("problem: ")]


def line_of(name, text):
    found = [number for number, line in enumerate(case(name).read_text().splitlines(), 1) if text in line]
    assert len(found) == 1, (name, text, found)
    return found[0]


def last_line(name):
    return len(case(name).read_text().splitlines())


# CLEAN BLOCKS

CLEAN_PORTS = [
    "port en_h  meets upen0/EN (us_lsupen_x1 input VDDH)  ok",
    "port tx_h  meets upen0/Y (us_lsupen_x1 output VDDH)  ok",
    "port \\mon_h[0] (= mon_int)  meets up0/Y (us_lsup_x1 output VDDH)  ok",
    "port ctrl_h[1]  meets \\dn[1]/A (us_lsdn_x1 input VDDH)  ok",
    "port ctrl_h[0]  meets \\dn[0]/A (us_lsdn_x1 input VDDH)  ok",
]


def test_clean_block_passes(capsys):
    code, lines, error = run(capsys, "clean.v")
    assert code == 0, lines
    assert error == ""
    assert lines == CLEAN_PORTS + [
        "supply VDDH  meets up0/VDDH (us_lsup_x1 power VDDH), upen0/VDDH (us_lsupen_x1 power VDDH), port VDDH  ok",
        "port-domain: 5 high ports, all passed",
    ]


def test_clean_block_without_supply_pins_fails_and_says_so(capsys):
    code, lines, _ = run(capsys, "clean_no_supply.v")
    assert code == 1, lines
    assert lines[:len(CLEAN_PORTS) + 1] == CLEAN_PORTS + [
        "supply VDDH  absent (no net VDDH and no usableshift VDDH supply pin in the netlist)"]
    assert problems(lines) == ["supply VDDH: up0, upen0 need VDDH, and the netlist has no supply pins to show what it reaches"]
    assert lines[-1] == "port-domain: FAILED (1 problem)"


def test_clean_block_as_openroad_writes_it_passes(capsys):
    code, lines, _ = run(capsys, FIXTURES / "clean_openroad.v")
    assert code == 0, lines
    assert lines == CLEAN_PORTS + [
        "supply VDDH  meets up0/VDDH (us_lsup_x1 power VDDH), upen0/VDDH (us_lsupen_x1 power VDDH), port VDDH  ok",
        "port-domain: 5 high ports, all passed",
    ]


def test_escaped_scalar_is_not_the_bus_bit_of_the_same_spelling(capsys):
    code, lines, _ = run(capsys, "names.v", "names.toml")
    assert code == 0, lines
    assert lines == [
        "port ctrl_h[1]  meets \\dn[1]/A (us_lsdn_x1 input VDDH)  ok",
        "port ctrl_h[0]  meets \\dn[0]/A (us_lsdn_x1 input VDDH)  ok",
        "port y_h[2] (= up_y[1])  meets \\up[1]/Y (us_lsup_x1 output VDDH)  ok",
        "port y_h[1] (= up_y[0])  meets \\up[0]/Y (us_lsup_x1 output VDDH)  ok",
        "supply VDDH  meets \\up[0]/VDDH (us_lsup_x1 power VDDH), \\up[1]/VDDH (us_lsup_x1 power VDDH), port VDDH  ok",
        "port-domain: 4 high ports, all passed",
    ]


def test_single_bits_in_the_domains_file_leave_the_other_bits_low(capsys):
    code, lines, _ = run(capsys, "names.v", "names_bits.toml")
    assert code == 1
    assert lines[:2] == [
        "port ctrl_h[1]  meets \\dn[1]/A (us_lsdn_x1 input VDDH)  ok",
        "port y_h[2] (= up_y[1])  meets \\up[1]/Y (us_lsup_x1 output VDDH)  ok",
    ]
    domains = CASES / "names_bits.toml"
    assert problems(lines) == [
        f"net ctrl_h[0]: the 3.3 V net reaches port ctrl_h[0], which is not high in {domains}",
        f"net y_h[1] (= up_y[0]): the 3.3 V net reaches port y_h[1], which is not high in {domains}",
    ]
    assert lines[-1] == "port-domain: FAILED (2 problems)"


# RULES JUST BROKEN

BROKEN = {
    "kit_on_high_port.v": [
        "net en_h: out_buf1/A (sg13g2_buf_1 input) is a kit cell pin on a 3.3 V net",
    ],
    "kit_on_shifter_output.v": [
        "net \\mon_h[0] (= mon_int): out_buf1/A (sg13g2_buf_1 input) is a kit cell pin on a 3.3 V net",
    ],
    "lsdn_output_on_high_port.v": [
        "net tx_h: \\dn[1]/Y (us_lsdn_x1 output VDD) is a VDD pin on a 3.3 V net",
    ],
    "high_port_meets_nothing.v": [
        "net ctrl_h[1]: high port ctrl_h[1] meets no usableshift VDDH pin",
    ],
    "high_joined_to_low_port.v": [
        "net tx_h (= q[1]): out_buf1/X (sg13g2_buf_1 output) is a kit cell pin on a 3.3 V net",
        "net tx_h (= q[1]): joins high port tx_h to port q[1], which is not high",
    ],
    "vddh_on_kit_cell.v": [
        "net VDDH: in_buf/VDD (sg13g2_buf_1 power) is a kit cell pin on a 3.3 V supply net",
    ],
    "unknown_cell.v": [
        "instance out_buf1 (line {out_buf1}): unknown cell nokit_buf_1, neither a kit cell of sg13g2_stdcell.lef "
        "nor a cell of cells.toml (pins: A on iso1_y, X on q[1], VDD on VDD, VSS on VSS)",
    ],
    "unknown_kit_cell.v": [
        "instance out_buf1 (line {out_buf1}): unknown cell sg13g2_buf_9, neither a kit cell of sg13g2_stdcell.lef "
        "nor a cell of cells.toml (pins: A on iso1_y, X on q[1], VDD on VDD, VSS on VSS)",
    ],
    "unknown_pin.v": [
        "net clk_buf: up0/D (line {up0}): us_lsup_x1 has no pin D in cells.toml",
    ],
    "constant_on_high_pin.v": [
        "net en_h: high port en_h meets no usableshift VDDH pin",
        "constant 1'b1 (line {constant}) ties upen0/EN (us_lsupen_x1 input VDDH) on a 3.3 V net, "
        "and the level of a constant is not known",
    ],
}


@pytest.mark.parametrize("name", BROKEN)
def test_each_rule_just_broken_fails(capsys, name):
    code, lines, error = run(capsys, name)
    assert code == 1, lines
    assert error == ""
    marks = {"out_buf1": " out_buf1 (", "up0": " up0 (", "constant": "1'b1"}
    expected = [problem.format(**{mark_name: line_of(name, mark) for mark_name, mark in marks.items() if f"{{{mark_name}}}" in problem})
                for problem in BROKEN[name]]
    assert problems(lines) == expected
    assert lines[-1] == f"port-domain: FAILED ({len(expected)} problem{'' if len(expected) == 1 else 's'})"


def test_each_edit_changes_one_line_of_the_clean_block():
    assert set(BROKEN) | {"unclosed_instance.v", "no_endmodule.v", "undeclared_net.v", "bus_width.v"} <= set(EDITS)
    for name, edit in EDITS.items():
        assert edit["new"].count("\n") <= 1, name
        assert not (CASES / name).exists(), f"{name} is both an edit and a file"


def test_the_failing_port_line_shows_what_it_meets(capsys):
    _, lines, _ = run(capsys, "high_port_meets_nothing.v")
    assert "port ctrl_h[1]  meets nothing  FAIL" in lines
    _, lines, _ = run(capsys, "kit_on_high_port.v")
    assert "port en_h  meets upen0/EN (us_lsupen_x1 input VDDH), out_buf1/A (sg13g2_buf_1 input)  FAIL" in lines


def test_vddh_found_by_the_supply_pin_when_the_net_has_another_name(capsys):
    code, lines, _ = run(capsys, "vddh_strap.v", "vddh_strap.toml")
    assert code == 1
    assert "supply vddh_strap  meets up0/VDDH (us_lsup_x1 power VDDH), tie/L_HI (sg13g2_tiehi output)  FAIL" in lines
    assert problems(lines) == ["net vddh_strap: tie/L_HI (sg13g2_tiehi output) is a kit cell pin on a 3.3 V supply net"]


def test_vddh_found_by_its_name_when_no_usableshift_pin_is_on_it(capsys):
    code, lines, _ = run(capsys, "vddh_named.v", "vddh_strap.toml")
    assert code == 1
    assert "supply VDDH  meets stray/A (sg13g2_inv_1 input), port VDDH  FAIL" in lines
    assert problems(lines) == ["net VDDH: stray/A (sg13g2_inv_1 input) is a kit cell pin on a 3.3 V supply net"]


def test_a_shifter_output_on_a_port_left_out_of_the_domains_file_fails(capsys):
    code, lines, _ = run(capsys, "clean.v", "missing_port.toml")
    assert code == 1
    assert problems(lines) == [
        f"net tx_h: the 3.3 V net reaches port tx_h, which is not high in {CASES / 'missing_port.toml'}"]


def test_a_high_name_that_is_no_port_fails(capsys):
    code, lines, _ = run(capsys, "clean.v", "not_a_port.toml")
    assert code == 1
    assert problems(lines) == [f"{CASES / 'not_a_port.toml'}:2: high port rx_h is not a port of module pd_clean"]


# BOTH ORDERS

def test_every_problem_is_listed_in_both_orders_of_two_instances(capsys):
    found = {}
    for name in ("order_ab.v", "order_ba.v"):
        code, lines, _ = run(capsys, name)
        assert code == 1
        assert lines[-1] == "port-domain: FAILED (2 problems)"
        found[name] = problems(lines)
    assert line_of("order_ab.v", " iso1 (") < line_of("order_ab.v", " out_buf1 (")
    assert line_of("order_ba.v", " iso1 (") > line_of("order_ba.v", " out_buf1 (")
    assert sorted(found["order_ab.v"]) == sorted(found["order_ba.v"]) == [
        "net tx_h: iso1/EN (us_isolo_x1 input VDD) is a VDD pin on a 3.3 V net",
        "net tx_h: out_buf1/A (sg13g2_buf_1 input) is a kit cell pin on a 3.3 V net",
    ]


# GARBLED AND MISSING INPUTS

def expect_error(capsys, arguments, path, line, text):
    if "--kit-lef" not in arguments:
        arguments = [*arguments, "--kit-lef", str(KIT_LEF)]
    code = port_domain.main(arguments)
    captured = capsys.readouterr()
    assert code == 2, captured.out
    where = f"{path}:{line}: " if line else f"{path}: "
    assert captured.err == f"port-domain: error: {where}{text}\n"
    assert captured.out == "port-domain: ERROR, nothing checked\n"


NETLIST_ERRORS = [
    ("unclosed_instance.v", lambda: line_of("unclosed_instance.v", " us_fill_dh fill0"),
     "found us_fill_dh where ',' or ')' was expected in the connections of instance out_buf1 (line {})",
     lambda: line_of("unclosed_instance.v", " out_buf1 (")),
    ("no_endmodule.v", lambda: last_line("no_endmodule.v"),
     "the file ends inside module pd_clean (line {}), which has no endmodule", lambda: 1),
    ("truncated.v", lambda: last_line("truncated.v"),
     "the file ends where '.' in the connections of instance upen0 (line {}) was expected",
     lambda: line_of("truncated.v", " upen0 (")),
    ("undeclared_net.v", lambda: line_of("undeclared_net.v", "clk_bfu"), "net clk_bfu is not declared", lambda: None),
    ("bus_width.v", lambda: line_of("bus_width.v", "assign q ="), "assign joins 2 bits to 1", lambda: None),
]


@pytest.mark.parametrize("name, line, text, other", NETLIST_ERRORS, ids=[name for name, *_ in NETLIST_ERRORS])
def test_garbled_netlist_fails_naming_the_file_and_line(capsys, name, line, text, other):
    path = case(name)
    expect_error(capsys, ["--netlist", str(path), "--domains", str(CASES / "clean.toml")],
                 path, line(), text.format(other()))


def test_missing_netlist_fails(capsys):
    path = CASES / "nothing.v"
    expect_error(capsys, ["--netlist", str(path), "--domains", str(CASES / "clean.toml")], path, None, "no such netlist")


DOMAINS_ERRORS = [
    ("garbled.toml", 5, "Unclosed array (column 5)"),
    ("not_a_list.toml", 2, "high is not a list of port names"),
    ("unknown_key.toml", 2, "unknown key low (known: high)"),
    ("empty.toml", 2, "high lists no port, so there is nothing to check"),
]


@pytest.mark.parametrize("name, line, text", DOMAINS_ERRORS, ids=[name for name, *_ in DOMAINS_ERRORS])
def test_garbled_domains_file_fails_naming_the_file_and_line(capsys, name, line, text):
    path = CASES / name
    expect_error(capsys, ["--netlist", str(CASES / "clean.v"), "--domains", str(path)], path, line, text)


def test_missing_domains_file_fails(capsys):
    path = CASES / "nothing.toml"
    expect_error(capsys, ["--netlist", str(CASES / "clean.v"), "--domains", str(path)], path, None, "no such domains file")


def test_garbled_and_missing_kit_lef_fail(capsys):
    arguments = ["--netlist", str(CASES / "clean.v"), "--domains", str(CASES / "clean.toml"), "--kit-lef"]
    path = CASES / "kit_unclosed.lef"
    expect_error(capsys, [*arguments, str(path)], path, 2, "MACRO sg13g2_buf_1 has no END sg13g2_buf_1")
    path = CASES / "nothing.lef"
    expect_error(capsys, [*arguments, str(path)], path, None, "no such LEF")


def test_missing_cell_description_fails(capsys):
    code = port_domain.main(["--netlist", str(CASES / "clean.v"), "--domains", str(CASES / "clean.toml"),
                             "--kit-lef", str(KIT_LEF), "--cells", str(CASES / "nothing_cells.toml")])
    captured = capsys.readouterr()
    assert code == 2
    assert captured.err == f"port-domain: error: {CASES / 'nothing_cells.toml'}: no such file\n"


# KIT LEF

def test_kit_pins_come_from_the_kit_lef():
    kit = read_kit_lef(KIT_LEF)
    assert kit.cells["sg13g2_buf_1"] == {"A": KitPin("input", "signal"), "X": KitPin("output", "signal"),
                                         "VDD": KitPin("inout", "power"), "VSS": KitPin("inout", "ground")}
    assert "CatenaDesignType" not in kit.cells
    assert all(name.startswith("sg13g2_") for name in kit.cells)


# COMMAND

@pytest.mark.parametrize("name, code", [("clean.v", 0), ("kit_on_high_port.v", 1), ("nothing.v", 2)])
def test_command_exit_codes_and_no_files_written(tmp_path, name, code):
    done = subprocess.run([sys.executable, "-m", "usableshift.port_domain", "--netlist", str(case(name)),
                           "--domains", str(CASES / "clean.toml"), "--kit-lef", str(KIT_LEF)],
                          cwd=tmp_path, env=os.environ | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True, timeout=60)
    assert done.returncode == code, done.stdout + done.stderr
    assert list(tmp_path.iterdir()) == []


def test_make_target_takes_the_netlist_from_its_variable():
    words = make_command()
    assert words[:-1] == [
        ".venv/bin/python", "-m", "usableshift.port_domain",
        "--netlist", "build/rowtest_central/6_final_power.v",
        "--domains", "block/rowtest_central/domains.toml",
        "--kit-lef"]
    assert words[-1].endswith("/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef")
    words = make_command("ROWTEST_NETLIST=other/6_final.v")
    assert words[words.index("--netlist") + 1] == "other/6_final.v"


def test_the_kit_lef_comes_from_the_flows_platform(tmp_path, capsys):
    flow = tmp_path / "noflow"
    path = kit_lef_of(make_command(f"ORFS_FLOW={flow}"))
    assert path == flow / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_stdcell.lef"
    expect_error(capsys, ["--netlist", str(CASES / "clean.v"), "--domains", str(CASES / "clean.toml"), "--kit-lef", str(path)],
                 path, None, "no such LEF")


def test_the_command_needs_the_kit_lef(capsys):
    with pytest.raises(SystemExit) as stopped:
        port_domain.main(["--netlist", str(CASES / "clean.v"), "--domains", str(CASES / "clean.toml")])
    assert stopped.value.code == 2
    assert "the following arguments are required: --kit-lef" in capsys.readouterr().err
