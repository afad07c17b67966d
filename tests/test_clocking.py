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

# names in the wrdata file where they differ from the role
VECTORS = {"eq": "v(xdut.eq)", "eqb": "v(xdut.eqb)"}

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
    "g4_move": 0.6,
    "eq_rise": 3.0,
    "eqb_fall": 3.1,
    "eq_fall": 12.0,
    "eqb_rise": 12.1,
}


def rise(k):
    return FIRST + k * FRAME


def fall(k):
    return rise(k) + RESET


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


def write_case(folder, range_changes, landings, shifts=None, slopes=None, missing=(), g4_start=0.0, pulse=None,
               drop=None, eq_missing=(), eq_extra=()):
    """Write a file as wrdata does; landings lists the frames where g4 moves, or (frame, ns after ph1)."""
    shifts = shifts or {}
    slopes = slopes or {}
    g4_changes = []
    level = g4_start
    for landing in landings:
        k, delay = landing if isinstance(landing, tuple) else (landing, TIMING["g4_move"])
        level = VDD - level
        ph1_on = rise(k) + (TIMING["ph1_rise"] + shifts.get((k, "ph1_rise"), 0.0)) * NS
        g4_changes.append((ph1_on + delay * NS, level))
    clk_changes = [(rise(k), VDD) for k in range(FRAMES + 1)] + [(fall(k), 0.0) for k in range(FRAMES)]
    outputs = {"g4": (g4_start, g4_changes), "g4b": (VDD - g4_start, [(t, VDD - v) for t, v in g4_changes])}
    if pulse:
        # a 2 ns pulse on one of the two outputs alone
        role, k, delay = pulse
        moment = rise(k) + (TIMING["ph1_rise"] + delay) * NS
        start, changes = outputs[role]
        level = np.interp(moment, *zip(*ramp_points(start, changes, 0.4 * NS)))
        changes += [(moment, VDD - level), (moment + 2 * NS, level)]
    waves = {
        "clk": ramp_points(0.0, clk_changes, NS),
        "range": ramp_points(0.0, range_changes, NS),
        "vdd": [(0.0, VDD)],
    }
    for role, (start, changes) in outputs.items():
        waves[role] = ramp_points(start, changes, 0.4 * NS)
    for line, changes in phases(shifts, slopes, missing).items():
        start = 0.0 if line in ("ph1", "ph2b") else VDD
        waves[line] = ramp_points(start, changes, 0.4 * NS)
    for line, changes in equalizer(shifts, eq_missing, eq_extra).items():
        waves[line] = ramp_points(0.0 if line == "eq" else VDD, changes, 0.4 * NS)

    stop = rise(FRAMES) + 5 * NS
    grid = [np.arange(0.0, stop, 1 * NS), [stop]]
    for points in waves.values():
        grid.append([t for t, _ in points if 0 <= t <= stop])
    time = np.unique(np.concatenate(grid))
    names = ["clk", "range", "vdd", "ph1", "ph1b", "ph2", "ph2b", "g4", "g4b", "eq", "eqb"]
    if drop:
        names.remove(drop)
    columns = [time]
    for vector in names:
        points = waves[vector]
        columns.append(np.interp(time, [t for t, _ in points], [v for _, v in points]))
    path = Path(folder) / "clocking.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [VECTORS.get(name, name) for name in names]) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
    return path


