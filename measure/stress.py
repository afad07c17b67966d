import argparse
import itertools
import sys
from dataclasses import dataclass, field

import numpy as np

from measure.spicedata import DataError, column, emit, read_table, run_file

DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "rhigh": ("1", "2", "bn"),
    "cap_cmim": ("plus", "minus"),
}
# analog mos, for the drain-source and gate figures
MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
# kit parts that stand for wiring, not devices
WIRING = {"cparasitic"}
# a top-level net of these names reads 0 V when the data file does not hold it
GROUND = {"0", "gnd", "vss"}


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    where: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    instances: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    cell: str
    terminals: dict


def logical_lines(path):
    """Numbered lines with continuations joined and comments removed, in lower case."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not a text netlist") from error
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DataError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def words(line, where):
    """Split a line on spaces outside braces and parentheses, with 'name = value' joined."""
    tokens, current, depth = [], "", 0
    for char in line:
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise DataError(f"{where}: unbalanced '{char}'")
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if depth:
        raise DataError(f"{where}: unclosed brace or parenthesis")
    if current:
        tokens.append(current)
    joined = []
    for token in tokens:
        if joined and (token.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += token
        else:
            joined.append(token)
    return joined


def nodes_before_parameters(tokens, where):
    nodes = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        nodes.append(token)
    if any("=" not in token and token != "params:" for token in tokens[len(nodes):]):
        raise DataError(f"{where}: a node name follows the parameters")
    return nodes


def read_netlists(paths):
    """Subcircuit definitions of all files, the instances outside any definition and the global nets."""
    subcircuits, top, nets = {}, [], set()
    for path in paths:
        open_definitions = []
        control = False
        for number, line in logical_lines(path):
            where = f"{path}:{number}"
            keyword = line.split()[0]
            if control:
                control = keyword != ".endc"
            elif keyword == ".control":
                control = True
            elif keyword == ".end":
                break
            elif keyword == ".global":
                nets.update(line.split()[1:])
            elif keyword == ".subckt":
                tokens = nodes_before_parameters(words(line, where), where)
                if len(tokens) < 2:
                    raise DataError(f"{where}: .subckt without a name")
                open_definitions.append(Subcircuit(tokens[1], tokens[2:], where))
            elif keyword == ".ends":
                if not open_definitions:
                    raise DataError(f"{where}: .ends with no open .subckt")
                # ngspice ignores a name after .ends, so a renamed copy of a cell may keep it
                define(subcircuits, open_definitions.pop())
            elif keyword.startswith("x"):
                tokens = nodes_before_parameters(words(line, where), where)
                if len(tokens) < 2:
                    raise DataError(f"{where}: instance {tokens[0]} names no subcircuit")
                instance = Instance(tokens[0], tokens[1:-1], tokens[-1], where)
                (open_definitions[-1].instances if open_definitions else top).append(instance)
        if open_definitions:
            raise DataError(f"{open_definitions[-1].where}: .subckt {open_definitions[-1].name} has no .ends")
    return subcircuits, top, nets


def define(subcircuits, definition):
    if definition.name in DEVICES or definition.name in WIRING:
        raise DataError(f"{definition.where}: .subckt {definition.name} redefines a kit device")
    known = subcircuits.get(definition.name)
    if known is None:
        subcircuits[definition.name] = definition
        return
    # the same cell may come twice, from cells.spice and from a deck that includes it
    same = known.ports == definition.ports and [(i.name, i.nodes, i.cell) for i in known.instances] == \
        [(i.name, i.nodes, i.cell) for i in definition.instances]
    if not same:
        raise DataError(f"{definition.where}: .subckt {definition.name} differs from the one at {known.where}")


def flatten(subcircuits, top_instances, global_nets, top, instance, skip):
    """Kit devices below the instance of the top cell, with ngspice's flattened net names.

    Returns the devices checked, the number left out in skipped cells and the
    number of wire-load estimates.
    """
    if top not in subcircuits:
        raise DataError(f"top cell {top} is not defined in the netlists; "
                        "give the file that defines it as one more netlist")
    cell = subcircuits[top]
    bench = [line for line in top_instances if line.name == instance]
    if len(bench) > 1:
        raise DataError(f"instance {instance} appears {len(bench)} times at the top level")
    if bench:
        if bench[0].cell != top:
            raise DataError(f"{bench[0].where}: {instance} is a {bench[0].cell}, not a {top}")
        if len(bench[0].nodes) != len(cell.ports):
            raise DataError(f"{bench[0].where}: {instance} has {len(bench[0].nodes)} nodes, "
                            f"{top} has {len(cell.ports)} ports")
        outside = bench[0].nodes
    else:
        outside = cell.ports
    devices = []
    counts = {"skipped": 0, "wiring": 0}

    def walk(cell, prefix, mapping, skipped, parents):
        for line in cell.instances:
            nets = [mapping[node] if node in mapping else "0" if node in ("0", "gnd")
                    else node if node in global_nets else f"{prefix}.{node}" for node in line.nodes]
            name = f"{prefix}.{line.name}"
            if line.cell in DEVICES:
                terminals = DEVICES[line.cell]
                if len(nets) != len(terminals):
                    raise DataError(f"{line.where}: {line.cell} {line.name} has {len(nets)} nodes, "
                                    f"not {len(terminals)}")
                if skipped:
                    counts["skipped"] += 1
                else:
                    devices.append(Device(name, line.cell, dict(zip(terminals, nets))))
            elif line.cell in WIRING:
                counts["wiring"] += 1
            elif line.cell in subcircuits:
                child = subcircuits[line.cell]
                if child.name in parents:
                    raise DataError(f"{line.where}: {child.name} instantiates itself")
                if len(nets) != len(child.ports):
                    raise DataError(f"{line.where}: {line.name} has {len(nets)} nodes, "
                                    f"{child.name} has {len(child.ports)} ports")
                walk(child, name, dict(zip(child.ports, nets)), skipped or child.name in skip,
                     parents | {child.name})
            else:
                raise DataError(f"{line.where}: {line.name} instantiates unknown subcircuit {line.cell}; "
                                "give the file that defines it as one more netlist")

    walk(cell, instance, dict(zip(cell.ports, outside)), top in skip, {top})
    if not devices:
        raise DataError(f"no device to check below {instance} ({counts['skipped']} left out in skipped cells)")
    return devices, counts["skipped"], counts["wiring"]


def net_voltages(table, nets):
    """The voltage of each net, from vectors named v(net) or net."""
    vectors = {}
    for name, values in table.items():
        key = name.lower()
        if key.startswith("v(") and key.endswith(")") and "," not in key:
            key = key[2:-1]
        vectors.setdefault(key, values)
    length = len(next(iter(table.values())))
    voltages, missing = {}, []
    for net in sorted(nets):
        if net in vectors:
            values = vectors[net]
            if np.iscomplexobj(values):
                raise DataError(f"vector of {net} is complex, not a transient")
            voltages[net] = values
        elif net in GROUND:
            voltages[net] = np.zeros(length)
        else:
            missing.append(net)
    if missing:
        shown = ", ".join(missing[:8]) + (f" and {len(missing) - 8} more" if len(missing) > 8 else "")
        raise DataError(f"the data file lacks {len(missing)} device nets: {shown}")
    return voltages


def any_two(device):
    return itertools.combinations(device.terminals, 2)


def drain_source(device):
    return [("d", "s")] if device.cell in MOS else []


def gate(device):
    return [("g", "s"), ("g", "d"), ("g", "b")] if device.cell in MOS else []


# figure, terminal pairs, what a device without such a pair lacks
FIGURES = (
    ("device_max_v", any_two, "two terminals on different nets"),
    ("device_vds_max_v", drain_source, "an analog mos with drain and source on different nets"),
    ("device_gate_max_v", gate, "an analog mos with its gate apart from source, drain or bulk"),
)


def worst_voltage(devices, voltages, pairs):
    """Largest voltage over devices, the given terminal pairs and time, or None when no pair applies."""
    worst = None
    for device in devices:
        for first, second in pairs(device):
            net_a, net_b = device.terminals[first], device.terminals[second]
            if net_a == net_b:
                continue
            difference = np.abs(voltages[net_a] - voltages[net_b])
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst[0]:
                worst = (float(difference[index]), index, device, first, second)
    return worst


def after(table, time, start):
    """The rows of the table from the start time on."""
    kept = time >= start
    if not kept.any():
        raise DataError(f"no sample at or after {start * 1e9:g} ns; the run ends at {time[-1] * 1e9:g} ns")
    return {name: values[kept] for name, values in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.stress",
                                     description="largest voltages across the terminals of the analog devices")
    parser.add_argument("netlist", nargs="+", help="netlist files holding the top cell and its subcircuits; includes are not followed")
    parser.add_argument("data", help="wrdata file of the transient with v(net) of every device net")
    parser.add_argument("--top", default="keacolumnamp")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--skip-cells", default="noc,rangelatch,inv,nand2,nor2",
                        help="cells whose devices are left out, comma separated")
    parser.add_argument("--from-ns", type=float, default=0,
                        help="start of the checked window, after the power-up of the bench")
    args = parser.parse_args(argv)
    try:
        skip = {name.strip().lower() for name in args.skip_cells.split(",") if name.strip()}
        subcircuits, top_instances, global_nets = read_netlists([run_file(name) for name in args.netlist])
        devices, skipped, wiring = flatten(subcircuits, top_instances, global_nets, args.top.lower(),
                                           args.instance.lower(), skip)
        table = read_table(run_file(args.data))
        table = after(table, column(table, "time"), args.from_ns * 1e-9)
        time = table["time"]
        nets = {net for device in devices for net in device.terminals.values()}
        voltages = net_voltages(table, nets)
        results = []
        for name, pairs, lacking in FIGURES:
            worst = worst_voltage(devices, voltages, pairs)
            if worst is None:
                raise DataError(f"{name}: no checked device has {lacking}")
            results.append((name, worst))
        print(f"checked {len(devices)} devices below {args.instance}, left out {skipped} in "
              f"{', '.join(sorted(skip)) or 'no cell'}, {wiring} wire-load estimates not devices, "
              f"from {time[0] * 1e9:.2f} ns to {time[-1] * 1e9:.2f} ns")
        for name, (value, index, device, first, second) in results:
            print(f"{name}: {device.name} {device.cell} from {first} ({device.terminals[first]}) "
                  f"to {second} ({device.terminals[second]}) at {time[index] * 1e9:.2f} ns")
        for name, (value, *_) in results:
            emit(name, value)
    except DataError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
