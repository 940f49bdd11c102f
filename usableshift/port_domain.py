import argparse
import dataclasses
import re
import sys
import tomllib
import typing
from pathlib import Path

from usableshift.characterise import cells as cell_library
from usableshift.characterise.measure import CharacteriseError

HIGH = "VDDH"           # level name of the 3.3 V domain in cells.toml
SUPPLY_NET = "VDDH"     # block net and port of the 3.3 V supply

SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
KEYWORDS = {
    "module", "endmodule", "input", "output", "inout", "wire", "tri", "supply0", "supply1", "assign",
    "reg", "logic", "integer", "parameter", "localparam", "defparam", "always", "initial", "generate",
    "endgenerate", "genvar", "function", "task", "specify", "begin", "end", "signed", "macromodule",
}
WIRES = ("wire", "tri", "supply0", "supply1")
DIRECTIONS = ("input", "output", "inout")


class InputError(Exception):
    pass


# NETLIST MODEL

def shown(name):
    return name if SIMPLE_NAME.fullmatch(name) and name not in KEYWORDS else f"\\{name}"


@dataclasses.dataclass(frozen=True)
class Bit:
    name: str
    index: int | None

    def __str__(self):
        return shown(self.name) if self.index is None else f"{shown(self.name)}[{self.index}]"


@dataclasses.dataclass(frozen=True)
class Constant:
    text: str
    line: int
    serial: int     # every use of a constant is its own node

    def __str__(self):
        return f"constant {self.text} (line {self.line})"


@dataclasses.dataclass
class Declaration:
    name: str
    kind: str       # input, output, inout or wire
    bits: tuple     # indices from the left bound, or (None,) for a scalar
    line: int


@dataclasses.dataclass
class Connection:
    pin: str
    node: object    # Bit, Constant, or None when left open
    line: int


@dataclasses.dataclass
class Instance:
    master: str
    name: str
    line: int
    connections: list


@dataclasses.dataclass
class Netlist:
    path: Path
    module: str
    ports: list             # names in header order
    declarations: dict
    instances: list
    assigns: list           # (Bit or Constant, Bit or Constant, line)

    def port_bits(self):
        return [Bit(name, index) for name in self.ports for index in self.declarations[name].bits]

    def declared_bits(self):
        return [Bit(name, index) for name, declaration in self.declarations.items() for index in declaration.bits]


# NETLIST READING

class Token(typing.NamedTuple):
    kind: str       # name, escaped, constant, number or symbol
    text: str
    line: int

    def __str__(self):
        return f"\\{self.text}" if self.kind == "escaped" else self.text

    def name(self):
        return (self.kind == "name" and self.text not in KEYWORDS) or self.kind == "escaped"

    def symbol(self, text):
        return self.kind == "symbol" and self.text == text


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*.*?\*/)
  | (?P<unclosed>/\*)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.=:#])
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)


def tokens(path, text):
    found, line = [], 1
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind == "newline":
            line += 1
        elif kind == "block":
            line += match[0].count("\n")
        elif kind == "unclosed":
            raise InputError(f"{path}:{line}: a /* comment is never closed")
        elif kind == "other":
            raise InputError(f"{path}:{line}: cannot read {text[match.start():].split()[0]!r}")
        elif kind == "escaped":
            found.append(Token(kind, match[0][1:], line))
        elif kind not in ("space", "comment"):
            found.append(Token(kind, match[0], line))
    return found


