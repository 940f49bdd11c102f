import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from usableshift.files import write_text

# Supply voltages by voltage_map name, as keys of the characteriser's corner record
SUPPLY_KEYS = {"VDD": "vdd", "VDDH": "vddh", "VSS": None}
POWER_VOLTAGES = tuple(name for name, key in SUPPLY_KEYS.items() if key)
RAIL_SUPPLY = "VDD"

PG_TYPES = ("primary_power", "primary_ground")
DIRECTIONS = ("input", "output")
SENSES = ("positive_unate", "negative_unate", "non_unate")
SHIFTER_TYPES = ("LH", "HL")
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CORNER_KEYS = ("name", "process", "vdd", "vddh", "temp", "liberty_name")

# Units and thresholds of the kit's sg13g2_stdcell Liberty
DELAY_MODEL = "table_lookup"
UNITS = (
    ("time_unit", '"1ns"'),
    ("voltage_unit", '"1V"'),
    ("current_unit", '"1uA"'),
    ("pulling_resistance_unit", '"1kohm"'),
    ("leakage_power_unit", '"1pW"'),
)
CAPACITIVE_LOAD_UNIT = "(1, pf)"
THRESHOLDS = (
    ("input_threshold_pct_rise", 50),
    ("input_threshold_pct_fall", 50),
    ("output_threshold_pct_rise", 50),
    ("output_threshold_pct_fall", 50),
    ("slew_lower_threshold_pct_rise", 20),
    ("slew_lower_threshold_pct_fall", 20),
    ("slew_upper_threshold_pct_rise", 80),
    ("slew_upper_threshold_pct_fall", 80),
    ("slew_derate_from_library", 1),
)
NOMINAL_PROCESS = 1

# Table templates of the kit's Liberty, with its variables and indices. A flow that merges Liberty files keeps
# the first file's header only, so our tables name the kit's templates and our grid must be the kit's.
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"
KIT_INDEX_1 = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_INDEX_2 = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
TEMPLATES = (
    ("lu_table_template", DELAY_TEMPLATE, "input_net_transition", "total_output_net_capacitance"),
    ("power_lut_template", POWER_TEMPLATE, "input_transition_time", "total_output_net_capacitance"),
)


class LibertyError(Exception):
    pass


# NUMBER FORMAT

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


# BOOLEAN EXPRESSIONS
# Liberty precedence, loosest first: | and +, then & and * and juxtaposition, then ^, then ! and '.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def parse_expression(text):
    """Parse a Liberty boolean expression into nested tuples; raises ValueError."""
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ValueError(f"cannot read '{text[position:].strip()}' in '{text}'")
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        else:
            tokens.append((symbol, symbol))
        position = match.end()
    if not tokens:
        raise ValueError("empty expression")

    index = 0

    def peek():
        return tokens[index][0] if index < len(tokens) else None

    def take():
        nonlocal index
        index += 1
        return tokens[index - 1]

    def parse_or():
        node = parse_and()
        while peek() in ("|", "+"):
            take()
            node = ("or", node, parse_and())
        return node

    def parse_and():
        node = parse_xor()
        while peek() in ("&", "*", "name", "const", "(", "!"):
            if peek() in ("&", "*"):
                take()
            node = ("and", node, parse_xor())
        return node

    def parse_xor():
        node = parse_not()
        while peek() == "^":
            take()
            node = ("xor", node, parse_not())
        return node

    def parse_not():
        if peek() == "!":
            take()
            return ("not", parse_not())
        node = parse_atom()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def parse_atom():
        kind = peek()
        if kind in ("name", "const"):
            token = take()
            return ("var", token[1]) if kind == "name" else ("const", token[1])
        if kind == "(":
            take()
            node = parse_or()
            if peek() != ")":
                raise ValueError(f"missing ')' in '{text}'")
            take()
            return node
        found = "the end" if kind is None else f"'{kind}'"
        raise ValueError(f"expected a name, a constant or '(' but found {found} in '{text}'")

    tree = parse_or()
    if index != len(tokens):
        raise ValueError(f"unexpected '{tokens[index][1]}' in '{text}'")
    return tree


def expression_names(tree):
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(expression_names(child) for child in tree[1:]))


