import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import modelfit  # noqa: E402
from measure.spicedata import DataError  # noqa: E402

FREQUENCY = np.geomspace(1e3, 3e9, 130)


def column_network(label="g1"):
    # a column as a follower conductance beside its line capacitor, and an adc capacitor behind a switch
    pin = 1 / (1 / 5e3 + 2j * np.pi * FREQUENCY * 1e-12)
    load = 1 / (500 + 1 / (2j * np.pi * FREQUENCY * 2e-12))
    return {"sampling": 1e-12, "feedback": 125e-15, "unit_group": 125e-15, "group": 750e-15, "own_coupling": 0.3e-15,
            "other_coupling": 0.1e-15, "x": 20e-15, "y": 15e-15, "z": 8e-15, "input": (205e-15, 100e-15, 80e6),
            "output": 330e-15, "range": label, "group_r": 2e3, "idle_r": 4e3, "pin": (FREQUENCY, pin),
            "load": (FREQUENCY, load)}


def test_unity_feedback_integrator():
    # all of the output comes back to x: the loop is 2 g / (s C) with C the whole output load
    network = {"sampling": 0.0, "feedback": 1e-12, "unit_group": 0.0, "group": 0.0, "own_coupling": 0.0,
               "other_coupling": 0.0, "x": 0.0, "y": 0.0, "z": 0.0, "input": (0.0, 0.0, 1e9), "output": 1e-12,
               "range": "g8", "group_r": 1e3, "idle_r": 1e3, "pin": (FREQUENCY, 1e3 + 0 * FREQUENCY),
               "load": (FREQUENCY, 0 * FREQUENCY)}
    loop = modelfit.half_circuit_loop(FREQUENCY, network, 1e-3)
    # the feedback capacitor in series with nothing at x adds no load; the loop is 2 g / (s (C_out))
    expected = 2e-3 / (2j * np.pi * FREQUENCY * 1e-12)
    assert np.allclose(loop[:100], expected[:100], rtol=1e-3)


UNIT = 75e-15


def divider_network(label):
    """Cs of 8 units from a grounded pin, the fixed unit, one-unit and six-unit groups, and nothing else at x."""
    return {"sampling": 8 * UNIT, "feedback": UNIT, "unit_group": UNIT, "group": 6 * UNIT, "own_coupling": 0.0,
            "other_coupling": 0.0, "x": 0.0, "y": 0.0, "z": 0.0, "input": (0.0, 0.0, 1e9), "output": 2e-12,
            "range": label, "group_r": 1.0, "idle_r": 1.0, "pin": (FREQUENCY, 1e-3 + 0 * FREQUENCY),
            "load": (FREQUENCY, 0 * FREQUENCY)}


@pytest.mark.parametrize("label, feedback", [("g1", 8), ("g4", 2), ("g8", 1)])
def test_feedback_of_each_range(label, feedback):
    # the loop is 2 g beta / (s (C_out + Cf Cs / (Cf + Cs))) with beta = Cf / (Cs + Cf): in gain 8 the fixed
    # unit alone, in gain 4 with the one-unit group, in gain 1 with both groups
    cf, cs = feedback * UNIT, 8 * UNIT
    loop = modelfit.half_circuit_loop(FREQUENCY, divider_network(label), 1e-3)
    expected = 2e-3 * cf / (cf + cs) / (2j * np.pi * FREQUENCY * (2e-12 + cf * cs / (cf + cs)))
    band = (FREQUENCY > 1e5) & (FREQUENCY < 1e8)
    assert np.allclose(loop[band], expected[band], rtol=1e-3)


