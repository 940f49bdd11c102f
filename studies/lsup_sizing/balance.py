import argparse
import concurrent.futures
import datetime
import math
import pickle
import re
import resource
import sys
import shutil
import time
from collections import Counter
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import sweep  # noqa: E402
from usableshift import ngspice  # noqa: E402
from usableshift.benches import toggle, toggle_compare, toggle_report  # noqa: E402
from usableshift.characterise import corners, decks  # noqa: E402
from usableshift.files import write_text  # noqa: E402

RUN = ROOT / "build" / "lsup_balance"
REPORT = STUDY / "balance.md"
TEMPLATE = STUDY / "balance_tran.sp.in"
COMMAND = ".venv/bin/python studies/lsup_sizing/balance.py"
EXTRACTED = ROOT / "build" / "extracted"     # written by `make extract`
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")  # under PDK_ROOT

WORKERS = 2

# EDGE DECK
PERIOD = 10e-9
PERIODS = 3
EDGE = 50e-12       # 0 to 100% of the source's ramp, as in the toggle bench
LOAD = 10e-15
STEP = 2e-12
SETTLE = 1          # periods before the judged ones
AGREEMENT = 2e-12   # the judged periods must give the same delays within this

# DUTY RULE
DUTY_MOST = 0.6

# TOGGLE ROWS
# sg13g2_LevelUp's rates and the first drawing's extracted rates from the toggle bench's run before the redraw, in MHz.
LEVELUP_MHZ = {"tt": 649, "ss": 274, "ff": 791, "ss_skew": 279, "sf_skew": 274}
EXTRACTED_MHZ = {
    "us_lsup_x1": {"tt": 205, "ss": 129, "ff": 311, "ss_skew": 269, "sf_skew": 322},
    "us_lsupen_x1": {"tt": 229, "ss": 141, "ff": 346, "ss_skew": 311, "sf_skew": 352},
}
LOCKED = ("tt", "ss", "ff", "ss_skew", "sf_skew")
MIXED = "ss_skew thin ss, thick sf"
RATIO_LEAST = 1.0       # the locked rows
LIMITS = ROOT / "signoff" / "central.limits.toml"


def locked_stretch(path=LIMITS):
    """The least ratio that us_lsup_x1's toggle stretch row asks for, as the toggle report reads the limits."""
    _, specs = toggle_report.corners_and_specs(path)
    found = [spec.least for spec in specs if spec.stretch and spec.cell == "us_lsup_x1"]
    if len(found) != 1:
        raise BalanceError(f"{path}: {len(found)} toggle stretch rows of us_lsup_x1, expected one")
    return found[0]

# SEARCHED DESIGNS
# A search costs about 40 s of ngspice at the five corners, so only the references and the
# us_lsup_x1 designs with the least worst skew are searched, and more only while none qualifies.
REFERENCES = ("first_drawing", "xb_0.45_n1.0_p0.3")
FINALISTS = 6
CLOSE = 10e-12          # worst skews this near the least count as equal


class BalanceError(Exception):
    pass


# DESIGNS
@dataclass(frozen=True)
class Stage:
    n_width: float
    p_width: float
    n_fingers: int = 1
    p_fingers: int = 1
    n_length: float = 0.45
    p_length: float = 0.4

    @property
    def area(self):
        return self.n_width * self.n_length + self.p_width * self.p_length

    @property
    def devices(self):
        return (sweep.Device(self.n_width, self.n_length, self.n_fingers),
                sweep.Device(self.p_width, self.p_length, self.p_fingers))


DRAWN_INPUT = Stage(0.55, 0.84, n_length=0.13, p_length=0.13)
DRAWN_OUTPUT = Stage(0.74, 1.44, 2, 1)
ENABLE_INVERTER = Stage(0.3, 0.6, n_length=0.45, p_length=0.45)


def input_stage(scale):
    """The first drawing's thin input inverter times scale, in as many fingers of its width where scale is whole."""
    if scale <= 0:
        raise BalanceError(f"input inverter scale {scale} is not positive")
    fingers = int(scale) if float(scale).is_integer() else 1
    return Stage(round(DRAWN_INPUT.n_width * scale, 3), round(DRAWN_INPUT.p_width * scale, 3), fingers, fingers,
                 DRAWN_INPUT.n_length, DRAWN_INPUT.p_length)


@dataclass(frozen=True)
class Nor:
    enable_p: float             # series PMOS on VDDH, gate ENB
    node_p: float               # series PMOS at Y, gate the core side
    n_width: float              # each NMOS
    enable_p_fingers: int = 1
    node_p_fingers: int = 1
    n_fingers: int = 1
    n_length: float = 0.45
    p_length: float = 0.4

    @property
    def area(self):
        return (self.enable_p + self.node_p) * self.p_length + 2 * self.n_width * self.n_length


DRAWN_NOR = Nor(2.64, 1.44, 0.74)


@dataclass(frozen=True)
class Design:
    name: str
    family: str
    load: sweep.Load
    stages: tuple           # thick inverters from the core node to Y, or to the NOR
    side: str = "x"         # the core node that the stages take
    pulldown: sweep.Pulldown = None  # None takes the least area that keeps the margin target
    input: Stage = DRAWN_INPUT
    nor: Nor = None         # us_lsupen_x1's output NOR2 of the last stage and ENB

    @property
    def cell(self):
        return "us_lsupen_x1" if self.nor else "us_lsup_x1"

    def check(self):
        if self.side not in ("x", "xb"):
            raise BalanceError(f"{self.name}: side {self.side} is neither x nor xb")
        inversions = len(self.stages) + (1 if self.nor else 0)
        if (inversions % 2 == 1) != (self.side == "x"):
            gates = f"{len(self.stages)} inverters" + (" and a NOR" if self.nor else "")
            raise BalanceError(f"{self.name}: {gates} from {self.side} do not give Y = A")


