import argparse
import concurrent.futures
import datetime
import math
import pickle
import re
import resource
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(STUDY))

import sweep  # noqa: E402
from usableshift import ngspice  # noqa: E402
from usableshift.benches import toggle  # noqa: E402
from usableshift.characterise import corners, decks  # noqa: E402
from usableshift.files import write_text  # noqa: E402

RUN = ROOT / "build" / "lsup_balance"
REPORT = STUDY / "balance.md"
TEMPLATE = STUDY / "balance_tran.sp.in"
COMMAND = ".venv/bin/python studies/lsup_sizing/balance.py"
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

# sg13g2_LevelUp's searched rates from doc/toggle.md, in MHz.
LEVELUP_MHZ = {"tt": 649, "ss": 274, "ff": 791, "ss_skew": 279, "sf_skew": 274}
LOCKED = ("tt", "ss", "ff", "ss_skew", "sf_skew")
SEARCHED = ("tt", "ss")  # the other corners are estimated only, to bound the run time
MIXED = "ss_skew thin ss, thick sf"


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


DRAWN_OUTPUT = Stage(0.74, 1.44, 2, 1)


@dataclass(frozen=True)
class Design:
    name: str
    family: str
    load: sweep.Load
    stages: tuple           # inverters from the core node to Y
    side: str = "x"         # x gives Y through an odd count of inverters, xb through an even one
    pulldown: sweep.Pulldown = None  # None takes the least area that keeps the margin target

    def check(self):
        if self.side not in ("x", "xb"):
            raise BalanceError(f"{self.name}: side {self.side} is neither x nor xb")
        if (len(self.stages) % 2 == 1) != (self.side == "x"):
            raise BalanceError(f"{self.name}: {len(self.stages)} inverters from {self.side} do not give Y = A")


def netlist(design, pulldown):
    design.check()
    pull = sweep.Device(pulldown.width, sweep.PULLDOWN_LENGTH, pulldown.fingers)
    load = sweep.Device(design.load.width, design.load.length)
    lines = [
        f"* {design.name}: candidate core and output stage of us_lsup_x1",
        ".subckt us_lsup_x1 A Y VDD VDDH VSS",
        sweep.device_line("XMN3", "an", "A", "VSS", "VSS", "sg13_lv_nmos", sweep.Device(0.55, 0.13)),
        sweep.device_line("XMP3", "an", "A", "VDD", "VDD", "sg13_lv_pmos", sweep.Device(0.84, 0.13)),
        sweep.device_line("XMN1", "x", "A", "VSS", "VSS", "sg13_hv_nmos", pull),
        sweep.device_line("XMN2", "xb", "an", "VSS", "VSS", "sg13_hv_nmos", pull),
        sweep.device_line("XMP1", "x", "xb", "VDDH", "VDDH", "sg13_hv_pmos", load),
        sweep.device_line("XMP2", "xb", "x", "VDDH", "VDDH", "sg13_hv_pmos", load),
    ]
    node = design.side
    for index, stage in enumerate(design.stages, 1):
        out = "Y" if index == len(design.stages) else f"s{index}"
        n = sweep.Device(stage.n_width, stage.n_length, stage.n_fingers)
        p = sweep.Device(stage.p_width, stage.p_length, stage.p_fingers)
        lines.append(sweep.device_line(f"XMN{10 + index}", out, node, "VSS", "VSS", "sg13_hv_nmos", n))
        lines.append(sweep.device_line(f"XMP{10 + index}", out, node, "VDDH", "VDDH", "sg13_hv_pmos", p))
        node = out
    lines.append(".ends us_lsup_x1")
    return "\n".join(lines) + "\n"


def gate_area(design, pulldown):
    return sweep.core_area(pulldown, design.load) + sum(stage.area for stage in design.stages)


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


