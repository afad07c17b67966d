import pytest
from support import CASES, ROOT, run_module

from measure import capacitance
from measure.capacitance import ROWS
from measure.spicedata import DataError

CONFIG = ROOT / "signoff" / "keacolumnamp.toml"
CORNERS = ["tt_3v3_27c", "ss_3v0_85c", "ss_3v0_0c", "ff_3v6_0c"]


def row_values(noise=150.0, gain_error=0.06, recovery=1.0):
    """Figures of every swept row at every corner, the stated ones at ss_3v0_85c and a little less elsewhere."""
    values = {}
    for row in ROWS:
        if row in ("offset_g1", "offset_g4"):
            values[row] = {"tt_3v3_27c, sigma of 30 samples": 1.5}
            continue
        for k, corner in enumerate(CORNERS):
            worst = corner == "ss_3v0_85c"
            where = f"{corner} column_scale=10" if row.startswith("stage_") else corner
            if row.startswith("pm_"):
                value = 60.0 if worst else 70.0 + k
            elif row == "noise_g4":
                value = noise if worst else noise - 10 - k
            elif row == "gain_error_g4":
                value = gain_error
            elif row in ("recovery_g4", "memory_g4"):
                value = recovery if worst else recovery / 4
            else:
                value = 100.0 if worst else 90.0 - k
            values.setdefault(row, {})[where] = value
    return values


def write_point(folder, side, values, ratios=None):
    point = folder / f"{side:g}"
    spec = point / "run" / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for row, runs in values.items():
        for where, value in runs.items():
            lines.append(f'{row},"{where}",{value!r},x,schematic')
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    for corner, ratio in (ratios or {corner: 5.0 for corner in CORNERS}).items():
        run = spec / "noise_g4" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"input_uvrms = 160\nreset_ratio = {ratio}\nreset_x_step_mv = 5.2\n")
    return point


def write_switch(folder, reset="2.9e-11", group="2.9e-11"):
    path = folder / "switch.log"
    path.write_text(f"reset_ff = {reset}\ngroup_ff = {group}\nx_total_ff = 2.9\n")
    return path


def sweep(*args):
    code, _, output, error = run_module("measure.capacitance", *args, "--config", CONFIG)
    return code, output + error


def test_unit_capacitance_of_the_kit():
    # 9.13 um: 125 fF of area and 1.5 fF of edge at the typical corner, the area 10% more at wcs
    assert capacitance.unit_capacitance(9.13) == pytest.approx(126.5, abs=0.05)
    assert capacitance.unit_capacitance(9.13, "wcs") == pytest.approx(1.1 * 125.04 + 1.46, abs=0.05)
    with pytest.raises(DataError):
        capacitance.unit_capacitance(9.13, "nokit")


def test_allowance_takes_twice_the_gain_four_error():
    # 126.5 fF less 2 x 0.25% leaves 0.5% of it, 0.63 fF; half the gain error leaves 0.75%
    assert capacitance.allowance(9.13, "typ", 0.25) == pytest.approx(0.6325, rel=1e-3)
    assert capacitance.allowance(9.13, "typ", 0.125) == pytest.approx(0.9487, rel=1e-3)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_worst_in_either_order(values):
    assert capacitance.worst(values, ("max", 10)) == (3.0, "b")
    assert capacitance.worst(values, ("min", 0)) == (1.0, "a")


def test_sweep_point_reads_the_worst_corner(tmp_path):
    bounds, caps = capacitance.read_config(CONFIG)
    point = capacitance.sweep_point(write_point(tmp_path, 7.91, row_values(noise=190.0), {
        "tt_3v3_27c": 5.0, "ss_3v0_85c": 5.5, "ss_3v0_0c": 5.2, "ff_3v6_0c": 4.9}), bounds, caps)
    assert point["figures"]["noise_g4"] == (190.0, "ss_3v0_85c")
    assert point["figures"]["pm_g1"] == (60.0, "ss_3v0_85c")
    assert point["figures"]["stage_settle_g1"] == (100.0, "ss_3v0_85c column_scale=10")
    assert point["ratio"] == (5.5, "ss_3v0_85c")
    # Cx is what the ratio counts beyond Cs/Cf = 4, in units of the gain-4 feedback capacitor
    assert point["stray"][0] == pytest.approx(1.5 * 2 * capacitance.unit_capacitance(7.91, "wcs"), rel=1e-6)
    # the unit is smallest at the bcs corner, so the allowance is least there
    assert point["allowance"][1] == "ff_3v6_0c"