def netlist(design, pulldown):
    design.check()
    pull = sweep.Device(pulldown.width, sweep.PULLDOWN_LENGTH, pulldown.fingers)
    load = sweep.Device(design.load.width, design.load.length)
    thin_n, thin_p = design.input.devices
    ports = "A EN Y VDD VDDH VSS" if design.nor else "A Y VDD VDDH VSS"
    lines = [
        f"* {design.name}: candidate of {design.cell}",
        f".subckt {design.cell} {ports}",
        sweep.device_line("XMN3", "an", "A", "VSS", "VSS", "sg13_lv_nmos", thin_n),
        sweep.device_line("XMP3", "an", "A", "VDD", "VDD", "sg13_lv_pmos", thin_p),
        sweep.device_line("XMN1", "x", "A", "VSS", "VSS", "sg13_hv_nmos", pull),
        sweep.device_line("XMN2", "xb", "an", "VSS", "VSS", "sg13_hv_nmos", pull),
        sweep.device_line("XMP1", "x", "xb", "VDDH", "VDDH", "sg13_hv_pmos", load),
        sweep.device_line("XMP2", "xb", "x", "VDDH", "VDDH", "sg13_hv_pmos", load),
    ]
    node = design.side
    for index, stage in enumerate(design.stages, 1):
        out = f"s{index}"
        if index == len(design.stages):
            out = "yb" if design.nor else "Y"
        n, p = stage.devices
        lines.append(sweep.device_line(f"XMN{10 + index}", out, node, "VSS", "VSS", "sg13_hv_nmos", n))
        lines.append(sweep.device_line(f"XMP{10 + index}", out, node, "VDDH", "VDDH", "sg13_hv_pmos", p))
        node = out
    if design.nor:
        lines += nor_lines(design.nor, node)
    lines.append(f".ends {design.cell}")
    return "\n".join(lines) + "\n"


def nor_lines(nor, node):
    """The EN inverter and Y = NOR(node, ENB), named as in the first drawing of us_lsupen_x1."""
    enable_n, enable_p = ENABLE_INVERTER.devices
    n = sweep.Device(nor.n_width, nor.n_length, nor.n_fingers)
    return [
        sweep.device_line("XMN5", "enb", "EN", "VSS", "VSS", "sg13_hv_nmos", enable_n),
        sweep.device_line("XMP5", "enb", "EN", "VDDH", "VDDH", "sg13_hv_pmos", enable_p),
        sweep.device_line("XMP6", "mid", "enb", "VDDH", "VDDH", "sg13_hv_pmos",
                          sweep.Device(nor.enable_p, nor.p_length, nor.enable_p_fingers)),
        sweep.device_line("XMP4", "Y", node, "mid", "VDDH", "sg13_hv_pmos",
                          sweep.Device(nor.node_p, nor.p_length, nor.node_p_fingers)),
        sweep.device_line("XMN4", "Y", node, "VSS", "VSS", "sg13_hv_nmos", n),
        sweep.device_line("XMN6", "Y", "enb", "VSS", "VSS", "sg13_hv_nmos", n),
    ]


def instance(design):
    """The cell in the edge deck, with EN of us_lsupen_x1 held at VDDH."""
    if design.nor:
        return "Xcell a vddh y vdd vddh 0 us_lsupen_x1"
    return "Xcell a y vdd vddh 0 us_lsup_x1"


def gate_area(design, pulldown):
    area = sweep.core_area(pulldown, design.load) + design.input.area + sum(stage.area for stage in design.stages)
    if design.nor:
        area += design.nor.area + ENABLE_INVERTER.area
    return area


def kit_buffer(path):
    """The sg13g2_buf_1 block of the kit's standard-cell schematics."""
    if not path.is_file():
        raise BalanceError(f"{path}: missing")
    lines = path.read_text().split("\n")
    for start, line in enumerate(lines):
        if line.split()[:2] == [".subckt", "sg13g2_buf_1"]:
            for end in range(start, len(lines)):
                if lines[end].strip().lower() == ".ends":
                    return "\n".join(lines[start:end + 1]) + "\n"
            raise BalanceError(f"{path}:{start + 1}: sg13g2_buf_1 has no .ends")
    raise BalanceError(f"{path}: no .subckt sg13g2_buf_1")


# EDGES
@dataclass(frozen=True)
class Edges:
    rise: float             # A rising at VDD/2 to Y rising at VDDH/2
    fall: float
    rise_time: float        # Y from 10% to 90% of VDDH
    fall_time: float
    lowest_high: float      # Y at the end of each judged half period
    highest_low: float

    @property
    def skew(self):
        return self.rise - self.fall

    def switches(self, vddh):
        return self.lowest_high > 0.9 * vddh and self.highest_low < 0.1 * vddh


def crossings(time, volts, level, rising):
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def last_before(times, end, where, what):
    before = times[times <= end]
    if not before.size:
        raise BalanceError(f"{where}: no {what} before {end * 1e9:.4g} ns")
    return float(before[-1])


def first_after(times, start, limit, where, what):
    after = times[(times > start) & (times <= start + limit)]
    if not after.size:
        raise BalanceError(f"{where}: no {what} within {limit * 1e9:g} ns of {start * 1e9:.4g} ns")
    return float(after[0])


def edges(wave, vdd, vddh, period, settle, where):
    """Delays, transitions and levels of Y over every period after the settling ones; the periods must agree."""
    time, a, y = wave["time"], wave["v(a)"], wave["v(y)"]
    a_rises = crossings(time, a, vdd / 2, True)
    a_falls = crossings(time, a, vdd / 2, False)
    a_rises, a_falls = a_rises[a_rises >= settle * period], a_falls[a_falls >= settle * period]
    if not a_rises.size or not a_falls.size:
        raise BalanceError(f"{where}: A has no rising and falling edge after {settle * period * 1e9:g} ns")
    half = period / 2
    found = {"rise": [], "fall": [], "rise_time": [], "fall_time": []}
    for start in a_rises:
        middle = first_after(crossings(time, y, vddh / 2, True), start, half, where, "rise of Y")
        low = crossings(time, y, 0.1 * vddh, True)
        high = first_after(crossings(time, y, 0.9 * vddh, True), middle, half, where, "rise of Y to 90%")
        found["rise"].append(middle - start)
        found["rise_time"].append(high - last_before(low, middle, where, "rise of Y from 10%"))
    for start in a_falls:
        middle = first_after(crossings(time, y, vddh / 2, False), start, half, where, "fall of Y")
        high = crossings(time, y, 0.9 * vddh, False)
        low = first_after(crossings(time, y, 0.1 * vddh, False), middle, half, where, "fall of Y to 10%")
        found["fall"].append(middle - start)
        found["fall_time"].append(low - last_before(high, middle, where, "fall of Y from 90%"))
    for name, values in found.items():
        if max(values) - min(values) > AGREEMENT:
            raise BalanceError(f"{where}: the {name} of Y differs between periods ({min(values) * 1e12:.1f} to "
                               f"{max(values) * 1e12:.1f} ps)")
    highs = [float(np.interp(start - 0.02 * period, time, y)) for start in a_falls]
    lows = [float(np.interp(start - 0.02 * period, time, y)) for start in a_rises]
    return Edges(*(float(np.mean(found[name])) for name in ("rise", "fall", "rise_time", "fall_time")),
                 min(highs), max(lows))