def edge_run(design_name, cell_netlist, point, setting, folder):
    header, vdd, vddh = setting
    stem = f"{design_name}_{re.sub(r'[^a-z0-9]+', '_', point.lower())}"
    waves = f"{stem}.txt"
    stop = PERIODS * PERIOD
    text = ngspice.fill(TEMPLATE, {
        "design": design_name, "point": point, "header": header.resolve(), "netlist": cell_netlist.resolve(),
        "vdd": vdd, "vddh": vddh, "delay": toggle.number(PERIOD / 2), "edge": toggle.number(EDGE),
        "width": toggle.number(PERIOD / 2 - EDGE), "period": toggle.number(PERIOD), "load": toggle.number(LOAD),
        "step": toggle.number(STEP), "stop": toggle.number(stop), "waves": waves})
    log = folder / f"{stem}.log"
    # A run whose deck is unchanged and whose log and waves are whole is read again rather than rerun.
    deck = folder / f"{stem}.sp"
    if not (deck.is_file() and deck.read_text() == text and log.is_file() and (folder / waves).is_file()):
        log = ngspice.run(deck, text)
    ngspice.check_log(log)
    wave = ngspice.waves(folder / waves, ["v(a)", "v(y)"], stop)
    return edges(wave, vdd, vddh, PERIOD, SETTLE, log)


@dataclass
class Result:
    design: Design
    pulldown: sweep.Pulldown
    margin: float
    margin_point: str
    edges: dict = field(default_factory=dict)       # point: Edges
    searched: dict = field(default_factory=dict)    # corner: (MHz, bound by)

    def switches(self, points):
        return all(self.edges[point].switches(points[point][2]) for point in self.edges)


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
def designs():
    short = sweep.Load(0.3, 0.45)
    drawn = sweep.Load(0.3, 0.8)
    return [
        Design("drawn", "drawn", drawn, (DRAWN_OUTPUT,), pulldown=sweep.Pulldown(1.8, 2)),
        # shorter load, stronger pull-downs
        Design("load_0.3x0.45", "load", short, (DRAWN_OUTPUT,)),
        # low switching point on x's slow rise
        Design("low_0.45_n2.96_p0.6", "low switch", short, (Stage(2.96, 0.6, 4, 1),)),
        # Y from xb through two inverters, the first one switching low on xb's slow rise
        Design("xb_0.45_n1.0_p0.3", "xb side", short, (Stage(1.0, 0.3, 2, 1), DRAWN_OUTPUT), side="xb"),
        Design("xb_0.8_n1.0_p0.3", "xb side", drawn, (Stage(1.0, 0.3, 2, 1), DRAWN_OUTPUT), side="xb",
               pulldown=sweep.Pulldown(1.8, 2)),
        Design("xb_0.45_n1.0_p0.3_out2", "xb side", short, (Stage(1.0, 0.3, 2, 1), Stage(1.48, 2.88, 2, 2)), side="xb"),
        # three stages from x, the first one switching low
        Design("x3_0.45_n1.0_p0.3", "x, three stages", short,
               (Stage(1.0, 0.3, 2, 1), Stage(0.5, 1.0, 1, 1), DRAWN_OUTPUT)),
    ]


def pulldown_grid():
    widths = tuple(round(0.5 + 0.1 * step, 2) for step in range(16))
    return [sweep.Pulldown(width, fingers) for width in widths for fingers in range(1, 7)
            if width * fingers <= 10 + 1e-9]


def in_pool(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(*job) for key, job in jobs.items()}
        return {key: future.result() for key, future in futures.items()}


def study(chosen, searched_corners, target):
    RUN.mkdir(parents=True, exist_ok=True)
    sweep.RUN = RUN / "dc"
    sweep.prepare_run()
    points = headers(RUN)
    started = children_seconds()
    clock = time.monotonic()

    pulldowns = pulldown_grid()
    loads = sorted({design.load for design in chosen}, key=lambda load: (load.width, load.length))
    table = sweep.sweep_currents(pulldowns, loads)
    if any(design.pulldown and design.pulldown not in pulldowns for design in chosen):
        raise BalanceError("a fixed pull-down is not on the grid")

    buffer = kit_buffer(Path(sweep.os.environ["PDK_ROOT"]) / KIT_CELLS)
    results, jobs = {}, {}
    for design in chosen:
        pulldown = design.pulldown or least_pulldown(table, pulldowns, loads, design.load, target)
        margin, where = margin_of(table, pulldowns, loads, pulldown, design.load)
        results[design.name] = Result(design, pulldown, margin, where)
        folder = RUN / design.name
        folder.mkdir(exist_ok=True)
        cell = folder / "cells.spice"
        write_text(cell, netlist(design, pulldown) + buffer)
        for point, setting in points.items():
            jobs[(design.name, point)] = (edge_run, design.name, cell, point, setting, folder)
    for (name, point), found in in_pool(jobs).items():
        results[name].edges[point] = found
    edge_runs = len(jobs)

    lsup = tuple(cell for cell in toggle.CELLS if cell.name == "us_lsup_x1")
    jobs = {}
    for name in results:
        for corner in searched_corners:
            folder = RUN / name / f"toggle_{corner}"
            folder.mkdir(exist_ok=True)
            jobs[(name, corner)] = (toggle.measure, points[corner][0], RUN / name / "cells.spice", folder, corner, lsup)
    for (name, corner), outcome in in_pool(jobs).items():
        search = outcome.searches["us_lsup_x1"]
        results[name].searched[corner] = (search.rate / 1e6, search.limit, len(search.steps))
    toggle_runs = sum(entry[2] for result in results.values() for entry in result.searched.values())
    return results, points, {
        "edge_runs": edge_runs, "dc_runs": len(sweep.dc_groups(sweep.POINTS)), "toggle_runs": toggle_runs,
        "core_minutes": (children_seconds() - started) / 60, "minutes": (time.monotonic() - clock) / 60,
    }