@pytest.mark.parametrize("own, other", [(1e-15, 0.0), (0.0, 1e-15), (2e-15, 0.5e-15), (0.5e-15, 2e-15)])
def test_coupling_to_each_output(own, other):
    # in gain 8 the coupling from x to its own feedback output adds to the fixed unit and the one to the other
    # output takes off: vx / vo = -(Cf + Co - Cc) / (Cs + Cf + Co + Cc), and the output carries
    # C_out + (Cf + Co)(1 + vx / vo) + Cc (1 - vx / vo)
    network = divider_network("g8")
    network["own_coupling"], network["other_coupling"] = own, other
    cf, cs = UNIT, 8 * UNIT
    ratio = -(cf + own - other) / (cs + cf + own + other)
    expected = -2e-3 * ratio / (2j * np.pi * FREQUENCY * (2e-12 + (cf + own) * (1 + ratio) + other * (1 - ratio)))
    loop = modelfit.half_circuit_loop(FREQUENCY, network, 1e-3)
    band = (FREQUENCY > 1e5) & (FREQUENCY < 1e8)
    assert np.allclose(loop[band], expected[band], rtol=1e-4)
    # a femtofarad moves the loop by about 1.3%, up to the own output and down to the other
    plain = modelfit.half_circuit_loop(FREQUENCY, divider_network("g8"), 1e-3)
    assert np.sign(np.abs(loop[band][0] / plain[band][0]) - 1) == np.sign(own - other)


def test_unknown_range_fails():
    with pytest.raises(DataError, match="range"):
        modelfit.half_circuit_loop(FREQUENCY, divider_network("g2"), 1e-3)


@pytest.mark.parametrize("label", ["g1", "g4", "g8"])
def test_known_ota_recovered(label):
    network = column_network(label)
    gm, first, second = 0.6e-3, 150e6, 450e6
    loop = modelfit.half_circuit_loop(FREQUENCY, network, gm, (first, second))
    fit = modelfit.fit_ota(FREQUENCY, loop, network)
    assert fit["gm"] == pytest.approx(gm, rel=0.02)
    assert fit["pole"] == pytest.approx(first, rel=0.03)
    assert fit["second_pole"] == pytest.approx(second, rel=0.03)
    assert fit["fit_error"] < 0.01


def test_two_pole_response_recovered_from_a_plain_network():
    # a one-pole ota on an ideal capacitive divider gives a plain two-pole loop response
    network = column_network()
    network["pin"] = (FREQUENCY, 1e-3 + 0 * FREQUENCY)
    network["load"] = (FREQUENCY, 2j * np.pi * FREQUENCY * 2e-12)
    loop = modelfit.half_circuit_loop(FREQUENCY, network, 1.2e-3, (90e6,))
    fit = modelfit.fit_ota(FREQUENCY, loop, network)
    assert fit["gm"] == pytest.approx(1.2e-3, rel=0.03)
    assert fit["pole"] == pytest.approx(90e6, rel=0.03)
    assert fit["second_pole"] > 20 * 90e6


def test_swapped_sign_fails():
    network = column_network()
    loop = modelfit.half_circuit_loop(FREQUENCY, network, 0.6e-3, (150e6, 450e6))
    with pytest.raises(DataError):
        modelfit.fit_ota(FREQUENCY, -loop, network)


def test_loop_without_crossover_fails():
    network = column_network()
    loop = modelfit.half_circuit_loop(FREQUENCY, network, 1e-9, (150e6,))
    with pytest.raises(DataError, match="crosses unity"):
        modelfit.fit_ota(FREQUENCY, loop, network)


def test_pin_table_must_cover_the_loop():
    network = column_network()
    network["pin"] = (FREQUENCY[10:], network["pin"][1][10:])
    with pytest.raises(DataError, match="pin impedance"):
        modelfit.half_circuit_loop(FREQUENCY, network, 1e-3)


SPAN = 1.2


def sweep(coefficients, offset=0.0):
    output = np.linspace(-2.0, 2.0, 2001)
    difference = offset + sum(c * output ** (k + 1) for k, c in enumerate(coefficients))
    return difference, output


def test_transfer_polynomial_recovered():
    coefficients = [2.2e-4, 3e-6, 2.4e-6, 0.0, 1e-6]
    difference, output = sweep(coefficients, offset=1e-5)
    fit = modelfit.fit_transfer(difference, output, SPAN)
    assert fit["coefficients"][0] == pytest.approx(2.2e-4, rel=1e-6)
    assert fit["coefficients"][2] == pytest.approx(2.4e-6, rel=1e-4)
    assert fit["dc_gain"] == pytest.approx(1 / 2.2e-4, rel=1e-6)
    assert fit["offset"] == pytest.approx(1e-5, abs=1e-9)


