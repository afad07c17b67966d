import sys

import numpy as np

from measure.spicedata import DataError, column, crossings, emit, read_table, run_file

# vector names in the wrdata file, by role
VECTORS = {
    "clk": "clk",
    "range0": "range0",
    "range1": "range1",
    "vdd": "vdd",
    "ph1": "ph1",
    "ph1b": "ph1b",
    "ph2": "ph2",
    "ph2b": "ph2b",
    "g1": "g1",
    "g1b": "g1b",
    "g8": "g8",
    "g8b": "g8b",
    "use1": "use1",
    "use1b": "use1b",
    "tie1": "tie1",
    "tie1b": "tie1b",
    "use6": "use6",
    "use6b": "use6b",
    "tie6": "tie6",
    "tie6b": "tie6b",
    "rl4": "rl4",
    "rl8": "rl8",
    "eq": "v(xdut.eq)",
    "eqb": "v(xdut.eqb)",
}

# range timing at the pins, around the rising clk edge, for both bits
SETUP_NS = 3.5
HOLD_NS = 0.0

MIN_GAP_NS = 1.0
MAX_OPEN_NS = 2.5
MOVE_WINDOW_NS = 10.0

# at ff_3v6_0c the overloaded outputs come within 100 mV of each other about 3 ns after eq rises
MIN_EQ_WIDTH_NS = 5.0

# a switch pair counts as conducting once its nmos gate is 10% of vdd above vss
# or its pmos gate 10% below vdd, well under either threshold
CONDUCTING_SHARE = 0.1

# a range edge this close to a setup or hold limit is judged as applied at the limit,
# because the pin crossings are interpolated
LIMIT_TOLERANCE_NS = 0.05

# every range line holds its level for a frame, and an rl select for a phase, so a pulse
# shorter than this between its rails is a glitch
SHORTEST_PULSE_NS = 20.0

# the lines that follow the latched range, and the gains in which each is high
LATCH = {"g1": {1}, "g1b": {4, 8}, "g8": {8}, "g8b": {1, 4}}
# each feedback group: its use and tie switches as (nmos gate, pmos gate), and the gains that use it
GROUPS = {
    "group1": (("use1", "use1b"), ("tie1", "tie1b"), {1, 4}),
    "group6": (("use6", "use6b"), ("tie6", "tie6b"), {1}),
}
# the rl selects, high in amplify in these gains and low in every reset
SELECTS = {"rl4": {4, 8}, "rl8": {8}}


def gain_of(range1, range0):
    return 8 if range1 else 4 if range0 else 1


def edges(time, values, level, rising):
    times, up = crossings(time, values, level)
    return times[up == rising]


def between(times, start, stop):
    return times[(times >= start) & (times < stop)]


def conducting_runs(time, vdd, *pairs):
    """Intervals where every switch pair, given as its nmos and pmos gate, conducts."""
    low = CONDUCTING_SHARE * vdd
    high = (1 - CONDUCTING_SHARE) * vdd
    points = [time]
    for gate, gateb in pairs:
        points += [crossings(time, gate, low)[0], crossings(time, gateb, high)[0]]
    grid = np.unique(np.concatenate(points))
    middle = 0.5 * (grid[1:] + grid[:-1])

    def at(values):
        return np.interp(middle, time, values)

    both = grid[1:] > grid[:-1]
    for gate, gateb in pairs:
        both &= (at(gate) > low) | (at(gateb) < high)
    runs = []
    start = None
    for position, flag in enumerate(both):
        if flag and start is None:
            start = grid[position]
        if not flag and start is not None:
            runs.append((start, grid[position]))
            start = None
    if start is not None:
        runs.append((start, grid[-1]))
    return runs


