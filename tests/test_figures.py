import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from support import CASES, ROOT, write_table

spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
DataError = figures.DataError

RUNS = CASES / "figures"
LOOP = "stab_g1_tt_3v3_27c/spec/stab_g1/tt_3v3_27c"
SETTLE = "settle_g1_tt_3v3_27c/spec/settle_g1/tt_3v3_27c"
OFFSET = "offset_g1_tt_3v3_27c/spec/offset_g1"
NOISE = "noise_g4_tt_3v3_27c/spec/noise_g4/tt_3v3_27c"
RECOVERY = "recovery_g4_tt_3v3_27c/spec/recovery_g4/tt_3v3_27c"


def runs(tmp_path):
    """A copy of the case runs with the probe runs of a loop of 45 deg margin at 20 MHz."""
    copy = tmp_path / "runs"
    shutil.copytree(RUNS, copy)
    # 20 dB a decade and a flat -135 deg, so that interpolation over the coarse sweep is exact
    frequency = np.logspace(5, 9, 5)
    gain = 20e6 / frequency * np.exp(-1j * math.radians(135))
    zero = np.zeros(frequency.shape, dtype=complex)
    write_table(copy / LOOP / "g1_probe_voltage.txt",
                {"frequency": frequency, "loop_voltage": gain / (1 + gain), "loop_current": zero})
    write_table(copy / LOOP / "g1_probe_current.txt",
                {"frequency": frequency, "loop_voltage": zero, "loop_current": zero})
    return copy


def test_tree(tmp_path):
    assert figures.read_tree(RUNS) == "1a2b3c4"
    (tmp_path / "tree").write_text("not a revision\n")
    with pytest.raises(DataError):
        figures.read_tree(tmp_path)
    with pytest.raises(DataError):
        figures.read_tree(tmp_path / "missing")


def test_settling_from_the_step(tmp_path):
    settling = figures.read_settling(RUNS, "settle_g1", "tt_3v3_27c")
    # the last exit from the 1 mV band is at 1015 ns, 110 ns after the step at 905 ns
    assert settling.duration == pytest.approx(110e-9, abs=1e-12)
    assert settling.final == pytest.approx(1.0)
    assert settling.step == pytest.approx(905e-9)
    assert settling.band == pytest.approx(1e-3)


def test_settling_refuses_a_figure_the_run_did_not_print(tmp_path):
    copy = runs(tmp_path)
    (copy / SETTLE / "post.log").write_text("time_ns = 55\nfinal_v = 1\n")
    with pytest.raises(DataError, match="time_ns"):
        figures.read_settling(copy, "settle_g1", "tt_3v3_27c")


def test_settling_garbled_or_missing(tmp_path):
    copy = runs(tmp_path)
    with pytest.raises(DataError, match="no run folder"):
        figures.read_settling(copy, "settle_g1", "tt_3v3_27c", strong=True)
    text = (copy / SETTLE / "settle.txt").read_text().replace("9.9000000000e-01", "9.9O00000000e-01")
    (copy / SETTLE / "settle.txt").write_text(text)
    with pytest.raises(DataError, match="unparsed"):
        figures.read_settling(copy, "settle_g1", "tt_3v3_27c")


def test_gain8_settling_from_its_parameter_folder(tmp_path):
    copy = runs(tmp_path)
    name, bench, suffix = figures.SETTLINGS[8]
    target = copy / f"{name}_tt_3v3_27c" / "spec" / bench / f"tt_3v3_27c{suffix}"
    shutil.copytree(copy / SETTLE, target)
    settling = figures.read_settling(copy, bench, "tt_3v3_27c", name=name, suffix=suffix)
    assert settling.duration == pytest.approx(110e-9, abs=1e-12)
    # the gain-4 run of the same deck is not the gain-8 one
    with pytest.raises(DataError, match="no run folder"):
        figures.read_settling(copy, bench, "tt_3v3_27c", name=name)


