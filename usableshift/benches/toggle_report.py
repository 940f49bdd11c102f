import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from usableshift.benches import toggle
from usableshift.files import write_text
from usableshift.ngspice import SimulationError, fill

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "toggle" / "toggle.md.in"
BEFORE = ROOT / "benches" / "toggle" / "rates_before_redraw.csv"
COLUMNS = ["corner", "cell", "kit", "mhz", "kit_mhz", "ratio", "limit", "netlist", "runs", "core_minutes"]
RATIO_TOLERANCE = 1e-5  # both files print six digits
SAVED_MARK = "# rates of the toggle bench, saved by usableshift/benches/toggle_report.py --save from "


class ReportError(SimulationError):
    pass


@dataclass(frozen=True)
class Row:
    corner: str
    cell: str
    kit: str
    mhz: float
    limit: str
    netlist: str
    runs: int
    core_minutes: float
    line: int


@dataclass(frozen=True)
class Spec:
    name: str
    cell: str
    least: float
    stretch: bool


# INPUTS

def corners_and_specs(limits):
    """The locked corners in order, and the toggle rows, binding ones first."""
    limits = Path(limits)
    try:
        table = tomllib.loads(limits.read_text())
    except OSError as error:
        raise ReportError(f"{limits}: cannot read the limits ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{limits}: {error}") from None
    corners = [corner["name"] for corner in table.get("corner", [])]
    specs = []
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith("toggle.") and figure.endswith("_over_kit"):
            if "min" not in row:
                raise ReportError(f"{limits}: the toggle row {row.get('name')} has no min")
            specs.append(Spec(row["name"], figure.removeprefix("toggle.").removesuffix("_over_kit"), float(row["min"]),
                              bool(row.get("stretch"))))
    if not corners:
        raise ReportError(f"{limits}: no corner")
    if not any(not spec.stretch for spec in specs):
        raise ReportError(f"{limits}: no binding toggle row")
    return corners, sorted(specs, key=lambda spec: spec.stretch)


def parse_rows(path, lines, first):
    """Each Row of the csv lines below the column line, which is line `first` of path."""
    reader = csv.reader(lines)
    if next(reader, None) != COLUMNS:
        raise ReportError(f"{path}:{first}: the columns are not {','.join(COLUMNS)}")
    for number, words in enumerate(reader, first + 1):
        if not words:
            continue
        if len(words) != len(COLUMNS):
            raise ReportError(f"{path}:{number}: {len(words)} fields, expected {len(COLUMNS)}")
        found = dict(zip(COLUMNS, words))
        try:
            row = Row(found["corner"], found["cell"], found["kit"], float(found["mhz"]), found["limit"], found["netlist"],
                      int(found["runs"]), float(found["core_minutes"]), number)
        except ValueError:
            raise ReportError(f"{path}:{number}: garbled row {','.join(words)[:120]!r}") from None
        if not math.isfinite(row.mhz) or row.mhz < 0:
            raise ReportError(f"{path}:{number}: {row.cell} has the rate {found['mhz']}")
        if row.limit not in ("swing", "duty", "swing+duty"):
            raise ReportError(f"{path}:{number}: {row.cell} is bound by {row.limit!r}")
        yield row


def read_rows(path, corner):
    """{cell: Row} of one corner's toggle.csv."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise ReportError(f"{path}: no results of the toggle bench at {corner}") from None
    rows = {}
    for row in parse_rows(path, lines, 1):
        if row.corner != corner:
            raise ReportError(f"{path}:{row.line}: a row of corner {row.corner} in the folder of {corner}")
        if row.cell in rows:
            raise ReportError(f"{path}:{row.line}: second row of {row.cell}")
        rows[row.cell] = row
    return rows


def read_saved(path, corners):
    """{corner: {cell: Row}} of a file that --save wrote, and the run named on its first line."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise ReportError(f"{path}: no saved rates") from None
    if not lines[0].startswith(SAVED_MARK):
        raise ReportError(f"{path}:1: the first line does not name the run ({SAVED_MARK}...)")
    run = lines[0].removeprefix(SAVED_MARK).strip()
    if not run:
        raise ReportError(f"{path}:1: the run is not named")
    saved = {corner: {} for corner in corners}
    for row in parse_rows(path, lines[1:], 2):
        if row.corner not in saved:
            raise ReportError(f"{path}:{row.line}: a row of corner {row.corner}, which the limits do not name")
        if row.cell in saved[row.corner]:
            raise ReportError(f"{path}:{row.line}: second row of {row.cell} at {row.corner}")
        saved[row.corner][row.cell] = row
    for corner, rows in saved.items():
        if not rows:
            raise ReportError(f"{path}: no rows of {corner}")
    return saved, run


