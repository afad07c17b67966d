import argparse
import fnmatch
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from measure.spicedata import DataError, column, emit, read_table
from measure.stability import margins, probe_run, tian_loop_gain

TOP = "spice/keacolumnamp.sp"

# ngspice's newton from the switched run's node voltages diverges on a few static decks, on no node in
# particular, and on others it settled with the range latch in the other state (g4 low in gain-4 reset at
# ff_3v6_0c, so that noise_g4 read 3% low) while static.inc held the latch through 10 kohm.
# The first start takes every node from the switched run but the free ones, with the nodes named by hold
# as well; a start that finds no operating point, or one whose latch or phases differ from the switched
# run, is followed by one with the held nodes left to their own nodesets and then by one with the range
# latch free too; the analog operating point is compared with the switched run as before
RETRY_FREE = ("xdut.xrange.*",)
NO_OPERATING_POINT = "operating point could not be simulated"
OTHER_STATE = "settled in another logic state"
ORDINALS = ("first", "second")
ANALOG = {"op_x": "xdut.xp", "op_outp": "outp", "op_outn": "outn", "op_cmc": "xdut.cmc"}
LOGIC = {"op_g1": "xdut.g1", "op_g8": "xdut.g8", "op_ph1": "xdut.ph1", "op_ph2": "xdut.ph2"}
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def probed_top(text):
    """The top cell with the loop probe between the ota outputs and everything they drive.

    The ota line keeps its instance name, so probes of inner nets still reach
    v(xdut.xota.n).
    """
    lines = text.splitlines()
    out = []
    found = 0
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "keacolumnamp":
            words[1] = "keacolumnamp_probed"
            line = " ".join(words)
        elif words and words[0].lower() == "xota":
            if len(words) < 13 or words[-1] != "ota":
                raise DataError("the ota instance of the top cell has an unexpected form")
            driven_p, driven_n = words[5], words[6]
            words[5], words[6] = "ota_outp", "ota_outn"
            line = " ".join(words)
            out.append(line)
            line = f"xprobe ota_outp ota_outn {driven_p} {driven_n} probe run={{run}} common={{common}}"
            found += 1
        out.append(line)
    if found != 1:
        raise DataError(f"expected one ota instance in {TOP}, found {found}")
    return "\n".join(out) + "\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run this through signoff")
    return value


