import json
import re
from pathlib import Path

import numpy as np

from usableshift.files import write_text

from . import measure
from .corners import liberty_name
from .measure import CharacteriseError


def rounded(values, digits=6):
    """Nested lists of floats with a fixed count of significant digits, so that equal runs give equal files."""
    if isinstance(values, dict):
        return {key: rounded(value, digits) for key, value in values.items()}
    if isinstance(values, (list, tuple, np.ndarray)):
        return [rounded(value, digits) for value in values]
    return float(f"{float(values):.{digits}g}") + 0.0


def area(lef, cell):
    """Width times height of the cell's SIZE in its LEF, in um2."""
    try:
        text = Path(lef).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{lef}: no such LEF") from None
    inside = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text)
    if not inside:
        raise CharacteriseError(f"{lef}: no MACRO {cell}")
    size = re.search(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", inside[1])
    try:
        return round(float(size[1]) * float(size[2]), 6)
    except (TypeError, ValueError):
        raise CharacteriseError(f"{lef}: MACRO {cell} has no SIZE w BY h") from None


def sense(cell, arc):
    """positive_unate, negative_unate or non_unate, over the arc's side states."""
    ways = {cell.output_level(arc.pin, dict(state) | {arc.related: 1}) for state in arc.sides}
    return {frozenset({1}): "positive_unate", frozenset({0}): "negative_unate"}.get(frozenset(ways), "non_unate")


def arc_entry(cell, arc, values):
    """The tables of the slowest side state at each point, for delay, transition and energy alike."""
    entry = {"related_pin": arc.related, "pin": arc.pin, "timing_sense": sense(cell, arc), "when": None}
    chosen = {edge: measure.slowest(values["delay"][edge]) for edge in ("rise", "fall")}
    for edge in ("rise", "fall"):
        entry[f"cell_{edge}"] = rounded(measure.pick(values["delay"][edge], chosen[edge]))
        entry[f"{edge}_transition"] = rounded(measure.pick(values["transition"][edge], chosen[edge]))
    for edge in ("rise", "fall"):
        entry[f"{edge}_energy"] = {name: rounded(measure.pick(table, chosen[edge])) for name, table in values["energy"][edge].items()}
    return entry


def assemble(library, cell, corner, results, lef):
    """The JSON document of one cell at one corner, from its jobs' results."""
    pins = {}
    for name, pin in cell.pins.items():
        fields = {"direction": pin.direction}
        if pin.function is not None:
            fields["function"] = pin.function
        fields |= {"related_power_pin": pin.power, "related_ground_pin": pin.ground, "signal_level": pin.level}
        if pin.direction == "input":
            measured = [results[arc.name].values["capacitance"] for arc in cell.arcs if arc.related == name]
            if not measured:
                raise CharacteriseError(f"{library.path}: cell.{cell.name}: input {name} is the related pin of no arc, so it has no capacitance")
            for edge in ("rise", "fall"):
                fields[f"{edge}_capacitance"] = rounded(max(float(np.max(found[edge])) for found in measured))
        pins[name] = fields
    temp = int(corner.temp) if corner.temp == int(corner.temp) else corner.temp
    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "vddh": corner.vddh, "temp": temp,
                   "liberty_name": liberty_name(corner)},
        "area": area(lef, cell.name),
        "pg_pins": {name: {"type": kind, "voltage_name": name} for name, kind in cell.supplies.items()},
        "level_shifter": cell.level_shifter,
        "isolation": cell.isolation,
        "index_1": list(library.slews),
        "index_2": list(library.loads),
        "pins": pins,
        "arcs": [arc_entry(cell, arc, results[arc.name].values) for arc in cell.arcs],
        "leakage": [{"when": row["when"], "power": rounded(row["power"])} for row in results["leakage"].values["leakage"]],
    }


def text(document):
    """JSON with each list of numbers (a table row or an index) on one line."""
    spread = json.dumps(document, indent=1)
    return re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]", lambda match: "[" + ", ".join(match[1].replace(",", " ").split()) + "]", spread) + "\n"


def write(path, document):
    """Through a temporary file in the same folder, so that no reader sees half a file."""
    write_text(path, text(document))
