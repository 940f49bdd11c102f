import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from usableshift import ngspice
from usableshift.files import write_text
from usableshift.ngspice import SimulationError

TEMPLATE = Path(__file__).resolve().parents[2] / "benches" / "contention.sp"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PULLDOWN_MODEL = "sg13_hv_nmos"
LOAD_MODEL = "sg13_hv_pmos"

# Port lists of the cells with a cross-coupled core, and what holds each port
CELLS = {
    "us_lsup_x1": ("A", "Y", "VDD", "VDDH", "VSS"),
    "us_lsupen_x1": ("A", "EN", "Y", "VDD", "VDDH", "VSS"),
}
HELD = {"VDD": "vdd", "VDDH": "vddh", "VSS": "0", "EN": "vddh"}  # EN high, so the clamp is off

# New nets of a side's copy of the cell
PULLDOWN_NET = "contention_pulldown"
LOAD_NET = "contention_load"

# The pull-down on a side has VDD on its gate and the load has 0 V on its own, as at the start
# of the edge that the pull-down must win. On side xb, A is held at 0 V and the input inverter
# puts VDD on an, so the inverter is part of the bench; its output is checked.
GATE_TOLERANCE = 0.01  # share of vdd


@dataclass(frozen=True)
class Side:
    node: str
    pulldown_gate: str
    load_gate: str
    a_level: str


SIDES = (Side("x", "A", "xb", "{vdd}"), Side("xb", "an", "x", "0"))
INVERTER_OUTPUT = "an"


class BenchError(SimulationError):
    pass


# NETLIST

@dataclass
class Element:
    name: str
    nodes: tuple
    model: str
    words: tuple
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list
    line: int


def logical_lines(text):
    """(first line number, text) with continuations joined and comments left out."""
    joined = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError(f"line {number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def read_netlist(path):
    """{name in lower case: Subcircuit} of a flat netlist of MOS devices and capacitors."""
    path = Path(path)
    try:
        text = path.read_bytes().decode(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path}: no such netlist") from None
    found, current = {}, None
    try:
        lines = logical_lines(text)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    for number, line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise BenchError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise BenchError(f"{path}:{number}: .subckt without a name")
            current = Subcircuit(words[1], tuple(words[2:]), [], number)
        elif first == ".ends":
            if current is None:
                raise BenchError(f"{path}:{number}: .ends without .subckt")
            if current.name.lower() in found:
                raise BenchError(f"{path}:{number}: second .subckt {current.name}")
            found[current.name.lower()] = current
            current = None
        elif first == ".end" and current is None:
            break
        elif current is None:
            raise BenchError(f"{path}:{number}: unexpected '{line[:80]}' outside a .subckt")
        else:
            current.elements.append(_element(path, number, words))
    if current is not None:
        raise BenchError(f"{path}:{current.line}: .subckt {current.name} has no .ends")
    return found


def _element(path, number, words):
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 5 or nodes[-1].lower() not in MOS_MODELS:
            raise BenchError(f"{path}:{number}: {words[0]} is not a kit MOS device (d g s b model): '{' '.join(words)[:120]}'")
        return Element(words[0], tuple(nodes[:4]), nodes[4].lower(), tuple(words), number)
    if kind == "c":
        if len(words) < 4:
            raise BenchError(f"{path}:{number}: garbled capacitor '{' '.join(words)}'")
        return Element(words[0], tuple(words[1:3]), "c", tuple(words), number)
    raise BenchError(f"{path}:{number}: {words[0]} is neither a MOS device nor a capacitor, "
                     "and the bench takes a netlist with parasitic capacitors only")


def same(first, second):
    return first.lower() == second.lower()


# SIDES

@dataclass
class Split:
    cell: str
    ports: tuple
    side: Side
    pulldowns: list
    loads: list
    text: str

    @property
    def name(self):
        return split_name(self.cell, self.side)


def split_name(cell, side):
    return f"{cell}_contention_{side.node}"


def split_side(path, subcircuit, side):
    """The cell with the side's pull-down and load terminals on the node moved to ports of their own."""
    nets = {node.lower() for element in subcircuit.elements for node in element.nodes} | {port.lower() for port in subcircuit.ports}
    for net in (side.node, side.load_gate, INVERTER_OUTPUT, side.pulldown_gate):
        if net.lower() not in nets:
            raise BenchError(f"{path}:{subcircuit.line}: {subcircuit.name} has no net {net}")
    for net in (PULLDOWN_NET, LOAD_NET):
        if net in nets:
            raise BenchError(f"{path}:{subcircuit.line}: {subcircuit.name} already has a net {net}")

    pulldowns, loads, lines = [], [], []
    for element in subcircuit.elements:
        role = _role(element, side)
        on_node = [same(node, side.node) for node in element.nodes]
        # A gate on the node draws no current, so it stays on the rest of the node
        if element.model == "c" or not (on_node[0] or on_node[2] or on_node[3]):
            lines.append(" ".join(element.words))
            continue
        if role is None:
            raise BenchError(f"{path}:{element.line}: {element.name} ({element.model}) is on node {side.node} "
                             f"and is neither its pull-down nor its load")
        (pulldowns if role == PULLDOWN_NET else loads).append(element)
        words = list(element.words)
        place = 1 + (0 if on_node[0] else 2)
        words[place] = role
        lines.append(" ".join(words))
    for found, what, model, gate in ((pulldowns, "pull-down", PULLDOWN_MODEL, side.pulldown_gate),
                                     (loads, "load", LOAD_MODEL, side.load_gate)):
        if not found:
            raise BenchError(f"{path}:{subcircuit.line}: {subcircuit.name} has no {what} on node {side.node} "
                             f"({model} with gate {gate})")

    name = split_name(subcircuit.name, side)
    ports = [*subcircuit.ports, side.node, PULLDOWN_NET, LOAD_NET, side.load_gate, INVERTER_OUTPUT]
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]) + "\n"
    return Split(subcircuit.name, subcircuit.ports, side, pulldowns, loads, text)


