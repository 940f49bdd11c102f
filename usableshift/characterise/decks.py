import os
import re
import time
from pathlib import Path

from usableshift import ngspice

from .measure import CharacteriseError

TEMPLATES = Path(__file__).parent

# signoff's own arc runs use the same method and tolerances (its abstol aside), so both sides round alike.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# Leakage is read at gmin 1e-15, the lower of the two values at which signoff reads it.
DC_OPTIONS = "gmin=1e-15 itl1=1000"


def fill(name, values):
    """A template of this folder with every field given; a field left over or unknown is an error."""
    return ngspice.fill(TEMPLATES / name, values)


def models(corner):
    """The kit's model lines as signoff writes them."""
    folder = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()] + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner):
    temp = int(corner.temp) if corner.temp == int(corner.temp) else corner.temp
    lines = models(corner) + [".option seed=1", f".temp {temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    return "\n".join(lines)


def ports(path, cell):
    """The port names of the netlist's .subckt of the cell."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such netlist") from None
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{path}: no .subckt {cell}")


def node(name):
    return name.lower()


def run(folder, stem, text):
    """ngspice on a deck in its own folder; the log's path and the seconds taken, after any sign of failure has raised."""
    started = time.monotonic()
    log = ngspice.run(Path(folder) / f"{stem}.sp", text)
    return log, time.monotonic() - started


check_log = ngspice.check_log
waves = ngspice.waves


def printed(log, states, names):
    """{state: {name: value}} from the 'state N' echo lines and the print lines that follow each."""
    text = check_log(log)
    found, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        if match := re.fullmatch(r"state (\d+)", line.strip()):
            current = int(match[1])
            found[current] = {}
        elif current is not None and (match := re.fullmatch(r"(\S+)\s*=\s*(\S+)", line.strip())) and match[1] in names:
            if not re.fullmatch(ngspice.NUMBER, match[2]):
                raise CharacteriseError(f"{log}:{number}: garbled value {line.strip()[:80]!r}")
            found[current][match[1]] = float(match[2])
    for state in range(states):
        if state not in found:
            raise CharacteriseError(f"{log}: no results for state {state}")
        if missing := [name for name in names if name not in found[state]]:
            raise CharacteriseError(f"{log}: state {state} has no {', '.join(missing)}")
    return found
