import argparse
import dataclasses
import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from usableshift.characterise import cells as descriptions
from usableshift.characterise import corners, simulate
from usableshift.files import write_text
from usableshift.ngspice import SimulationError, fill, run, waves
from usableshift.verilog_models import X, supply_on, supply_rule


class BenchError(SimulationError):
    pass


TEMPLATES = Path(__file__).resolve().parents[2] / "benches" / "ramps"
MINUTES = 10

# SCHEDULE
# Each order is its plateaus, given as the supplies that are up on each.
RAMPED = ("VDD", "VDDH")
ORDERS = {
    "vdd_first": ((), ("VDD",), ("VDD", "VDDH"), ("VDD",), ()),
    "vddh_first": ((), ("VDDH",), ("VDD", "VDDH"), ("VDDH",), ()),
}
PLATEAUS = 5
RAMP = 10e-9
PLATEAU = 40e-9
SAMPLE_LEAD = 1e-9  # a sample is taken this long before its plateau ends
STEP = 0.1e-9
MOST_STEP = 0.5e-9
LOAD = "10f"

# READING Y
# Y below LOW or above HIGH of its own rail reads as 0 or 1, and between them as neither.
LOW = 0.1
HIGH = 0.9
OFF = 0.01  # a supply at or below this share of its corner value is at 0 V


def plateau_start(index):
    return index * (PLATEAU + RAMP)


def sample_time(index):
    return plateau_start(index) + PLATEAU - SAMPLE_LEAD


def stop_time():
    return plateau_start(PLATEAUS - 1) + PLATEAU


def seconds(value):
    return f"{value * 1e9:.6g}n"


@dataclasses.dataclass(frozen=True, eq=False)
class Instance:
    cell: descriptions.Cell
    order: str
    values: tuple  # (input, 0 or 1)

    @property
    def tag(self):
        return "_".join([self.cell.name, self.order, *(f"{pin.lower()}{value}" for pin, value in self.values)])

    @property
    def label(self):
        return " ".join([self.cell.name, self.order, *(f"{pin}={value}" for pin, value in self.values)])

    def node(self, output):
        return f"{output.lower()}_{self.tag}"


@dataclasses.dataclass
class Sample:
    instance: Instance
    output: str
    plateau: int
    rule: object = None      # 0, 1 or X
    volts: float = math.nan
    netlist: str = ""        # 0, 1, x, or "" between the thresholds
    model: str = ""          # 0, 1, x or z

    @property
    def time(self):
        return sample_time(self.plateau)

    @property
    def up(self):
        return ORDERS[self.instance.order][self.plateau]

    @property
    def mismatch(self):
        return self.netlist == "" or self.netlist != self.model

    def describe(self):
        supplies = ", ".join(f"{name} {'up' if name in self.up else 'off'}" for name in RAMPED)
        reading = f"{self.netlist or 'between'}" + (f" ({self.volts:.4g} V)" if not math.isnan(self.volts) else "")
        return (f"{self.instance.label} {self.output} at {self.time * 1e9:g} ns ({supplies}): "
                f"netlist {reading}, model {self.model}, rule {self.rule}")


def supply_node(order, supply):
    return f"{order}_{supply}".lower()


# CELLS

def subcircuits(path):
    """{name: ports} of the top-level .subckt lines of a netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: cannot read the netlist ({error.strerror})") from None
    found, depth = {}, 0
    for number, line in enumerate(text.replace("\n+", " ").split("\n"), 1):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{path}:{number}: .subckt without a name")
            if depth == 0:
                found[words[1]] = words[2:]
            depth += 1
        elif first == ".ends":
            depth -= 1
    if not found:
        raise BenchError(f"{path}: no .subckt")
    return found


def plan(library, netlist):
    """The instances of every cell in the netlist, for every input combination and order, and each cell's ports."""
    ports = subcircuits(netlist)
    instances = []
    for name, found in ports.items():
        if name not in library.cells:
            raise BenchError(f"{netlist}: .subckt {name} is not described in {library.path}")
        cell = library.cells[name]
        if not cell.outputs:
            raise BenchError(f"{netlist}: {name} has no output, so the ramps bench has nothing to sample")
        if sorted(found) != sorted([*cell.pins, *cell.supplies]):
            raise BenchError(f"{netlist}: .subckt {name} has ports {' '.join(found)}, "
                             f"{library.path} gives {' '.join([*cell.pins, *cell.supplies])}")
        for supply, kind in cell.supplies.items():
            if kind == "primary_power" and supply not in RAMPED:
                raise BenchError(f"{library.path}: {name} has the supply {supply}, which the bench does not ramp")
        for pin in cell.inputs:
            if cell.pins[pin].level not in RAMPED:
                raise BenchError(f"{library.path}: {name} pin {pin} is at level {cell.pins[pin].level}, which the bench does not ramp")
        for order, values in itertools.product(ORDERS, itertools.product((0, 1), repeat=len(cell.inputs))):
            instances.append(Instance(cell, order, tuple(zip(cell.inputs, values))))
    return instances, ports