def _role(element, side):
    """PULLDOWN_NET or LOAD_NET where the device is the side's pull-down or load, else None."""
    if element.model == "c":
        return None
    drain, gate, source, bulk = element.nodes
    channel = {drain.lower(), source.lower()}
    if element.model == PULLDOWN_MODEL and same(gate, side.pulldown_gate) and same(bulk, "VSS") \
            and channel == {side.node.lower(), "vss"}:
        return PULLDOWN_NET
    if element.model == LOAD_MODEL and same(gate, side.load_gate) and same(bulk, "VDDH") \
            and channel == {side.node.lower(), "vddh"}:
        return LOAD_NET
    return None


def splits(path, subcircuits):
    """Every side of every cell in the netlist."""
    if not subcircuits:
        raise BenchError(f"{path}: no .subckt")
    found = []
    for key, subcircuit in subcircuits.items():
        expected = next((ports for name, ports in CELLS.items() if same(name, key)), None)
        if expected is None:
            raise BenchError(f"{path}:{subcircuit.line}: no contention set-up for {subcircuit.name} (known: {', '.join(CELLS)})")
        if [port.lower() for port in subcircuit.ports] != [port.lower() for port in expected]:
            raise BenchError(f"{path}:{subcircuit.line}: {subcircuit.name} has ports {' '.join(subcircuit.ports)}, "
                             f"expected {' '.join(expected)}")
        found += [split_side(path, subcircuit, side) for side in SIDES]
    return found


# DECK

