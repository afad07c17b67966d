import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from support import CASES, write_table

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import model, modelfit  # noqa: E402
from measure.spicedata import DataError  # noqa: E402

FREQUENCY = np.geomspace(1e3, 3e9, 130)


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


def write_network(folder, garble=None):
    s = 2j * np.pi * FREQUENCY
    columns = {"frequency": FREQUENCY, "unit_c": 126.5e-15 + 0 * FREQUENCY, "wire_c": 110e-15 + 0 * FREQUENCY,
               "adc_c": 2e-12 + 0 * FREQUENCY, "pin_z": 1 / (1 / 5e3 + s * 1e-12),
               "switched_y": 1 / (500 + 1 / (s * 2e-12)), "group_g": 1 / 2.5e3 + 0 * FREQUENCY,
               "group_low_g": 1 / 2.4e3 + 0 * FREQUENCY,
               "idle_g": 1 / 5e3 + 0 * FREQUENCY, "load_g": 1 / 650 + 0 * FREQUENCY}
    write_table(folder / "network.txt", columns)
    if garble:
        shutil.copy(CASES / garble, folder / "network.txt")


def test_network_figures(tmp_path):
    write_network(tmp_path)
    caps = model.network_figures(str(tmp_path))
    assert caps["unit_c"] == pytest.approx(126.5e-15)
    assert caps["cpara"] == pytest.approx(1.1)
    assert caps["group_r"] == pytest.approx(2.5e3) and caps["reset_r"] == pytest.approx(2.5e3)
    assert caps["idle_r"] == pytest.approx(5e3) and caps["load_r"] == pytest.approx(650)
    assert caps["group_slope"] == pytest.approx(0.16)


def test_missing_or_garbled_network_fails(tmp_path):
    with pytest.raises(DataError):
        model.network_figures(str(tmp_path))
    write_network(tmp_path, garble="model_garbled.txt")
    with pytest.raises(DataError):
        model.network_figures(str(tmp_path))


def test_network_without_a_switch_fails(tmp_path):
    write_network(tmp_path)
    text = (tmp_path / "network.txt").read_text().splitlines()
    names = text[0].split()
    keep = [k for k, name in enumerate(names) if name != "idle_g"]
    (tmp_path / "network.txt").write_text(
        "\n".join(" ".join(line.split()[k] for k in keep) for line in text) + "\n")
    with pytest.raises(DataError, match="idle_g"):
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
    ota = model.ota_figures(str(tmp_path))
    loops = {"g1": {"gm": 6e-4, "pole": 2e8, "second_pole": 3e8},
             "g4": {"gm": 1.36e-3, "pole": 8e7, "second_pole": 4e8}}
    parameters = model.model_parameters(caps, ota, loops)
    assert parameters["gm_low"] == 6e-4 and parameters["gm_high"] == 1.36e-3
    assert parameters["rise_high"] == pytest.approx(161e-6) and parameters["fall_low"] == pytest.approx(45e-6)
    assert parameters["h1_low"] == pytest.approx(2e-4) and parameters["h3_high"] == pytest.approx(1e-6)
    # every parameter is one that the model declares
    declared = (ROOT / "model" / "keacolumnamp.va").read_text()
    for name in parameters:
        assert f"parameter real {name} " in declared, name
