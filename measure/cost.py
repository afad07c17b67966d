import argparse
import re
import sys
from pathlib import Path

from measure.spicedata import DataError

# the lines of ngspice's rusage that are counted; a block must give every one
COUNTS = {"timepoints": "Transient timepoints", "iterations": "Total iterations",
          "seconds": "Total analysis time (seconds)"}
LINE = re.compile(r"(Transient timepoints|Total iterations|Total analysis time \(seconds\))\s*=\s*(.*?)\s*$")
CIRCUIT = "Circuit: "


def blocks(text, name):
    """The counts of each rusage block of an ngspice log, in order.

    A block is read from its 'Total iterations' line to its 'Total analysis time' line, and every
    count must appear once in it.
    """
    found = []
    current = None
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        label, value = match.groups()
        key = next(key for key, text in COUNTS.items() if text == label)
        if key == "iterations":
            if current is not None:
                raise DataError(f"{name}: a rusage block ends without its analysis time")
            current = {}
        elif current is None:
            raise DataError(f"{name}: '{label}' outside a rusage block")
        if key in current:
            raise DataError(f"{name}: '{label}' twice in one rusage block")
        try:
            current[key] = float(value)
        except ValueError as error:
            raise DataError(f"{name}: unparsed count '{line.strip()}'") from error
        if key == "seconds":
            if set(current) != set(COUNTS):
                raise DataError(f"{name}: a rusage block without {', '.join(sorted(set(COUNTS) - set(current)))}")
            found.append(current)
            current = None
    if current is not None:
        raise DataError(f"{name}: the last rusage block is cut off")
    return found


def read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error


def text_cost(text, name):
    """Time points, iterations and analysis seconds of one ngspice log.

    The decks print rusage before every reset and at the end of their control section, and ngspice's
    counters restart at a reset, so each block closes a segment of the run and the blocks add up.
    """
    found = blocks(text, name)
    if not found:
        raise DataError(f"{name}: an ngspice log without rusage")
    return {key: sum(block[key] for block in found) for key in COUNTS}


def log_cost(path):
    return text_cost(read_log(path), path)


def is_ngspice_log(text):
    return any(line.startswith(CIRCUIT) for line in text.splitlines())


def folder_cost(folder):
    """Cost of each bench of a signoff output folder: {bench: [runs, timepoints, iterations, seconds]}.

    Runs lie in spec/BENCH/RUN/ under the folder, and a planted fault's in faults/FAULT/run/spec/BENCH/RUN/,
    counted as FAULT:BENCH; a run is one folder, however many ngspice logs it holds.
    """
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise DataError(f"{folder}: no spec folder")
    faults = sorted(Path(folder).glob("faults/*/run/spec"))
    folders = [("", spec)] + [(f"{path.parents[1].name}:", path) for path in faults]
    costs = {}
    for prefix, spec in folders:
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            add_bench(costs, prefix + bench.name, bench)
    if not costs:
        raise DataError(f"{folder}: no run")
    return costs


def add_bench(costs, name, bench):
    for run in sorted(path for path in bench.iterdir() if path.is_dir()):
        logs = []
        for path in sorted(run.rglob("*.log")):
            text = read_log(path)
            if is_ngspice_log(text):
                logs.append((path, text))
        if not logs:
            raise DataError(f"{run}: no ngspice log")
        total = costs.setdefault(name, [0, 0, 0, 0.0])
        total[0] += 1
        for path, text in logs:
            cost = text_cost(text, path)
            total[1] += int(cost["timepoints"])
            total[2] += int(cost["iterations"])
            total[3] += cost["seconds"]


def report(costs):
    header = ("bench", "runs", "time points", "iterations", "cpu s")
    lines = [header]
    totals = [0, 0, 0, 0.0]
    for bench, (runs, timepoints, iterations, seconds) in sorted(costs.items()):
        lines.append((bench, str(runs), str(timepoints), str(iterations), f"{seconds:.0f}"))
        for k, value in enumerate((runs, timepoints, iterations, seconds)):
            totals[k] += value
    lines.append(("total", str(totals[0]), str(totals[1]), str(totals[2]), f"{totals[3]:.0f}"))
    widths = [max(len(line[k]) for line in lines) for k in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) if k else cell.ljust(width) for k, (cell, width)
                               in enumerate(zip(line, widths))) for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.cost",
                                     description="ngspice's time points, iterations and analysis seconds of a "
                                                 "signoff run, bench by bench")
    parser.add_argument("folders", nargs="+", help="output folders of signoff run or signoff sim")
    args = parser.parse_args(argv)
    try:
        costs = {}
        for folder in args.folders:
            for bench, cost in folder_cost(folder).items():
                total = costs.setdefault(bench, [0, 0, 0, 0.0])
                for k, value in enumerate(cost):
                    total[k] += value
    except DataError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    print(report(costs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