def rules(cell):
    """{output: SupplyRule} from the cell description."""
    related = {name: (pin.power, pin.ground) for name, pin in cell.pins.items()}
    enable = cell.isolation["enable"] if cell.isolation else None
    found = {}
    for output in cell.outputs:
        function = cell.pins[output].function
        try:
            found[output] = supply_rule(output, related, descriptions.names(function),
                                        lambda levels, function=function: descriptions.evaluate(function, levels),
                                        cell.inputs, enable)
        except ValueError as error:
            raise BenchError(f"{cell.name} pin {output}: {error}") from None
    return found


def samples_of(instances):
    return [Sample(instance, output, plateau) for instance in instances for output in instance.cell.outputs
            for plateau in range(PLATEAUS)]


# NGSPICE

def pwl(levels, high):
    points = []
    for index, up in enumerate(levels):
        volts = high if up else 0.0
        points += [(plateau_start(index), volts), (plateau_start(index) + PLATEAU, volts)]
    return " ".join(f"{seconds(at)} {volts:.6g}" for at, volts in points)


def supply_probes():
    return [f"v({supply_node(order, supply)})" for order in ORDERS for supply in RAMPED]


def deck(instances, ports, nominal, corner, header, netlist):
    """The deck's text and the vectors that it writes, in order."""
    supplies = []
    for order, levels in ORDERS.items():
        for supply in RAMPED:
            node = supply_node(order, supply)
            supplies.append(f"v_{node} {node} 0 pwl({pwl([supply in up for up in levels], nominal[supply])})")
    lines, outputs = [], []
    for instance in instances:
        cell, values = instance.cell, dict(instance.values)
        nodes = []
        for port in ports[cell.name]:
            if port in values:
                nodes.append(supply_node(instance.order, cell.pins[port].level) if values[port] else "0")
            elif port in cell.pins:
                nodes.append(instance.node(port))
            elif cell.supplies[port] == "primary_power":
                nodes.append(supply_node(instance.order, port))
            else:
                nodes.append("0")
        lines.append(f"x_{instance.tag} {' '.join(nodes)} {cell.name}")
        for output in cell.outputs:
            lines.append(f"c_{instance.node(output)} {instance.node(output)} 0 {LOAD}")
            outputs.append(f"v({instance.node(output)})")
    probes = supply_probes() + outputs
    text = fill(TEMPLATES / "ramps.sp.in", {
        "corner": corner, "header": Path(header).resolve(), "netlist": Path(netlist).resolve(),
        "supplies": "\n".join(supplies), "instances": "\n".join(lines), "step": seconds(STEP),
        "stop": seconds(stop_time()), "most": seconds(MOST_STEP), "waves": "ramps.dat", "probes": " ".join(probes)})
    return text, probes


def reading(volts, rail):
    """Y as 0 or 1 by the thresholds, or "" between them."""
    if volts < LOW * rail:
        return "0"
    if volts > HIGH * rail:
        return "1"
    return ""