def evaluate(tree, levels):
    """The 0 or 1 of a parsed expression for {name: 0 or 1}."""
    kind = tree[0]
    if kind == "var":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    first, second = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": first & second, "or": first | second, "xor": first ^ second}[kind]


def format_expression(tree, operators):
    """Write a parsed expression with the given {"and", "or", "xor", "not"} operator symbols."""
    kind = tree[0]
    if kind == "var":
        return tree[1]
    if kind == "const":
        return operators.get("const", "{}").format(tree[1])
    if kind == "not":
        inner = format_expression(tree[1], operators)
        if tree[1][0] not in ("var", "const", "not"):
            inner = f"({inner})"
        return operators["not"] + inner
    parts = []
    for child in tree[1:]:
        text = format_expression(child, operators)
        if child[0] not in ("var", "const", "not", kind):
            text = f"({text})"
        parts.append(text)
    return f" {operators[kind]} ".join(parts)


LIBERTY_OPERATORS = {"and": "&", "or": "|", "xor": "^", "not": "!"}


# CHARACTERISATION RECORDS

@dataclass
class Pin:
    name: str
    direction: str
    related_power_pin: str
    related_ground_pin: str
    signal_level: str
    function: tuple | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None


@dataclass
class Arc:
    related_pin: str
    pin: str
    timing_sense: str
    when: tuple | None
    tables: dict
    rise_energy: dict
    fall_energy: dict


@dataclass
class Cell:
    path: Path
    name: str
    corner: dict
    area: float
    pg_pins: dict
    level_shifter: dict | None
    index_1: list
    index_2: list
    pins: list
    arcs: list
    leakage: list
    isolation: dict | None = None


class _Record:
    """One JSON value with the file and key path that errors name."""

    def __init__(self, path, value, key=""):
        self.path = path
        self.value = value
        self.key = key

    def fail(self, message):
        where = self.key or "top level"
        raise LibertyError(f"{self.path}: {where}: {message}")

    def child_key(self, name):
        if isinstance(name, int):
            return f"{self.key}[{name}]"
        return f"{self.key}.{name}" if self.key else name

    def field(self, name):
        if not isinstance(self.value, dict):
            self.fail("expected an object")
        if name not in self.value:
            raise LibertyError(f"{self.path}: {self.child_key(name)}: missing")
        return _Record(self.path, self.value[name], self.child_key(name))

    def optional(self, name):
        if not isinstance(self.value, dict):
            self.fail("expected an object")
        return _Record(self.path, self.value.get(name), self.child_key(name))

    def items(self):
        if not isinstance(self.value, dict):
            self.fail("expected an object")
        return [(name, _Record(self.path, value, self.child_key(name))) for name, value in self.value.items()]

    def elements(self):
        if not isinstance(self.value, list):
            self.fail("expected a list")
        return [_Record(self.path, value, self.child_key(index)) for index, value in enumerate(self.value)]

    def text(self, choices=None):
        if not isinstance(self.value, str) or not self.value:
            self.fail(f"expected a non-empty string, found {json.dumps(self.value)}")
        if choices is not None and self.value not in choices:
            self.fail(f"'{self.value}' is not one of {', '.join(choices)}")
        return self.value

    def level(self):
        if type(self.value) is not int or self.value not in (0, 1):
            self.fail(f"expected 0 or 1, found {json.dumps(self.value)}")
        return self.value

    def real(self, least=None):
        value = self.value
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(f"expected a finite number, found {json.dumps(value)}")
        if least is not None and value < least:
            self.fail(f"{number(value)} is below {number(least)}")
        return float(value)

    def expression(self, names):
        text = self.text()
        try:
            tree = parse_expression(text)
        except ValueError as error:
            self.fail(str(error))
        unknown = sorted(expression_names(tree) - set(names))
        if unknown:
            self.fail(f"'{text}' names {', '.join(unknown)}, which is not an input pin")
        return tree

    def table(self, rows, columns):
        lines = self.elements()
        if len(lines) != rows:
            self.fail(f"expected {rows} rows (index_1), found {len(lines)}")
        table = []
        for line in lines:
            values = line.elements()
            if len(values) != columns:
                line.fail(f"expected {columns} values (index_2), found {len(values)}")
            table.append([value.real() for value in values])
        return table


