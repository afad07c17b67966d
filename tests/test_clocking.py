import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from support import run_module

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
FIRST = 20e-9
FRAME = 400e-9
RESET = 100e-9
FRAMES = 6
NS = 1e-9
EDGE = 0.4 * NS

# names in the wrdata file where they differ from the role
VECTORS = {"eq": "v(xdut.eq)", "eqb": "v(xdut.eqb)"}
NAMES = ["clk", "range0", "range1", "vdd", "ph1", "ph1b", "ph2", "ph2b", "g1", "g1b", "g8", "g8b",
         "use1", "use1b", "tie1", "tie1b", "use6", "use6b", "tie6", "tie6b", "rl4", "rl8", "eq", "eqb"]

# synthetic timing after each clk edge, in ns at vdd/2
TIMING = {
    "ph2_fall": 0.6,
    "ph2b_rise": 0.7,
    "ph1_rise": 2.7,
    "ph1b_fall": 2.8,
    "ph1_fall": 0.8,
    "ph1b_rise": 0.9,
    "ph2_rise": 3.1,
    "ph2b_fall": 3.2,
    "eq_rise": 3.0,
    "eqb_fall": 3.1,
    "eq_fall": 12.0,
    "eqb_rise": 12.1,
}
# range lines after ph1 rises: the latch outputs, then the gates of the switch that turns off, then
# those of the switch that turns on; the rl selects after the ph2b edges
LATCH_MOVE = 0.6
OFF_MOVES = (1.2, 1.4)
ON_MOVES = (2.2, 2.4)
SELECT_ON = 0.5
SELECT_OFF = 0.3

LATCH = {"g1": {1}, "g1b": {4, 8}, "g8": {8}, "g8b": {1, 4}}
GROUPS = {"group1": (("use1", "use1b"), ("tie1", "tie1b"), {1, 4}), "group6": (("use6", "use6b"), ("tie6", "tie6b"), {1})}
SELECTS = {"rl4": {4, 8}, "rl8": {8}}


def rise(k):
    return FIRST + k * FRAME


def fall(k):
    return rise(k) + RESET


def ph1_on(k, shifts):
    return rise(k) + (TIMING["ph1_rise"] + shifts.get((k, "ph1_rise"), 0.0)) * NS


def ramp_points(start_level, changes, width):
    points = [(0.0, start_level)]
    level = start_level
    for change in sorted(changes):
        moment, new = change[:2]
        span = change[2] if len(change) > 2 else width
        points += [(moment - span / 2, level), (moment + span / 2, new)]
        level = new
    return points


def phases(shifts, slopes, missing):
    """Edge lists of the four phase lines. shifts maps (frame, edge name) to an extra delay in ns,
    slopes to a ramp width in ns; missing lists frames without a phase 2 pulse."""

    def change(k, name, clk_edge, level):
        moment = clk_edge + (TIMING[name] + shifts.get((k, name), 0.0)) * NS
        if (k, name) in slopes:
            return moment, level, slopes[k, name] * NS
        return moment, level

    lines = {"ph1": [], "ph1b": [], "ph2": [], "ph2b": []}
    for k in range(FRAMES + 1):
        lines["ph2"].append(change(k, "ph2_fall", rise(k), 0.0))
        lines["ph2b"].append(change(k, "ph2b_rise", rise(k), VDD))
        lines["ph1"].append(change(k, "ph1_rise", rise(k), VDD))
        lines["ph1b"].append(change(k, "ph1b_fall", rise(k), 0.0))
        if k == FRAMES:
            break
        lines["ph1"].append(change(k, "ph1_fall", fall(k), 0.0))
        lines["ph1b"].append(change(k, "ph1b_rise", fall(k), VDD))
        if k not in missing:
            lines["ph2"].append(change(k, "ph2_rise", fall(k), VDD))
            lines["ph2b"].append(change(k, "ph2b_fall", fall(k), 0.0))
    return lines


def equalizer(shifts, missing, extra):
    """Edge lists of eq and eqb: a pulse after each rising clk edge except in the frames that missing lists,
    and the extra pulses, each (frame, start, stop) in ns after the rising clk edge."""

    def change(k, name, level):
        return rise(k) + (TIMING[name] + shifts.get((k, name), 0.0)) * NS, level

    lines = {"eq": [], "eqb": []}
    for k in range(FRAMES + 1):
        if k in missing:
            continue
        lines["eq"] += [change(k, "eq_rise", VDD), change(k, "eq_fall", 0.0)]
        lines["eqb"] += [change(k, "eqb_fall", 0.0), change(k, "eqb_rise", VDD)]
    for k, start, stop in extra:
        lines["eq"] += [(rise(k) + start * NS, VDD), (rise(k) + stop * NS, 0.0)]
        lines["eqb"] += [(rise(k) + start * NS, 0.0), (rise(k) + stop * NS, VDD)]
    return lines


