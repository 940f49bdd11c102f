import argparse
import bisect
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from usableshift.characterise.cells import fixing_levels
from usableshift.liberty import evaluate, expression_names, format_expression, parse_expression
from usableshift.files import write_text

# Table point of the specify delays: the kit's middle slew (index_1[3]) and a 10 fF load
SPECIFY_SLEW = 0.3294
SPECIFY_LOAD = 0.010

VERILOG_OPERATORS = {"and": "&", "or": "|", "xor": "^", "not": "~", "const": "1'b{}"}
PATH_ARROWS = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


class ModelError(Exception):
    pass


# LIBERTY READER

@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


LIBERTY_TOKEN = re.compile(r'\s+|\\[ \t]*\r?\n|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def _tokens(path, text):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise ModelError(f"{path}:{line}: cannot read '{text[position:position + 20]}'")
        token = match.group()
        if token.startswith("/*") and (len(token) < 4 or not token.endswith("*/")):
            raise ModelError(f"{path}:{line}: comment is not closed")
        if not (token.isspace() or token.startswith(("/*", "\\"))):
            tokens.append((token, line))
        line += token.count("\n")
        position = match.end()
    return tokens


def _value(token):
    return token[1:-1] if token.startswith('"') else token


def read_liberty(path):
    """Read a Liberty file into its library Group."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    tokens = _tokens(path, text)
    position = 0

    def fail(message, line=None):
        if line is None:
            line = tokens[position][1] if position < len(tokens) else (tokens[-1][1] if tokens else 1)
        raise ModelError(f"{path}:{line}: {message}")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            fail(f"file ends where '{expected}' is expected" if expected else "file ends inside a group")
        token, line = tokens[position]
        if expected is not None and token != expected:
            fail(f"expected '{expected}', found '{token}'")
        position += 1
        return token, line

    def statement(group):
        name, line = take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", name):
            fail(f"expected an attribute or group name, found '{name}'", line)
        following, _ = take()
        if following == ":":
            words = []
            while position < len(tokens) and tokens[position][0] not in (";", "}"):
                words.append(_value(take()[0]))
            if not words:
                fail(f"attribute {name} has no value", line)
            if position < len(tokens) and tokens[position][0] == ";":
                take()
            group.attributes[name] = " ".join(words)
            return
        if following != "(":
            fail(f"expected ':' or '(' after {name}, found '{following}'", line)
        arguments = []
        words = []
        while True:
            token, _ = take(None)
            if token == ")":
                break
            if token == ",":
                arguments.append(" ".join(words))
                words = []
            elif token in ("(", "{", "}", ";", ":"):
                fail(f"unexpected '{token}' in the arguments of {name}")
            else:
                words.append(_value(token))
        if words or arguments:
            arguments.append(" ".join(words))
        if position < len(tokens) and tokens[position][0] == "{":
            take()
            child = Group(name, arguments, line)
            while True:
                if position >= len(tokens):
                    fail(f"group {name} opened at line {line} is not closed")
                if tokens[position][0] == "}":
                    take()
                    break
                statement(child)
            group.groups.append(child)
        else:
            if position < len(tokens) and tokens[position][0] == ";":
                take()
            group.attributes.setdefault(name, []).extend(arguments)

    root = Group("file", [], 1)
    while position < len(tokens):
        statement(root)
    libraries = root.children("library")
    if len(libraries) != 1 or root.attributes or len(root.groups) != 1:
        raise ModelError(f"{path}: expected one library group and nothing else")
    return libraries[0]


# SUPPLY RULE
# Both the models and the supply-ramp bench decide Y with SupplyRule.value, so the two
# sides of the bench cannot follow different rules.

SUPPLY_MINIMUM = 0.9  # a power supply is on at or above this share of its corner value
X = "x"


@dataclass(frozen=True)
class Clamp:
    enable: str
    level: int      # the level of the enable that fixes the output
    value: int
    supplies: tuple  # the enable's power and the output's own power and ground


@dataclass(frozen=True)
class SupplyRule:
    output: str
    needs: tuple
    clamp: Clamp | None = None

    def value(self, on, seen, function):
        """Y as 0, 1 or X, from {supply: on} and the inputs as the cell sees them ({pin: 0 or 1}).

        The clamp holds wherever its own supplies are on, even with another needed supply off.
        Otherwise Y is X while any needed supply is off, and else function(seen).
        """
        clamp = self.clamp
        if clamp and seen[clamp.enable] == clamp.level and all(on[supply] for supply in clamp.supplies):
            return clamp.value
        if not all(on[supply] for supply in self.needs):
            return X
        return function(seen)

    @property
    def clamp_matters(self):
        """Whether the clamp gives a value where the needed supplies alone would give X."""
        return self.clamp is not None and not set(self.needs) <= set(self.clamp.supplies)


def supply_on(volts, nominal):
    return volts >= SUPPLY_MINIMUM * nominal


def supply_rule(output, related, reads, function, inputs, enable=None):
    """The rule of one output.

    related gives (power, ground) of every pin, reads the inputs that the output's function reads,
    function(levels) its value for {input: 0 or 1}, and enable the isolation enable pin, if any.
    Raises ValueError where no single level of the enable fixes the output.
    """
    needed = [related[output]] + [related[pin] for pin in sorted(reads)]
    needs = tuple(sorted({power for power, _ in needed}) + sorted({ground for _, ground in needed}))
    if enable is None:
        return SupplyRule(output, needs)

    fixing = fixing_levels(function, inputs, enable)
    if len(fixing) != 1:
        raise ValueError(f"no single level of {enable} holds {output} at one value")
    level, value = fixing[0]
    power, ground = related[output]
    supplies = tuple(sorted({related[enable][0], power})) + (ground,)
    return SupplyRule(output, needs, Clamp(enable, level, value, supplies))


# TABLE INTERPOLATION

def _segment(index, value, name):
    if len(index) < 2:
        raise ValueError(f"{name} has {len(index)} point, at least two are needed")
    if not index[0] <= value <= index[-1]:
        raise ValueError(f"{value} lies outside {name} ({index[0]} to {index[-1]})")
    position = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def interpolate(index_1, index_2, values, first, second):
    """Bilinear interpolation of a table, first along index_1 (rows), second along index_2."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise ValueError(f"table is not {len(index_1)} by {len(index_2)}")
    row, along_1 = _segment(index_1, first, "index_1")
    column, along_2 = _segment(index_2, second, "index_2")
    return ((1 - along_1) * (1 - along_2) * values[row][column]
            + along_1 * (1 - along_2) * values[row + 1][column]
            + (1 - along_1) * along_2 * values[row][column + 1]
            + along_1 * along_2 * values[row + 1][column + 1])


# CELL MODELS

@dataclass
class SpecifyPath:
    related_pin: str
    pin: str
    sense: str
    when: tuple | None
    rise: float
    fall: float


@dataclass
class CellModel:
    name: str
    signals: list
    supplies: list
    functions: dict
    rules: dict
    paths: list


def _floats(path, group, text, what):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise ModelError(f"{path}:{group.line}: {what} is not a list of numbers") from None


def _table(path, library, group, where):
    template_name = group.arguments[0] if group.arguments else ""
    templates = {template.arguments[0]: template for template in library.children("lu_table_template")
                 if template.arguments}
    template = templates.get(template_name)
    if template is None:
        raise ModelError(f"{path}:{group.line}: {where}: no lu_table_template named '{template_name}'")
    variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        raise ModelError(f"{path}:{template.line}: template {template_name} has variables "
                         f"{variables[0]}, {variables[1]}, expected {SLEW_VARIABLE}, {LOAD_VARIABLE}")
    indexes = []
    for key in ("index_1", "index_2"):
        source = group if key in group.attributes else template
        if key not in source.attributes:
            raise ModelError(f"{path}:{group.line}: {where}: no {key}")
        indexes.append(_floats(path, source, " ".join(source.attributes[key]), f"{where} {key}"))
    values = group.attributes.get("values")
    if not values:
        raise ModelError(f"{path}:{group.line}: {where}: no values")
    rows = [_floats(path, group, row, f"{where} values") for row in values]
    try:
        return interpolate(indexes[0], indexes[1], rows, SPECIFY_SLEW, SPECIFY_LOAD)
    except ValueError as error:
        raise ModelError(f"{path}:{group.line}: {where}: {error}") from None


def _expression(path, group, text, inputs, where):
    try:
        tree = parse_expression(text)
    except ValueError as error:
        raise ModelError(f"{path}:{group.line}: {where}: {error}") from None
    unknown = sorted(expression_names(tree) - set(inputs))
    if unknown:
        raise ModelError(f"{path}:{group.line}: {where} names {', '.join(unknown)}, which is not an input pin")
    return tree


def cell_model(path, library, cell):
    name = cell.arguments[0]
    supplies = []
    for pg_pin in cell.children("pg_pin"):
        pg_type = pg_pin.attributes.get("pg_type")
        if pg_type not in ("primary_power", "primary_ground"):
            raise ModelError(f"{path}:{pg_pin.line}: cell {name} pg_pin {pg_pin.arguments[0]}: "
                             f"pg_type {pg_type} is not primary_power or primary_ground")
        supplies.append((pg_pin.arguments[0], pg_type))
    supply_types = dict(supplies)

    pins = cell.children("pin")
    signals = []
    for pin in pins:
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise ModelError(f"{path}:{pin.line}: cell {name} pin {pin.arguments[0]}: "
                             f"direction {direction} is not supported")
        signals.append((pin.arguments[0], direction))
    inputs = [pin for pin, direction in signals if direction == "input"]

    related = {}
    for pin in pins:
        pin_name = pin.arguments[0]
        for key, kind in (("related_power_pin", "primary_power"), ("related_ground_pin", "primary_ground")):
            supply = pin.attributes.get(key)
            if supply_types.get(supply) != kind:
                raise ModelError(f"{path}:{pin.line}: cell {name} pin {pin_name}: "
                                 f"{key} '{supply}' is not a {kind} pg_pin")
        related[pin_name] = (pin.attributes["related_power_pin"], pin.attributes["related_ground_pin"])

    enables = []
    for pin in pins:
        flag = pin.attributes.get("isolation_cell_enable_pin", "false")
        where = f"{path}:{pin.line}: cell {name} pin {pin.arguments[0]}: isolation_cell_enable_pin"
        if flag not in ("true", "false"):
            raise ModelError(f"{where} is '{flag}', not true or false")
        if flag == "true" and pin.attributes.get("direction") != "input":
            raise ModelError(f"{where} on an output")
        if flag == "true":
            enables.append(pin)
    if len(enables) > 1:
        raise ModelError(f"{path}:{enables[1].line}: cell {name}: more than one isolation_cell_enable_pin")
    enable = enables[0].arguments[0] if enables else None

    functions = {}
    rules = {}
    paths = []
    for pin in pins:
        pin_name = pin.arguments[0]
        if pin.attributes.get("direction") != "output":
            continue
        if "function" not in pin.attributes:
            raise ModelError(f"{path}:{pin.line}: cell {name} pin {pin_name}: output without function")
        where = f"cell {name} pin {pin_name} function"
        function = _expression(path, pin, pin.attributes["function"], inputs, where)
        functions[pin_name] = function
        try:
            rules[pin_name] = supply_rule(pin_name, related, expression_names(function),
                                          lambda levels, function=function: evaluate(function, levels), inputs, enable)
        except ValueError as error:
            raise ModelError(f"{path}:{pin.line}: cell {name} pin {pin_name}: {error}") from None

        arcs_from = set()
        for timing in pin.children("timing"):
            related_pin = timing.attributes.get("related_pin")
            where = f"cell {name} pin {pin_name} timing from {related_pin}"
            if related_pin not in inputs:
                raise ModelError(f"{path}:{timing.line}: {where}: related_pin is not an input pin")
            timing_type = timing.attributes.get("timing_type", "combinational")
            if timing_type != "combinational":
                raise ModelError(f"{path}:{timing.line}: {where}: timing_type {timing_type} is not supported")
            sense = timing.attributes.get("timing_sense")
            if sense not in PATH_ARROWS:
                raise ModelError(f"{path}:{timing.line}: {where}: timing_sense {sense} is not supported")
            when = None
            if "when" in timing.attributes:
                when = _expression(path, timing, timing.attributes["when"], inputs, f"{where} when")
            delays = {}
            for table in ("cell_rise", "cell_fall"):
                groups = timing.children(table)
                if len(groups) != 1:
                    raise ModelError(f"{path}:{timing.line}: {where}: {len(groups)} {table} tables, expected 1")
                delays[table] = _table(path, library, groups[0], f"{where} {table}")
            paths.append(SpecifyPath(related_pin, pin_name, sense, when, delays["cell_rise"], delays["cell_fall"]))
            arcs_from.add(related_pin)
        missing = sorted(expression_names(function) - arcs_from)
        if missing:
            raise ModelError(f"{path}:{pin.line}: cell {name} pin {pin_name}: no timing arc from {', '.join(missing)}")
    return CellModel(name, signals, supplies, functions, rules, paths)


# VERILOG TEXT

def _delay(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def verilog_text(model, source):
    lines = [
        f"// Generated by usableshift/verilog_models.py from {source}",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {model.name} (",
    ]
    # Ports
    # The supply ports follow the signals, so each takes its comma from inside the ifdef. They are
    # inputs, as in the sky130 kit's models, so that a testbench can drive them from variables.
    signals = [f"    {direction} {name}" for name, direction in model.signals]
    supplies = [f"    input {supply}" for supply, _ in model.supplies]
    if signals:
        lines.append(",\n".join(signals))
        lines += ["`ifdef USE_POWER_PINS"] + [f"  , input {supply}" for supply, _ in model.supplies]
    else:
        lines += ["`ifdef USE_POWER_PINS", ",\n".join(supplies)]
    lines += ["`endif", ");"]

    # Functions
    # Under USE_POWER_PINS an output follows SupplyRule.value. A clamp that holds only where
    # every needed supply is on adds nothing, so it is left out.
    if model.functions:
        levels = {supply: 0 if kind == "primary_ground" else 1 for supply, kind in model.supplies}
        lines += ["", "`ifdef USE_POWER_PINS"]
        for pin, function in model.functions.items():
            rule = model.rules[pin]
            checks = [f"{supply} === 1'b{levels[supply]}" for supply in rule.needs]
            value = format_expression(function, VERILOG_OPERATORS)
            if function[0] not in ("var", "const", "not"):
                value = f"({value})"
            if rule.clamp_matters:
                clamp = rule.clamp
                held = [f"{clamp.enable} === 1'b{clamp.level}"] + [f"{supply} === 1'b{levels[supply]}" for supply in clamp.supplies]
                lines.append(f"    assign {pin} = ({' && '.join(held)}) ? 1'b{clamp.value}")
                lines.append(f"        : ({' && '.join(checks)}) ? {value} : 1'bx;")
            else:
                lines.append(f"    assign {pin} = ({' && '.join(checks)}) ? {value} : 1'bx;")
        lines.append("`else")
        for pin, function in model.functions.items():
            lines.append(f"    assign {pin} = {format_expression(function, VERILOG_OPERATORS)};")
        lines.append("`endif")

    # Timing
    if model.paths:
        lines += ["", "    specify"]
        for path in model.paths:
            condition = ""
            if path.when is not None:
                condition = f"if ({format_expression(path.when, VERILOG_OPERATORS)}) "
            lines.append(f"        {condition}({path.related_pin} {PATH_ARROWS[path.sense]} {path.pin}) = "
                         f"({_delay(path.rise)}, {_delay(path.fall)});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def _write_atomic(out_path, text):
    try:
        write_text(out_path, text)
    except OSError as error:
        raise ModelError(f"{out_path}: cannot write ({error.strerror})") from None


def write_models(liberty_path, out_folder, cells=None):
    liberty_path = Path(liberty_path)
    library = read_liberty(liberty_path)
    found = {cell.arguments[0]: cell for cell in library.children("cell") if cell.arguments}
    if not found:
        raise ModelError(f"{liberty_path}: no cell")
    if cells is None:
        cells = list(found)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ModelError(f"{liberty_path}: no cell {', '.join(missing)}")
    texts = {cell: verilog_text(cell_model(liberty_path, library, found[cell]), liberty_path) for cell in cells}

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        out_path = out_folder / f"{cell}.v"
        _write_atomic(out_path, text)
        written.append(out_path)
    return written


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.verilog_models")
    parser.add_argument("--lib", type=Path, required=True, help="Liberty file with the specify corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.v")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="cells that must be present (default: all)")
    arguments = parser.parse_args(argv)
    try:
        for path in write_models(arguments.lib, arguments.out, arguments.cells):
            print(f"wrote {path}")
    except ModelError as error:
        print(f"verilog_models: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