def saved_text(results, corners, run):
    lines = [f"{SAVED_MARK}{run}", ",".join(COLUMNS)]
    for corner in corners:
        for row in results[corner].values():
            kit = results[corner].get(row.kit)
            kit_mhz = f"{kit.mhz:g}" if kit else ""
            share = f"{ratio(results[corner], row.cell):.6g}" if kit else ""
            lines.append(",".join([corner, row.cell, row.kit, f"{row.mhz:g}", kit_mhz, share, row.limit, row.netlist,
                                   str(row.runs), f"{row.core_minutes:g}"]))
    return "\n".join(lines) + "\n"


def read_values(path, names):
    """{(row, corner): value} of signoff's values.csv for the rows named."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise ReportError(f"{path}: no values from signoff") from None
    reader = csv.reader(lines)
    heading = next(reader, None)
    if not heading or heading[:3] != ["row", "where", "value"]:
        raise ReportError(f"{path}:1: the columns do not begin with row,where,value")
    found = {}
    for number, words in enumerate(reader, 2):
        if not words or words[0] not in names:
            continue
        try:
            found[words[0], words[1]] = float(words[2])
        except (IndexError, ValueError):
            raise ReportError(f"{path}:{number}: garbled row {','.join(words)[:120]!r}") from None
    return found


# FIGURES

def lowest(rates):
    """(corner, rate) of the lowest rate; the first corner on a tie."""
    if not rates:
        raise ReportError("no rates to compare")
    return min(rates.items(), key=lambda item: item[1])


def ratio(rows, cell):
    ours = rows[cell]
    kit = rows.get(ours.kit)
    if kit is None:
        raise ReportError(f"{cell} at {ours.corner}: no row of its kit cell {ours.kit or '(none named)'}")
    if kit.mhz <= 0:
        raise ReportError(f"{cell} at {ours.corner}: the kit cell {kit.cell} has no rate")
    return ours.mhz / kit.mhz


def collect(folder, corners, specs):
    """{corner: {cell: Row}} from the signoff run's folder, with each ratio checked against values.csv."""
    folder = Path(folder)
    results = {corner: read_rows(folder / "spec" / "toggle" / corner / "toggle.csv", corner) for corner in corners}
    values_path = folder / "spec" / "values.csv"
    values = read_values(values_path, {spec.name for spec in specs})
    for corner, rows in results.items():
        for spec in specs:
            if spec.cell not in rows:
                raise ReportError(f"{folder / 'spec/toggle' / corner / 'toggle.csv'}: no row of {spec.cell}")
            if (spec.name, corner) not in values:
                raise ReportError(f"{values_path}: no value of {spec.name} at {corner}")
            judged, computed = values[spec.name, corner], ratio(rows, spec.cell)
            if abs(judged - computed) > RATIO_TOLERANCE * max(abs(computed), 1e-12):
                raise ReportError(f"{values_path}: {spec.name} at {corner} is {judged:.6g}, but the bench's rates give {computed:.6g}")
    return results


# DOCUMENT

def mhz(value):
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def before_and_after(before, run, results, corners, specs):
    lines = ["| Cell | Corner | Before (MHz) | Before ratio | After (MHz) | After ratio | Limit |",
             "| --- | --- | --- | --- | --- | --- | --- |"]
    for spec in specs:
        if spec.stretch:
            continue
        for corner in corners:
            old = before[corner].get(spec.cell)
            if old is None:
                raise ReportError(f"the saved rates of {run} have no row of {spec.cell} at {corner}")
            lines.append(f"| {spec.cell} | {corner} | {mhz(old.mhz)} | {ratio(before[corner], spec.cell):.3f} | "
                         f"{mhz(results[corner][spec.cell].mhz)} | {ratio(results[corner], spec.cell):.3f} | "
                         f"at least {spec.least:g} |")
    return "\n".join(lines)


