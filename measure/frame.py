import argparse
import sys

import numpy as np

from measure.spicedata import DataError, column, emit, read_table, run_file


def sample(time, values, at):
    if at < time[0] or at > time[-1]:
        raise DataError(f"sample time {at * 1e9:.1f} ns lies outside the run")
    return float(np.interp(at, time, values))


def frame_errors(time, vin, vout, starts, gains, reset, sample_delay, end_guard, period):
    """Output error of each frame against its gain times the input change.

    The input is sampled just after the reset switch opens and at the end of
    amplify; the output at the end of amplify, so the stored offset counts.
    """
    errors = []
    for start, gain in zip(starts, gains):
        opened = start + reset + sample_delay
        end = start + period - end_guard
        step = sample(time, vin, end) - sample(time, vin, opened)
        if abs(step) < 1e-3:
            raise DataError(f"frame at {start * 1e9:.0f} ns has no input step")
        expected = gain * step
        error = (sample(time, vout, end) - expected) / abs(expected) * 100
        errors.append((step, error))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="frame error of the column amplifier")
    parser.add_argument("data")
    parser.add_argument("--first-ns", type=float, required=True)
    parser.add_argument("--gains", required=True, help="gain of each frame, comma separated")
    parser.add_argument("--period-ns", type=float, default=400)
    parser.add_argument("--reset-ns", type=float, default=100)
    parser.add_argument("--sample-ns", type=float, default=3, help="after clk falls, before the column moves")
    parser.add_argument("--end-guard-ns", type=float, default=1)
    args = parser.parse_args(argv)
    path = run_file(args.data)
    try:
        gains = [float(gain) for gain in args.gains.split(",")]
        if not all(gain > 0 for gain in gains):
            raise DataError(f"gains {args.gains} must all be positive")
        table = read_table(path)
        time = column(table, "time")
        starts = [(args.first_ns + k * args.period_ns) * 1e-9 for k in range(len(gains))]
        errors = frame_errors(time, column(table, "vin"), column(table, "vout"), starts, gains,
                              args.reset_ns * 1e-9, args.sample_ns * 1e-9,
                              args.end_guard_ns * 1e-9, args.period_ns * 1e-9)
        for k, (step, error) in enumerate(errors):
            emit(f"step{k}_mv", step * 1e3)
            emit(f"error{k}_pct", error)
        emit("error_pct", max(abs(error) for _, error in errors))
    except (DataError, ValueError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