def test_transfer_with_negative_gain_fails():
    difference, output = sweep([2.2e-4])
    with pytest.raises(DataError, match="does not rise"):
        modelfit.fit_transfer(difference, -output, SPAN)


def test_transfer_short_of_the_span_fails():
    difference, output = sweep([2.2e-4])
    inside = np.abs(output) < 1.0
    with pytest.raises(DataError, match="not"):
        modelfit.fit_transfer(difference[inside], output[inside], SPAN)


TIME = np.arange(0, 400e-9, 0.1e-9)


def step_currents(rise, fall, settle=2e-9):
    """Output currents of a positive step at 20 ns and a negative one at 220 ns."""
    up = (TIME > 20e-9) & (TIME < 120e-9)
    down = (TIME > 220e-9) & (TIME < 320e-9)
    approach = 1 - np.exp(-np.clip(TIME - 20e-9, 0, None) / settle)
    back = 1 - np.exp(-np.clip(TIME - 220e-9, 0, None) / settle)
    out_p = np.where(up, rise * approach, 0.0) - np.where(down, fall * back, 0.0)
    out_n = -np.where(up, fall * approach, 0.0) + np.where(down, rise * back, 0.0)
    return out_p, out_n


@pytest.mark.parametrize("rise, fall", [(161e-6, 58e-6), (45e-6, 75e-6)])
def test_slew_currents_in_both_orders(rise, fall):
    out_p, out_n = step_currents(rise, fall)
    found = modelfit.slew_currents(TIME, out_p, out_n, (80e-9, 119e-9), (280e-9, 319e-9))
    assert found == pytest.approx((rise, fall), rel=1e-3)


def test_slew_currents_with_swapped_sign_fail():
    out_p, out_n = step_currents(161e-6, 58e-6)
    with pytest.raises(DataError, match="against its direction"):
        modelfit.slew_currents(TIME, -out_p, -out_n, (80e-9, 119e-9), (280e-9, 319e-9))


def test_unsettled_step_fails():
    out_p, out_n = step_currents(161e-6, 58e-6, settle=30e-9)
    with pytest.raises(DataError, match="not settled"):
        modelfit.slew_currents(TIME, out_p, out_n, (80e-9, 119e-9), (280e-9, 319e-9))


def test_unequal_sides_fail():
    out_p, out_n = step_currents(161e-6, 58e-6)
    with pytest.raises(DataError, match="differ"):
        modelfit.slew_currents(TIME, out_p * 1.2, out_n, (80e-9, 119e-9), (280e-9, 319e-9))


def test_static_shape_recovered():
    # a vertex at 2.3 times the falling limit, beyond the fit's bound
    difference = np.linspace(-0.6, 0.6, 601)
    gm, expansion, rise, fall, knee = 1.34e-3, 0.4, 161e-6, 58e-6, 3.25
    out_p = modelfit.static_current(difference, gm, expansion, rise, fall, knee)
    out_n = modelfit.static_current(-difference, gm, expansion, rise, fall, knee)
    fit = modelfit.fit_static(difference, out_p, out_n, rise, fall)
    assert fit["gm"] == pytest.approx(gm, rel=0.01)
    assert fit["expansion"] == pytest.approx(expansion, rel=0.1)
    assert fit["knee"] == pytest.approx(knee, abs=0.2)


def test_static_vertex_kept_beyond_the_falling_limit():
    # the ota alone in its gain-8 rl state at ss_3v0_85c (schematic), whose mirror turns off at about the
    # falling limit: the free fit put the vertex there and held the falling side 18% short; the bound
    # gives the falling limit within 3% and both sides within 2% of the larger limit, rms
    from support import CASES
    from measure.spicedata import read_table
    table = read_table(CASES / "model_static_top_ss.txt")
    difference, out_p, out_n = (table[name].real for name in ("v-sweep", "out_p", "out_n"))
    rise, fall = 211.41e-6, 58.42e-6
    fit = modelfit.fit_static(difference, out_p, out_n, rise, fall)
    assert fit["gm"] * fit["expansion"] / 4 >= 2 * fall
    model_p = modelfit.static_current(difference, fit["gm"], fit["expansion"], rise, fall, fit["knee"])
    model_n = modelfit.static_current(-difference, fit["gm"], fit["expansion"], rise, fall, fit["knee"])
    assert -model_n[-1] == pytest.approx(fall, rel=0.03) and model_p[-1] == pytest.approx(rise, rel=0.03)
    assert np.sqrt(np.mean((model_p - out_p) ** 2 + (model_n - out_n) ** 2)) < 0.02 * rise


