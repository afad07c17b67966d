import math
import shlex
import shutil
import subprocess
import tomllib

import numpy as np
import pytest
from support import CASES, ROOT, run_module, write_table

BOLTZMANN = 1.380649e-23
ROOM = 300.15


def noise(*args, cwd=ROOT):
    code, figures, output, error = run_module("measure.noise", *args, cwd=cwd)
    return code, figures, output + error


FREQUENCY = np.logspace(3, 9, 6 * 20 + 1)


def rc_density(resistance, capacitance):
    return np.sqrt(4 * BOLTZMANN * ROOM * resistance) / np.hypot(1, 2 * np.pi * FREQUENCY * resistance * capacitance)


def kt_over_c(capacitance):
    return math.sqrt(BOLTZMANN * ROOM / capacitance)


def test_white_noise_through_rc_gives_kt_over_c(tmp_path):
    write_table(tmp_path / "amplify.txt", {"frequency": FREQUENCY, "onoise_spectrum": rc_density(1e3, 100e-12)})
    write_table(tmp_path / "reset.txt", {"frequency": FREQUENCY, "onoise_spectrum": 0 * FREQUENCY})
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 1, "--reset-gain", 1)
    assert code == 0
    assert figures["amplify_output_uvrms"] == pytest.approx(kt_over_c(100e-12) * 1e6, rel=0.01)
    assert figures["input_uvrms"] == pytest.approx(kt_over_c(100e-12) * 1e6, rel=0.01)
    assert "estimate from .noise" in output


def test_phases_combine_in_power_and_refer_to_the_input(tmp_path):
    write_table(tmp_path / "amplify.txt", {"frequency": FREQUENCY, "onoise_spectrum": rc_density(1e3, 100e-12)})
    write_table(tmp_path / "reset.txt", {"frequency": FREQUENCY, "onoise_spectrum": rc_density(1e3, 400e-12)})
    code, figures, _ = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4, "--reset-gain", 2.5)
    assert code == 0
    expected = math.hypot(kt_over_c(100e-12), 2.5 * kt_over_c(400e-12)) / 4
    assert figures["input_uvrms"] == pytest.approx(expected * 1e6, rel=0.01)
    assert figures["reset_virtual_ground_uvrms"] == pytest.approx(kt_over_c(400e-12) * 1e6, rel=0.01)
    assert figures["reset_output_uvrms"] == pytest.approx(2.5 * kt_over_c(400e-12) * 1e6, rel=0.01)


def run_rc_deck(folder):
    shutil.copy(CASES / "noise_rc.sp", folder)
    run = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


@needs_ngspice
def test_ngspice_rc_and_left_out_column(tmp_path):
    run_rc_deck(tmp_path)
    amplify, reset = tmp_path / "noise_amplify.txt", tmp_path / "noise_reset.txt"
    code, figures, _ = noise(amplify, reset, "--gain", 4, "--reset-gain", 2)
    assert code == 0
    assert figures["amplify_output_uvrms"] == pytest.approx(kt_over_c(100e-12) * 1e6, rel=0.01)
    assert figures["reset_virtual_ground_uvrms"] == pytest.approx(kt_over_c(200e-12) * 1e6, rel=0.01)

    # r1 and the column's r2 are equal, so leaving r2 out halves the power
    code, figures, _ = noise(amplify, reset, "--gain", 4, "--reset-gain", 2, "--exclude", "onoise_r.xcolumn.r2")
    assert code == 0
    assert figures["amplify_output_uvrms"] == pytest.approx(kt_over_c(100e-12) / math.sqrt(2) * 1e6, rel=0.01)
    assert figures["left_out_amplify_output_uvrms"] == pytest.approx(kt_over_c(100e-12) / math.sqrt(2) * 1e6,
                                                                     rel=0.01)
    expected = math.hypot(kt_over_c(100e-12) / math.sqrt(2), 2 * kt_over_c(200e-12)) / 4
    assert figures["input_uvrms"] == pytest.approx(expected * 1e6, rel=0.01)

    # a pattern that also matches the generator part must not count it twice
    code, wide, _ = noise(amplify, reset, "--gain", 4, "--reset-gain", 2, "--exclude", "onoise_r.xcolumn.*")
    assert code == 0
    assert wide["input_uvrms"] == pytest.approx(figures["input_uvrms"], rel=1e-6)


