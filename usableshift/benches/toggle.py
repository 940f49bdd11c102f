import argparse
import csv
import io
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

from usableshift import ngspice
from usableshift.benches.ramps import subcircuits
from usableshift.files import write_text
from usableshift.ngspice import NUMBER, SimulationError

TEMPLATE = Path(__file__).resolve().parents[2] / "benches" / "toggle" / "toggle.sp.in"
KIT_IO = Path("ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi")  # under PDK_ROOT

# SEARCH
# The rate is bisected on POINTS log-spaced frequencies from FLOOR_HZ to CEILING_HZ, so the
# neighbours of a result are 1.8% apart: ln(1e4) / 512 = 0.0180 <= ln(1.02) = 0.0198.
FLOOR_HZ = 1e6
CEILING_HZ = 10e9
POINTS = 512
RESOLUTION = 1.02
STEPS = 2 + round(math.log2(POINTS))  # floor, ceiling, then the halvings

# STIMULUS AND RUN
EDGE = 50e-12     # 0 to 100% of the source's ramp
LOAD = 10e-15
SETTLE = 4        # periods before the judged ones
JUDGED = 8
GRID = 100        # time points a period, as the largest step and the linearized grid

# PASS RULE
# Shares of Y's own rail: the least peak and the greatest trough over the judged periods,
# and the least and greatest share of each period that Y spends above half its rail.
HIGH = 0.9
LOW = 0.1
DUTY_LEAST = 0.4
DUTY_MOST = 0.6

INPUT = "input"  # the cell's input in Cell.nets, from the buffer or the source


@dataclass(frozen=True)
class Cell:
    name: str
    nets: dict            # port in lower case: net
    rail: str             # the supply of Y
    buffered: bool        # input through sg13g2_buf_1 on VDD, else straight from a 0 to VDDH source
    kit: str = ""         # the kit cell that does the same job, for our own cells


CELLS = (
    Cell("us_lsup_x1", {"a": INPUT, "y": "y", "vdd": "vdd", "vddh": "vddh", "vss": "0"}, "vddh", True, "sg13g2_LevelUp"),
    Cell("us_lsupen_x1", {"a": INPUT, "en": "vddh", "y": "y", "vdd": "vdd", "vddh": "vddh", "vss": "0"}, "vddh", True,
         "sg13g2_LevelUp"),
    Cell("us_lsdn_x1", {"a": INPUT, "y": "y", "vdd": "vdd", "vss": "0"}, "vdd", False, "sg13g2_LevelDown"),
    Cell("us_isolo_x1", {"a": INPUT, "en": "vdd", "y": "y", "vdd": "vdd", "vss": "0"}, "vdd", True, "sg13g2_and2_1"),
    Cell("sg13g2_LevelUp", {"vdd": "vdd", "iovdd": "vddh", "vss": "0", "i": INPUT, "o": "y"}, "vddh", True),
    Cell("sg13g2_LevelDown", {"vdd": "vdd", "vss": "0", "iovdd": "vddh", "iovss": "0", "pad": INPUT, "core": "y"}, "vdd", False),
    # A, next to the output in the kit's stack, is the faster input, so the kit's rate is not understated
    Cell("sg13g2_and2_1", {"a": INPUT, "b": "vdd", "x": "y", "vdd": "vdd", "vss": "0"}, "vdd", True),
)
BUFFER = Cell("sg13g2_buf_1", {"a": "source", "x": "in", "vdd": "vdd", "vss": "0"}, "vdd", False)

# KIT PAD-RING CELLS
# signoff extract finds only sg13g2_stdcell cells, so these come from the kit's sg13g2_io schematic.
IO_CELLS = ("sg13g2_LevelUp", "sg13g2_LevelDown")
PROTECTION = "sg13g2_SecondaryProtection"
# The protection's dantenna diode stalls ngspice at ss and stops it with "Timestep too small" at
# tt, so it is replaced by its zero-bias junction capacitance, from darea's cj0 and dperim's cj in
# the kit's diodes.lib. That moves LevelDown's delay by under 2% at tt (doc/toggle.md).
DIODE = re.compile(r"(?i)^(x\S*)\s+(iovss)\s+(core)\s+dantenna\s+l=(\S+)\s+w=(\S+)\s*$")
AREA_FARADS = 9.371e-16     # a um2
PERIMETER_FARADS = 1.821e-17  # a unit of (l + w) / 0.5 um
# The resistor's substrate terminal is a global in the CDL and a floating node in ngspice.
SUBSTRATE = re.compile(r"(?i)(?<=\s)sub!(?=\s)")

