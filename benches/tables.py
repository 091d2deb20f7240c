#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
RUN_LOGS = ("run.log", "post.log", "command.log")


class TableError(Exception):
    pass


# LIMITS

class Row:
    def __init__(self, settings, printed=False):
        self.name = settings["name"]
        self.low, self.high = settings.get("min"), settings.get("max")
        self.stretch = bool(settings.get("stretch"))
        self.printed = printed
        self.bench, _, self.figure = settings["figure"].partition(".")
        self.at = settings.get("at", {})
        self.corners = settings.get("corners")
        if not printed and (self.low is None) == (self.high is None):
            raise TableError(f"row {self.name} must have exactly one of min and max")

    def worse(self, first, second):
        return max(first, second) if self.high is not None else min(first, second)

    def meets(self, value):
        if self.printed:
            return True
        return value <= self.high if self.high is not None else value >= self.low

    def limit(self):
        if self.printed:
            return "printed"
        return f"at most {self.high:g}" if self.high is not None else f"at least {self.low:g}"


def printed_rows(figures):
    """Figures shown beside the rows with no limit, given as BENCH.NAME."""
    rows = {}
    for figure in figures:
        if "." not in figure:
            raise TableError(f"the figure {figure} is not BENCH.NAME")
        rows[figure] = Row({"name": figure, "figure": figure}, printed=True)
    return rows


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")
    if not settings.get("spec"):
        raise TableError(f"{path} holds no [[spec]] row")
    return {row.name: row for row in map(Row, settings["spec"])}


# VALUES OF A SIGN-OFF RUN

def read_values(path):
    """[(row, corner, sample or None, value, view)] of a values.csv that signoff writes."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            records = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = []
    for number, record in enumerate(records[1:], 2):
        if len(record) != 5:
            raise TableError(f"{path} line {number} has {len(record)} fields, not 5")
        row, where, text, _, view = record
        # CORNER, then the row's own conditions (temp=27 vdd=1.2) and a sample number
        words = where.split()
        rest = [word for word in words[1:] if not re.fullmatch(r"\w+=[-+0-9.eE]+", word)]
        if not words:
            raise TableError(f"{path} line {number} names no place")
        if rest and not (len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit()):
            raise TableError(f"{path} line {number} names the place '{where}', "
                             f"not CORNER, conditions and sample N")
        corner, sample = words[0], (int(rest[1]) if rest else None)
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number} gives {row} as '{text}', not a number")
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} gives {row} as {text}")
        values.append((row, corner, sample, value, view))
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def worst_by_corner(values, rows):
    """{(row, corner): worst value over the samples, or the nominal value}."""
    found = {}
    for row, corner, _, value, _ in values:
        if row not in rows:
            raise TableError(f"the values name the row {row}, which the limits do not hold")
        key = (row, corner)
        found[key] = rows[row].worse(found[key], value) if key in found else value
    return found


def spread(values, row, corner):
    """Mean, sample sigma, greatest, least and count of a row's mismatch samples at a corner."""
    samples = [value for name, place, sample, value, _ in values
               if name == row and place == corner and sample is not None]
    if len(samples) < 2:
        raise TableError(f"row {row} has {len(samples)} mismatch samples at {corner}, too few for a sigma")
    return statistics.mean(samples), statistics.stdev(samples), max(samples), min(samples), len(samples)


# VALUES OF SINGLE RUNS

def read_run(folder):
    """{figure: value} of the 'name = number' lines that a deck, its post or a command printed."""
    figures, read = {}, 0
    for name in RUN_LOGS:
        path = Path(folder) / name
        if not path.is_file():
            continue
        read += 1
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            figure, value = match.group(1).lower(), float(match.group(2))
            if figure in figures and figures[figure] != value:
                raise TableError(f"{folder} prints {figure} twice, as {figures[figure]:g} and {value:g}")
            figures[figure] = value
    if not read:
        raise TableError(f"{folder} holds none of {', '.join(RUN_LOGS)}")
    return figures