def read_netlist(samples, data, nominal, path):
    """Decide each sample by the rule from the simulated supplies, and read Y where the rule gives a value."""
    at = {}
    for order, supply in itertools.product(ORDERS, RAMPED):
        probe = f"v({supply_node(order, supply)})"
        for plateau in range(PLATEAUS):
            volts = float(np.interp(sample_time(plateau), data["time"], data[probe]))
            on = supply_on(volts, nominal[supply])
            if on != (supply in ORDERS[order][plateau]) or not on and abs(volts) > OFF * nominal[supply]:
                raise BenchError(f"{path}: {probe} is {volts:.4g} V at {sample_time(plateau) * 1e9:g} ns, "
                                 f"off its plateau of {'up' if supply in ORDERS[order][plateau] else '0 V'}")
            at[order, plateau, supply] = on
    found = {}
    for sample in samples:
        instance, cell = sample.instance, sample.instance.cell
        if cell.name not in found:
            found[cell.name] = rules(cell)
        on = {supply: True for supply, kind in cell.supplies.items() if kind == "primary_ground"}
        on |= {supply: at[instance.order, sample.plateau, supply] for supply in RAMPED}
        seen = {pin: value if on[cell.pins[pin].level] else 0 for pin, value in instance.values}
        function = cell.pins[sample.output].function
        sample.rule = found[cell.name][sample.output].value(on, seen, lambda levels: descriptions.evaluate(function, levels))
        sample.volts = float(np.interp(sample.time, data["time"], data[f"v({instance.node(sample.output)})"]))
        sample.netlist = X if sample.rule == X else reading(sample.volts, nominal[cell.pins[sample.output].level])


def simulate_netlist(folder, samples, ports, nominal, corner, header, netlist):
    instances = list(dict.fromkeys(sample.instance for sample in samples))
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BenchError(f"{path}: no such {what}")
    text, probes = deck(instances, ports, nominal, corner, header, netlist)
    run(Path(folder) / "ramps.sp", text)
    data = waves(Path(folder) / "ramps.dat", probes, stop_time())
    read_netlist(samples, data, nominal, Path(folder) / "ramps.dat")


# ICARUS

def testbench(instances):
    regs = [f"    reg {supply_node(order, supply)} = 1'b0;" for order in ORDERS for supply in RAMPED]
    lines = []
    for instance in instances:
        cell, values = instance.cell, dict(instance.values)
        connections = []
        for pin in [*cell.pins, *cell.supplies]:
            if pin in values:
                net = supply_node(instance.order, cell.pins[pin].level) if values[pin] else "1'b0"
            elif pin in cell.pins:
                net = instance.node(pin)
                lines.append(f"    wire {net};")
            elif cell.supplies[pin] == "primary_power":
                net = supply_node(instance.order, pin)
            else:
                net = "1'b0"
            connections.append(f".{pin}({net})")
        lines.append(f"    {cell.name} x_{instance.tag} ({', '.join(connections)});")
    schedule = []
    for plateau in range(PLATEAUS):
        schedule.append(f"        // PLATEAU {plateau}")
        schedule.append("        " + " ".join(f"{supply_node(order, supply)} = 1'b{int(supply in up[plateau])};"
                                              for order, up in ORDERS.items() for supply in RAMPED))
        schedule.append(f"        #{(PLATEAU - SAMPLE_LEAD) * 1e9:g};")
        for instance in instances:
            for output in instance.cell.outputs:
                schedule.append(f'        $display("sample {instance.node(output)} {plateau} %b", {instance.node(output)});')
        if plateau < PLATEAUS - 1:
            schedule.append(f"        #{(SAMPLE_LEAD + RAMP) * 1e9:g};")
    return fill(TEMPLATES / "ramps_tb.v.in", {"supplies": "\n".join(regs), "instances": "\n".join(lines),
                                              "schedule": "\n".join(schedule)})


