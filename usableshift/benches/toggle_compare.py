import argparse
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from usableshift import ngspice
from usableshift.benches import toggle
from usableshift.characterise import corners, decks
from usableshift.files import write_text
from usableshift.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "toggle" / "duty.sp.in"
CELL = "us_lsup_x1"
CORNER = "tt"

# The two extractions differ in their wiring capacitance (Magic's coupling against KLayout-PEX's
# 2.5D field model) and the hand estimate ignores the edges' own shape, so rates that differ by
# more than this factor point at an error of method rather than of extraction.
AGREEMENT = 1.25
DUTY_PERIODS = 12       # periods of the fixed-rate run, of which the last JUDGED are read
JUDGED = 4
GRID = 400              # time points a period
DUTY_SHARE = 0.5        # the fixed rate as a share of the bench's rate


class CompareError(SimulationError):
    pass


# KLAYOUT-PEX

def kpex_netlist(gds, schematic, cell, folder):
    """The cell as KLayout-PEX extracts it (2.5D, coupling capacitance), with the schematic's port order."""
    folder = Path(folder)
    for path, what in ((gds, "GDS"), (schematic, "schematic")):
        if not Path(path).is_file():
            raise CompareError(f"{path}: no such {what}")
    raw = folder / f"{cell}_kpex_raw.spice"
    command = [str(Path(sys.executable).with_name("kpex")), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds),
               "--schematic", str(schematic), "--cell", cell, "--2.5D", "--mode", "CC", "--threads", "1",
               "--out-dir", str(folder / "kpex"), "-o", str(raw)]
    log = folder / "kpex.log"
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=600)
    except FileNotFoundError as error:
        raise CompareError(f"cannot start {error.filename}") from None
    except subprocess.TimeoutExpired:
        raise CompareError(f"{log}: kpex ran over 10 minutes") from None
    if done.returncode != 0:
        raise CompareError(f"{log}: kpex exited with code {done.returncode}")
    if not raw.is_file():
        raise CompareError(f"{log}: kpex exited with code 0 and wrote no netlist at {raw}")
    path = folder / f"{cell}_kpex.spice"
    write_text(path, reorder_ports(raw, cell, decks.ports(schematic, cell)))
    return path


def reorder_ports(path, cell, wanted):
    """The netlist's text with the .subckt line of the cell in the order given; the ports must be the same set."""
    text = Path(path).read_text(errors="replace")
    lines = text.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            if sorted(words[2:]) != sorted(wanted):
                raise CompareError(f"{path}:{number + 1}: ports {' '.join(words[2:])}, the schematic's {' '.join(wanted)}")
            lines[number] = " ".join([words[0], cell, *wanted])
            return "\n".join(lines)
    raise CompareError(f"{path}: no .subckt {cell}")


# DUTY AND POLARITY AT ONE RATE

@dataclass(frozen=True)
class Shape:
    frequency: float
    duty: float             # share of a period that Y spends above half its rail
    polarity: int           # +1 where Y follows the input, -1 where it is inverted
    rise_delay: float       # input rise at 50% to Y's rise at 50%
    fall_delay: float


def crossings(time, volts, level, rising):
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def first_answer(time, a, y, rail_in, rail_out, start, period, where):
    """+1 where Y's first crossing after each rising input edge is a rise, -1 where it is a fall.

    Comparing the levels of A and Y sample by sample takes a delay of over a quarter
    period for an inversion, so the polarity is read from the edges instead.
    """
    rises = crossings(time, y, rail_out / 2, True)
    falls = crossings(time, y, rail_out / 2, False)
    votes = []
    for edge in crossings(time, a, rail_in / 2, True):
        if not start <= edge <= time[-1] - period:
            continue
        rise = rises[(rises > edge) & (rises < edge + period)]
        fall = falls[(falls > edge) & (falls < edge + period)]
        if rise.size or fall.size:
            votes.append(1 if not fall.size or (rise.size and rise[0] < fall[0]) else -1)
    if not votes:
        raise CompareError(f"{where}: Y does not cross half its rail within a period of any rising input edge")
    if len(set(votes)) > 1:
        raise CompareError(f"{where}: Y answers rising input edges with rises and falls alike")
    return votes[0]


