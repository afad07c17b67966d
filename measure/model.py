import argparse
import os
import subprocess
import sys

import numpy as np

from measure import loopbench, modelfit, recovery
from measure.loopbench import environment, netlist_part, run_ngspice, write_deck
from measure.settling import settling_time
from measure.spicedata import DataError, column, emit, read_table
from measure.stability import margins

SOURCE = "model/keacolumnamp.va"
# the stage's pins, in the order of the top cell and of the model
PINS = ("vdd", "vss", "inp", "inn", "outp", "outn", "clk", "range0", "range1", "ibias")
LOOP_BENCH = "benches/stab.sp"
LOOP_VARIANTS = {"g1": {"range0": "0", "range1": "0", "common": "0", "reset_phase": "0", "adc_on": "1"},
                 "g4": {"range0": "1", "range1": "0", "common": "0", "reset_phase": "0", "adc_on": "1"},
                 "g8": {"range0": "0", "range1": "1", "common": "0", "reset_phase": "0", "adc_on": "1"}}
# the rl state of the ota in each range's amplify phase, and in the order the model blends them
RL_STATES = ("low", "high", "top")
LOOP_STATE = {"g1": "low", "g4": "high", "g8": "top"}
# each range's settling deck and its parameters, as the rows settle_g1 to settle_g8 run it
SETTLE_RUNS = {"g1": ("benches/settle_g1.sp", {}), "g4": ("benches/settle_g4.sp", {}),
               "g8": ("benches/settle_g4.sp", {"range1": 1, "full_scale": 0.149})}
STRONG_COLUMN = 10
RECOVERY_BENCH = "benches/recovery_g4.sp"
# the reference frame of that bench, as its post line in signoff/keacolumnamp.toml gives it
RECOVERY_FIRST = 800e-9

# wiring and switch junctions that the outputs and cmc carry beyond the drawn capacitors: the cparasitic
# loads of the top cell scale with the kit's cap_cpara; the junctions are estimates from the switch widths.
# x, y and z are measured in the network deck.
OUTPUT_WIRE, CMC_WIRE = 20e-15, 10e-15
OUTPUT_JUNCTION = 15e-15
# the fit takes the capacitors as the network deck measures them from the cells; the units they are drawn
# in (spice/capbank.sp, spice/cmfb.sp) and the ranges of a unit only judge those figures
SAMPLING_UNITS, SENSE_UNITS = 8, 4
ARRAY_UNIT_RANGE = (50e-15, 160e-15)
CMFB_UNIT_RANGE = (100e-15, 160e-15)
RESET_LOAD_RANGE = (0.8e-12, 1.3e-12)
NODE_RANGE = (0.5e-15, 50e-15)
COUPLING_RANGE = (0, 5e-15)
# the kit's capacitors, as instances of its subcircuits
CAPACITOR_CELLS = ("cap_cmim", "cparasitic")
GAIN_TOLERANCE = 0.02
SPAN = 1.2
GROUP_STEP = 0.25


