import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from usableshift.files import write_text

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIELD = re.compile(r"\{\{(\w+)\}\}")
MINUTES = 30

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|unknown model")


VALUE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class SimulationError(Exception):
    pass


# TEMPLATES

def fill(path, values):
    """The template's text with each {{field}} replaced; a field without a value, or a value without a field, fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"{path}: cannot read the template ({error.strerror})") from None
    for number, line in enumerate(text.split("\n"), 1):
        stray = FIELD.sub("", line)
        if "{{" in stray or "}}" in stray:
            raise SimulationError(f"{path}:{number}: garbled field in {line.strip()[:80]!r}")
        if unknown := [name for name in FIELD.findall(line) if name not in values]:
            raise SimulationError(f"{path}:{number}: no value for the field {unknown[0]}")
    if missing := sorted(set(values) - set(FIELD.findall(text))):
        raise SimulationError(f"{path}: no field {', '.join(missing)}")
    return FIELD.sub(lambda match: str(values[match[1]]), text)


# NGSPICE

def environment(folder):
    """One thread, and the kit's start-up file unless the caller (signoff) names its own."""
    found = os.environ | {"OMP_NUM_THREADS": "1"}
    if not found.get("SPICE_USERINIT_DIR"):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        try:
            shutil.copyfile(kit, Path(folder) / ".spiceinit")
        except OSError as error:
            raise SimulationError(f"{kit}: cannot copy the kit's ngspice start-up file ({error.strerror})") from None
        found |= {"PDK": "ihp-sg13g2", "SPICE_USERINIT_DIR": str(folder)}
    return found


def run(deck, text):
    """Write the deck and run ngspice -b on it in its folder. Returns the log's path once it shows no sign of failure."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    write_text(deck, text)
    try:
        with open(log, "w") as output:
            # Without line buffering a message on stderr can land inside a printed number.
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, env=environment(deck.parent),
                                  stdout=output, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran over {MINUTES} minutes") from None
    except FileNotFoundError as error:
        raise SimulationError(f"{deck}: cannot start {error.filename}") from None
    check_log(log)
    if done.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with code {done.returncode}")
    return log


def check_log(log):
    try:
        text = Path(log).read_text(errors="replace")
    except FileNotFoundError:
        raise SimulationError(f"{log}: no ngspice log") from None
    for number, line in enumerate(text.split("\n"), 1):
        if ERROR.search(line):
            raise SimulationError(f"{log}:{number}: {line.strip()[:200]}")
    if not re.search(r"(?m)^ngspice-\S+ done$", text):
        raise SimulationError(f"{log}: ngspice did not finish (no 'done' line)")
    return text


def waves(path, names, stop):
    """{name: values} of a wrdata file written with wr_vecnames and wr_singlescale, which must reach the stop time."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise SimulationError(f"{path}: no waveform file") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SimulationError(f"{path}:1: empty waveform file")
    heading = lines[0].split()
    if heading != ["time", *names]:
        raise SimulationError(f"{path}:1: columns {' '.join(heading)[:200]}, expected time {' '.join(names)[:200]}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(heading) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise SimulationError(f"{path}:{number}: garbled row {line.strip()[:80]!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise SimulationError(f"{path}:{len(lines)}: fewer than two rows")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        number = int(np.flatnonzero(~np.isfinite(data).all(axis=0))[0]) + 2
        raise SimulationError(f"{path}:{number}: a value is not finite")
    if (np.diff(data[0]) < 0).any():
        number = int(np.flatnonzero(np.diff(data[0]) < 0)[0]) + 3
        raise SimulationError(f"{path}:{number}: time runs back")
    if data[0, -1] < stop * (1 - 1e-9):
        raise SimulationError(f"{path}:{len(lines)}: ends at {data[0, -1] * 1e9:.5g} ns, short of {stop * 1e9:.5g} ns (truncated)")
    return {"time": data[0]} | dict(zip(names, data[1:]))


def printed(path, names, error=ERROR):
    """{name: (line number, value)} of the `name = value` lines that an ngspice log gives for the names asked.

    An error line, a value that is no finite number, a name given twice or a name never given fails.
    """
    path = Path(path)
    try:
        # ngspice ends its progress lines with a bare carriage return, which text mode would take
        # as a line break, so only newlines count and the line numbers stay those of an editor
        lines = path.read_bytes().decode(errors="replace").split("\n")
    except FileNotFoundError:
        raise SimulationError(f"{path}: no ngspice log") from None
    wanted = {name.lower(): name for name in names}
    found = {}
    for number, line in enumerate(lines, 1):
        if error.search(line):
            raise SimulationError(f"{path}:{number}: {line.strip()[:200]}")
        match = VALUE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name = wanted[match[1].lower()]
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"{path}:{number}: {name} has no number: '{line.strip()[:200]}'") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: {name} is {match[2]}")
        if name in found:
            raise SimulationError(f"{path}:{number}: second value of {name}")
        found[name] = (number, value)
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"{path}: no value of {', '.join(missing)}")
    return found
