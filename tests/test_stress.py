import glob
import os
import shutil
import sys

import pytest

import support
from support import CASES, ROOT, run_module

sys.path.insert(0, str(ROOT))
from measure.stress import flatten, read_netlists  # noqa: E402

NETLIST = CASES / "stress_two_level.sp"
TERMINALS = CASES / "stress_terminals.sp"
TIME = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]

# the later device is worst: 2.5 V from mid (+1.2 V) to out (-1.3 V) at 3 ns, against 2.0 V on xone
LATER = {"v(in)": [0, 2.0, 0, 0, 0], "v(xdut.mid)": [0, 0.4, 0, 1.2, 0], "v(out)": [0, 0, 0, -1.3, 0],
         "v(vdd)": [5.0] * 5}
# the earlier device is worst: 2.8 V from in to mid at 1 ns, against 2.0 V on xtwo
EARLIER = {"v(in)": [0, 2.2, 0, 0, 0], "v(xdut.mid)": [0, -0.6, 0, 0.9, 0], "v(out)": [0, 0, 0, -1.1, 0],
           "v(vdd)": [5.0] * 5}


# xa has the largest drain-source voltage (2.5 V at 1 ns), the pmos xb the largest gate voltage
# (2.4 V from gate to bulk at 2 ns, negative) and the resistor the largest of all (2.9 V at 3 ns)
RESISTOR_WORST = {"v(xdut.da)": [0, 3.0, 0, 0, 0], "v(xdut.ga)": [0, 1.0, 0, 0, 0],
                  "v(xdut.sa)": [0, 0.5, 0, 0, 0], "v(xdut.ba)": [0, 0.6, 0, 0, 0],
                  "v(xdut.db)": [0, 0, 1.4, 0, 0], "v(xdut.gb)": [0, 0, 0.1, 0, 0],
                  "v(xdut.sb)": [0, 0, 2.4, 0, 0], "v(xdut.bb)": [0, 0, 2.5, 0, 0],
                  "v(xdut.ra)": [0, 0, 0, 2.7, 0], "v(xdut.rb)": [0, 0, 0, -0.2, 0]}
# xb has the largest drain-source voltage (2.6 V at 2 ns, negative) and the largest of all (2.7 V from
# drain to bulk), xa the largest gate voltage (2.5 V from gate to source at 1 ns)
MOS_WORST = {"v(xdut.da)": [0, 2.0, 0, 0, 0], "v(xdut.ga)": [0, 3.0, 0, 0, 0],
             "v(xdut.sa)": [0, 0.5, 0, 0, 0], "v(xdut.ba)": [0, 0.6, 0, 0, 0],
             "v(xdut.db)": [0, 0, 0, 0, 0], "v(xdut.gb)": [0, 0, 1.0, 0, 0],
             "v(xdut.sb)": [0, 0, 2.6, 0, 0], "v(xdut.bb)": [0, 0, 2.7, 0, 0],
             "v(xdut.ra)": [0, 0, 0, 1.0, 0], "v(xdut.rb)": [0, 0, 0, 0, 0]}


def write_table(path, columns):
    support.write_table(path, {"time": TIME, **columns})


def stress(*args, env=None):
    return run_module("measure.stress", *args, env=env)


@pytest.mark.parametrize("voltages, worst, line", [
    (LATER, 2.5, "device_max_v: xdut.xtwo.xn sg13_hv_nmos from d (xdut.mid) to g (out) at 3.00 ns"),
    (EARLIER, 2.8, "device_max_v: xdut.xone.xn sg13_hv_nmos from d (in) to g (xdut.mid) at 1.00 ns"),
])
def test_worst_pair(tmp_path, voltages, worst, line):
    write_table(tmp_path / "stress.txt", voltages)
    code, figures, out, _ = stress(NETLIST, tmp_path / "stress.txt", "--top", "top", "--skip-cells", "logic")
    assert code == 0
    assert figures["device_max_v"] == pytest.approx(worst, abs=1e-9)
    assert line in out.splitlines()
    assert "checked 5 devices below xdut, left out 1 in logic" in out