def read_models(samples, path):
    """Each sample's model value from the testbench's log."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").split("\n")
    except FileNotFoundError:
        raise BenchError(f"{path}: no testbench log") from None
    wanted = {(sample.instance.node(sample.output), sample.plateau): sample for sample in samples}
    found, finished = {}, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words == ["done"] and not finished:
            finished = True
            continue
        if finished or len(words) != 4 or words[0] != "sample" or not words[2].isdigit():
            raise BenchError(f"{path}:{number}: garbled line {line.strip()[:80]!r}")
        key = (words[1], int(words[2]))
        if key not in wanted:
            raise BenchError(f"{path}:{number}: no sample {words[1]} on plateau {words[2]} was asked for")
        if key in found:
            raise BenchError(f"{path}:{number}: {words[1]} on plateau {words[2]} is sampled twice")
        if words[3] not in ("0", "1", "x", "z"):
            raise BenchError(f"{path}:{number}: {words[3]!r} is not 0, 1, x or z")
        found[key] = words[3]
    if not finished:
        raise BenchError(f"{path}: the testbench did not finish (no 'done' line)")
    if missing := [key for key in wanted if key not in found]:
        raise BenchError(f"{path}: no sample of {missing[0][0]} on plateau {missing[0][1]}")
    for key, sample in wanted.items():
        sample.model = found[key]


def tool(command, log, folder, what):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{log}: {what} ran over {MINUTES} minutes") from None
    except FileNotFoundError as error:
        raise BenchError(f"cannot start {error.filename}") from None
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0:
        first = next((line for line in text.split("\n") if line.strip()), "no message")
        raise BenchError(f"{log}: {what} exited with code {done.returncode}: {first.strip()[:200]}")
    return text


def simulate_models(folder, samples, verilog):
    folder = Path(folder)
    instances = list(dict.fromkeys(sample.instance for sample in samples))
    models = []
    for name in dict.fromkeys(instance.cell.name for instance in instances):
        model = Path(verilog) / f"{name}.v"
        if not model.is_file():
            raise BenchError(f"{model}: no model of {name}")
        models.append(str(model.resolve()))
    write_text(folder / "ramps_tb.v", testbench(instances))
    log = folder / "iverilog.log"
    if text := tool(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", "ramps.vvp", "ramps_tb.v", *models], log, folder, "iverilog"):
        raise BenchError(f"{log}:1: iverilog says {text.strip().splitlines()[0][:200]}")
    tool(["vvp", "-n", "ramps.vvp"], folder / "vvp.log", folder, "vvp")
    read_models(samples, folder / "vvp.log")


# REPORT

def report(samples):
    """The log's lines: every mismatch, a count for each cell and order, and the figure."""
    lines = [f"mismatch {sample.describe()}" for sample in samples if sample.mismatch]
    groups = {}
    for sample in samples:
        groups.setdefault((sample.instance.cell.name, sample.instance.order), []).append(sample)
    for (cell, order), group in groups.items():
        lines.append(f"{cell} {order}: {sum(sample.mismatch for sample in group)} of {len(group)} samples mismatch")
    lines.append(f"mismatches = {sum(sample.mismatch for sample in samples)}")
    return lines


def table(samples):
    lines = ["cell order inputs output time_ns supplies_up rule netlist_v netlist model"]
    for sample in samples:
        inputs = ",".join(f"{pin}={value}" for pin, value in sample.instance.values) or "-"
        lines.append(" ".join([sample.instance.cell.name, sample.instance.order, inputs, sample.output, f"{sample.time * 1e9:g}",
                               ",".join(sample.up) or "-", str(sample.rule), f"{sample.volts:.6g}",
                               sample.netlist or "between", sample.model]))
    return "\n".join(lines) + "\n"


# ENVIRONMENT

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff run and signoff sim set it")
    return value


def number(name):
    value = setting(name)
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} is {value!r}, not a number") from None


def corner_of(library):
    """The corner that signoff names in the environment, with each parameter that the description's voltages use."""
    names = sorted({value for value in library.voltages.values() if isinstance(value, str) and value != "vdd"})
    params = tuple((name, number(f"SIGNOFF_{name.upper()}")) for name in names)
    return corners.Corner(setting("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_PROCESS", ""), number("SIGNOFF_VDD"),
                          number("SIGNOFF_TEMP"), params)


def bench(verilog, description=descriptions.DEFAULT_PATH):
    library = descriptions.load(description)
    corner = corner_of(library)
    header, netlist, folder = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), Path(setting("SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"{folder}: SIGNOFF_DIR is no folder")
    nominal = {supply: simulate.volts(library, corner, supply) for supply in RAMPED}
    instances, ports = plan(library, netlist)
    samples = samples_of(instances)
    simulate_netlist(folder, samples, ports, nominal, corner.name, header, netlist)
    simulate_models(folder, samples, verilog)
    write_text(folder / "samples.txt", table(samples))
    return samples


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.benches.ramps")
    parser.add_argument("--verilog", type=Path, required=True, help="folder of the power-aware models (CELL.v)")
    parser.add_argument("--description", type=Path, default=descriptions.DEFAULT_PATH, help="cell description (cells.toml)")
    arguments = parser.parse_args(argv)
    try:
        samples = bench(arguments.verilog, arguments.description)
    except SimulationError as error:
        print(f"ramps: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