def run_values(base, rows, corners):
    """{(row, corner): value} from the run folders of signoff sim, BASE/spec/BENCH/CORNER with
    {bench} in BASE. A row at other conditions (at) is read from CORNER_NAME_VALUE. A bench that
    was not run has no folder, and its rows stay out of the table."""
    found = {}
    for row in rows.values():
        suffix = "".join(f"_{name}_{value:g}" for name, value in sorted(row.at.items()))
        bench_folder = Path(base.format(bench=row.bench)) / "spec" / row.bench
        if not bench_folder.is_dir():
            continue
        for corner in corners:
            folder = bench_folder / (corner + suffix)
            if not folder.is_dir():
                raise TableError(f"bench {row.bench} has no run at {corner}{suffix} ({folder})")
            figures = read_run(folder)
            if row.figure.lower() not in figures:
                raise TableError(f"{folder} prints no {row.figure}")
            found[(row.name, corner)] = figures[row.figure.lower()]
    return found


# FIGURES OF A REPORT

def report_table(path, names):
    """Named figures of a report.json that signoff writes, one line each."""
    try:
        with open(path, encoding="utf-8") as handle:
            figures = json.load(handle).get("figures")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, AttributeError) as error:
        raise TableError(f"cannot read the figures of {path}: {error}")
    if not isinstance(figures, dict):
        raise TableError(f"{path} holds no figures")
    if not names:
        raise TableError("a report table needs --figures")
    lines = []
    for name in names:
        value = figures.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TableError(f"{path} gives no number for {name}")
        lines.append([name, f"{value:.6g}"])
    return grid(["Figure", "Value"], lines)


# TABLES

def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return out + ["| " + " | ".join(cells) + " |" for cells in lines]


def restructured(path):
    return str(path).endswith(".rst")


def markers(path, marker):
    """Comment lines around a table: reStructuredText comments in a .rst file, HTML ones elsewhere."""
    if restructured(path):
        return f".. begin {marker}", f".. end {marker}"
    return f"<!-- begin {marker} -->", f"<!-- end {marker} -->"


def insert(path, marker, table):
    """Replace the lines between the begin and end markers of a file."""
    begin, end = markers(path, marker)
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise TableError(f"{path} must hold {begin} once and {end} once after it")
    # reStructuredText needs a blank line between a comment and a table
    padding = [""] if restructured(path) else []
    lines[lines.index(begin) + 1:lines.index(end)] = padding + table + padding
    Path(path).write_text("\n".join(lines) + "\n")


