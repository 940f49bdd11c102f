import argparse
import os
import re
import sys
from pathlib import Path

from usableshift import ngspice
from usableshift.ngspice import SimulationError

# Measures of benches/isolation.sp by cell, and the figure that takes the worst of them
CASES = {
    "us_isolo_x1": ("isolo_y_v", ("isolo_a0_y_v", "isolo_a1_y_v")),
    "us_lsupen_x1": ("lsupen_y_v", ("lsupen_a0_y_v", "lsupen_a1_y_v", "lsupen_a0_vdd_off_y_v", "lsupen_a1_vdd_off_y_v")),
}

# ngspice's own error lines, and a measure that found nothing
ERROR = re.compile(ngspice.ERROR.pattern + r"|(?i:^\s*error\b)")


class BenchError(SimulationError):
    pass


def read_values(path, names):
    """{name: value} of the measures named, from an ngspice log."""
    return {name: value for name, (_, value) in ngspice.printed(path, names, ERROR).items()}


def farthest_from_zero(values):
    """(name, value) of the signed value with the greatest magnitude; the first one on a tie."""
    if not values:
        raise BenchError("no cases to judge")
    return max(values.items(), key=lambda item: abs(item[1]))


def figures(log, cells):
    """[(figure, value, case)] for each cell, from the run's log."""
    if unknown := [cell for cell in cells if cell not in CASES]:
        raise BenchError(f"no isolation cases for {', '.join(unknown)} (known: {', '.join(CASES)})")
    names = [name for cell in cells for name in CASES[cell][1]]
    values = read_values(log, names)
    found = []
    for cell in cells:
        figure, cases = CASES[cell]
        case, value = farthest_from_zero({name: values[name] for name in cases})
        found.append((figure, value, case))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.benches.isolation",
                                     description="Worst Y of each clamping cell with EN low, from the isolation bench's log")
    parser.add_argument("--log", type=Path, help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--cells", nargs="+", default=list(CASES), metavar="CELL", help="cells that the deck holds")
    arguments = parser.parse_args(argv)
    try:
        log = arguments.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise BenchError("SIGNOFF_DIR is not set and no --log was given")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        found = figures(log, arguments.cells)
    except SimulationError as error:
        print(f"isolation: {error}", file=sys.stderr)
        return 1
    for figure, value, case in found:
        print(f"{figure} = {value:.6g}")
        print(f"  worst case {case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
