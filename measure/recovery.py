import argparse
import sys

import numpy as np

from measure.frame import sample
from measure.spicedata import DataError, column, emit, read_table, run_file

# a falling inn raises the input difference, a falling inp lowers it
SIDES = (("inn", 1), ("inp", -1))
# frame timing of the benches, in ns
PERIOD_NS, RESET_NS, SAMPLE_NS, END_GUARD_NS = 400, 100, 3, 1


def memory(time, vin, vout, first, period, reset, sample_delay, end_guard):
    """Output at the end of each measured frame against the reference frame at first, in V.

    The reference frame is followed, for each side in turn, by a frame in which that
    side falls and by the measured frame. The side of each falling frame is checked
    on the input difference, from just after the reset switch opens to the end of amplify.
    """
    if time[-1] <= time[0] or not np.all(np.diff(time) >= 0):
        raise DataError("time does not increase")

    def end(start):
        return sample(time, vout, start + period - end_guard)

    reference = end(first)
    results = []
    for k, (side, sign) in enumerate(SIDES):
        falling = first + (2 * k + 1) * period
        opened = falling + reset + sample_delay
        step = sample(time, vin, falling + period - end_guard) - sample(time, vin, opened)
        if step * sign < 1e-3:
            direction = "raises" if sign > 0 else "lowers"
            raise DataError(f"frame at {falling * 1e9:.0f} ns moves the input by {step * 1e3:.1f} mV, "
                            f"where {side} falling {direction} it")
        results.append((side, end(falling + period) - reference))
    return reference, results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.recovery",
                                     description="output of a frame after a large frame on each side, "
                                                 "against the same frame after a zero frame")
    parser.add_argument("data", help="wrdata file with time, vin and vout")
    parser.add_argument("--first-ns", type=float, required=True, help="start of the reference frame")
    parser.add_argument("--period-ns", type=float, default=PERIOD_NS)
    parser.add_argument("--reset-ns", type=float, default=RESET_NS)
    parser.add_argument("--sample-ns", type=float, default=SAMPLE_NS, help="after clk falls, before the column moves")
    parser.add_argument("--end-guard-ns", type=float, default=END_GUARD_NS)
    args = parser.parse_args(argv)
    try:
        table = read_table(run_file(args.data))
        time = column(table, "time")
        reference, results = memory(time, column(table, "vin"), column(table, "vout"),
                                    args.first_ns * 1e-9, args.period_ns * 1e-9, args.reset_ns * 1e-9,
                                    args.sample_ns * 1e-9, args.end_guard_ns * 1e-9)
        emit("reference_mv", reference * 1e3)
        for side, error in results:
            emit(f"after_{side}_mv", abs(error) * 1e3)
        emit("error_mv", max(abs(error) for _, error in results) * 1e3)
    except DataError as error:
        print(f"recovery: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