def grid(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def corner_table(found, rows, corners, layout=grid, views=None):
    lines = []
    for row in rows.values():
        present = [corner for corner in corners if (row.name, corner) in found]
        if not present:
            continue
        # a row that names fewer corners is not judged at the others
        judged = [corner for corner in corners if row.corners is None or corner in row.corners]
        cells = [row.name, row.limit()] + ([views.get(row.name, "")] if views is not None else [])
        cells += [f"{found[(row.name, corner)]:.2f}" if corner in present
                  else "" if corner in judged else "n/a" for corner in corners]
        missed = [corner for corner in present if not row.meets(found[(row.name, corner)])]
        absent = [corner for corner in judged if corner not in present]
        if row.printed:
            cells.append("printed")
        elif missed:
            cells.append(("missed (stretch) at " if row.stretch else "missed at ") + ", ".join(missed))
        elif absent:
            cells.append("not run at " + ", ".join(absent))
        else:
            cells.append("met")
        lines.append(cells)
    if not lines:
        raise TableError("no row has a value at these corners")
    header = ["Row", "Limit"] + (["View"] if views is not None else [])
    return layout(header + [*corners, "Status"], lines)


def mismatch_table(values, names, corners):
    lines = []
    for name in names:
        for corner in corners:
            mean, sigma, greatest, least, count = spread(values, name, corner)
            lines.append([name, corner, str(count), f"{mean:.3f}", f"{sigma:.3f}", f"{greatest:.3f}",
                          f"{least:.3f}"])
    return grid(["Row", "Corner", "Samples", "Mean", "Sigma", "Greatest", "Least"], lines)


def main():
    parser = argparse.ArgumentParser(description="tables of the project's runs")
    parser.add_argument("kind", choices=("signoff", "runs", "mismatch", "report"),
                        help="worst per corner from values.csv, figures of signoff sim run folders, "
                             "the spread of mismatch samples, or figures of a report.json")
    parser.add_argument("--report", help="report.json of a signoff run")
    parser.add_argument("--values", nargs="+", default=[], help="values.csv files")
    parser.add_argument("--runs", help="run folders of signoff sim, with {bench} for the bench's name")
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/cowbalo.limits.toml", "signoff/cowbalo.toml"],
                        help="files whose [[spec]] rows the table knows: the locked limits and the "
                             "project's own rows")
    parser.add_argument("--corners", default="", help="corners in table order, comma separated")
    parser.add_argument("--rows", help="rows of a mismatch or runs table, comma separated")
    parser.add_argument("--no-rows", action="store_true", help="a runs table of the figures alone")
    parser.add_argument("--figures", default="", help="more figures of the runs, BENCH.NAME, comma separated")
    parser.add_argument("--out", help="file to write the table into")
    parser.add_argument("--title", default="")
    parser.add_argument("--intro", default="", help="paragraph above the table")
    parser.add_argument("--insert", help="file whose marked lines the table replaces, between "
                                         "<!-- begin MARKER --> and <!-- end MARKER -->, or "
                                         ".. begin MARKER and .. end MARKER in a .rst file")
    parser.add_argument("--marker", default="results")
    parser.add_argument("--view", help="view of every row, in place of the netlist column of the values "
                                       "(signoff labels a bench that holds any schematic cell as schematic)")
    arguments = parser.parse_args()
    corners = list(filter(None, arguments.corners.split(",")))
    if not arguments.insert and not (arguments.out and arguments.title):
        parser.error("give --out and --title, or --insert")
    layout = markdown if arguments.insert and not restructured(arguments.insert) else grid
    try:
        rows = {}
        for path in arguments.limits:
            rows |= read_limits(path)
        values = [value for path in arguments.values for value in read_values(path)]
        if arguments.kind == "report":
            if not arguments.report:
                raise TableError("a report table needs --report")
            table = report_table(arguments.report, list(filter(None, arguments.figures.split(","))))
        elif not corners:
            raise TableError(f"a {arguments.kind} table needs --corners")
        elif arguments.kind == "runs":
            if not arguments.runs:
                raise TableError("a table of runs needs --runs")
            if arguments.no_rows:
                rows = {}
            elif arguments.rows:
                chosen = arguments.rows.split(",")
                unknown = [name for name in chosen if name not in rows]
                if unknown:
                    raise TableError(f"the limits hold no row {', '.join(unknown)}")
                rows = {name: rows[name] for name in chosen}
            rows |= printed_rows(filter(None, arguments.figures.split(",")))
            table = corner_table(run_values(arguments.runs, rows, corners), rows, corners, layout)
        elif not values:
            raise TableError(f"a {arguments.kind} table needs --values")
        elif arguments.kind == "signoff":
            views = {}
            for row, *_, view in values:
                views.setdefault(row, set()).add(arguments.view or view)
            table = corner_table(worst_by_corner(values, rows), rows, corners, layout,
                                 {row: ", ".join(sorted(names)) for row, names in views.items()})
        else:
            if not arguments.rows:
                raise TableError("the mismatch table needs --rows")
            table = mismatch_table(values, arguments.rows.split(","), corners)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    try:
        if arguments.insert:
            insert(arguments.insert, arguments.marker, ([arguments.intro, ""] if arguments.intro else []) + table)
            return 0
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    title = [arguments.title, "=" * len(arguments.title), ""]
    intro = [arguments.intro, ""] if arguments.intro else []
    Path(arguments.out).write_text("\n".join(title + intro + table) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
