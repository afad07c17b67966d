import numpy as np

from measure.spicedata import DataError, crossings


def interpolated(frequency, table, name):
    """A complex table (frequencies, values) at the given frequencies, interpolated over log frequency."""
    table_frequency = np.asarray(table[0], dtype=float)
    values = np.asarray(table[1], dtype=complex)
    if frequency.min() < table_frequency[0] * (1 - 1e-9) or frequency.max() > table_frequency[-1] * (1 + 1e-9):
        raise DataError(f"the {name} does not cover the frequencies of the loop gain")
    where = np.log(frequency)
    grid = np.log(table_frequency)
    return np.interp(where, grid, values.real) + 1j * np.interp(where, grid, values.imag)


def input_capacitance(frequency, high, extra, pole):
    return high + extra / (1 + frequency / pole * 1j)


def fit_input(frequency, admittance, low=1e6, high=1e9):
    """Input capacitance of the ota as a high-frequency part and an extra part that falls above a pole.

    The extra part is the mirror gates' swing seen through the pair's gate-drain capacitance. The pole
    is searched on a grid; for each, the two capacitances follow by linear least squares.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or frequency.ndim != 1:
        raise DataError("frequency and input admittance must be vectors of one length")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 10:
        raise DataError(f"fewer than 10 points from {low:g} to {high:g} Hz")
    f = frequency[inside]
    capacitance = admittance[inside] / (2j * np.pi * f)
    if np.any(capacitance.real <= 0):
        raise DataError("the ota input is not capacitive")
    best = None
    for pole in np.geomspace(f[0], f[-1] * 10, 400):
        shape = 1 / (1 + f / pole * 1j)
        rows = np.stack([np.ones_like(shape), shape], axis=1)
        rows = np.concatenate([rows.real, rows.imag])
        target = np.concatenate([capacitance.real, capacitance.imag])
        (c_high, c_extra), *_ = np.linalg.lstsq(rows, target, rcond=None)
        error = np.max(np.abs(c_high + c_extra * shape - capacitance))
        if best is None or error < best[0]:
            best = (error, c_high, c_extra, pole)
    error, c_high, c_extra, pole = best
    if c_high <= 0 or c_extra < 0 or error > 0.05 * np.abs(capacitance).max():
        raise DataError(f"the input capacitance does not fit (high {c_high:g} F, extra {c_extra:g} F, "
                        f"error {error:g} F)")
    return {"high": c_high, "extra": c_extra, "pole": pole, "error": error}


# the switched feedback groups of a side: their node, capacitor and the ranges in which each is in use
GROUPS = (("y", "group", ("g1",)), ("z", "unit_group", ("g1", "g4")))
RANGES = ("g1", "g4", "g8")


def half_circuit_loop(frequency, network, gain=1.0, poles=()):
    """Loop gain of the amplify phase in the differential half circuit, broken at the ota output.

    network holds the capacitances of one side in farads (sampling, feedback, the one-unit group
    unit_group, the six-unit group group, x, y and z to ground, output), own_coupling and other_coupling
    from x to its own feedback output and to the other one, the input capacitance of the ota as
    (high-frequency part, extra part below its pole, pole in Hz), the switch resistances group_r and idle_r,
    range (g1, g4 or g8), and two tables (frequencies, values) from the bench: pin, the impedance of the
    column at the input pin, and load, the admittance of what the bench hangs on each output. The ota is a
    transconductance gain (A/V of input difference, per side) with real poles in Hz, or none. Feedback
    capacitors go to the opposite output, which in the half circuit is the output node with its sign turned.
    """
    if network["range"] not in RANGES:
        raise DataError(f"range {network['range']!r} is not one of {', '.join(RANGES)}")
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    pin_y = 1 / interpolated(frequency, network["pin"], "pin impedance")
    load_y = interpolated(frequency, network["load"], "output load")
    one = np.ones_like(s)
    # nodes pin, x, y, z, out
    matrix = np.zeros(frequency.shape + (5, 5), dtype=complex)

    def between(a, b, y):
        matrix[..., a, a] += y
        matrix[..., b, b] += y
        matrix[..., a, b] -= y
        matrix[..., b, a] -= y

    def crossed(a, b, y):
        # a branch from a to the opposite output, whose voltage is minus that of node b
        matrix[..., a, a] += y
        matrix[..., b, b] += y
        matrix[..., a, b] += y
        matrix[..., b, a] += y

    pin, x, y, z, out = range(5)
    matrix[..., pin, pin] += pin_y
    between(pin, x, s * network["sampling"])
    crossed(x, out, s * (network["feedback"] + network["own_coupling"]))
    between(x, out, s * network["other_coupling"])
    matrix[..., x, x] += s * (network["x"] + input_capacitance(frequency, *network["input"]))
    matrix[..., out, out] += s * network["output"] + load_y
    for wire, name, ranges in GROUPS:
        node = {"y": y, "z": z}[wire]
        matrix[..., node, node] += s * network[wire]
        crossed(node, out, s * network[name])
        if network["range"] in ranges:
            between(node, x, one / network["group_r"])
        else:
            crossed(node, out, one / network["idle_r"])
    injected = np.zeros(frequency.shape + (5,), dtype=complex)
    injected[..., out] = 1
    voltages = np.linalg.solve(matrix, injected[..., None])[..., 0]
    # the ota drives 2 gm vx into its output in the half circuit; a unit current came in
    loop = -2 * gain * voltages[..., x]
    for pole in poles:
        loop = loop / (1 + frequency / pole * 1j)
    return loop


def crossover_band(frequency, loop, decades=0.6):
    """Points within a number of decades either side of the unity crossover of a loop gain."""
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) != 1:
        raise DataError(f"the loop gain crosses unity {len(below)} times downwards, not once")
    k = below[0]
    share = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossover = np.exp(np.log(frequency[k]) + share * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    inside = np.abs(np.log10(frequency / crossover)) <= decades
    if inside.sum() < 5:
        raise DataError("fewer than 5 points near the crossover")
    return crossover, inside


def fit_ota(frequency, loop, network, decades=0.6):
    """Transconductance and two real poles of an ota that gives the measured loop gain in the network.

    The measured loop divided by the network's loop for a unit, pole-free ota is the ota as the loop
    sees it, g / ((1 + jf/p1)(1 + jf/p2)). Its inverse is (1 - f^2/(p1 p2) + jf (1/p1 + 1/p2)) / g, linear
    in 1/g, (1/p1 + 1/p2)/g and 1/(g p1 p2), so a weighted linear least-squares fit over the crossover
    band gives all three; the poles are the roots. The weight rises elevenfold at the crossover itself,
    where the phase margin that sets a settling overshoot is read. A pair that comes out complex is taken
    as a double pole of the same product, and one that comes out negative fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.ndim != 1:
        raise DataError("frequency and loop gain must be vectors of one length")
    crossover, inside = crossover_band(frequency, loop, decades)
    seen = loop[inside] / half_circuit_loop(frequency[inside], network)
    f = frequency[inside]
    # rows for the real and imaginary parts, each weighted by |seen| so the residual is relative, over
    # frequencies in units of the crossover so the columns are of one scale
    emphasis = 1 + 10 * np.exp(-(np.log(f / crossover) / 0.15) ** 2)
    weight = np.abs(seen) / np.abs(seen).mean() * emphasis
    inverse = 1 / seen * np.abs(seen).mean()
    unit = f / crossover
    zero = np.zeros_like(f)
    rows = np.concatenate([np.stack([weight, zero, -unit ** 2 * weight], axis=1),
                           np.stack([zero, unit * weight, zero], axis=1)])
    target = np.concatenate([inverse.real * weight, inverse.imag * weight])
    (a0, a1, a2), *_ = np.linalg.lstsq(rows, target, rcond=None)
    scale = np.abs(seen).mean()
    a0, a1, a2 = a0 / scale, a1 / scale / crossover, a2 / scale / crossover ** 2
    if a0 <= 0 or a1 <= 0 or a2 < 0:
        raise DataError(f"the loop gain does not fit an ota with positive gain and poles "
                        f"({a0:g}, {a1:g}, {a2:g})")
    total, product = a1 / a0, a2 / a0
    discriminant = total ** 2 - 4 * product
    if discriminant >= 0:
        inverse_poles = sorted(((total - np.sqrt(discriminant)) / 2, (total + np.sqrt(discriminant)) / 2))
    else:
        inverse_poles = [np.sqrt(product)] * 2
    if inverse_poles[0] <= 0:
        # one pole alone, with the other beyond reach
        inverse_poles[0] = 1e-30
    poles = [1 / x for x in inverse_poles]
    gain = 1 / a0
    fitted = half_circuit_loop(f, network, gain, poles)
    error = np.max(np.abs(np.log(fitted / loop[inside])))
    return {"gm": gain, "pole": poles[1], "second_pole": poles[0], "crossover": crossover, "fit_error": error}