# READING THE LOG
STEP = re.compile(rf"toggle step (\d+) index (\d+) frequency ({NUMBER}) high ({NUMBER}) low ({NUMBER}) "
                  rf"duty_low ({NUMBER}) duty_high ({NUMBER}) pass ([01]) failed (none|swing|duty|swing\+duty)")
END = re.compile(r"toggle end steps (\d+)")
# Beyond ngspice's own error lines, a vector that the control block uses but that does not exist
ERROR = re.compile(ngspice.ERROR.pattern + r"|(?i:no such vector|not available or has zero length|^\s*error\b)")
FREQUENCY_TOLERANCE = 1e-5  # echo prints six digits


class BenchError(SimulationError):
    pass


# SEARCH

def frequency(index):
    return FLOOR_HZ * math.exp(index * math.log(CEILING_HZ / FLOOR_HZ) / POINTS)


class Bisection:
    """The search that the deck's control block runs, on indices of the log-spaced frequencies."""

    def __init__(self, points=None):
        self.points = points or POINTS
        self.lower, self.upper = 0, self.points
        self.decisions = []
        self.finished = False

    @property
    def index(self):
        """The index to try next, or None when the search is over."""
        if self.finished:
            return None
        if not self.decisions:
            return 0
        if len(self.decisions) == 1:
            return self.points
        return (self.lower + self.upper) // 2

    def record(self, passed):
        index = self.index
        if index is None:
            raise BenchError("a step after the end of the search")
        self.decisions.append((index, passed))
        if len(self.decisions) == 1:
            self.finished = not passed
        elif len(self.decisions) == 2:
            self.finished = passed
        else:
            if passed:
                self.lower = index
            else:
                self.upper = index
        if len(self.decisions) >= 2 and self.upper - self.lower <= 1:
            self.finished = True

    @property
    def result(self):
        """The index of the highest pass, or None for no pass at the floor."""
        if not self.finished:
            raise BenchError("the search is not over")
        if not self.decisions[0][1]:
            return None
        if self.decisions[1][1]:
            raise BenchError(f"the cell passes at the ceiling of {CEILING_HZ / 1e9:g} GHz, so its rate lies above the search")
        return self.lower


def bisect(passes, points=None):
    """The index of the highest pass of passes(index), searched as the deck searches, and the steps taken."""
    search = Bisection(points)
    while (index := search.index) is not None:
        search.record(bool(passes(index)))
    return search.result, search.decisions


# PASS RULE

def judge(high, low, duty_low, duty_high):
    """(passed, the limits that failed as the deck names them)."""
    swing = high >= HIGH and low <= LOW
    duty = duty_low >= DUTY_LEAST and duty_high <= DUTY_MOST
    failed = [name for name, ok in (("swing", swing), ("duty", duty)) if not ok]
    return not failed, "+".join(failed) or "none"


# LOG

@dataclass
class Step:
    number: int
    index: int
    frequency: float
    high: float
    low: float
    duty_low: float
    duty_high: float
    passed: bool
    failed: str
    line: int


@dataclass
class Search:
    cell: str
    log: Path
    steps: list
    index: object  # int, or None for no pass at the floor

    @property
    def rate(self):
        return 0.0 if self.index is None else frequency(self.index)

    @property
    def limit(self):
        """The limit that failed just above the rate (at the floor where nothing passed)."""
        bound = self.steps[0] if self.index is None else min((step for step in self.steps if not step.passed),
                                                            key=lambda step: step.index)
        return bound.failed

    @property
    def miss(self):
        return self.index is None


