import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from measure.spicedata import DataError

ROWS = ["settle_g1", "settle_g4", "stage_settle_g1", "stage_settle_g4", "recovery_g4", "memory_g1", "memory_g4",
        "noise_g4", "pm_g1", "pm_g4", "pm_reset", "pm_cm", "gain_error_g4", "offset_g1", "offset_g4"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RATIO_LINE = re.compile(rf"reset_ratio = ({NUMBER})")
SWITCH_LINE = re.compile(rf"(reset_ff|group_ff)\s*=\s*({NUMBER})")

# cap_cmim of the kit: 1.5 fF/um2 scaled by the corner's cap setting, and 0.04 fF/um of edge
# (cornerCAP.lib and capacitors_mod.lib of the kit's ngspice models)
AREA_FF_PER_UM2 = {"typ": 1.5, "wcs": 1.65, "bcs": 1.35}
EDGE_FF_PER_UM = 0.04
# Cs is 8 units and the gain-4 feedback capacitor 2
SAMPLING_UNITS, FEEDBACK_UNITS_G4 = 8, 2


def unit_capacitance(side_um, cap="typ"):
    """A square cap_cmim unit in fF."""
    if cap not in AREA_FF_PER_UM2:
        raise DataError(f"unknown cap setting {cap}")
    return AREA_FF_PER_UM2[cap] * side_um ** 2 + EDGE_FF_PER_UM * 4 * side_um


def read_config(path):
    """Each row's bound (min or max) and each corner's cap setting, from a configuration and its includes."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{path}: {error}") from error
    bounds, caps = {}, {}
    # an include is named from the project's root, as signoff reads it
    if config.get("include"):
        bounds, caps = read_config(config["include"])
    for row in config.get("spec", []):
        if "min" in row:
            bounds[row["name"]] = ("min", row["min"])
        elif "max" in row:
            bounds[row["name"]] = ("max", row["max"])
    for corner in config.get("corner", []):
        caps[corner["name"]] = corner.get("cap", "typ")
    return bounds, caps


def read_values(path):
    """Rows of signoff's values.csv as {row: {where: value}}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DataError(f"{path}: not a values table")
            table = {}
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise DataError(f"{path}: unparsed value in row {line.get('row')}") from error
                table.setdefault(line["row"], {})[line["where"]] = value
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    return table


def corner_of(where):
    """The corner of a values.csv 'where', which may add the run's settings after it."""
    return where.split(",")[0].split()[0]


def worst(values, bound):
    """The worst value of a row over its runs and where it lies."""
    kind, _ = bound
    pick = min if kind == "min" else max
    where = pick(values, key=values.get)
    return values[where], where


def reset_ratios(folder):
    """reset_ratio of each corner's noise run, from the command logs under the run folder."""
    ratios = {}
    for log in sorted(Path(folder).glob("spec/noise_g4/*/command.log")):
        found = RATIO_LINE.findall(log.read_text())
        if len(found) != 1:
            raise DataError(f"{log}: expected one reset_ratio line, found {len(found)}")
        ratios[log.parent.name] = float(found[0])
    if not ratios:
        raise DataError(f"{folder}: no noise run with a reset_ratio")
    return ratios


def switch_coupling(path):
    """The off switches' coupling from x to its own output in fF: the reset switch and one group switch."""
    try:
        found = dict(SWITCH_LINE.findall(Path(path).read_text()))
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    if set(found) != {"reset_ff", "group_ff"}:
        raise DataError(f"{path}: expected reset_ff and group_ff")
    return {name: float(value) for name, value in found.items()}


def allowance(side_um, cap, gain_error_g4_pct):
    """One-sided coupling from x to its own feedback output that moves the gain-8 gain by 1%, in fF.

    At gain 8 the feedback capacitor is one unit, so a coupling c moves the gain by c/Cu. What is left of
    the 1% is what the finite loop gain does not take: 1/(A beta) at gain 8 is the gain-4 error times
    beta4/beta8 = 2 (9 Cu + Cx) / (10 Cu + Cx), under 2, so twice the measured gain-4 error bounds it.
    """
    return (1 - 2 * gain_error_g4_pct) / 100 * unit_capacitance(side_um, cap)


def sweep_point(folder, bounds, caps):
    """The figures of one unit capacitor from its sweep folder, named by the unit's side in um."""
    folder = Path(folder)
    try:
        side = float(folder.name)
    except ValueError as error:
        raise DataError(f"{folder}: the folder must be named by the unit's side in um") from error
    values = read_values(folder / "run" / "spec" / "values.csv")
    missing = [row for row in ROWS if row not in values]
    if missing:
        raise DataError(f"{folder}: no figure for {', '.join(missing)}")
    figures = {row: worst(values[row], bounds[row]) for row in ROWS}
    errors = {corner_of(where): error for where, error in values["gain_error_g4"].items()}
    unknown = set(errors) - set(caps)
    if unknown:
        raise DataError(f"{folder}: unknown corner {', '.join(sorted(unknown))}")
    allowances = {corner: allowance(side, caps[corner], error) for corner, error in errors.items()}
    ratios = reset_ratios(folder / "run")
    stray = {}
    for corner, ratio in ratios.items():
        if corner not in caps:
            raise DataError(f"{folder}: unknown corner {corner}")
        stray[corner] = (ratio - SAMPLING_UNITS / FEEDBACK_UNITS_G4) * FEEDBACK_UNITS_G4 * unit_capacitance(
            side, caps[corner])
    return {"side": side, "unit_ff": unit_capacitance(side), "figures": figures,
            "allowance": worst(allowances, ("min", 0)), "ratio": worst(ratios, ("max", 0)),
            "stray": worst(stray, ("max", 0))}


def choose(points, noise_bound, estimate):
    """The smallest unit whose noise is within the bound and whose gain-8 allowance is twice the estimate."""
    fitting = [point for point in points
               if point["figures"]["noise_g4"][0] <= noise_bound and point["allowance"][0] >= 2 * estimate]
    return min(fitting, key=lambda point: point["side"]) if fitting else None


def table(points, bounds, estimate):
    points = sorted(points, key=lambda point: point["side"])
    header = ["figure", *(f"Cu {point['unit_ff']:.1f} fF" for point in points)]
    lines = [header]
    for row in ROWS:
        kind, limit = bounds[row]
        cells = [f"{row} ({'min' if kind == 'min' else 'max'} {limit:g})"]
        for point in points:
            value, where = point["figures"][row]
            met = value >= limit if kind == "min" else value <= limit
            cells.append(f"{value:.4g} {corner_of(where)}" + ("" if met else " missed"))
        lines.append(cells)
    lines.append(["reset ratio, largest", *(f"{p['ratio'][0]:.4g} {p['ratio'][1]}" for p in points)])
    lines.append(["Cx in fF, largest", *(f"{p['stray'][0]:.0f} {p['stray'][1]}" for p in points)])
    lines.append(["gain-8 allowance in fF, least", *(f"{p['allowance'][0]:.3f} {p['allowance'][1]}" for p in points)])
    lines.append(["coupling estimate in fF", *(f"{estimate:.3f}" for _ in points)])
    widths = [max(len(cells[k]) for cells in lines) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in lines[1:]]
    text.append(rule)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.capacitance")
    parser.add_argument("folders", nargs="+", help="one sweep folder a unit, named by its side in um")
    parser.add_argument("--config", required=True, help="the stage's configuration, for the rows' limits")
    parser.add_argument("--switch-log", required=True, help="run.log of the switch_coupling bench")
    parser.add_argument("--link-ff", type=float, required=True,
                        help="estimated coupling of the link from x to the core to its own output")
    parser.add_argument("--noise-bound", type=float, default=210, help="noise_g4 bound for the choice, in uV")
    args = parser.parse_args(argv)
    try:
        bounds, caps = read_config(args.config)
        missing = [row for row in ROWS if row not in bounds]
        if missing:
            raise DataError(f"{args.config} has no row {', '.join(missing)}")
        switches = switch_coupling(args.switch_log)
        # in gain 8 two group switches sit between x and groups tied to its output, and the reset switch
        # stands between x and that output
        estimate = switches["reset_ff"] + 2 * switches["group_ff"] + args.link_ff
        points = [sweep_point(folder, bounds, caps) for folder in args.folders]
        print(table(points, bounds, estimate))
        chosen = choose(points, args.noise_bound, estimate)
        if chosen is None:
            print(f"no unit keeps noise_g4 within {args.noise_bound:g} uV and the gain-8 allowance at "
                  f"twice {estimate:.3f} fF at every corner")
        else:
            print(f"chosen: Cu {chosen['unit_ff']:.1f} fF, side {chosen['side']:g} um")
    except DataError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