# PICK
def least_ratio(result):
    """The lowest searched rate over sg13g2_LevelUp's, and its corner."""
    if not result.searched:
        raise BalanceError(f"{result.design.name}: no searched rates")
    corner = min(result.searched, key=lambda name: result.searched[name][0] / LEVELUP_MHZ[name])
    return result.searched[corner][0] / LEVELUP_MHZ[corner], corner


def least_estimate(result):
    """The lowest estimated rate over sg13g2_LevelUp's over the locked corners, and its corner."""
    ratios = {corner: estimated_rate(result.edges[corner])[0] / 1e6 / LEVELUP_MHZ[corner] for corner in LOCKED}
    corner = min(ratios, key=ratios.get)
    return ratios[corner], corner


def pick(results, points, limit=sweep.MARGIN_TARGET):
    """The design with the highest least ratio among those that keep the margin and switch everywhere."""
    eligible = [result for result in results.values() if result.margin >= limit and result.switches(points)]
    if not eligible:
        raise BalanceError(f"no design reaches a margin of {limit} and switches at every point")
    return max(eligible, key=lambda result: (least_ratio(result)[0], -gate_area(result.design, result.pulldown)))


# REPORT
def stages_phrase(design):
    parts = [f"N {number(stage.n_width)}/{stage.n_fingers}, P {number(stage.p_width)}/{stage.p_fingers}"
             for stage in design.stages]
    return f"{design.side}: " + "; ".join(parts)


def number(value):
    return f"{value:g}"