def log_lines(path):
    """The log's lines as a terminal shows them: ngspice's progress ends with a bare carriage return."""
    try:
        text = Path(path).read_bytes().decode(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path}: no ngspice log") from None
    return [(number, raw, raw.rsplit("\r", 1)[-1].strip()) for number, raw in enumerate(text.split("\n"), 1)]


def read_search(path, cell):
    """The steps that the log prints, checked against the search and the pass rule."""
    path = Path(path)
    search, steps, ended = Bisection(), [], None
    for number, raw, line in log_lines(path):
        where = f"{path}:{number}"
        if ERROR.search(raw):
            raise BenchError(f"{where}: {line[:200]}")
        if not line.startswith("toggle"):
            continue
        if ended is not None:
            raise BenchError(f"{where}: '{line[:120]}' after the end of the search")
        if match := END.fullmatch(line):
            ended = number
            if int(match[1]) != len(steps):
                raise BenchError(f"{where}: the search ends after {match[1]} steps, but {len(steps)} were printed")
            continue
        match = STEP.fullmatch(line)
        if not match:
            raise BenchError(f"{where}: garbled step '{line[:160]}'")
        step = Step(int(match[1]), int(match[2]), *map(float, match.group(3, 4, 5, 6, 7)), match[8] == "1", match[9], number)
        expected = search.index
        if expected is None:
            raise BenchError(f"{where}: step {step.number} after the search was over")
        if step.number != len(steps):
            raise BenchError(f"{where}: step {step.number} where step {len(steps)} was due")
        if step.index != expected:
            raise BenchError(f"{where}: step {step.number} tries index {step.index}, but the search is due at index {expected}")
        if abs(step.frequency / frequency(step.index) - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"{where}: index {step.index} is {frequency(step.index):.6g} Hz, but the step says {step.frequency:.6g} Hz")
        passed, failed = judge(step.high, step.low, step.duty_low, step.duty_high)
        if (passed, failed) != (step.passed, step.failed):
            raise BenchError(f"{where}: the step says pass {int(step.passed)} failed {step.failed}, "
                             f"but its figures give pass {int(passed)} failed {failed}")
        search.record(step.passed)
        steps.append(step)
    if ended is None:
        raise BenchError(f"{path}: the search of {cell} did not finish (no 'toggle end' line)")
    if not steps:
        raise BenchError(f"{path}:{ended}: the search of {cell} printed no step")
    if search.index is not None:
        raise BenchError(f"{path}:{ended}: the search of {cell} ended at step {len(steps)}, before it was decided")
    try:
        index = search.result
    except BenchError as error:
        raise BenchError(f"{path}:{steps[1].line}: {cell}: {error}") from None
    return Search(cell, path, steps, index)


# NETLISTS

def kit_io(path, wanted):
    """The text of the sg13g2_io cells wanted and every subcircuit under them, with the protection changed."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"{path}: cannot read the kit's sg13g2_io netlist ({error.strerror})") from None
    blocks, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"{path}:{number}: unexpected '{line.strip()[:80]}'")
            current = (words[1], number, [line])
        elif current is not None:
            current[2].append(line)
            if first == ".ends":
                blocks[current[0].lower()] = current
                current = None
    if current is not None:
        raise BenchError(f"{path}:{current[1]}: .subckt {current[0]} has no .ends")

    chosen, todo = [], list(wanted)
    while todo:
        name = todo.pop(0)
        key = name.lower()
        if key in chosen:
            continue
        if key not in blocks:
            raise BenchError(f"{path}: no .subckt {name}")
        chosen.append(key)
        for line in blocks[key][2][1:-1]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX" and words[-1].lower() in blocks:
                todo.append(words[-1])
    texts = []
    for key in reversed(chosen):
        name, number, lines = blocks[key]
        if key == PROTECTION.lower():
            lines = protection(path, number, lines)
        texts.append("\n".join(lines))
    return "\n\n".join(texts) + "\n"


def protection(path, first, lines):
    """The protection's lines with the antenna diode as a capacitor and the substrate tied to iovss."""
    diodes = [(offset, match) for offset, line in enumerate(lines) if (match := DIODE.match(line.strip()))]
    grounds = [offset for offset, line in enumerate(lines) if SUBSTRATE.search(line)]
    if len(diodes) != 1:
        raise BenchError(f"{path}:{first}: {PROTECTION} has {len(diodes)} dantenna lines from iovss to core, expected one")
    if len(grounds) != 1:
        raise BenchError(f"{path}:{first}: {PROTECTION} has {len(grounds)} lines on sub!, expected one")
    offset, match = diodes[0]
    try:
        length, width = (ngspice_number(word) * 1e6 for word in match.group(4, 5))
    except ValueError:
        raise BenchError(f"{path}:{first + offset}: garbled size in '{lines[offset].strip()}'") from None
    farads = AREA_FARADS * length * width + PERIMETER_FARADS * (length + width) / 0.5
    changed = list(lines)
    changed[offset] = f"C{match[1][1:]} {match[2]} {match[3]} {farads:.4g}"
    changed[grounds[0]] = SUBSTRATE.sub("iovss", lines[grounds[0]])
    return changed


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def ngspice_number(word):
    match = re.fullmatch(rf"({NUMBER})(f|p|n|u|m|)(?:m|um)?", word.lower())
    if not match:
        raise ValueError(word)
    return float(match[1]) * SCALES[match[2]]


