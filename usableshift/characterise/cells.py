import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from .measure import CharacteriseError

DEFAULT_PATH = Path(__file__).with_name("cells.toml")
SUPPLY_TYPES = ("primary_power", "primary_ground")
DIRECTIONS = ("input", "output")
SHIFTS = ("LH", "HL")


@dataclasses.dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    power: str
    ground: str
    level: str
    function: str | None = None


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sides: tuple  # tuples of (input, level)

    @property
    def name(self):
        return f"{self.related}_{self.pin}"


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    supplies: dict
    pins: dict
    arcs: tuple
    level_shifter: dict | None
    isolation: dict | None = None   # enable, enable_level, clamp, data

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]

    @property
    def powers(self):
        return [name for name, kind in self.supplies.items() if kind == "primary_power"]

    def output_level(self, output, levels):
        return evaluate(self.pins[output].function, levels)


@dataclasses.dataclass(frozen=True)
class Library:
    path: Path
    slews: tuple
    loads: tuple
    voltages: dict
    cells: dict

    def cell(self, name):
        if name not in self.cells:
            raise CharacteriseError(f"{self.path}: no cell {name} (key cell.{name}); it describes {', '.join(self.cells)}")
        return self.cells[name]


# BOOLEAN FUNCTIONS
TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!&|^()]))")


def _tokens(text):
    found, at = [], 0
    text = text.rstrip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            raise CharacteriseError(f"function {text!r}: cannot read {text[at:]!r}")
        found.append(match.group(match.lastindex) if match.lastindex != 2 else int(match[2]))
        at = match.end()
    return found


def _parse(tokens):
    """A tree of ("not", x), ("&", x, y), ("|", x, y), ("^", x, y), names and constants."""
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def binary(operator, lower):
        def parse():
            left = lower()
            while peek() == operator:
                take()
                left = (operator, left, lower())
            return left
        return parse

    def unary():
        token = peek()
        if token == "!":
            take()
            return ("not", unary())
        if token == "(":
            take()
            inner = either()
            if peek() != ")":
                raise CharacteriseError("unbalanced parentheses")
            take()
            return inner
        if token is None or token in ("&", "|", "^", ")"):
            raise CharacteriseError(f"an operand is missing before {token or 'the end'}")
        return take()

    either = binary("|", binary("&", binary("^", unary)))
    tree = either()
    if position != len(tokens):
        raise CharacteriseError(f"unexpected {tokens[position]!r}")
    return tree


def names(function):
    def walk(tree):
        if isinstance(tree, str):
            return {tree}
        if isinstance(tree, int):
            return set()
        return set().union(*map(walk, tree[1:]))
    return walk(parse(function))


def parse(function):
    try:
        return _parse(_tokens(function))
    except CharacteriseError as error:
        raise CharacteriseError(f"function {function!r}: {error}") from None


def evaluate(function, levels):
    def walk(tree):
        if isinstance(tree, int):
            return tree
        if isinstance(tree, str):
            if tree not in levels:
                raise CharacteriseError(f"function {function!r} names {tree}, which has no level here")
            return int(levels[tree])
        operator, *operands = tree
        values = list(map(walk, operands))
        return {"not": lambda: 1 - values[0], "&": lambda: values[0] & values[1],
                "|": lambda: values[0] | values[1], "^": lambda: values[0] ^ values[1]}[operator]()
    return walk(parse(function))


def sensitising(cell, related, output):
    """Every state of the other inputs in which the related input moves the output."""
    others = [name for name in cell.inputs if name != related]
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if cell.output_level(output, state | {related: 0}) != cell.output_level(output, state | {related: 1}):
            found.append(tuple(state.items()))
    return found


def when(levels):
    """A state as Liberty writes it (!A&EN), or None for no inputs."""
    return "&".join(f"{'' if level else '!'}{name}" for name, level in levels) or None