def _index(record):
    values = [element.real(least=0) for element in record.elements()]
    if len(values) < 2:
        record.fail("expected at least two points")
    for first, second in zip(values, values[1:]):
        if second <= first:
            record.fail(f"not increasing at {number(first)}, {number(second)}")
    return values


def load_cell(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}:{error.lineno}: garbled JSON ({error.msg})") from None
    record = _Record(path, data)
    if not isinstance(data, dict):
        record.fail("expected an object")

    name = record.field("cell").text()
    corner_record = record.field("corner")
    corner = {key: corner_record.field(key).value for key in CORNER_KEYS}
    for key in ("name", "process", "liberty_name"):
        corner_record.field(key).text()
    for key in ("vdd", "vddh", "temp"):
        corner[key] = corner_record.field(key).real()
    for key in ("vdd", "vddh"):
        if corner[key] <= 0:
            corner_record.field(key).fail("a supply must be above 0 V")
    area = record.field("area").real(least=0)

    # Supplies
    pg_pins = {}
    for pg_name, pg_record in record.field("pg_pins").items():
        pg_type = pg_record.field("type").text(PG_TYPES)
        voltage_name = pg_record.field("voltage_name").text(tuple(SUPPLY_KEYS))
        if (voltage_name == "VSS") != (pg_type == "primary_ground"):
            pg_record.fail(f"{pg_type} pin on voltage {voltage_name}")
        pg_pins[pg_name] = {"type": pg_type, "voltage_name": voltage_name}
    if not pg_pins:
        record.field("pg_pins").fail("a cell needs supply pins")
    powers = [pg for pg, info in pg_pins.items() if info["type"] == "primary_power"]
    grounds = [pg for pg, info in pg_pins.items() if info["type"] == "primary_ground"]
    if not powers or not grounds:
        record.field("pg_pins").fail("a cell needs a primary_power and a primary_ground pin")

    shifter_record = record.field("level_shifter")
    shifter = None
    if shifter_record.value is not None:
        shifter = {
            "type": shifter_record.field("type").text(SHIFTER_TYPES),
            "input_voltage": shifter_record.field("input_voltage").text(POWER_VOLTAGES),
            "output_voltage": shifter_record.field("output_voltage").text(POWER_VOLTAGES),
        }
        source, target = shifter["input_voltage"], shifter["output_voltage"]
        source_volts, target_volts = _supply_voltage(corner, source), _supply_voltage(corner, target)
        if (shifter["type"] == "LH") != (source_volts < target_volts) or source_volts == target_volts:
            shifter_record.field("type").fail(f"{shifter['type']} but {source} is {number(source_volts)} V "
                                              f"and {target} is {number(target_volts)} V")

    index_1 = _index(record.field("index_1"))
    index_2 = _index(record.field("index_2"))

    # Pins
    pins = []
    pin_records = record.field("pins").items()
    inputs = [pin_name for pin_name, pin_record in pin_records
              if pin_record.field("direction").text(DIRECTIONS) == "input"]
    for pin_name, pin_record in pin_records:
        if pin_name in pg_pins:
            pin_record.fail("a signal pin has the name of a supply pin")
        pin = Pin(
            name=pin_name,
            direction=pin_record.field("direction").text(DIRECTIONS),
            related_power_pin=pin_record.field("related_power_pin").text(tuple(powers)),
            related_ground_pin=pin_record.field("related_ground_pin").text(tuple(grounds)),
            signal_level=pin_record.field("signal_level").text(POWER_VOLTAGES),
        )
        if pin.direction == "input":
            pin.rise_capacitance = pin_record.field("rise_capacitance").real(least=0)
            pin.fall_capacitance = pin_record.field("fall_capacitance").real(least=0)
        else:
            pin.function = pin_record.field("function").expression(inputs)
        pins.append(pin)
    outputs = [pin.name for pin in pins if pin.direction == "output"]

    # Timing arcs
    arcs = []
    rows, columns = len(index_1), len(index_2)
    for arc_record in record.field("arcs").elements():
        related_pin = arc_record.field("related_pin").text(tuple(inputs))
        pin_name = arc_record.field("pin").text(tuple(outputs))
        when_record = arc_record.field("when")
        when = None if when_record.value is None else when_record.expression(inputs)
        tables = {table: arc_record.field(table).table(rows, columns) for table in DELAY_TABLES}
        energies = {}
        for edge in ("rise_energy", "fall_energy"):
            energies[edge] = {}
            for supply, table_record in arc_record.field(edge).items():
                if supply not in powers:
                    table_record.fail(f"'{supply}' is not a power pin of {name}")
                energies[edge][supply] = table_record.table(rows, columns)
        arc = Arc(related_pin, pin_name, arc_record.field("timing_sense").text(SENSES), when,
                  tables, energies["rise_energy"], energies["fall_energy"])
        key = (arc.related_pin, arc.pin, arc.when)
        if any((other.related_pin, other.pin, other.when) == key for other in arcs):
            arc_record.fail(f"second arc from {related_pin} to {pin_name} with the same 'when'")
        arcs.append(arc)
    for pin in (pin for pin in pins if pin.direction == "output"):
        sources = {arc.related_pin for arc in arcs if arc.pin == pin.name}
        for source in sorted(expression_names(pin.function) - sources):
            record.field("arcs").fail(f"no arc from {source} to {pin.name}")

    # Leakage states
    leakage = []
    states = record.field("leakage").elements()
    if not states:
        record.field("leakage").fail("no leakage state")
    for state in states:
        when_record = state.field("when")
        when = None if when_record.value is None else when_record.expression(inputs)
        power = {}
        for supply, value in state.field("power").items():
            if supply not in powers:
                value.fail(f"'{supply}' is not a power pin of {name}")
            power[supply] = value.real()
        if not power:
            state.field("power").fail("no supply")
        # A filler's single state may leak nothing; a state with a condition must leak
        # something, because OpenSTA shares cell_leakage_power out over zero states.
        total = sum(power.values())
        if total < 0 or (total == 0 and when is not None):
            state.field("power").fail(f"total {number(total)} pW is not above 0")
        leakage.append((when, power))
    if len(leakage) > 1 and any(when is None for when, _ in leakage):
        record.field("leakage").fail("a state without 'when' beside other states")

    isolation = _isolation(record.optional("isolation"), pins)

    return Cell(path, name, corner, area, pg_pins, shifter, index_1, index_2, pins, arcs, leakage, isolation)


