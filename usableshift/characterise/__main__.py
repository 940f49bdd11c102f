import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import cells, corners, run, simulate
from usableshift.ngspice import SimulationError

from .measure import CharacteriseError


def configured_cells(config):
    """The cells of the configuration's [library]."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{config}: {error}") from None
    names = table.get("library", {}).get("cells")
    if not isinstance(names, list) or not names:
        raise CharacteriseError(f"{config}: library.cells is missing or empty")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.characterise",
                                     description="Liberty tables of usableshift cells from ngspice runs on their extracted netlists.")
    parser.add_argument("--config", required=True, help="signoff configuration, whose [[corner]] entries are used")
    parser.add_argument("--netlists", required=True, help="folder of extracted CELL.spice")
    parser.add_argument("--lef", required=True, help="folder of CELL.lef, for the area")
    parser.add_argument("--out", required=True, help="folder for CELL/CORNER.json and the run folders")
    parser.add_argument("--cells", nargs="+", help="default: the configuration's library.cells")
    parser.add_argument("--corners", nargs="+", help="default: every corner with a lib in the configuration")
    parser.add_argument("--description", default=cells.DEFAULT_PATH, help="cell description (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        if not os.environ.get("PDK_ROOT"):
            raise CharacteriseError("PDK_ROOT is not set")
        library = cells.load(arguments.description)
        every = corners.read(arguments.config)
        names = arguments.cells or configured_cells(arguments.config)
        chosen = [library.cell(name) for name in names]
        by_name = {corner.name: corner for corner in every}
        if unknown := [name for name in arguments.corners or [] if name not in by_name]:
            raise CharacteriseError(f"{arguments.config}: no corner {', '.join(unknown)} (it has {', '.join(by_name)})")
        # The contention corners have no Liberty, so only corners that name a lib are characterised
        wanted = [by_name[name] for name in arguments.corners] if arguments.corners else [corner for corner in every if corner.liberty]
        if not wanted:
            raise CharacteriseError(f"{arguments.config}: no corner has a lib")
        for corner in wanted:
            corners.liberty_name(corner)
            for cell in chosen:
                for name in {*cell.supplies, *(pin.level for pin in cell.pins.values())}:
                    simulate.volts(library, corner, name)
        for cell in chosen:
            for path in (Path(arguments.netlists) / f"{cell.name}.spice", Path(arguments.lef) / f"{cell.name}.lef"):
                if not path.is_file():
                    raise CharacteriseError(f"{path}: no such file")
        if arguments.workers < 1:
            raise CharacteriseError(f"--workers {arguments.workers}: give at least 1")
        failures = run.characterise(library, chosen, wanted, arguments.netlists, arguments.lef, arguments.out, arguments.workers)
    except SimulationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if failures:
        print(f"characterise: {len(failures)} failed", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
