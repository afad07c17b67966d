import os
import shlex
import tomllib

import pytest
from support import CASES, ROOT, run_module

FIRST = 800e-9
PERIOD = 400e-9
# the frame bench's sequence: gain 4, gain 1, gain 8, and gain 4 again
GAINS = (4, 4, 1, 1, 8, 8, 4)
STEPS = (0.25, -0.125, 1.0, -0.5, 0.125, -0.0625, -0.25)
BENCH_GAINS = "4,4,1,1,8,8,4"


def frame_waveform(path, errors_pct, steps=STEPS, gains=GAINS):
    """Frames whose input steps after the sampling instant and whose output misses gain times the step.

    Each error is the output's distance from gain times the step, in percent of its magnitude.
    """
    rows = [(0.0, 0.0, 0.0)]
    level = 0.0
    for k, (gain, step, error) in enumerate(zip(gains, steps, errors_pct)):
        start = FIRST + k * PERIOD
        expected = gain * step
        output = expected + abs(expected) * error / 100
        # the column settles during reset and steps 5 ns after clk falls; the output settles by 350 ns
        rows += [(start + 1e-9, level + 0.3, 0.0), (start + 90e-9, level + 0.3, 0.0),
                 (start + 95e-9, level, 0.0), (start + 105e-9, level, 0.0),
                 (start + 107e-9, level + step, output / 2), (start + 350e-9, level + step, output),
                 (start + PERIOD - 0.5e-9, level + step, output)]
        level += step
    with open(path, "w") as handle:
        handle.write("time vin vout\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def frame(data, gains=BENCH_GAINS, env=None):
    code, figures, _, error = run_module("measure.frame", data, "--first-ns", "800", "--gains", gains, env=env)
    return code, figures, error


@pytest.mark.parametrize("errors, worst", [
    ((0.2, -0.3, 0.1, -1.2, 0.4, -0.5, 0.1), 1.2),
    ((1.2, 0.3, -0.1, 0.2, 0.4, -0.5, 0.1), 1.2),
    ((0.5, -0.75, 0.25, 0.1, 0.2, 0.3, -0.1), 0.75),
    ((0.2, 0.3, 0.1, 0.2, -1.6, 0.9, 0.1), 1.6),
    ((0.2, 0.3, 0.1, 0.2, 0.9, -1.6, 0.1), 1.6),
    ((0.2, 0.3, 0.1, 0.2, 0.4, 0.5, -0.9), 0.9),
])
def test_known_errors(tmp_path, errors, worst):
    frame_waveform(tmp_path / "frame.txt", errors)
    code, figures, _ = frame(tmp_path / "frame.txt")
    assert code == 0
    for k, (step, error) in enumerate(zip(STEPS, errors)):
        assert figures[f"step{k}_mv"] == pytest.approx(step * 1e3, abs=1e-6)
        assert figures[f"error{k}_pct"] == pytest.approx(error, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(worst, abs=1e-6)


def test_wrong_gain_shows(tmp_path):
    # frame 2 amplifies by 1; judged against 4 its output is 1.001 V against 4 V
    frame_waveform(tmp_path / "frame.txt", (0.2, -0.3, 0.1, -0.2, 0.1, 0.1, 0.1))
    code, figures, _ = frame(tmp_path / "frame.txt", gains="4,4,4,1,8,8,4")
    assert code == 0
    assert figures["error2_pct"] == pytest.approx((1.001 - 4) / 4 * 100, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(74.975, abs=1e-6)


@pytest.mark.parametrize("gains, frame_index, error", [
    # a gain-8 frame that amplifies by 4, as with the gain-4 group left in use, reads half its output
    ((4, 4, 1, 1, 4, 8, 4), 4, -50.0),
    # a gain-4 frame after gain 8 that still amplifies by 8 gives twice its falling output
    ((4, 4, 1, 1, 8, 8, 8), 6, -100.0),
])
def test_gain_8_frame_at_another_gain_shows(tmp_path, gains, frame_index, error):
    frame_waveform(tmp_path / "frame.txt", (0,) * 7, gains=gains)
    code, figures, _ = frame(tmp_path / "frame.txt")
    assert code == 0
    assert figures[f"error{frame_index}_pct"] == pytest.approx(error, abs=1e-6)
    assert figures["error_pct"] == pytest.approx(abs(error), abs=1e-6)


@pytest.mark.parametrize("gains", ["4,4,1,1,0,8,4", "4,4,1,1,-8,8,4", "4,4,1,1,nan,8,4", "4,4,1,1,8,,4"])
def test_gain_not_positive_fails(tmp_path, gains):
    frame_waveform(tmp_path / "frame.txt", (0.1,) * 7)
    code, figures, error = frame(tmp_path / "frame.txt", gains=gains)
    assert code != 0
    assert "error_pct" not in figures


def test_relative_name_in_run_folder(tmp_path):
    frame_waveform(tmp_path / "frame.txt", (0.2, -0.3, 0.1, -0.2, 0.1, 0.1, 0.1))
    code, figures, _ = frame("frame.txt", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert code == 0
    assert figures["error_pct"] == pytest.approx(0.3, abs=1e-6)


def test_frame_without_step(tmp_path):
    frame_waveform(tmp_path / "frame.txt", (0.2, -0.3, 0.1, -0.2, 0.1, 0.1, 0.1),
                   steps=(0.25, -0.125, 1.0, -0.5, 0.0, -0.0625, -0.25))
    code, figures, error = frame(tmp_path / "frame.txt")
    assert code != 0
    assert "error_pct" not in figures
    assert "no input step" in error


def test_run_shorter_than_the_frames(tmp_path):
    frame_waveform(tmp_path / "frame.txt", (0.2, -0.3, 0.1, -0.2, 0.1, 0.1))
    code, figures, error = frame(tmp_path / "frame.txt")
    assert code != 0
    assert "error_pct" not in figures
    assert "outside the run" in error


def test_missing_file(tmp_path):
    code, figures, error = frame(tmp_path / "none.txt")
    assert code != 0
    assert "error_pct" not in figures
    assert "none.txt" in error


def test_garbled_file():
    code, figures, error = frame(CASES / "frame_garbled.txt")
    assert code != 0
    assert "error_pct" not in figures
    assert "unparsed value" in error


def test_bench_judges_the_gains_of_this_sequence():
    with open(ROOT / "signoff" / "keacolumnamp.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    words = shlex.split(next(bench["post"] for bench in benches if bench["name"] == "frame"))
    assert words[:3] == ["python3", "-m", "measure.frame"]
    assert words[words.index("--gains") + 1] == BENCH_GAINS