def test_choice_takes_the_smallest_unit_within_the_noise_bound(tmp_path):
    for side, noise, recovery in ((6.46, 240.0, 0.3), (7.91, 205.0, 1.0), (9.13, 180.0, 3.05)):
        write_point(tmp_path, side, row_values(noise=noise, recovery=recovery))
    switch = write_switch(tmp_path)
    code, output = sweep(tmp_path / "6.46", tmp_path / "9.13", tmp_path / "7.91", "--switch-log", switch,
                         "--link-ff", 0.2)
    assert code == 0, output
    assert "chosen: Cu 95.1 fF, side 7.91 um" in output
    # within the limit but over the bound for the choice, and a missed row
    assert "240 ss_3v0_85c " in output and "240 ss_3v0_85c missed" not in output
    assert "3.05 ss_3v0_85c missed" in output


def test_choice_needs_twice_the_estimate(tmp_path):
    for side in (6.46, 7.91):
        write_point(tmp_path, side, row_values(noise=180.0, gain_error=0.1))
    switch = write_switch(tmp_path)
    # 63.6 fF at 0.9 area less 0.2% leaves about 0.5 fF, under twice 0.3; 95 fF leaves about 0.75
    code, output = sweep(tmp_path / "6.46", tmp_path / "7.91", "--switch-log", switch, "--link-ff", 0.3)
    assert code == 0, output
    assert "chosen: Cu 95.1 fF" in output
    code, output = sweep(tmp_path / "6.46", tmp_path / "7.91", "--switch-log", switch, "--link-ff", 0.5)
    assert code == 0, output
    assert "no unit keeps noise_g4" in output


def test_missing_row_fails(tmp_path):
    values = row_values()
    del values["memory_g4"]
    write_point(tmp_path, 7.91, values)
    code, output = sweep(tmp_path / "7.91", "--switch-log", write_switch(tmp_path), "--link-ff", 0.2)
    assert code != 0 and "memory_g4" in output


def test_missing_ratio_fails(tmp_path):
    point = write_point(tmp_path, 7.91, row_values())
    (point / "run" / "spec" / "noise_g4" / "tt_3v3_27c" / "command.log").write_text("input_uvrms = 160\n")
    code, output = sweep(point, "--switch-log", write_switch(tmp_path), "--link-ff", 0.2)
    assert code != 0 and "reset_ratio" in output


def test_garbled_values_fail(tmp_path):
    point = write_point(tmp_path, 7.91, row_values())
    (point / "run" / "spec" / "values.csv").write_text((CASES / "noise_garbled.txt").read_text())
    code, output = sweep(point, "--switch-log", write_switch(tmp_path), "--link-ff", 0.2)
    assert code != 0 and "values" in output


def test_folder_not_named_by_side_fails(tmp_path):
    write_point(tmp_path, 7.91, row_values())
    (tmp_path / "7.91").rename(tmp_path / "unit")
    code, output = sweep(tmp_path / "unit", "--switch-log", write_switch(tmp_path), "--link-ff", 0.2)
    assert code != 0 and "named by the unit's side" in output


def test_switch_log_without_figures_fails(tmp_path):
    write_point(tmp_path, 7.91, row_values())
    switch = tmp_path / "switch.log"
    switch.write_text("reset_ff = 2.9e-11\n")
    code, output = sweep(tmp_path / "7.91", "--switch-log", switch, "--link-ff", 0.2)
    assert code != 0 and "group_ff" in output
