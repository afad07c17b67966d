import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from support import CASES, run_module, write_table
from test_recovery import sequence

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import model, modelfit  # noqa: E402
from measure.spicedata import DataError  # noqa: E402

FREQUENCY = np.geomspace(1e3, 3e9, 130)
# the equalizing pulse of the clock generator at tt_3v3_27c, from tests/cases/model_pulse/pulse.txt
PULSE_TT = 8.717e-9


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice must not run in this test")
    monkeypatch.setattr(model.loopbench.subprocess, "run", refuse)


def test_settling_deck_gets_the_model():
    _, lines, _ = model.netlist_part("benches/settle_g4.sp")
    swapped = model.model_lines(lines, [".model stage keacolumnamp", "+ gm_low=1e-3"])
    assert "ndut vdd 0 inp inn outp outn clk range0 range1 ibias stage" in swapped
    assert not [line for line in swapped if line.split()[:1] == ["xdut"]]
    assert not [line for line in swapped if "keacolumnamp.sp" in line or "preset.inc" in line]
    # the power-up pins that reach into the top cell go, the supply ramp and the output holds stay
    assert not [line for line in swapped if "xdut." in line]
    assert [line for line in swapped if line.startswith("vdd vdd 0 pwl")]
    assert [line for line in swapped if line.startswith("soutp outp vcmref")]
    assert swapped[-2:] == [".model stage keacolumnamp", "+ gm_low=1e-3"]
    # the fixture and the adc capacitors are kept as they are
    assert [line for line in lines if line.startswith(("xfix", "xadc"))] == \
        [line for line in swapped if line.startswith(("xfix", "xadc"))]


TOP_LINE = "xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp"


@pytest.mark.parametrize("xdut", [[], [TOP_LINE] * 2,
                                  # the one range pin of the stage before gain 8
                                  ["xdut vdd 0 inp inn outp outn clk range ibias keacolumnamp"],
                                  ["xdut vdd 0 inp inn outp outn clk range0 range1 keacolumnamp"],
                                  ["xdut vdd 0 inp inn outp outn clk range0 range1 ibias other"]])
def test_deck_without_one_top_cell_fails(xdut):
    lines = ["xfix vdd 0 gatep gaten inp inn ibias fixture", *xdut]
    with pytest.raises(DataError):
        model.model_lines(lines, [])


def test_transient_line():
    assert model.transient_line([".control", "tran 0.2n 1900n uic", ".endc"]) == "tran 0.2n 1900n uic"
    with pytest.raises(DataError):
        model.transient_line([".control", "op", ".endc"])
    with pytest.raises(DataError):
        model.transient_line(["tran 1n 2n", "tran 1n 3n"])


def test_model_card():
    card = model.model_card("stage", {"gm_low": 5.9e-4, "h2_low": -1.5e-12})
    assert card == [".model stage keacolumnamp", "+ gm_low=0.00059", "+ h2_low=-1.5e-12"]


def test_model_compiles(tmp_path):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed, so the model cannot be checked")
    assert Path(model.compile_model(str(tmp_path))).is_file()