def fit_transfer(difference, output, span, degree=5):
    """Input difference as a polynomial of the output difference, from a dc sweep of the ota.

    The constant, the offset, is left out; the coefficients c1 to c<degree> are returned with the
    offset and the dc gain at zero output.
    """
    difference = np.asarray(difference, dtype=float)
    output = np.asarray(output, dtype=float)
    if difference.shape != output.shape or difference.ndim != 1 or len(difference) < 2 * degree + 2:
        raise DataError("the dc sweep must give two vectors of one length with enough points")
    if not np.all(np.diff(difference) > 0):
        raise DataError("the swept input difference does not increase")
    if not np.all(np.diff(output) > 0):
        raise DataError("the output difference does not rise with the input difference")
    if output[0] > -span or output[-1] < span:
        raise DataError(f"the sweep reaches {output[0]:.3g} V to {output[-1]:.3g} V, not +-{span:g} V")
    inside = np.abs(output) <= span
    powers = np.stack([output[inside] ** k for k in range(degree + 1)], axis=1)
    coefficients, *_ = np.linalg.lstsq(powers, difference[inside], rcond=None)
    residual = np.max(np.abs(powers @ coefficients - difference[inside]))
    if residual > 0.02 * np.ptp(difference[inside]):
        raise DataError(f"the polynomial misses the transfer by {residual * 1e6:.3g} uV")
    return {"offset": coefficients[0], "coefficients": coefficients[1:], "dc_gain": 1 / coefficients[1],
            "residual": residual}