def absolute_include(line):
    """The deck runs in its run folder, so its includes are made absolute from the project root."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
        return f"{words[0]} {os.path.abspath(words[1])}"
    return line


def netlist_part(bench):
    """Title and netlist lines of a deck, and its control section, with includes made absolute."""
    with open(bench) as handle:
        body = handle.read().splitlines()
    if not body:
        raise DataError(f"{bench} is empty")
    lines = [absolute_include(line) for line in body[1:]]
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise DataError(f"{bench} must have one .control section")
    return body[0], lines[:starts[0]], lines[starts[0]:]


def write_deck(path, title, header, netlist, top, params, netlist_lines, control, nodesets=()):
    settings = " ".join(f"{key}={value}" for key, value in params.items())
    with open(path, "w") as deck:
        deck.write(f"{title}\n.include {header}\n.include {netlist}\n")
        deck.write(top)
        deck.write("\n".join(netlist_lines) + "\n")
        # after the deck's own defaults, since the last .param of a name holds
        if settings:
            deck.write(f".param {settings}\n")
        for name, value in nodesets:
            deck.write(f".nodeset v({name})={value:.6g}\n")
        deck.write("\n".join(control) + "\n")


# the static phase's newton is sensitive to where this run leaves the nodes: from a run at a 2 ns maximum
# step the gain-4 static deck at tt_3v3_27c needs the clock generator held at its switched levels (--hold)
def settling_control(stop_ns):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 0.5n {stop_ns:g}n 0 2n uic", "wrdata nodes.txt all", "rusage all", ".endc", ".end"]


def node_voltages(path, at):
    """Node voltages of a wrdata file of all vectors at one time; branch currents are left out."""
    table = read_table(path)
    time = column(table, "time")
    if not time[0] <= at <= time[-1]:
        raise DataError(f"{path} does not reach {at * 1e9:g} ns")
    return {name: float(np.interp(at, time, values.real)) for name, values in table.items()
            if name != "time" and "#" not in name}


def nodesets(voltages, free):
    """Node voltages to start the static phase from, without the nodes that match a free pattern."""
    if any(not pattern.strip("*?.") for pattern in free):
        raise DataError("a --free pattern must hold a name, not only wildcards and dots")
    return sorted((name, value) for name, value in voltages.items()
                  if not any(fnmatch.fnmatchcase(name, pattern) for pattern in free))


def run_ngspice(folder, deck):
    spiceinit = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, deck[:-3] + ".log"), "w") as handle:
        handle.write(text)
    errors = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        raise DataError(f"ngspice failed on {deck}: {errors[:3] or result.returncode}")
    return result.stdout


def parse_variant(text):
    label, colon, settings = text.partition(":")
    if not colon or not label.isidentifier():
        raise DataError(f"variant '{text}' is not of the form label:name=value,...")
    params = {}
    for item in settings.split(","):
        key, _, value = item.partition("=")
        if not key or not value:
            raise DataError(f"variant '{text}' is not of the form name=value,...")
        params[key.strip()] = value.strip()
    return label, params


def static_run(folder, parts, label, params, at_ns, free, keep, hold=()):
    """One variant: the switched steady state, then the static phase started from it.

    parts are the title, header, netlist, top cell, netlist lines and control section of the deck. Returns
    the figures that the static deck printed and its operating-point error against the switched run in mV;
    the files in keep are renamed LABEL_FILE.
    """
    title, header, netlist, top, netlist_lines, control = parts
    # switched steady state with the clock running, from a discharged circuit
    deck = f"{label}_switched.sp"
    write_deck(os.path.join(folder, deck), title, header, netlist, top, dict(params, clocked=1),
               netlist_lines, settling_control(at_ns + 1))
    run_ngspice(folder, deck)
    voltages = node_voltages(os.path.join(folder, "nodes.txt"), at_ns * 1e-9)

    # the static phase starts from it, since ngspice's own homotopy fails on this circuit; a nodeset on
    # the floating middle of a stacked gate can stop it, so such nodes go free
    deck = f"{label}_static.sp"
    static_params = dict(params, clocked=0, power_up=0)
    held = [pattern for pattern in free if pattern not in hold]
    starts = [(held, "")]
    if hold:
        starts.append((list(free), f"{', '.join(hold)} on their own nodesets"))
    starts.append((list(free) + list(RETRY_FREE), f"{', '.join(RETRY_FREE)} free as well"))
    log = os.path.join(folder, f"{label}_static.log")
    for number, (free_now, change) in enumerate(starts):
        if number:
            os.replace(log, os.path.join(folder, f"{label}_static_{ORDINALS[number - 1]}.log"))
            print(f"loopbench: {deck} {failure}; run again with {change}", file=sys.stderr)
        write_deck(os.path.join(folder, deck), title, header, netlist, top, static_params, netlist_lines, control,
                   nodesets(voltages, free_now))
        try:
            printed = figures_of(run_ngspice(folder, deck), deck)
            failure = other_state(printed, voltages)
        except DataError as error:
            if NO_OPERATING_POINT not in str(error) or number == len(starts) - 1:
                raise
            failure = "found no operating point"
            continue
        if not failure:
            break
        if number == len(starts) - 1:
            raise DataError(f"{deck} {failure} at every start")
    op_error = 1000 * max(abs(printed[name] - voltages[node]) for name, node in ANALOG.items())
    for name in keep:
        os.replace(os.path.join(folder, name), os.path.join(folder, f"{label}_{name}"))
    return printed, op_error


STATIC_PATHS = "benches/static.inc"


def transient_run(folder, parts, label, params, stop_ns, save):
    """A transient of the deck's netlist with params, writing the vectors in save to LABEL_transient.txt."""
    title, header, netlist, top, netlist_lines, _ = parts
    if not save.strip():
        raise DataError("a transient run needs --save with the vectors to write")
    # the static phase's 100 mohm paths leak charge from x within an amplify phase (1% of a step moved
    # through x at tt_3v3_27c), so the circuit runs switched without them
    netlist_lines = [line for line in netlist_lines
                     if not (line.split()[:1] == [".include"] and line.split()[1].endswith(STATIC_PATHS))]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 0.2n {stop_ns:g}n 0 1n uic", f"wrdata {label}_transient.txt {save}", "rusage all", ".endc",
               ".end"]
    deck = f"{label}_transient.sp"
    write_deck(os.path.join(folder, deck), title, header, netlist, top, params, netlist_lines, control)
    run_ngspice(folder, deck)