# RATE ESTIMATE
def duty_rate(edges, duty_most=DUTY_MOST):
    """Y is high for half a period plus fall less rise, so the duty leaves the window at (duty_most - 0.5) / |skew|."""
    if edges.skew == 0:
        return math.inf
    return (duty_most - 0.5) / abs(edges.skew)


def swing_rate(edges):
    """Y must pass 90% (or 10%) within half a period: the slower edge's delay and its whole transition."""
    slowest = max(edges.rise + edges.rise_time, edges.fall + edges.fall_time)
    return 1 / (2 * slowest)


def estimated_rate(edges):
    duty, swing = duty_rate(edges), swing_rate(edges)
    return (duty, "duty") if duty <= swing else (swing, "swing")


def worst_skew(by_point):
    """The point whose |rise - fall| is largest, with its skew."""
    if not by_point:
        raise BalanceError("no points to judge")
    return max(((point, result.skew) for point, result in by_point.items()), key=lambda item: abs(item[1]))


# RUNS
def headers(folder):
    found = {corner.name: corner for corner in corners.read(ROOT / "signoff" / "central.toml")}
    missing = [name for name in LOCKED if name not in found]
    if missing:
        raise BalanceError(f"signoff/central.toml: no corner {', '.join(missing)}")
    points = {}
    for name in LOCKED:
        corner = found[name]
        path = folder / f"header_{name}.spice"
        write_text(path, decks.header(corner) + "\n")
        points[name] = (path, corner.vdd, corner.vddh)
    sf = found["sf_skew"]
    text = decks.header(sf).replace("cornerMOSlv.lib mos_sf", "cornerMOSlv.lib mos_ss")
    if "cornerMOSlv.lib mos_ss" not in text:
        raise BalanceError("the sf_skew header names no cornerMOSlv.lib mos_sf to turn into mos_ss")
    path = folder / "header_mixed.spice"
    write_text(path, text + "\n")
    points[MIXED] = (path, sf.vdd, sf.vddh)
    return points


def edge_run(design, cell_netlist, point, setting, folder):
    """Edges of Y at one point, and whether ngspice ran."""
    header, vdd, vddh = setting
    stem = f"{design.name}_{re.sub(r'[^a-z0-9]+', '_', point.lower())}"
    waves = f"{stem}.txt"
    stop = PERIODS * PERIOD
    text = ngspice.fill(TEMPLATE, {
        "design": design.name, "point": point, "header": header.resolve(), "netlist": cell_netlist.resolve(),
        "instance": instance(design), "vdd": vdd, "vddh": vddh, "delay": toggle.number(PERIOD / 2),
        "edge": toggle.number(EDGE), "width": toggle.number(PERIOD / 2 - EDGE), "period": toggle.number(PERIOD),
        "load": toggle.number(LOAD), "step": toggle.number(STEP), "stop": toggle.number(stop), "waves": waves})
    log = folder / f"{stem}.log"
    # A run whose deck is unchanged and whose log and waves are whole is read again rather than rerun.
    deck = folder / f"{stem}.sp"
    ran = not (deck.is_file() and deck.read_text() == text and log.is_file() and (folder / waves).is_file())
    if ran:
        log = ngspice.run(deck, text)
    ngspice.check_log(log)
    wave = ngspice.waves(folder / waves, ["v(a)", "v(y)"], stop)
    return edges(wave, vdd, vddh, PERIOD, SETTLE, log), ran


def toggle_search(design, header, cell_netlist, folder, corner):
    """The toggle bench's own search of the design at one corner, and whether ngspice ran."""
    cell = next(cell for cell in toggle.CELLS if cell.name == design.cell)
    folder.mkdir(exist_ok=True)
    deck = folder / f"toggle_{cell.name}.sp"
    kit = folder / "toggle_sg13g2_io.spice"
    if deck.is_file() and kit.is_file():
        ports = dict(toggle.subcircuits(cell_netlist))
        if deck.read_text() == toggle.deck(cell, ports, corner, header, cell_netlist, kit):
            # A log cut short by a stopped run fails to read, and the search is then run again.
            try:
                return toggle.read_search(deck.with_suffix(".log"), cell.name), False
            except toggle.BenchError:
                pass
    outcome = toggle.measure(header, cell_netlist, folder, corner, (cell,))
    return outcome.searches[cell.name], True


@dataclass
class Result:
    design: Design
    pulldown: sweep.Pulldown
    margin: float
    margin_point: str
    netlist: Path = None
    edges: dict = field(default_factory=dict)       # point: Edges
    searched: dict = field(default_factory=dict)    # corner: (MHz, bound by, steps)

    def switches(self, points):
        if set(self.edges) != set(points):
            raise BalanceError(f"{self.design.name}: edges at {', '.join(self.edges) or 'no point'}, "
                               f"expected {', '.join(points)}")
        return all(self.edges[point].switches(points[point][2]) for point in points)


def least_pulldown(table, pulldowns, loads, load, target):
    load_index = loads.index(load)
    best = None
    for index, pulldown in enumerate(pulldowns):
        point, least = sweep.worst(sweep.margins(table, index, load_index))
        if least < target:
            continue
        key = (round(sweep.core_area(pulldown, load), 6), pulldown.fingers, -least)
        if best is None or key < best[0]:
            best = (key, pulldown)
    if best is None:
        raise BalanceError(f"no pull-down in the grid reaches {target} with a {load.width}/{load.length} um load")
    return best[1]


def margin_of(table, pulldowns, loads, pulldown, load):
    point, least = sweep.worst(sweep.margins(table, pulldowns.index(pulldown), loads.index(load)))
    return least, point.label


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# CANDIDATES
SHORT = sweep.Load(0.3, 0.45)
DRAWN_LOAD = sweep.Load(0.3, 0.8)
DRAWN_PULLDOWN = sweep.Pulldown(1.8, 2)