def plateau(time, current, start, end):
    """Mean of a current over a window, which must be flat to 2% of it."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise DataError(f"no points from {start * 1e9:g} ns to {end * 1e9:g} ns")
    values = current[inside]
    level = float(np.mean(values))
    if np.ptp(values) > 0.02 * abs(level):
        raise DataError(f"the current from {start * 1e9:g} ns to {end * 1e9:g} ns is not settled")
    return level


def slew_currents(time, out_p, out_n, rising_window, falling_window):
    """Rising and falling output currents from a positive then a negative step of the input difference.

    out_p and out_n are the currents that each ota output drives out into its held output. In the
    positive step outp rises (its mirror overdriven) and outn falls (its sink wins); in the negative
    step the sides swap, and each limit is the mean of the two sides.
    """
    time, out_p, out_n = (np.asarray(vector, dtype=float) for vector in (time, out_p, out_n))
    rise_p = plateau(time, out_p, *rising_window)
    fall_n = -plateau(time, out_n, *rising_window)
    rise_n = plateau(time, out_n, *falling_window)
    fall_p = -plateau(time, out_p, *falling_window)
    for name, value in (("rising", rise_p), ("rising", rise_n), ("falling", fall_p), ("falling", fall_n)):
        if value <= 0:
            raise DataError(f"the {name} side drives {value * 1e6:.3g} uA, against its direction")
    for name, one, other in (("rising", rise_p, rise_n), ("falling", fall_p, fall_n)):
        if abs(one - other) > 0.05 * max(one, other):
            raise DataError(f"the {name} currents of the two sides differ: {one * 1e6:.4g} and {other * 1e6:.4g} uA")
    return (rise_p + rise_n) / 2, (fall_p + fall_n) / 2


def shaped(v, gm, expansion):
    # square law of the output mirror, flat beyond its vertex where the mirror is off
    v = np.maximum(v, -expansion / 2)
    return gm * v * (1 + v / expansion)


def limited(x, rise, fall, knee):
    top = np.where(x > 0, rise, fall)
    return x / (1 + (np.abs(x) / top) ** knee) ** (1 / knee)


def static_current(difference, gm, expansion, rise, fall, knee):
    """Output current of one side for a static input difference, as the model gives it."""
    limit = 2 * max(rise, fall) / gm
    return limited(shaped(limit * np.tanh(difference / limit), gm, expansion), rise, fall, knee)


VERTEX_MARGIN = 2


def fit_static(difference, out_p, out_n, rise, fall):
    """Slope, mirror expansion and knee order of the static output current against the input difference.

    The shape is fitted where the settling leaves the slewing: the largest relative error of the
    difference of the two sides' currents is made least over the knee, where that difference runs from
    5% to 95% of its limit. The square law's vertex, where the mirror is off, is kept at VERTEX_MARGIN
    times the falling limit or beyond, so that the knee and not the vertex sets the falling current: in
    the gain-8 RL state the free fit put the vertex at the falling limit itself, and the knee then held
    the falling side at 47.6 against 58.4 uA (ss_3v0_85c).
    """
    difference, out_p, out_n = (np.asarray(vector, dtype=float) for vector in (difference, out_p, out_n))
    if not (difference.shape == out_p.shape == out_n.shape) or len(difference) < 20:
        raise DataError("the static sweep must give three vectors of one length")
    middle = int(np.argmin(np.abs(difference)))
    if abs(difference[middle]) > 0.01 or middle in (0, len(difference) - 1):
        raise DataError("the static sweep does not pass through zero")
    gm = (out_p[middle + 1] - out_p[middle - 1]) / (difference[middle + 1] - difference[middle - 1])
    if gm <= 0:
        raise DataError("the output current falls as its input difference rises")
    measured = (out_p - out_n) / 2
    knee_region = (difference > 0) & (measured > 0.05 * (rise + fall) / 2) & (measured < 0.95 * (rise + fall) / 2)
    if knee_region.sum() < 5:
        raise DataError("fewer than 5 points of the static sweep lie in the knee")
    best = None
    expansions = [expansion for expansion in np.geomspace(0.02, 10, 80) if gm * expansion / 4 >= VERTEX_MARGIN * fall]
    if not expansions:
        raise DataError(f"no mirror expansion up to 10 V puts the vertex beyond {VERTEX_MARGIN:g} times the "
                        f"falling limit at {gm * 1e3:.3g} mS")
    for expansion in expansions:
        for knee in np.linspace(1, 8, 57):
            model_p = static_current(difference[knee_region], gm, expansion, rise, fall, knee)
            model_n = static_current(-difference[knee_region], gm, expansion, rise, fall, knee)
            error = np.max(np.abs((model_p - model_n) / 2 / measured[knee_region] - 1))
            if best is None or error < best[0]:
                best = (error, expansion, knee)
    error, expansion, knee = best
    model_p = static_current(difference, gm, expansion, rise, fall, knee)
    model_n = static_current(-difference, gm, expansion, rise, fall, knee)
    spread = np.sqrt(np.mean((model_p - out_p) ** 2 + (model_n - out_n) ** 2))
    if error > 0.1 or spread > 0.05 * max(rise, fall):
        raise DataError(f"the static current is missed by {100 * error:.3g}% in the knee and "
                        f"{spread * 1e6:.3g} uA rms")
    return {"gm": gm, "expansion": expansion, "knee": knee, "error": error}


def pulse_width(time, pulse, supply):
    """Width of the last whole pulse of a logic line at half its supply, from its rising to its falling edge."""
    time, pulse, supply = (np.asarray(vector, dtype=float) for vector in (time, pulse, supply))
    if not (time.shape == pulse.shape == supply.shape) or time.ndim != 1 or len(time) < 3:
        raise DataError("time, pulse and supply must be vectors of one length")
    if not np.all(np.diff(time) > 0):
        raise DataError("time does not increase")
    at, rising = crossings(time, pulse, supply / 2)
    rises, falls = at[rising], at[~rising]
    if len(rises) == 0:
        raise DataError("the pulse never rises through half the supply")
    start = rises[-1]
    ends = falls[falls > start]
    if len(ends) == 0:
        raise DataError(f"the pulse that rises at {start * 1e9:.2f} ns does not fall before the run ends")
    return float(ends[0] - start)