def deck_text(header, cells, chosen):
    sides, prints = [], []
    for number, split in enumerate(chosen, 1):
        tag = f"s{number}"
        held = {"A": f"{tag}_a", "Y": f"{tag}_y"} | HELD
        nodes = [held[port.upper()] for port in split.ports]
        gate = f"{tag}_a" if same(split.side.pulldown_gate, "A") else f"{tag}_an"
        sides += [
            f"* {split.cell}, node {split.side.node}",
            f"Va_{tag} {tag}_a 0 {split.side.a_level}",
            f"Vnode_{tag} {tag}_node 0 {{vddh/2}}",
            f"Vpulldown_{tag} {tag}_pulldown 0 {{vddh/2}}",
            f"Vload_{tag} {tag}_load 0 {{vddh/2}}",
            f"Vgate_{tag} {tag}_gate 0 0",
            f"X{tag} {' '.join(nodes)} {tag}_node {tag}_pulldown {tag}_load {tag}_gate {tag}_an {split.name}",
            "",
        ]
        prints += [
            f"let pulldown_{tag} = -i(vpulldown_{tag})",
            f"let load_{tag} = i(vload_{tag})",
            f"let gate_{tag} = v({gate})",
            f"print pulldown_{tag} load_{tag} gate_{tag}",
        ]
    prints[:0] = ["let supply = v(vdd)", "print supply"]
    return ngspice.fill(TEMPLATE, {"header": header, "cells": cells, "sides": "\n".join(sides).rstrip(), "prints": "\n".join(prints)})


# RUN AND RESULTS

# Beyond ngspice's own error lines, an operating point that needed more iterations than allowed
ERROR = re.compile(ngspice.ERROR.pattern + r"|(?i:^\s*error\b|no such vector|iteration limit)")


@dataclass
class Result:
    cell: str
    node: str
    pulldown: float
    load: float
    gate: float
    vdd: float

    @property
    def ratio(self):
        return self.pulldown / self.load


def read_results(log, chosen):
    """One Result for each split, from the printed vectors of the log."""
    names = ["supply"] + [f"{kind}_s{number}" for number in range(1, len(chosen) + 1) for kind in ("pulldown", "load", "gate")]
    found = ngspice.printed(log, names, ERROR)
    ended = any(line.strip() == "contention end" for line in Path(log).read_bytes().decode(errors="replace").split("\n"))
    if not ended:
        raise BenchError(f"{log}: ngspice did not reach the end of the control block")

    results = []
    for index, split in enumerate(chosen, 1):
        lines, values = zip(*(found[f"{kind}_s{index}"] for kind in ("pulldown", "load", "gate")))
        result = Result(split.cell, split.side.node, *values, found["supply"][1])
        where = [f"{log}:{line}: {result.cell} node {result.node}" for line in lines]
        for place, what, current in ((where[0], "pull-down", result.pulldown), (where[1], "load", result.load)):
            if current <= 0:
                raise BenchError(f"{place}: {what} current {current:.4g} A is not positive")
        if abs(result.gate - result.vdd) > GATE_TOLERANCE * result.vdd:
            raise BenchError(f"{where[2]}: pull-down gate at {result.gate:.4g} V, not at VDD ({result.vdd:.4g} V)")
        results.append(result)
    return results


def least(results):
    """The result with the least ratio; the first one on a tie."""
    if not results:
        raise BenchError("no sides to judge")
    return min(results, key=lambda result: result.ratio)


def measure(netlist, header, folder):
    folder = Path(folder)
    chosen = splits(netlist, read_netlist(netlist))
    if not Path(header).is_file():
        raise BenchError(f"{header}: no such header")
    cells = folder / "contention_cells.spice"
    write_text(cells, "".join(split.text for split in chosen))
    deck = deck_text(Path(header).resolve(), cells.resolve(), chosen)
    return read_results(ngspice.run(folder / "contention.sp", deck), chosen)


def report(results):
    lines = []
    for result in results:
        stem = f"{result.cell}_{result.node}"
        lines += [f"{stem}_pulldown_ua = {result.pulldown * 1e6:.6g}",
                  f"{stem}_load_ua = {result.load * 1e6:.6g}",
                  f"{stem}_ratio = {result.ratio:.6g}"]
    worst = least(results)
    lines.append(f"margin = {worst.ratio:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.benches.contention",
                                     description="Least pull-down over load current at VDDH/2 on both sides of the "
                                                 "cross-coupled cores, as a signoff command bench")
    parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
        results = measure(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_DIR"])
    except SimulationError as error:
        print(f"contention: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