@pytest.mark.parametrize("voltages, worst", [
    (RESISTOR_WORST, {
        "device_max_v": (2.9, "xdut.xr rppd from 1 (xdut.ra) to 2 (xdut.rb) at 3.00 ns"),
        "device_vds_max_v": (2.5, "xdut.xa sg13_hv_nmos from d (xdut.da) to s (xdut.sa) at 1.00 ns"),
        "device_gate_max_v": (2.4, "xdut.xb sg13_hv_pmos from g (xdut.gb) to b (xdut.bb) at 2.00 ns")}),
    (MOS_WORST, {
        "device_max_v": (2.7, "xdut.xb sg13_hv_pmos from d (xdut.db) to b (xdut.bb) at 2.00 ns"),
        "device_vds_max_v": (2.6, "xdut.xb sg13_hv_pmos from d (xdut.db) to s (xdut.sb) at 2.00 ns"),
        "device_gate_max_v": (2.5, "xdut.xa sg13_hv_nmos from g (xdut.ga) to s (xdut.sa) at 1.00 ns")}),
])
def test_worst_of_each_figure(tmp_path, voltages, worst):
    write_table(tmp_path / "stress.txt", voltages)
    code, figures, out, _ = stress(TERMINALS, tmp_path / "stress.txt", "--top", "top")
    assert code == 0
    for name, (value, line) in worst.items():
        assert figures[name] == pytest.approx(value, abs=1e-9)
        assert f"{name}: {line}" in out.splitlines()