def figures_of(output, deck):
    printed = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match.group(1)] = float(match.group(2))
    missing = [name for name in [*ANALOG, *LOGIC] if name not in printed]
    if missing:
        raise DataError(f"{deck} printed no {', '.join(missing)}, so its operating point is unchecked")
    return printed


def other_state(printed, voltages):
    """A description of the latch output or phase that settled on the other side of mid-supply, or ''."""
    supply = voltages.get("vdd")
    if supply is None:
        raise DataError("the switched run has no vdd")
    for name, node in LOGIC.items():
        if (printed[name] > supply / 2) != (voltages[node] > supply / 2):
            return (f"{OTHER_STATE} ({node} {printed[name]:.2f} V against "
                    f"{voltages[node]:.2f} V in the switched run)")
    return ""


def loop_gain(folder, label):
    """Frequencies and loop gain from the two probe runs that a variant kept."""
    frequency, v1, i1 = probe_run(os.path.join(folder, f"{label}_probe_voltage.txt"), "loop_voltage", "loop_current")
    _, v2, i2 = probe_run(os.path.join(folder, f"{label}_probe_current.txt"), "loop_voltage", "loop_current")
    return frequency, tian_loop_gain((v1, i1), (v2, i2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loopbench")
    parser.add_argument("bench", help="deck of a static phase; its own transient with the clock running starts it")
    parser.add_argument("--variant", action="append", default=[],
                        help="label:name=value,... parameters of one run; the worst run is printed")
    parser.add_argument("--at-ns", type=float, default=899,
                        help="time of the switched steady state that starts the static phase")
    parser.add_argument("--keep", action="append", default=[],
                        help="file the ac pass writes, kept as LABEL_FILE")
    parser.add_argument("--loop", action="store_true", help="phase margin from probe_voltage.txt and probe_current.txt")
    parser.add_argument("--free", action="append", default=[],
                        help="pattern such as '*.mid' of nodes that get no nodeset in the static phase")
    parser.add_argument("--hold", action="append", default=[],
                        help="a --free pattern whose nodes the first start takes from the switched run")
    parser.add_argument("--transient", action="append", default=[],
                        help="label:name=value,... parameters of a transient of the same deck, run after the variants")
    parser.add_argument("--transient-ns", type=float, default=1600, help="length of each transient")
    parser.add_argument("--save", default="", help="vectors that each transient writes to LABEL_transient.txt")
    args = parser.parse_args(argv)
    try:
        folder = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        if not args.variant:
            raise DataError("give at least one --variant")
        variants = [parse_variant(text) for text in args.variant]
        transients = [parse_variant(text) for text in args.transient]
        if transients and not args.save.strip():
            raise DataError("--transient needs --save")
        # a bad pattern is refused before any run
        nodesets({}, args.free)
        stray = [pattern for pattern in args.hold if pattern not in args.free]
        if stray:
            raise DataError(f"--hold {', '.join(stray)} is not a --free pattern")
        with open(TOP) as handle:
            top = probed_top(handle.read())
        title, netlist_lines, control = netlist_part(args.bench)
        keep = args.keep + (["probe_voltage.txt", "probe_current.txt"] if args.loop else [])
        worst = None
        worst_op = 0.0
        for label, params in variants:
            printed, op_error = static_run(folder, (title, header, netlist, top, netlist_lines, control),
                                           label, params, args.at_ns, args.free, keep, args.hold)
            for name, value in printed.items():
                emit(f"{name}_{label}", value)
            emit(f"op_error_mv_{label}", op_error)
            worst_op = max(worst_op, op_error)
            if args.loop:
                frequency, gain = loop_gain(folder, label)
                phase_margin, crossover, _ = margins(frequency, gain)
                emit(f"pm_deg_{label}", phase_margin)
                emit(f"crossover_mhz_{label}", crossover / 1e6)
                if worst is None or phase_margin < worst[0]:
                    worst = (phase_margin, crossover)
        for label, params in transients:
            transient_run(folder, (title, header, netlist, top, netlist_lines, control), label, params,
                          args.transient_ns, args.save)
        if worst is not None:
            emit("pm_deg", worst[0])
            emit("crossover_mhz", worst[1] / 1e6)
        emit("op_error_mv", worst_op)
    except (DataError, OSError) as error:
        print(f"loopbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
