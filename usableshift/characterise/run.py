import concurrent.futures
import os
import time
import traceback
from pathlib import Path

from . import simulate, tables
from usableshift.ngspice import SimulationError

from .measure import CharacteriseError


def size(netlist):
    """The count of devices, as a guess at how long a netlist's runs take."""
    try:
        return sum(line[:1].lower() == "x" for line in Path(netlist).read_text().split("\n"))
    except FileNotFoundError:
        return 0


def jobs(library, cells, corners, netlists, out):
    """(cell, corner, job name, function, arguments), the longest arcs first and the short leakage runs last."""
    arcs, leakages = [], []
    for cell in cells:
        netlist = Path(netlists) / f"{cell.name}.spice"
        for corner in corners:
            work = Path(out) / "work" / cell.name / corner.name
            for arc in cell.arcs:
                cost = size(netlist) * len(arc.sides)
                arcs.append((-cost, (cell, corner, arc.name, simulate.arc_job, (library, cell, arc, corner, netlist, work / arc.name))))
            leakages.append((cell, corner, "leakage", simulate.leakage_job, (library, cell, corner, netlist, work / "leakage")))
    return [job for _, job in sorted(arcs, key=lambda pair: pair[0])] + leakages


def _call(function, arguments):
    try:
        return function(*arguments)
    except SimulationError:
        raise
    except Exception as error:
        # Anything else is a fault of ours; its traceback goes back as text, since not every error pickles.
        raise CharacteriseError(f"{type(error).__name__}: {error}\n{traceback.format_exc()}") from None


def characterise(library, cells, corners, netlists, lef, out, workers=None, say=print):
    """Runs every job in a pool, writes one JSON file per cell and corner, and returns the list of failures."""
    workers = workers or os.cpu_count()
    started = time.monotonic()
    planned = jobs(library, cells, corners, netlists, out)
    results, failures = {}, []
    say(f"characterise: {len(planned)} ngspice jobs on {workers} workers")
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_call, function, arguments): (cell, corner, name)
                   for cell, corner, name, function, arguments in planned}
        for future in concurrent.futures.as_completed(futures):
            cell, corner, name = futures[future]
            key = (cell.name, corner.name)
            try:
                result = future.result()
            except Exception as error:
                failures.append(f"{cell.name} {corner.name} {name}: {error}")
                say(f"FAILED {cell.name} {corner.name} {name}: {error}")
                continue
            results.setdefault(key, {})[name] = result
            say(f"done {cell.name} {corner.name} {name} in {result.seconds:.1f} s")

    rows, written = [], []
    for cell in cells:
        for corner in corners:
            key = (cell.name, corner.name)
            path = Path(out) / cell.name / f"{corner.name}.json"
            done = results.get(key, {})
            expected = [arc.name for arc in cell.arcs] + ["leakage"]
            if any(name not in done for name in expected):
                if path.exists():
                    path.unlink()
                    say(f"removed {path}, which is left from an earlier run")
                continue
            try:
                tables.write(path, tables.assemble(library, cell, corner, done, Path(lef) / f"{cell.name}.lef"))
            except SimulationError as error:
                failures.append(f"{cell.name} {corner.name}: {error}")
                say(f"FAILED {cell.name} {corner.name}: {error}")
                path.unlink(missing_ok=True)
                continue
            written.append(path)
            seconds = sum(result.seconds for result in done.values())
            cpu = sum(result.cpu for result in done.values())
            span = max(result.ended for result in done.values()) - min(result.began for result in done.values())
            rows.append((cell.name, corner.name, len(done), span, seconds, cpu))

    # TIMES
    wall = time.monotonic() - started
    say(f"{'cell':<14} {'corner':<7} {'jobs':>4} {'wall-min':>9} {'core-min':>9} {'cpu-min':>8}")
    for name, corner, count, span, seconds, cpu in rows:
        say(f"{name:<14} {corner:<7} {count:>4} {span / 60:>9.2f} {seconds / 60:>9.2f} {cpu / 60:>8.2f}")
    total, cpu = sum(row[4] for row in rows), sum(row[5] for row in rows)
    say(f"{'total':<14} {'':<7} {sum(row[2] for row in rows):>4} {wall / 60:>9.2f} {total / 60:>9.2f} {cpu / 60:>8.2f}")
    say(f"wall time {wall / 60:.2f} min on {workers} workers; core-minutes are the jobs' wall times at one core each, "
        "and a cell's wall time runs from its first job's start to its last job's end")
    for path in written:
        say(f"wrote {path}")
    return failures
