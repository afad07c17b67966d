import argparse
import csv
import os
import sys

import numpy as np

from measure import model
from measure.loopbench import environment, netlist_part, run_ngspice, write_deck
from measure.spicedata import DataError, column, emit, read_table

PERIOD = 400e-9
RESET = 100e-9
STEP_DELAY = 5e-9
EDGE = 2e-9
PRE_FRAMES = 2
GATE_LEVEL = 2.6
RELTOL = 1e-6


def interleaved(count):
    """Level indices in an order that jumps across the range, so that each frame follows a distant level."""
    stride = next(s for s in range(count // 2 + 1, count) if np.gcd(s, count) == 1)
    return [(k * stride) % count for k in range(count)]


def frame_sources(steps):
    """Clock and column gate sources for pre-roll frames and then one frame a gate step.

    The clock is high for the reset phase of each frame; the gate of the inn column falls by its step 5 ns
    after the clock falls and returns to its reset level 5 ns after the next frame begins.
    """
    frames = PRE_FRAMES + len(steps)
    clock = ["0 {vdd}"]
    for k in range(frames):
        start = k * PERIOD
        clock += [f"{(start + RESET) * 1e9:g}n {{vdd}}", f"{(start + RESET + 1e-9) * 1e9:g}n 0",
                  f"{(start + PERIOD) * 1e9:g}n 0"]
        if k < frames - 1:
            clock.append(f"{(start + PERIOD + 1e-9) * 1e9:g}n {{vdd}}")
    gate = [f"0 {GATE_LEVEL:g}"]
    for k, step in enumerate(steps, start=PRE_FRAMES):
        fall = k * PERIOD + RESET + STEP_DELAY
        rise = (k + 1) * PERIOD + STEP_DELAY
        level = GATE_LEVEL - step
        gate += [f"{fall * 1e9:g}n {GATE_LEVEL:g}", f"{(fall + EDGE) * 1e9:g}n {level:.6g}"]
        if k < frames - 1:
            gate += [f"{rise * 1e9:g}n {level:.6g}", f"{(rise + EDGE) * 1e9:g}n {GATE_LEVEL:g}"]
    return (f"vclk clkpattern 0 pwl({' '.join(clock)})", f"vgaten gaten 0 pwl({' '.join(gate)})",
            frames * PERIOD)


def sequence_lines(lines, clock, gate):
    out = []
    found = set()
    for line in lines:
        words = line.split()
        if words[:1] == ["vclk"]:
            out.append(clock)
            found.add("vclk")
        elif words[:1] == ["vgaten"]:
            out.append(gate)
            found.add("vgaten")
        else:
            out.append(line)
    if found != {"vclk", "vgaten"}:
        raise DataError("a settling deck must hold one vclk and one vgaten line")
    return out


def samples(time, vin, vout, frames):
    """Input change from the end of reset to the end of amplify, and the output there, of each frame."""
    inputs, outputs = [], []
    for k in range(PRE_FRAMES, frames):
        reset_end = k * PERIOD + RESET - 1e-9
        amplify_end = (k + 1) * PERIOD - 1e-9
        if amplify_end > time[-1]:
            raise DataError(f"the run stops at {time[-1] * 1e9:g} ns, before frame {k} ends")
        inputs.append(np.interp(amplify_end, time, vin) - np.interp(reset_end, time, vin))
        outputs.append(np.interp(amplify_end, time, vout))
    return np.array(inputs), np.array(outputs)


def straight_line(inputs, outputs):
    """Gain of the best straight line through the transfer, and the largest deviation from it."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.shape != outputs.shape or len(inputs) < 3:
        raise DataError("the transfer needs three points or more")
    order = np.argsort(inputs)
    if not np.all(np.diff(outputs[order]) > 0):
        raise DataError("the output does not rise with the input at every level")
    gain, offset = np.polyfit(inputs, outputs, 1)
    deviation = outputs - (gain * inputs + offset)
    return gain, float(np.max(np.abs(deviation)))


def sequence_run(folder, label, header, netlist, steps, osdi=None, card=()):
    bench, range_params = model.SETTLE_RUNS[label]
    title, lines, control = netlist_part(bench)
    clock, gate, stop = frame_sources(steps)
    # the deviations are tens of microvolts; the settling decks' reltol of 1e-4 allows errors of that order
    lines = sequence_lines(lines, clock, gate) + [f".options reltol={RELTOL:g}"]
    run = [".control"]
    if osdi is not None:
        # an osdi file loads before the netlist is read only through pre_osdi in the deck
        run.append(f"pre_osdi {osdi}")
        lines = model.model_lines(lines, list(card))
    run += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"tran 0.5n {stop * 1e9:g}n uic",
            "let vout = v(outp)-v(outn)", "let vin = v(inp)-v(inn)", "wrdata sequence.txt vout vin", "rusage all",
            ".endc", ".end"]
    deck = os.path.basename(bench)
    # the range's code from the model bench's runs; its full_scale moves only the gate source replaced here
    write_deck(os.path.join(folder, deck), title, header, netlist, "", {**range_params, "column_scale": 1}, lines,
               run)
    run_ngspice(folder, deck)
    table = read_table(os.path.join(folder, "sequence.txt"))
    return samples(column(table, "time"), column(table, "vin"), column(table, "vout"), PRE_FRAMES + len(steps))


def write_tables(folder, rows):
    names = ["range", "source", "levels", "gain", "deviation_mv", "deviation_pct"]
    with open(os.path.join(folder, "linearity.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for row in rows:
            writer.writerow([row["range"], row["source"], row["levels"], f"{row['gain']:.5f}",
                             f"{row['deviation_mv']:.4f}", f"{row['deviation_pct']:.5f}"])
    with open(os.path.join(folder, "linearity.txt"), "w") as handle:
        handle.write(f"{'range':<6} {'source':<26} {'levels':>6} {'gain':>8} {'deviation mV':>13} {'% of fs':>9}\n")
        for row in rows:
            handle.write(f"{row['range']:<6} {row['source']:<26} {row['levels']:>6} {row['gain']:>8.4f} "
                         f"{row['deviation_mv']:>13.3f} {row['deviation_pct']:>9.4f}\n")


def parse_scales(text):
    scales = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name not in model.SETTLE_RUNS or not value:
            raise DataError(f"full scale '{item}' is not of the form {'=STEP, '.join(model.SETTLE_RUNS)}=STEP")
        try:
            scales[name] = float(value)
        except ValueError:
            raise DataError(f"full scale '{item}' is not a number") from None
        if not scales[name] > 0:
            raise DataError(f"full scale '{item}' is not a positive gate step")
    if set(scales) != set(model.SETTLE_RUNS):
        raise DataError(f"give the full-scale gate step of every range ({', '.join(model.SETTLE_RUNS)})")
    return scales


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.linearity")
    parser.add_argument("--full-scale", required=True,
                        help="gate step of the column for a full-scale output in each range, as g1=V,g4=V,g8=V")
    parser.add_argument("--output-full-scale", type=float, default=1.0, help="output difference at full scale")
    parser.add_argument("--model-levels", type=int, default=64)
    parser.add_argument("--check-levels", type=int, default=9)
    args = parser.parse_args(argv)
    try:
        scales = parse_scales(args.full_scale)
        if args.model_levels < 3 or args.check_levels < 3:
            raise DataError("a transfer needs three levels or more")
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        fit = model.fit_model(folder, header, netlist)
        rows = []
        for label in model.SETTLE_RUNS:
            runs = (("model", args.model_levels, True), ("model at the check levels", args.check_levels, True),
                    ("transistors", args.check_levels, False))
            for source, count, with_model in runs:
                steps = [scales[label] * k / (count - 1) for k in interleaved(count)]
                name = f"{label}_{source.replace(' ', '_')}"
                inputs, outputs = sequence_run(model.subfolder(folder, name), label, header, netlist, steps,
                                               fit["osdi"] if with_model else None, fit["card"] if with_model else ())
                gain, deviation = straight_line(inputs, outputs)
                rows.append({"range": label, "source": source, "levels": count, "gain": gain,
                             "deviation_mv": deviation * 1e3,
                             "deviation_pct": 100 * deviation / args.output_full_scale})
        write_tables(folder, rows)
        for row in rows:
            key = f"{row['range']}_{row['source'].replace(' ', '_')}"
            emit(f"gain_{key}", row["gain"])
            emit(f"deviation_{key}_mv", row["deviation_mv"])
    except (DataError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