def test_window_starts_late(tmp_path):
    # from 1.5 ns xa's 2.5 V at 1 ns is left out, and xb's 1.0 V at 2 ns is the largest drain-source voltage
    write_table(tmp_path / "stress.txt", RESISTOR_WORST)
    code, figures, out, _ = stress(TERMINALS, tmp_path / "stress.txt", "--top", "top", "--from-ns", "1.5")
    assert code == 0
    assert figures["device_vds_max_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["device_gate_max_v"] == pytest.approx(2.4, abs=1e-9)
    assert figures["device_max_v"] == pytest.approx(2.9, abs=1e-9)
    assert "from 2.00 ns to 4.00 ns" in out.splitlines()[0]
    assert "device_vds_max_v: xdut.xb sg13_hv_pmos from d (xdut.db) to s (xdut.sb) at 2.00 ns" in out.splitlines()


def test_window_hides_a_power_up_spike(tmp_path):
    # 4.0 V across xa's drain and bulk at 0 ns, as the discharged bench gives at power-up
    voltages = dict(RESISTOR_WORST, **{"v(xdut.da)": [4.0, 3.0, 0, 0, 0]})
    write_table(tmp_path / "stress.txt", voltages)
    code, figures, _, _ = stress(TERMINALS, tmp_path / "stress.txt", "--top", "top")
    assert code == 0
    assert figures["device_max_v"] == pytest.approx(4.0, abs=1e-9)
    code, figures, _, _ = stress(TERMINALS, tmp_path / "stress.txt", "--top", "top", "--from-ns", "0.5")
    assert code == 0
    assert figures["device_max_v"] == pytest.approx(2.9, abs=1e-9)
    assert figures["device_vds_max_v"] == pytest.approx(2.5, abs=1e-9)


@pytest.mark.parametrize("start, message", [("5", "no sample at or after 5 ns"), ("soon", "invalid float value")])
def test_window_past_the_run_or_garbled(tmp_path, start, message):
    write_table(tmp_path / "stress.txt", RESISTOR_WORST)
    code, figures, _, error = stress(TERMINALS, tmp_path / "stress.txt", "--top", "top", "--from-ns", start)
    assert code != 0
    assert not figures
    assert message in error


def test_no_mos_left(tmp_path):
    # only the resistor and the capacitor are checked, so the mos figures cannot be taken
    netlist = tmp_path / "passives.sp"
    netlist.write_text(".subckt top vdd vss in out\nxr in out vss rppd w=1u l=10u\nxc out vss cap_cmim w=5u l=5u\n.ends\n")
    write_table(tmp_path / "stress.txt", LATER)
    code, figures, _, error = stress(netlist, tmp_path / "stress.txt", "--top", "top")
    assert code != 0
    assert not figures
    assert "device_vds_max_v: no checked device has an analog mos" in error


def test_skipped_cell_does_not_count(tmp_path):
    # the logic pmos sees 6.3 V from vdd to out
    write_table(tmp_path / "stress.txt", LATER)
    code, figures, out, _ = stress(NETLIST, tmp_path / "stress.txt", "--top", "top", "--skip-cells", "")
    assert code == 0
    assert figures["device_max_v"] == pytest.approx(6.3, abs=1e-9)
    assert "checked 6 devices below xdut, left out 0" in out


def test_bench_instance_maps_the_ports(tmp_path):
    # nets named as 'wrdata all' writes them, without v()
    write_table(tmp_path / "stress.txt", {"column": LATER["v(in)"], "xdut.mid": LATER["v(xdut.mid)"],
                                          "line": LATER["v(out)"], "supply": LATER["v(vdd)"]})
    shutil.copy(NETLIST, tmp_path / "cells.spice")
    shutil.copy(CASES / "stress_bench.sp", tmp_path / "run.sp")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    code, figures, out, _ = stress("cells.spice", "run.sp", "stress.txt", "--top", "top",
                                   "--skip-cells", "logic", env=env)
    assert code == 0
    assert figures["device_max_v"] == pytest.approx(2.5, abs=1e-9)
    assert "from d (xdut.mid) to g (line)" in out


def test_missing_net(tmp_path):
    write_table(tmp_path / "stress.txt", {name: LATER[name] for name in ("v(in)", "v(out)")})
    code, figures, _, error = stress(NETLIST, tmp_path / "stress.txt", "--top", "top", "--skip-cells", "logic")
    assert code != 0
    assert not figures
    assert "xdut.mid" in error


@pytest.mark.parametrize("text, message", [
    (None, "has no .ends"),
    (".subckt top vdd vss in out\nxc out cap_cmim w=5u l=5u\n.ends\n", "has 1 nodes, not 2"),
    (".subckt top vdd vss in out\nxone in mid pair\n.ends\n.subckt pair a b vss\n.ends\n", "has 2 nodes, pair has 3"),
    (".subckt top vdd vss in out\nxone in mid vss half\n.ends\n", "unknown subcircuit half"),
    (".subckt top vdd vss in out\nxc out vss cap_cmim w={5u l=5u\n.ends\n", "unclosed brace"),
    ("+ vss rppd w=1u l=10u\n", "continuation with no line before it"),
    (".ends\n", ".ends with no open .subckt"),
])
def test_garbled_netlist(tmp_path, text, message):
    netlist = CASES / "stress_garbled.sp"
    if text is not None:
        netlist = tmp_path / "garbled.sp"
        netlist.write_text(text)
    write_table(tmp_path / "stress.txt", LATER)
    code, figures, _, error = stress(netlist, tmp_path / "stress.txt", "--top", "top")
    assert code != 0
    assert not figures
    assert message in error


def test_garbled_data():
    code, figures, _, error = stress(NETLIST, CASES / "stress_garbled.txt", "--top", "top", "--skip-cells", "logic")
    assert code != 0
    assert not figures
    assert "unparsed value" in error


@pytest.mark.parametrize("missing", ["netlist", "data"])
def test_missing_file(tmp_path, missing):
    write_table(tmp_path / "stress.txt", LATER)
    netlist = tmp_path / "none.sp" if missing == "netlist" else NETLIST
    data = tmp_path / "none.txt" if missing == "data" else tmp_path / "stress.txt"
    code, figures, _, error = stress(netlist, data, "--top", "top", "--skip-cells", "logic")
    assert code != 0
    assert not figures
    assert "none." in error


def test_no_device_left(tmp_path):
    write_table(tmp_path / "stress.txt", LATER)
    code, figures, _, error = stress(NETLIST, tmp_path / "stress.txt", "--top", "top", "--skip-cells", "top")
    assert code != 0
    assert not figures
    assert "no device to check" in error


def test_project_netlist():
    files = sorted(glob.glob(str(ROOT / "spice" / "*.sp")))
    subcircuits, top, global_nets = read_netlists(files)
    devices, skipped, _ = flatten(subcircuits, top, global_nets, "keacolumnamp", "xdut",
                                  {"noc", "rangelatch", "inv", "nand2", "nor2"})
    names = {device.name for device in devices}
    nets = {net for device in devices for net in device.terminals.values()}
    assert skipped > 0
    assert not any(".xnoc." in name or ".xrange." in name for name in names)
    assert {"xdut.xota.a1", "outp", "vdd", "vss"} <= nets
    assert not any(net.startswith("xdut.") and net.split(".")[-1] in ("vdd", "vss") for net in nets)
