import os

import pytest
from support import CASES, run_module, write_table

FIRST = 800e-9
PERIOD = 400e-9


def sequence(path, reference, after_inn, after_inp, frame_input=0.25, large_input=1.0, sides=(1, -1),
             end=2800e-9, columns=("time", "vin", "vout")):
    """Two zero frames, the reference frame, then a large frame on each side, each followed by a measured frame.

    The measured frames end at reference plus after_inn and plus after_inp. Each reset phase leaves
    the output 40 mV off, and the first 200 ns of each amplify phase another 25 mV off, so that a
    sample in the wrong phase or too early shows; the large frames saturate at 2.9 V.
    """
    frames = [(0.0, 0.0), (0.0, 0.0), (frame_input, reference)]
    for sign, error in zip(sides, (after_inn, after_inp)):
        frames += [(sign * large_input, sign * 2.9), (frame_input, reference + error)]
    time, vin, vout = [0.0], [0.0], [0.0]
    for k, (step, output) in enumerate(frames):
        start = k * PERIOD
        # the column settles in reset and steps 5 ns after clk falls
        for at, level, out in ((1e-9, 0.1 * step, 0.04), (95e-9, 0.0, 0.04), (105e-9, 0.0, 0.04),
                               (107e-9, step, 0.5 * output), (300e-9, step, output + 0.025),
                               (340e-9, step, output), (PERIOD - 0.1e-9, step, output)):
            if start + at <= end:
                time.append(start + at)
                vin.append(level)
                vout.append(out)
    table = {"time": time, "vin": vin, "vout": vout}
    write_table(path, {name: table[name] for name in columns})


def recovery(data, env=None):
    code, figures, _, error = run_module("measure.recovery", data, "--first-ns", "800", env=env)
    return code, figures, error


@pytest.mark.parametrize("after_inn, after_inp, worst", [
    (-0.040, 0.0032, 40.0),
    (0.0011, -0.0032, 3.2),
    (-0.0032, 0.0011, 3.2),
])
def test_recovery_known_answer(tmp_path, after_inn, after_inp, worst):
    sequence(tmp_path / "recovery.txt", 1.0, after_inn, after_inp)
    code, figures, _ = recovery(tmp_path / "recovery.txt")
    assert code == 0
    assert figures["reference_mv"] == pytest.approx(1000.0, abs=1e-6)
    assert figures["after_inn_mv"] == pytest.approx(abs(after_inn) * 1e3, abs=1e-6)
    assert figures["after_inp_mv"] == pytest.approx(abs(after_inp) * 1e3, abs=1e-6)
    assert figures["error_mv"] == pytest.approx(worst, abs=1e-6)


def test_memory_across_zero(tmp_path):
    # a zero frame with 0.4 mV of offset; the measured frames end at -1.3 mV and +1.0 mV
    sequence(tmp_path / "memory.txt", 0.0004, -0.0017, 0.0006, frame_input=0.0)
    code, figures, _ = recovery(tmp_path / "memory.txt")
    assert code == 0
    assert figures["reference_mv"] == pytest.approx(0.4, abs=1e-9)
    assert figures["after_inn_mv"] == pytest.approx(1.7, abs=1e-9)
    assert figures["after_inp_mv"] == pytest.approx(0.6, abs=1e-9)
    assert figures["error_mv"] == pytest.approx(1.7, abs=1e-9)


def test_relative_name_in_run_folder(tmp_path):
    sequence(tmp_path / "recovery.txt", 1.0, -0.002, 0.001)
    code, figures, _ = recovery("recovery.txt", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert code == 0
    assert figures["error_mv"] == pytest.approx(2.0, abs=1e-6)


def test_large_frames_on_the_wrong_sides(tmp_path):
    sequence(tmp_path / "recovery.txt", 1.0, -0.002, 0.001, sides=(-1, 1))
    code, figures, error = recovery(tmp_path / "recovery.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "inn falling raises it" in error


def test_large_frame_without_step(tmp_path):
    sequence(tmp_path / "recovery.txt", 1.0, -0.002, 0.001, sides=(1, 0))
    code, figures, error = recovery(tmp_path / "recovery.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "inp falling lowers it" in error


def test_run_shorter_than_the_frames(tmp_path):
    sequence(tmp_path / "recovery.txt", 1.0, -0.002, 0.001, end=2600e-9)
    code, figures, error = recovery(tmp_path / "recovery.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "outside the run" in error


def test_missing_vector(tmp_path):
    sequence(tmp_path / "recovery.txt", 1.0, -0.002, 0.001, columns=("time", "vin"))
    code, figures, error = recovery(tmp_path / "recovery.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "missing vector vout" in error


def test_missing_file(tmp_path):
    code, figures, error = recovery(tmp_path / "none.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "none.txt" in error


def test_garbled_file():
    code, figures, error = recovery(CASES / "recovery_garbled.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "unparsed value" in error


def test_non_finite_value():
    code, figures, error = recovery(CASES / "recovery_non_finite.txt")
    assert code != 0
    assert "error_mv" not in figures
    assert "non-finite value" in error