def source_of(netlist_text, name):
    """How signoff wrote the cell into the bench's netlist."""
    if re.search(rf"(?im)^\*\s*{re.escape(name)}, extracted by", netlist_text):
        return "extracted"
    return "schematic"


def instance(cell, ports, where):
    nodes = []
    for port in ports:
        net = cell.nets.get(port.lower())
        if net is None:
            raise BenchError(f"{where}: {cell.name} has a port {port} that the bench does not drive")
        nodes.append(("in" if cell.buffered else "source") if net == INPUT else net)
    if missing := sorted(set(cell.nets) - {port.lower() for port in ports}):
        raise BenchError(f"{where}: {cell.name} has no port {', '.join(missing)}")
    return " ".join(nodes)


# DECK

def number(value):
    return f"{value:.12g}"


def deck(cell, ports, corner, header, netlist, kit):
    driver = f"Xbuffer {instance(BUFFER, ports[BUFFER.name], netlist)} {BUFFER.name}" if cell.buffered else \
        "* the source drives the cell's input itself"
    return ngspice.fill(TEMPLATE, {
        "cell": cell.name, "corner": corner, "header": Path(header).resolve(), "netlist": Path(netlist).resolve(),
        "kit": Path(kit).resolve(), "floor": number(FLOOR_HZ), "span": number(math.log(CEILING_HZ / FLOOR_HZ)),
        "points": POINTS, "level": "vdd" if cell.buffered else "vddh", "edge": number(EDGE), "driver": driver,
        "nodes": instance(cell, ports[cell.name], netlist), "load": number(LOAD), "settle": SETTLE, "judged": JUDGED,
        "grid": GRID, "high": HIGH, "low": LOW, "duty_least": DUTY_LEAST, "duty_most": DUTY_MOST, "rail": cell.rail})


# BENCH

@dataclass
class Outcome:
    corner: str
    searches: dict = field(default_factory=dict)  # cell: Search
    sources: dict = field(default_factory=dict)   # cell: how it was netlisted
    seconds: float = 0.0

    @property
    def runs(self):
        return sum(len(search.steps) for search in self.searches.values())


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return value


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(header, netlist, folder, corner, cells=CELLS, kit_netlist=None):
    folder, netlist = Path(folder), Path(netlist)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such {what}")
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")
    text = netlist.read_text(errors="replace")
    ports = dict(subcircuits(netlist))
    outcome = Outcome(corner)

    from_io = [cell.name for cell in cells if cell.name in IO_CELLS and cell.name not in ports]
    kit = folder / "toggle_sg13g2_io.spice"
    if from_io:
        if kit_netlist is None:
            kit_netlist = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_IO
        write_text(kit, kit_io(kit_netlist, from_io))
        ports |= subcircuits(kit)
    else:
        write_text(kit, "* every cell of the bench is in the netlist that signoff gave\n")
    for cell in cells:
        if cell.name not in ports:
            raise BenchError(f"{netlist}: no .subckt {cell.name}")
        outcome.sources[cell.name] = "schematic of sg13g2_io.spi" if cell.name in from_io else source_of(text, cell.name)
    if any(cell.buffered for cell in cells) and BUFFER.name not in ports:
        raise BenchError(f"{netlist}: no .subckt {BUFFER.name}, which drives the VDD-level inputs")

    start = children_seconds()
    for cell in cells:
        log = ngspice.run(folder / f"toggle_{cell.name}.sp", deck(cell, ports, corner, header, netlist, kit))
        outcome.searches[cell.name] = read_search(log, cell.name)
    outcome.seconds = children_seconds() - start
    return outcome