def _isolation(record, pins):
    """The isolation entry, checked against the outputs' functions; None for a cell without one."""
    if record.value is None:
        return None
    inputs = [pin.name for pin in pins if pin.direction == "input"]
    enable = record.field("enable").text(tuple(inputs))
    enable_level = record.field("enable_level").level()
    clamp = record.field("clamp").level()
    data_record = record.field("data")
    data = [element.text(tuple(inputs)) for element in data_record.elements()]
    expected = [name for name in inputs if name != enable]
    if sorted(data) != sorted(expected) or len(set(data)) != len(data):
        data_record.fail(f"{', '.join(data) or 'none'}, expected the inputs other than {enable}: {', '.join(expected) or 'none'}")
    for pin in (pin for pin in pins if pin.direction == "output"):
        for values in itertools.product((0, 1), repeat=len(data)):
            levels = dict(zip(data, values)) | {enable: enable_level}
            if evaluate(pin.function, levels) != clamp:
                state = ", ".join(f"{name} = {level}" for name, level in levels.items())
                record.field("clamp").fail(f"{pin.name} = {format_expression(pin.function, LIBERTY_OPERATORS)} "
                                           f"is not {clamp} at {state}")
    return {"enable": enable, "enable_level": enable_level, "clamp": clamp, "data": data}


# LIBERTY TEXT

class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, group, template, index_1, index_2, values):
        self.open(f"{group} ({template})")
        self.line(f'index_1 ("{numbers(index_1)}");')
        self.line(f'index_2 ("{numbers(index_2)}");')
        rows = [f'"{numbers(row)}"' for row in values]
        self.line("values ( \\")
        for position, row in enumerate(rows):
            ending = ", \\" if position < len(rows) - 1 else " \\"
            self.line("  " + row + ending)
        self.line(");")
        self.close()