@needs_ngspice
def test_unmatched_exclusion_fails(tmp_path):
    run_rc_deck(tmp_path)
    code, figures, output = noise(tmp_path / "noise_amplify.txt", tmp_path / "noise_reset.txt",
                                  "--gain", 4, "--reset-gain", 2, "--exclude", "onoise_n.xfollower*")
    assert code != 0 and not figures
    assert "onoise_n.xfollower*" in output


def test_left_out_part_larger_than_total_fails(tmp_path):
    density = rc_density(1e3, 100e-12)
    write_table(tmp_path / "amplify.txt", {"frequency": FREQUENCY, "onoise_spectrum": density,
                                           "onoise_m.xfollower": 2 * density})
    write_table(tmp_path / "reset.txt", {"frequency": FREQUENCY, "onoise_spectrum": density,
                                         "onoise_m.xfollower": 0 * density})
    code, figures, _ = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4, "--reset-gain", 2,
                             "--exclude", "onoise_m.xfollower")
    assert code != 0 and not figures


def test_missing_spectrum_fails(tmp_path):
    write_table(tmp_path / "amplify.txt", {"frequency": FREQUENCY, "inoise_spectrum": rc_density(1e3, 100e-12)})
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "amplify.txt", "--gain", 4, "--reset-gain", 2)
    assert code != 0 and not figures
    assert "onoise_spectrum" in output


def test_missing_file_fails(tmp_path):
    write_table(tmp_path / "amplify.txt", {"frequency": FREQUENCY, "onoise_spectrum": rc_density(1e3, 100e-12)})
    code, figures, _ = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4, "--reset-gain", 2)
    assert code != 0 and not figures


def test_garbled_file_fails():
    code, figures, _ = noise(CASES / "noise_garbled.txt", CASES / "noise_garbled.txt", "--gain", 4, "--reset-gain", 2)
    assert code != 0 and not figures


def injection_transient(path, ratio, step=2.5e-3, drift=20e-6, names=("v(xdut.xp)", "v(xdut.xn)", "v(outp)", "v(outn)")):
    """A transient as the noise bench writes it: x moved by +step and -step in the reset phases at 800 and
    1200 ns, the output by ratio times that in the amplify phases after them, and a slow drift on both."""
    time = np.arange(0, 1600.05, 0.5) * 1e-9
    x = np.zeros_like(time)
    out = np.zeros_like(time)
    for start, sign in ((800e-9, 1), (1200e-9, -1)):
        x[(time > start + 5e-9) & (time < start + 103e-9)] = sign * step
        # the output settles through the amplify phase, so a sample taken early reads another value
        amplify = (time > start + 103e-9) & (time <= start + 400e-9)
        out[amplify] = sign * ratio * step * (1 - np.exp(-(time[amplify] - start - 103e-9) / 20e-9))
    x += drift * time / 1e-6
    out += drift * time / 1e-6
    common = 1.65 + 0 * time
    write_table(path, {"time": time, names[0]: common + x / 2, names[1]: common - x / 2,
                       names[2]: common + out / 2, names[3]: common - out / 2})


def flat_noise(folder, amplify_density=20e-9, reset_density=5e-9):
    """White spectra from 1 kHz to 1 GHz whose integrals are known."""
    write_table(folder / "amplify.txt", {"frequency": FREQUENCY, "onoise_spectrum": amplify_density + 0 * FREQUENCY})
    write_table(folder / "reset.txt", {"frequency": FREQUENCY, "onoise_spectrum": reset_density + 0 * FREQUENCY})
    band = FREQUENCY[-1] - FREQUENCY[0]
    return amplify_density * math.sqrt(band), reset_density * math.sqrt(band)


@pytest.mark.parametrize("ratio", [4.9, 6.4])
def test_ratio_measured_from_the_injection_transient(tmp_path, ratio):
    amplify, reset = flat_noise(tmp_path)
    injection_transient(tmp_path / "ratio.txt", ratio)
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4,
                                  "--reset-transient", tmp_path / "ratio.txt", "--first-ns", 800)
    assert code == 0, output
    assert figures["reset_ratio"] == pytest.approx(ratio, rel=2e-3)
    assert figures["reset_x_step_mv"] == pytest.approx(5.0, rel=0.01)
    assert figures["reset_output_uvrms"] == pytest.approx(ratio * reset * 1e6, rel=2e-3)
    assert figures["input_uvrms"] == pytest.approx(math.hypot(amplify, ratio * reset) / 4 * 1e6, rel=2e-3)