def test_compile_failure_is_reported(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    monkeypatch.setattr(model, "SOURCE", str(broken))
    with pytest.raises(DataError, match="openvaf"):
        model.compile_model(str(tmp_path))


def test_main_without_run_folder(monkeypatch, capsys, no_ngspice):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    assert model.main(["--step-ns", "905", "--end-ns", "1900"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# the arrays of 75.3 fF units, the cmfb's sense pairs and the reset load of 126.5 fF units; the feedback of
# each range, and the runs that give the loads at x, y and z with the capacitors they add (x 20 fF with the
# open reset switch's 3 fF, 0.1 fF of it across, y 12 fF and z 8 fF)
ARRAY = {"sampling_c": 602e-15, "feedback_g8_c": 75.3e-15, "feedback_g4_c": 150.6e-15, "feedback_g1_c": 602.4e-15,
         "node_x_c": 694.3e-15, "node_y_c": 463.8e-15, "node_z_c": 83.3e-15, "reset_open_c": 3e-15,
         "reset_across_c": 0.1e-15, "own_coupling_c": 0.2e-15, "other_coupling_c": 0.05e-15, "sense_c": 506e-15,
         "reset_load_c": 1.012e-12}


def write_network(folder, garble=None, **changed):
    s = 2j * np.pi * FREQUENCY
    capacitors = {name: (changed.get(name, value) + 0 * FREQUENCY) for name, value in ARRAY.items()}
    columns = {"frequency": FREQUENCY, **capacitors, "wire_c": 110e-15 + 0 * FREQUENCY,
               "adc_c": 2e-12 + 0 * FREQUENCY, "pin_z": 1 / (1 / 5e3 + s * 1e-12),
               "switched_y": 1 / (500 + 1 / (s * 2e-12)), "group_g": 1 / 2.5e3 + 0 * FREQUENCY,
               "group_low_g": 1 / 2.4e3 + 0 * FREQUENCY,
               "idle_g": 1 / 5e3 + 0 * FREQUENCY, "load_g": 1 / 650 + 0 * FREQUENCY,
               "equalize_g": 1 / 330 + 0 * FREQUENCY, "open_c": 8.1e-15 + 0 * FREQUENCY}
    write_table(folder / "network.txt", columns)
    if garble:
        shutil.copy(CASES / garble, folder / "network.txt")


def test_network_figures(tmp_path):
    write_network(tmp_path)
    caps = model.network_figures(str(tmp_path))
    assert caps["sampling_c"] == pytest.approx(602e-15) and caps["feedback_c"] == pytest.approx(75.3e-15)
    assert caps["unit_group_c"] == pytest.approx(75.3e-15) and caps["group_c"] == pytest.approx(451.8e-15)
    assert caps["x_c"] == pytest.approx(19.9e-15) and caps["y_c"] == pytest.approx(12e-15)
    assert caps["z_c"] == pytest.approx(8e-15)
    # the open reset switch's part across goes with the coupling to x's own feedback output
    assert caps["own_coupling_c"] == pytest.approx(0.3e-15) and caps["other_coupling_c"] == pytest.approx(0.05e-15)
    assert caps["sense_c"] == pytest.approx(506e-15) and caps["reset_load_c"] == pytest.approx(1.012e-12)
    assert caps["cpara"] == pytest.approx(1.1)
    assert caps["group_r"] == pytest.approx(2.5e3) and caps["reset_r"] == pytest.approx(2.5e3)
    assert caps["idle_r"] == pytest.approx(5e3) and caps["load_r"] == pytest.approx(650)
    assert caps["group_slope"] == pytest.approx(0.16)
    assert caps["equalize_r"] == pytest.approx(330) and caps["equalize_open_c"] == pytest.approx(8.1e-15)


def test_missing_or_garbled_network_fails(tmp_path):
    with pytest.raises(DataError):
        model.network_figures(str(tmp_path))
    write_network(tmp_path, garble="model_garbled.txt")
    with pytest.raises(DataError):
        model.network_figures(str(tmp_path))


@pytest.mark.parametrize("vector", ["idle_g", "equalize_g", "open_c", *ARRAY])
def test_network_without_a_switch_or_capacitor_fails(tmp_path, vector):
    write_network(tmp_path)
    text = (tmp_path / "network.txt").read_text().splitlines()
    names = text[0].split()
    keep = [k for k, name in enumerate(names) if name != vector]
    (tmp_path / "network.txt").write_text(
        "\n".join(" ".join(line.split()[k] for k in keep) for line in text) + "\n")
    with pytest.raises(DataError, match=vector):
        model.network_figures(str(tmp_path))


def scaled(factor):
    """The array's capacitors, and the node runs that hold them, for a unit factor times 75.3 fF."""
    changed = {name: ARRAY[name] * factor for name in ("sampling_c", "feedback_g8_c", "feedback_g4_c",
                                                       "feedback_g1_c")}
    changed["node_x_c"] = ARRAY["node_x_c"] + (factor - 1) * (ARRAY["sampling_c"] + ARRAY["feedback_g8_c"])
    changed["node_y_c"] = ARRAY["node_y_c"] + (factor - 1) * 6 * 75.3e-15
    changed["node_z_c"] = ARRAY["node_z_c"] + (factor - 1) * 75.3e-15
    return changed


@pytest.mark.parametrize("changed, message", [
    # a fixed feedback unit twice as large, which gives gains 4, 2.67 and 0.89
    ({"feedback_g8_c": 150.6e-15, "feedback_g4_c": 225.9e-15, "feedback_g1_c": 677.7e-15,
      "node_x_c": 769.6e-15}, "gain 3.997, not 8"),
    # the one-unit group missing, or in use in gain 8 as well, so that gain 8 reads what gain 4 does
    ({"feedback_g4_c": 75.3e-15, "node_z_c": 8e-15}, "one-unit group"),
    ({"feedback_g8_c": 150.6e-15, "node_x_c": 769.6e-15}, "one-unit group"),
    # the one-unit group twice as large, which gives gain 2.67
    ({"feedback_g4_c": 225.9e-15, "feedback_g1_c": 677.7e-15, "node_z_c": 158.6e-15}, "gain 2.665, not 4"),
    ({"feedback_g1_c": 301.2e-15}, "gain 1.999, not 1"),
    ({"feedback_g1_c": 150.6e-15}, "six-unit group"),
    (scaled(0.5), "array unit 37.6"),
    (scaled(2.26), "array unit 170"),
    # the cmfb read in units of the array
    ({"sense_c": 301e-15}, "cmfb unit 75.25"),
    ({"sense_c": 1012e-15}, "cmfb unit 253"),
    ({"reset_load_c": 602e-15}, "reset load 602"),
    ({"reset_load_c": 2.024e-12}, "reset load 2024"),
    # a node run that misses its array capacitor, or reads it twice
    ({"node_x_c": 602e-15}, "load at x -72.4"),
    ({"node_y_c": 915.6e-15}, "load at y 463"),
    ({"node_z_c": 8e-15}, "load at z -67"),
    ({"own_coupling_c": 6e-15}, "own coupling of x 6.1"),
    ({"other_coupling_c": 75.3e-15}, "other coupling of x 75.3")])
def test_capacitors_out_of_reason_fail(tmp_path, changed, message):
    write_network(tmp_path, **changed)
    with pytest.raises(DataError, match=message):
        model.network_figures(str(tmp_path))


def test_array_unit_range_holds_the_sweep():
    # the sweep of make capacitance runs units of 6.46 to 9.13 um, and a corner moves the area by 10%
    from measure.capacitance import unit_capacitance
    low, high = model.ARRAY_UNIT_RANGE
    assert low < 0.9 * unit_capacitance(6.46) * 1e-15 and 1.1 * unit_capacitance(9.13) * 1e-15 < high


def test_coupling_cell_of_the_top_cell():
    cell = model.coupling_cell().splitlines()
    assert cell[0] == ".subckt x_coupling x own other" and cell[-1] == ".ends x_coupling"
    top = (ROOT / "spice" / "keacolumnamp.sp").read_text().splitlines()
    own = [line.split(";")[0].split() for line in top if line.split()[1:3] in (["xp", "outn"], ["outn", "xp"])]
    # the reset switch from xp to outn is left out, its gates being the top cell's
    assert [words[-3] for words in own if words[3] != "cparasitic"] == ["tgate"]
    assert len(cell) == 4 and cell[1].split()[1:3] == ["x", "own"] and cell[2].split()[1:3] == ["x", "other"]


def write_top(path, lines):
    path.write_text("\n".join([".subckt top xp xn outp outn", *lines, ".ends top"]) + "\n")
    return str(path)


def test_coupling_cell_keeps_each_capacitor_on_its_output(tmp_path):
    top = write_top(tmp_path / "top.sp", ["xa outn xp cparasitic c=0.3f", "xb xp outp cparasitic c=0.1f",
                                          "xc xn outp cparasitic c=0.3f", "xd outn xn cparasitic c=0.1f"])
    assert model.coupling_cell(top).splitlines()[1:-1] == ["xa own x cparasitic c=0.3f",
                                                           "xb x other cparasitic c=0.1f"]


@pytest.mark.parametrize("lines, message", [
    (["xa xp outn cparasitic c=0.3f", "xb xp outp cparasitic c=0.1f", "xc xn outp cparasitic c=0.1f",
      "xd xn outn cparasitic c=0.3f"], "differently"),
    (["xa xp outn cparasitic c=0.2f", "xc xn outp cparasitic c=0.2f"], "xp and outp"),
    (["xa xp outn tgate", "xb xp outp cparasitic c=0.1f", "xc xn outp cparasitic c=0.1f",
      "xd xn outn cparasitic c=0.1f"], "xp and outn")])
def test_coupling_cell_of_unequal_or_missing_coupling_fails(tmp_path, lines, message):
    with pytest.raises(DataError, match=message):
        model.coupling_cell(write_top(tmp_path / "top.sp", lines))


def tgate_size(path, instance):
    line = next(line for line in (ROOT / path).read_text().splitlines() if line.split()[:1] == [instance])
    return re.search(r"wn=([0-9.]+u) wp=([0-9.]+u)", line).groups()


def test_network_deck_switches_are_the_stages():
    # the deck measures each switch as an instance of its own size: the group switch stands for both groups'
    # switches to x and for the reset switch, the idle switch for both groups' ties to their output
    assert tgate_size("benches/model_network.sp", "xgroup") == tgate_size("spice/capbank.sp", "xsg_x") == \
        tgate_size("spice/capbank.sp", "xsz_x") == tgate_size("spice/keacolumnamp.sp", "xresetp") == \
        tgate_size("benches/model_network.sp", "xresetopen")
    assert tgate_size("benches/model_network.sp", "xidle") == tgate_size("spice/capbank.sp", "xsg_out") == \
        tgate_size("spice/capbank.sp", "xsz_out")
    assert tgate_size("benches/model_network.sp", "xload") == tgate_size("spice/keacolumnamp.sp", "xresetloadp")
    assert tgate_size("benches/model_network.sp", "xequalizer") == tgate_size("spice/keacolumnamp.sp", "xequalize")


def test_reset_load_cell_of_the_top_cell():
    cell = model.reset_load_cell().splitlines()
    assert cell[0] == ".subckt reset_load loadp loadn" and cell[-1] == ".ends reset_load"
    # the capacitors without their comments, and not the switches that connect them to the outputs
    top = (ROOT / "spice" / "keacolumnamp.sp").read_text().splitlines()
    drawn = [" ".join(line.split(";")[0].split()) for line in top
             if line.startswith("xresetload") and "cap_cmim" in line]
    assert len(drawn) == 8 and cell[1:-1] == drawn
    assert not [line for line in cell if "tgate" in line or ";" in line]


def test_reset_load_cell_joins_continued_lines(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top outp outn\nxswitch outp loadp on off vdd vss tgate\n"
                   "xload loadn loadp cap_cmim\n+ w=20u l=20u ; one piece\n.ends top\n")
    assert model.reset_load_cell(str(top)).splitlines()[1:-1] == ["xload loadn loadp cap_cmim w=20u l=20u"]


def test_top_cell_without_reset_load_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top outp outn\nxswitch outp loadp on off vdd vss tgate\n.ends top\n")
    with pytest.raises(DataError, match="loadp and loadn"):
        model.reset_load_cell(str(top))


def drawn_side(path, instance):
    """Side in um of the cap_cmim units of a cell file whose instance names start with a prefix."""
    sides = {re.search(r"w=([0-9.]+)u", line).group(1) for line in (ROOT / path).read_text().splitlines()
             if line.startswith(instance) and "cap_cmim" in line}
    assert len(sides) == 1, sides
    return float(sides.pop())


def test_network_deck_measures_the_cells_as_drawn(tmp_path, monkeypatch):
    # the deck at tt_3v3_27c on the project's own cells gives each capacitor as the kit's formula gives its
    # units, the array's and the cmfb's each from their own file
    from measure.capacitance import unit_capacitance
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the network deck cannot be checked")
    models = Path(model.environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {models / name} {section}\n" for name, section in (
        ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"))) + ".temp 27\n.param vdd=3.3\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "spice" / name).read_text() for name in ("capbank.sp", "cmfb.sp", "tgate.sp")))
    monkeypatch.chdir(ROOT)
    model.block_run(str(tmp_path), "benches/model_network.sp", str(header), str(cells),
                    cells=model.reset_load_cell() + model.coupling_cell())
    caps = model.network_figures(str(tmp_path))
    array = unit_capacitance(drawn_side("spice/capbank.sp", "xcs")) * 1e-15
    sense = unit_capacitance(drawn_side("spice/cmfb.sp", "xcc")) * 1e-15
    load = unit_capacitance(drawn_side("spice/keacolumnamp.sp", "xresetload")) * 1e-15
    assert caps["sampling_c"] == pytest.approx(8 * array, rel=2e-3)
    assert caps["feedback_c"] == pytest.approx(array, rel=2e-3)
    assert caps["unit_group_c"] == pytest.approx(array, rel=2e-3)
    assert caps["group_c"] == pytest.approx(6 * array, rel=2e-3)
    assert caps["sense_c"] == pytest.approx(4 * sense, rel=2e-3)
    assert caps["reset_load_c"] == pytest.approx(8 * load, rel=2e-3)
    # the wire estimates of capbank (cap_cpara is 1 at tt) under the loads, with the switches' junctions
    wires = {node: float(re.search(rf"^xw{node} {node} vss cparasitic c=([0-9.]+)f", (ROOT / "spice/capbank.sp")
                                   .read_text(), re.M).group(1)) * 1e-15 for node in ("x", "y", "z")}
    for node, wire in wires.items():
        assert wire < caps[f"{node}_c"] < wire + 10e-15, node
    # the top cell's coupling estimates, the open reset switch's part across beside them
    assert caps["other_coupling_c"] == pytest.approx(0.05e-15, rel=0.01)
    assert 0.2e-15 < caps["own_coupling_c"] < 0.3e-15


def test_equalizer_with_its_sign_turned_fails(tmp_path):
    # the current of the closed equalizer read with the wrong sign gives a negative conductance
    write_network(tmp_path)
    table = model.read_table(tmp_path / "network.txt")
    columns = {name: table[name] for name in table}
    columns["equalize_g"] = -columns["equalize_g"]
    write_table(tmp_path / "network.txt", columns)
    with pytest.raises(DataError, match="equalize_g"):
        model.network_figures(str(tmp_path))


TIME = np.arange(0, 400e-9, 0.1e-9)


def write_ota(folder, states=model.RL_STATES):
    s = 2j * np.pi * FREQUENCY
    for state, rise, fall in (("low", 75e-6, 45e-6), ("high", 161e-6, 58e-6), ("top", 215e-6, 59e-6)):
        if state not in states:
            continue
        up = (TIME > 20e-9) & (TIME < 120e-9)
        down = (TIME > 220e-9) & (TIME < 320e-9)
        write_table(folder / f"step_{state}.txt", {"time": TIME, "out_p": rise * up - fall * down,
                                                    "out_n": -fall * up + rise * down})
        difference = np.linspace(-0.6, 0.6, 601)
        write_table(folder / f"static_{state}.txt", {
            "v-sweep": difference, "out_p": modelfit.static_current(difference, 1e-3, 0.3, rise, fall, 3.0),
            "out_n": modelfit.static_current(-difference, 1e-3, 0.3, rise, fall, 3.0)})
        output = np.linspace(-3, 3, 1201)
        write_table(folder / f"transfer_{state}.txt", {"v-sweep": 2e-4 * output + 1e-6 * output ** 3,
                                                        "output": output, "cmc": 0.83 + 0.01 * output})
        admittance = s * modelfit.input_capacitance(FREQUENCY, 206e-15, 120e-15, 80e6)
        write_table(folder / f"input_{state}.txt", {"frequency": FREQUENCY, "in_p": admittance * 0.5,
                                                     "out_p": 1e-3 + 0 * s})
        write_table(folder / f"output_{state}.txt", {"frequency": FREQUENCY, "load_p": s * 39e-15 * 0.5})
    write_table(folder / "cmc.txt", {"frequency": FREQUENCY, "cmc_in": -s * 175e-15, "out_p": 4.7e-4 + 0 * s})


def test_ota_figures(tmp_path):
    write_ota(tmp_path)
    ota = model.ota_figures(str(tmp_path))
    assert ota["low"]["rise"] == pytest.approx(75e-6) and ota["low"]["fall"] == pytest.approx(45e-6)
    assert ota["high"]["rise"] == pytest.approx(161e-6) and ota["high"]["fall"] == pytest.approx(58e-6)
    assert ota["top"]["rise"] == pytest.approx(215e-6) and ota["top"]["fall"] == pytest.approx(59e-6)
    assert ota["high"]["input_c"] == pytest.approx(206e-15, rel=0.02)
    assert ota["high"]["input_extra_c"] == pytest.approx(120e-15, rel=0.03)
    assert ota["low"]["output_c"] == pytest.approx(39e-15)
    assert ota["low"]["dc_gain"] == pytest.approx(5000, rel=1e-3)
    assert ota["sink_gm"] == pytest.approx(4.7e-4) and ota["cmc_c"] == pytest.approx(175e-15)


def test_standing_cmc_at_zero_difference(tmp_path):
    write_ota(tmp_path)
    assert model.standing_cmc(str(tmp_path)) == pytest.approx({"cmc_low": 0.83, "cmc_high": 0.83, "cmc_top": 0.83},
                                                              abs=1e-6)


def test_standing_cmc_off_zero_fails(tmp_path):
    output = np.linspace(0.5, 3, 101)
    for state in model.RL_STATES:
        write_table(tmp_path / f"transfer_{state}.txt", {"v-sweep": 2e-4 * output, "output": output,
                                                          "cmc": 0.8 + 0 * output})
    with pytest.raises(DataError, match="zero input difference"):
        model.standing_cmc(str(tmp_path))


@pytest.mark.parametrize("missing", model.RL_STATES)
def test_ota_run_file_missing_fails(tmp_path, missing):
    write_ota(tmp_path, states=[state for state in model.RL_STATES if state != missing])
    with pytest.raises(DataError, match=missing):
        model.ota_figures(str(tmp_path))


def test_ota_run_file_garbled_fails(tmp_path):
    write_ota(tmp_path)
    shutil.copy(CASES / "model_garbled.txt", tmp_path / "step_high.txt")
    with pytest.raises(DataError):
        model.ota_figures(str(tmp_path))


def test_parameters_carry_the_fits(tmp_path):
    write_network(tmp_path)
    write_ota(tmp_path)
    caps = model.network_figures(str(tmp_path))
    caps["equalize_width"] = 8.7e-9
    ota = model.ota_figures(str(tmp_path))
    loops = {"g1": {"gm": 6e-4, "pole": 2e8, "second_pole": 3e8},
             "g4": {"gm": 1.36e-3, "pole": 8e7, "second_pole": 4e8},
             "g8": {"gm": 2.1e-3, "pole": 5e7, "second_pole": 3.9e8}}
    parameters = model.model_parameters(caps, ota, loops)
    assert parameters["gm_low"] == 6e-4 and parameters["gm_high"] == 1.36e-3 and parameters["gm_top"] == 2.1e-3
    assert parameters["pole_top"] == 5e7 and parameters["second_pole_high"] == 4e8
    assert parameters["rise_high"] == pytest.approx(161e-6) and parameters["fall_low"] == pytest.approx(45e-6)
    assert parameters["rise_top"] == pytest.approx(215e-6) and parameters["fall_top"] == pytest.approx(59e-6)
    assert parameters["h1_low"] == pytest.approx(2e-4) and parameters["h3_high"] == pytest.approx(1e-6)
    assert parameters["equalize_r"] == pytest.approx(330) and parameters["equalize_width"] == 8.7e-9
    # the open equalizer loads the outputs beside the ota, wiring, one output's cmfb sense pair and junctions
    assert parameters["output_c"] == pytest.approx(39e-15 + 20e-15 * 1.1 + 253e-15 + 15e-15 + 8.1e-15)
    # the array and the reset load as measured, each of its own unit
    assert parameters["sampling_c"] == pytest.approx(602e-15) and parameters["feedback_c"] == pytest.approx(75.3e-15)
    assert parameters["unit_group_c"] == pytest.approx(75.3e-15) and parameters["group_c"] == pytest.approx(451.8e-15)
    assert parameters["reset_load_c"] == pytest.approx(1.012e-12)
    assert parameters["own_coupling_c"] == pytest.approx(0.3e-15) and parameters["z_c"] == pytest.approx(8e-15)
    # the sense capacitance, 506 fF against 175 fF at cmc and 11 fF of wire, scales the sinks' 0.47 mS
    assert parameters["cmfb_g"] == pytest.approx(4.7e-4 * 506 / (506 + 175 + 11))
    network = model.network_of(caps, ota, "top", "g8")
    assert (network["sampling"], network["feedback"], network["unit_group"], network["group"]) == \
        pytest.approx((602e-15, 75.3e-15, 75.3e-15, 451.8e-15))
    assert network["range"] == "g8" and network["input"][1] == pytest.approx(120e-15, rel=0.03)
    # every parameter is one that the model declares
    declared = (ROOT / "model" / "keacolumnamp.va").read_text()
    for name in parameters:
        assert f"parameter real {name} " in declared, name


def write_pulse(path, width, start=503.6e-9, supply=3.3):
    time = np.arange(0, 560e-9, 0.05e-9)
    rise = np.clip((time - start) / 0.3e-9 + 0.5, 0, 1)
    fall = np.clip((time - start - width) / 0.3e-9 + 0.5, 0, 1)
    write_table(path, {"time": time, "pulse": supply * (rise - fall), "supply": supply + 0 * time})


def test_equalizer_pulse(tmp_path):
    write_pulse(tmp_path / "pulse.txt", 11.6e-9)
    assert model.equalizer_pulse(str(tmp_path)) == pytest.approx(11.6e-9, rel=1e-3)


def test_equalizer_pulse_of_a_transistor_run():
    # an excerpt of the clock generator's run at tt_3v3_27c, the second reset phase
    assert model.equalizer_pulse(str(CASES / "model_pulse")) == pytest.approx(PULSE_TT, abs=0.01e-9)


@pytest.mark.parametrize("width", [0.5e-9, 80e-9])
def test_equalizer_pulse_out_of_reason_fails(tmp_path, width):
    write_pulse(tmp_path / "pulse.txt", width, start=400e-9)
    with pytest.raises(DataError, match="out of reason"):
        model.equalizer_pulse(str(tmp_path))


def test_missing_or_garbled_pulse_fails(tmp_path):
    with pytest.raises(DataError):
        model.equalizer_pulse(str(tmp_path))
    shutil.copy(CASES / "model_garbled.txt", tmp_path / "pulse.txt")
    with pytest.raises(DataError):
        model.equalizer_pulse(str(tmp_path))


def recovery_post():
    """Arguments of the recovery_g4 bench's post line in the stage's configuration."""
    with open(ROOT / "signoff" / "keacolumnamp.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    post = next(bench["post"] for bench in benches if bench["name"] == "recovery_g4")
    words = shlex.split(post)
    assert words[:3] == ["python3", "-m", "measure.recovery"]
    return words[3:]


def test_recovery_first_frame_is_the_benches():
    arguments = recovery_post()
    assert arguments[0] == "recovery.txt"
    assert arguments[1:] == ["--first-ns", f"{model.RECOVERY_FIRST * 1e9:g}"]


@pytest.mark.parametrize("after_inn, after_inp, worst", [(-0.0032, 0.0011, 3.2), (0.0004, -0.0009, 0.9)])
def test_recovery_error_as_the_bench_takes_it(tmp_path, after_inn, after_inp, worst):
    sequence(tmp_path / "recovery.txt", 1.0, after_inn, after_inp)
    code, figures, _, _ = run_module("measure.recovery", tmp_path / "recovery.txt", *recovery_post()[1:])
    assert code == 0 and figures["error_mv"] == pytest.approx(worst, abs=1e-6)
    assert model.recovery_error(str(tmp_path / "recovery.txt")) * 1e3 == pytest.approx(worst, abs=1e-6)


def test_recovery_with_the_sides_swapped_fails(tmp_path):
    sequence(tmp_path / "recovery.txt", 1.0, -0.002, 0.001, sides=(-1, 1))
    with pytest.raises(DataError, match="inn falling raises it"):
        model.recovery_error(str(tmp_path / "recovery.txt"))


def test_missing_or_garbled_recovery_fails(tmp_path):
    with pytest.raises(DataError):
        model.recovery_error(str(tmp_path / "recovery.txt"))
    shutil.copy(CASES / "recovery_garbled.txt", tmp_path / "recovery.txt")
    with pytest.raises(DataError):
        model.recovery_error(str(tmp_path / "recovery.txt"))


def test_recovery_deck_gets_the_model(tmp_path, monkeypatch):
    written = {}

    def ngspice(folder, deck):
        written["text"] = Path(folder, deck).read_text()
        sequence(Path(folder) / "recovery.txt", 1.0, -0.0015, 0.0007)
        return ""
    monkeypatch.setattr(model, "run_ngspice", ngspice)
    error = model.recovery_run(str(tmp_path), model.RECOVERY_BENCH, "header.spice", "cells.spice",
                               "/models/keacolumnamp.osdi", [".model stage keacolumnamp", "+ equalize_r=330"])
    assert error == pytest.approx(1.5e-3, abs=1e-9)
    lines = written["text"].splitlines()
    control = lines.index(".control")
    assert lines[control + 1] == "pre_osdi /models/keacolumnamp.osdi"
    assert "ndut vdd 0 inp inn outp outn clk range0 range1 ibias stage" in lines
    assert "+ equalize_r=330" in lines and not [line for line in lines if line.startswith("xdut")]
    # the deck's own transient and output are kept
    assert "tran 0.2n 2800n 0 1n uic" in lines and [line for line in lines if line.startswith("wrdata recovery.txt")]


def test_recovery_deck_with_the_transistors(tmp_path, monkeypatch):
    written = {}

    def ngspice(folder, deck):
        written["text"] = Path(folder, deck).read_text()
        sequence(Path(folder) / "recovery.txt", 1.0, 0.0002, -0.0004)
        return ""
    monkeypatch.setattr(model, "run_ngspice", ngspice)
    assert model.recovery_run(str(tmp_path), model.RECOVERY_BENCH, "header.spice", "cells.spice") == \
        pytest.approx(0.4e-3, abs=1e-9)
    assert TOP_LINE in written["text"]
    assert "pre_osdi" not in written["text"]


def test_model_has_no_discrete_time_functions():
    # openvaf compiles these and gives wrong results
    source = (ROOT / "model" / "keacolumnamp.va").read_text()
    code = "\n".join(line.split("//")[0] for line in source.splitlines())
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "above"):
        assert not re.search(rf"\b{name}\s*\(", code), name


EQUALIZER_DECK = """model equalizer alone
.model stage keacolumnamp equalize_r={resistance} equalize_width={width}
ndut vdd 0 inp inn outp outn clk range0 range1 ibias stage
vdd vdd 0 3.3
vinp inp 0 1.65
vinn inn 0 1.65
voutp outp 0 2.15
voutn outn 0 1.15
vclk clk 0 pulse(0 3.3 100n 1n 1n 99n 400n)
vrange0 range0 0 0
vrange1 range1 0 0
vibias ibias 0 0
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
tran 0.05n 300n
let current = (i(voutn)-i(voutp))/2
wrdata equalizer.txt current
.endc
.end
"""


@pytest.mark.parametrize("resistance, width", [(330, 8e-9), (250, 11.6e-9)])
def test_model_equalizes_for_its_pulse_width(tmp_path, resistance, width):
    # the outputs held 1 V apart: the current between them steps by 1 V over equalize_r for equalize_width
    # from the start of ph1, above what the ota drives
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model's equalizer cannot be checked")
    osdi = model.compile_model(str(tmp_path))
    (tmp_path / "deck.sp").write_text(EQUALIZER_DECK.format(resistance=resistance, width=width, osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    table = model.read_table(tmp_path / "equalizer.txt")
    time, current = table["time"], table["current"]
    base = np.interp(200e-9, time, current)
    step = np.interp(104e-9, time, current) - base
    assert step == pytest.approx(1 / resistance, rel=0.01)
    assert model.modelfit.pulse_width(time, current - base, step + 0 * time) == pytest.approx(width, rel=0.02)


def test_pins_are_the_top_cells_and_the_models():
    subckt = next(line.split() for line in (ROOT / "spice" / "keacolumnamp.sp").read_text().splitlines()
                  if line.startswith(".subckt keacolumnamp "))
    assert tuple(subckt[2:]) == model.PINS
    source = (ROOT / "model" / "keacolumnamp.va").read_text()
    ports = re.search(r"module keacolumnamp\(([^)]*)\);", source).group(1)
    assert tuple(port.strip() for port in ports.split(",")) == model.PINS


def configuration():
    with open(ROOT / "signoff" / "keacolumnamp.toml", "rb") as handle:
        return tomllib.load(handle)


def test_settling_runs_are_the_rows():
    # each range's runs take the deck and parameters of its settling rows, both columns
    specs = {spec["name"]: spec for spec in configuration()["spec"]}
    limits = (ROOT / "signoff" / "keacolumnamp.limits.toml").read_text()
    for label, (bench, params) in model.SETTLE_RUNS.items():
        row = specs.get(f"settle_{label}") or {"figure": re.search(
            rf'name = "settle_{label}"\nfigure = "([a-z0-9_.]+)"', limits).group(1)}
        assert row["figure"] == f"{Path(bench).stem}.time_ns"
        assert row.get("at", {}) == params, label
        stage = specs[f"stage_settle_{label}"]
        assert stage["figure"] == row["figure"] and stage["at"] == {**params, "column_scale": model.STRONG_COLUMN}


def test_loop_variants_are_the_stability_benches():
    benches = {bench["name"]: bench for bench in configuration()["bench"]}
    for label, variant in model.LOOP_VARIANTS.items():
        words = shlex.split(benches[f"stab_{label}"]["command"])
        given = dict(item.split("=") for item in words[words.index("--variant") + 1].split(":")[1].split(","))
        # the deck's own default stands for a code bit that the bench leaves out
        assert {"range1": "0", **given} == variant, label
        assert model.LOOP_BENCH == words[3]


def test_model_rows_beside_each_range():
    specs = {spec["name"]: spec for spec in configuration()["spec"]}
    for label in ("g8",):
        assert specs[f"model_{label}"]["figure"] == f"model.settle_error_{label}_pct"
        assert specs[f"model_stage_{label}"]["figure"] == f"model.stage_settle_error_{label}_pct"
        assert specs[f"model_{label}"]["max"] == specs[f"model_stage_{label}"]["max"] == 10


GAIN_DECK = """model gain from the range code
.model stage keacolumnamp
ndut vdd 0 inp inn outp outn clk range0 range1 ibias stage
vdd vdd 0 3.3
vinp inp 0 1.65
vinn inn 0 pwl(0 1.65 205n 1.65 207n {level})
vclk clk 0 pwl(0 0 100n 0 101n 3.3 200n 3.3 201n 0)
vrange0 range0 0 {range0}
vrange1 range1 0 {range1}
vibias ibias 0 0
.control
pre_osdi {osdi}
tran 0.2n 500n
let vout = v(outp)-v(outn)
meas tran output find vout at=495n
.endc
.end
"""


@pytest.mark.parametrize("range0, range1, gain", [(0, 0, 1), (1, 0, 4), (0, 1, 8), (1, 1, 8)])
def test_model_gain_follows_the_range_code(tmp_path, range0, range1, gain):
    # a frame of amplify loads the masters, the reset the slaves, and inn falls 5 ns into the next amplify
    # phase; with the model's own defaults the output is the step times Cs over the range's feedback within
    # 0.5%, the coupling of x to the outputs counted and the finite gain left
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the model's range code cannot be checked")
    osdi = model.compile_model(str(tmp_path))
    step = 0.4 / gain
    (tmp_path / "deck.sp").write_text(GAIN_DECK.format(level=1.65 - step, range0=3.3 * range0, range1=3.3 * range1,
                                                       osdi=osdi))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    output = float(re.search(r"^output\s*=\s*(\S+)", result.stdout, re.M).group(1))
    feedback = {1: 602.4, 4: 150.6, 8: 75.3}[gain] + 0.2 - 0.05
    assert output == pytest.approx(step * 602 / feedback, rel=5e-3)