def test_static_with_no_room_for_the_vertex_fails():
    # a transconductance so low that no expansion on the grid reaches twice the falling limit
    difference = np.linspace(-0.6, 0.6, 601)
    out_p = modelfit.static_current(difference, 2e-5, 10, 100e-6, 50e-6, 3)
    out_n = modelfit.static_current(-difference, 2e-5, 10, 100e-6, 50e-6, 3)
    with pytest.raises(DataError, match="vertex"):
        modelfit.fit_static(difference, out_p, out_n, 100e-6, 50e-6)


def test_static_with_falling_current_fails():
    difference = np.linspace(-0.6, 0.6, 601)
    out_p = modelfit.static_current(difference, 1e-3, 0.3, 100e-6, 50e-6, 3)
    out_n = modelfit.static_current(-difference, 1e-3, 0.3, 100e-6, 50e-6, 3)
    with pytest.raises(DataError, match="falls"):
        modelfit.fit_static(difference, -out_p, -out_n, 100e-6, 50e-6)


def test_input_capacitance_recovered():
    admittance = 2j * np.pi * FREQUENCY * modelfit.input_capacitance(FREQUENCY, 206e-15, 121e-15, 77e6)
    fit = modelfit.fit_input(FREQUENCY, admittance)
    assert fit["high"] == pytest.approx(206e-15, rel=0.02)
    assert fit["extra"] == pytest.approx(121e-15, rel=0.03)
    assert fit["pole"] == pytest.approx(77e6, rel=0.03)


def test_inductive_input_fails():
    admittance = 1 / (2j * np.pi * FREQUENCY * 1e-6)
    with pytest.raises(DataError, match="not capacitive"):
        modelfit.fit_input(FREQUENCY, admittance)


def transistor_network(label):
    """The network of the model bench at tt_3v3_27c, with the column and adc load tables of its run.

    The case was run on the 126.5 fF unit that the arrays had before the 75.3 fF one, and with the fixed
    pair of units that gains 1 and 4 shared before gain 8 split it into the fixed unit and the one-unit
    group, so it is the network of today's gain 4 with the one-unit group's capacitor in the fixed one.
    """
    from support import CASES
    from measure.spicedata import read_table
    table = read_table(CASES / "model_loop_tt.txt")
    frequency = table["frequency"].real
    unit = 126.5e-15
    network = {"sampling": 8 * unit, "feedback": 2 * unit, "unit_group": 0.0, "group": 6 * unit,
               "own_coupling": 0.0, "other_coupling": 0.0, "x": 20e-15, "y": 15e-15, "z": 0.0,
               "input": (206.4e-15, 121.1e-15, 76.7e6) if label == "g4" else (205.4e-15, 59.1e-15, 188.7e6),
               "output": 47.6e-15 + 20e-15 + 2 * unit + 15e-15, "range": label, "group_r": 2654.0, "idle_r": 5413.0,
               "pin": (frequency, table["pin_z"]), "load": (frequency, table["switched_y"])}
    return frequency, table[f"loop_{label}"], network


@pytest.mark.parametrize("label, held", [("g1", 0.5883e-3), ("g4", 1.3430e-3)])
def test_transistor_loop_gives_the_held_transconductance(label, held):
    # the loop gain of the stability bench at tt_3v3_27c (extracted core) fitted in its network gives the
    # transconductance that the ota alone shows with its outputs held, measured apart
    frequency, loop, network = transistor_network(label)
    fit = modelfit.fit_ota(frequency, loop, network)
    assert fit["gm"] == pytest.approx(held, rel=0.04)
    assert fit["fit_error"] < 0.05
    assert fit["crossover"] == pytest.approx(34.8e6 if label == "g1" else 34.0e6, rel=0.01)