def range_lines(gains, start_gain, shifts, missing, moves, group_gains, select_gains, held):
    """Start level and changes of every range line. gains lists the gain of each frame from frame 0;
    moves maps (line, frame) to its move in ns after ph1 rises; group_gains and select_gains replace
    the gains that one group or rl select follows; held lists (select, frame) where an rl select stays
    high through the reset of that frame."""
    lines = {}
    for role, high in LATCH.items():
        level = VDD if start_gain in high else 0.0
        changes = []
        for k, gain in enumerate(gains):
            new = VDD if gain in high else 0.0
            if new != level:
                changes.append((ph1_on(k, shifts) + moves.get((role, k), LATCH_MOVE) * NS, new))
                level = new
        lines[role] = (VDD if start_gain in high else 0.0, changes)
    for name, (use, tie, used) in GROUPS.items():
        series = group_gains.get(name, gains)
        state = start_gain in used
        changes = {role: [] for role in use + tie}
        for k, gain in enumerate(series):
            if (gain in used) == state:
                continue
            state = gain in used
            going, coming = (tie, use) if state else (use, tie)
            for (gate, gateb), delays, on in ((going, OFF_MOVES, False), (coming, ON_MOVES, True)):
                for role, delay, level in ((gate, delays[0], VDD if on else 0.0), (gateb, delays[1], 0.0 if on else VDD)):
                    changes[role].append((ph1_on(k, shifts) + moves.get((role, k), delay) * NS, level))
        state = start_gain in used
        for role, level in ((use[0], state), (use[1], not state), (tie[0], not state), (tie[1], state)):
            lines[role] = (VDD if level else 0.0, changes[role])
    for role, high in SELECTS.items():
        series = select_gains.get(role, gains)
        changes = []
        for k, gain in enumerate(series):
            if gain not in high or k in missing or k == FRAMES:
                continue
            on = fall(k) + (TIMING["ph2b_fall"] + shifts.get((k, "ph2b_fall"), 0.0) + SELECT_ON) * NS
            off = rise(k + 1) + (TIMING["ph2b_rise"] + shifts.get((k + 1, "ph2b_rise"), 0.0) + SELECT_OFF) * NS
            if (role, k) in held and changes:
                changes.pop()
            else:
                changes.append((on, VDD))
            changes.append((off, 0.0))
        lines[role] = (0.0, changes)
    return lines


def write_case(folder, pins, gains, start_code="00", start_gain=None, shifts=None, slopes=None, missing=(),
               moves=None, group_gains=None, select_gains=None, held=(), pulses=(), drop=None, eq_missing=(),
               eq_extra=()):
    """Write a file as wrdata does. pins lists (moment, code) with the code as range1 range0; gains the gain of
    each frame; pulses lists (line, frame, ns after ph1 rises, width in ns, depth as a share of vdd)."""
    shifts = shifts or {}
    slopes = slopes or {}
    codes = [(0.0, start_code)] + sorted(pins)
    if start_gain is None:
        start_gain = 8 if start_code[0] == "1" else 4 if start_code[1] == "1" else 1
    waves = {"vdd": [(0.0, VDD)]}
    clk_changes = [(rise(k), VDD) for k in range(FRAMES + 1)] + [(fall(k), 0.0) for k in range(FRAMES)]
    waves["clk"] = ramp_points(0.0, clk_changes, NS)
    for bit, position in (("range1", 0), ("range0", 1)):
        level = VDD if start_code[position] == "1" else 0.0
        changes = []
        for moment, code in codes[1:]:
            new = VDD if code[position] == "1" else 0.0
            if new != level:
                changes.append((moment, new))
                level = new
        waves[bit] = ramp_points(VDD if start_code[position] == "1" else 0.0, changes, NS)
    outputs = range_lines(gains, start_gain, shifts, missing, moves or {}, group_gains or {}, select_gains or {},
                          set(held))
    for role, k, delay, width, depth in pulses:
        start, changes = outputs[role]
        moment = ph1_on(k, shifts) + delay * NS
        level = np.interp(moment, *zip(*ramp_points(start, changes, EDGE)))
        away = level - depth * VDD if level > VDD / 2 else level + depth * VDD
        changes += [(moment, away), (moment + width * NS, level)]
    for role, (start, changes) in outputs.items():
        waves[role] = ramp_points(start, changes, EDGE)
    for line, changes in phases(shifts, slopes, missing).items():
        start = 0.0 if line in ("ph1", "ph2b") else VDD
        waves[line] = ramp_points(start, changes, EDGE)
    for line, changes in equalizer(shifts, eq_missing, eq_extra).items():
        waves[line] = ramp_points(0.0 if line == "eq" else VDD, changes, EDGE)

    stop = rise(FRAMES) + 5 * NS
    grid = [np.arange(0.0, stop, 1 * NS), [stop]]
    for points in waves.values():
        grid.append([t for t, _ in points if 0 <= t <= stop])
    time = np.unique(np.concatenate(grid))
    names = [name for name in NAMES if name != drop]
    columns = [time]
    for vector in names:
        points = waves[vector]
        columns.append(np.interp(time, [t for t, _ in points], [v for _, v in points]))
    path = Path(folder) / "clocking.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [VECTORS.get(name, name) for name in names]) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
    return path


