import argparse
import dataclasses
import re
import sys
from pathlib import Path

from measure.spicedata import DataError

# the lines of signoff sim that are read; every other line is an error
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = r"[a-z_][a-z0-9_]*"
ROW_LINE = re.compile(rf"row ({NAME}), ([a-z ]+): (.*)")
BENCH_LINE = re.compile(rf"({NAME}) (\S+(?: \S+=\S+)*): (.*)")
CLOSING = "Not a sign-off."
FIGURE = re.compile(rf"({NAME})=(\S+)")
MORE = re.compile(r"(.*) and (\d+) more")
RESULT = re.compile(rf"({NUMBER})(?: (\S+))? \(([^)]*)\) at ([^;]+)(?:; \d+ values from .*)?")
STATUSES = ("met", "missed", "measured")


@dataclasses.dataclass
class Row:
    name: str
    status: str
    value: float = None
    unit: str = ""
    limit: str = ""
    where: str = ""
    reason: str = ""

    def text(self):
        if self.value is None:
            return f"not measured: {self.reason}"
        return " ".join(part for part in (f"{self.value:.5g}", self.unit, f"({self.limit})", self.status) if part)


@dataclasses.dataclass
class Crossing:
    name: str
    figures: dict = dataclasses.field(default_factory=dict)
    left_out: dict = dataclasses.field(default_factory=dict)
    rows: list = dataclasses.field(default_factory=list)
    errors: list = dataclasses.field(default_factory=list)


def number(text):
    if not re.fullmatch(NUMBER, text):
        return None
    return float(text)


def figure_list(text):
    """The name=value figures of a bench line and the number that signoff left out, or None
    where the line reports a failed run."""
    if text.startswith("no line "):
        return None
    words = text.split(", ")
    more = MORE.fullmatch(words[-1])
    if more:
        words[-1] = more.group(1)
    pairs = [FIGURE.fullmatch(word) for word in words]
    if not all(pairs):
        return None
    return {pair.group(1): pair.group(2) for pair in pairs}, int(more.group(2)) if more else 0


def row_result(name, status, text):
    if status == "not measured":
        return Row(name, status, reason=text)
    word = status.removesuffix(" on the schematic")
    if word not in STATUSES:
        raise DataError(f"row {name} has an unknown status '{status}'")
    match = RESULT.fullmatch(text)
    if not match:
        raise DataError(f"row {name}: unparsed result '{text}'")
    return Row(name, word, float(match.group(1)), match.group(2) or "", match.group(3), match.group(4))


def read_log(path, benches):
    """One crossing from the printed output of signoff sim, named by the file's stem."""
    path = Path(path)
    try:
        lines = [line.rstrip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    crossing = Crossing(path.stem)
    closed = False
    for number_of_line, line in enumerate(lines, 1):
        place = f"{path}:{number_of_line}"
        row = ROW_LINE.fullmatch(line)
        bench = BENCH_LINE.fullmatch(line)
        if line.startswith(CLOSING):
            closed = True
        elif row:
            result = row_result(*row.groups())
            crossing.rows.append(result)
            if result.status == "not measured":
                crossing.errors.append(f"row {result.name} not measured: {result.reason}")
        elif bench:
            name, where, text = bench.groups()
            if where.split()[0] != crossing.name:
                raise DataError(f"{place}: a run at {where.split()[0]} in the log of {crossing.name}")
            found = figure_list(text)
            if found is None:
                crossing.errors.append(f"{name} at {where} failed: {text}")
                continue
            figures, crossing.left_out[name, where] = found
            missing = [key for key, value in figures.items() if number(value) is None]
            if missing:
                crossing.errors.append(f"{name} at {where} gave no value for {', '.join(missing)}")
            crossing.figures[name, where] = {key: value for key, value in figures.items() if key not in missing}
        else:
            raise DataError(f"{place}: unparsed line '{line}'")
    if not closed:
        crossing.errors.append("signoff sim did not finish (no closing line)")
    ran = {name for name, _ in crossing.figures}
    for name in benches:
        if name not in ran and not any(error.startswith(f"{name} at ") for error in crossing.errors):
            crossing.errors.append(f"{name} printed no figures")
    return crossing


def report(crossings):
    lines = []
    for crossing in crossings:
        lines.append(crossing.name)
        for (bench, where), figures in crossing.figures.items():
            label = " ".join([bench, *where.split()[1:]])
            more = crossing.left_out[bench, where]
            lines.append(f"  {label}: " + ", ".join(f"{key}={value}" for key, value in figures.items())
                         + f" and {more} more in its run folder" * bool(more))
        for row in crossing.rows:
            lines.append(f"  row {row.name}: {row.text()}")
        lines.append("")

    names = list(dict.fromkeys(row.name for crossing in crossings for row in crossing.rows))
    header = ["row", *(crossing.name for crossing in crossings)]
    table = [header]
    for name in names:
        cells = [name]
        for crossing in crossings:
            found = [row for row in crossing.rows if row.name == name]
            if not found:
                cells.append("-")
            elif found[0].value is None:
                cells.append("not measured")
            else:
                cells.append(f"{found[0].value:.4g}" + " missed" * (found[0].status == "missed"))
        table.append(cells)
    widths = [max(len(cells[k]) for cells in table) for k in range(len(header))]
    for cells in table:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())

    missed = [row for crossing in crossings for row in crossing.rows if row.status == "missed"]
    if missed:
        lines.append("")
        lines.append("missed rows:")
        for row in missed:
            lines.append(f"  {row.name} at {row.where}: {row.text()}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.crossings")
    parser.add_argument("logs", nargs="+", help="printed output of signoff sim, one file a crossing, named CROSSING.log")
    parser.add_argument("--benches", required=True, help="benches that every crossing must have run, with commas")
    args = parser.parse_args(argv)
    benches = [name for name in args.benches.split(",") if name]
    try:
        if not benches:
            raise DataError("no benches given")
        crossings = [read_log(path, benches) for path in args.logs]
    except DataError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(report(crossings))
    errors = [f"{crossing.name}: {error}" for crossing in crossings for error in crossing.errors]
    for error in errors:
        print(f"crossings: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