# READING
class _Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, text):
        raise CharacteriseError(f"{self.path}: {key}: {text}")

    def table(self, parent, key, name, optional=False):
        if name not in parent:
            if optional:
                return None
            self.fail(f"{key}.{name}", "missing")
        value = parent[name]
        if not isinstance(value, dict):
            self.fail(f"{key}.{name}", "is not a table")
        return value

    def text(self, parent, key, name, choices=None, optional=False):
        if name not in parent:
            if optional:
                return None
            self.fail(f"{key}.{name}", "missing")
        value = parent[name]
        if not isinstance(value, str) or not value:
            self.fail(f"{key}.{name}", f"{value!r} is not a name")
        if choices is not None and value not in choices:
            self.fail(f"{key}.{name}", f"{value!r} is none of {', '.join(choices)}")
        return value

    def numbers(self, parent, key, name):
        value = parent.get(name)
        if value is None:
            self.fail(f"{key}.{name}", "missing")
        if not isinstance(value, list) or not value or not all(isinstance(item, (int, float)) and item > 0 for item in value):
            self.fail(f"{key}.{name}", "is not a list of positive numbers")
        if sorted(value) != value or len(set(value)) != len(value):
            self.fail(f"{key}.{name}", "is not rising")
        return tuple(float(item) for item in value)

    def known(self, parent, key, allowed):
        for name in parent:
            if name not in allowed:
                self.fail(f"{key}.{name}", f"unknown key (known: {', '.join(allowed)})")


def fixing_levels(function, inputs, enable):
    """[(enable level, output level)] for each level of the enable that fixes the output whatever the other inputs are.

    function takes {input: 0 or 1} and gives 0 or 1.
    """
    data = [name for name in inputs if name != enable]
    found = []
    for level in (0, 1):
        outputs = {function(dict(zip(data, values)) | {enable: level}) for values in itertools.product((0, 1), repeat=len(data))}
        if len(outputs) == 1:
            found.append((level, outputs.pop()))
    return found


def clamp(cell, enable):
    """(enable level, output level) for the one level of the enable input that fixes every output."""
    def outputs(levels):
        return tuple(cell.output_level(output, levels) for output in cell.outputs)
    return [(level, value[0]) for level, value in fixing_levels(outputs, cell.inputs, enable) if len(set(value)) == 1]


def _isolation(read, key, cell, fields):
    where = f"{key}.isolation"
    read.known(fields, where, ("enable",))
    enable = read.text(fields, where, "enable", cell.inputs)
    found = clamp(cell, enable)
    if len(found) != 1:
        read.fail(f"{where}.enable", f"no single level of {enable} holds the output at one value")
    level, value = found[0]
    return {"enable": enable, "enable_level": level, "clamp": value,
            "data": [name for name in cell.inputs if name != enable]}


def load(path=DEFAULT_PATH):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    read = _Reader(path)
    read.known(data, "top level", ("grid", "voltages", "cell"))
    grid = read.table(data, "top level", "grid")
    read.known(grid, "grid", ("slews", "loads"))
    slews, loads = read.numbers(grid, "grid", "slews"), read.numbers(grid, "grid", "loads")
    voltages = read.table(data, "top level", "voltages")
    for name, value in voltages.items():
        if not (isinstance(value, str) and value) and not isinstance(value, (int, float)):
            read.fail(f"voltages.{name}", f"{value!r} is neither a corner value's name nor a number")
    cells = {}
    for name, entry in read.table(data, "top level", "cell").items():
        cells[name] = _cell(read, name, entry, voltages)
    return Library(path, slews, loads, dict(voltages), cells)


