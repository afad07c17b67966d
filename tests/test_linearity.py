import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import linearity  # noqa: E402
from measure.loopbench import netlist_part  # noqa: E402
from measure.spicedata import DataError  # noqa: E402


@pytest.mark.parametrize("count", [9, 64])
def test_interleaved_takes_every_level_once(count):
    order = linearity.interleaved(count)
    assert sorted(order) == list(range(count))
    # no two neighbours in the sequence are neighbouring levels
    assert min(abs(a - b) for a, b in zip(order, order[1:])) > 1


def pwl_points(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t.rstrip("n")) * (1e-9 if t.endswith("n") else 1), v) for t, v in zip(body[::2], body[1::2])]


def test_frame_sources():
    clock, gate, stop = linearity.frame_sources([0.3, 1.19])
    assert stop == pytest.approx(4 * 400e-9)
    clock_points = pwl_points(clock)
    times = [t for t, _ in clock_points]
    assert times == sorted(times) and times[-1] == pytest.approx(stop)
    # the clock falls 100 ns into each of the four frames
    falls = [t for (t, v), (_, before) in zip(clock_points[1:], clock_points) if v == "0" and before == "{vdd}"]
    assert falls == pytest.approx([101e-9, 501e-9, 901e-9, 1301e-9])
    gate_points = pwl_points(gate)
    assert [t for t, _ in gate_points] == sorted(t for t, _ in gate_points)
    levels = [float(v) for _, v in gate_points]
    assert min(levels) == pytest.approx(2.6 - 1.19)
    # the first step falls 5 ns after the clock falls in the first frame after the pre-roll
    assert gate_points[1][0] == pytest.approx(905e-9) and float(gate_points[2][1]) == pytest.approx(2.3)


def test_sequence_lines_replace_the_sources():
    _, lines, _ = netlist_part("benches/settle_g1.sp")
    swapped = linearity.sequence_lines(lines, "vclk clkpattern 0 0", "vgaten gaten 0 1")
    assert "vclk clkpattern 0 0" in swapped and "vgaten gaten 0 1" in swapped
    assert len(swapped) == len(lines)
    with pytest.raises(DataError):
        linearity.sequence_lines([line for line in lines if not line.startswith("vgaten")], "a", "b")


def frames_waveform(inputs, outputs):
    time = np.arange(0, (linearity.PRE_FRAMES + len(inputs)) * 400e-9, 0.5e-9)
    vin = np.zeros_like(time)
    vout = np.zeros_like(time)
    for k, (step, level) in enumerate(zip(inputs, outputs), start=linearity.PRE_FRAMES):
        amplify = (time > k * 400e-9 + 105e-9) & (time < (k + 1) * 400e-9 + 5e-9)
        vin = np.where(amplify, 0.01 + step, vin)
        vout = np.where(amplify, level, vout)
    return time, vin + 0.002, vout


def test_samples_of_each_frame():
    inputs, outputs = np.array([0.1, 0.5, 0.9]), np.array([0.4, 2.0, 3.6])
    time, vin, vout = frames_waveform(inputs, outputs)
    found_in, found_out = linearity.samples(time, vin, vout, linearity.PRE_FRAMES + 3)
    assert found_in == pytest.approx(inputs + 0.01)
    assert found_out == pytest.approx(outputs)


def test_samples_of_a_short_run_fail():
    time, vin, vout = frames_waveform([0.1, 0.5], [0.4, 2.0])
    with pytest.raises(DataError, match="stops"):
        linearity.samples(time, vin, vout, linearity.PRE_FRAMES + 3)


def test_straight_line_of_a_parabola():
    # through 0, 0.5 and 1 the best line of x^2 is x - 1/12, and the middle point is 1/6 off it
    gain, deviation = linearity.straight_line([0, 0.5, 1], [0, 0.25, 1])
    assert gain == pytest.approx(1.0)
    assert deviation == pytest.approx(1 / 6)
    gain, deviation = linearity.straight_line([1, 0, 0.5], [4.0, 0.0, 2.0 + 0.25e-3])
    assert gain == pytest.approx(4.0)
    assert deviation == pytest.approx(2 * 0.25e-3 / 3)