def designs():
    first = Stage(1.0, 0.3, 2, 1)
    found = [
        Design("first_drawing", "first drawing", DRAWN_LOAD, (DRAWN_OUTPUT,), pulldown=DRAWN_PULLDOWN),
        # shorter load, stronger pull-downs
        Design("load_0.3x0.45", "load", SHORT, (DRAWN_OUTPUT,)),
        # low switching point on x's slow rise
        Design("low_0.45_n2.96_p0.6", "low switch", SHORT, (Stage(2.96, 0.6, 4, 1),)),
        # Y from xb through two inverters, the first one switching low on xb's slow rise
        Design("xb_0.45_n1.0_p0.3", "xb side", SHORT, (first, DRAWN_OUTPUT), side="xb"),
        Design("xb_0.8_n1.0_p0.3", "xb side", DRAWN_LOAD, (first, DRAWN_OUTPUT), side="xb", pulldown=DRAWN_PULLDOWN),
        Design("xb_0.45_n1.0_p0.3_out2", "xb side", SHORT, (first, Stage(1.48, 2.88, 2, 2)), side="xb"),
        # three stages from x, the first one switching low
        Design("x3_0.45_n1.0_p0.3", "x, three stages", SHORT, (first, Stage(0.5, 1.0, 1, 1), DRAWN_OUTPUT)),
    ]
    return found + fine_designs()


def fine_designs():
    """The xb side around xb_0.45_n1.0_p0.3, with a wider input inverter to speed the fall's extra thin stage."""
    found = []
    firsts = [Stage(0.7, p_width, 1, 1) for p_width in (0.3, 0.45)]
    firsts += [Stage(n_width, p_width, 2, 1) for n_width in (1.0, 1.5) for p_width in (0.3, 0.45)]
    for scale in (1, 1.5, 2, 3):
        for first in sorted(firsts, key=lambda stage: (stage.n_width, stage.p_width)):
            found.append(fine_design(SHORT, scale, first))
    for scale in (1, 2):
        for n_width in (1.0, 1.5):
            found.append(fine_design(sweep.Load(0.3, 0.6), scale, Stage(n_width, 0.3, 2, 1)))
    return [design for design in found if design.name != "xb_0.45_in1_n1.0x2_p0.3"]


def fine_design(load, scale, first):
    name = (f"xb_{number(load.length)}_in{number(scale)}_n{first.n_width:.1f}x{first.n_fingers}"
            f"_p{number(first.p_width)}")
    return Design(name, "xb side, fine", load, (first, DRAWN_OUTPUT), side="xb", input=input_stage(scale))


def enable_designs(base):
    """us_lsupen_x1 on the us_lsup_x1 pick, with the NOR in place of the output inverter, and its first drawing."""
    design = base.design
    if design.nor or not design.stages:
        raise BalanceError(f"{design.name}: no output inverter for the NOR to take the place of")
    stages = design.stages[:-1]
    choices = [stages]
    if stages:
        for scale in (1.5, 2, 3):
            stronger = replace(stages[0], n_width=round(stages[0].n_width * scale, 3),
                               n_fingers=max(2, stages[0].n_fingers))
            choices.append((stronger,) + stages[1:])
    # the earlier run of this study found a wider yb PMOS worse at every first stage, so one wide NOR is kept
    nors = (DRAWN_NOR, replace(DRAWN_NOR, node_p=2.88, node_p_fingers=2))
    found = [Design("en_first_drawing", "first drawing", DRAWN_LOAD, (), pulldown=DRAWN_PULLDOWN, nor=DRAWN_NOR)]
    for chosen in choices:
        for nor in nors:
            name = f"en_p{number(nor.enable_p)}_{number(nor.node_p)}"
            if chosen:
                name += f"_n{number(chosen[0].n_width)}"
            found.append(Design(name, f"NOR on {design.name}", design.load, chosen, design.side, base.pulldown,
                                design.input, nor))
    return found


def pulldown_grid():
    widths = tuple(round(0.5 + 0.1 * step, 2) for step in range(16))
    return [sweep.Pulldown(width, fingers) for width in widths for fingers in range(1, 7)
            if width * fingers <= 10 + 1e-9]