def _quoted(tree):
    return '"' + format_expression(tree, LIBERTY_OPERATORS) + '"'


def _supply_voltage(corner, voltage_name):
    key = SUPPLY_KEYS[voltage_name]
    return 0.0 if key is None else corner[key]


def _write_cell(writer, cell, delay_template, power_template, voltage_ranges):
    writer.open(f"cell ({cell.name})")
    writer.attribute("area", number(cell.area))
    isolation = cell.isolation
    if isolation:
        writer.attribute("is_isolation_cell", "true")

    # Level shifter
    if cell.level_shifter:
        shifter = cell.level_shifter
        writer.attribute("is_level_shifter", "true")
        writer.attribute("level_shifter_type", shifter["type"])
        low, high = voltage_ranges[shifter["input_voltage"]]
        writer.line(f"input_voltage_range ({number(low)}, {number(high)});")
        low, high = voltage_ranges[shifter["output_voltage"]]
        writer.line(f"output_voltage_range ({number(low)}, {number(high)});")

    # Supplies
    powers = [pg for pg, info in cell.pg_pins.items() if info["type"] == "primary_power"]
    for pg_name, info in cell.pg_pins.items():
        writer.open(f"pg_pin ({pg_name})")
        writer.attribute("voltage_name", info["voltage_name"])
        writer.attribute("pg_type", info["type"])
        if len(powers) > 1 and pg_name == RAIL_SUPPLY:
            writer.attribute("std_cell_main_rail", "true")
        writer.close()

    # Leakage
    # One group per state with the supplies summed, without related_pg_pin. OpenSTA 3.1.0 reads
    # per-supply groups, but where one of them is 0 its power report adds a share of
    # cell_leakage_power on top of the states.
    totals = [sum(power.values()) for _, power in cell.leakage]
    writer.attribute("cell_leakage_power", number(sum(totals) / len(totals)))
    for (when, _), total in zip(cell.leakage, totals):
        if when is None:
            continue
        writer.open("leakage_power ()")
        writer.attribute("when", _quoted(when))
        writer.attribute("value", number(total))
        writer.close()

    # Signal pins
    for pin in cell.pins:
        writer.open(f"pin ({pin.name})")
        writer.attribute("direction", pin.direction)
        writer.attribute("related_power_pin", pin.related_power_pin)
        writer.attribute("related_ground_pin", pin.related_ground_pin)
        own_level = cell.pg_pins[pin.related_power_pin]["voltage_name"]
        if pin.direction == "input":
            if pin.signal_level != own_level:
                writer.attribute("input_signal_level", pin.signal_level)
            enable = isolation and pin.name == isolation["enable"]
            # The enable of an enabled shifter is not shifted, so it is no shifter data pin
            if cell.level_shifter and not enable:
                writer.attribute("level_shifter_data_pin", "true")
            if enable:
                writer.attribute("isolation_cell_enable_pin", "true")
            elif isolation:
                writer.attribute("isolation_cell_data_pin", "true")
            mean = (pin.rise_capacitance + pin.fall_capacitance) / 2
            writer.attribute("capacitance", number(mean))
            writer.attribute("rise_capacitance", number(pin.rise_capacitance))
            writer.attribute("fall_capacitance", number(pin.fall_capacitance))
            writer.attribute("max_transition", number(cell.index_1[-1]))
        else:
            if pin.signal_level != own_level:
                writer.attribute("output_signal_level", pin.signal_level)
            writer.attribute("function", _quoted(pin.function))
            if isolation:
                condition = ("var", isolation["enable"])
                if isolation["enable_level"] == 0:
                    condition = ("not", condition)
                writer.attribute(f"clamp_{isolation['clamp']}_function", _quoted(condition))
            writer.attribute("max_capacitance", number(cell.index_2[-1]))
            for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
                writer.open("timing ()")
                writer.attribute("related_pin", f'"{arc.related_pin}"')
                writer.attribute("timing_sense", arc.timing_sense)
                writer.attribute("timing_type", "combinational")
                if arc.when is not None:
                    writer.attribute("when", _quoted(arc.when))
                for table in DELAY_TABLES:
                    writer.table(table, delay_template, cell.index_1, cell.index_2, arc.tables[table])
                writer.close()
            for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
                for supply in powers:
                    if supply not in arc.rise_energy and supply not in arc.fall_energy:
                        continue
                    writer.open("internal_power ()")
                    writer.attribute("related_pin", f'"{arc.related_pin}"')
                    writer.attribute("related_pg_pin", supply)
                    if arc.when is not None:
                        writer.attribute("when", _quoted(arc.when))
                    for edge, energy in (("rise_power", arc.rise_energy), ("fall_power", arc.fall_energy)):
                        if supply in energy:
                            writer.table(edge, power_template, cell.index_1, cell.index_2, energy[supply])
                    writer.close()
        writer.close()
    writer.close()


