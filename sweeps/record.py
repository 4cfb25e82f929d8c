#!/usr/bin/env python3
"""Sweep records"""

import argparse
import csv
import hashlib
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROW_LINE = re.compile(r"row (?P<name>[\w.+-]+), (?P<status>[^:]+): (?P<result>.*)")
RUN_LINE = re.compile(r"(?P<bench>[\w.+-]+) (?P<point>[^:]+?)(?: mismatch)?: (?P<summary>.*)")
FIGURE = re.compile(r"(?P<name>[a-z_]\w*)=(?P<value>.+)")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RANGE = re.compile(rf"({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")
RESULT = re.compile(rf"(?P<worst>{NUMBER})(?: [^(]*)? \((?P<limits>[^)]*)\) at (?P<where>[^;]+)"
                    rf"(?:; (?P<count>\d+) values from {NUMBER} to {NUMBER}(?:, (?P<outside>\d+) outside)?)?")
FAILED_RUNS = re.compile(r"\d+ of \d+ runs failed: .*")
LAST_LINE = "Not a sign-off. Schematic of "
STATUSES = ("met on the schematic", "missed on the schematic", "measured on the schematic", "not measured")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class Unreadable(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def limits(self):
        words = [f"at {word} {bar:g}" for word, bar in (("least", self.minimum), ("most", self.maximum)) if bar is not None]
        return ", ".join(words) or "no limit"

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.minimum), (-1, self.maximum)) if bar is not None], default=0.0)


@dataclass
class Run:
    bench: str
    point: str
    figures: dict = field(default_factory=dict)
    fault: str = ""

    @property
    def corner(self):
        return self.point.split()[0]

    @property
    def conditions(self):
        return conditions(self.point)


@dataclass
class RowLine:
    name: str
    status: str
    result: str
    worst: float = None
    where: str = ""
    count: int = 1
    outside: int = 0


@dataclass
class Printed:
    runs: list
    rows: dict


@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str

    @property
    def sample(self):
        found = re.search(r"\bsample (\d+)$", self.where)
        return int(found[1]) if found else None

    @property
    def point(self):
        return re.sub(r" sample \d+$", "", self.where)


# Read the configuration

