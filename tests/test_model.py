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
    assert "ndut vdd 0 inp inn outp outn clk range ibias stage" in swapped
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


@pytest.mark.parametrize("xdut", [[], ["xdut vdd 0 inp inn outp outn clk range ibias keacolumnamp"] * 2,
                                  ["xdut vdd 0 inp inn outp outn clk range keacolumnamp"],
                                  ["xdut vdd 0 inp inn outp outn clk range ibias other"]])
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


# the arrays of 75.3 fF units, the cmfb's sense pairs and the reset load of 126.5 fF units
ARRAY = {"sampling_c": 602e-15, "feedback_c": 150.5e-15, "feedback_group_c": 602e-15, "sense_c": 506e-15,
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
    assert caps["sampling_c"] == pytest.approx(602e-15) and caps["feedback_c"] == pytest.approx(150.5e-15)
    assert caps["group_c"] == pytest.approx(451.5e-15)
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


@pytest.mark.parametrize("changed, message", [
    ({"feedback_c": 301e-15}, "gain 2"),
    ({"feedback_group_c": 301e-15}, "gain 2"),
    ({"feedback_group_c": 150.5e-15}, "switched group"),
    ({"sampling_c": 301e-15, "feedback_c": 75.25e-15, "feedback_group_c": 301e-15}, "array unit 37.6"),
    ({"sampling_c": 1360e-15, "feedback_c": 340e-15, "feedback_group_c": 1360e-15}, "array unit 170"),
    # the cmfb read in units of the array
    ({"sense_c": 301e-15}, "cmfb unit 75.25"),
    ({"sense_c": 1012e-15}, "cmfb unit 253"),
    ({"reset_load_c": 602e-15}, "reset load 602"),
    ({"reset_load_c": 2.024e-12}, "reset load 2024")])
def test_capacitors_out_of_reason_fail(tmp_path, changed, message):
    write_network(tmp_path, **changed)
    with pytest.raises(DataError, match=message):
        model.network_figures(str(tmp_path))


def test_array_unit_range_holds_the_sweep():
    # the sweep of make capacitance runs units of 6.46 to 9.13 um, and a corner moves the area by 10%
    from measure.capacitance import unit_capacitance
    low, high = model.ARRAY_UNIT_RANGE
    assert low < 0.9 * unit_capacitance(6.46) * 1e-15 and 1.1 * unit_capacitance(9.13) * 1e-15 < high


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
    model.block_run(str(tmp_path), "benches/model_network.sp", str(header), str(cells), cells=model.reset_load_cell())
    caps = model.network_figures(str(tmp_path))
    array = unit_capacitance(drawn_side("spice/capbank.sp", "xcs")) * 1e-15
    sense = unit_capacitance(drawn_side("spice/cmfb.sp", "xcc")) * 1e-15
    load = unit_capacitance(drawn_side("spice/keacolumnamp.sp", "xresetload")) * 1e-15
    assert caps["sampling_c"] == pytest.approx(8 * array, rel=2e-3)
    assert caps["feedback_c"] == pytest.approx(2 * array, rel=2e-3)
    assert caps["group_c"] == pytest.approx(6 * array, rel=2e-3)
    assert caps["sense_c"] == pytest.approx(4 * sense, rel=2e-3)
    assert caps["reset_load_c"] == pytest.approx(8 * load, rel=2e-3)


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


def write_ota(folder, states=("low", "high")):
    s = 2j * np.pi * FREQUENCY
    for state, rise, fall in (("low", 75e-6, 45e-6), ("high", 161e-6, 58e-6)):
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
    assert ota["high"]["input_c"] == pytest.approx(206e-15, rel=0.02)
    assert ota["high"]["input_extra_c"] == pytest.approx(120e-15, rel=0.03)
    assert ota["low"]["output_c"] == pytest.approx(39e-15)
    assert ota["low"]["dc_gain"] == pytest.approx(5000, rel=1e-3)
    assert ota["sink_gm"] == pytest.approx(4.7e-4) and ota["cmc_c"] == pytest.approx(175e-15)


def test_standing_cmc_at_zero_difference(tmp_path):
    write_ota(tmp_path)
    assert model.standing_cmc(str(tmp_path)) == pytest.approx({"cmc_low": 0.83, "cmc_high": 0.83}, abs=1e-6)


def test_standing_cmc_off_zero_fails(tmp_path):
    output = np.linspace(0.5, 3, 101)
    for state in ("low", "high"):
        write_table(tmp_path / f"transfer_{state}.txt", {"v-sweep": 2e-4 * output, "output": output,
                                                          "cmc": 0.8 + 0 * output})
    with pytest.raises(DataError, match="zero input difference"):
        model.standing_cmc(str(tmp_path))


def test_ota_run_file_missing_fails(tmp_path):
    write_ota(tmp_path, states=("low",))
    with pytest.raises(DataError, match="high"):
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
             "g4": {"gm": 1.36e-3, "pole": 8e7, "second_pole": 4e8}}
    parameters = model.model_parameters(caps, ota, loops)
    assert parameters["gm_low"] == 6e-4 and parameters["gm_high"] == 1.36e-3
    assert parameters["rise_high"] == pytest.approx(161e-6) and parameters["fall_low"] == pytest.approx(45e-6)
    assert parameters["h1_low"] == pytest.approx(2e-4) and parameters["h3_high"] == pytest.approx(1e-6)
    assert parameters["equalize_r"] == pytest.approx(330) and parameters["equalize_width"] == 8.7e-9
    # the open equalizer loads the outputs beside the ota, wiring, one output's cmfb sense pair and junctions
    assert parameters["output_c"] == pytest.approx(39e-15 + 20e-15 * 1.1 + 253e-15 + 15e-15 + 8.1e-15)
    # the array and the reset load as measured, each of its own unit
    assert parameters["sampling_c"] == pytest.approx(602e-15) and parameters["feedback_c"] == pytest.approx(150.5e-15)
    assert parameters["group_c"] == pytest.approx(451.5e-15) and parameters["reset_load_c"] == pytest.approx(1.012e-12)
    # the sense capacitance, 506 fF against 175 fF at cmc and 11 fF of wire, scales the sinks' 0.47 mS
    assert parameters["cmfb_g"] == pytest.approx(4.7e-4 * 506 / (506 + 175 + 11))
    network = model.network_of(caps, ota, "high", True)
    assert (network["sampling"], network["feedback"], network["group"]) == pytest.approx((602e-15, 150.5e-15,
                                                                                         451.5e-15))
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
    assert "ndut vdd 0 inp inn outp outn clk range ibias stage" in lines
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
    assert "xdut vdd 0 inp inn outp outn clk range ibias keacolumnamp" in written["text"]
    assert "pre_osdi" not in written["text"]


def test_model_has_no_discrete_time_functions():
    # openvaf compiles these and gives wrong results
    source = (ROOT / "model" / "keacolumnamp.va").read_text()
    code = "\n".join(line.split("//")[0] for line in source.splitlines())
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "above"):
        assert not re.search(rf"\b{name}\s*\(", code), name


EQUALIZER_DECK = """model equalizer alone
.model stage keacolumnamp equalize_r={resistance} equalize_width={width}
ndut vdd 0 inp inn outp outn clk range ibias stage
vdd vdd 0 3.3
vinp inp 0 1.65
vinn inn 0 1.65
voutp outp 0 2.15
voutn outn 0 1.15
vclk clk 0 pulse(0 3.3 100n 1n 1n 99n 400n)
vrange range 0 0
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