def report_text(results, points, counts, chosen, stamp, version):
    tt = points["tt"]
    lines = [
        "# Balanced edges for us_lsup_x1",
        "",
        f"This file is generated by `{COMMAND}` (made on {stamp} with {version}, one thread per ngspice run and "
        f"{WORKERS} runs at a time). Edit the script rather than this file. The decks and logs are left in "
        "`build/lsup_balance`.",
        "",
        "The fall of us_lsup_x1 waits for the load on x to charge the node, while its rise follows the strong "
        "pull-down, so Y falls much later than it rises and the toggle rate is bound by the duty window. We kept "
        "the cross-coupled core and tried four ways of evening the edges out: shorter or wider loads with stronger "
        "pull-downs, an output inverter that switches low on x's slow rise, Y taken from xb through two inverters "
        "whose first switches low on xb's slow rise, and Y from x through three inverters.",
        "",
        "## Method",
        "",
        "Each candidate is the whole cell as a schematic (`us_lsup_x1` with the drawn input inverter) driven by the "
        "kit's sg13g2_buf_1 schematic on VDD, whose input is a 100 MHz square wave with 50 ps ramps (0 to 100%), as in "
        "the toggle bench. Y carries 10 fF. Delays run from A (the buffer's output) at VDD/2 to Y at VDDH/2, and "
        "transition times from 10% to 90% of VDDH. The first period is left to settle, and the next two must give "
        f"the same delays within {AGREEMENT * 1e12:g} ps. Y must be above 90% and below 10% of VDDH just before each "
        "input edge. The skew is rise delay less fall delay.",
        "",
        "The margin is the sweep's (`sweep.py`): pull-down over load current with the drain at VDDH/2, worst over "
        "ss_skew with the thick `mos_ss` and `mos_sf` sections at -40, 25 and 125 C and over tt, ss and ff. It uses "
        "only thick devices, so its `mos_sf` points at 1.08/3.60 V also stand for sf_skew. Where a design names no "
        f"pull-down, the least gate area on a grid of 0.5 to 2.0 um fingers, 1 to 6 fingers and up to 10 um that "
        f"reaches {sweep.MARGIN_TARGET} is taken.",
        "",
        "| Point | Thin section | Thick section | VDD (V) | VDDH (V) | Temperature (C) |",
        "| --- | --- | --- | --- | --- | --- |",
        "| tt | mos_tt | mos_tt | 1.20 | 3.30 | 25 |",
        "| ss | mos_ss | mos_ss | 1.08 | 3.00 | 125 |",
        "| ff | mos_ff | mos_ff | 1.32 | 3.60 | -40 |",
        "| ss_skew | mos_ss | mos_ss | 1.08 | 3.60 | -40 |",
        "| sf_skew | mos_sf | mos_sf | 1.08 | 3.60 | -40 |",
        "| mixed (the sweep's third view) | mos_ss | mos_sf | 1.08 | 3.60 | -40 |",
        "",
        "The header of each locked corner is written from `signoff/central.toml` as the characterisation writes it. "
        "The mixed point is the sf_skew header with the thin section turned to `mos_ss`.",
        "",
        "The rate is searched with the toggle bench's own search (`usableshift/benches/toggle.py`, `measure`) on the "
        "candidate's schematic and the kit's sg13g2_buf_1 schematic, at " + " and ".join(SEARCHED) + ". The other "
        "corners are estimated only. The ratio is taken "
        "against sg13g2_LevelUp's rates in `doc/toggle.md` (649, 274, 791, 279 and 274 MHz at tt, ss, ff, ss_skew "
        "and sf_skew). Note that the bench runs our cells extracted, so a schematic rate is an upper bound for the "
        "drawn cell. The estimate beside it is the lower of the duty rule, 0.1 / |skew|, and a swing rule, "
        "1 / (2 (delay + transition time)) of the slower edge.",
        "",
        "## Candidates",
        "",
        "Stages are given from the core node to Y, as total width in um over fingers (L 0.45 um for NMOS, 0.40 um "
        "for PMOS). The drawn output inverter is N 0.74/2, P 1.44/1. Gate area covers the four core devices and "
        "the stages.",
        "",
        "| Design | Family | Pull-down W/fingers (um) | Load W/L (um) | Stages | Gate area (um2) | Worst margin | Its point |",
        "| --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for result in results.values():
        design = result.design
        lines.append(
            f"| {design.name} | {design.family} | {number(result.pulldown.width)}/{result.pulldown.fingers} | "
            f"{number(design.load.width)}/{number(design.load.length)} | {stages_phrase(design)} | "
            f"{gate_area(design, result.pulldown):.2f} | {result.margin:.3f} | {result.margin_point} |")

    lines += [
        "",
        "## Edges",
        "",
        "Rise/fall delay and, in parentheses, rise less fall, in ps. A design that fails to switch at a point is "
        "marked there.",
        "",
        "| Design | " + " | ".join(name.split(" (")[0] for name in points) + " | Worst skew (ps) |",
        "| --- | " + " | ".join("---" for _ in points) + " | --- |",
    ]
    for result in results.values():
        cells = []
        for point, setting in points.items():
            one = result.edges[point]
            mark = "" if one.switches(setting[2]) else ", no switch"
            cells.append(f"{one.rise * 1e12:.0f}/{one.fall * 1e12:.0f} ({one.skew * 1e12:+.0f}{mark})")
        point, skew = worst_skew(result.edges)
        lines.append(f"| {result.design.name} | " + " | ".join(cells) + f" | {skew * 1e12:+.0f} at {point} |")

    lines += [
        "",
        "## Rates",
        "",
        "Searched rate in MHz, the limit that bound it, and the ratio to sg13g2_LevelUp, with the estimate in MHz "
        "after the slash. Where a corner was not searched, the estimate's ratio is given.",
        "",
        "| Design | " + " | ".join(LOCKED) + " | Least searched ratio | Least estimated ratio |",
        "| --- | " + " | ".join("---" for _ in LOCKED) + " | --- | --- |",
    ]
    for result in results.values():
        cells = []
        for corner in LOCKED:
            estimate = estimated_rate(result.edges[corner])[0] / 1e6
            if corner in result.searched:
                rate, limit, _ = result.searched[corner]
                cells.append(f"{rate:.0f} {limit} ({rate / LEVELUP_MHZ[corner]:.2f}) / {estimate:.0f}")
            else:
                cells.append(f"not searched / {estimate:.0f} ({estimate / LEVELUP_MHZ[corner]:.2f})")
        ratio, corner = least_ratio(result)
        guess, where = least_estimate(result)
        lines.append(f"| {result.design.name} | " + " | ".join(cells) + f" | {ratio:.2f} at {corner} | "
                     f"{guess:.2f} at {where} |")

    ratio, corner = least_ratio(chosen)
    meets = [result.design.name for result in results.values() if least_ratio(result)[0] >= 1]
    stretch = [result.design.name for result in results.values() if least_ratio(result)[0] >= 2]
    point, skew = worst_skew(chosen.edges)
    lines += [
        "",
        "## Pick",
        "",
        f"We pick the design with the highest least ratio among those whose margin is at least {sweep.MARGIN_TARGET} "
        "and which switch at every point, with ties going to the smaller gate area. That is "
        f"**{chosen.design.name}** ({chosen.design.family}), with a least searched ratio of {ratio:.2f} at {corner}, "
        f"a worst margin of {chosen.margin:.3f} at {chosen.margin_point} and a worst skew of {skew * 1e12:+.0f} ps at "
        f"{point}.",
        "",
        ("Designs whose searched ratio reaches 1.0 at " + " and ".join(SEARCHED) + ": " + ", ".join(meets) + "."
         if meets else "No design tried reaches a searched ratio of 1.0 at " + " and ".join(SEARCHED) + "."),
        ("Designs whose searched ratio also reaches the stretch row's 2.0 there: " + ", ".join(stretch) + "."
         if stretch else "None reaches the stretch row's 2.0 at both."),
        "Designs whose estimated ratio reaches 1.0 at every locked corner: "
        + (", ".join(name for name, one in results.items() if least_estimate(one)[0] >= 1) or "none") + ".",
        "",
        f"At tt the drawn cell searched here gives {results['drawn'].searched['tt'][0]:.0f} MHz against 205 MHz in "
        "`doc/toggle.md` from the extracted cell, so extraction costs the drawn cell about "
        f"{(1 - 205 / results['drawn'].searched['tt'][0]) * 100:.0f}% at tt. A pick must keep a matching reserve "
        "before it is drawn.",
        "",
        "## Runs",
        "",
        "| Runs | Count |",
        "| --- | --- |",
        f"| DC margin decks | {counts['dc_runs']} |",
        f"| edge transients | {counts['edge_runs']} |",
        f"| toggle search steps | {counts['toggle_runs']} |",
        "",
        f"The ngspice processes took {counts['core_minutes']:.1f} core-minutes in {counts['minutes']:.1f} minutes. "
        "Edge runs whose deck, log and waves were already whole in the run folder are read again rather than "
        "rerun, and their time is not in this figure.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rise and fall balance of us_lsup_x1 candidates")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report from the results that the last full run saved")
    arguments = parser.parse_args(argv)
    saved = RUN / "results.pkl"
    try:
        if arguments.report_only:
            if not saved.is_file():
                raise BalanceError(f"{saved}: missing, run the study first")
            with open(saved, "rb") as handle:
                results, points, counts, stamp, version = pickle.load(handle)
        else:
            results, points, counts = study(designs(), SEARCHED, sweep.MARGIN_TARGET)
            stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%a %b %d %H:%M:%S UTC %Y")
            version = sweep.ngspice_version()
            with open(saved, "wb") as handle:
                pickle.dump((results, points, counts, stamp, version), handle)
        chosen = pick(results, points)
        write_text(REPORT, report_text(results, points, counts, chosen, stamp, version))
    except (BalanceError, sweep.SweepError, ngspice.SimulationError) as error:
        print(f"balance: error: {error}", file=sys.stderr)
        return 1
    print(f"balance: pick {chosen.design.name}, report in {REPORT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