def subfolder(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path


def compile_model(folder):
    target = os.path.join(folder, "keacolumnamp.osdi")
    try:
        result = subprocess.run(["openvaf", os.path.abspath(SOURCE), "-o", target], capture_output=True, text=True)
    except OSError as error:
        raise DataError(f"openvaf did not start: {error.strerror}") from error
    with open(os.path.join(folder, "openvaf.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(target):
        raise DataError(f"openvaf failed on {SOURCE} (exit {result.returncode})")
    return target


def block_run(folder, bench, header, netlist, params=None, cells=""):
    """A deck of benches/ with the corner's header and netlist and any cells of its own, run apart; its stdout."""
    title, lines, control = netlist_part(bench)
    deck = os.path.basename(bench)
    write_deck(os.path.join(folder, deck), title, header, netlist, cells, params or {}, lines, control)
    return run_ngspice(folder, deck)


def near(table, name, frequency):
    vector = column(table, name)
    k = int(np.argmin(np.abs(column(table, "frequency").real - frequency)))
    return complex(vector[k]), float(column(table, "frequency").real[k])


def capacitance(table, name, drive, frequency=1e6):
    value, at = near(table, name, frequency)
    return value.imag / (2 * np.pi * at * drive)


def copied_cell(name, ports, pairs, top=loopbench.TOP):
    """The top cell's capacitors between pairs of its nodes as a cell of its own.

    pairs maps each pair of top-cell nodes to the pair of ports that takes its place in the cell. Only
    capacitors count: a switch between the same nodes has gates that the cell could not drive.
    """
    with open(top) as handle:
        text = handle.read().replace("\n+", " ")
    found = {pair: [] for pair in pairs}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if len(words) < 4 or not (words[0][0] in "cC" or words[3] in CAPACITOR_CELLS):
            continue
        for pair, renamed in pairs.items():
            if {words[1], words[2]} == set(pair):
                nodes = dict(zip(pair, renamed))
                found[pair].append(" ".join([words[0], nodes[words[1]], nodes[words[2]], *words[3:]]))
    for (a, b), lines in found.items():
        if not lines:
            raise DataError(f"{top} has nothing across {a} and {b}")
    body = [line for lines in found.values() for line in lines]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]) + "\n"


def reset_load_cell(top=loopbench.TOP):
    """The top cell's capacitors across loadp and loadn as a cell reset_load of those two ports."""
    return copied_cell("reset_load", ("loadp", "loadn"), {("loadp", "loadn"): ("loadp", "loadn")}, top)


def coupling_cell(top=loopbench.TOP):
    """The top cell's coupling of xp to its own feedback output and to the other one, as a cell x_coupling.

    The coupling of xn must be the same with the outputs swapped, since the model has one figure of each.
    """
    ports = ("x", "own", "other")
    cell = copied_cell("x_coupling", ports, {("xp", "outn"): ("x", "own"), ("xp", "outp"): ("x", "other")}, top)
    mirrored = copied_cell("x_coupling", ports, {("xn", "outp"): ("x", "own"), ("xn", "outn"): ("x", "other")}, top)

    def devices(text):
        # each capacitor's two ends, either way round, and its value
        lines = text.splitlines()[1:-1]
        return sorted((*sorted(line.split()[1:3]), *line.split()[3:]) for line in lines)
    if devices(cell) != devices(mirrored):
        raise DataError(f"{top} couples xp and xn to the outputs differently")
    return cell


def network_figures(folder):
    table = read_table(os.path.join(folder, "network.txt"))
    figures = {}
    for name in ("sampling_c", "feedback_g8_c", "feedback_g4_c", "feedback_g1_c", "node_x_c", "node_y_c",
                 "node_z_c", "reset_open_c", "reset_across_c", "own_coupling_c", "other_coupling_c", "sense_c",
                 "reset_load_c", "adc_c"):
        value, _ = near(table, name, 1e6)
        figures[name] = value.real
    # the fixed unit alone in gain 8, the one-unit group added in gain 4 and the six-unit group in gain 1
    figures["feedback_c"] = figures.pop("feedback_g8_c")
    figures["unit_group_c"] = figures.pop("feedback_g4_c") - figures["feedback_c"]
    figures["group_c"] = figures.pop("feedback_g1_c") - figures["feedback_c"] - figures["unit_group_c"]
    # each node's own load, without the array capacitors that its run adds; x carries the open reset switch,
    # whose part across reaches x's own feedback output
    across = figures.pop("reset_across_c")
    figures["x_c"] = (figures.pop("node_x_c") - figures["sampling_c"] - figures["feedback_c"]
                      + figures.pop("reset_open_c") - across)
    figures["own_coupling_c"] += across
    figures["y_c"] = figures.pop("node_y_c") - figures["group_c"]
    figures["z_c"] = figures.pop("node_z_c") - figures["unit_group_c"]
    wire, _ = near(table, "wire_c", 1e6)
    frequency = column(table, "frequency").real
    figures.update({"cpara": wire.real / 100e-15, "pin": (frequency, column(table, "pin_z")),
                    "load": (frequency, column(table, "switched_y"))})
    for name, vector in (("group_r", "group_g"), ("group_low_r", "group_low_g"), ("idle_r", "idle_g"),
                         ("load_r", "load_g"), ("equalize_r", "equalize_g")):
        conductance, _ = near(table, vector, 1e6)
        if not 1e-5 < conductance.real < 1e-1:
            raise DataError(f"switch conductance {vector} {conductance.real:g} S out of reason")
        figures[name] = 1 / conductance.real
    # the group switch's resistance, relative, per volt that its ends sit above mid-supply
    figures["group_slope"] = (figures["group_r"] - figures["group_low_r"]) / (GROUP_STEP * figures["group_r"])
    # the reset switch is the size of the group switch
    figures["reset_r"] = figures["group_r"]
    # the open equalizer, to the outputs' half circuit
    opened, _ = near(table, "open_c", 1e6)
    figures["equalize_open_c"] = opened.real
    if not 0 < figures["equalize_open_c"] < 100e-15:
        raise DataError(f"open equalizer {figures['equalize_open_c']:g} F out of reason")
    if not 0.5 < figures["cpara"] < 1.5:
        raise DataError(f"wire scale {figures['cpara']:g} out of reason")
    check_capacitors(figures)
    return figures


def check_capacitors(figures):
    """The array's ratios must give the three gains, and each unit and load must lie in its range."""
    sampling, feedback, unit_group, group = (figures[name] for name in
                                             ("sampling_c", "feedback_c", "unit_group_c", "group_c"))
    for name, value in (("sampling", sampling), ("feedback", feedback), ("one-unit group", unit_group),
                        ("six-unit group", group)):
        if not value > 0:
            raise DataError(f"{name} capacitor {value:g} F out of reason")
    for gain, ratio in ((8, sampling / feedback), (4, sampling / (feedback + unit_group)),
                        (1, sampling / (feedback + unit_group + group))):
        if abs(ratio / gain - 1) > GAIN_TOLERANCE:
            raise DataError(f"the capacitor array gives gain {ratio:.4g}, not {gain}")
    checks = (("array unit", sampling / SAMPLING_UNITS, ARRAY_UNIT_RANGE),
              ("cmfb unit", figures["sense_c"] / SENSE_UNITS, CMFB_UNIT_RANGE),
              ("reset load", figures["reset_load_c"], RESET_LOAD_RANGE),
              *((f"load at {node}", figures[f"{node}_c"], NODE_RANGE) for node in ("x", "y", "z")))
    for name, value, (low, high) in checks:
        if not low < value < high:
            raise DataError(f"{name} {value * 1e15:.4g} fF out of reason ({low * 1e15:g} to {high * 1e15:g} fF)")
    low, high = COUPLING_RANGE
    for name in ("own_coupling_c", "other_coupling_c"):
        if not low <= figures[name] < high:
            raise DataError(f"{name[:-2].replace('_', ' ')} of x {figures[name] * 1e15:.4g} fF out of reason "
                            f"({low * 1e15:g} to {high * 1e15:g} fF)")


def equalizer_pulse(folder):
    """Width of the clock generator's equalizing pulse in the second reset phase of its run."""
    table = read_table(os.path.join(folder, "pulse.txt"))
    width = modelfit.pulse_width(column(table, "time"), column(table, "pulse"), column(table, "supply"))
    if not 1e-9 < width < 50e-9:
        raise DataError(f"equalizing pulse {width * 1e9:.3g} ns out of reason")
    return width


def standing_cmc(folder):
    """cmc of the servo with no input difference in each rl state, the level the cmfb holds."""
    levels = {}
    for state in RL_STATES:
        table = read_table(os.path.join(folder, f"transfer_{state}.txt"))
        sweep = column(table, "v-sweep")
        middle = int(np.argmin(np.abs(sweep)))
        if abs(sweep[middle]) > 1e-5:
            raise DataError(f"the dc sweep of rl {state} does not pass through zero input difference")
        levels[f"cmc_{state}"] = float(column(table, "cmc")[middle])
    return levels


def ota_figures(folder):
    """Capacitances, static and slewing currents and dc transfer of the ota alone in each rl state."""
    figures = {}
    for state in RL_STATES:
        inputs = read_table(os.path.join(folder, f"input_{state}.txt"))
        outputs = read_table(os.path.join(folder, f"output_{state}.txt"))
        step = read_table(os.path.join(folder, f"step_{state}.txt"))
        static = read_table(os.path.join(folder, f"static_{state}.txt"))
        transfer = read_table(os.path.join(folder, f"transfer_{state}.txt"))
        rise, fall = modelfit.slew_currents(column(step, "time"), column(step, "out_p"), column(step, "out_n"),
                                            (80e-9, 119e-9), (280e-9, 319e-9))
        shape = modelfit.fit_static(column(static, "v-sweep"), column(static, "out_p"), column(static, "out_n"),
                                    rise, fall)
        fit = modelfit.fit_transfer(column(transfer, "v-sweep"), column(transfer, "output"), SPAN)
        frequency = column(inputs, "frequency").real
        input_fit = modelfit.fit_input(frequency, column(inputs, "in_p") / 0.5)
        figures[state] = {"input_c": input_fit["high"], "input_extra_c": input_fit["extra"],
                          "input_pole": input_fit["pole"], "output_c": capacitance(outputs, "load_p", 0.5),
                          "rise": rise, "fall": fall, "static_gm": shape["gm"], "expansion": shape["expansion"],
                          "knee": shape["knee"], "h": fit["coefficients"], "dc_gain": fit["dc_gain"],
                          "offset": fit["offset"]}
        for name in ("input_c", "output_c"):
            if not 0 < figures[state][name] < 2e-12:
                raise DataError(f"ota {name} {figures[state][name]:g} F in rl {state} out of reason")
    cmc = read_table(os.path.join(folder, "cmc.txt"))
    sink, _ = near(cmc, "out_p", 1e6)
    # the ac source sits between the level source and cmc, so cmc moves by minus the drive
    figures["sink_gm"] = sink.real
    figures["cmc_c"] = -capacitance(cmc, "cmc_in", 1.0)
    if figures["sink_gm"] <= 0 or figures["cmc_c"] <= 0:
        raise DataError("the sinks do not take more current as cmc rises")
    return figures


def network_of(caps, ota, state, label):
    return {**{name: caps[f"{name}_c"] for name in ("sampling", "feedback", "unit_group", "group", "own_coupling",
                                                     "other_coupling", "x", "y", "z")},
            "input": (ota[state]["input_c"], ota[state]["input_extra_c"], ota[state]["input_pole"]),
            "output": output_c(caps, ota), "range": label, "group_r": caps["group_r"], "idle_r": caps["idle_r"],
            "pin": caps["pin"], "load": caps["load"]}


def output_c(caps, ota):
    # ota output in the low rl state (the rl switch does not reach the outputs), wiring, the cmfb sense
    # pair of one output, switch junctions and the open equalizer
    return (ota["low"]["output_c"] + OUTPUT_WIRE * caps["cpara"] + caps["sense_c"] / 2 + OUTPUT_JUNCTION
            + caps["equalize_open_c"])


def model_parameters(caps, ota, loops):
    sense = caps["sense_c"]
    parameters = {**{name: caps[name] for name in ("sampling_c", "feedback_c", "unit_group_c", "group_c",
                                                   "own_coupling_c", "other_coupling_c", "reset_load_c",
                                                   "x_c", "y_c", "z_c")},
                  # the sense capacitors couple the output common mode onto cmc against its gate load
                  "cmfb_g": ota["sink_gm"] * sense / (sense + ota["cmc_c"] + CMC_WIRE * caps["cpara"]),
                  "output_c": output_c(caps, ota), "span": SPAN,
                  **{name: caps[name] for name in ("reset_r", "load_r", "group_r", "group_slope", "idle_r",
                                                   "equalize_r", "equalize_width")}}
    for loop, state in LOOP_STATE.items():
        figures = ota[state]
        parameters[f"input_{state}_c"] = figures["input_c"]
        parameters[f"input_extra_{state}_c"] = figures["input_extra_c"]
        parameters[f"input_pole_{state}"] = figures["input_pole"]
        parameters[f"gm_{state}"] = loops[loop]["gm"]
        parameters[f"pole_{state}"] = loops[loop]["pole"]
        parameters[f"second_pole_{state}"] = loops[loop]["second_pole"]
        for name in ("expansion", "rise", "fall", "knee"):
            parameters[f"{name}_{state}"] = figures[name]
        for k, value in enumerate(figures["h"], start=1):
            parameters[f"h{k}_{state}"] = value
    return parameters


def model_card(name, parameters):
    lines = [f".model {name} keacolumnamp"]
    lines += [f"+ {key}={value:.8g}" for key, value in parameters.items()]
    return lines


def model_lines(lines, card):
    """Netlist lines of a settling deck with the model in place of xdut, its ports and fixture kept."""
    out = []
    found = 0
    for line in lines:
        words = line.split()
        if words[:1] == [".include"] and words[1].endswith("/spice/keacolumnamp.sp"):
            continue
        if words[:1] == [".include"] and words[1].endswith("/benches/preset.inc"):
            # the power-up pins that reach inside the top cell have nothing to hold in the model
            with open(words[1]) as handle:
                out += [kept for kept in handle.read().splitlines() if "xdut." not in kept.lower()]
            continue
        if words[:1] == ["xdut"]:
            if words[-1] != "keacolumnamp" or len(words) != len(PINS) + 2:
                raise DataError(f"the xdut line has an unexpected form: {line}")
            out.append(" ".join(["ndut", *words[1:-1], "stage"]))
            found += 1
            continue
        out.append(line)
    if found != 1:
        raise DataError(f"expected one xdut line in a settling deck, found {found}")
    return out + card


def transient_line(control):
    found = [line for line in control if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise DataError("a settling deck must hold one tran line")
    return found[0]


def settle_run(folder, bench, header, netlist, params, osdi=None, card=()):
    """Settling deck with the transistors, or with the model when osdi is given; the settle.txt table."""
    title, lines, control = netlist_part(bench)
    deck = os.path.basename(bench)
    if osdi is None:
        write_deck(os.path.join(folder, deck), title, header, netlist, "", params, lines, control)
        output = run_ngspice(folder, deck)
        if "step_mv" not in output:
            raise DataError(f"{bench} printed no step_mv")
    else:
        # an osdi file loads before the netlist is read only through pre_osdi in the deck
        control = [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                   transient_line(control), "let vout = v(outp)-v(outn)", "wrdata settle.txt vout", "rusage all",
                   ".endc", ".end"]
        write_deck(os.path.join(folder, deck), title, header, netlist, "", params, model_lines(lines, list(card)),
                   control)
        run_ngspice(folder, deck)
    return read_table(os.path.join(folder, "settle.txt"))


def recovery_run(folder, bench, header, netlist, osdi=None, card=()):
    """Recovery deck with the transistors, or with the model when osdi is given; the worse error in V.

    The deck's own control section is kept, so both runs write recovery.txt as the bench does, and the
    error is taken as measure.recovery takes it.
    """
    title, lines, control = netlist_part(bench)
    if osdi is not None:
        # an osdi file loads before the netlist is read only through pre_osdi in the deck
        lines = model_lines(lines, list(card))
        control = [control[0], f"pre_osdi {osdi}", *control[1:]]
    deck = os.path.basename(bench)
    write_deck(os.path.join(folder, deck), title, header, netlist, "", {}, lines, control)
    run_ngspice(folder, deck)
    return recovery_error(os.path.join(folder, "recovery.txt"))


def recovery_error(path):
    table = read_table(path)
    _, results = recovery.memory(column(table, "time"), column(table, "vin"), column(table, "vout"),
                                 RECOVERY_FIRST, recovery.PERIOD_NS * 1e-9, recovery.RESET_NS * 1e-9,
                                 recovery.SAMPLE_NS * 1e-9, recovery.END_GUARD_NS * 1e-9)
    return max(abs(error) for _, error in results)


def settle_time(table, step, end, band):
    duration, _ = settling_time(column(table, "time"), column(table, "vout"), step, end, band)
    return duration


def fit_model(folder, header, netlist):
    """Compile the model and fit it from block runs at the corner; the model card goes to model_card.sp."""
    osdi = compile_model(folder)

    # blocks at the corner
    block_run(subfolder(folder, "network"), "benches/model_network.sp", header, netlist,
              cells=reset_load_cell() + coupling_cell())
    caps = network_figures(os.path.join(folder, "network"))
    block_run(subfolder(folder, "equalizer"), "benches/model_equalizer.sp", header, netlist)
    caps["equalize_width"] = equalizer_pulse(os.path.join(folder, "equalizer"))
    ota_folder = subfolder(folder, "ota")
    block_run(ota_folder, "benches/model_ota_dc.sp", header, netlist)
    block_run(ota_folder, "benches/model_ota_step.sp", header, netlist, standing_cmc(ota_folder))
    ota = ota_figures(ota_folder)

    # loop gain of each range, as the stability benches take it
    loop_folder = subfolder(folder, "loop")
    with open(loopbench.TOP) as handle:
        top = loopbench.probed_top(handle.read())
    title, lines, control = netlist_part(LOOP_BENCH)
    loops = {}
    for label, variant in LOOP_VARIANTS.items():
        loopbench.static_run(loop_folder, (title, header, netlist, top, lines, control), label, variant, 899,
                             ["*.mid", "xdut.xnoc.*"], ["probe_voltage.txt", "probe_current.txt"], ["xdut.xnoc.*"])
        frequency, gain = loopbench.loop_gain(loop_folder, label)
        loops[label] = modelfit.fit_ota(frequency, gain, network_of(caps, ota, LOOP_STATE[label], label))
        loops[label]["pm"] = margins(frequency, gain)[0]

    parameters = model_parameters(caps, ota, loops)
    card = model_card("stage", parameters)
    with open(os.path.join(folder, "model_card.sp"), "w") as handle:
        handle.write("\n".join(card) + "\n")
    return {"osdi": osdi, "card": card, "caps": caps, "ota": ota, "loops": loops, "parameters": parameters}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model")
    parser.add_argument("--step-ns", type=float, required=True, help="time of the input step of the settling decks")
    parser.add_argument("--end-ns", type=float, required=True, help="end of their amplify window")
    parser.add_argument("--band-mv", type=float, default=1.0)
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        fit = fit_model(folder, header, netlist)
        osdi, card, caps, ota, loops, parameters = (fit[name] for name in
                                                    ("osdi", "card", "caps", "ota", "loops", "parameters"))

        # settling with the transistors and with the model, each with both columns
        step, end, band = args.step_ns * 1e-9, args.end_ns * 1e-9, args.band_mv * 1e-3
        times = {}
        for label, (bench, range_params) in SETTLE_RUNS.items():
            for column_name, scale in (("column", 1), ("strong", STRONG_COLUMN)):
                params = {**range_params, "column_scale": scale}
                run = f"{label}_{column_name}"
                transistors = settle_run(subfolder(folder, f"transistors_{run}"), bench, header, netlist, params)
                model = settle_run(subfolder(folder, f"model_{run}"), bench, header, netlist, params, osdi, card)
                times[run] = (settle_time(transistors, step, end, band), settle_time(model, step, end, band))

        # the frame after an overload frame, with the transistors and with the model
        recovered = (recovery_run(subfolder(folder, "transistors_recovery"), RECOVERY_BENCH, header, netlist),
                     recovery_run(subfolder(folder, "model_recovery"), RECOVERY_BENCH, header, netlist, osdi, card))

        for label, loop in loops.items():
            emit(f"gm_{label}_ms", loop["gm"] * 1e3)
            emit(f"pole_{label}_mhz", loop["pole"] / 1e6)
            emit(f"second_pole_{label}_mhz", loop["second_pole"] / 1e6)
            emit(f"crossover_{label}_mhz", loop["crossover"] / 1e6)
            emit(f"pm_{label}_deg", loop["pm"])
            emit(f"loop_fit_error_{label}_pct", 100 * loop["fit_error"])
        for state in RL_STATES:
            figures = ota[state]
            emit(f"rise_{state}_ua", figures["rise"] * 1e6)
            emit(f"fall_{state}_ua", figures["fall"] * 1e6)
            emit(f"dc_gain_{state}_db", 20 * np.log10(figures["dc_gain"]))
            emit(f"input_{state}_ff", figures["input_c"] * 1e15)
            emit(f"input_extra_{state}_ff", figures["input_extra_c"] * 1e15)
            emit(f"input_pole_{state}_mhz", figures["input_pole"] / 1e6)
            emit(f"knee_{state}", figures["knee"])
            emit(f"expansion_{state}_v", figures["expansion"])
        emit("cmfb_ms", parameters["cmfb_g"] * 1e3)
        for name in ("sampling_c", "feedback_c", "unit_group_c", "group_c", "own_coupling_c", "other_coupling_c",
                     "x_c", "y_c", "z_c", "sense_c", "reset_load_c"):
            emit(f"{name[:-2]}_ff", caps[name] * 1e15)
        emit("array_unit_ff", caps["sampling_c"] / SAMPLING_UNITS * 1e15)
        emit("cmfb_unit_ff", caps["sense_c"] / SENSE_UNITS * 1e15)
        emit("group_switch_kohm", caps["group_r"] / 1e3)
        emit("group_switch_slope_pct_per_v", 100 * caps["group_slope"])
        emit("equalizer_ohm", caps["equalize_r"])
        emit("equalizer_open_ff", caps["equalize_open_c"] * 1e15)
        emit("equalizer_pulse_ns", caps["equalize_width"] * 1e9)
        for run, (transistors, model) in times.items():
            emit(f"transistor_{run}_ns", transistors * 1e9)
            emit(f"model_{run}_ns", model * 1e9)
        for label in SETTLE_RUNS:
            for prefix, column_name in (("settle", "column"), ("stage_settle", "strong")):
                transistors, model = times[f"{label}_{column_name}"]
                emit(f"{prefix}_error_{label}_pct", 100 * abs(model - transistors) / transistors)
        emit("recovery_transistors_mv", recovered[0] * 1e3)
        emit("recovery_model_mv", recovered[1] * 1e3)
    except (DataError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