def document(results, corners, specs, before=None):
    binding = [spec for spec in specs if not spec.stretch]
    cells = [spec.cell for spec in binding]
    first = results[corners[0]]
    kits = list(dict.fromkeys(first[cell].kit for cell in cells))

    lines = ["| Cell | Corner | Ours (MHz) | Bound by | Kit cell | Kit (MHz) | Kit bound by | Ratio | Limit |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for spec in binding:
        for corner in corners:
            rows = results[corner]
            ours, kit = rows[spec.cell], rows[rows[spec.cell].kit]
            lines.append(f"| {spec.cell} | {corner} | {mhz(ours.mhz)} | {ours.limit} | {kit.cell} | {mhz(kit.mhz)} | "
                         f"{kit.limit} | {ratio(rows, spec.cell):.3f} | at least {spec.least:g} |")
    rate_table = "\n".join(lines)

    lines = ["| Cell | Lowest rate (MHz) | Corner |", "| --- | --- | --- |"]
    for cell in [*cells, *kits]:
        corner, rate = lowest({corner: results[corner][cell].mhz for corner in corners})
        lines.append(f"| {cell} | {mhz(rate)} | {corner} |")
    worst_table = "\n".join(lines)

    lines = ["| Row | Cell | Limit | Corners missed | Lowest ratio | Its corner |", "| --- | --- | --- | --- | --- | --- |"]
    misses = 0
    for spec in specs:
        found = {corner: ratio(results[corner], spec.cell) for corner in corners}
        missed = [corner for corner in corners if found[corner] < spec.least]
        if missed:
            misses += 1
            corner, worst = lowest(found)
            name = f"{spec.name} (stretch, gates nothing)" if spec.stretch else spec.name
            lines.append(f"| {name} | {spec.cell} | at least {spec.least:g} | {', '.join(missed)} | {worst:.3f} | {corner} |")
    floor = [f"{cell} at {corner}" for corner in corners for cell, row in results[corner].items() if row.mhz == 0]
    miss_table = "\n".join(lines) if misses else "Every binding toggle row is met at every corner."
    if floor:
        miss_table += "\n\nNo pass at the 1 MHz floor: " + ", ".join(floor) + "."

    lines = ["| Corner | Runs | Core-minutes |", "| --- | --- | --- |"]
    runs = minutes = 0
    for corner in corners:
        rows = results[corner].values()
        corner_minutes = next(iter(rows)).core_minutes
        if any(row.core_minutes != corner_minutes for row in rows):
            raise ReportError(f"the rows of {corner} give different core-minutes")
        corner_runs = sum(row.runs for row in rows)
        runs, minutes = runs + corner_runs, minutes + corner_minutes
        lines.append(f"| {corner} | {corner_runs} | {corner_minutes:.2f} |")
    lines.append(f"| all | {runs} | {minutes:.2f} |")
    budget_table = "\n".join(lines)

    if before is None:
        raise ReportError("no saved rates from before the redraw to compare with")
    saved, run = before
    history = before_and_after(saved, run, results, corners, specs)

    return fill(TEMPLATE, {"rates": rate_table, "history": history, "before_run": run, "lowest": worst_table, "misses": miss_table, "budget": budget_table,
                           "floor": f"{toggle.FLOOR_HZ / 1e6:g}", "ceiling": f"{toggle.CEILING_HZ / 1e9:g}",
                           "points": toggle.POINTS, "steps": toggle.STEPS, "grid": toggle.GRID,
                           "settle": toggle.SETTLE, "judged": toggle.JUDGED,
                           "step_percent": f"{(math.exp(math.log(toggle.CEILING_HZ / toggle.FLOOR_HZ) / toggle.POINTS) - 1) * 100:.1f}"})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m usableshift.benches.toggle_report",
                                     description="Write doc/toggle.md from a signoff run of the toggle bench")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/central"), help="the signoff run's --out folder")
    parser.add_argument("--limits", type=Path, default=Path("signoff/central.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/toggle.md"))
    parser.add_argument("--before", type=Path, default=BEFORE,
                        help="rates saved from the run before the up-shifters were redrawn")
    parser.add_argument("--save", type=Path, help="save the run's rates to this file instead of writing the report")
    parser.add_argument("--name", help="with --save, the run's name for the file's first line")
    arguments = parser.parse_args(argv)
    try:
        corners, specs = corners_and_specs(arguments.limits)
        results = collect(arguments.run, corners, specs)
        if arguments.save:
            if not arguments.name:
                raise ReportError("--save needs --name, the run that the rates come from")
            write_text(arguments.save, saved_text(results, corners, arguments.name))
            return 0
        text = document(results, corners, specs, read_saved(arguments.before, corners))
    except SimulationError as error:
        print(f"toggle_report: error: {error}", file=sys.stderr)
        return 1
    write_text(arguments.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
