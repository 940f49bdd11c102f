import dataclasses
import itertools
import resource
import shutil
import time
from pathlib import Path

import numpy as np

from . import decks, measure
from .cells import when
from .measure import CharacteriseError

LEAD = 0.05e-9
# Quiet time after each input ramp: enough for the slowest output (us_lsup_x1 at ss into 0.3 pF
# settles about 5 ns after its ramp), and cheap, since the solver's steps grow while nothing moves.
SETTLE = 2e-9
SETTLE_PER_FARAD = 40e-9 / 1e-12
SLEW_SPAN = 0.6  # 20% to 80%
STEPS = 100  # least count of time steps over a ramp and the fixed settling time


@dataclasses.dataclass
class Result:
    """What one job gives back, with the time that it held a core."""

    cell: str
    corner: str
    job: str
    values: dict
    seconds: float = 0.0
    cpu: float = 0.0
    began: float = 0.0
    ended: float = 0.0


def volts(library, corner, name):
    """The value of a voltage name at a corner."""
    given = library.voltages[name]
    return float(given) if isinstance(given, (int, float)) else corner.value(given)


def clean(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def nodes(cell, netlist):
    """The netlist's ports, each of them a pin or a supply of the description."""
    found = decks.ports(netlist, cell.name)
    known = [*cell.pins, *cell.supplies]
    if sorted(found) != sorted(known):
        raise CharacteriseError(f"{netlist}: .subckt {cell.name} has ports {' '.join(found)}, the description {' '.join(known)}")
    return found


def supply_lines(library, corner, cell):
    return "\n".join(f"v_{decks.node(name)} {decks.node(name)} 0 {volts(library, corner, name):.9g}" for name in cell.supplies)


def ramp(slew):
    return slew / SLEW_SPAN


def timeline(slew, load):
    """(rise start, fall start, end) of one pulse per grid point, in seconds."""
    settle = SETTLE + ramp(slew) + SETTLE_PER_FARAD * load
    first = LEAD
    second = first + ramp(slew) + settle
    return first, second, second + ramp(slew) + settle


def pulse(slew, load, high):
    first, second, end = timeline(slew, load)
    points = [(0, 0), (first, 0), (first + ramp(slew), high), (second, high), (second + ramp(slew), 0), (end, 0)]
    return " ".join(f"{at:.12g} {value:.9g}" for at, value in points)


# ARCS
def arc_job(library, cell, arc, corner, netlist, folder, slews=None, loads=None):
    """Every grid point of one arc in every side state, in one ngspice process. Tables are [side][slew][load]."""
    began, started, cpu = time.time(), time.monotonic(), _children()
    slews = library.slews if slews is None else slews
    loads = library.loads if loads is None else loads
    folder = clean(folder)
    ports = nodes(cell, netlist)
    related, output = cell.pins[arc.related], cell.pins[arc.pin]
    swing = volts(library, corner, related.level)
    rail = volts(library, corner, output.level)
    powers = cell.powers
    probes = [f"v({decks.node(arc.related)})", f"v({decks.node(arc.pin)})", f"i(v_{decks.node(arc.related)})",
              *(f"i(v_{decks.node(name)})" for name in powers)]
    others = [pin for pin in cell.inputs if pin != arc.related]
    inputs = [f"v_{decks.node(arc.related)} {decks.node(arc.related)} 0 pwl(0 0 1 0)"]
    inputs += [f"v_{decks.node(pin)} {decks.node(pin)} 0 dc 0" for pin in others]
    blocks, files = [], {}
    for side, state in enumerate(arc.sides):
        sides = "\n".join(f"alter v_{decks.node(pin)} dc = {level * volts(library, corner, cell.pins[pin].level):.9g}" for pin, level in state)
        for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
            end = timeline(slew * 1e-9, load * 1e-12)[2]
            file = f"s{side}_{row}_{column}.txt"
            files[side, row, column] = file
            span = ramp(slew * 1e-9) + SETTLE
            blocks.append(decks.fill("point.sp.in", {
                "point": f"{side}.{row}.{column}", "state": when(state) or "no side input", "slew": f"{slew:g}",
                "load": f"{load:g}", "sides": sides, "related": decks.node(arc.related), "pwl": pulse(slew * 1e-9, load * 1e-12, swing),
                "step": f"{span / STEPS / 10:.6g}", "stop": f"{end:.12g}", "most": f"{span / STEPS:.6g}", "file": file, "probes": " ".join(probes)}))
    text = decks.fill("arc.sp.in", {
        "cell": cell.name, "arc": f"{arc.related} to {arc.pin}", "corner": corner.name, "header": decks.header(corner),
        "netlist": Path(netlist).resolve(), "supplies": supply_lines(library, corner, cell), "inputs": "\n".join(inputs),
        "nodes": " ".join(map(decks.node, ports)), "output": decks.node(arc.pin), "options": decks.OPTIONS,
        "probes": " ".join(probes), "points": "".join(blocks)})
    log, _ = decks.run(folder, "arc", text)

    shape = (len(arc.sides), len(slews), len(loads))
    delays = {edge: np.zeros(shape) for edge in ("rise", "fall")}
    transitions = {edge: np.zeros(shape) for edge in ("rise", "fall")}
    energy = {edge: {name: np.zeros(shape) for name in powers} for edge in ("rise", "fall")}
    charge = {"rise": np.zeros(len(arc.sides)), "fall": np.zeros(len(arc.sides))}
    for (side, row, column), file in files.items():
        slew, load = slews[row] * 1e-9, loads[column] * 1e-12
        first, second, end = timeline(slew, load)
        wave = decks.waves(folder / file, probes, end)
        state = dict(arc.sides[side])
        low, high = (cell.output_level(arc.pin, state | {arc.related: level}) for level in (0, 1))
        where = str(folder / file)
        for rising, window in ((True, (first, second)), (False, (second, end))):
            start, finish = (low, high) if rising else (high, low)
            out_rising = finish > start
            measure.settled(wave["time"], wave[probes[1]], start * rail, rail, window[0], f"{where}: {arc.pin} before the edge")
            measure.settled(wave["time"], wave[probes[1]], finish * rail, rail, window[1], f"{where}: {arc.pin} at the window's end")
            delay = measure.delay(wave["time"], wave[probes[0]], wave[probes[1]], swing, rail, rising, out_rising, window, where)
            transition = measure.slew(wave["time"], wave[probes[1]], rail, out_rising, window, f"{where} {arc.pin}")
            edge = "rise" if out_rising else "fall"
            delays[edge][side, row, column] = delay * 1e9
            transitions[edge][side, row, column] = transition * 1e9
            for name, probe in zip(powers, probes[3:]):
                supply = volts(library, corner, name)
                power = -supply * wave[probe]
                joules = measure.integral(wave["time"], power, window)
                joules -= float(np.interp(window[1], wave["time"], power)) * (window[1] - window[0])
                if out_rising and name == output.power:
                    joules -= load * rail ** 2
                energy[edge][name][side, row, column] = joules * 1e12
            if row == 0 and column == 0:
                current = -wave[probes[2]]
                coulombs = measure.integral(wave["time"], current, window)
                coulombs -= float(np.interp(window[1], wave["time"], current)) * (window[1] - window[0])
                charge["rise" if rising else "fall"][side] = abs(coulombs) / swing * 1e12
        (folder / file).unlink()
    values = {"delay": delays, "transition": transitions, "energy": energy, "capacitance": charge}
    return Result(cell.name, corner.name, arc.name, values, time.monotonic() - started, _children() - cpu, began, time.time())


# LEAKAGE
def leakage_job(library, cell, corner, netlist, folder):
    """The DC power from each supply in every input state, in pW."""
    began, started, cpu = time.time(), time.monotonic(), _children()
    folder = clean(folder)
    ports = nodes(cell, netlist)
    powers = cell.powers
    probes = [f"i(v_{decks.node(name)})" for name in powers] + [f"v({decks.node(pin)})" for pin in cell.outputs]
    states = [tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    blocks = []
    for number, state in enumerate(states):
        levels = "\n".join(f"alter v_{decks.node(pin)} dc = {level * volts(library, corner, cell.pins[pin].level):.9g}" for pin, level in state)
        blocks.append(decks.fill("state.sp.in", {"state": number, "levels": levels, "probes": " ".join(probes)}))
    text = decks.fill("leakage.sp.in", {
        "cell": cell.name, "corner": corner.name, "header": decks.header(corner), "netlist": Path(netlist).resolve(),
        "supplies": supply_lines(library, corner, cell), "inputs": "\n".join(f"v_{decks.node(pin)} {decks.node(pin)} 0 dc 0" for pin in cell.inputs),
        "nodes": " ".join(map(decks.node, ports)), "options": decks.DC_OPTIONS, "states": "".join(blocks)})
    log, _ = decks.run(folder, "leakage", text)
    found = decks.printed(log, len(states), probes)
    rows = []
    for number, state in enumerate(states):
        for pin in cell.outputs:
            rail = volts(library, corner, cell.pins[pin].level)
            level = cell.output_level(pin, dict(state))
            measure.settled(np.array([0.0, 1.0]), np.full(2, found[number][f"v({decks.node(pin)})"]), level * rail, rail, 0.0,
                            f"{log}: state {when(state) or 'of no input'}, {pin}")
        power = {name: -volts(library, corner, name) * found[number][f"i(v_{decks.node(name)})"] * 1e12 for name in powers}
        rows.append({"when": when(state), "power": power})
    return Result(cell.name, corner.name, "leakage", {"leakage": rows}, time.monotonic() - started, _children() - cpu, began, time.time())


def _children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
