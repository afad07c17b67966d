import sys

import pytest

from support import CASES, ROOT, run_module

sys.path.insert(0, str(ROOT))
from measure.crossings import read_log  # noqa: E402

LOGS = CASES / "crossings"
MET = [LOGS / "met" / "ss_3v6_0c.log", LOGS / "met" / "ff_3v0_85c.log"]


def crossings(*args):
    code, _, output, error = run_module("measure.crossings", *args)
    return code, output, error


def summary_line(output, row):
    """A line of the summary table, which is not indented."""
    return next(line.split() for line in output.splitlines() if line.startswith(row + " "))


def test_known_log():
    crossing = read_log(MET[0], ["stab_reset", "frame"])
    assert crossing.name == "ss_3v6_0c"
    assert crossing.errors == []
    assert crossing.figures["stab_reset", "ss_3v6_0c"]["pm_deg"] == "47.25"
    assert crossing.figures["stab_reset", "ss_3v6_0c"]["crossover_mhz"] == "118.5"
    assert crossing.figures["frame", "ss_3v6_0c adc_open=1.0"] == {"error_pct": "0.25", "device_max_v": "3.6"}
    assert crossing.left_out["frame", "ss_3v6_0c adc_open=1.0"] == 2
    assert crossing.left_out["frame", "ss_3v6_0c"] == 0
    rows = {row.name: row for row in crossing.rows}
    assert (rows["pm_reset"].value, rows["pm_reset"].unit, rows["pm_reset"].status) == (47.25, "deg", "met")
    assert rows["function_adc_open"].where == "ss_3v6_0c adc_open=1.0"
    assert (rows["device_voltage"].value, rows["device_voltage"].status) == (3.65, "missed")
    assert rows["device_voltage"].limit == "at most 3.3"


@pytest.mark.parametrize("order", [MET, MET[::-1]])
def test_missed_rows_are_reported_not_failed(order):
    code, output, error = crossings("--benches", "stab_reset,frame", *order)
    assert code == 0, error
    missed = output.split("missed rows:")[1]
    assert "pm_reset at ff_3v0_85c: 44.5 deg (at least 45) missed" in missed
    assert "device_voltage at ss_3v6_0c: 3.65 V (at most 3.3) missed" in missed
    assert "pm_reset at ss_3v6_0c" not in missed
    assert "device_voltage at ff_3v0_85c" not in missed
    assert "frame adc_open=1.0: error_pct=0.25, device_max_v=3.6 and 2 more in its run folder" in output


def test_summary_keeps_each_crossing_in_its_column():
    for order in (MET, MET[::-1]):
        code, output, _ = crossings("--benches", "stab_reset,frame", *order)
        assert code == 0
        columns = summary_line(output, "row")[1:]
        line = " ".join(summary_line(output, "pm_reset")[1:])
        expected = {"ss_3v6_0c": "47.25", "ff_3v0_85c": "44.5 missed"}
        assert line == " ".join(expected[name] for name in columns)


def test_bench_that_printed_nothing_fails():
    code, _, error = crossings("--benches", "stab_reset,frame,clocking", *MET)
    assert code == 1
    assert "clocking printed no figures" in error


def test_crashed_run_fails():
    code, output, error = crossings("--benches", "stab_reset,frame", LOGS / "crashed" / "ss_3v6_0c.log")
    assert code == 1
    assert "stab_reset at ss_3v6_0c failed" in error
    assert "row pm_reset not measured" in error
    assert "frame: error_pct=0.125" in output


def test_figure_without_value_fails():
    code, _, error = crossings("--benches", "stab_reset,frame", LOGS / "none" / "ss_3v6_0c.log")
    assert code == 1
    assert "gave no value for pm_deg" in error


def test_garbled_line_fails():
    code, _, error = crossings("--benches", "stab_reset,frame", LOGS / "garbled" / "ss_3v6_0c.log")
    assert code == 1
    assert "unparsed line 'row pm_reset met 47.25'" in error


def test_unfinished_run_fails():
    code, _, error = crossings("--benches", "stab_reset,frame", LOGS / "unfinished" / "ss_3v6_0c.log")
    assert code == 1
    assert "did not finish" in error


def test_log_of_another_corner_fails():
    code, _, error = crossings("--benches", "stab_reset,frame", LOGS / "other" / "ss_3v6_0c.log")
    assert code == 1
    assert "a run at ff_3v6_0c in the log of ss_3v6_0c" in error


def test_missing_log_fails(tmp_path):
    code, _, error = crossings("--benches", "stab_reset", tmp_path / "ss_3v6_0c.log")
    assert code == 1
    assert "ss_3v6_0c.log" in error