def test_gain8_transistor_loop_gives_the_held_transconductance():
    # the gain-8 loop of the model bench at tt_3v3_27c (extracted core with the first, 45 um gain-8 segment,
    # tree 9ff4fd0, 75.3 fF unit) in the network that the same run measured: the fit gives the 2.144 mS that
    # the ota alone shows in its top rl state with its outputs held; in gain 4's network, the one-unit group
    # in use, the fit reads near half
    from support import CASES
    from measure.spicedata import read_table
    table = read_table(CASES / "model_loop_g8_tt.txt")
    frequency = table["frequency"].real
    network = {"sampling": 602.05e-15, "feedback": 75.26e-15, "unit_group": 75.26e-15, "group": 451.51e-15,
               "own_coupling": 0.2e-15, "other_coupling": 0.05e-15, "x": 19.35e-15, "y": 12.22e-15, "z": 7.19e-15,
               "input": (207.1e-15, 187.5e-15, 46.15e6), "output": 343.7e-15, "range": "g8", "group_r": 2654.3,
               "idle_r": 5412.9, "pin": (frequency, table["pin_z"]), "load": (frequency, table["switched_y"])}
    fit = modelfit.fit_ota(frequency, table["loop_g8"], network)
    assert fit["gm"] == pytest.approx(2.144e-3, rel=0.02)
    assert fit["fit_error"] < 0.02 and fit["crossover"] == pytest.approx(20.51e6, rel=0.01)
    network["range"] = "g4"
    assert modelfit.fit_ota(frequency, table["loop_g8"], network)["gm"] < 0.6 * 2.144e-3


PULSE_TIME = np.arange(0, 560e-9, 0.05e-9)


def logic_pulses(starts, width, supply=3.3, edge=0.3e-9):
    """A logic line with a pulse of the given width at half supply from each start, with linear edges."""
    line = np.zeros_like(PULSE_TIME)
    for start in starts:
        rise = np.clip((PULSE_TIME - start) / edge + 0.5, 0, 1)
        fall = np.clip((PULSE_TIME - start - width) / edge + 0.5, 0, 1)
        line += supply * (rise - fall)
    return line, supply + 0 * PULSE_TIME


def test_pulse_width_of_the_last_pulse():
    # a shorter pulse at power-up and the pulse of the second reset phase; the last one is read
    line, supply = logic_pulses([3e-9, 503.6e-9], 8.7e-9)
    line[:60] = supply[:60] * np.linspace(0.2, 0.0, 60)
    assert modelfit.pulse_width(PULSE_TIME, line, supply) == pytest.approx(8.7e-9, rel=1e-3)


def test_pulse_width_follows_the_supply():
    # read at half of the supply as it is at each point, not of a fixed level
    line, supply = logic_pulses([503.6e-9], 11.5e-9, supply=3.0, edge=4e-9)
    assert modelfit.pulse_width(PULSE_TIME, line, supply) == pytest.approx(11.5e-9, rel=1e-3)
    # at 1.65 V, 0.55 of this supply, each 4 ns edge crosses 0.2 ns further inside
    assert modelfit.pulse_width(PULSE_TIME, line, 3.3 + 0 * supply) == pytest.approx(11.1e-9, rel=1e-3)


def test_inverted_pulse_fails():
    # eqb in place of eq: the last rise is the end of the pulse, and nothing falls after it
    line, supply = logic_pulses([503.6e-9], 8.7e-9)
    with pytest.raises(DataError, match="does not fall"):
        modelfit.pulse_width(PULSE_TIME, supply - line, supply)


def test_pulse_cut_by_the_end_of_the_run_fails():
    line, supply = logic_pulses([555e-9], 8.7e-9)
    with pytest.raises(DataError, match="does not fall"):
        modelfit.pulse_width(PULSE_TIME, line, supply)


def test_line_that_never_rises_fails():
    with pytest.raises(DataError, match="never rises"):
        modelfit.pulse_width(PULSE_TIME, 0 * PULSE_TIME, 3.3 + 0 * PULSE_TIME)


def test_pulse_with_bad_vectors_fails():
    line, supply = logic_pulses([503.6e-9], 8.7e-9)
    with pytest.raises(DataError, match="one length"):
        modelfit.pulse_width(PULSE_TIME, line[:-1], supply)
    with pytest.raises(DataError, match="does not increase"):
        modelfit.pulse_width(PULSE_TIME[::-1], line, supply)
