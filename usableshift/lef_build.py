import argparse
import re
import sys
from pathlib import Path

from usableshift.lef import GROUND, INOUT, INPUT, OUTPUT, POWER, LefError, write_lef

NETLISTS = Path(__file__).resolve().parents[1] / "cells"
SUPPLIES = {"VDD": POWER, "VDDH": POWER, "VSS": GROUND}
DIRECTIONS = {"input": INPUT, "output": OUTPUT, "inout": INOUT}

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DECLARATION = re.compile(
    r"(input|output|inout)\s+(?:(?:wire|reg|logic|tri|supply0|supply1)\s+)?"
    r"([A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*)"
)
MODULE = re.compile(r"module\s+([A-Za-z_]\w*)\s*(?:\((.*)\))?", re.DOTALL)
BLOCK_WORDS = {"endmodule", "endspecify", "specify", "end", "begin", "endcase", "endfunction", "endtask"}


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


# VERILOG MODEL

def _verilog_statements(path):
    text = path.read_text()

    # Blank out comments and directives but keep the newlines, so line numbers stay right
    text = re.sub(r"/\*.*?\*/", lambda match: re.sub(r"[^\n]", " ", match.group(0)), text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"^[ \t]*`[^\n]*", "", text, flags=re.MULTILINE)

    statements = []
    line = 1
    for piece in text.split(";"):
        start = line + piece[: len(piece) - len(piece.lstrip())].count("\n")
        line += piece.count("\n")
        words = piece.split()
        while words and words[0] in BLOCK_WORDS:
            if words[0] == "endmodule":
                statements.append((start, "endmodule"))
            words.pop(0)
        if words:
            statements.append((start, " ".join(words)))
    return statements


def read_directions(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: Verilog model not found")

    directions = {}
    module = None
    seen = False
    for number, statement in _verilog_statements(path):
        if statement == "endmodule":
            module = None
            continue
        if statement.startswith("module"):
            match = MODULE.fullmatch(statement)
            if not match:
                raise LefError(f"{path}:{number}: cannot read module header")
            module = match.group(1)
            if module != cell:
                continue
            if seen:
                raise LefError(f"{path}:{number}: second module {cell}")
            seen = True

            # Directions given in the header itself carry over to the names after them
            direction = None
            for item in (match.group(2) or "").split(","):
                words = item.split()
                if not words:
                    continue
                if words[0] in DIRECTIONS:
                    declared = DECLARATION.fullmatch(" ".join(words))
                    if not declared:
                        raise LefError(f"{path}:{number}: cannot read port '{item.strip()}' in module header")
                    direction = DIRECTIONS[declared.group(1)]
                    words = declared.group(2).split()
                if len(words) != 1 or not NAME.fullmatch(words[0]):
                    raise LefError(f"{path}:{number}: cannot read port '{item.strip()}' in module header")
                if direction:
                    _declare(directions, words[0], direction, path, number)
            continue

        if module != cell or statement.split()[0] not in DIRECTIONS:
            continue
        if "[" in statement:
            raise LefError(f"{path}:{number}: bus port in '{statement}' is not supported")
        declared = DECLARATION.fullmatch(statement)
        if not declared:
            raise LefError(f"{path}:{number}: cannot read declaration '{statement}'")
        for name in re.split(r"\s*,\s*", declared.group(2)):
            _declare(directions, name, DIRECTIONS[declared.group(1)], path, number)

    if not seen:
        raise LefError(f"{path}: no module {cell}")
    return directions


def _declare(directions, name, direction, path, number):
    if name in directions:
        raise LefError(f"{path}:{number}: port {name} is declared twice")
    directions[name] = (direction, number)


# PORT LIST

def cell_ports(netlists, cell):
    spice = Path(netlists) / f"{cell}.spice"
    verilog = Path(netlists) / f"{cell}.v"
    names = read_subckt_ports(spice, cell)
    directions = read_directions(verilog, cell)

    ports = []
    for name in names:
        if name in SUPPLIES:
            ports.append((name, SUPPLIES[name]))
        elif name in directions:
            ports.append((name, directions[name][0]))
        else:
            raise LefError(f"{verilog}: port {name} of {spice} has no input, output or inout declaration")
    for name, (_, number) in sorted(directions.items()):
        if name not in names and name not in SUPPLIES:
            raise LefError(f"{verilog}:{number}: port {name} is not on the .subckt line of {spice}")
    return ports


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.lef_build")
    parser.add_argument("--gds", type=Path, required=True, help="folder with CELL.gds")
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.lef")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder with CELL.spice and CELL.v")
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

        ports = {cell: cell_ports(arguments.netlists, cell) for cell in cells}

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