def read_config(path, seen=()):
    path = Path(path)
    if path in seen:
        raise Unreadable(f"{path}: included twice")
    try:
        settings = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise Unreadable(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise Unreadable(f"{path}: {error}") from None
    corners, rows = {}, {}
    included = settings.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(name, (*seen, path))
        corners |= more_corners
        rows |= more_rows
    for corner in settings.get("corner", []):
        corners[corner["name"]] = corner
    for entry in settings.get("spec", []):
        rows[entry["name"]] = Row(entry["name"], entry.get("figure", ""), entry.get("unit", ""),
                                  entry.get("min"), entry.get("max"), entry.get("stretch", False))
    return corners, rows


# Read what signoff printed

def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise Unreadable(f"{path}: missing") from None


def parse_summary(summary):
    """{figure: value} of a run's summary, or None where the summary is a fault."""
    if FAILED_RUNS.fullmatch(summary):
        return None
    figures = {}
    for word in summary.split(", "):
        found = FIGURE.fullmatch(word)
        if not found:
            return None
        value = found["value"]
        if value == "none":
            figures[found["name"]] = None
        elif re.fullmatch(NUMBER, value):
            figures[found["name"]] = float(value)
        elif spread := RANGE.fullmatch(value):
            figures[found["name"]] = tuple(float(number) for number in spread.groups())
        else:
            return None
    return figures


def parse_row(found):
    line = RowLine(found["name"], found["status"], found["result"])
    if line.status not in STATUSES:
        raise Unreadable(f"row {line.name} has the status {line.status!r}, which is not one that this record knows")
    if line.status == "not measured":
        return line
    result = RESULT.fullmatch(line.result)
    if not result:
        raise Unreadable(f"row {line.name}: cannot read {line.result!r}")
    line.worst, line.where = float(result["worst"]), result["where"]
    line.count = int(result["count"] or 1)
    line.outside = int(result["outside"] or 0)
    return line


def read_printed(path):
    lines = [line.strip() for line in read_text(path).splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(LAST_LINE):
        last = lines[-1] if lines else "nothing"
        raise Unreadable(f"{path}: signoff did not finish a schematic run (last line: {last[:160]})")
    runs, rows = [], {}
    for line in lines[:-1]:
        if found := ROW_LINE.fullmatch(line):
            rows[found["name"]] = parse_row(found)
        elif found := RUN_LINE.fullmatch(line):
            figures = parse_summary(found["summary"])
            if figures is None:
                runs.append(Run(found["bench"], found["point"], fault=found["summary"]))
            else:
                runs.append(Run(found["bench"], found["point"], figures))
        else:
            raise Unreadable(f"{path}: cannot read the line {line[:160]!r}")
    if not runs:
        raise Unreadable(f"{path}: no run was printed")
    return Printed(runs, rows)


def read_values(path):
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except FileNotFoundError:
        raise Unreadable(f"{path}: missing") from None
    if not table or table[0] != VALUES_HEADER:
        raise Unreadable(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, entry in enumerate(table[1:], 2):
        if len(entry) != len(VALUES_HEADER):
            raise Unreadable(f"{path}:{number}: {len(entry)} fields")
        try:
            value = float(entry[2])
        except ValueError:
            raise Unreadable(f"{path}:{number}: {entry[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise Unreadable(f"{path}:{number}: {entry[2]} is not finite")
        if entry[4] != "schematic":
            raise Unreadable(f"{path}:{number}: taken from the {entry[4]} netlist, not the schematic")
        values.append(Value(entry[0], entry[1], value, entry[3]))
    return values


def read_corner(folder, corner):
    printed = read_printed(Path(folder) / f"{corner}.txt")
    values = read_values(Path(folder) / corner / "spec" / "values.csv")
    for where in [run.point for run in printed.runs] + [value.where for value in values]:
        if where.split()[0] != corner:
            raise Unreadable(f"{folder}: the runs of {corner} hold one at {where}")
    return printed, values


def circuit(folder, corners):
    """A short digest of the cells that every run simulated, which must be the same in every run."""
    cells = {}
    for corner in corners:
        files = sorted((Path(folder) / corner / "spec").glob("*/*/cells.spice"))
        if not files:
            raise Unreadable(f"{folder}/{corner}: no run kept its cells.spice")
        for path in files:
            for found in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", path.read_text()):
                name, text = found[1].lower(), found[0]
                if cells.setdefault(name, text) != text:
                    raise Unreadable(f"{path}: cell {name} differs from an earlier run, so the circuit changed during the sweep")
    digest = hashlib.sha256("".join(cells[name] for name in sorted(cells)).encode())
    return digest.hexdigest()[:12]


def conditions(point):
    return " ".join(point.split()[1:])


def checked_row(rows, line):
    if line.name not in rows:
        raise Unreadable(f"row {line.name} is not in the configuration")
    return rows[line.name]


def outside(row, values, line):
    """The values beyond the row's limits, which must agree with what signoff counted."""
    beyond = [value for value in values if row.margin(value.value) < 0]
    if line.status == "not measured":
        return beyond
    if len(values) != line.count:
        raise Unreadable(f"row {row.name}: {len(values)} values in values.csv, but signoff counted {line.count}")
    if line.count > 1 and len(beyond) != line.outside:
        raise Unreadable(f"row {row.name}: {len(beyond)} values beyond {row.limits}, but signoff counted {line.outside}")
    if line.status.startswith("met") and beyond or line.status.startswith("missed") and not beyond:
        raise Unreadable(f"row {row.name} is {line.status}, which its values beyond {row.limits} contradict")
    return beyond


def worst(row, values):
    return min(values, key=lambda value: row.margin(value.value))


def spread(row, values):
    numbers = [value.value for value in values]
    return statistics.fmean(numbers), statistics.stdev(numbers), worst(row, values)


# Format the tables

def number(value):
    return "none" if value is None else f"{value:.5g}"


def table(headings, lines):
    lines = [[str(cell) or "none" for cell in line] for line in lines]
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *lines)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return [rule, "  ".join(heading.ljust(width) for heading, width in zip(headings, widths)).rstrip(), rule, *body, rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def corner_words(corner):
    passives = corner.get("res", "typical") if corner.get("res") == corner.get("cap") else f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


# Record the crossings

def crossings(args):
    corners, rows = read_config(args.config)
    missing = [name for name in args.corners if name not in corners]
    if missing:
        raise Unreadable(f"{args.config} has no corner {', '.join(missing)}")

    # Read every crossing
    runs, lines, failures = [], [], []
    for name in args.corners:
        print(f"record: reading crossing {name}")
        printed, values = read_corner(args.runs, name)
        runs += printed.runs
        for line in printed.rows.values():
            row = checked_row(rows, line)
            mine = [value for value in values if value.row == row.name]
            beyond = outside(row, mine, line)
            lines.append((name, row, line))
            if line.status == "not measured":
                failures.append([name, row.name + " (stretch)" * row.stretch, "none", "not measured", line.result])
            for value in beyond:
                failures.append([name, row.name + " (stretch)" * row.stretch, conditions(value.point) or "as corner", number(value.value) + f" {row.unit}".rstrip(), row.limits])
        for run in printed.runs:
            if run.fault:
                failures.append([name, run.bench, run.conditions or "as corner", "run failed", run.fault])
            for figure, value in run.figures.items():
                if value is None:
                    failures.append([name, f"{run.bench}.{figure}", run.conditions or "as corner", "no value", "none"])

    digest = circuit(args.runs, args.corners)

    # Write the record
    text = heading("Crossings", "=")
    text += [
        "The sign-off corners pair slow transistors with high passives, cold and at low supply, and fast transistors "
        "with low passives, hot and at high supply. The crossings below combine process, supply, temperature and passives "
        "in the other ways that the specification's ranges allow. Each block's shortest testbench was run once at each "
        "crossing, without mismatch: iq, step and loop for the regulator, startup for the bias, dc for the divider, "
        "legs for the load legs, and selftest for the window and the sequencer.",
        "",
        f"Every figure below comes from the schematic, not from an extracted layout. The record was made by ``{args.command}``, "
        f"which runs ``signoff sim {args.config} BENCH ... --corner NAME --schematic --samples 0`` for each crossing and "
        "keeps its output in build/. These runs are not part of the sign-off, and CI does not run them. "
        "You can rerun one testbench at one crossing with the same command.",
        "",
        f"Every run simulated the same cells, whose netlists together have a SHA-256 digest that begins ``{digest}``.",
        "",
    ]
    text += heading("Corners", "-")
    benches = {name: sorted({run.bench for run in runs if run.corner == name}) for name in args.corners}
    text += table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives", "Testbenches"],
                  [corner_words(corners[name]) + [" ".join(benches[name])] for name in args.corners])
    text += heading("Rows", "-")
    text += ["Each row is judged as in the sign-off, at the crossing in place of its own corners. "
             "Where a row has several runs, the worst is shown.", ""]
    text += table(["Corner", "Row", "Limit", "Worst", "Unit", "Conditions", "Status"],
                  [[name, row.name, row.limits, number(line.worst), row.unit, line.result if line.status == "not measured" else conditions(line.where) or "as corner",
                    line.status + " (stretch)" * row.stretch] for name, row, line in lines])
    text += heading("Failures", "-")
    if failures:
        text += [f"{len(failures)} figures or runs failed at the crossings. A stretch row gates nothing.", ""]
        text += table(["Corner", "Row or figure", "Run", "Value", "Limit or fault"], failures)
    else:
        text += ["Every run gave its figures, and every row was met at every crossing.", ""]
    text += heading("Figures", "-")
    text += ["Every figure that the testbenches printed is listed, at 5 significant digits.", ""]
    text += table(["Corner", "Testbench", "Conditions", "Figure", "Value"],
                  [[run.corner, run.bench, run.conditions or "as corner", figure, number(value)]
                   for run in runs for figure, value in run.figures.items()]
                  + [[run.corner, run.bench, run.conditions or "as corner", "none", "run failed"] for run in runs if run.fault])
    Path(args.output).write_text("\n".join(text))
    print(f"record: wrote {args.output} with {len(failures)} failures")
    return failures


# Record the mismatch

def mismatch(args):
    _, rows = read_config(args.config)

    # Read every corner
    summary, failing, failures = [], [], []
    for name in args.corners:
        print(f"record: reading mismatch at {name}")
        printed, values = read_corner(args.runs, name)
        for run in printed.runs:
            if run.fault:
                failures.append([name, run.bench, run.conditions or "as corner", "run failed", run.fault])
        for line in printed.rows.values():
            row = checked_row(rows, line)
            mine = [value for value in values if value.row == row.name]
            if line.status == "not measured":
                summary.append([name, row.name, row.unit, "0", "none", "none", "none", "none", row.limits, "not measured"])
                failures.append([name, row.name, "none", "not measured", line.result])
                continue
            if len(mine) < 2 or any(value.sample is None for value in mine):
                raise Unreadable(f"row {row.name} at {name} has no mismatch samples")
            beyond = outside(row, mine, line)
            mean, sigma, extreme = spread(row, mine)
            summary.append([name, row.name, row.unit, str(len(mine)), number(mean), number(sigma),
                            number(extreme.value), str(extreme.sample), row.limits, str(len(beyond))])
            failing += [[name, row.name, str(value.sample), number(value.value), row.unit] for value in beyond]

    digest = circuit(args.runs, args.corners)

    # Write the record
    text = heading("Mismatch", "=")
    text += [
        "Each row below was simulated with mismatch at each sign-off corner, one run for each sample. "
        "A sample's number is the seed that ngspice drew it from.",
        "",
        f"Every figure below comes from the schematic, not from an extracted layout. The record was made by ``{args.command}``, "
        f"which runs ``signoff sim {args.config} BENCH --corner NAME --schematic --samples N`` for each corner and keeps "
        "its output in build/. These runs are longer than the sign-off's own, and CI does not run them. "
        "You can rerun one corner with the same command, and signoff then draws the same samples again.",
        "",
        f"Every run simulated the same cells, whose netlists together have a SHA-256 digest that begins ``{digest}``.",
        "",
    ]
    text += heading("Statistics", "-")
    text += ["Sigma is the sample standard deviation. The worst sample is the one nearest to or furthest beyond the limit.", ""]
    text += table(["Corner", "Row", "Unit", "Samples", "Mean", "Sigma", "Worst", "Worst sample", "Limit", "Outside"], summary)
    text += heading("Failing samples", "-")
    if failing:
        text += table(["Corner", "Row", "Sample", "Value", "Unit"], failing)
    else:
        text += ["No sample is beyond its row's limit.", ""]
    if failures:
        text += heading("Failed runs", "-")
        text += table(["Corner", "Row or testbench", "Run", "Value", "Fault"], failures)
    Path(args.output).write_text("\n".join(text))
    print(f"record: wrote {args.output} with {len(failing)} failing samples and {len(failures)} failed runs")
    return failing + failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a sweep's record from what signoff sim left.")
    parser.add_argument("sweep", choices=["crossings", "mismatch"])
    parser.add_argument("--config", required=True, help="configuration that the runs used")
    parser.add_argument("--runs", required=True, help="folder with NAME.txt and NAME/spec/values.csv for each corner")
    parser.add_argument("--corners", required=True, nargs="+")
    parser.add_argument("--command", required=True, help="command that made the runs, for the record")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        failures = (crossings if args.sweep == "crossings" else mismatch)(args)
    except Unreadable as error:
        print(f"record: {error}", file=sys.stderr)
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