def _library_text(cells, corner, library_name, voltage_ranges):
    operating_conditions = corner["liberty_name"]

    writer = _Writer()
    writer.open(f"library ({library_name})")
    writer.attribute("comment", '"generated by usableshift/liberty.py"')
    writer.attribute("delay_model", DELAY_MODEL)
    for name, value in UNITS:
        writer.attribute(name, value)
    writer.line(f"capacitive_load_unit {CAPACITIVE_LOAD_UNIT};")
    for name, value in THRESHOLDS:
        writer.attribute(name, number(value))
    writer.attribute("nom_process", number(NOMINAL_PROCESS))
    writer.attribute("nom_voltage", number(corner["vdd"]))
    writer.attribute("nom_temperature", number(corner["temp"]))
    for voltage_name in SUPPLY_KEYS:
        writer.line(f"voltage_map ({voltage_name}, {number(_supply_voltage(corner, voltage_name))});")

    writer.open(f"operating_conditions ({operating_conditions})")
    writer.attribute("process", number(NOMINAL_PROCESS))
    writer.attribute("voltage", number(corner["vdd"]))
    writer.attribute("temperature", number(corner["temp"]))
    writer.close()
    writer.attribute("default_operating_conditions", operating_conditions)

    for group, name, variable_1, variable_2 in TEMPLATES:
        writer.open(f"{group} ({name})")
        writer.attribute("variable_1", variable_1)
        writer.attribute("variable_2", variable_2)
        writer.line(f'index_1 ("{numbers(KIT_INDEX_1)}");')
        writer.line(f'index_2 ("{numbers(KIT_INDEX_2)}");')
        writer.close()

    for cell in cells:
        _write_cell(writer, cell, DELAY_TEMPLATE, POWER_TEMPLATE, voltage_ranges)
    writer.close()
    return "\n".join(writer.lines) + "\n"


def _check_corner(cells, corner_name):
    first = cells[0]
    if first.corner["name"] != corner_name:
        raise LibertyError(f"{first.path}: corner.name: '{first.corner['name']}', expected '{corner_name}'")
    seen = set()
    for cell in cells:
        if cell.name in seen:
            raise LibertyError(f"{cell.path}: cell: {cell.name} is given twice for corner {corner_name}")
        seen.add(cell.name)
        for key in CORNER_KEYS:
            if cell.corner[key] != first.corner[key]:
                raise LibertyError(f"{cell.path}: corner.{key}: {cell.corner[key]} differs from "
                                   f"{first.corner[key]} in {first.path}")

    # A cell without arcs, such as the filler, has no table on the grid
    for cell in (cell for cell in cells if cell.arcs):
        for key, kit in (("index_1", KIT_INDEX_1), ("index_2", KIT_INDEX_2)):
            values = getattr(cell, key)
            if values != list(kit):
                # Shortest exact form, as a value off by 1e-7 looks equal in six digits
                shown, wanted = (", ".join(repr(value) for value in row) for row in (values, kit))
                raise LibertyError(f"{cell.path}: {key}: ({shown}) is not the {key} of the kit's "
                                   f"{DELAY_TEMPLATE} and {POWER_TEMPLATE} ({wanted})")


def _write_atomic(out_path, text):
    try:
        write_text(out_path, text)
    except OSError as error:
        raise LibertyError(f"{out_path}: cannot write ({error.strerror})") from None


