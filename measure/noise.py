import argparse
import fnmatch
import math
import sys

import numpy as np

from measure.frame import sample
from measure.spicedata import DataError, column, emit, read_table, run_file

TOTAL = "onoise_spectrum"
# vectors of the injection transient, and its frame timing in ns
X_NODES = ("v(xdut.xp)", "v(xdut.xn)")
OUTPUT_NODES = ("v(outp)", "v(outn)")
PERIOD_NS, RESET_NS, END_GUARD_NS = 400, 100, 1
# the injected steps must stand well clear of the frame-to-frame drift, tens of microvolts at x
SMALLEST_STEP = 0.5e-3


def integrate_power(frequency, density):
    """Integral of a power density (V^2/Hz) taken as a power law between points, as ngspice does."""
    if len(frequency) < 2 or np.any(frequency <= 0) or not np.all(np.diff(frequency) > 0):
        raise DataError("frequency must be positive and increasing over at least two points")
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = frequency[k], frequency[k + 1]
        p1, p2 = density[k], density[k + 1]
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        slope = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def excluded_names(table, patterns):
    """Device contributions matched by the patterns, without their own generator parts."""
    contributions = [name for name in table if name.startswith("onoise_") and name != TOTAL]
    chosen = []
    for pattern in patterns:
        matched = [name for name in contributions if fnmatch.fnmatchcase(name, pattern)]
        if not matched:
            raise DataError(f"no noise contribution matches {pattern}")
        chosen.extend(name for name in matched if name not in chosen)
    return [name for name in chosen if not any(name.startswith(other + "_") for other in chosen)]


def output_noise(name, patterns):
    """Integrated output noise of one .noise run in V rms, and the part left out."""
    table = read_table(run_file(name))
    frequency = column(table, "frequency").real
    total = column(table, TOTAL)
    if np.iscomplexobj(total) or np.any(total < 0):
        raise DataError(f"{name}: {TOTAL} is not a real, non-negative density")
    power = total ** 2
    left_out = np.zeros_like(power)
    for device in excluded_names(table, patterns):
        left_out += column(table, device) ** 2
    kept = power - left_out
    if np.any(kept < -1e-6 * power):
        raise DataError(f"{name}: the left-out contributions exceed the total")
    kept = np.clip(kept, 0, None)
    return math.sqrt(integrate_power(frequency, kept)), math.sqrt(integrate_power(frequency, left_out))


def reset_ratio(time, x, out, first, period, reset, end_guard):
    """Ratio from the virtual ground at the end of reset to the output at the end of the next amplify phase.

    The bench raises x by a known amount in the reset phase of the frame at first and lowers it as much in
    the next one, and removes it as soon as the reset switch has opened, as a noise sample at x is
    frozen; the output at the end of each following amplify phase moves by the ratio times the step at x.
    Returns the ratio and the step at x in V.
    """
    if time[-1] <= time[0] or not np.all(np.diff(time) >= 0):
        raise DataError("time does not increase")
    step = sample(time, x, first + reset - end_guard) - sample(time, x, first + period + reset - end_guard)
    if step < SMALLEST_STEP:
        raise DataError(f"x moves by only {step * 1e3:.3f} mV between the two injected reset phases, "
                        f"where the first raises it")
    ratio = (sample(time, out, first + period - end_guard) - sample(time, out, first + 2 * period - end_guard)) / step
    if ratio <= 0:
        raise DataError(f"the output moves against x (ratio {ratio:.3g}), where the crossed feedback makes it follow")
    return ratio, step


def transient_ratio(name, first):
    table = read_table(run_file(name))
    x = column(table, X_NODES[0]) - column(table, X_NODES[1])
    out = column(table, OUTPUT_NODES[0]) - column(table, OUTPUT_NODES[1])
    return reset_ratio(column(table, "time"), x, out, first, PERIOD_NS * 1e-9, RESET_NS * 1e-9, END_GUARD_NS * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.noise")
    parser.add_argument("amplify_file", help="wrdata file of the amplify-phase .noise at the output")
    parser.add_argument("reset_file", help="wrdata file of the reset-phase .noise at the virtual ground")
    ratio = parser.add_mutually_exclusive_group(required=True)
    ratio.add_argument("--reset-gain", type=float, help="K, from the virtual ground to the output")
    ratio.add_argument("--reset-transient", metavar="FILE",
                       help="wrdata file of the injection transient, from which K is measured")
    parser.add_argument("--first-ns", type=float, default=800,
                        help="start of the first injected frame of the transient")
    parser.add_argument("--gain", type=float, required=True, help="G, from the input to the output")
    parser.add_argument("--exclude", action="append", default=[], metavar="PATTERN",
                        help="noise contribution to leave out in both runs, such as 'onoise_n.xcolumn*'")
    args = parser.parse_args(argv)
    try:
        if args.gain <= 0 or (args.reset_gain is not None and args.reset_gain <= 0):
            raise DataError("--gain and --reset-gain must be positive")
        if args.reset_transient is not None:
            reset_gain, x_step = transient_ratio(args.reset_transient, args.first_ns * 1e-9)
        else:
            reset_gain, x_step = args.reset_gain, None
        amplify, amplify_left_out = output_noise(args.amplify_file, args.exclude)
        reset, reset_left_out = output_noise(args.reset_file, args.exclude)
        output = math.hypot(amplify, reset_gain * reset)
        print("input_uvrms is an estimate from .noise: ngspice has no periodic noise analysis")
        emit("input_uvrms", output / args.gain * 1e6)
        emit("amplify_output_uvrms", amplify * 1e6)
        emit("reset_virtual_ground_uvrms", reset * 1e6)
        emit("reset_output_uvrms", reset_gain * reset * 1e6)
        if x_step is not None:
            emit("reset_ratio", reset_gain)
            emit("reset_x_step_mv", abs(x_step) * 1e3)
        if args.exclude:
            emit("left_out_amplify_output_uvrms", amplify_left_out * 1e6)
            emit("left_out_reset_virtual_ground_uvrms", reset_left_out * 1e6)
    except DataError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