def test_schematic_run_is_refused(tmp_path):
    copy = runs(tmp_path)
    (copy / SETTLE / "cells.spice").write_text(".subckt ota vdd vss\n.ends\n")
    with pytest.raises(DataError, match="extracted"):
        figures.read_settling(copy, "settle_g1", "tt_3v3_27c")


def test_loop_margin_and_crossover(tmp_path):
    (loop,) = figures.read_loops(runs(tmp_path), "stab_g1")
    assert loop.label == "g1"
    assert loop.phase_margin == pytest.approx(45, abs=1e-6)
    assert loop.crossover == pytest.approx(20e6, rel=1e-6)


def test_loop_missing_or_disagreeing(tmp_path):
    copy = runs(tmp_path)
    (copy / LOOP / "command.log").write_text("pm_deg_g1 = 135\ncrossover_mhz_g1 = 20\n")
    with pytest.raises(DataError, match="pm_deg_g1"):
        figures.read_loops(copy, "stab_g1")
    (copy / LOOP / "command.log").write_text("pm_deg_g1 = 45\ncrossover_mhz_g1 = 20\n")
    (copy / LOOP / "g1_probe_current.txt").unlink()
    with pytest.raises(DataError, match="g1_probe_current"):
        figures.read_loops(copy, "stab_g1")
    (copy / LOOP / "command.log").write_text("op_error_mv = 2.5\n")
    with pytest.raises(DataError, match="phase margin"):
        figures.read_loops(copy, "stab_g1")


def test_offset_samples_and_sigma():
    offsets = figures.read_offsets(RUNS, "offset_g1")
    assert list(offsets.values) == [1.0, -2.0, 1.0]
    assert offsets.seeds == [1, 2, 3]
    assert offsets.sigma == pytest.approx(math.sqrt(3), rel=1e-12)


@pytest.mark.parametrize("damage", ["gap", "unprinted", "seed", "sigma"])
def test_offset_damaged(tmp_path, damage):
    copy = runs(tmp_path)
    if damage == "gap":
        shutil.rmtree(copy / OFFSET / "tt_3v3_27c_sample_2")
    elif damage == "unprinted":
        (copy / OFFSET / "tt_3v3_27c_sample_3" / "run.log").write_text("Error: simulation aborted\n")
    elif damage == "seed":
        (copy / OFFSET / "tt_3v3_27c_sample_3" / "run.sp").write_text(".option seed=1\n")
    else:
        (copy / "offset_g1_tt_3v3_27c/spec/values.csv").write_text(
            'row,where,value,unit,netlist\noffset_g1,"tt_3v3_27c, sigma of 3 samples",1.4142,mV,schematic\n')
    with pytest.raises(DataError):
        figures.read_offsets(copy, "offset_g1")


def test_noise_input_referred_without_the_column():
    noise = figures.read_noise(RUNS)
    # 5 uV total less 3 uV of the column leaves 4 uV at the output, 1 uV over the gain of 4
    assert noise.gain == 4
    assert noise.stage == pytest.approx(np.full(4, 1e-6))
    assert noise.with_column == pytest.approx(np.full(4, 1.25e-6))
    assert figures.density_at(noise, 3e4) == pytest.approx(1e-6)
    assert noise.input_uvrms == pytest.approx(1234.5)


@pytest.mark.parametrize("damage", ["integral", "no_column", "no_gain"])
def test_noise_damaged(tmp_path, damage):
    copy = runs(tmp_path)
    folder = copy / NOISE
    if damage == "integral":
        (folder / "command.log").write_text("input_uvrms = 1234.5\namplify_output_uvrms = 7996\n")
    elif damage == "no_column":
        text = (folder / "amplify_noise.txt").read_text().replace("xfix", "xdum")
        (folder / "amplify_noise.txt").write_text(text)
    else:
        (folder / "command.log.cmd").write_text("python3 -m measure.noise amplify_noise.txt reset_noise.txt\n")
    with pytest.raises(DataError):
        figures.read_noise(copy)