def voltage_ranges_of(corners):
    """Lowest and highest voltage of each supply over the given corner records."""
    ranges = {}
    for voltage_name in SUPPLY_KEYS:
        values = [_supply_voltage(corner, voltage_name) for corner in corners]
        ranges[voltage_name] = (min(values), max(values))
    return ranges


def _library(cells, corner_name, library_name, voltage_ranges):
    if not cells:
        raise LibertyError(f"no characterisation given for corner {corner_name}")
    cells = sorted(cells, key=lambda cell: cell.name)
    _check_corner(cells, corner_name)
    corner = cells[0].corner
    if voltage_ranges is None:
        voltage_ranges = voltage_ranges_of([corner])
    return _library_text(cells, corner, library_name, voltage_ranges)


def write_library(json_paths, corner_name, out_path, library_name, voltage_ranges=None):
    """Write one Liberty library from the characteriser's JSON files of one corner.

    voltage_ranges maps each voltage name to its (lowest, highest) value over all corners of
    the set, for the shifters' voltage ranges. Without it the ranges are this corner's values.
    """
    cells = [load_cell(path) for path in json_paths]
    text = _library(cells, corner_name, library_name, voltage_ranges)
    _write_atomic(out_path, text)
    return Path(out_path)


# COMMAND LINE

def find_characterisation(folder, cells=None):
    """Return {corner: [json paths]} for the cells under folder, each at every corner."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LibertyError(f"{folder}: characterisation folder not found")
    if cells is None:
        cells = sorted(path.name for path in folder.iterdir()
                       if path.is_dir() and any(path.glob("*.json")))
        if not cells:
            raise LibertyError(f"{folder}: no cell folders")
    corners = sorted({path.stem for cell in cells for path in (folder / cell).glob("*.json")})
    if not corners:
        raise LibertyError(f"{folder}: no CELL/CORNER.json files")
    missing = [folder / cell / f"{corner}.json" for cell in cells for corner in corners
               if not (folder / cell / f"{corner}.json").is_file()]
    if missing:
        count = f" ({len(missing)} files missing)" if len(missing) > 1 else ""
        raise LibertyError(f"{missing[0]}: missing, so {missing[0].parent.name} is not characterised "
                           f"at corner {missing[0].stem}{count}")
    return {corner: [folder / cell / f"{corner}.json" for cell in cells] for corner in corners}


def write_set(characterised, set_name, out_folder, cells=None):
    files = find_characterisation(characterised, cells)
    loaded = {}
    for corner, paths in files.items():
        loaded[corner] = [load_cell(path) for path in paths]
        for path, cell in zip(paths, loaded[corner]):
            if cell.name != path.parent.name:
                raise LibertyError(f"{path}: cell: '{cell.name}' in the folder of {path.parent.name}")
            if cell.corner["name"] != corner:
                raise LibertyError(f"{path}: corner.name: '{cell.corner['name']}' in a file named {corner}")
    ranges = voltage_ranges_of([corner_cells[0].corner for corner_cells in loaded.values()])

    texts = {}
    for corner, corner_cells in loaded.items():
        library_name = f"usableshift_{set_name}_{corner_cells[0].corner['liberty_name']}"
        if library_name in (name for name, _ in texts.values()):
            raise LibertyError(f"{files[corner][0]}: corner.liberty_name: {library_name} is used by two corners")
        texts[corner] = (library_name, _library(corner_cells, corner, library_name, ranges))

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for library_name, text in texts.values():
        out_path = out_folder / f"{library_name}.lib"
        _write_atomic(out_path, text)
        written.append(out_path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.liberty")
    parser.add_argument("--characterised", type=Path, required=True, help="folder with CELL/CORNER.json")
    parser.add_argument("--set", required=True, help="set name in the library names, such as central")
    parser.add_argument("--out", type=Path, required=True, help="folder for the .lib files")
    parser.add_argument("--cells", nargs="+", metavar="CELL", help="cells that must be present (default: all)")
    arguments = parser.parse_args(argv)
    try:
        for path in write_set(arguments.characterised, arguments.set, arguments.out, arguments.cells):
            print(f"wrote {path}")
    except LibertyError as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