# from gain 1: gain 4 at the setup limit of frame 1, gain 8 with both bits at the hold limit of frame 2,
# and gain 1 during reset 4
SETUP = 3.5 * NS
HOLD = 0.0
CHANGES = [(rise(1) - SETUP, "01"), (rise(2) + HOLD, "10"), (rise(4) + 50 * NS, "00")]
GAINS = [1, 4, 4, 8, 8, 1, 1]
COUNTS = ("overlaps", "missing_phases", "late_openings", "wrong_frames", "late_moves", "glitches", "group_overlaps",
          "eq_overlaps", "missing_eq", "narrow_eq", "late_eq_ends")


def run(folder, name="clocking.txt"):
    result = subprocess.run(
        [sys.executable, "-m", "measure.clocking", name],
        cwd=ROOT,
        env={**os.environ, "SIGNOFF_DIR": str(folder)},
        capture_output=True,
        text=True,
    )
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result.returncode, figures


def test_clean_sequence(tmp_path):
    write_case(tmp_path, CHANGES, GAINS)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["failures"] == 0
    for count in COUNTS:
        assert figures[count] == 0
    assert figures["gap_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["reset_open_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["eq_width_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["eq_off_to_open_ns"] == pytest.approx(88.38, abs=0.01)
    # the gate of the switch that turns on, last of the range lines
    assert figures["latest_move_ns"] == pytest.approx(2.4, abs=0.01)
    # off at 1.56 ns, where its pmos gate passes 90% of vdd; on at 2.04 ns, where the nmos gate passes 10%
    assert figures["group_gap_ns"] == pytest.approx(0.48, abs=0.01)
    assert figures["setup_ns"] == 3.5
    assert figures["hold_ns"] == 0


def test_half_nanosecond_overlap(tmp_path):
    shifts = {(2, "ph2_rise"): 0.4 - 3.1, (2, "ph2b_fall"): 0.5 - 3.2}
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["overlaps"] == 1
    assert figures["failures"] == 1
    assert figures["gap_ns"] == pytest.approx(-0.5, abs=0.01)


def test_short_gap(tmp_path):
    shifts = {(3, "ph1_rise"): -1.3, (3, "ph1b_fall"): -1.3}
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["failures"] == 1
    assert figures["gap_ns"] == pytest.approx(0.7, abs=0.01)


def test_missing_ph2_pulse(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, missing=(3,))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["missing_phases"] == 1
    assert figures["failures"] == 1


def test_slow_edge_overlap(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, slopes={(2, "ph1b_rise"): 6.0})
    code, figures = run(tmp_path)
    assert figures["gap_ns"] > 1
    assert figures["overlaps"] == 1
    assert figures["failures"] == 1


def test_late_reset_open(tmp_path):
    shifts = {(2, name): 2.5 for name in ("ph1_fall", "ph1b_rise", "ph2_rise", "ph2b_fall")}
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["late_openings"] == 1
    assert figures["failures"] == 1
    assert figures["reset_open_ns"] == pytest.approx(3.4, abs=0.01)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_smallest_gap_and_latest_open_in_either_order(tmp_path, order):
    first, second = order
    shifts = {}
    for k, delay, closer in ((first, 1.0, 0.9), (second, 0.4, 0.6)):
        for name in ("ph1_fall", "ph1b_rise"):
            shifts[k, name] = delay
        for name in ("ph2_rise", "ph2b_fall"):
            shifts[k, name] = delay - closer
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["gap_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["reset_open_ns"] == pytest.approx(1.9, abs=0.01)


# each line in a frame where it moves, and, for the group drives, as the gate of the switch that turns on
MOVES = [("g1", 1), ("g1b", 5), ("g8", 3), ("g8b", 5), ("tie1", 3), ("tie1b", 3), ("use1", 5), ("use1b", 5),
         ("use6", 5), ("use6b", 5), ("tie6", 1), ("tie6b", 1)]


@pytest.mark.parametrize("role, k", MOVES)
@pytest.mark.parametrize("delay, late", [(12.0, 1), (8.0, 0)])
def test_range_line_moves_past_the_window(tmp_path, role, k, delay, late):
    write_case(tmp_path, CHANGES, GAINS, moves={(role, k): delay})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["late_moves"] == late
    assert figures["failures"] == late
    assert figures["latest_move_ns"] == pytest.approx(delay, abs=0.01)


@pytest.mark.parametrize("first, second", [(("g1", 1), ("g8b", 5)), (("g8b", 5), ("g1", 1))])
def test_latest_move_in_either_order(tmp_path, first, second):
    write_case(tmp_path, CHANGES, GAINS, moves={first: 5.0, second: 7.0})
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["latest_move_ns"] == pytest.approx(7.0, abs=0.01)


def test_rl_select_moving_inside_amplify(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, pulses=[("rl8", 2, 150.0, 30.0, 1.0)])
    code, figures = run(tmp_path)
    assert figures["late_moves"] == 1
    assert figures["glitches"] == 0
    assert figures["failures"] == 1


# in frame 2, gain 4, group1 is in use and group6 tied, so a pulse on the gate of a switch that is off
# also makes its group conduct through both switches
OVERLAPPING = {"tie1", "tie1b", "use6", "use6b"}


@pytest.mark.parametrize("role", [*LATCH, "use1", "use1b", "tie1", "tie1b", "use6", "use6b", "tie6", "tie6b", *SELECTS])
def test_glitch_in_amplify(tmp_path, role):
    write_case(tmp_path, CHANGES, GAINS, pulses=[(role, 2, 150.0, 2.0, 1.0)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["glitches"] == 1
    assert figures["late_moves"] == 1
    assert figures["group_overlaps"] == (role in OVERLAPPING)
    assert figures["failures"] == 2 + (role in OVERLAPPING)


def test_glitch_inside_the_window(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, pulses=[("g8", 3, 3.0, 2.0, 1.0)])
    code, figures = run(tmp_path)
    assert figures["glitches"] == 1
    assert figures["late_moves"] == 0
    assert figures["failures"] == 1


def test_glitch_on_rl_select_at_amplify_start(tmp_path):
    # a gain-1 frame; the pulse starts 0.5 ns after ph2b falls, as a select would
    write_case(tmp_path, CHANGES, GAINS, pulses=[("rl4", 5, RESET / NS + 0.5 + 3.2 - 2.7, 3.0, 1.0)])
    code, figures = run(tmp_path)
    assert figures["glitches"] == 1
    assert figures["late_moves"] == 0
    assert figures["failures"] == 1


@pytest.mark.parametrize("width, glitches", [(15.0, 1), (30.0, 0)])
def test_shortest_pulse(tmp_path, width, glitches):
    write_case(tmp_path, CHANGES, GAINS, pulses=[("g8", 2, 150.0, width, 1.0)])
    code, figures = run(tmp_path)
    assert figures["glitches"] == glitches
    assert figures["late_moves"] == 1


@pytest.mark.parametrize("role", ["g8", "rl8"])
@pytest.mark.parametrize("depth, glitches", [(0.3, 1), (0.05, 0)])
def test_partial_pulse(tmp_path, role, depth, glitches):
    write_case(tmp_path, CHANGES, GAINS, pulses=[(role, 2, 150.0, 2.0, depth)])
    code, figures = run(tmp_path)
    assert figures["glitches"] == glitches
    assert figures["late_moves"] == 0
    assert figures["failures"] == glitches


@pytest.mark.parametrize("group, role, k", [("group1", "tie1", 3), ("group6", "tie6", 1)])
def test_group_switches_overlap(tmp_path, group, role, k):
    # the nmos gate of the switch that turns on rises at 1.0 ns, before the other switch is off
    write_case(tmp_path, CHANGES, GAINS, moves={(role, k): 1.0})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["group_overlaps"] == 1
    assert figures["failures"] == 1
    assert figures["group_gap_ns"] == pytest.approx(0.84 - 1.56, abs=0.01)


@pytest.mark.parametrize("order", [("tie1", "tie6"), ("tie6", "tie1")])
def test_smallest_group_gap_in_either_order(tmp_path, order):
    frames = {"tie1": 3, "tie6": 1}
    first, second = order
    write_case(tmp_path, CHANGES, GAINS, moves={(first, frames[first]): 2.0, (second, frames[second]): 1.9})
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["group_gap_ns"] == pytest.approx(1.74 - 1.56, abs=0.01)


def test_setup_change_lands_late(tmp_path):
    write_case(tmp_path, CHANGES, [1, 1, 4, 8, 8, 1, 1])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_hold_change_lands_early(tmp_path):
    write_case(tmp_path, CHANGES, [1, 4, 8, 8, 8, 1, 1])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_both_bits_at_the_setup_limit(tmp_path):
    changes = [(rise(1) - SETUP, "11"), (rise(3) + HOLD, "00")]
    write_case(tmp_path, changes, [1, 8, 8, 8, 1, 1, 1])
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    write_case(tmp_path, changes, [1, 4, 8, 8, 1, 1, 1])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_codes_10_and_11_are_both_gain_8(tmp_path):
    changes = [(rise(1) - SETUP, "10"), (rise(3) - SETUP, "11"), (rise(4) + HOLD, "10")]
    write_case(tmp_path, changes, [1, 8, 8, 8, 8, 8, 8])
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    write_case(tmp_path, changes, [1, 8, 8, 4, 4, 8, 8])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 2


@pytest.mark.parametrize("group, gains", [("group1", [1, 4, 4, 4, 8, 1, 1]), ("group6", [1, 1, 4, 8, 8, 1, 1])])
def test_one_group_a_frame_late(tmp_path, group, gains):
    write_case(tmp_path, CHANGES, GAINS, group_gains={group: gains})
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_rl_select_high_in_reset(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, held=[("rl4", 2)])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_rl_select_missing_in_amplify(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, select_gains={"rl8": [1, 4, 4, 4, 8, 1, 1]})
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


@pytest.mark.parametrize("code_inside", ["01", "10"])
def test_change_inside_window_is_not_judged(tmp_path, code_inside):
    changes = [(rise(1) - 1 * NS, code_inside), (rise(2) + HOLD, "00")]
    gain = 4 if code_inside == "01" else 8
    for gains in ([1, gain, gain, 1, 1, 1, 1], [1, 1, gain, 1, 1, 1, 1]):
        write_case(tmp_path, changes, gains)
        code, figures = run(tmp_path)
        assert figures["failures"] == 0


def test_one_bit_inside_window_is_not_judged(tmp_path):
    # range1 at the setup limit and range0 inside the window: the frame may land either way
    changes = [(rise(1) - SETUP, "10"), (rise(1) - 1 * NS, "11"), (rise(3) + HOLD, "00")]
    write_case(tmp_path, changes, [1, 4, 8, 8, 1, 1, 1])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 0


def test_latch_start_differs_from_range(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, start_gain=4)
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def swap_columns(path, first, second):
    header, rest = path.read_text().split("\n", 1)
    swap = {first: second, second: first}
    path.write_text(" ".join(swap.get(name, name) for name in header.split()) + "\n" + rest)


def test_swapped_range_bits(tmp_path):
    # 01 reads as 10 and 10 as 01, so frames 1 to 4 show another gain than the pins
    swap_columns(write_case(tmp_path, CHANGES, GAINS), "range0", "range1")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["wrong_frames"] == 4


def test_swapped_g1_and_g1b(tmp_path):
    # the start and every frame
    swap_columns(write_case(tmp_path, CHANGES, GAINS), "g1", "g1b")
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["wrong_frames"] == 1 + FRAMES


@pytest.mark.parametrize("width, narrow", [(6.0, 0), (3.0, 1)])
def test_eq_width(tmp_path, width, narrow):
    shifts = {(2, "eq_fall"): width - 9.0, (2, "eqb_rise"): width - 9.0}
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["eq_width_ns"] == pytest.approx(width, abs=0.01)
    assert figures["narrow_eq"] == narrow
    assert figures["failures"] == narrow


@pytest.mark.parametrize("after_fall, late, lead", [(-0.5, 0, 0.88), (0.7, 1, -0.32)])
def test_eq_still_high_when_ph1_starts_to_fall(tmp_path, after_fall, late, lead):
    shift = RESET / NS + after_fall - TIMING["eq_fall"]
    write_case(tmp_path, CHANGES, GAINS, shifts={(3, "eq_fall"): shift, (3, "eqb_rise"): shift})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["late_eq_ends"] == late
    assert figures["failures"] == late
    assert figures["eq_off_to_open_ns"] == pytest.approx(lead, abs=0.01)


def test_eqb_alone_still_conducting(tmp_path):
    shift = RESET / NS + 0.7 - TIMING["eqb_rise"]
    write_case(tmp_path, CHANGES, GAINS, shifts={(3, "eqb_rise"): shift})
    code, figures = run(tmp_path)
    assert figures["late_eq_ends"] == 1
    assert figures["failures"] == 1
    assert figures["eq_width_ns"] == pytest.approx(9.0, abs=0.01)


def test_eq_overlapping_ph2(tmp_path):
    shifts = {(3, "eq_rise"): 0.2 - TIMING["eq_rise"], (3, "eqb_fall"): 0.3 - TIMING["eqb_fall"]}
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["eq_overlaps"] == 1
    assert figures["overlaps"] == 0
    assert figures["failures"] == 1


def test_missing_eq_pulse(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, eq_missing=(3,))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["missing_eq"] == 1
    assert figures["failures"] == 1


def test_double_eq_pulse(tmp_path):
    write_case(tmp_path, CHANGES, GAINS, eq_extra=[(3, 40.0, 46.0)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["missing_eq"] == 1
    assert figures["failures"] == 1


@pytest.mark.parametrize("first, second", [("eq", "eqb"), ("eqb", "eq")])
def test_narrower_of_eq_and_eqb_in_either_order(tmp_path, first, second):
    closing = {"eq": "eq_fall", "eqb": "eqb_rise"}
    shifts = {(2, closing[first]): 6.0 - 9.0, (4, closing[second]): 5.5 - 9.0}
    write_case(tmp_path, CHANGES, GAINS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["eq_width_ns"] == pytest.approx(5.5, abs=0.01)


@pytest.mark.parametrize("role, closing", [("eq", "eq_fall"), ("eqb", "eqb_rise")])
def test_eq_and_eqb_disagree(tmp_path, role, closing):
    write_case(tmp_path, CHANGES, GAINS, shifts={(2, closing): 4.0 - 9.0})
    code, figures = run(tmp_path)
    assert figures["narrow_eq"] == 1
    assert figures["failures"] == 1
    assert figures["eq_width_ns"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("drop", ["eq", "eqb", "range1", "g8b", "tie6b", "rl8"])
def test_missing_vector_fails(tmp_path, drop):
    write_case(tmp_path, CHANGES, GAINS, drop=drop)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    code, figures, _, error = run_module("measure.clocking", "clocking.txt", env=env)
    assert code != 0
    assert figures == {}
    assert f"missing vector {VECTORS.get(drop, drop)};" in error


def test_swapped_eq_and_eqb_fail(tmp_path):
    path = write_case(tmp_path, CHANGES, GAINS)
    swap_columns(path, VECTORS["eq"], VECTORS["eqb"])
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    code, figures, _, error = run_module("measure.clocking", "clocking.txt", env=env)
    assert code != 0
    assert figures == {}
    assert "no frame with one complete eq pulse" in error


def test_no_group_hand_over_fails(tmp_path):
    write_case(tmp_path, [], [1] * (FRAMES + 1))
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    code, figures, _, error = run_module("measure.clocking", "clocking.txt", env=env)
    assert code != 0
    assert figures == {}
    assert "no range line moves" in error


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path, "absent.txt")
    assert code != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = write_case(tmp_path, CHANGES, GAINS)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_truncated_file_fails(tmp_path):
    path = write_case(tmp_path, CHANGES, GAINS)
    path.write_text(path.read_text()[:200])
    code, figures = run(tmp_path)
    assert code != 0