def shape(wave, frequency, rail_in, rail_out, where):
    """Duty, polarity and the two delays over the last JUDGED periods of a fixed-rate run."""
    period = 1 / frequency
    start = (DUTY_PERIODS - JUDGED) * period
    time, a, y = wave["time"], wave["v(in)"], wave["v(y)"]
    inside = time >= start
    if inside.sum() < JUDGED * 4:
        raise CompareError(f"{where}: too few time points in the judged periods")
    above = (y[inside] > rail_out / 2).astype(float)
    duty = float(np.trapezoid(above, time[inside]) / (time[inside][-1] - time[inside][0]))
    polarity = first_answer(time, a, y, rail_in, rail_out, start, period, where)

    def delay(rising_in):
        edges = [edge for edge in crossings(time, a, rail_in / 2, rising_in) if start <= edge <= time[-1] - period]
        outputs = crossings(time, y, rail_out / 2, rising_in if polarity > 0 else not rising_in)
        found = []
        for edge in edges:
            after = outputs[(outputs > edge) & (outputs < edge + period)]
            if not after.size:
                raise CompareError(f"{where}: no output edge within a period of the input edge at {edge * 1e9:.4g} ns")
            found.append(after[0] - edge)
        if not found:
            raise CompareError(f"{where}: no input edge in the judged periods")
        return float(np.mean(found))

    return Shape(frequency, duty, polarity, delay(True), delay(False))


def duty_run(header, netlist, folder, frequency):
    folder = Path(folder)
    cell = next(one for one in toggle.CELLS if one.name == CELL)
    ports = toggle.subcircuits(netlist)
    text = ngspice.fill(TEMPLATE, {
        "header": Path(header).resolve(), "netlist": Path(netlist).resolve(), "frequency": toggle.number(frequency),
        "edge": toggle.number(toggle.EDGE), "buffer": toggle.instance(toggle.BUFFER, ports[toggle.BUFFER.name], netlist),
        "nodes": toggle.instance(cell, ports[CELL], netlist), "cell": CELL, "load": toggle.number(toggle.LOAD),
        "step": toggle.number(1 / frequency / GRID), "stop": toggle.number(DUTY_PERIODS / frequency),
        "waves": "duty.txt"})
    log = ngspice.run(folder / "duty.sp", text)
    wave = ngspice.waves(folder / "duty.txt", ["v(in)", "v(y)", "v(vdd)", "v(vddh)"], DUTY_PERIODS / frequency)
    return shape(wave, frequency, float(np.mean(wave["v(vdd)"])), float(np.mean(wave["v(vddh)"])), log)


# HAND ESTIMATE

def hand_rate(rise_delay, fall_delay, duty_most=toggle.DUTY_MOST):
    """Highest rate that the duty window allows a cell whose edges are delayed unequally.

    Y is high for half a period plus the fall delay less the rise delay, so the duty is
    0.5 + (fall - rise) * f, which reaches the window's edge at f = (duty_most - 0.5) / |fall - rise|.
    """
    skew = abs(fall_delay - rise_delay)
    if skew == 0:
        return math.inf
    return (duty_most - 0.5) / skew


def agree(one, other, factor=AGREEMENT):
    if one <= 0 or other <= 0:
        return False
    return max(one, other) / min(one, other) <= factor


# REPORT