def _cell(read, name, entry, voltages):
    key = f"cell.{name}"
    if not isinstance(entry, dict):
        read.fail(key, "is not a table")
    read.known(entry, key, ("supplies", "pins", "arcs", "level_shifter", "isolation"))
    supplies = read.table(entry, key, "supplies")
    for supply in supplies:
        read.text(supplies, f"{key}.supplies", supply, SUPPLY_TYPES)
        if supply not in voltages:
            read.fail(f"{key}.supplies.{supply}", "has no entry in [voltages]")
    pins = {}
    for pin, fields in (read.table(entry, key, "pins", optional=True) or {}).items():
        where = f"{key}.pins.{pin}"
        if not isinstance(fields, dict):
            read.fail(where, "is not a table")
        read.known(fields, where, ("direction", "power", "ground", "level", "function"))
        direction = read.text(fields, where, "direction", DIRECTIONS)
        power = read.text(fields, where, "power", [supply for supply, kind in supplies.items() if kind == "primary_power"])
        ground = read.text(fields, where, "ground", [supply for supply, kind in supplies.items() if kind == "primary_ground"])
        level = read.text(fields, where, "level", list(voltages))
        function = read.text(fields, where, "function", optional=direction == "input")
        if direction == "input" and function is not None:
            read.fail(f"{where}.function", "an input has no function")
        pins[pin] = Pin(pin, direction, power, ground, level, function)
    inputs = [pin for pin, fields in pins.items() if fields.direction == "input"]
    for pin in pins.values():
        if pin.function is not None:
            try:
                unknown = names(pin.function) - set(inputs)
            except CharacteriseError as error:
                read.fail(f"{key}.pins.{pin.name}.function", str(error))
            if unknown:
                read.fail(f"{key}.pins.{pin.name}.function", f"names {', '.join(sorted(unknown))}, which are no inputs")
    shifter = read.table(entry, key, "level_shifter", optional=True)
    if shifter is not None:
        read.known(shifter, f"{key}.level_shifter", ("type", "input_voltage", "output_voltage"))
        read.text(shifter, f"{key}.level_shifter", "type", SHIFTS)
        read.text(shifter, f"{key}.level_shifter", "input_voltage", list(voltages))
        read.text(shifter, f"{key}.level_shifter", "output_voltage", list(voltages))
    cell = Cell(name, dict(supplies), pins, (), dict(shifter) if shifter else None)
    isolation = read.table(entry, key, "isolation", optional=True)
    if isolation is not None:
        cell = dataclasses.replace(cell, isolation=_isolation(read, key, cell, isolation))
    arcs = entry.get("arcs", [])
    if not isinstance(arcs, list):
        read.fail(f"{key}.arcs", "is not a list of tables")
    found = []
    for at, arc in enumerate(arcs):
        where = f"{key}.arcs[{at}]"
        if not isinstance(arc, dict):
            read.fail(where, "is not a table")
        read.known(arc, where, ("related", "pin", "sides"))
        related = read.text(arc, where, "related", inputs)
        output = read.text(arc, where, "pin", [pin for pin in pins if pin not in inputs])
        if "sides" not in arc:
            read.fail(f"{where}.sides", "missing")
        sides = arc["sides"]
        others = [pin for pin in inputs if pin != related]
        if not isinstance(sides, list) or not sides or not all(isinstance(side, dict) for side in sides):
            read.fail(f"{where}.sides", "is not a list of input states")
        states = []
        for side in sides:
            if sorted(side) != sorted(others) or not all(level in (0, 1) and not isinstance(level, bool) for level in side.values()):
                read.fail(f"{where}.sides", f"{side} does not give each of {', '.join(others) or 'no other input'} as 0 or 1")
            states.append(tuple((pin, side[pin]) for pin in others))
        through = sensitising(cell, related, output)
        if stray := [state for state in states if state not in through]:
            read.fail(f"{where}.sides", f"{when(stray[0]) or 'the empty state'} does not let {related} through to {output}")
        if missing := [state for state in through if state not in states]:
            read.fail(f"{where}.sides", f"{when(missing[0])} also lets {related} through to {output} and is missing")
        found.append(Arc(related, output, tuple(states)))
    return dataclasses.replace(cell, arcs=tuple(found))
