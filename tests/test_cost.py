import pytest
from support import run_module

from measure import cost
from measure.spicedata import DataError


def rusage(iterations, timepoints, seconds):
    return (f"Total iterations = {iterations}\nTransient iterations = {iterations}\nCircuit Equations = 2114\n"
            f"Transient timepoints = {timepoints}\nAccepted timepoints = {timepoints}\nRejected timepoints = 0\n"
            f"Total analysis time (seconds) = {seconds}\nMatrix load time = 1.0\n")


def ngspice_log(*blocks):
    return "\nCircuit: gain: gain 4 from a +250 mV and a -250 mV frame\n\n" + "\n".join(blocks) + "error_pct = 0.06\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_blocks_of_a_deck_with_a_reset_add_up(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ngspice_log(rusage(24000, 9800, 29.5), rusage(100, 0, 0.5)))
    assert cost.log_cost(log) == {"timepoints": 9800, "iterations": 24100, "seconds": 30.0}


def test_folder_counts_runs_and_only_ngspice_logs(tmp_path):
    folder = tmp_path / "out"
    write(folder / "spec/gain/tt_3v3_27c/run.log", ngspice_log(rusage(1000, 400, 2.0)))
    write(folder / "spec/gain/ff_3v6_0c/run.log", ngspice_log(rusage(3000, 600, 4.0)))
    write(folder / "spec/stab_g1/tt_3v3_27c/g1_switched.log", ngspice_log(rusage(500, 200, 1.0)))
    write(folder / "spec/stab_g1/tt_3v3_27c/g1_static.log", ngspice_log(rusage(50, 0, 0.5)))
    write(folder / "spec/stab_g1/tt_3v3_27c/command.log", "pm_deg = 85\n")
    costs = cost.folder_cost(folder)
    assert costs == {"gain": [2, 1000, 4000, 6.0], "stab_g1": [1, 200, 550, 1.5]}
    code, _, output, _ = run_module("measure.cost", folder, folder)
    assert code == 0
    total = [line.split() for line in output.splitlines() if line.startswith("total")][0]
    assert total == ["total", "6", "2400", "9100", "15"]


@pytest.mark.parametrize("text, message", [
    (ngspice_log(), "without rusage"),
    (ngspice_log(rusage(1000, 400, 2.0).rsplit("Total analysis", 1)[0]), "cut off"),
    (ngspice_log(rusage(1000, 400, 2.0).replace("Transient timepoints = 400\n", "")), "without timepoints"),
    (ngspice_log(rusage(1000, "four hundred", 2.0)), "unparsed count"),
    (ngspice_log("Transient timepoints = 400\n"), "outside a rusage block"),
])
def test_broken_log_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(DataError, match=message):
        cost.log_cost(log)


def test_run_without_an_ngspice_log_fails(tmp_path):
    write(tmp_path / "out/spec/gain/tt_3v3_27c/command.log", "error_pct = 0.06\n")
    code, figures, output, error = run_module("measure.cost", tmp_path / "out")
    assert code != 0 and "no ngspice log" in error


def test_folder_without_runs_fails(tmp_path):
    code, _, _, error = run_module("measure.cost", tmp_path)
    assert code != 0 and "no spec folder" in error


def test_fault_runs_count_under_their_fault(tmp_path):
    folder = tmp_path / "out"
    write(folder / "spec/clocking/tt_3v3_27c/run.log", ngspice_log(rusage(1000, 400, 2.0)))
    write(folder / "faults/fault_logic/run/spec/clocking/tt_3v3_27c/run.log", ngspice_log(rusage(900, 300, 1.0)))
    write(folder / "faults/fault_logic/patch.log", "patching file spice/noc.sp\n")
    assert cost.folder_cost(folder) == {"clocking": [1, 400, 1000, 2.0], "fault_logic:clocking": [1, 300, 900, 1.0]}
