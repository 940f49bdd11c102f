import argparse
import re
import sys
from pathlib import Path

from usableshift.characterise.cells import DEFAULT_PATH as CELLS_FILE
from usableshift.characterise.cells import load
from usableshift.characterise.measure import CharacteriseError
from usableshift.lef import GROUND, INPUT, OUTPUT, POWER, LefError, write_lef

NETLISTS = Path(__file__).resolve().parents[1] / "cells"
SUPPLY_KINDS = {"primary_power": POWER, "primary_ground": GROUND}
DIRECTIONS = {"input": INPUT, "output": OUTPUT}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# SPICE NETLIST

def _spice_lines(path):
    lines = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        text = re.split(r"\s[$;]", text, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise LefError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))
    return lines


def read_subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: netlist not found")
    lines = _spice_lines(path)

    found = None
    for index, (number, text) in enumerate(lines):
        tokens = text.split()
        if tokens[0].lower() != ".subckt":
            continue
        if len(tokens) < 2 or not NAME.fullmatch(tokens[1]):
            raise LefError(f"{path}:{number}: .subckt line without a valid name")
        if tokens[1].lower() != cell.lower():
            continue
        if found is not None:
            raise LefError(f"{path}:{number}: second .subckt {cell} (first at line {found[0]})")
        found = (number, index, tokens[2:])
    if found is None:
        raise LefError(f"{path}: no .subckt {cell} line")
    number, index, tokens = found

    ports = []
    for token in tokens:
        if "=" in token or token.lower() == "params:":
            break
        if not NAME.fullmatch(token):
            raise LefError(f"{path}:{number}: port '{token}' of .subckt {cell} is not a plain name")
        if token in ports:
            raise LefError(f"{path}:{number}: port '{token}' of .subckt {cell} is listed twice")
        ports.append(token)
    if not ports:
        raise LefError(f"{path}:{number}: .subckt {cell} has no ports")

    following = [text.split()[0].lower() for _, text in lines[index + 1:]]
    if ".ends" not in following:
        raise LefError(f"{path}:{number}: .subckt {cell} has no .ends")
    return ports


# PORT LIST

def read_cells(path):
    try:
        return load(path)
    except CharacteriseError as error:
        raise LefError(str(error)) from None


def cell_ports(netlists, library, cell):
    spice = Path(netlists) / f"{cell}.spice"
    names = read_subckt_ports(spice, cell)
    try:
        entry = library.cell(cell)
    except CharacteriseError as error:
        raise LefError(str(error)) from None

    key = f"cell.{cell}"
    if both := sorted(set(entry.supplies) & set(entry.pins)):
        raise LefError(f"{library.path}: {key}: {both[0]} is in both {key}.supplies and {key}.pins")
    for name in entry.supplies:
        if name not in names:
            raise LefError(f"{library.path}: {key}.supplies.{name}: not on the .subckt line of {spice}")
    for name in entry.pins:
        if name not in names:
            raise LefError(f"{library.path}: {key}.pins.{name}: not on the .subckt line of {spice}")

    ports = []
    for name in names:
        if name in entry.supplies:
            ports.append((name, SUPPLY_KINDS[entry.supplies[name]]))
        elif name in entry.pins:
            ports.append((name, DIRECTIONS[entry.pins[name].direction]))
        else:
            raise LefError(f"{library.path}: {key}: port {name} of {spice} is in neither {key}.supplies nor {key}.pins")
    return ports


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.lef_build")
    parser.add_argument("--gds", type=Path, required=True, help="folder with CELL.gds")
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.lef")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder with CELL.spice")
    parser.add_argument("--cells-file", type=Path, default=CELLS_FILE, help="pin directions and supplies of each cell")
    parser.add_argument("--cells", dest="cell_option", nargs="+", default=[], metavar="CELL")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    arguments = parser.parse_args(argv)

    try:
        cells = arguments.cells + arguments.cell_option
        if not cells:
            if not arguments.netlists.is_dir():
                raise LefError(f"{arguments.netlists}: netlist folder not found")
            netlists = sorted(arguments.netlists.glob("*.spice"))
            if not netlists:
                raise LefError(f"{arguments.netlists}: no CELL.spice netlists")
            cells = [netlist.stem for netlist in netlists]
            missing = [cell for cell in cells if not (arguments.gds / f"{cell}.gds").is_file()]
            if missing:
                raise LefError(f"{arguments.gds}: no GDS for {', '.join(missing)}")

        library = read_cells(arguments.cells_file)
        ports = {cell: cell_ports(arguments.netlists, library, cell) for cell in cells}

        arguments.out.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            out_path = arguments.out / f"{cell}.lef"
            write_lef(arguments.gds / f"{cell}.gds", cell, ports[cell], out_path)
            print(f"wrote {out_path}")
    except LefError as error:
        print(f"lef_build: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