def glitches(time, values, vdd):
    """Pulses of a line that leave a rail by more than the conducting share and come back to it,
    and swings to the other rail that come back within the shortest pulse."""
    low = CONDUCTING_SHARE * vdd
    high = (1 - CONDUCTING_SHARE) * vdd
    band = np.ones(len(values), dtype=int)
    band[values < low] = 0
    band[values > high] = 2
    railed = np.nonzero(band != 1)[0]
    leave, arrive = railed[:-1], railed[1:]
    same = band[leave] == band[arrive]
    count = int(np.sum(same & (arrive > leave + 1)))
    swings = []
    for first, last in zip(leave[~same], arrive[~same]):
        inside = slice(first, last + 1)
        swings.append(crossings(time[inside], values[inside], vdd / 2)[0][-1])
    index = 0
    while index + 1 < len(swings):
        if swings[index + 1] - swings[index] < SHORTEST_PULSE_NS * 1e-9:
            count += 1
            index += 2
        else:
            index += 1
    return count


def measure(table):
    time = column(table, "time")
    wave = {role: column(table, name) for role, name in VECTORS.items()}
    if np.iscomplexobj(time) or any(np.iscomplexobj(v) for v in wave.values()):
        raise DataError("complex vector in a transient file")
    if np.any(np.diff(time) < 0):
        raise DataError("time is not monotonic")
    vdd = float(np.median(wave["vdd"]))
    if vdd < 0.5:
        raise DataError(f"supply of {vdd:.3g} V is not a logic supply")
    half = vdd / 2
    end = time[-1]

    def cross(role, rising):
        return edges(time, wave[role], half, rising)

    def high_at(role, moment):
        return np.interp(moment, time, wave[role]) > half

    clk_rise = cross("clk", True)
    clk_fall = cross("clk", False)
    if len(clk_rise) < 2:
        raise DataError("fewer than two rising clk edges, so no complete frame")
    ph1_rise, ph1_fall = cross("ph1", True), cross("ph1", False)
    ph2_rise, ph2_fall = cross("ph2", True), cross("ph2", False)
    ph1b_rise, ph1b_fall = cross("ph1b", True), cross("ph1b", False)
    ph2b_rise, ph2b_fall = cross("ph2b", True), cross("ph2b", False)

    frames = list(zip(clk_rise[:-1], clk_rise[1:]))
    later_falls = clk_fall[clk_fall > clk_rise[0]]
    highs = [fall - rise for rise, fall in zip(clk_rise, later_falls)]
    lows = [rise - fall for fall, rise in zip(later_falls, clk_rise[1:])]
    if not highs or not lows:
        raise DataError("no falling clk edge inside the frames")
    window = 0.5 * min(highs + lows)

    failures = {
        "overlaps": 0,
        "missing_phases": 0,
        "late_openings": 0,
        "wrong_frames": 0,
        "late_moves": 0,
        "glitches": 0,
        "group_overlaps": 0,
        "eq_overlaps": 0,
        "missing_eq": 0,
        "narrow_eq": 0,
        "late_eq_ends": 0,
    }

    # one pulse of each line per frame; a phase 2 pulse ends in the next frame, so only its start counts
    lines = (ph1_rise, ph1_fall, ph1b_fall, ph1b_rise, ph2_rise, ph2b_fall)
    missing = []
    for start, stop in frames:
        missing.append(any(len(between(line, start, stop)) != 1 for line in lines))
    failures["missing_phases"] = sum(missing)

    def frame_of(moment):
        for index, (start, stop) in enumerate(frames):
            if start <= moment < stop:
                return index
        return None

    def flagged(moment):
        index = frame_of(moment)
        before = frame_of(moment - window)
        return any(i is not None and missing[i] for i in (index, before))

    # phase hand-overs at both clk edges
    runs = conducting_runs(time, vdd, (wave["ph1"], wave["ph1b"]), (wave["ph2"], wave["ph2b"]))
    attributed = set()
    gaps = []
    openings = []
    handovers = [(moment, True) for moment in clk_fall] + [(moment, False) for moment in clk_rise]
    for moment, falling in sorted(handovers):
        if moment < clk_rise[0] or moment >= clk_rise[-1] or moment + window > end:
            continue
        if flagged(moment):
            continue
        start, stop = moment - window, moment + window
        if falling:
            off = [between(ph1_fall, start, stop), between(ph1b_rise, start, stop)]
            on = [between(ph2_rise, start, stop), between(ph2b_fall, start, stop)]
        else:
            off = [between(ph2_fall, start, stop), between(ph2b_rise, start, stop)]
            on = [between(ph1_rise, start, stop), between(ph1b_fall, start, stop)]
        if any(len(found) != 1 for found in off + on):
            failures["missing_phases"] += 1
            continue
        last_off = max(found[0] for found in off)
        first_on = min(found[0] for found in on)
        gap = first_on - last_off
        gaps.append(gap)
        overlapping = [i for i, (a, b) in enumerate(runs) if a < stop and b > start]
        attributed.update(overlapping)
        if gap < MIN_GAP_NS * 1e-9 or overlapping:
            failures["overlaps"] += 1
        if falling:
            opening = last_off - moment
            openings.append(opening)
            if opening > MAX_OPEN_NS * 1e-9:
                failures["late_openings"] += 1
    failures["overlaps"] += len([i for i in range(len(runs)) if i not in attributed])
    if not gaps or not openings:
        raise DataError("no complete phase hand-over in the file")

    # the latch outputs and group drives move only early in phase 1, and the rl selects just after a ph2b edge;
    # each line counts once a frame
    moving = list(LATCH) + [line for use, tie, _ in GROUPS.values() for line in use + tie]
    ph2b_edges = np.sort(np.concatenate([ph2b_rise, ph2b_fall]))
    bounds = [time[0], *clk_rise, np.inf]
    latest = []
    for role in moving + list(SELECTS):
        starts = ph1_rise if role in moving else ph2b_edges
        moves = crossings(time, wave[role], half)[0]
        for index in range(len(bounds) - 1):
            late = False
            for moment in between(moves, bounds[index], bounds[index + 1]):
                earlier = starts[starts <= moment]
                delay = moment - earlier[-1] if len(earlier) else np.inf
                late |= delay > MOVE_WINDOW_NS * 1e-9
                if role in moving and np.isfinite(delay):
                    latest.append(delay)
            failures["late_moves"] += int(late)
    if not latest:
        raise DataError("no range line moves in the file")

    for role in moving + list(SELECTS):
        failures["glitches"] += glitches(time, wave[role], vdd)

    # break before make: a group's use and tie switches never conduct together
    handover_gaps = []
    for use, tie, _ in GROUPS.values():
        failures["group_overlaps"] += len(conducting_runs(time, vdd, (wave[use[0]], wave[use[1]]),
                                                          (wave[tie[0]], wave[tie[1]])))
        spans = [(a, b, "use") for a, b in conducting_runs(time, vdd, (wave[use[0]], wave[use[1]]))]
        spans += [(a, b, "tie") for a, b in conducting_runs(time, vdd, (wave[tie[0]], wave[tie[1]]))]
        spans.sort()
        for (_, stop, first), (start, _, second) in zip(spans[:-1], spans[1:]):
            if first != second:
                handover_gaps.append(start - stop)
    if not handover_gaps:
        raise DataError("no hand-over between the use and tie switches of a group")

    def wrong_lines(gain, closing, reset_middle, amplify_middle):
        wrong = [role for role, gains in LATCH.items() if high_at(role, closing) != (gain in gains)]
        for (use, useb), (tie, tieb), gains in GROUPS.values():
            used = gain in gains
            levels = {use: used, useb: not used, tie: not used, tieb: used}
            wrong += [role for role, level in levels.items() if high_at(role, closing) != level]
        for role, gains in SELECTS.items():
            if high_at(role, reset_middle) or high_at(role, amplify_middle) != (gain in gains):
                wrong.append(role)
        return wrong

    # the latch starts holding the code it starts with, or the bench's start failed
    gain = gain_of(wave["range1"][0] > half, wave["range0"][0] > half)
    if any(high_at(role, time[0]) != (gain in gains) for role, gains in LATCH.items()):
        failures["wrong_frames"] += 1

    # the code lands in the frame that the setup and hold times give, at the latch, the groups and the rl selects
    pin_moves = np.concatenate([crossings(time, wave[role], half)[0] for role in ("range0", "range1")])
    tolerance = LIMIT_TOLERANCE_NS * 1e-9
    for index, (start, stop) in enumerate(frames):
        if missing[index]:
            continue
        setup_limit = start - SETUP_NS * 1e-9
        hold_limit = start + HOLD_NS * 1e-9
        racing = (pin_moves > setup_limit + tolerance) & (pin_moves < hold_limit - tolerance)
        if racing.any():
            continue
        middle = 0.5 * (setup_limit + hold_limit)
        gain = gain_of(high_at("range1", middle), high_at("range0", middle))
        closed = between(ph1_rise, start, stop)[0]
        closing = between(ph1_fall, start, stop)[0]
        amplify = between(ph2_rise, start, stop)[0]
        if wrong_lines(gain, closing, 0.5 * (closed + closing), 0.5 * (amplify + stop)):
            failures["wrong_frames"] += 1

    # one equalizing pulse per frame, wide enough, and off before the reset switch starts to open
    low = CONDUCTING_SHARE * vdd
    high = (1 - CONDUCTING_SHARE) * vdd
    ph1_leaving = edges(time, wave["ph1"], high, False)
    ph1b_leaving = edges(time, wave["ph1b"], low, True)
    equalizing = conducting_runs(time, vdd, (wave["eq"], wave["eqb"]))
    eq_lines = (cross("eq", True), cross("eq", False), cross("eqb", False), cross("eqb", True))
    widths = []
    leads = []
    for index, (start, stop) in enumerate(frames):
        eq_on, eq_off, eqb_on, eqb_off = (between(line, start, stop) for line in eq_lines)
        if any(len(found) != 1 for found in (eq_on, eq_off, eqb_on, eqb_off)):
            failures["missing_eq"] += 1
            continue
        if eq_off[0] < eq_on[0] or eqb_off[0] < eqb_on[0]:
            failures["missing_eq"] += 1
            continue
        width = min(eq_off[0] - eq_on[0], eqb_off[0] - eqb_on[0])
        widths.append(width)
        if width < MIN_EQ_WIDTH_NS * 1e-9:
            failures["narrow_eq"] += 1
        if missing[index]:
            continue
        closed = between(ph1_rise, start, stop)[0]
        leaving = {"ph1": between(ph1_leaving, closed, stop), "ph1b": between(ph1b_leaving, closed, stop)}
        for role, found in leaving.items():
            if len(found) == 0:
                raise DataError(f"{role} never reaches its full level in phase 1 of frame {index}")
        opening = min(found[0] for found in leaving.values())
        # any conduction in the frame counts, also a pulse that comes after the opening
        released = max(b for a, b in equalizing if a < stop and b > start)
        leads.append(opening - released)
        if released >= opening:
            failures["late_eq_ends"] += 1
    failures["eq_overlaps"] = len(conducting_runs(time, vdd, (wave["eq"], wave["eqb"]), (wave["ph2"], wave["ph2b"])))
    if not widths or not leads:
        raise DataError("no frame with one complete eq pulse and both phases")

    return {
        "failures": sum(failures.values()),
        **failures,
        "gap_ns": 1e9 * min(gaps),
        "reset_open_ns": 1e9 * max(openings),
        "eq_width_ns": 1e9 * min(widths),
        "eq_off_to_open_ns": 1e9 * min(leads),
        "latest_move_ns": 1e9 * max(latest),
        "group_gap_ns": 1e9 * min(handover_gaps),
        "setup_ns": SETUP_NS,
        "hold_ns": HOLD_NS,
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.clocking FILE", file=sys.stderr)
        return 2
    path = run_file(arguments[0])
    try:
        figures = measure(read_table(path))
        if not all(np.isfinite(value) for value in figures.values()):
            raise DataError("a figure came out non-finite")
        for name, value in figures.items():
            emit(name, value)
    except DataError as error:
        print(f"clocking: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