def report_text(magic, kpex, hand, shapes, folder):
    lines = [
        "# Second method for the toggle rate",
        "",
        f"Made by `.venv/bin/python -m usableshift.benches.toggle_compare` in {folder}. It runs the toggle bench's search "
        f"on {CELL} at {CORNER}, once on the netlist that `signoff extract` writes (Magic) and once on a KLayout-PEX "
        "2.5D extraction of the same GDS, and compares both with a hand estimate from the two delays and the duty window.",
        "",
        "| Method | Rate (MHz) | Over Magic's |",
        "| --- | --- | --- |",
        f"| Magic extraction, toggle search | {magic / 1e6:.4g} | 1 |",
        f"| KLayout-PEX extraction, toggle search | {kpex / 1e6:.4g} | {kpex / magic:.3f} |" if magic > 0 else
        f"| KLayout-PEX extraction, toggle search | {kpex / 1e6:.4g} | |",
        f"| hand estimate, (0.6 - 0.5) / \\|fall delay - rise delay\\| | {hand / 1e6:.4g} | {hand / magic:.3f} |" if magic > 0 else
        f"| hand estimate | {hand / 1e6:.4g} | |",
        "",
        f"The rates must agree within a factor of {AGREEMENT}.",
        "",
        "At a fixed rate below the bench's, the duty of Y and its polarity against the input show which edge is the slow one. "
        "A duty above 50% means that Y falls later than it rises.",
        "",
        "| Netlist | Rate (MHz) | Duty of Y | Polarity | Rise delay (ps) | Fall delay (ps) |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    for name, one in shapes.items():
        lines.append(f"| {name} | {one.frequency / 1e6:.4g} | {one.duty * 100:.1f}% | "
                     f"{'follows A' if one.polarity > 0 else 'inverted'} | {one.rise_delay * 1e12:.0f} | {one.fall_delay * 1e12:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.benches.toggle_compare",
                                     description="The toggle rate of us_lsup_x1 at tt from two extractions and by hand")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "toggle_compare", help="run folder")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "toggle_second_method.md")
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.out
        folder.mkdir(parents=True, exist_ok=True)
        corner = {one.name: one for one in corners.read(ROOT / "signoff" / "central.toml")}[CORNER]
        header = folder / "header.spice"
        write_text(header, decks.header(corner) + "\n")
        buffer = ROOT / "build" / "extracted" / f"{toggle.BUFFER.name}.spice"
        magic_cell = ROOT / "build" / "extracted" / f"{CELL}.spice"
        for path in (buffer, magic_cell):
            if not path.is_file():
                raise CompareError(f"{path}: no such netlist; run make library and "
                                   f"signoff extract signoff/central.toml {toggle.BUFFER.name}")
        kpex_cell = kpex_netlist(ROOT / "build" / "gds" / f"{CELL}.gds", ROOT / "cells" / f"{CELL}.spice", CELL, folder)
        cell = tuple(one for one in toggle.CELLS if one.name == CELL)
        rates, shapes = {}, {}
        for name, path in (("Magic", magic_cell), ("KLayout-PEX", kpex_cell)):
            run = folder / name
            run.mkdir(exist_ok=True)
            netlist = run / "cells.spice"
            write_text(netlist, path.read_text() + buffer.read_text())
            rates[name] = toggle.measure(header, netlist, run, CORNER, cells=cell).searches[CELL].rate
            if rates[name] <= 0:
                raise CompareError(f"{run}: {CELL} has no pass at {toggle.FLOOR_HZ / 1e6:g} MHz")
        for name in rates:
            run = folder / name
            shapes[name] = duty_run(header, run / "cells.spice", run, DUTY_SHARE * rates["Magic"])
        magic = shapes["Magic"]
        hand = hand_rate(magic.rise_delay, magic.fall_delay)
        write_text(arguments.report, report_text(rates["Magic"], rates["KLayout-PEX"], hand, shapes, folder.relative_to(ROOT)
                                                 if folder.is_relative_to(ROOT) else folder))
        failed = [name for name, rate in (("KLayout-PEX", rates["KLayout-PEX"]), ("hand estimate", hand))
                  if not agree(rate, rates["Magic"])]
    except (SimulationError, KeyError) as error:
        print(f"toggle_compare: error: {error}", file=sys.stderr)
        return 2
    print(arguments.report.read_text())
    if failed:
        print(f"toggle_compare: FAILED: {', '.join(failed)} differ from Magic's rate by more than {AGREEMENT}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