def test_recovery_errors_and_reset_phase():
    data = figures.read_recovery(RUNS)
    # the reference frame ends at 1.000 V, the frame after inn falls at 1.002 V, the one after inp at 0.997 V
    assert data.reference == pytest.approx(1.0)
    assert data.errors["inn"] == pytest.approx(2e-3)
    assert data.errors["inp"] == pytest.approx(-3e-3)
    assert data.error == pytest.approx(3e-3)
    after, vout = figures.reset_phase(data, 1600e-9)
    assert after == pytest.approx([0, 3, 10, 50, 100])
    assert vout == pytest.approx([3.0, 3.0, 0.05, -0.002, -0.001])
    after, vout = figures.reset_phase(data, 800e-9)
    assert after == pytest.approx([-10, 0, 50, 100])
    assert vout == pytest.approx([0, 0, 0, 0])


def test_recovery_refuses_a_figure_the_run_did_not_print(tmp_path):
    copy = runs(tmp_path)
    (copy / RECOVERY / "post.log").write_text("reference_mv = 1000\nafter_inn_mv = 2\nafter_inp_mv = 3\n"
                                              "error_mv = 2.5\n")
    with pytest.raises(DataError, match="error_mv"):
        figures.read_recovery(copy)


@pytest.mark.parametrize("damage, message", [
    ("missing", "recovery.txt"),
    ("garbled", "unparsed"),
    ("no_first", "--first-ns"),
    ("unprinted", "after_inp_mv"),
    ("wrong_side", "inn falling raises"),
])
def test_recovery_damaged(tmp_path, damage, message):
    copy = runs(tmp_path)
    folder = copy / RECOVERY
    data = folder / "recovery.txt"
    if damage == "missing":
        data.unlink()
    elif damage == "garbled":
        data.write_text(data.read_text().replace("1.002000000000000e+00", "1.0O2000000000000e+00"))
    elif damage == "no_first":
        (folder / "post.log.cmd").write_text("python3 -m measure.recovery recovery.txt\n")
    elif damage == "unprinted":
        (folder / "post.log").write_text("reference_mv = 1000\nafter_inn_mv = 2\nerror_mv = 3\n")
    else:
        # the first large frame moves the input the other way, as if inp had fallen
        data.write_text(data.read_text().replace("1.000000000000000e+00 3.0", "-1.000000000000000e+00 3.0"))
    with pytest.raises(DataError, match=message):
        figures.read_recovery(copy)


def test_main_fails_on_a_missing_run_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc"
    assert figures.main([str(runs(tmp_path)), "--out", str(out), "--only", "settling_g1"]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not out.exists()


def test_main_needs_both_recovery_runs(tmp_path, capsys):
    out = tmp_path / "doc"
    assert figures.main([str(runs(tmp_path)), "--out", str(out), "--only", "recovery"]) == 1
    assert "recovery_g4_ss_3v0_85c" in capsys.readouterr().err
    assert not out.exists()


def test_plots_are_small(tmp_path):
    copy = runs(tmp_path)
    settling = figures.read_settling(copy, "settle_g1", "tt_3v3_27c")
    offsets = figures.read_offsets(copy, "offset_g1")
    paths = [tmp_path / name for name in ("settling.png", "loop.png", "offset.png", "noise.png", "recovery.png")]
    figures.plot_settling([settling], 1, "case", paths[0])
    figures.plot_loops(figures.read_loops(copy, "stab_g1"), "loop", "case", paths[1])
    figures.plot_offsets([(1, offsets), (4, offsets)], "case", paths[2])
    figures.plot_noise(figures.read_noise(copy), "case", paths[3])
    figures.plot_recovery([figures.read_recovery(copy)], "case", paths[4])
    for path in paths:
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