# range up at the setup limit of frame 1, down at the hold limit of frame 2 and up during reset 4
SETUP = 3.5 * NS
HOLD = 0.0
CHANGES = [(rise(1) - SETUP, VDD), (rise(2) + HOLD, 0.0), (rise(4) + 50 * NS, VDD)]
LANDINGS = [1, 3, 5]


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
    write_case(tmp_path, CHANGES, LANDINGS)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["failures"] == 0
    assert figures["gap_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["reset_open_ns"] == pytest.approx(0.9, abs=0.01)
    assert figures["eq_width_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["eq_off_to_open_ns"] == pytest.approx(88.38, abs=0.01)
    for count in ("eq_overlaps", "missing_eq", "narrow_eq", "late_eq_ends"):
        assert figures[count] == 0
    assert figures["setup_ns"] == 3.5
    assert figures["hold_ns"] == 0


def test_half_nanosecond_overlap(tmp_path):
    shifts = {(2, "ph2_rise"): 0.4 - 3.1, (2, "ph2b_fall"): 0.5 - 3.2}
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["overlaps"] == 1
    assert figures["failures"] == 1
    assert figures["gap_ns"] == pytest.approx(-0.5, abs=0.01)


def test_short_gap(tmp_path):
    shifts = {(3, "ph1_rise"): -1.3, (3, "ph1b_fall"): -1.3}
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["failures"] == 1
    assert figures["gap_ns"] == pytest.approx(0.7, abs=0.01)


def test_missing_ph2_pulse(tmp_path):
    write_case(tmp_path, CHANGES, LANDINGS, missing=(3,))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["missing_phases"] == 1
    assert figures["failures"] == 1


def test_g4_late_in_phase1(tmp_path):
    write_case(tmp_path, CHANGES, [1, (3, 20.0), 5])
    code, figures = run(tmp_path)
    assert figures["late_g4"] == 1
    assert figures["failures"] == 1


def test_g4_move_just_past_the_window(tmp_path):
    for delay, expected in ((12.0, 1), (8.0, 0)):
        write_case(tmp_path, CHANGES, [1, (3, delay), 5])
        code, figures = run(tmp_path)
        assert figures["late_g4"] == expected


def test_slow_edge_overlap(tmp_path):
    write_case(tmp_path, CHANGES, LANDINGS, slopes={(2, "ph1b_rise"): 6.0})
    code, figures = run(tmp_path)
    assert figures["gap_ns"] > 1
    assert figures["overlaps"] == 1
    assert figures["failures"] == 1


@pytest.mark.parametrize("role", ["g4", "g4b"])
def test_glitch_on_one_output(tmp_path, role):
    write_case(tmp_path, CHANGES, LANDINGS, pulse=(role, 2, 40.0))
    code, figures = run(tmp_path)
    assert figures["g4_glitches"] == 1
    assert figures["late_g4"] == 1
    assert figures["failures"] == 2


def test_g4_glitch(tmp_path):
    write_case(tmp_path, CHANGES, [1, (1, 3.0), (1, 5.0), 3, 5])
    code, figures = run(tmp_path)
    assert figures["g4_glitches"] == 2
    assert figures["failures"] == 2


def test_late_reset_open(tmp_path):
    shifts = {(2, name): 2.5 for name in ("ph1_fall", "ph1b_rise", "ph2_rise", "ph2b_fall")}
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["late_openings"] == 1
    assert figures["failures"] == 1
    assert figures["reset_open_ns"] == pytest.approx(3.4, abs=0.01)


def test_setup_change_lands_late(tmp_path):
    write_case(tmp_path, CHANGES, [2, 3, 5])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_hold_change_lands_early(tmp_path):
    write_case(tmp_path, CHANGES, [1, 2, 5])
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


def test_change_inside_window_is_not_judged(tmp_path):
    changes = [(rise(1) - 1 * NS, VDD), (rise(2) + HOLD, 0.0), (rise(4) + 50 * NS, VDD)]
    for landings in ([1, 3, 5], [2, 3, 5]):
        write_case(tmp_path, changes, landings)
        code, figures = run(tmp_path)
        assert figures["failures"] == 0


def test_latch_start_differs_from_range(tmp_path):
    write_case(tmp_path, CHANGES, [0, 1, 3, 5], g4_start=VDD)
    code, figures = run(tmp_path)
    assert figures["wrong_frames"] == 1
    assert figures["failures"] == 1


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_smallest_gap_and_latest_open_in_either_order(tmp_path, order):
    first, second = order
    shifts = {}
    for k, delay, closer in ((first, 1.0, 0.9), (second, 0.4, 0.6)):
        for name in ("ph1_fall", "ph1b_rise"):
            shifts[k, name] = delay
        for name in ("ph2_rise", "ph2b_fall"):
            shifts[k, name] = delay - closer
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["gap_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["reset_open_ns"] == pytest.approx(1.9, abs=0.01)


@pytest.mark.parametrize("width, narrow", [(6.0, 0), (3.0, 1)])
def test_eq_width(tmp_path, width, narrow):
    shifts = {(2, "eq_fall"): width - 9.0, (2, "eqb_rise"): width - 9.0}
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["eq_width_ns"] == pytest.approx(width, abs=0.01)
    assert figures["narrow_eq"] == narrow
    assert figures["failures"] == narrow


@pytest.mark.parametrize("after_fall, late, lead", [(-0.5, 0, 0.88), (0.7, 1, -0.32)])
def test_eq_still_high_when_ph1_starts_to_fall(tmp_path, after_fall, late, lead):
    shift = RESET / NS + after_fall - TIMING["eq_fall"]
    write_case(tmp_path, CHANGES, LANDINGS, shifts={(3, "eq_fall"): shift, (3, "eqb_rise"): shift})
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["late_eq_ends"] == late
    assert figures["failures"] == late
    assert figures["eq_off_to_open_ns"] == pytest.approx(lead, abs=0.01)


def test_eqb_alone_still_conducting(tmp_path):
    shift = RESET / NS + 0.7 - TIMING["eqb_rise"]
    write_case(tmp_path, CHANGES, LANDINGS, shifts={(3, "eqb_rise"): shift})
    code, figures = run(tmp_path)
    assert figures["late_eq_ends"] == 1
    assert figures["failures"] == 1
    assert figures["eq_width_ns"] == pytest.approx(9.0, abs=0.01)


def test_eq_overlapping_ph2(tmp_path):
    shifts = {(3, "eq_rise"): 0.2 - TIMING["eq_rise"], (3, "eqb_fall"): 0.3 - TIMING["eqb_fall"]}
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["eq_overlaps"] == 1
    assert figures["overlaps"] == 0
    assert figures["failures"] == 1


def test_missing_eq_pulse(tmp_path):
    write_case(tmp_path, CHANGES, LANDINGS, eq_missing=(3,))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["missing_eq"] == 1
    assert figures["failures"] == 1


def test_double_eq_pulse(tmp_path):
    write_case(tmp_path, CHANGES, LANDINGS, eq_extra=[(3, 40.0, 46.0)])
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["missing_eq"] == 1
    assert figures["failures"] == 1


@pytest.mark.parametrize("first, second", [("eq", "eqb"), ("eqb", "eq")])
def test_narrower_of_eq_and_eqb_in_either_order(tmp_path, first, second):
    closing = {"eq": "eq_fall", "eqb": "eqb_rise"}
    shifts = {(2, closing[first]): 6.0 - 9.0, (4, closing[second]): 5.5 - 9.0}
    write_case(tmp_path, CHANGES, LANDINGS, shifts=shifts)
    code, figures = run(tmp_path)
    assert figures["failures"] == 0
    assert figures["eq_width_ns"] == pytest.approx(5.5, abs=0.01)


@pytest.mark.parametrize("role, closing", [("eq", "eq_fall"), ("eqb", "eqb_rise")])
def test_eq_and_eqb_disagree(tmp_path, role, closing):
    write_case(tmp_path, CHANGES, LANDINGS, shifts={(2, closing): 4.0 - 9.0})
    code, figures = run(tmp_path)
    assert figures["narrow_eq"] == 1
    assert figures["failures"] == 1
    assert figures["eq_width_ns"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("drop", ["eq", "eqb"])
def test_missing_eq_vector_fails(tmp_path, drop):
    write_case(tmp_path, CHANGES, LANDINGS, drop=drop)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    code, figures, _, error = run_module("measure.clocking", "clocking.txt", env=env)
    assert code != 0
    assert figures == {}
    assert f"missing vector {VECTORS[drop]};" in error


def test_swapped_eq_and_eqb_fail(tmp_path):
    path = write_case(tmp_path, CHANGES, LANDINGS)
    header, rest = path.read_text().split("\n", 1)
    swap = {VECTORS["eq"]: VECTORS["eqb"], VECTORS["eqb"]: VECTORS["eq"]}
    names = [swap.get(name, name) for name in header.split()]
    path.write_text(" ".join(names) + "\n" + rest)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    code, figures, _, error = run_module("measure.clocking", "clocking.txt", env=env)
    assert code != 0
    assert figures == {}
    assert "no frame with one complete eq pulse" in error


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path, "absent.txt")
    assert code != 0
    assert figures == {}


def test_garbled_file_fails(tmp_path):
    path = write_case(tmp_path, CHANGES, LANDINGS)
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_truncated_file_fails(tmp_path):
    path = write_case(tmp_path, CHANGES, LANDINGS)
    path.write_text(path.read_text()[:200])
    code, figures = run(tmp_path)
    assert code != 0


def test_missing_vector_fails(tmp_path):
    write_case(tmp_path, CHANGES, LANDINGS, drop="ph2b")
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}