def test_ratio_from_the_wrong_frames_is_refused(tmp_path):
    flat_noise(tmp_path)
    injection_transient(tmp_path / "ratio.txt", 4.9)
    # a frame earlier, x does not move, so the run has no step to divide by
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4,
                                  "--reset-transient", tmp_path / "ratio.txt", "--first-ns", 400)
    assert code != 0 and not figures
    assert "x moves by only" in output
    # a frame later, the second sample lies outside the run
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4,
                                  "--reset-transient", tmp_path / "ratio.txt", "--first-ns", 1200)
    assert code != 0 and not figures


@pytest.mark.parametrize("ratio, names, message", [
    (-4.9, ("v(xdut.xp)", "v(xdut.xn)", "v(outp)", "v(outn)"), "moves against x"),
    (4.9, ("v(xp)", "v(xn)", "v(outp)", "v(outn)"), "v(xdut.xp)"),
])
def test_transient_against_x_or_without_it_fails(tmp_path, ratio, names, message):
    flat_noise(tmp_path)
    injection_transient(tmp_path / "ratio.txt", ratio, names=names)
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4,
                                  "--reset-transient", tmp_path / "ratio.txt")
    assert code != 0 and not figures
    assert message in output


def test_garbled_transient_fails(tmp_path):
    flat_noise(tmp_path)
    code, figures, _ = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4,
                             "--reset-transient", CASES / "noise_garbled.txt")
    assert code != 0 and not figures


@pytest.mark.parametrize("choice", [[], ["--reset-gain", 4, "--reset-transient", "ratio.txt"]])
def test_one_source_of_the_ratio(tmp_path, choice):
    flat_noise(tmp_path)
    code, figures, _ = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", 4, *choice)
    assert code != 0 and not figures


@pytest.mark.parametrize("gain, ratio", [(4, 5.8), (8, 11.0)])
def test_each_range_refers_the_output_by_its_own_gain(tmp_path, gain, ratio):
    amplify, reset = flat_noise(tmp_path)
    injection_transient(tmp_path / "ratio.txt", ratio)
    code, figures, output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", gain,
                                  "--reset-transient", tmp_path / "ratio.txt")
    assert code == 0, output
    assert figures["reset_ratio"] == pytest.approx(ratio, rel=2e-3)
    assert figures["input_uvrms"] == pytest.approx(math.hypot(amplify, ratio * reset) / gain * 1e6, rel=2e-3)


def test_gain_8_figure_is_half_the_gain_4_figure_of_the_same_runs(tmp_path):
    flat_noise(tmp_path)
    injection_transient(tmp_path / "ratio.txt", 11.0)
    figures = {}
    for gain in (8, 4):
        code, figures[gain], output = noise(tmp_path / "amplify.txt", tmp_path / "reset.txt", "--gain", gain,
                                            "--reset-transient", tmp_path / "ratio.txt")
        assert code == 0, output
    assert figures[4]["input_uvrms"] == pytest.approx(2 * figures[8]["input_uvrms"], rel=1e-6)


def noise_bench(name):
    """The range parameters of every run of a noise bench in the stage's configuration, and its --gain."""
    with open(ROOT / "signoff" / "keacolumnamp.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    words = shlex.split(next(bench["command"] for bench in benches if bench["name"] == name))
    split = words.index("&&")
    runs, measure = words[:split], words[split + 1:]
    assert runs[:3] == ["python3", "-m", "measure.loopbench"] and measure[:3] == ["python3", "-m", "measure.noise"]
    settings = [dict(item.split("=") for item in runs[k + 1].partition(":")[2].split(","))
                for k, word in enumerate(runs) if word in ("--variant", "--transient")]
    return settings, float(measure[measure.index("--gain") + 1])


@pytest.mark.parametrize("name, range1, gain", [("noise_g4", None, 4), ("noise_g8", "1", 8)])
def test_noise_bench_runs_and_divides_at_its_own_range(name, range1, gain):
    settings, divided = noise_bench(name)
    # two static phases and the injection transient, every one at the bench's range
    assert len(settings) == 3
    assert all(run.get("range1") == range1 for run in settings)
    assert divided == gain
