import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUN = ROOT / "build" / "lsup_sizing"
REPORT = STUDY / "report.md"
LSUP_CELL = ROOT / "cells" / "us_lsup_x1.spice"
LSDN_CELL = ROOT / "cells" / "us_lsdn_x1.spice"
COMMAND = ".venv/bin/python studies/lsup_sizing/sweep.py"

WORKERS = 2
TIMEOUT = 600


class SweepError(Exception):
    pass


# OPERATING POINTS
@dataclass(frozen=True)
class Point:
    name: str
    hv_section: str
    lv_section: str
    vdd: float
    vddh: float
    temperature: int

    @property
    def label(self):
        return f"{self.name} {self.hv_section} {self.temperature} C"

    @property
    def tag(self):
        return f"{self.name}_{self.hv_section}_{self.temperature}".replace("-", "m")


# ss_skew keeps the thin devices at mos_ss in both thick sections.
POINTS = tuple(
    [Point("ss_skew", hv, "mos_ss", 1.08, 3.60, t) for hv in ("mos_ss", "mos_sf") for t in (-40, 25, 125)]
    + [
        Point("tt", "mos_tt", "mos_tt", 1.20, 3.30, 25),
        Point("ss", "mos_ss", "mos_ss", 1.08, 3.00, 125),
        Point("ff", "mos_ff", "mos_ff", 1.32, 3.60, -40),
    ]
)
TT = POINTS[6]
SS = POINTS[7]

# Input high of the down-shifter is the VDDH of the corner, and 3.3 V as well.
LSDN_POINTS = (
    (POINTS[6], 3.30),
    (POINTS[7], 3.00),
    (POINTS[7], 3.30),
    (POINTS[8], 3.60),
    (POINTS[8], 3.30),
)

# SIZING RULE
MARGIN_LIMIT = 2.0
MARGIN_TARGET = 2.2
# About 10% over sg13g2_LevelUp's tt fall delay in the same deck (about 640 ps).
FALL_DELAY_LIMIT = 700e-12

# The kit's thick-device defaults for source/drain length (z1 at the ends,
# z2 between fingers) turn W and L into a diffusion footprint.
END_LENGTH = 0.34
SHARED_LENGTH = 0.38

PULLDOWN_LENGTH = 0.45
# Finger widths reach the drawn cell's 1.8 um.
PULLDOWN_FINGER_WIDTHS = tuple(round(0.5 + 0.1 * step, 2) for step in range(14))
PULLDOWN_FINGERS = (1, 2, 3, 4)
PULLDOWN_WIDTH_MAX = 6.0
LOAD_WIDTHS = (0.3, 0.4, 0.5)
LOAD_LENGTHS = (0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.0)
BATCH = 16

# PROBE FIGURES
# Pull-down 1.0/0.45 and load 0.3/0.45 at VDD 1.08 V, VDDH 3.6 V, from the Skew probe note, section Results.
PROBE = {
    ("mos_ss", -40): (32.86, 68.59),
    ("mos_ss", 25): (27.26, 59.11),
    ("mos_ss", 125): (23.05, 47.27),
    ("mos_sf", -40): (39.43, 93.88),
    ("mos_sf", 25): (32.43, 80.02),
    ("mos_sf", 125): (26.89, 62.61),
}
PROBE_PULLDOWN_WIDTH = 1.0
PROBE_LOAD_WIDTH = 0.3
PROBE_LOAD_LENGTH = 0.45
PROBE_TOLERANCE = 0.006
SWEEP_TOLERANCE = 0.002
FINGER_TOLERANCE = 0.03
SPLIT_TOLERANCE = 0.05
HAND_TOLERANCE = 0.4

TRAN_RESULTS = (
    "low1", "high1", "low2", "high2", "low3", "high3", "low4",
    "rise_delay", "fall_delay", "rise_time", "fall_time",
)
HALF_PERIOD = 10e-9


# DEVICES
@dataclass(frozen=True)
class Device:
    width: float
    length: float
    fingers: int = 1


@dataclass(frozen=True)
class Pulldown:
    finger_width: float
    fingers: int

    @property
    def width(self):
        return round(self.finger_width * self.fingers, 3)

    @property
    def footprint(self):
        return footprint(self.finger_width, self.fingers, PULLDOWN_LENGTH)


@dataclass(frozen=True)
class Load:
    width: float
    length: float

    @property
    def footprint(self):
        return footprint(self.width, 1, self.length)


def footprint(finger_width, fingers, length):
    return finger_width * (fingers * length + 2 * END_LENGTH + (fingers - 1) * SHARED_LENGTH)


def core_footprint(pulldown, load):
    return 2 * pulldown.footprint + 2 * load.footprint


def core_area(pulldown, load):
    return 2 * (pulldown.width * PULLDOWN_LENGTH + load.width * load.length)


def pulldown_candidates():
    return [
        Pulldown(width, fingers)
        for width in PULLDOWN_FINGER_WIDTHS
        for fingers in PULLDOWN_FINGERS
        if width * fingers <= PULLDOWN_WIDTH_MAX + 1e-9
    ]


def load_candidates():
    return [Load(width, length) for width in LOAD_WIDTHS for length in LOAD_LENGTHS]


def number(value):
    return f"{value:g}"


# TEMPLATES
def render(template, values):
    text = template.read_text()
    for key, value in values.items():
        marker = f"@{key}@"
        if marker not in text:
            raise SweepError(f"{template}: no {marker} to fill")
        text = text.replace(marker, str(value))
    left = re.search(r"@[A-Z_]+@", text)
    if left:
        line = text.count("\n", 0, left.start()) + 1
        raise SweepError(f"{template}: line {line}: {left.group(0)} was not filled")
    return text


def write_atomic(path, text):
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


# NGSPICE
def prepare_run():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SweepError(f"{spiceinit}: missing")
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    if RUN.exists():
        shutil.rmtree(RUN)
    RUN.mkdir(parents=True)
    shutil.copy(spiceinit, RUN / ".spiceinit")


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    for line in result.stdout.splitlines():
        found = re.search(r"ngspice-\S+", line)
        if found:
            return found.group(0)
    raise SweepError("ngspice -v printed no version")