@pytest.mark.parametrize("outputs", [[0, 0.5, 0.4, 1.0], [1.0, 0.6, 0.3, 0.0]])
def test_falling_transfer_fails(outputs):
    with pytest.raises(DataError, match="does not rise"):
        linearity.straight_line([0, 0.3, 0.6, 1.0], outputs)


def test_full_scale_of_each_range():
    assert linearity.parse_scales("g8=0.149,g1=1.19,g4=0.298") == {"g1": 1.19, "g4": 0.298, "g8": 0.149}


@pytest.mark.parametrize("text", ["g1=1.19", "g1=1.19,g4=0.298", "g1=1.19,g4=,g8=0.149", "g1=1,g2=0.3,g8=0.149",
                                  "g1:1.19,g4:0.3,g8:0.149", "g1=1.19,g4=0.298,g8=-0.149",
                                  "g1=1.19,g4=0.298,g8=half"])
def test_bad_full_scale_fails(text):
    with pytest.raises(DataError):
        linearity.parse_scales(text)


def gate_step(bench, params):
    """The falling gate step of a settling deck's vgaten line, with its parameters as given."""
    title, lines, _ = netlist_part(bench)
    defaults = dict(re.findall(r"(\w+)=([0-9.]+)", next(line for line in lines if line.startswith(".param"))))
    values = {**{name: float(value) for name, value in defaults.items()}, **params}
    level = re.search(r"907n (\S+)\)", next(line for line in lines if line.startswith("vgaten"))).group(1)
    return 2.6 - eval(level.strip("{}"), {}, values)


def test_full_scale_is_the_settling_decks():
    # the full-scale steps of make linearity are the gate steps of the settling runs, range by range
    with open(ROOT / "linearity" / "keacolumnamp.toml", "rb") as handle:
        command = tomllib.load(handle)["bench"][0]["command"].split()
    scales = linearity.parse_scales(command[command.index("--full-scale") + 1])
    for label, (bench, params) in linearity.model.SETTLE_RUNS.items():
        assert scales[label] == pytest.approx(gate_step(bench, params), abs=1e-9), label


def test_sequence_deck_runs_each_ranges_code(tmp_path, monkeypatch):
    written = {}

    def ngspice(folder, deck):
        written["text"] = Path(folder, deck).read_text()
        time, vin, vout = frames_waveform([0.1, 0.05, 0.0], [0.8, 0.4, 0.0])
        (Path(folder) / "sequence.txt").write_text("time vout vin\n" + "".join(
            f"{t:.6e} {o:.6e} {i:.6e}\n" for t, o, i in zip(time, vout, vin)))
        return ""
    monkeypatch.setattr(linearity, "run_ngspice", ngspice)
    inputs, outputs = linearity.sequence_run(str(tmp_path), "g8", "header.spice", "cells.spice", [0.1, 0.05, 0.0])
    assert outputs == pytest.approx([0.8, 0.4, 0.0])
    params = [line for line in written["text"].splitlines() if line.startswith(".param")][-1]
    assert "range1=1" in params.split() and "column_scale=1" in params.split()
    assert "xdut vdd 0 inp inn outp outn clk range0 range1 ibias keacolumnamp" in written["text"]


def test_tables(tmp_path):
    rows = [{"range": "g1", "source": "model", "levels": 64, "gain": 0.99, "deviation_mv": 0.321,
             "deviation_pct": 0.0321},
            {"range": "g4", "source": "transistors", "levels": 9, "gain": 4.01, "deviation_mv": 1.5,
             "deviation_pct": 0.15}]
    linearity.write_tables(str(tmp_path), rows)
    with open(tmp_path / "linearity.csv") as handle:
        read = list(csv.DictReader(handle))
    assert [row["source"] for row in read] == ["model", "transistors"]
    assert float(read[1]["deviation_mv"]) == pytest.approx(1.5)
    text = (tmp_path / "linearity.txt").read_text().splitlines()
    assert len(text) == 3 and text[2].split()[:3] == ["g4", "transistors", "9"]


def test_main_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(ROOT)
    assert linearity.main(["--full-scale", "g1=1.19,g4=0.298,g8=0.149"]) != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