def ratios(outcome, cells=CELLS):
    """{cell: rate over its kit cell's}; a kit rate that is zero or missing fails."""
    found = {}
    for cell in cells:
        if not cell.kit or cell.name not in outcome.searches:
            continue
        kit = outcome.searches.get(cell.kit)
        if kit is None:
            raise BenchError(f"no rate of {cell.kit}, the reference of {cell.name}")
        if kit.rate <= 0:
            raise BenchError(f"{kit.log}: {cell.kit}, the reference of {cell.name}, has no pass at "
                             f"{FLOOR_HZ / 1e6:g} MHz, so no ratio can be formed")
        found[cell.name] = outcome.searches[cell.name].rate / kit.rate
    return found


def report(outcome, cells=CELLS):
    """The lines that the bench prints: figures, then text lines that signoff does not read as figures."""
    found = ratios(outcome, cells)
    lines = [f"{cell.name}_mhz = {outcome.searches[cell.name].rate / 1e6:.6g}" for cell in cells]
    lines += [f"{name}_over_kit = {ratio:.6g}" for name, ratio in found.items()]
    for cell in cells:
        search = outcome.searches[cell.name]
        lines.append(f"toggle: {cell.name} at {outcome.corner}: {search.rate / 1e6:.4g} MHz, bound by {search.limit}, "
                     f"{len(search.steps)} runs, {outcome.sources[cell.name]} netlist")
    for cell in cells:
        if outcome.searches[cell.name].miss:
            lines.append(f"toggle: miss: {cell.name} at {outcome.corner} has no pass at {FLOOR_HZ / 1e6:g} MHz "
                         f"(bound by {outcome.searches[cell.name].limit})")
    if any(source.startswith("schematic of sg13g2_io") for source in outcome.sources.values()):
        lines.append("toggle: note: signoff extract cannot extract sg13g2_LevelUp and sg13g2_LevelDown, so their "
                     "schematics from sg13g2_io.spi are used, with no wiring parasitics")
        lines.append("toggle: note: in sg13g2_SecondaryProtection the dantenna diode is a capacitor of its zero-bias "
                     "junction capacitance and sub! is tied to iovss, because the diode stalls ngspice")
    lines.append(f"toggle: {outcome.runs} runs in {len(outcome.searches)} searches, "
                 f"{outcome.seconds / 60:.3g} core-minutes of ngspice")
    return lines


def table(outcome, cells=CELLS):
    """The bench's results as CSV, one row for each cell, for the report."""
    found = ratios(outcome, cells)
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(["corner", "cell", "kit", "mhz", "kit_mhz", "ratio", "limit", "netlist", "runs", "core_minutes"])
    for cell in cells:
        search = outcome.searches[cell.name]
        kit = outcome.searches[cell.kit].rate / 1e6 if cell.kit else ""
        writer.writerow([outcome.corner, cell.name, cell.kit, f"{search.rate / 1e6:.6g}", kit if kit == "" else f"{kit:.6g}",
                         f"{found[cell.name]:.6g}" if cell.name in found else "", search.limit, outcome.sources[cell.name],
                         len(search.steps), f"{outcome.seconds / 60:.4g}"])
    return buffer.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.benches.toggle",
                                     description="Highest toggle rate of each central cell and of the kit cell that does "
                                                 "the same job, as a signoff command bench")
    parser.parse_args(argv)
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        outcome = measure(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), folder, setting("SIGNOFF_CORNER"))
        lines = report(outcome)
        write_text(folder / "toggle.csv", table(outcome))
    except SimulationError as error:
        print(f"toggle: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