class _Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = tokens(path, text)
        self.at = 0
        self.last_line = max(1, text.count("\n") + (0 if text.endswith("\n") else 1))
        self.declarations = {}
        self.instances = []
        self.instance_names = set()
        self.assigns = []
        self.serial = 0

    def fail(self, line, text):
        raise InputError(f"{self.path}:{line}: {text}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def at_symbol(self, text):
        return self.peek() is not None and self.peek().symbol(text)

    def take(self, wanted):
        token = self.peek()
        if token is None:
            self.fail(self.last_line, f"the file ends where {wanted} was expected")
        self.at += 1
        return token

    def expect(self, symbol, context=""):
        token = self.take(f"{symbol!r}{context}")
        if not token.symbol(symbol):
            self.fail(token.line, f"found {token} where {symbol!r} was expected{context}")
        return token

    def identifier(self, wanted):
        token = self.take(wanted)
        if not token.name():
            self.fail(token.line, f"found {token} where {wanted} was expected")
        return token

    def number(self):
        token = self.take("a number")
        if token.kind != "number":
            self.fail(token.line, f"found {token} where a number was expected")
        return int(token.text)

    # MODULE
    def module(self):
        token = self.take("module")
        if not (token.kind == "name" and token.text == "module"):
            self.fail(token.line, f"found {token} where module was expected")
        start = token.line
        name = self.identifier("a module name").text
        ports = []
        if self.at_symbol("("):
            self.take("(")
            while not self.at_symbol(")"):
                token = self.take("a port name")
                if token.kind == "name" and token.text in DIRECTIONS:
                    self.fail(token.line, "ports declared in the module header are not read, only the "
                                          "separate input, output and inout declarations that OpenROAD writes")
                if not token.name():
                    self.fail(token.line, f"found {token} where a port name was expected")
                ports.append((token.text, token.line))
                if not self.at_symbol(")"):
                    self.expect(",", " between port names")
            self.take(")")
        self.expect(";", f" after the header of module {name}")

        while True:
            token = self.peek()
            if token is None:
                self.fail(self.last_line, f"the file ends inside module {name} (line {start}), which has no endmodule")
            if token.kind == "name" and token.text == "endmodule":
                self.take("endmodule")
                break
            if token.kind == "name" and token.text in DIRECTIONS + WIRES:
                self.declaration()
            elif token.kind == "name" and token.text == "assign":
                self.assign()
            elif token.kind == "name" and token.text in KEYWORDS:
                self.fail(token.line, f"a {token.text} statement is not read by this check")
            elif token.name():
                self.instance()
            else:
                self.fail(token.line, f"found {token} where a declaration, an assign, an instance or endmodule was expected")
        if self.peek() is not None:
            self.fail(self.peek().line, f"found {self.peek()} after endmodule, and the check reads one flat module")

        for port, line in ports:
            declaration = self.declarations.get(port)
            if declaration is None or declaration.kind not in DIRECTIONS:
                self.fail(line, f"port {Bit(port, None)} has no input, output or inout declaration")
        listed = {port for port, _ in ports}
        for declaration in self.declarations.values():
            if declaration.kind in DIRECTIONS and declaration.name not in listed:
                self.fail(declaration.line, f"{declaration.kind} {Bit(declaration.name, None)} is not in the port list of module {name}")
        if len(listed) != len(ports):
            self.fail(start, f"module {name} lists a port twice")

        instances = [Instance(master, instance, line, [Connection(pin, self.one_bit(expression, instance, pin), pin_line)
                                                      for pin, expression, pin_line in connections])
                     for master, instance, line, connections in self.instances]
        assigns = []
        for left, right, line in self.assigns:
            left_bits, right_bits = self.resolve(left), self.resolve(right)
            if len(left_bits) != len(right_bits):
                self.fail(line, f"assign joins {len(left_bits)} bits to {len(right_bits)}")
            assigns += [(one, other, line) for one, other in zip(left_bits, right_bits)]
        return Netlist(self.path, name, [port for port, _ in ports], self.declarations, instances, assigns)

    # DECLARATIONS
    def declaration(self):
        keyword = self.take("a declaration")
        kind = keyword.text if keyword.text in DIRECTIONS else "wire"
        if kind in DIRECTIONS and self.peek() is not None and self.peek().kind == "name" and self.peek().text in WIRES:
            self.take("wire")
        bits = (None,)
        if self.at_symbol("["):
            self.take("[")
            left = self.number()
            self.expect(":", " in a range")
            right = self.number()
            self.expect("]", " to close a range")
            step = -1 if left >= right else 1
            bits = tuple(range(left, right + step, step))
        while True:
            name = self.identifier(f"a name in the {keyword.text} declaration of line {keyword.line}")
            self.declare(Declaration(name.text, kind, bits, name.line))
            token = self.take(f"',' or ';' in the {keyword.text} declaration of line {keyword.line}")
            if token.symbol(";"):
                return
            if not token.symbol(","):
                self.fail(token.line, f"found {token} where ',' or ';' was expected in the {keyword.text} declaration of line {keyword.line}")

    def declare(self, declaration):
        earlier = self.declarations.get(declaration.name)
        if earlier is None:
            self.declarations[declaration.name] = declaration
            return
        named = Bit(declaration.name, None)
        if earlier.bits != declaration.bits:
            self.fail(declaration.line, f"{named} is declared again with other bits (first at line {earlier.line})")
        if earlier.kind in DIRECTIONS and declaration.kind in DIRECTIONS:
            self.fail(declaration.line, f"{named} is declared as a port again (first at line {earlier.line})")
        if declaration.kind in DIRECTIONS:
            earlier.kind = declaration.kind

    # ASSIGNS AND INSTANCES
    def assign(self):
        keyword = self.take("assign")
        while True:
            left = self.expression()
            self.expect("=", f" in the assign of line {keyword.line}")
            right = self.expression()
            self.assigns.append((left, right, keyword.line))
            token = self.take(f"',' or ';' in the assign of line {keyword.line}")
            if token.symbol(";"):
                return
            if not token.symbol(","):
                self.fail(token.line, f"found {token} where ';' was expected after the assign of line {keyword.line}")

    def instance(self):
        master = self.identifier("a cell name")
        if self.at_symbol("#"):
            self.fail(self.peek().line, f"instance parameters of {master} are not read by this check")
        name = self.identifier(f"an instance name after {master}")
        context = f" in the connections of instance {name} (line {master.line})"
        if self.at_symbol("["):
            self.fail(self.peek().line, f"instance arrays ({name}) are not read by this check")
        self.expect("(", f" after instance {name} (line {master.line})")
        connections = []
        if self.at_symbol(")"):
            self.take(")")
        else:
            while True:
                token = self.take(f"'.'{context}")
                if not token.symbol("."):
                    self.fail(token.line, f"found {token} where '.' was expected{context} (only named connections are read)")
                pin = self.identifier(f"a pin name{context}")
                if pin.text in [known for known, _, _ in connections]:
                    self.fail(pin.line, f"pin {pin.text} of instance {name} is connected twice")
                self.expect("(", context)
                expression = None
                if not self.at_symbol(")"):
                    expression = self.expression()
                self.expect(")", context)
                connections.append((pin.text, expression, pin.line))
                token = self.take(f"',' or ')'{context}")
                if token.symbol(")"):
                    break
                if not token.symbol(","):
                    self.fail(token.line, f"found {token} where ',' or ')' was expected{context}")
        self.expect(";", f" after instance {name} (line {master.line})")
        if name.text in self.instance_names:
            self.fail(master.line, f"instance {name} is declared twice")
        self.instance_names.add(name.text)
        self.instances.append((master.text, name.text, master.line, connections))

    # EXPRESSIONS
    def expression(self):
        token = self.take("a net or a constant")
        if token.symbol("{"):
            parts = [self.expression()]
            while self.at_symbol(","):
                self.take(",")
                parts.append(self.expression())
            self.expect("}", f" to close the concatenation of line {token.line}")
            return ("concatenation", parts, token.line)
        if token.kind == "constant":
            return ("constant", token.text, token.line)
        if not token.name():
            self.fail(token.line, f"found {token} where a net or a constant was expected")
        select = None
        if self.at_symbol("["):
            self.take("[")
            select = (self.number(),)
            if self.at_symbol(":"):
                self.take(":")
                select += (self.number(),)
            self.expect("]", f" to close the select of {token}")
        return ("reference", token.text, select, token.line)

    def resolve(self, expression):
        kind, *rest = expression
        if kind == "concatenation":
            parts, _ = rest
            return [bit for part in parts for bit in self.resolve(part)]
        if kind == "constant":
            text, line = rest
            width = text.split("'")[0]
            found = []
            for _ in range(int(width) if width else 1):
                self.serial += 1
                found.append(Constant(text, line, self.serial))
            return found
        name, select, line = rest
        declaration = self.declarations.get(name)
        if declaration is None:
            self.fail(line, f"net {Bit(name, None)} is not declared")
        if select is None:
            return [Bit(name, index) for index in declaration.bits]
        if declaration.bits == (None,):
            self.fail(line, f"{Bit(name, None)} is a scalar and has no bit {select[0]}")
        left, right = select[0], select[-1]
        step = -1 if left >= right else 1
        wanted = range(left, right + step, step)
        if any(index not in declaration.bits for index in wanted):
            self.fail(line, f"{Bit(name, None)} has bits {declaration.bits[0]} to {declaration.bits[-1]}, not {left} to {right}")
        return [Bit(name, index) for index in wanted]

    def one_bit(self, expression, instance, pin):
        if expression is None:
            return None
        bits = self.resolve(expression)
        if len(bits) != 1:
            self.fail(expression[-1], f"pin {shown(instance)}/{pin} is connected to {len(bits)} bits")
        return bits[0]


def read_text(path, what):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise InputError(f"{path}: no such {what}") from None
    except IsADirectoryError:
        raise InputError(f"{path}: is a folder, not a {what}") from None
    except OSError as error:
        raise InputError(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise InputError(f"{path}:{line}: not UTF-8 text") from None


def read_netlist(path):
    path = Path(path)
    text = read_text(path, "netlist")
    if not text.strip():
        raise InputError(f"{path}:1: the netlist is empty")
    return _Parser(path, text).module()


# KIT LEF

@dataclasses.dataclass(frozen=True)
class KitPin:
    direction: str
    use: str


@dataclasses.dataclass(frozen=True)
class Kit:
    path: Path
    cells: dict     # macro name to {pin: KitPin}


def read_kit_lef(path):
    path = Path(path)
    macros, macro, pin, definitions, start = {}, None, None, False, 0
    for number, line in enumerate(read_text(path, "LEF").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if definitions or words[0] == "PROPERTYDEFINITIONS":
            definitions = words != ["END", "PROPERTYDEFINITIONS"]
        elif words[0] == "MACRO" and len(words) > 1:
            if macro is not None:
                raise InputError(f"{path}:{number}: MACRO {words[1]} starts inside MACRO {macro}")
            macro, start = words[1], number
            macros[macro] = {}
        elif words[0] == "PIN" and len(words) > 1 and macro is not None and pin is None:
            pin = words[1]
            macros[macro][pin] = {"DIRECTION": "INPUT", "USE": "SIGNAL"}
        elif words[0] in ("DIRECTION", "USE") and len(words) > 1 and pin is not None:
            macros[macro][pin][words[0]] = words[1]
        elif words[0] == "END" and len(words) > 1:
            if pin is not None and words[1] == pin:
                pin = None
            elif pin is None and words[1] == macro:
                macro = None
    if macro is not None:
        raise InputError(f"{path}:{start}: MACRO {macro} has no END {macro}")
    if not macros:
        raise InputError(f"{path}: no MACRO, so no kit cell is known")
    return Kit(path, {name: {pin: KitPin(fields["DIRECTION"].lower(), fields["USE"].lower()) for pin, fields in pins.items()}
                      for name, pins in macros.items()})


# DOMAINS FILE

def key_line(text, key):
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(rf"\s*{re.escape(key)}\s*=", line):
            return number
    return 1


def read_domains(path):
    path = Path(path)
    text = read_text(path, "domains file")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        message = str(error)
        where = re.search(r" \(at line (\d+), column (\d+)\)$", message)
        if where:
            raise InputError(f"{path}:{where[1]}: {message[:where.start()]} (column {where[2]})") from None
        raise InputError(f"{path}: {message}") from None
    for key in data:
        if key != "high":
            raise InputError(f"{path}:{key_line(text, key)}: unknown key {key} (known: high)")
    if "high" not in data:
        raise InputError(f"{path}: no high list of the 3.3 V ports (high = [\"PORT\", ...])")
    line = key_line(text, "high")
    high = data["high"]
    if not isinstance(high, list) or not all(isinstance(name, str) and name for name in high):
        raise InputError(f"{path}:{line}: high is not a list of port names")
    if not high:
        raise InputError(f"{path}:{line}: high lists no port, so there is nothing to check")
    lines = text.splitlines()
    found = []
    for name in high:
        at = next((number for number in range(line, len(lines) + 1)
                   if f'"{name}"' in lines[number - 1] or f"'{name}'" in lines[number - 1]), line)
        if high.count(name) > 1:
            raise InputError(f"{path}:{at}: high names {name} twice")
        found.append((name, at))
    return found


# CHECK

@dataclasses.dataclass(frozen=True)
class PinUse:
    instance: str
    master: str
    pin: str
    role: str       # input, output, inout, power or ground
    level: str      # VDD, VDDH or VSS
    ours: bool      # a usableshift cell
    line: int

    def __str__(self):
        if self.ours:
            return f"{shown(self.instance)}/{self.pin} ({self.master} {self.role} {self.level})"
        return f"{shown(self.instance)}/{self.pin} ({self.master} {self.role})"

    def shifter(self):
        return self.ours and self.level == HIGH and self.role in ("input", "output")


class _Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, one, other):
        self.parent[self.find(one)] = self.find(other)


@dataclasses.dataclass
class Group:
    nets: list = dataclasses.field(default_factory=list)
    pins: list = dataclasses.field(default_factory=list)
    constants: list = dataclasses.field(default_factory=list)

    def supply(self):
        return Bit(SUPPLY_NET, None) in self.nets or any(
            use.ours and use.role == "power" and use.level == HIGH for use in self.pins)

    def names(self, first=None):
        names = [str(bit) for bit in self.nets]
        if first is not None:
            names.remove(str(first))
            names.insert(0, str(first))
        if not names:
            return str(self.constants[0])
        return names[0] + (f" (= {', '.join(names[1:])})" if len(names) > 1 else "")


@dataclasses.dataclass
class Report:
    lines: list
    problems: list
    high_ports: int


def pin_uses(netlist, library, kit, problems):
    uses = []
    for instance in netlist.instances:
        if instance.master in library.cells:
            cell = library.cells[instance.master]
            known = {name: (pin.direction, pin.level) for name, pin in cell.pins.items()}
            known |= {name: ("power" if kind == "primary_power" else "ground", name) for name, kind in cell.supplies.items()}
            source = library.path.name
        elif instance.master in kit.cells:
            known = {name: (pin.use if pin.use in ("power", "ground") else pin.direction,
                            "VSS" if pin.use == "ground" else "VDD")
                     for name, pin in kit.cells[instance.master].items()}
            source = kit.path.name
        else:
            pins = ", ".join(f"{connection.pin} on {connection.node or 'nothing'}" for connection in instance.connections)
            problems.append(f"instance {shown(instance.name)} (line {instance.line}): unknown cell {instance.master}, "
                            f"neither a kit cell of {kit.path.name} nor a cell of {library.path.name} (pins: {pins or 'none'})")
            continue
        for connection in instance.connections:
            if connection.pin not in known:
                net = "open pin" if connection.node is None else f"net {connection.node}"
                problems.append(f"{net}: {shown(instance.name)}/{connection.pin} (line {connection.line}): "
                                f"{instance.master} has no pin {connection.pin} in {source}")
                continue
            if connection.node is None:
                continue
            role, level = known[connection.pin]
            uses.append((connection.node, PinUse(instance.name, instance.master, connection.pin, role, level,
                                                 instance.master in library.cells, connection.line)))
    return uses


def high_port_bits(netlist, entries, domains_path, problems):
    found = []
    for entry, line in entries:
        declaration = netlist.declarations.get(entry)
        bus = re.fullmatch(r"(.+)\[(\d+)\]", entry)
        if declaration is not None and declaration.kind in DIRECTIONS:
            bits = [Bit(entry, index) for index in declaration.bits]
        elif bus and bus[1] in netlist.declarations and netlist.declarations[bus[1]].kind in DIRECTIONS \
                and int(bus[2]) in netlist.declarations[bus[1]].bits:
            bits = [Bit(bus[1], int(bus[2]))]
        else:
            problems.append(f"{domains_path}:{line}: high port {entry} is not a port of module {netlist.module}")
            continue
        found += [bit for bit in bits if bit not in found]
    return found


def check(netlist, entries, library, kit, domains_path):
    problems = []
    uses = pin_uses(netlist, library, kit, problems)
    high_bits = high_port_bits(netlist, entries, domains_path, problems)
    port_bits = netlist.port_bits()

    # NETS JOINED BY ASSIGNS
    nodes = _Nodes()
    for bit in netlist.declared_bits():
        nodes.find(bit)
    for one, other, _ in netlist.assigns:
        nodes.join(one, other)
    for node, _ in uses:
        nodes.find(node)
    groups = {}
    for node in nodes.parent:
        group = groups.setdefault(nodes.find(node), Group())
        (group.nets if isinstance(node, Bit) else group.constants).append(node)
    for node, use in uses:
        groups[nodes.find(node)].pins.append(use)

    # A net is high when it is a high port's net, on a usableshift pin of level VDDH
    # (signal or supply), or named VDDH. Kit pins never make a net high, because every
    # kit standard cell is a 1.2 V cell.
    def high(group):
        return group.supply() or any(bit in high_bits for bit in group.nets) or any(
            use.ours and use.level == HIGH for use in group.pins)

    order = {}
    for bit in high_bits + port_bits + netlist.declared_bits():
        order.setdefault(bit, len(order))
    ranked = sorted((group for group in groups.values() if high(group)),
                    key=lambda group: min((order[bit] for bit in group.nets), default=len(order)))

    lines = []
    for group in ranked:
        ports = [bit for bit in group.nets if bit in high_bits]
        name = group.names(ports[0] if ports else None)
        net = f"net {name}" if group.nets else name
        kind = "3.3 V supply net" if group.supply() else "3.3 V net"
        found = []

        # usableshift VDDH pins only
        for use in group.pins:
            if not use.ours:
                found.append(f"{net}: {use} is a kit cell pin on a {kind}")
            elif use.level != HIGH:
                found.append(f"{net}: {use} is a {use.level} pin on a {kind}")

        # high ports only, and the supply port
        for bit in group.nets:
            if bit in port_bits and bit not in high_bits and bit != Bit(SUPPLY_NET, None):
                if ports:
                    found.append(f"{net}: joins high port {ports[0]} to port {bit}, which is not high")
                else:
                    found.append(f"{net}: the {kind} reaches port {bit}, which is not high in {domains_path}")
        # A constant fails, because its level is whatever tie cell the flow picks later.
        for constant in group.constants:
            where = f"{net}: {constant}" if group.nets else str(constant)
            found.append(f"{where} ties {', '.join(map(str, group.pins)) or 'no pin'} on a {kind}, "
                         "and the level of a constant is not known")

        # a shifter on every high port
        if ports and not any(use.shifter() for use in group.pins):
            found.append(f"{net}: high port {', '.join(map(str, ports))} meets no usableshift VDDH pin")

        met = [str(use) for use in group.pins]
        met += [f"port {bit}" for bit in group.nets if bit in port_bits and bit not in ports]
        met += [str(constant) for constant in group.constants if group.nets]
        met = ", ".join(met) or "nothing"
        verdict = "FAIL" if found else "ok"
        if ports:
            lines += [f"port {group.names(port)}  meets {met}  {verdict}" for port in ports]
        else:
            label = "supply " if group.supply() else "net " if group.nets else ""
            lines.append(f"{label}{name}  meets {met}  {verdict}")
        problems += found

    # ORFS writes 6_final.v without supply pins. Where a placed cell needs VDDH, such a netlist
    # cannot show what VDDH reaches, so it fails; write it with write_verilog -include_pwr_gnd.
    if not any(group.supply() for group in groups.values()):
        needing = sorted({instance.name for instance in netlist.instances if instance.master in library.cells
                          and SUPPLY_NET in library.cells[instance.master].supplies})
        lines.append(f"supply {SUPPLY_NET}  absent (no net {SUPPLY_NET} and no usableshift VDDH supply pin in the netlist)")
        if needing:
            problems.append(f"supply {SUPPLY_NET}: {', '.join(needing)} need {SUPPLY_NET}, and the netlist has no supply pins "
                            "to show what it reaches")
    return Report(lines, problems, len(high_bits))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.port_domain")
    parser.add_argument("--netlist", type=Path, required=True, help="routed structural Verilog (6_final.v)")
    parser.add_argument("--domains", type=Path, required=True, help="block domains.toml")
    parser.add_argument("--cells", type=Path, default=cell_library.DEFAULT_PATH, help="usableshift cell description")
    parser.add_argument("--kit-lef", type=Path, required=True, help="kit standard-cell LEF of the flow's platform")
    arguments = parser.parse_args(argv)

    try:
        library = cell_library.load(arguments.cells)
        kit = read_kit_lef(arguments.kit_lef)
        netlist = read_netlist(arguments.netlist)
        high = read_domains(arguments.domains)
    except (InputError, CharacteriseError) as error:
        print(f"port-domain: error: {error}", file=sys.stderr)
        print("port-domain: ERROR, nothing checked")
        return 2

    report = check(netlist, high, library, kit, arguments.domains)
    for line in report.lines:
        print(line)
    for problem in report.problems:
        print(f"problem: {problem}")
    if report.problems:
        count = len(report.problems)
        print(f"port-domain: FAILED ({count} problem{'' if count == 1 else 's'})")
        return 1
    print(f"port-domain: {report.high_ports} high ports, all passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