def run_deck(name, text):
    deck = RUN / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=RUN, env=environment, capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        raise SweepError(f"{deck}: ngspice took longer than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (RUN / f"{name}.out").write_text(output)
    if result.returncode != 0:
        raise SweepError(f"{deck}: ngspice exited with {result.returncode}, see {name}.out")
    for line in output.splitlines():
        if line.lower().startswith("error"):
            raise SweepError(f"{deck}: ngspice reported '{line.strip()}'")
    return output


def run_decks(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, name, text) for name, text in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def parse_float(text, source, line_number):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{source}: line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{source}: line {line_number}: '{text}' is not finite")
    return value


# DC CURRENTS
def dc_deck(hv_section, vdd, vddh, temperatures, pulldowns, loads):
    middle = vddh / 2
    devices = []
    prints = []
    for index, pulldown in enumerate(pulldowns):
        devices.append(f"Vpulldown{index} pulldown{index} 0 {number(middle)}")
        devices.append(
            f"Xpulldown{index} pulldown{index} vdd 0 0 sg13_hv_nmos "
            f"w={number(pulldown.width)}u l={number(PULLDOWN_LENGTH)}u ng={pulldown.fingers}"
        )
        prints.append(f"  let current = -1e6 * i(vpulldown{index})")
        prints.append(f'  echo "pulldown {index} $temperature $&current"')
    for index, load in enumerate(loads):
        devices.append(f"Vload{index} load{index} 0 {number(middle)}")
        devices.append(
            f"Xload{index} load{index} 0 vddh vddh sg13_hv_pmos "
            f"w={number(load.width)}u l={number(load.length)}u ng=1"
        )
        prints.append(f"  let current = 1e6 * i(vload{index})")
        prints.append(f'  echo "load {index} $temperature $&current"')
    return render(STUDY / "core_dc.sp.in", {
        "HV_SECTION": hv_section,
        "VDD": number(vdd),
        "VDDH": number(vddh),
        "DEVICES": "\n".join(devices),
        "TEMPERATURES": " ".join(str(t) for t in temperatures),
        "PRINTS": "\n".join(prints),
    })


def parse_dc(output, source, counts, temperatures):
    currents = {}
    for line_number, line in enumerate(output.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in counts:
            continue
        if len(fields) != 4:
            raise SweepError(f"{source}: line {line_number}: garbled '{line.strip()}'")
        kind = fields[0]
        try:
            index = int(fields[1])
            temperature = int(fields[2])
        except ValueError:
            raise SweepError(f"{source}: line {line_number}: garbled '{line.strip()}'") from None
        if not 0 <= index < counts[kind] or temperature not in temperatures:
            raise SweepError(f"{source}: line {line_number}: unexpected '{line.strip()}'")
        value = parse_float(fields[3], source, line_number)
        if value <= 0:
            raise SweepError(f"{source}: line {line_number}: current {value} uA is not positive")
        key = (kind, index, temperature)
        if key in currents:
            raise SweepError(f"{source}: line {line_number}: second value for {kind} {index} at {temperature} C")
        currents[key] = value
    for kind, count in counts.items():
        for index in range(count):
            for temperature in temperatures:
                if (kind, index, temperature) not in currents:
                    raise SweepError(f"{source}: no value for {kind} {index} at {temperature} C")
    return currents


def dc_groups(points):
    groups = {}
    for point in points:
        key = (point.hv_section, point.vdd, point.vddh)
        groups.setdefault(key, []).append(point.temperature)
    return groups


def sweep_currents(pulldowns, loads):
    groups = dc_groups(POINTS)
    jobs = {}
    for index, ((hv_section, vdd, vddh), temperatures) in enumerate(groups.items()):
        jobs[f"dc{index}"] = dc_deck(hv_section, vdd, vddh, temperatures, pulldowns, loads)
    outputs = run_decks(jobs)
    counts = {"pulldown": len(pulldowns), "load": len(loads)}
    table = {}
    for index, ((hv_section, vdd, vddh), temperatures) in enumerate(groups.items()):
        name = f"dc{index}"
        currents = parse_dc(outputs[name], RUN / f"{name}.out", counts, temperatures)
        for point in POINTS:
            if (point.hv_section, point.vdd, point.vddh) != (hv_section, vdd, vddh):
                continue
            table[point] = (
                [currents[("pulldown", i, point.temperature)] for i in range(len(pulldowns))],
                [currents[("load", i, point.temperature)] for i in range(len(loads))],
            )
    return table


# MARGINS
def margins(table, pulldown_index, load_index):
    return {point: pulls[pulldown_index] / holds[load_index] for point, (pulls, holds) in table.items()}


def worst(margin_by_point):
    if not margin_by_point:
        raise SweepError("no points to judge")
    return min(margin_by_point.items(), key=lambda item: item[1])


def ranked_cores(table, pulldowns, loads, target):
    passing = []
    for pulldown_index, pulldown in enumerate(pulldowns):
        for load_index, load in enumerate(loads):
            _, least = worst(margins(table, pulldown_index, load_index))
            if least >= target:
                area = round(core_area(pulldown, load), 6)
                passing.append((area, pulldown.fingers, -least, pulldown_index, load_index))
    passing.sort()
    return [(pulldown_index, load_index) for *_, pulldown_index, load_index in passing]


def smallest_per_load(table, pulldowns, loads, target):
    rows = []
    for load_index, load in enumerate(loads):
        if load.width != LOAD_WIDTHS[0]:
            continue
        best = None
        for pulldown_index, pulldown in enumerate(pulldowns):
            point, least = worst(margins(table, pulldown_index, load_index))
            if least < target:
                continue
            key = (round(core_area(pulldown, load), 6), pulldown.fingers, -least)
            if best is None or key < best[0]:
                best = (key, pulldown_index, point, least)
        if best is None:
            rows.append((load_index, None, None, None))
        else:
            rows.append((load_index, best[1], best[2], best[3]))
    return rows


# NETLISTS
@dataclass(frozen=True)
class Core:
    pulldown: Pulldown
    load: Load
    input_inverter: tuple
    output_inverter: tuple
    first_inverter: tuple = None  # from xb to yb; without it Y is taken from x, as in the first drawing


# First stage of the kit's sg13g2_buf_1 netlist
BUF_1_INPUT = (Device(0.55, 0.13), Device(0.84, 0.13))

# us_lsup_x1's pick in the balance study, whose core the redrawn cell carries
BALANCE_CORE = (Pulldown(1.8, 3), Load(0.3, 0.45))


def device_line(name, drain, gate, source, bulk, model, device):
    return (
        f"{name} {drain} {gate} {source} {bulk} {model} "
        f"w={number(device.width)}u l={number(device.length)}u ng={device.fingers}"
    )


def thick_inverter(comment, index, output, node, devices):
    n, p = devices
    return [
        f"* {comment}",
        device_line(f"XMN{index}", output, node, "VSS", "VSS", "sg13_hv_nmos", n),
        device_line(f"XMP{index}", output, node, "VDDH", "VDDH", "sg13_hv_pmos", p),
    ]


def lsup_netlist(core):
    input_n, input_p = core.input_inverter
    pull = Device(core.pulldown.width, PULLDOWN_LENGTH, core.pulldown.fingers)
    load = Device(core.load.width, core.load.length)
    lines = [
        "* us_lsup_x1: Y = A, from a VDD-level input to a VDDH-level output",
        ".subckt us_lsup_x1 A Y VDD VDDH VSS",
        "* input inverter",
        device_line("XMN3", "an", "A", "VSS", "VSS", "sg13_lv_nmos", input_n),
        device_line("XMP3", "an", "A", "VDD", "VDD", "sg13_lv_pmos", input_p),
        "* pull-downs",
        device_line("XMN1", "x", "A", "VSS", "VSS", "sg13_hv_nmos", pull),
        device_line("XMN2", "xb", "an", "VSS", "VSS", "sg13_hv_nmos", pull),
        "* cross-coupled loads",
        device_line("XMP1", "x", "xb", "VDDH", "VDDH", "sg13_hv_pmos", load),
        device_line("XMP2", "xb", "x", "VDDH", "VDDH", "sg13_hv_pmos", load),
    ]
    if core.first_inverter is None:
        lines += thick_inverter("output inverter", 4, "Y", "x", core.output_inverter)
    else:
        lines += thick_inverter("first inverter, from xb", 4, "yb", "xb", core.first_inverter)
        lines += thick_inverter("output inverter", 5, "Y", "yb", core.output_inverter)
    lines.append(".ends us_lsup_x1")
    return "\n".join(lines) + "\n"


def lsdn_netlist(thick, thin):
    lines = [
        "* us_lsdn_x1: Y = A, from a VDDH-level input to a VDD-level output",
        ".subckt us_lsdn_x1 A Y VDD VSS",
        "* thick input inverter on VDD",
        device_line("XMN1", "ab", "A", "VSS", "VSS", "sg13_hv_nmos", thick[0]),
        device_line("XMP1", "ab", "A", "VDD", "VDD", "sg13_hv_pmos", thick[1]),
        "* output inverter",
        device_line("XMN2", "Y", "ab", "VSS", "VSS", "sg13_lv_nmos", thin[0]),
        device_line("XMP2", "Y", "ab", "VDD", "VDD", "sg13_lv_pmos", thin[1]),
        ".ends us_lsdn_x1",
    ]
    return "\n".join(lines) + "\n"


def parse_netlist(text, source):
    header = None
    devices = {}
    line_numbers = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword in (".subckt", ".ends"):
            if keyword in line_numbers:
                raise SweepError(f"{source}: line {line_number}: second {keyword} line")
            line_numbers[keyword] = line_number
            if keyword == ".subckt":
                header = tuple(fields[1:])
        elif keyword.startswith("x"):
            if len(fields) < 6:
                raise SweepError(f"{source}: line {line_number}: garbled device '{line.strip()}'")
            if fields[0] in devices:
                raise SweepError(
                    f"{source}: line {line_number}: second {fields[0]}, the first is on line {line_numbers[fields[0]]}"
                )
            parameters = {}
            for field in fields[6:]:
                key, equals, value = field.partition("=")
                if not equals or not value:
                    raise SweepError(f"{source}: line {line_number}: garbled parameter '{field}'")
                parameters[key.lower()] = value.lower()
            devices[fields[0]] = (tuple(fields[1:5]), fields[5], tuple(sorted(parameters.items())))
            line_numbers[fields[0]] = line_number
        else:
            raise SweepError(f"{source}: line {line_number}: unexpected '{line.strip()}'")
    if header is None:
        raise SweepError(f"{source}: no .subckt line")
    if ".ends" not in line_numbers:
        raise SweepError(f"{source}: no .ends line")
    return header, devices, line_numbers


def read_netlist(path):
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    return parse_netlist(path.read_text(), path)


def device_text(name, device):
    nodes, model, parameters = device
    return " ".join([name, *nodes, model] + [f"{key}={value}" for key, value in parameters])


def parameter_values(parameters):
    values = {}
    for key, text in parameters:
        values[key] = text
        quantity = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text)
        if quantity:
            try:
                values[key] = (float(quantity.group(1)), quantity.group(2))
            except ValueError:
                pass
    return values


def same_device(found, expected):
    # 1.0u and 1u are the same width, so values are compared as numbers with their units
    return found[:2] == expected[:2] and parameter_values(found[2]) == parameter_values(expected[2])


def check_committed(path, expected_text):
    if not path.is_file():
        raise SweepError(f"{path}: missing, expected:\n{expected_text}")
    header, devices, line_numbers = parse_netlist(path.read_text(), path)
    expected_header, expected_devices, _ = parse_netlist(expected_text, "expected netlist")
    if header != expected_header:
        raise SweepError(
            f"{path}: line {line_numbers['.subckt']}: '.subckt {' '.join(header)}', "
            f"expected '.subckt {' '.join(expected_header)}'"
        )
    for name, expected in expected_devices.items():
        if name not in devices:
            raise SweepError(f"{path}: line {line_numbers['.ends']}: no device {name} before .ends")
        if not same_device(devices[name], expected):
            raise SweepError(
                f"{path}: line {line_numbers[name]}: '{device_text(name, devices[name])}', "
                f"expected '{device_text(name, expected)}'"
            )
    for name in devices:
        if name not in expected_devices:
            raise SweepError(f"{path}: line {line_numbers[name]}: {name} is not expected in this cell")


def drawn_device(netlist, name, model, source):
    _, devices, line_numbers = netlist
    if name not in devices:
        raise SweepError(f"{source}: line {line_numbers['.ends']}: no device {name} before .ends")
    line = line_numbers[name]
    _, found_model, parameters = devices[name]
    if found_model != model:
        raise SweepError(f"{source}: line {line}: {name} is {found_model}, expected {model}")
    values = dict(parameters)
    size = {}
    for key in ("w", "l"):
        if key not in values:
            raise SweepError(f"{source}: line {line}: {name} has no {key}=")
        if not values[key].endswith("u"):
            raise SweepError(f"{source}: line {line}: {name} {key}={values[key]} is not in um")
        size[key] = parse_float(values[key][:-1], source, line)
        if size[key] <= 0:
            raise SweepError(f"{source}: line {line}: {name} {key}={values[key]} is not positive")
    fingers = values.get("ng", "1")
    if not fingers.isdigit() or int(fingers) < 1:
        raise SweepError(f"{source}: line {line}: {name} ng={fingers} is not a finger count")
    return Device(size["w"], size["l"], int(fingers))


def drawn_lsup(path):
    netlist = read_netlist(path)
    line_numbers = netlist[2]
    input_inverter = (
        drawn_device(netlist, "XMN3", "sg13_lv_nmos", path),
        drawn_device(netlist, "XMP3", "sg13_lv_pmos", path),
    )
    pull, other_pull = (drawn_device(netlist, name, "sg13_hv_nmos", path) for name in ("XMN1", "XMN2"))
    load, other_load = (drawn_device(netlist, name, "sg13_hv_pmos", path) for name in ("XMP1", "XMP2"))
    first_inverter = (
        drawn_device(netlist, "XMN4", "sg13_hv_nmos", path),
        drawn_device(netlist, "XMP4", "sg13_hv_pmos", path),
    )
    output_inverter = (
        drawn_device(netlist, "XMN5", "sg13_hv_nmos", path),
        drawn_device(netlist, "XMP5", "sg13_hv_pmos", path),
    )
    if pull != other_pull:
        raise SweepError(f"{path}: line {line_numbers['XMN2']}: XMN2 differs from XMN1")
    if load != other_load:
        raise SweepError(f"{path}: line {line_numbers['XMP2']}: XMP2 differs from XMP1")
    if abs(pull.length - PULLDOWN_LENGTH) > 1e-9:
        raise SweepError(
            f"{path}: line {line_numbers['XMN1']}: XMN1 l={number(pull.length)}u, the sweep holds only "
            f"{number(PULLDOWN_LENGTH)} um"
        )
    if load.fingers != 1:
        raise SweepError(f"{path}: line {line_numbers['XMP1']}: XMP1 has {load.fingers} fingers, the sweep holds only 1")
    pulldown = Pulldown(round(pull.width / pull.fingers, 4), pull.fingers)
    return Core(pulldown, Load(load.width, load.length), input_inverter, output_inverter, first_inverter)


def committed_lsup(path):
    drawn = drawn_lsup(path)
    check_committed(path, lsup_netlist(drawn))
    return drawn


def drawn_lsdn(path):
    netlist = read_netlist(path)
    thick = (
        drawn_device(netlist, "XMN1", "sg13_hv_nmos", path),
        drawn_device(netlist, "XMP1", "sg13_hv_pmos", path),
    )
    thin = (
        drawn_device(netlist, "XMN2", "sg13_lv_nmos", path),
        drawn_device(netlist, "XMP2", "sg13_lv_pmos", path),
    )
    return thick, thin


# TRANSIENTS
def tran_deck(point, include, dut, a_high, y_high):
    return render(STUDY / "cell_tran.sp.in", {
        "LV_SECTION": point.lv_section,
        "HV_SECTION": point.hv_section,
        "INCLUDE": include,
        "VDD": number(point.vdd),
        "VDDH": number(point.vddh),
        "A_HIGH": number(a_high),
        "DUT": dut,
        "TEMPERATURE": point.temperature,
        "A_MID": number(a_high / 2),
        "Y_MID": number(y_high / 2),
        "Y_LOW": number(round(0.1 * y_high, 6)),
        "Y_HIGH": number(round(0.9 * y_high, 6)),
    })


def parse_tran(output, source):
    results = {}
    for line_number, line in enumerate(output.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 3 or fields[1] not in TRAN_RESULTS:
            raise SweepError(f"{source}: line {line_number}: garbled '{line.strip()}'")
        if fields[1] in results:
            raise SweepError(f"{source}: line {line_number}: second value for {fields[1]}")
        results[fields[1]] = parse_float(fields[2], source, line_number)
    for name in TRAN_RESULTS:
        if name not in results:
            raise SweepError(f"{source}: no value for {name}")
    return results


def level_failures(results, y_high):
    failures = []
    for name in TRAN_RESULTS:
        value = results[name]
        if name.startswith("low") and value >= 0.1 * y_high:
            failures.append(f"{name} {value:.3f} V")
        elif name.startswith("high") and value <= 0.9 * y_high:
            failures.append(f"{name} {value:.3f} V")
        elif name.endswith(("delay", "time")) and not 0 < value < HALF_PERIOD:
            failures.append(f"{name} {value:.3g} s")
    return failures


LSUP_DUT = "Xdut a y vdd vddh vss us_lsup_x1"
LSDN_DUT = "Xdut a y vdd vss us_lsdn_x1"


def lsup_transients(include, points, prefix):
    jobs = {f"{prefix}_{point.tag}": tran_deck(point, include, LSUP_DUT, point.vdd, point.vddh) for point in points}
    outputs = run_decks(jobs)
    return {point: parse_tran(outputs[f"{prefix}_{point.tag}"], RUN / f"{prefix}_{point.tag}.out") for point in points}


def lsdn_transients(include, prefix):
    jobs = {}
    for point, a_high in LSDN_POINTS:
        name = f"{prefix}_{point.tag}_{number(a_high).replace('.', 'p')}"
        jobs[name] = tran_deck(point, include, LSDN_DUT, a_high, point.vdd)
    outputs = run_decks(jobs)
    return [
        (point, a_high, parse_tran(outputs[name], RUN / f"{name}.out"))
        for (point, a_high), name in zip(LSDN_POINTS, jobs)
    ]


def kit_references():
    jobs = {
        "kit_buf_1": tran_deck(TT, "sg13g2_stdcell.spice", "Xdut y a vdd vss sg13g2_buf_1", TT.vdd, TT.vdd),
        "kit_levelup": tran_deck(TT, "sg13g2_io.spi", "Xdut vdd vddh vss a y sg13g2_LevelUp", TT.vdd, TT.vddh),
    }
    outputs = run_decks(jobs)
    return {name: parse_tran(outputs[name], RUN / f"{name}.out") for name in jobs}


def candidate_transients(pairs, pulldowns, loads, inverters, points):
    jobs = {}
    for pulldown_index, load_index in pairs:
        name = f"candidate_{pulldown_index}_{load_index}"
        netlist = RUN / f"{name}.spice"
        netlist.write_text(lsup_netlist(Core(pulldowns[pulldown_index], loads[load_index], *inverters)))
        for point in points:
            jobs[f"{name}_{point.tag}"] = tran_deck(point, netlist.name, LSUP_DUT, point.vdd, point.vddh)
    outputs = run_decks(jobs)
    results = {}
    for pulldown_index, load_index in pairs:
        name = f"candidate_{pulldown_index}_{load_index}"
        results[(pulldown_index, load_index)] = {
            point: parse_tran(outputs[f"{name}_{point.tag}"], RUN / f"{name}_{point.tag}.out") for point in points
        }
    return results


# SELECTION RULE
def fast_enough(results):
    return not level_failures(results, TT.vddh) and results["fall_delay"] <= FALL_DELAY_LIMIT


def fast_cores(pairs, tt_results):
    return [pair for pair in pairs if fast_enough(tt_results[pair])]


@dataclass
class Selection:
    pair: tuple
    ranked: list
    tt_results: dict
    rejected: list


def choose_core(table, pulldowns, loads, inverters):
    ranked = ranked_cores(table, pulldowns, loads, MARGIN_TARGET)
    if not ranked:
        raise SweepError(f"no pull-down and load in the sweep reach a margin of {MARGIN_TARGET} at every point")
    tt_results = {}
    rejected = []
    others = [point for point in POINTS if point != TT]
    for start in range(0, len(ranked), BATCH):
        batch = ranked[start:start + BATCH]
        found = candidate_transients(batch, pulldowns, loads, inverters, (TT,))
        tt_results.update({pair: results[TT] for pair, results in found.items()})
        for pair in fast_cores(batch, tt_results):
            results = candidate_transients([pair], pulldowns, loads, inverters, others)[pair]
            failures = {
                point: level_failures(result, point.vddh)
                for point, result in results.items()
                if level_failures(result, point.vddh)
            }
            if not failures:
                return Selection(pair, ranked, tt_results, rejected)
            rejected.append((pair, failures))
    raise SweepError(
        f"no core in the sweep reaches a margin of {MARGIN_TARGET}, switches at every point and falls in at most "
        f"{FALL_DELAY_LIMIT * 1e12:.0f} ps at tt"
    )


def tradeoff(table, pulldowns, loads, inverters, tt_results):
    rows = smallest_per_load(table, pulldowns, loads, MARGIN_TARGET)
    pairs = [(pulldown_index, load_index) for load_index, pulldown_index, _, _ in rows if pulldown_index is not None]
    missing = [pair for pair in pairs if pair not in tt_results]
    tt = {pair: results[TT] for pair, results in
          candidate_transients(missing, pulldowns, loads, inverters, (TT,)).items()}
    tt.update({pair: tt_results[pair] for pair in pairs if pair in tt_results})
    ss = candidate_transients(pairs, pulldowns, loads, inverters, (SS,))
    results = []
    for load_index, pulldown_index, point, least in rows:
        delays = {}
        if pulldown_index is not None:
            pair = (pulldown_index, load_index)
            delays = {"tt": tt[pair], "ss": ss[pair][SS]}
        results.append((load_index, pulldown_index, point, least, delays))
    return results


# CROSS-CHECKS
def parse_wrdata(path, columns):
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    rows = []
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty")
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != columns:
            raise SweepError(f"{path}: line {line_number}: expected {columns} columns, got '{line.strip()}'")
        rows.append([parse_float(field, path, line_number) for field in fields])
    if not rows:
        raise SweepError(f"{path}: no data rows")
    return rows


def row_at(rows, voltage, source):
    for row in rows:
        if abs(row[0] - voltage) < 1e-6:
            return row
    raise SweepError(f"{source}: no sweep point at {voltage} V")


def sweep_cross_check(point, pulldown, load):
    step = 0.05
    data = "cross_dc.dat"
    text = render(STUDY / "cross_dc.sp.in", {
        "HV_SECTION": point.hv_section,
        "VDD": number(point.vdd),
        "VDDH": number(point.vddh),
        "PULLDOWN_WIDTH": number(pulldown.width),
        "PULLDOWN_LENGTH": number(PULLDOWN_LENGTH),
        "PULLDOWN_FINGERS": pulldown.fingers,
        "FINGER_WIDTH": number(pulldown.finger_width),
        "SPLIT_FINGERS": 2 * pulldown.fingers,
        "LOAD_WIDTH": number(load.width),
        "LOAD_LENGTH": number(load.length),
        "TEMPERATURE": point.temperature,
        "STEP": number(step),
        "DATA": data,
    })
    run_deck("cross_dc", text)
    rows = parse_wrdata(RUN / data, 5)
    middle = row_at(rows, point.vddh / 2, RUN / data)
    return {
        "middle": middle,
        "pulldown_at_zero": row_at(rows, 0.0, RUN / data)[1],
        "load_at_top": row_at(rows, point.vddh, RUN / data)[4],
    }


def relative(a, b):
    return abs(a - b) / abs(b)


def cross_checks(table, pulldowns, loads, chosen, worst_point):
    pulldown_index, load_index = chosen
    pulldown, load = pulldowns[pulldown_index], loads[load_index]
    failures = []
    findings = {}

    # probe figures
    probe_pulldown = pulldowns.index(Pulldown(PROBE_PULLDOWN_WIDTH, 1))
    probe_load = loads.index(Load(PROBE_LOAD_WIDTH, PROBE_LOAD_LENGTH))
    probe_rows = []
    for point in POINTS[:6]:
        expected_pull, expected_hold = PROBE[(point.hv_section, point.temperature)]
        pulls, holds = table[point]
        got_pull, got_hold = pulls[probe_pulldown], holds[probe_load]
        probe_rows.append((point, expected_pull, got_pull, expected_hold, got_hold))
        if relative(got_pull, expected_pull) > PROBE_TOLERANCE or relative(got_hold, expected_hold) > PROBE_TOLERANCE:
            failures.append(f"probe devices at {point.label}: {got_pull:.2f}/{got_hold:.2f} uA against {expected_pull}/{expected_hold}")
    findings["probe"] = probe_rows

    # drain sweep
    sweep = sweep_cross_check(worst_point, pulldown, load)
    pulls, holds = table[worst_point]
    operating = (pulls[pulldown_index], holds[load_index])
    _, sweep_pull, sweep_finger, sweep_split, sweep_hold = sweep["middle"]
    findings["sweep"] = (worst_point, operating, sweep_pull, sweep_finger, sweep_split, sweep_hold, sweep)
    if relative(sweep_pull, operating[0]) > SWEEP_TOLERANCE or relative(sweep_hold, operating[1]) > SWEEP_TOLERANCE:
        failures.append(f"drain sweep at mid-rail {sweep_pull:.2f}/{sweep_hold:.2f} uA against {operating[0]:.2f}/{operating[1]:.2f}")
    if relative(sweep_pull / sweep_finger, pulldown.fingers) > FINGER_TOLERANCE:
        failures.append(f"{pulldown.fingers} fingers give {sweep_pull / sweep_finger:.3f} times one finger")
    if relative(sweep_split, sweep_pull) > SPLIT_TOLERANCE:
        failures.append(f"the same width in {2 * pulldown.fingers} fingers gives {sweep_split / sweep_pull:.3f} times the current")
    if sweep["pulldown_at_zero"] > 0.01 * sweep_pull or sweep["load_at_top"] > 0.01 * sweep_hold:
        failures.append("drain sweep does not fall to zero at the rails")

    # hand estimate
    probe_pull, probe_hold = PROBE.get((worst_point.hv_section, worst_point.temperature), (None, None))
    if worst_point.name == "ss_skew":
        hand_pull = probe_pull * pulldown.width / PROBE_PULLDOWN_WIDTH
        hand_hold = probe_hold * (load.width / PROBE_LOAD_WIDTH) * (PROBE_LOAD_LENGTH / load.length)
        findings["hand"] = (hand_pull, hand_hold, operating)
        if relative(operating[0], hand_pull) > HAND_TOLERANCE or relative(operating[1], hand_hold) > HAND_TOLERANCE:
            failures.append(f"hand estimate {hand_pull:.1f}/{hand_hold:.1f} uA against {operating[0]:.1f}/{operating[1]:.1f}")
    if failures:
        raise SweepError("cross-check failed: " + "; ".join(failures))
    return findings


# REPORT
def fmt_time(seconds):
    return f"{seconds * 1e12:.0f}"


def core_phrase(pulldown, load):
    fingers = "one finger" if pulldown.fingers == 1 else (
        f"{pulldown.fingers} fingers of {number(pulldown.finger_width)} um"
    )
    return f"a pull-down of {number(pulldown.width)} um in {fingers} with {number(load.width)}/{number(load.length)} um loads"


def ranking_phrase(passing, ahead, slow, stuck, rejected):
    first = f"{passing} pairings reach {MARGIN_TARGET:g} at every point."
    limit = fmt_time(FALL_DELAY_LIMIT)
    if not ahead:
        return first + " The rule's pick has the least gate area of them."
    if slow == ahead:
        return first + f" The {ahead} that rank ahead of the rule's pick all fall in more than {limit} ps at tt."
    parts = []
    if slow:
        parts.append(f"{slow} fall in more than {limit} ps at tt")
    if stuck:
        parts.append(f"{stuck} do not switch at tt")
    if rejected:
        parts.append(f"{rejected} fail the transient at another point")
    if len(parts) > 1:
        parts[-1] = "and " + parts[-1]
    return first + f" Of the {ahead} that rank ahead of the rule's pick, " + ", ".join(parts) + "."


def sizes_table(rows):
    lines = [
        "| Instance | Role | Model | W total (um) | Fingers | L (um) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, role, model, device in rows:
        lines.append(
            f"| {name} | {role} | {model} | {number(device.width)} | {device.fingers} | {number(device.length)} |"
        )
    return lines


def lsup_sizes(core):
    return sizes_table([
        ("XMN3", "input inverter", "sg13_lv_nmos", core.input_inverter[0]),
        ("XMP3", "input inverter", "sg13_lv_pmos", core.input_inverter[1]),
        ("XMN1, XMN2", "pull-downs", "sg13_hv_nmos",
         Device(core.pulldown.width, PULLDOWN_LENGTH, core.pulldown.fingers)),
        ("XMP1, XMP2", "cross-coupled loads", "sg13_hv_pmos", Device(core.load.width, core.load.length)),
        ("XMN4", "first inverter, from xb", "sg13_hv_nmos", core.first_inverter[0]),
        ("XMP4", "first inverter, from xb", "sg13_hv_pmos", core.first_inverter[1]),
        ("XMN5", "output inverter, from yb", "sg13_hv_nmos", core.output_inverter[0]),
        ("XMP5", "output inverter, from yb", "sg13_hv_pmos", core.output_inverter[1]),
    ])


def input_phrase(input_inverter):
    (n, p), (kit_n, kit_p) = input_inverter, BUF_1_INPUT
    scale = n.width / kit_n.width
    same_form = (n.length, p.length, n.fingers, p.fingers) == (kit_n.length, kit_p.length, kit_n.fingers, kit_p.fingers)
    if same_form and abs(p.width / kit_p.width - scale) < 1e-6:
        if abs(scale - 1) < 1e-6:
            return "The input inverter has the sizes of the first stage of sg13g2_buf_1."
        return f"The input inverter is {scale:.3g} times as wide as the first stage of sg13g2_buf_1."
    return (
        f"The input inverter is not a scaled copy of the first stage of sg13g2_buf_1 (N {number(kit_n.width)}, "
        f"P {number(kit_p.width)} um, L {number(kit_n.length)} um)."
    )


def widest_skew(results_by_point):
    if not results_by_point:
        raise SweepError("no transients to judge")
    point, results = max(
        results_by_point.items(), key=lambda item: abs(item[1]["rise_delay"] - item[1]["fall_delay"])
    )
    return point, results["rise_delay"] - results["fall_delay"]


def tran_table(rows, first_column):
    lines = [
        f"| {first_column} | Lowest high (V) | Highest low (V) | Rise delay (ps) | Fall delay (ps) | Rise time (ps) | Fall time (ps) | Levels |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for label, results, y_high in rows:
        highs = [results[name] for name in TRAN_RESULTS if name.startswith("high")]
        lows = [results[name] for name in TRAN_RESULTS if name.startswith("low")]
        verdict = "pass" if not level_failures(results, y_high) else "FAIL"
        lines.append(
            f"| {label} | {min(highs):.3f} | {max(lows):.3f} | {fmt_time(results['rise_delay'])} | "
            f"{fmt_time(results['fall_delay'])} | {fmt_time(results['rise_time'])} | {fmt_time(results['fall_time'])} | {verdict} |"
        )
    return lines


def write_report(context):
    core = context["core"]
    table = context["table"]
    pulldowns = context["pulldowns"]
    loads = context["loads"]
    grid_pulldowns, grid_loads = context["grid"]
    pulldown_index, load_index = context["chosen"]
    selection = context["selection"]
    chosen_margins = margins(table, pulldown_index, load_index)
    worst_point, worst_margin = worst(chosen_margins)
    pulldown, load = core.pulldown, core.load
    checks = context["checks"]
    lsup_tran = context["lsup_tran"]
    references = context["references"]
    levelup = references["kit_levelup"]
    levelup_fall = levelup["fall_delay"]
    rule_pulldown, rule_load = pulldowns[selection.pair[0]], loads[selection.pair[1]]
    rule_margin = worst(margins(table, *selection.pair))[1]
    least_pair = selection.ranked[0]
    least_pulldown, least_load = pulldowns[least_pair[0]], loads[least_pair[1]]
    ahead = selection.ranked[:selection.ranked.index(selection.pair)]
    slow = sum(selection.tt_results[pair]["fall_delay"] > FALL_DELAY_LIMIT for pair in ahead)
    stuck = sum(bool(level_failures(selection.tt_results[pair], TT.vddh)) for pair in ahead)
    lsup_file = context["lsup_file"]
    drawn = context["drawn"]
    named = "drawn" if core == drawn else "given"
    cell_file = LSUP_CELL.relative_to(ROOT)

    out = [
        "# us_lsup_x1 sizing sweep",
        "",
        "The core of us_lsup_x1 switches only when a thick pull-down, gate at VDD, sinks more current than the "
        "cross-coupled thick load that still holds the same node at VDDH. We size the pull-downs (sg13_hv_nmos) and "
        "the loads (sg13_hv_pmos) so that, with the drain at VDDH/2, the pull-down current is at least "
        f"{MARGIN_LIMIT:g} times the current of the load with its gate at 0 V, at every point below. We aim for "
        f"{MARGIN_TARGET:g} so that extraction has room to take some of it. The whole cells are then run in a "
        "transient at every point.",
        "",
        f"Made by `{context['command']}` on {context['date']} with {context['ngspice']}, one thread per ngspice run "
        f"and {WORKERS} runs at a time, in {context['minutes']:.1f} min. The decks and ngspice outputs are left in "
        "`build/lsup_sizing`.",
        "",
        "## Drawn sizes",
        "",
    ]
    if core == drawn:
        out.append(f"The sizes are read from `{cell_file}`.")
    else:
        out.append(f"The core was given with `--core`, and the other devices are read from `{cell_file}`.")
    out.append("")
    out.extend(lsup_sizes(core))
    out += [
        "",
        "Y is taken from xb through two thick inverters, the first from xb to yb and the output inverter from yb to "
        "Y, a form chosen for balanced edges.",
    ]
    balance_core = core_phrase(*BALANCE_CORE)
    if (drawn.pulldown, drawn.load) == BALANCE_CORE:
        out[-1] += (
            " The drawn core is the pick of the balance study (Balanced edges for us_lsup_x1 and us_lsupen_x1, "
            f"section us_lsup_x1 trade-off and pick), {balance_core}."
        )
    else:
        out[-1] += (
            " The drawn core is not the pick of the balance study (Balanced edges for us_lsup_x1 and us_lsupen_x1, "
            f"section us_lsup_x1 trade-off and pick), which has {balance_core}."
        )
    out += [
        "",
        "The first drawing took Y from x through one inverter, and the least-area rule below was written to size "
        "its core. That rule belongs to the first drawing and no longer sets the drawn core. We keep it to show what "
        "the swept grid gives for that form. Its candidate cells take Y from x through an inverter with the drawn "
        "output inverter's sizes, after the drawn input inverter.",
        "",
        f"The least-area pairing that reaches {MARGIN_TARGET:g} is {core_phrase(least_pulldown, least_load)}, and "
        f"with Y from x it falls in {fmt_time(selection.tt_results[least_pair]['fall_delay'])} ps at tt against "
        f"{fmt_time(levelup_fall)} ps for sg13g2_LevelUp in the same deck. The rule therefore takes, among the "
        f"pairings whose margin is at least {MARGIN_TARGET:g} at every point and which switch in the transient at "
        "every point, the one with the least gate area whose tt fall delay (A to Y, 10 fF) is at most "
        f"{fmt_time(FALL_DELAY_LIMIT)} ps, {100 * (FALL_DELAY_LIMIT / levelup_fall - 1):.0f}% over "
        "sg13g2_LevelUp's. Ties go to fewer fingers, then to the larger margin. On the swept grid it picks "
        f"{core_phrase(rule_pulldown, rule_load)} (worst margin {rule_margin:.3f}, tt fall "
        f"{fmt_time(selection.tt_results[selection.pair]['fall_delay'])} ps).",
        "",
    ]
    area_step = core_area(pulldown, load) - core_area(rule_pulldown, rule_load)
    if core == drawn:
        subject = f"The drawn core, {core_phrase(pulldown, load)},"
    else:
        subject = f"The core given with `--core`, {core_phrase(pulldown, load)},"
    if (rule_pulldown, rule_load) == (pulldown, load):
        out.append(f"{subject} is the rule's pick.")
    else:
        out.append(
            f"{subject} has {abs(area_step):.2f} um2 {'more' if area_step >= 0 else 'less'} gate than the rule's "
            f"pick and a worst margin of {worst_margin:.3f}, at {worst_point.label}."
        )
    out[-1] += (
        " The margins, transients and cross-checks below are for the "
        + ("drawn core, which sweep.py takes by default (`--core` names another)." if core == drawn else
           "core given with `--core`.")
    )
    out += [
        "",
        input_phrase(core.input_inverter) + " Widths in the netlists are totals over "
        "all fingers, as in the kit's standard-cell netlists (sg13g2_buf_4 has w=2.96u with ng=4). The kit's LVS "
        "reader takes `w` times `m` as the width and does not use `ng`, and its default simplification combines "
        "parallel fingers in the layout, so the total width is what LVS compares. "
        f"The four core devices have {core_area(pulldown, load):.2f} um2 of gate and a diffusion footprint of "
        f"{core_footprint(pulldown, load):.2f} um2 (W times the gate length plus the kit model's {END_LENGTH} um end "
        f"and {SHARED_LENGTH} um shared source/drain lengths).",
        "",
        "## Operating points",
        "",
        "ss_skew runs the thick devices with both the `mos_ss` and the `mos_sf` section of the kit's "
        "`cornerMOShv.lib`, and the thin devices with `mos_ss` of `cornerMOSlv.lib`. The locked corners use the same "
        "section for thin and thick devices.",
        "",
        "| Point | Thick section | Thin section | VDD (V) | VDDH (V) | Temperature (C) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for point in POINTS:
        out.append(
            f"| {point.name} | {point.hv_section} | {point.lv_section} | {point.vdd:.2f} | {point.vddh:.2f} | "
            f"{point.temperature} |"
        )
    out += [
        "",
        f"## Margin of the {named} core",
        "",
        "| Point | Section | VDD (V) | VDDH (V) | Temperature (C) | Pull-down (uA) | Load (uA) | Margin |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for point in POINTS:
        pulls, holds = table[point]
        out.append(
            f"| {point.name} | {point.hv_section} | {point.vdd:.2f} | {point.vddh:.2f} | {point.temperature} | "
            f"{pulls[pulldown_index]:.2f} | {holds[load_index]:.2f} | {chosen_margins[point]:.3f} |"
        )
    skew = {section: min(m for p, m in chosen_margins.items() if p.name == "ss_skew" and p.hv_section == section)
            for section in ("mos_ss", "mos_sf")}
    harder = min(skew, key=skew.get)
    easier = "mos_ss" if harder == "mos_sf" else "mos_sf"
    out += [
        "",
        f"The worst margin is {worst_margin:.3f}, at {worst_point.label}. For this core the lowest ss_skew margin is "
        f"{skew[harder]:.3f} with `{harder}` and {skew[easier]:.3f} with `{easier}`, so `{harder}` is the harder "
        "section.",
    ]
    tradeoff_sections = {point.hv_section for _, row_pulldown, point, _, _ in context["tradeoff"] if row_pulldown is not None}
    if len(tradeoff_sections) > 1:
        out[-1] += (
            " The worst points in the trade-off table below show that the harder section changes with the load "
            "length, so both stay in every run."
        )
    out += [
        "",
        "## Sweep",
        "",
        f"The pull-downs were swept over finger widths of {number(PULLDOWN_FINGER_WIDTHS[0])} to "
        f"{number(PULLDOWN_FINGER_WIDTHS[-1])} um in 0.1 um steps with 1 to {PULLDOWN_FINGERS[-1]} fingers, at most "
        f"{number(PULLDOWN_WIDTH_MAX)} um in all and L {number(PULLDOWN_LENGTH)} um. The loads were swept over W "
        f"{', '.join(number(w) for w in LOAD_WIDTHS)} um and L {number(LOAD_LENGTHS[0])} to {number(LOAD_LENGTHS[-1])} "
        f"um. That is {grid_pulldowns} pull-downs against {grid_loads} loads. Each device is simulated alone with its "
        "drain held at VDDH/2 by a voltage source (`core_dc.sp.in`), so every pairing's margin is the ratio of two "
        "operating-point currents. Candidate cells take Y from x, as the first drawing did.",
        "",
        ranking_phrase(len(selection.ranked), len(ahead), slow, stuck, len(selection.rejected)),
        "",
    ]
    if (pulldown_index >= grid_pulldowns) or (load_index >= grid_loads):
        out += [f"The {named} core is not on the swept grid and was added to the sweep for its currents.", ""]
    if selection.rejected:
        out += ["Smaller cores that were fast enough at tt but failed the transient elsewhere:", ""]
        for (rejected_pulldown, rejected_load), failures in selection.rejected:
            first_point, first_failures = next(iter(failures.items()))
            out.append(
                f"- {core_phrase(pulldowns[rejected_pulldown], loads[rejected_load])}: "
                f"{', '.join(first_failures)} at {first_point.label}"
            )
        out.append("")
    out += [
        "With Y from x, the price of the long load is the fall of Y, which waits for x to be charged through the "
        f"load. For each load length at W {number(LOAD_WIDTHS[0])} um the table gives the smallest pull-down that "
        f"reaches {MARGIN_TARGET:g}, and the delays of that candidate cell (Y from x, 10 fF) at tt and ss.",
    ]
    if any((row_pulldown, row_load) == (pulldown_index, load_index)
           for row_load, row_pulldown, _, _, _ in context["tradeoff"]):
        out[-1] += (
            f" The {named} core is the row for {number(load.width)}/{number(load.length)} um loads, here with Y "
            "from x."
        )
    out += [
        "",
        "| Load W/L (um) | Pull-down W (um) | Fingers | Worst margin | Worst point | Gate area (um2) | "
        "tt rise/fall delay (ps) | ss rise/fall delay (ps) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for row_load, row_pulldown, point, least, delays in context["tradeoff"]:
        candidate_load = loads[row_load]
        if row_pulldown is None:
            out.append(
                f"| {number(candidate_load.width)}/{number(candidate_load.length)} | none up to "
                f"{number(PULLDOWN_WIDTH_MAX)} | | | | | | |"
            )
            continue
        candidate = pulldowns[row_pulldown]
        timing = [f"{fmt_time(delays[c]['rise_delay'])}/{fmt_time(delays[c]['fall_delay'])}" for c in ("tt", "ss")]
        out.append(
            f"| {number(candidate_load.width)}/{number(candidate_load.length)} | {number(candidate.width)} | "
            f"{candidate.fingers} | {least:.3f} | {point.label} | {core_area(candidate, candidate_load):.2f} | "
            f"{timing[0]} | {timing[1]} |"
        )
    run_file = lsup_file.relative_to(ROOT) if lsup_file.is_relative_to(ROOT) else lsup_file
    out += [
        "",
        "## Transient of us_lsup_x1",
        "",
        f"The deck `cell_tran.sp.in` runs the netlist file `{run_file}`, with A a 50 MHz square wave "
        "from 0 to VDD (100 ps edges) and 10 fF on Y, for three periods. Y is read at the end of each half period "
        "and must be above 90% of VDDH while A is high and below 10% while A is low. Delays run from A at VDD/2 to "
        "Y at VDDH/2, and transition times from 10% to 90% of VDDH, on the second period.",
        "",
    ]
    out.extend(tran_table([(p.label, r, p.vddh) for p, r in lsup_tran.items()], "Point"))
    slowest_rise = max(lsup_tran.items(), key=lambda item: item[1]["rise_delay"])
    slowest_fall = max(lsup_tran.items(), key=lambda item: item[1]["fall_delay"])
    skewed_point, skew_time = widest_skew(lsup_tran)
    later = "rise" if skew_time > 0 else "fall"
    out += [
        "",
        f"At tt Y rises in {fmt_time(lsup_tran[TT]['rise_delay'])} ps and falls in "
        f"{fmt_time(lsup_tran[TT]['fall_delay'])} ps, against {fmt_time(levelup['rise_delay'])} and "
        f"{fmt_time(levelup_fall)} ps for sg13g2_LevelUp. The longest rise delay is "
        f"{fmt_time(slowest_rise[1]['rise_delay'])} ps (at {slowest_rise[0].label}) and the longest fall delay "
        f"{fmt_time(slowest_fall[1]['fall_delay'])} ps (at {slowest_fall[0].label}).",
    ]
    if skew_time:
        out[-1] += (
            f" The two delays differ most at {skewed_point.label}, where the {later} is {fmt_time(abs(skew_time))} ps "
            "later. Y's duty cycle moves from A's by that time over the period, so a 40% to 60% duty window alone "
            f"needs a period of at least {10 * abs(skew_time) * 1e9:.2f} ns there "
            f"({1 / (10 * abs(skew_time)) / 1e6:.0f} MHz)."
        )
    out += [
        "",
        "Kit references from the same deck at tt: sg13g2_buf_1 (Y and its thresholds at VDD) and sg13g2_LevelUp.",
        "",
    ]
    out.extend(tran_table([
        ("sg13g2_buf_1", references["kit_buf_1"], TT.vdd),
        ("sg13g2_LevelUp", references["kit_levelup"], TT.vddh),
    ], "Cell"))
    sweep_point, operating, sweep_pull, sweep_finger, sweep_split, sweep_hold, sweep = checks["sweep"]
    out += [
        "",
        "## Cross-checks",
        "",
        f"The sweep holds the probe's devices (pull-down {PROBE_PULLDOWN_WIDTH:.1f}/{number(PULLDOWN_LENGTH)} um, "
        f"load {number(PROBE_LOAD_WIDTH)}/{number(PROBE_LOAD_LENGTH)} um), whose currents must match the Skew probe "
        "note (section Results):",
        "",
        "| Section | Temperature (C) | Pull-down, probe (uA) | Pull-down, sweep (uA) | Load, probe (uA) | "
        "Load, sweep (uA) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for point, expected_pull, got_pull, expected_hold, got_hold in checks["probe"]:
        out.append(
            f"| {point.hv_section} | {point.temperature} | {expected_pull:.2f} | {got_pull:.2f} | "
            f"{expected_hold:.2f} | {got_hold:.2f} |"
        )
    out += [
        "",
        f"A second deck (`cross_dc.sp.in`) sweeps one drain node from 0 to VDDH in 0.05 V steps at the worst point "
        f"({sweep_point.label}). The node feeds, each through its own zero-volt meter, the {named} pull-down, one of "
        f"its fingers alone, the same total width split into {2 * pulldown.fingers} fingers, and the {named} load. "
        "The data file is read on its own, and the row at VDDH/2 is compared with the operating points.",
        "",
        "| Quantity | Operating points | Drain sweep |",
        "| --- | --- | --- |",
        f"| pull-down at VDDH/2 (uA) | {operating[0]:.2f} | {sweep_pull:.2f} |",
        f"| load at VDDH/2 (uA) | {operating[1]:.2f} | {sweep_hold:.2f} |",
        f"| margin | {operating[0] / operating[1]:.3f} | {sweep_pull / sweep_hold:.3f} |",
        f"| same width in {2 * pulldown.fingers} fingers over the pull-down | | {sweep_split / sweep_pull:.3f} |",
        f"| pull-down with drain at 0 V (uA) | | {sweep['pulldown_at_zero']:.3f} |",
        f"| load with drain at VDDH (uA) | | {sweep['load_at_top']:.3f} |",
    ]
    if pulldown.fingers > 1:
        out.insert(-2, f"| pull-down over one of its {pulldown.fingers} fingers | | {sweep_pull / sweep_finger:.3f} |")
    out += [
        "",
        f"Splitting the width into {2 * pulldown.fingers} fingers leaves the current nearly unchanged, so the model "
        "takes `w` as the total over `ng` fingers. Had it taken `w` per finger, the split device would carry about "
        "2 times the current. The currents vanish at the rails, as they do for correctly connected devices.",
    ]
    if "hand" in checks:
        hand_pull, hand_hold, _ = checks["hand"]
        out += [
            "",
            f"By hand, the probe's figures at {sweep_point.hv_section} {sweep_point.temperature} C scaled by W for "
            f"the pull-down and by W/L for the load give {hand_pull:.1f} and {hand_hold:.1f} uA, a margin of "
            f"{hand_pull / hand_hold:.2f} against {operating[0] / operating[1]:.3f} from the sweep.",
        ]
        if operating[1] > hand_hold and load.length > PROBE_LOAD_LENGTH:
            out[-1] += (
                " The load carries more than 1/L predicts, as expected when velocity saturation holds back the short "
                "probe load more than the long one."
            )

    thick, thin = context["lsdn"]
    lsdn_tran = context["lsdn_tran"]
    out += [
        "",
        "## us_lsdn_x1",
        "",
        "A thick inverter on VDD takes A, so no thin gate sees the VDDH level, and a thin inverter with the output "
        f"devices of sg13g2_buf_1 drives Y. The sizes are read from `{LSDN_CELL.relative_to(ROOT)}`.",
        "",
    ]
    out.extend(sizes_table([
        ("XMN1", "thick inverter", "sg13_hv_nmos", thick[0]),
        ("XMP1", "thick inverter, body at VDD", "sg13_hv_pmos", thick[1]),
        ("XMN2", "output inverter", "sg13_lv_nmos", thin[0]),
        ("XMP2", "output inverter", "sg13_lv_pmos", thin[1]),
    ]))
    out += [
        "",
        "The layout shares one poly gate between the thick NMOS and PMOS, so both have the same length and finger "
        "count, and the thin NWell band that holds the thick PMOS limits the width of each finger. The thick PMOS "
        "sees only VDD across its gate when A is low, so it is the wider device.",
        "",
        "The same transient deck runs the cell with A from 0 to the input high level and Y read against VDD. "
        "Delays run from A at half its swing to Y at VDD/2.",
        "",
    ]
    out.extend(tran_table([
        (f"{point.name} {point.hv_section} {point.temperature} C, A high {a_high:.2f} V", results, point.vdd)
        for point, a_high, results in lsdn_tran
    ], "Point"))
    out.append("")

    write_atomic(REPORT, "\n".join(out))


# MAIN
def core_option(text):
    fields = text.split(",")
    if len(fields) != 4:
        raise argparse.ArgumentTypeError(f"'{text}' is not pulldown_w,fingers,load_w,load_l")
    try:
        width, load_width, load_length = (float(fields[index]) for index in (0, 2, 3))
        fingers = int(fields[1])
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not pulldown_w,fingers,load_w,load_l") from None
    if not all(math.isfinite(v) and v > 0 for v in (width, load_width, load_length)) or fingers < 1:
        raise argparse.ArgumentTypeError(f"'{text}' has a size that is not positive")
    return Pulldown(round(width / fingers, 4), fingers), Load(load_width, load_length)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sizing sweep of the us_lsup_x1 core")
    parser.add_argument(
        "--core", type=core_option, metavar="PULLDOWN_W,FINGERS,LOAD_W,LOAD_L",
        help="core to report in um, instead of the one in cells/us_lsup_x1.spice",
    )
    arguments = parser.parse_args(argv)
    command = COMMAND
    if arguments.core:
        pulldown, load = arguments.core
        command += f" --core {number(pulldown.width)},{pulldown.fingers},{number(load.width)},{number(load.length)}"
    started = time.monotonic()
    try:
        prepare_run()
        version = ngspice_version()
        drawn = committed_lsup(LSUP_CELL)
        thick, thin = drawn_lsdn(LSDN_CELL)
        check_committed(LSDN_CELL, lsdn_netlist(thick, thin))
        core = drawn
        if arguments.core:
            pulldown, load = arguments.core
            core = replace(drawn, pulldown=pulldown, load=load)
        inverters = (core.input_inverter, core.output_inverter)

        pulldowns = pulldown_candidates()
        loads = load_candidates()
        grid = (len(pulldowns), len(loads))
        if core.pulldown not in pulldowns:
            pulldowns.append(core.pulldown)
        if core.load not in loads:
            loads.append(core.load)
        table = sweep_currents(pulldowns, loads)
        chosen = (pulldowns.index(core.pulldown), loads.index(core.load))
        selection = choose_core(table, pulldowns[:grid[0]], loads[:grid[1]], inverters)
        worst_point, _ = worst(margins(table, *chosen))
        checks = cross_checks(table, pulldowns, loads, chosen, worst_point)

        lsup_file = LSUP_CELL
        if core != drawn:
            lsup_file = RUN / "core_option.spice"
            lsup_file.write_text(lsup_netlist(core))
        lsup_tran = lsup_transients(str(lsup_file), POINTS, "lsup")
        failing = {p.label: level_failures(r, p.vddh) for p, r in lsup_tran.items() if level_failures(r, p.vddh)}
        if failing:
            raise SweepError(f"{lsup_file}: transient fails {failing}")
        lsdn_tran = lsdn_transients(str(LSDN_CELL), "lsdn")
        failing = [(p.label, a) for p, a, r in lsdn_tran if level_failures(r, p.vdd)]
        if failing:
            raise SweepError(f"{LSDN_CELL}: transient fails at {failing}")
        references = kit_references()
        tradeoff_rows = tradeoff(table, pulldowns[:grid[0]], loads[:grid[1]], inverters, selection.tt_results)

        context = {
            "command": command,
            "date": datetime.datetime.now(datetime.timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y"),
            "ngspice": version,
            "minutes": (time.monotonic() - started) / 60,
            "table": table,
            "pulldowns": pulldowns,
            "loads": loads,
            "grid": grid,
            "chosen": chosen,
            "core": core,
            "drawn": drawn,
            "selection": selection,
            "checks": checks,
            "lsup_file": lsup_file,
            "lsup_tran": lsup_tran,
            "references": references,
            "lsdn": (thick, thin),
            "lsdn_tran": lsdn_tran,
            "tradeoff": tradeoff_rows,
        }
        write_report(context)
    except SweepError as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