def in_pool(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


# STUDY
def prepare(chosen, table, pulldowns, loads, target, buffer):
    results = {}
    for design in chosen:
        pulldown = design.pulldown or least_pulldown(table, pulldowns, loads, design.load, target)
        margin, where = margin_of(table, pulldowns, loads, pulldown, design.load)
        folder = RUN / design.name
        cell = folder / "cells.spice"
        text = netlist(design, pulldown) + buffer
        # Runs are read again by their decks, which name the netlist but do not hold it, so a
        # changed netlist clears its folder.
        if cell.is_file() and cell.read_text() != text:
            shutil.rmtree(folder)
        folder.mkdir(parents=True, exist_ok=True)
        write_text(cell, text)
        results[design.name] = Result(design, pulldown, margin, where, cell)
    return results


def run_edges(results, points, counts):
    jobs = {}
    for name, result in results.items():
        for point, setting in points.items():
            jobs[(name, point)] = (edge_run, result.design, result.netlist, point, setting, result.netlist.parent)
    for (name, point), (found, ran) in in_pool(jobs).items():
        results[name].edges[point] = found
        counts["edge runs" if ran else "edge runs read again"] += 1


def run_searches(chosen, points, counts):
    jobs = {}
    for result in chosen:
        for corner in LOCKED:
            folder = result.netlist.parent / f"toggle_{corner}"
            jobs[(result.design.name, corner)] = (toggle_search, result.design, points[corner][0], result.netlist,
                                                  folder, corner)
    by_name = {result.design.name: result for result in chosen}
    for (name, corner), (search, ran) in in_pool(jobs).items():
        by_name[name].searched[corner] = (search.rate / 1e6, search.limit, len(search.steps))
        if ran:
            counts["searches"] += 1
            counts["search steps"] += len(search.steps)
        else:
            counts["searches read again"] += 1


def devices(text, where):
    """Sorted (model, w, l, fingers) of the MOS devices of a netlist's text, in um."""
    netlist = sweep.parse_netlist(text, where)
    found = []
    for name, (_, model, _) in netlist[1].items():
        device = sweep.drawn_device(netlist, name, model, where)
        found.append((model, round(device.width, 4), round(device.length, 4), device.fingers))
    return sorted(found)


def check_drawn(result, schematic):
    """The committed schematic must hold exactly the pick's devices, else its extraction is another design."""
    cell = result.design.cell
    try:
        committed = devices(Path(schematic).read_text(), schematic)
    except FileNotFoundError:
        raise BalanceError(f"{schematic}: missing") from None
    if committed != devices(netlist(result.design, result.pulldown), f"{result.design.name} netlist"):
        raise BalanceError(f"{schematic}: its devices are not those of the pick {result.design.name}, so the "
                           f"extracted {cell} is another design")


def extracted_edges(chosen, points, counts, buffer):
    """{cell: {point: Edges}} of the picks as `signoff extract` writes the drawn cells."""
    jobs = {}
    for result in chosen:
        cell = result.design.cell
        check_drawn(result, ROOT / "cells" / f"{cell}.spice")
        path = EXTRACTED / f"{cell}.spice"
        if not path.is_file():
            raise BalanceError(f"{path}: missing, run `make extract` first")
        wanted = decks.ports(ROOT / "cells" / f"{cell}.spice", cell)
        folder = RUN / f"extracted_{cell}"
        folder.mkdir(parents=True, exist_ok=True)
        write_text(folder / "cells.spice", toggle_compare.reorder_ports(path, cell, wanted) + "\n" + buffer)
        design = replace(result.design, name=f"{cell}_extracted")
        for point, setting in points.items():
            jobs[(cell, point)] = (edge_run, design, folder / "cells.spice", point, setting, folder)
    found = {}
    for (cell, point), (edge, ran) in in_pool(jobs).items():
        found.setdefault(cell, {})[point] = edge
        counts["edge runs" if ran else "edge runs read again"] += 1
    return found


def search_in_order(results, points, counts, target):
    """Search the references and then the ranked designs, FINALISTS at a time, until one qualifies."""
    queue = ranked(results, points, target)
    batch = [results[name] for name in REFERENCES if name in results] + queue[:FINALISTS]
    queue = queue[FINALISTS:]
    while True:
        run_searches([result for result in batch if not result.searched], points, counts)
        qualified = [result for result in ranked(results, points, target) if reaches(result, RATIO_LEAST)]
        if qualified or not queue:
            break
        batch, queue = queue[:FINALISTS], queue[FINALISTS:]
    if qualified:
        least = abs(worst_skew(qualified[0].edges)[1])
        close = [result for result in queue if abs(worst_skew(result.edges)[1]) <= least + CLOSE]
        if close:
            run_searches(close, points, counts)


def study(target):
    RUN.mkdir(parents=True, exist_ok=True)
    sweep.RUN = RUN / "dc"
    sweep.prepare_run()
    points = headers(RUN)
    counts = Counter()
    started = children_seconds()
    clock = time.monotonic()

    plain = designs()
    pulldowns = pulldown_grid()
    loads = sorted({design.load for design in plain}, key=lambda load: (load.width, load.length))
    if any(design.pulldown and design.pulldown not in pulldowns for design in plain):
        raise BalanceError("a fixed pull-down is not on the grid")
    table = sweep.sweep_currents(pulldowns, loads)
    counts["DC margin decks"] = len(sweep.dc_groups(sweep.POINTS))
    buffer = kit_buffer(Path(sweep.os.environ["PDK_ROOT"]) / KIT_CELLS)

    # US_LSUP_X1
    results = prepare(plain, table, pulldowns, loads, target, buffer)
    run_edges(results, points, counts)
    search_in_order(results, points, counts, target)
    chosen = pick(results, points, target)

    # US_LSUPEN_X1
    enabled = prepare(enable_designs(chosen), table, pulldowns, loads, target, buffer)
    run_edges(enabled, points, counts)
    run_searches(list(enabled.values()), points, counts)

    # DRAWN CELLS, EXTRACTED
    extracted = extracted_edges((chosen, pick(enabled, points, target)), points, counts, buffer)

    counts["core_minutes"] = (children_seconds() - started) / 60
    counts["minutes"] = (time.monotonic() - clock) / 60
    return results, enabled, extracted, points, counts


# PICK
def least_ratio(result):
    """The lowest searched rate over sg13g2_LevelUp's, and its corner."""
    if not result.searched:
        raise BalanceError(f"{result.design.name}: no searched rates")
    if unknown := sorted(set(result.searched) - set(LEVELUP_MHZ)):
        raise BalanceError(f"{result.design.name}: searched at {', '.join(unknown)}, which is no locked corner")
    corner = min(result.searched, key=lambda name: result.searched[name][0] / LEVELUP_MHZ[name])
    return result.searched[corner][0] / LEVELUP_MHZ[corner], corner


def least_estimate(result):
    """The lowest estimated rate over sg13g2_LevelUp's over the locked corners, and its corner."""
    ratios = {corner: estimated_rate(result.edges[corner])[0] / 1e6 / LEVELUP_MHZ[corner] for corner in LOCKED}
    corner = min(ratios, key=ratios.get)
    return ratios[corner], corner


def reaches(result, ratio):
    """Searched at every locked corner, and at least ratio times sg13g2_LevelUp's rate at each."""
    return set(result.searched) >= set(LOCKED) and least_ratio(result)[0] >= ratio


def ranked(results, points, limit=sweep.MARGIN_TARGET):
    """Designs that keep the margin and switch at every point, by least worst |skew|, then gate area."""
    eligible = [result for result in results.values() if result.margin >= limit and result.switches(points)]
    return sorted(eligible, key=lambda result: (abs(worst_skew(result.edges)[1]),
                                                gate_area(result.design, result.pulldown)))


def pick(results, points, limit=sweep.MARGIN_TARGET):
    """Among the ranked designs that reach RATIO_LEAST at every locked corner, those within CLOSE of the least
    worst |skew| count as equal, and of these the highest least searched ratio wins, then the smaller gate area."""
    qualified = [result for result in ranked(results, points, limit) if reaches(result, RATIO_LEAST)]
    if not qualified:
        raise BalanceError(f"no design reaches a margin of {limit}, switches at every point and reaches "
                           f"{RATIO_LEAST:g} times sg13g2_LevelUp's searched rate at every locked corner")
    least = abs(worst_skew(qualified[0].edges)[1])
    close = [result for result in qualified if abs(worst_skew(result.edges)[1]) <= least + CLOSE]
    return max(close, key=lambda result: (least_ratio(result)[0], -gate_area(result.design, result.pulldown)))


# REPORT
def number(value):
    return f"{value:g}"


def stage_phrase(stage):
    return f"N {number(stage.n_width)}/{stage.n_fingers}, P {number(stage.p_width)}/{stage.p_fingers}"


def stages_phrase(design):
    parts = [stage_phrase(stage) for stage in design.stages]
    if design.nor:
        nor = design.nor
        parts.append(f"NOR P {number(nor.enable_p)}/{nor.enable_p_fingers} (ENB) over {number(nor.node_p)}/"
                     f"{nor.node_p_fingers}, N {number(nor.n_width)}/{nor.n_fingers} each")
    return f"{design.side}: " + "; ".join(parts)


def markdown_table(heading, rows):
    return (["| " + " | ".join(heading) + " |", "| " + " | ".join("---" for _ in heading) + " |"]
            + ["| " + " | ".join(row) + " |" for row in rows])


def skew_phrase(result):
    point, skew = worst_skew(result.edges)
    return f"{skew * 1e12:+.0f} ps at {point}"


def extracted_table(chosen, extracted, points):
    rows = []
    for result in chosen:
        rows.append([result.design.cell, f"{result.design.name}, schematic", *edge_cells(result.edges, points)])
        rows.append([result.design.cell, "drawn, extracted", *edge_cells(extracted[result.design.cell], points)])
    return markdown_table(["Cell", "Netlist", *(name.split(" (")[0] for name in points), "Worst skew"], rows)


def candidates_table(results):
    rows = []
    for result in results.values():
        design = result.design
        rows.append([design.name, design.family, stage_phrase(design.input),
                     f"{number(result.pulldown.width)}/{result.pulldown.fingers}",
                     f"{number(design.load.width)}/{number(design.load.length)}", stages_phrase(design),
                     f"{gate_area(design, result.pulldown):.2f}", f"{result.margin:.3f}", result.margin_point])
    return markdown_table(["Design", "Family", "Input inverter", "Pull-down W/fingers (um)", "Load W/L (um)",
                           "Stages", "Gate area (um2)", "Worst margin", "Its point"], rows)


def edge_cells(edges, points):
    cells = []
    for point, setting in points.items():
        one = edges[point]
        mark = "" if one.switches(setting[2]) else ", no switch"
        cells.append(f"{one.rise * 1e12:.0f}/{one.fall * 1e12:.0f} ({one.skew * 1e12:+.0f}{mark})")
    point, skew = worst_skew(edges)
    return [*cells, f"{skew * 1e12:+.0f} ps at {point}"]


def edges_table(results, points):
    rows = [[result.design.name, *edge_cells(result.edges, points)] for result in results.values()]
    return markdown_table(["Design", *(name.split(" (")[0] for name in points), "Worst skew"], rows)


def rates_table(results):
    rows = []
    for result in results.values():
        cells = []
        for corner in LOCKED:
            estimate = estimated_rate(result.edges[corner])[0] / 1e6
            if corner in result.searched:
                rate, limit, _ = result.searched[corner]
                cells.append(f"{rate:.0f} {limit} ({rate / LEVELUP_MHZ[corner]:.2f}) / {estimate:.0f}")
            else:
                cells.append(f"not searched / {estimate:.0f} ({estimate / LEVELUP_MHZ[corner]:.2f})")
        guess, where = least_estimate(result)
        searched = "not searched"
        if result.searched:
            ratio, corner = least_ratio(result)
            searched = f"{ratio:.2f} at {corner}"
        rows.append([result.design.name, *cells, searched, f"{guess:.2f} at {where}"])
    return markdown_table(["Design", *LOCKED, "Least searched ratio", "Least estimated ratio"], rows)


def tradeoff_table(results, points, stretch):
    searched = [result for result in results.values() if set(result.searched) >= set(LOCKED)]
    searched.sort(key=lambda result: (abs(worst_skew(result.edges)[1]), gate_area(result.design, result.pulldown)))
    rows = []
    for result in searched:
        ratio, corner = least_ratio(result)
        rows.append([result.design.name, skew_phrase(result), f"{result.margin:.3f}",
                     "yes" if result.switches(points) else "no", f"{gate_area(result.design, result.pulldown):.2f}",
                     f"{ratio:.2f} at {corner} ({result.searched[corner][1]})",
                     "yes" if reaches(result, RATIO_LEAST) else "no",
                     "yes" if reaches(result, stretch) else "no"])
    return markdown_table(["Design", "Worst skew", "Worst margin", "Switches everywhere", "Gate area (um2)",
                           "Least searched ratio (bound by)", f"{RATIO_LEAST:.1f} everywhere",
                           f"{stretch:.1f} everywhere"], rows)


def changes(old, new):
    """What the new design changes from the old one, as phrases."""
    found = []
    if old.design.input != new.design.input:
        found.append(f"the input inverter from {stage_phrase(old.design.input)} to {stage_phrase(new.design.input)}")
    if old.pulldown != new.pulldown:
        found.append(f"the pull-downs from {number(old.pulldown.width)}/{old.pulldown.fingers} to "
                     f"{number(new.pulldown.width)}/{new.pulldown.fingers}")
    if old.design.load != new.design.load:
        found.append(f"the loads from {number(old.design.load.width)}/{number(old.design.load.length)} to "
                     f"{number(new.design.load.width)}/{number(new.design.load.length)}")
    if old.design.side != new.design.side or len(old.design.stages) != len(new.design.stages):
        found.append(f"the stages from {stages_phrase(old.design)} to {stages_phrase(new.design)}")
    else:
        for index, (before, after) in enumerate(zip(old.design.stages, new.design.stages), 1):
            if before != after:
                found.append(f"stage {index} from {stage_phrase(before)} to {stage_phrase(after)}")
    if old.design.nor != new.design.nor:
        found.append(f"the NOR to {stages_phrase(new.design).split('; ')[-1]}")
    return found


def pick_lines(results, points, chosen, former, stretch):
    ratio, corner = least_ratio(chosen)
    lines = [
        f"We take, among the designs whose margin is at least {sweep.MARGIN_TARGET}, which switch at every point and "
        f"whose searched ratio is at least {RATIO_LEAST:.1f} at every locked corner, the one with the least worst "
        f"|rise - fall| over the six points. Worst skews within {CLOSE * 1e12:g} ps of the least count as equal, "
        "because extraction moved the first drawing's rates by up to 7% (section Extraction), which is more than such "
        "a step on edges of about 400 ps. Among equals the highest least searched ratio wins, and then the smaller "
        "gate area.",
        "",
        f"That is **{chosen.design.name}** ({chosen.design.family}), with a worst skew of {skew_phrase(chosen)}, a "
        f"worst margin of {chosen.margin:.3f} at {chosen.margin_point}, a gate area of "
        f"{gate_area(chosen.design, chosen.pulldown):.2f} um2 and a least searched ratio of {ratio:.2f} at {corner}.",
        "",
    ]
    skew = abs(worst_skew(chosen.edges)[1])
    close = [result.design.name for result in ranked(results, points)
             if result is not chosen and abs(abs(worst_skew(result.edges)[1]) - skew) <= CLOSE]
    if close:
        lines += [f"Within {CLOSE * 1e12:g} ps of its worst skew, on either side, lie " + ", ".join(close) + ".", ""]
    if former is not None and former is not chosen:
        moved = changes(former, chosen)
        lines += [f"Against {former.design.name}, whose worst skew is {skew_phrase(former)}, the pick changes "
                  + " and ".join(moved) + ".", ""]
    elif former is chosen:
        lines += ["The pick is the same design as before the finer search.", ""]
    if stretch is not None:
        reaching = [result.design.name for result in results.values() if reaches(result, stretch)]
        lines += [f"Its least searched ratio {'reaches' if ratio >= stretch else 'misses'} the stretch row's "
                  f"{stretch:.1f}. Searched designs that reach {stretch:.1f} at every locked corner: "
                  + (", ".join(reaching) or "none") + ".", ""]
    return lines[:-1]


def netlist_block(result):
    return ["```spice", *netlist(result.design, result.pulldown).rstrip("\n").split("\n"), "```"]


def reserve_table(results, enabled):
    rows = []
    for corner in LOCKED:
        row = [corner]
        for cell, result in (("us_lsup_x1", results["first_drawing"]), ("us_lsupen_x1", enabled["en_first_drawing"])):
            schematic = result.searched[corner][0]
            extracted = EXTRACTED_MHZ[cell][corner]
            row += [f"{schematic:.0f}", f"{extracted}", f"{extracted / schematic:.2f}"]
        rows.append(row)
    return markdown_table(["Corner", "us_lsup_x1 schematic (MHz)", "extracted (MHz)", "extracted over schematic",
                           "us_lsupen_x1 schematic (MHz)", "extracted (MHz)", "extracted over schematic"], rows)


def report_text(results, enabled, extracted, points, counts, stamp, version):
    chosen = pick(results, points)
    chosen_enable = pick(enabled, points)
    former = results.get(REFERENCES[1])
    stretch = locked_stretch()
    searched = [name for name, result in results.items() if set(result.searched) >= set(LOCKED)]
    lines = [
        "# Balanced edges for us_lsup_x1 and us_lsupen_x1",
        "",
        f"This file is generated by `{COMMAND}` (made on {stamp} with {version}, one thread per ngspice run and "
        f"{WORKERS} runs at a time). Edit the script rather than this file. The decks and logs are left in "
        "`build/lsup_balance`.",
        "",
        "The fall of us_lsup_x1 as first drawn waits for the load on x to charge the node, while its rise follows the "
        "strong pull-down, so Y falls much later than it rises and the toggle rate is bound by the duty window. We "
        "kept the cross-coupled core and tried four ways of evening the edges out: shorter or wider loads with "
        "stronger pull-downs, an output inverter that switches low on x's slow rise, Y taken from xb through two "
        "inverters whose first switches low on xb's slow rise, and Y from x through three inverters. The xb side "
        "balances best at tt, so a finer grid around it varies the first inverter's NMOS and PMOS widths and "
        "fingers, the load length (0.45 and 0.6 um, each with the least pull-down that keeps the margin target) "
        "and the width of the thin input inverter.",
        "",
        "Balance moves with the corner. The fall of Y passes through the thin input inverter and the rise does "
        "not, and that inverter is slowest against the thick stages at the two -40 C, 1.08/3.60 V skew corners, "
        "so a design balanced at tt still falls later there. In the grid below, a wider input inverter moves the "
        "skew corners up by more than tt, and the worst point of the best designs moves to ss (125 C), where Y "
        "then rises later than it falls.",
        "",
        "## Method",
        "",
        "Each candidate is the whole cell as a schematic driven by the kit's sg13g2_buf_1 schematic on VDD, whose "
        "input is a 100 MHz square wave with 50 ps ramps (0 to 100%), as in the toggle bench. Y carries 10 fF, and "
        "EN of us_lsupen_x1 is held at VDDH. Delays run from A (the buffer's output) at VDD/2 to Y at VDDH/2, and "
        "transition times from 10% to 90% of VDDH. The first period is left to settle, and the next two must give "
        f"the same delays within {AGREEMENT * 1e12:g} ps. Y must be above 90% and below 10% of VDDH just before each "
        "input edge. The skew is rise delay less fall delay, and the worst skew is the largest |skew| over the six "
        "points below.",
        "",
        "The margin is the sweep's (`sweep.py`): pull-down over load current with the drain at VDDH/2, worst over "
        "ss_skew with the thick `mos_ss` and `mos_sf` sections at -40, 25 and 125 C and over tt, ss and ff. It uses "
        "only thick devices, so its `mos_sf` points at 1.08/3.60 V also stand for sf_skew. Where a design names no "
        "pull-down, the least gate area on a grid of 0.5 to 2.0 um fingers, 1 to 6 fingers and up to 10 um that "
        f"reaches {sweep.MARGIN_TARGET} is taken.",
        "",
        *markdown_table(["Point", "Thin section", "Thick section", "VDD (V)", "VDDH (V)", "Temperature (C)"], [
            ["tt", "mos_tt", "mos_tt", "1.20", "3.30", "25"],
            ["ss", "mos_ss", "mos_ss", "1.08", "3.00", "125"],
            ["ff", "mos_ff", "mos_ff", "1.32", "3.60", "-40"],
            ["ss_skew", "mos_ss", "mos_ss", "1.08", "3.60", "-40"],
            ["sf_skew", "mos_sf", "mos_sf", "1.08", "3.60", "-40"],
            ["mixed (the sweep's third view)", "mos_ss", "mos_sf", "1.08", "3.60", "-40"],
        ]),
        "",
        "The header of each locked corner is written from `signoff/central.toml` as the characterisation writes it. "
        "The mixed point is the sf_skew header with the thin section turned to `mos_ss`.",
        "",
        "The rate is searched with the toggle bench's own search (`usableshift/benches/toggle.py`, `measure`, with "
        "its own us_lsup_x1 and us_lsupen_x1 entries) on the candidate's schematic and the kit's sg13g2_buf_1 "
        "schematic. A searched design is searched at all five locked corners. The us_lsup_x1 designs searched are "
        f"{' and '.join(REFERENCES)} for reference and then, in order of least worst skew among those that keep the "
        f"margin target and switch at every point, {FINALISTS} at a time until one reaches {RATIO_LEAST:.1f} at every "
        "locked corner. Every us_lsupen_x1 design is searched. The other designs are estimated only, at every "
        "corner. The ratio is taken against sg13g2_LevelUp's rates from the toggle bench's signoff run (the Toggle "
        "rate note, section Rates: 649, 274, 791, 279 and 274 MHz at tt, ss, ff, ss_skew and sf_skew). Note that "
        "the bench runs our cells extracted, and wiring slows the drawn cell. The "
        "estimate is the lower of the duty rule, 0.1 / |skew|, and a swing rule, 1 / (2 (delay + transition time)) "
        "of the slower edge. It understates the searched rate wherever the duty does not bind.",
        "",
        "## us_lsup_x1 candidates",
        "",
        "Stages are given from the core node to Y, as total width in um over fingers (L 0.45 um for thick NMOS, "
        "0.40 um for thick PMOS). The input inverter is thin (L 0.13 um), and the first drawing's is N 0.55/1, P 0.84/1. "
        "The first drawing's output inverter is N 0.74/2, P 1.44/1. Gate area covers the input inverter, the four core "
        "devices and the stages.",
        "",
        *candidates_table(results),
        "",
        "## us_lsup_x1 edges",
        "",
        "Rise/fall delay and, in parentheses, rise less fall, in ps. A design that fails to switch at a point is "
        "marked there.",
        "",
        *edges_table(results, points),
        "",
        "## us_lsup_x1 rates",
        "",
        "Searched rate in MHz, the limit that bound it, and the ratio to sg13g2_LevelUp, with the estimate in MHz "
        "after the slash. Where a corner was not searched, the estimate's ratio is given.",
        "",
        *rates_table(results),
        "",
        "Searched at all five locked corners: " + ", ".join(searched) + ". The other "
        f"{len(results) - len(searched)} designs are estimated only.",
        "",
        "## us_lsup_x1 trade-off and pick",
        "",
        "The searched designs, by worst skew.",
        "",
        *tradeoff_table(results, points, stretch),
        "",
        *pick_lines(results, points, chosen, former, stretch),
        "",
        "The pick as the study ran it:",
        "",
        *netlist_block(chosen),
        "",
        "## us_lsupen_x1",
        "",
        "us_lsupen_x1 keeps us_lsup_x1's input inverter, core and every stage but the output inverter, whose place "
        "a thick NOR2 on VDDH takes: Y = NOR(yb, ENB), where yb is the first inverter's output from xb. ENB comes "
        f"from a thick inverter on EN (NMOS {number(ENABLE_INVERTER.n_width)}/{number(ENABLE_INVERTER.n_length)}, "
        f"PMOS {number(ENABLE_INVERTER.p_width)}/{number(ENABLE_INVERTER.p_length)} um). The ENB PMOS is in series "
        "with yb's PMOS, so Y's rise, already the slow edge on the xb side, is slower still. A wider yb PMOS "
        "speeds that rise and loads yb, which slows the fall, and in these runs the second is much the larger. "
        "We tried three NOR sizings on the us_lsup_x1 pick's "
        "first inverter and on one with 1.5 times its NMOS width. en_first_drawing is the cell as first "
        "drawn (NOR from x on the first core) for reference.",
        "",
        *candidates_table(enabled),
        "",
        *edges_table(enabled, points),
        "",
        *rates_table(enabled),
        "",
        *tradeoff_table(enabled, points, stretch),
        "",
        *pick_lines(enabled, points, chosen_enable, None, None),
        "",
        *netlist_block(chosen_enable),
        "",
        "## Extraction",
        "",
        "The cells as first drawn, searched here as schematics and extracted in the toggle bench's run before the "
        "redraw (the Toggle rate note, section Before and after the redraw), give the following. A pick must keep "
        "a matching reserve before it is drawn.",
        "",
        *reserve_table(results, enabled),
        "",
        "## Drawn cells after extraction",
        "",
        "The two picks are drawn as us_lsup_x1 and us_lsupen_x1, and `cells/` holds exactly their devices (the study "
        "checks this). Their netlists from `signoff extract signoff/central.toml` (in `build/extracted`) run in the "
        "same edge deck as the schematics, at the same points. The picks were made on the schematics, so wiring "
        "that the study does not model moves these edges.",
        "",
        *extracted_table((pick(results, points), pick(enabled, points)), extracted, points),
        "",
        "## Runs",
        "",
        *markdown_table(["Runs", "Count"], [[name, str(counts[name])] for name in (
            "DC margin decks", "edge runs", "edge runs read again", "searches", "search steps",
            "searches read again")]),
        "",
        f"The ngspice processes took {counts['core_minutes']:.1f} core-minutes in {counts['minutes']:.1f} minutes. "
        "Runs read again from whole decks, logs and waves in the run folder are not in this figure.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rise and fall balance of us_lsup_x1 and us_lsupen_x1 candidates")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the results that the last full run saved")
    arguments = parser.parse_args(argv)
    saved = RUN / "results.pkl"
    try:
        if arguments.report_only:
            if not saved.is_file():
                raise BalanceError(f"{saved}: missing, run the study first")
            with open(saved, "rb") as handle:
                results, enabled, extracted, points, counts, stamp, version = pickle.load(handle)
        else:
            results, enabled, extracted, points, counts = study(sweep.MARGIN_TARGET)
            stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y")
            version = sweep.ngspice_version()
            with open(saved, "wb") as handle:
                pickle.dump((results, enabled, extracted, points, counts, stamp, version), handle)
        write_text(REPORT, report_text(results, enabled, extracted, points, counts, stamp, version))
        chosen, chosen_enable = pick(results, points), pick(enabled, points)
    except (BalanceError, sweep.SweepError, ngspice.SimulationError) as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 1
    print(f"balance: picks {chosen.design.name} and {chosen_enable.design.name}, report in "
          f"{REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
