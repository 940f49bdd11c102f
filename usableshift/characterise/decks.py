import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from .measure import CharacteriseError

TEMPLATES = Path(__file__).parent
FIELD = re.compile(r"\{\{(\w+)\}\}")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MINUTES = 30

# signoff's own arc runs use the same method and tolerances (its abstol aside), so both sides round alike.
OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
# Leakage is read at gmin 1e-15, the lower of the two values at which signoff reads it.
DC_OPTIONS = "gmin=1e-15 itl1=1000"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|unknown model")


def fill(name, values):
    """A template with every field given; a field left over or unknown is an error."""
    path = TEMPLATES / name
    text = path.read_text()
    wanted = set(FIELD.findall(text))
    if missing := wanted - set(values):
        raise CharacteriseError(f"{path}: no value for {', '.join(sorted(missing))}")
    if extra := set(values) - wanted:
        raise CharacteriseError(f"{path}: has no field {', '.join(sorted(extra))}")
    return FIELD.sub(lambda match: str(values[match[1]]), text)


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


def environment(folder):
    """The kit's start-up file in the run folder, and one thread."""
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copyfile(kit, folder / ".spiceinit")
    return os.environ | {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}


def run(folder, stem, text):
    """ngspice on a deck in its own folder; the log's path, after any sign of failure has raised."""
    folder = Path(folder)
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck.write_text(text)
    started = time.monotonic()
    try:
        with open(log, "w") as output:
            # Without line buffering a message on stderr can land inside a printed number.
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=environment(folder),
                                  stdout=output, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{deck}: ngspice ran over {MINUTES} minutes") from None
    except FileNotFoundError as error:
        raise CharacteriseError(f"{deck}: cannot start {error.filename}") from None
    check_log(log)
    if done.returncode != 0:
        raise CharacteriseError(f"{log}: ngspice exited with code {done.returncode}")
    return log, time.monotonic() - started


def check_log(log):
    try:
        text = Path(log).read_text(errors="replace")
    except FileNotFoundError:
        raise CharacteriseError(f"{log}: no ngspice log") from None
    for number, line in enumerate(text.split("\n"), 1):
        if ERROR.search(line):
            raise CharacteriseError(f"{log}:{number}: {line.strip()[:200]}")
    if not re.search(r"(?m)^ngspice-\S+ done$", text):
        raise CharacteriseError(f"{log}: ngspice did not finish (no 'done' line)")
    return text


def waves(path, names, stop):
    """{name: values} of a wrdata file with vector names, which must reach the stop time."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no waveform file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise CharacteriseError(f"{path}:1: empty waveform file")
    heading = lines[0].split()
    if heading != ["time", *names]:
        raise CharacteriseError(f"{path}:1: columns {' '.join(heading)}, expected time {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(heading) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise CharacteriseError(f"{path}:{number}: garbled row {line.strip()[:80]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise CharacteriseError(f"{path}:{len(lines)}: fewer than two rows")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise CharacteriseError(f"{path}: a value is not finite")
    if (np.diff(data[0]) < 0).any():
        number = int(np.flatnonzero(np.diff(data[0]) < 0)[0]) + 3
        raise CharacteriseError(f"{path}:{number}: time runs back")
    if data[0, -1] < stop * (1 - 1e-9):
        raise CharacteriseError(f"{path}:{len(lines)}: ends at {data[0, -1] * 1e9:.5g} ns, short of {stop * 1e9:.5g} ns (truncated)")
    return {"time": data[0]} | dict(zip(names, data[1:]))


def printed(log, states, names):
    """{state: {name: value}} from the 'state N' echo lines and the print lines that follow each."""
    text = check_log(log)
    found, current = {}, None
    for number, line in enumerate(text.split("\n"), 1):
        if match := re.fullmatch(r"state (\d+)", line.strip()):
            current = int(match[1])
            found[current] = {}
        elif current is not None and (match := re.fullmatch(r"(\S+)\s*=\s*(\S+)", line.strip())) and match[1] in names:
            if not re.fullmatch(NUMBER, match[2]):
                raise CharacteriseError(f"{log}:{number}: garbled value {line.strip()[:80]!r}")
            found[current][match[1]] = float(match[2])
    for state in range(states):
        if state not in found:
            raise CharacteriseError(f"{log}: no results for state {state}")
        if missing := [name for name in names if name not in found[state]]:
            raise CharacteriseError(f"{log}: state {state} has no {', '.join(missing)}")
    return found
