import argparse
import csv
import math
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import recovery  # noqa: E402
from measure.noise import TOTAL, excluded_names, integrate_power  # noqa: E402
from measure.settling import settling_time  # noqa: E402
from measure.spicedata import DataError, column, read_table  # noqa: E402
from measure.stability import margins, tian_loop_gain  # noqa: E402

TYPICAL = "tt_3v3_27c"
WORST = "ss_3v0_85c"
STRONG_COLUMN = "_column_scale_10"
COLUMN_NOISE = "onoise_n.xfix.*"
SOURCE = "transistors, ota core extracted, other blocks schematic"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
EXTRACTED = re.compile(r"^\* ota, extracted", re.MULTILINE)
SEED = re.compile(r"^\.option\s+seed=(\d+)", re.MULTILINE | re.IGNORECASE)

LOOPS = {
    "stab_g1": ("loop_gain_g1", "Loop gain, differential loop, gain 1, amplify"),
    "stab_g4": ("loop_gain_g4", "Loop gain, differential loop, gain 4, amplify"),
    "stab_g8": ("loop_gain_g8", "Loop gain, differential loop, gain 8, amplify"),
    "stab_reset": ("loop_gain_reset", "Loop gain, reset loop, both ranges, ADC switch on and open"),
    "stab_cm": ("loop_gain_common_mode", "Loop gain, common-mode loop, ADC switch on and open in reset"),
}
# gain 8 runs the gain-4 settling deck with the code and the full scale that the rows settle_g8 and
# stage_settle_g8 give it; signoff names such a run's folder after its parameters
SETTLINGS = {1: ("settle_g1", "settle_g1", ""), 4: ("settle_g4", "settle_g4", ""),
             8: ("settle_g8", "settle_g4", "_full_scale_0.149_range1_1.0")}
NAMES = ["settling_g1", "settling_g4", "settling_g8", *[name for name, _ in LOOPS.values()], "offset", "noise_g4", "recovery",
         "ota_layout"]


@dataclass
class Settling:
    corner: str
    strong: bool
    time: np.ndarray
    vout: np.ndarray
    step: float
    band: float
    duration: float
    final: float


@dataclass
class Loop:
    label: str
    frequency: np.ndarray
    gain: np.ndarray
    phase_margin: float
    crossover: float


@dataclass
class Offsets:
    values: np.ndarray
    seeds: list
    sigma: float


@dataclass
class Recovery:
    corner: str
    time: np.ndarray
    vout: np.ndarray
    first: float
    period: float
    reset: float
    sample: float
    reference: float
    errors: dict
    error: float


@dataclass
class Noise:
    frequency: np.ndarray
    stage: np.ndarray
    with_column: np.ndarray
    gain: float
    amplify_output_uvrms: float
    input_uvrms: float


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error


def printed(path):
    """Figures printed as 'name = number' in a log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DataError(f"{path} prints no {name}")
    return figures[name]


def option(command, name, path, default=None):
    match = re.search(rf"{re.escape(name)}[\s=]+([-+0-9.eE]+)", command)
    if match:
        return float(match.group(1))
    if default is None:
        raise DataError(f"{path} gives no {name}")
    return default


def agree(name, computed, recorded, where):
    """A figure read off the data must be the one that the run printed, to its printed digits."""
    if not math.isclose(computed, recorded, rel_tol=2e-5, abs_tol=1e-9):
        raise DataError(f"{where}: {name} is {computed:.6g} from the data but {recorded:.6g} in the run")


def read_tree(runs):
    path = Path(runs) / "tree"
    words = read_text(path).split()
    if len(words) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", words[0]):
        raise DataError(f"{path} does not hold one git revision")
    return words[0]


def run_folder(runs, bench, corner, suffix="", name=None):
    """The folder of one run of signoff sim, checked to hold the extracted ota core; name is the
    figure run's folder where it differs from the bench."""
    folder = Path(runs) / f"{name or bench}_{corner}" / "spec" / bench / f"{corner}{suffix}"
    if not folder.is_dir():
        raise DataError(f"no run folder {folder}")
    if not EXTRACTED.search(read_text(folder / "cells.spice")):
        raise DataError(f"{folder / 'cells.spice'} holds no extracted ota core")
    return folder


def read_settling(runs, bench, corner, strong=False, name=None, suffix=""):
    folder = run_folder(runs, bench, corner, (STRONG_COLUMN if strong else "") + suffix, name)
    command = read_text(folder / "post.log.cmd")
    step = option(command, "--step-ns", folder / "post.log.cmd") * 1e-9
    end = option(command, "--end-ns", folder / "post.log.cmd") * 1e-9
    band = option(command, "--band-mv", folder / "post.log.cmd", default=1.0) * 1e-3
    table = read_table(folder / "settle.txt")
    time = column(table, "time")
    vout = column(table, "vout")
    if np.iscomplexobj(vout):
        raise DataError(f"{folder / 'settle.txt'}: vout is complex")
    duration, final = settling_time(time, vout, step, end, band)
    recorded = printed(folder / "post.log")
    agree("time_ns", duration * 1e9, figure(recorded, "time_ns", folder / "post.log"), folder)
    agree("final_v", final, figure(recorded, "final_v", folder / "post.log"), folder)
    return Settling(corner, strong, time, vout, step, band, duration, final)


def read_loops(runs, bench, corner=TYPICAL):
    """Every variant of a loop bench, in the order that the bench ran them."""
    folder = run_folder(runs, bench, corner)
    recorded = printed(folder / "command.log")
    labels = [name[len("pm_deg_"):] for name in recorded if name.startswith("pm_deg_")]
    if not labels:
        raise DataError(f"{folder / 'command.log'} prints no phase margin of a variant")
    loops = []
    for label in labels:
        runs_read = []
        for injection in ("voltage", "current"):
            table = read_table(folder / f"{label}_probe_{injection}.txt")
            runs_read.append((column(table, "frequency").real, column(table, "loop_voltage"),
                              column(table, "loop_current")))
        (frequency, v1, i1), (frequency_current, v2, i2) = runs_read
        if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current, rtol=1e-9):
            raise DataError(f"{folder}: the two probe runs of {label} have different sweeps")
        gain = tian_loop_gain((v1, i1), (v2, i2))
        phase_margin, crossover, _ = margins(frequency, gain)
        agree(f"pm_deg_{label}", phase_margin, recorded[f"pm_deg_{label}"], folder)
        agree(f"crossover_mhz_{label}", crossover / 1e6,
              figure(recorded, f"crossover_mhz_{label}", folder / "command.log"), folder)
        loops.append(Loop(label, frequency, gain, phase_margin, crossover))
    return loops


def read_offsets(runs, bench, corner=TYPICAL, name="input_mv"):
    """The printed figure of each mismatch sample, and its sigma as signoff judged it."""
    base = Path(runs) / f"{bench}_{corner}" / "spec" / bench
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    numbers = sorted(int(match.group(1)) for match in
                     (pattern.fullmatch(entry.name) for entry in (base.iterdir() if base.is_dir() else []))
                     if match)
    if len(numbers) < 2:
        raise DataError(f"{base} holds fewer than two samples at {corner}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise DataError(f"{base}: samples {numbers} are not numbered from 1 without a gap")
    values, seeds = [], []
    for number in numbers:
        folder = run_folder(runs, bench, corner, f"_sample_{number}")
        values.append(figure(printed(folder / "run.log"), name, folder / "run.log"))
        seed = SEED.search(read_text(folder / "run.sp"))
        if not seed:
            raise DataError(f"{folder / 'run.sp'} sets no seed")
        seeds.append(int(seed.group(1)))
    if len(set(seeds)) != len(seeds):
        raise DataError(f"{base}: two samples share a seed")
    values = np.array(values)
    sigma = float(np.std(values, ddof=1))

    table = Path(runs) / f"{bench}_{corner}" / "spec" / "values.csv"
    try:
        with open(table, newline="") as handle:
            rows = [row for row in csv.DictReader(handle)
                    if row.get("where") == f"{corner}, sigma of {len(values)} samples"]
    except OSError as error:
        raise DataError(f"{table}: {error.strerror}") from error
    if len(rows) != 1:
        raise DataError(f"{table} has {len(rows)} sigma rows of {len(values)} samples at {corner}, not one")
    try:
        recorded = float(rows[0]["value"])
    except (TypeError, ValueError) as error:
        raise DataError(f"{table}: unparsed sigma") from error
    agree("sigma", sigma, recorded, table)
    return Offsets(values, seeds, sigma)


def read_noise(runs, bench="noise_g4", corner=TYPICAL, phase="amplify"):
    """Input-referred density of one phase, with the column devices left out as the noise row does."""
    folder = run_folder(runs, bench, corner)
    gain = option(read_text(folder / "command.log.cmd"), "--gain", folder / "command.log.cmd")
    table = read_table(folder / f"{phase}_noise.txt")
    frequency = column(table, "frequency").real
    total = column(table, TOTAL)
    if np.iscomplexobj(total) or np.any(total < 0):
        raise DataError(f"{folder}: {TOTAL} is not a real, non-negative density")
    power = total ** 2
    left_out = sum((column(table, name) ** 2 for name in excluded_names(table, [COLUMN_NOISE])),
                   np.zeros_like(power))
    stage = power - left_out
    if np.any(stage < -1e-6 * power):
        raise DataError(f"{folder}: the column contributions exceed the total")
    stage = np.clip(stage, 0, None)
    recorded = printed(folder / "command.log")
    output_uvrms = math.sqrt(integrate_power(frequency, stage)) * 1e6
    agree(f"{phase}_output_uvrms", output_uvrms,
          figure(recorded, f"{phase}_output_uvrms", folder / "command.log"), folder)
    return Noise(frequency, np.sqrt(stage) / gain, total / gain, gain, output_uvrms,
                 figure(recorded, "input_uvrms", folder / "command.log"))


def read_recovery(runs, bench="recovery_g4", corner=TYPICAL):
    """The output of a recovery bench, with its errors as measure.recovery takes them from the same data."""
    folder = run_folder(runs, bench, corner)
    command_path = folder / "post.log.cmd"
    command = read_text(command_path)
    first = option(command, "--first-ns", command_path) * 1e-9
    period = option(command, "--period-ns", command_path, default=recovery.PERIOD_NS) * 1e-9
    reset = option(command, "--reset-ns", command_path, default=recovery.RESET_NS) * 1e-9
    sample = option(command, "--sample-ns", command_path, default=recovery.SAMPLE_NS) * 1e-9
    end_guard = option(command, "--end-guard-ns", command_path, default=recovery.END_GUARD_NS) * 1e-9
    data = folder / "recovery.txt"
    table = read_table(data)
    time = column(table, "time")
    vout = column(table, "vout")
    vin = column(table, "vin")
    if np.iscomplexobj(time) or np.iscomplexobj(vout) or np.iscomplexobj(vin):
        raise DataError(f"{data}: a complex vector")
    try:
        reference, results = recovery.memory(time, vin, vout, first, period, reset, sample, end_guard)
    except DataError as error:
        raise DataError(f"{data}: {error}") from error
    errors = dict(results)
    error = max(abs(value) for value in errors.values())
    recorded = printed(folder / "post.log")
    agree("reference_mv", reference * 1e3, figure(recorded, "reference_mv", folder / "post.log"), folder)
    for side, value in errors.items():
        agree(f"after_{side}_mv", abs(value) * 1e3,
              figure(recorded, f"after_{side}_mv", folder / "post.log"), folder)
    agree("error_mv", error * 1e3, figure(recorded, "error_mv", folder / "post.log"), folder)
    return Recovery(corner, time, vout, first, period, reset, sample, reference, errors, error)


def reset_phase(data, start):
    """The output difference from 10 ns before a reset phase to the sampling instant, in ns from its start."""
    after = (data.time - start) * 1e9
    shown = (after >= -10) & (after <= (data.reset + data.sample) * 1e9)
    if np.count_nonzero(shown) < 2:
        raise DataError(f"no data in the reset phase at {start * 1e9:.0f} ns")
    return after[shown], data.vout[shown]


def caption(figure_object, text):
    figure_object.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


def provenance(runs, tree, folders):
    return f"signoff sim, tree {tree}: {', '.join(str(Path(runs) / name) for name in folders)}; {SOURCE}"


def save(figure_object, path):
    figure_object.savefig(path, dpi=100)
    plt.close(figure_object)


def plot_settling(settlings, gain, title_caption, path):
    figure_object, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 5.0), sharex=True,
                                                 gridspec_kw={"height_ratios": [1, 1.4]})
    colours = {TYPICAL: "tab:blue", WORST: "tab:red"}
    for settling in settlings:
        after = (settling.time - settling.step) * 1e9
        shown = (after >= -5) & (after <= 300)
        style = "--" if settling.strong else "-"
        column_name = "column x10" if settling.strong else "column"
        label = f"{settling.corner}, {column_name}: {settling.duration * 1e9:.1f} ns"
        colour = colours.get(settling.corner, "k")
        upper.plot(after[shown], settling.vout[shown], style, color=colour, lw=1)
        error = (settling.vout - settling.final) * 1e3
        lower.plot(after[shown], error[shown], style, color=colour, lw=1, label=label)
        lower.axvline(settling.duration * 1e9, color=colour, ls=style, lw=0.6)
    band = settlings[0].band * 1e3
    for level in (band, -band):
        lower.axhline(level, color="k", lw=0.6, ls=":")
    lower.set_ylim(-5 * band, 5 * band)
    upper.set_ylabel("outp - outn (V)")
    lower.set_ylabel(f"from final value (mV), band {band:g} mV")
    lower.set_xlabel("time from the input step (ns)")
    lower.set_xlim(-5, 300)
    lower.legend(fontsize=7, loc="lower right", title="settling time", title_fontsize=7)
    for axes in (upper, lower):
        axes.grid(lw=0.3)
    upper.set_title(f"Settling, gain {gain}, 1 V output step", fontsize=10)
    figure_object.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure_object, title_caption)
    save(figure_object, path)


def plot_loops(loops, title, title_caption, path):
    figure_object, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.6, 5.0), sharex=True)
    for loop, colour in zip(loops, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        phase_deg = np.degrees(np.unwrap(np.angle(loop.gain)))
        magnitude.semilogx(loop.frequency, 20 * np.log10(np.abs(loop.gain)), color=colour, lw=1)
        phase.semilogx(loop.frequency, phase_deg, color=colour, lw=1,
                       label=f"{loop.label}: {loop.phase_margin:.1f} deg at {loop.crossover / 1e6:.1f} MHz")
        magnitude.axvline(loop.crossover, color=colour, lw=0.6, ls=":")
        phase.plot([loop.crossover, loop.crossover], [-180, loop.phase_margin - 180], color=colour, lw=1.5)
        phase.plot(loop.crossover, loop.phase_margin - 180, "o", color=colour, ms=3)
    magnitude.axhline(0, color="k", lw=0.6)
    phase.axhline(-180, color="k", lw=0.6)
    magnitude.set_ylabel("magnitude (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-270, 45)
    phase.set_yticks([-270, -180, -90, 0])
    phase.legend(fontsize=7, loc="lower left", title="phase margin at crossover", title_fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(lw=0.3)
    magnitude.set_title(title, fontsize=10)
    figure_object.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure_object, title_caption)
    save(figure_object, path)


def plot_offsets(offsets, title_caption, path):
    figure_object, axes_pair = plt.subplots(1, 2, figsize=(5.6, 3.0))
    for axes, (gain, data) in zip(axes_pair, offsets):
        reach = max(4 * data.sigma, float(np.max(np.abs(data.values))) * 1.05)
        edges = np.linspace(-reach, reach, 17)
        axes.hist(data.values, bins=edges, histtype="step", color="k", lw=1)
        curve = np.linspace(-reach, reach, 200)
        mean = float(np.mean(data.values))
        density = np.exp(-0.5 * ((curve - mean) / data.sigma) ** 2) / (data.sigma * math.sqrt(2 * math.pi))
        axes.plot(curve, density * len(data.values) * (edges[1] - edges[0]), color="tab:blue", lw=1)
        axes.set_title(f"gain {gain}: sigma {data.sigma:.2f} mV, mean {mean:.2f} mV", fontsize=8)
        axes.set_xlabel("input-referred offset (mV)")
        axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
        axes.grid(lw=0.3)
    axes_pair[0].set_ylabel(f"samples of {len(offsets[0][1].values)}")
    figure_object.suptitle("Offset, fixed-seed mismatch samples, tt_3v3_27c", fontsize=10)
    figure_object.tight_layout(rect=(0, 0.08, 1, 1))
    caption(figure_object, title_caption)
    save(figure_object, path)


MARKED = (1e4, 1e5, 1e6, 1e7)


def density_at(noise, frequency):
    return float(np.exp(np.interp(np.log(frequency), np.log(noise.frequency), np.log(noise.stage))))


def plot_noise(noise, title_caption, path):
    figure_object, axes = plt.subplots(figsize=(5.6, 3.8))
    axes.loglog(noise.frequency, noise.stage * 1e9, color="tab:blue", lw=1, label="stage")
    axes.loglog(noise.frequency, noise.with_column * 1e9, color="0.5", lw=1, ls="--",
                label="stage and column followers")
    for frequency in MARKED:
        value = density_at(noise, frequency) * 1e9
        axes.plot(frequency, value, "o", color="tab:blue", ms=3)
        axes.annotate(f"{value:.0f}", (frequency, value), textcoords="offset points", xytext=(0, 5),
                      fontsize=7, ha="center")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.grid(lw=0.3, which="both")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Noise, gain 4, amplify phase: output density over {noise.gain:g}", fontsize=10)
    figure_object.tight_layout(rect=(0, 0.1, 1, 1))
    caption(figure_object, title_caption)
    save(figure_object, path)


def plot_recovery(recoveries, title_caption, path):
    figure_object, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 5.0),
                                                 gridspec_kw={"height_ratios": [1, 1.2]})
    colours = {TYPICAL: "tab:blue", WORST: "tab:red"}
    side = recovery.SIDES[0][0]
    for data in recoveries:
        colour = colours.get(data.corner, "k")
        # the first large frame falls on inn, one period after the reference; its measured frame follows it
        after, vout = reset_phase(data, data.first + 2 * data.period)
        before, quiet = reset_phase(data, data.first)
        label = f"{data.corner}, after the overload: frame error {abs(data.errors[side]) * 1e3:.2f} mV"
        upper.plot(after, vout, "-", color=colour, lw=1)
        upper.plot(before, quiet, "--", color=colour, lw=1)
        lower.plot(after, vout * 1e3, "-", color=colour, lw=1, label=label)
        lower.plot(before, quiet * 1e3, "--", color=colour, lw=1, label=f"{data.corner}, after a zero frame")
    reset_ns = recoveries[0].reset * 1e9
    end_ns = (recoveries[0].reset + recoveries[0].sample) * 1e9
    for axes in (upper, lower):
        axes.axvline(reset_ns, color="k", lw=0.6, ls=":")
        axes.grid(lw=0.3)
    upper.set_xlim(-10, end_ns)
    lower.set_xlim(reset_ns - 40, end_ns)
    lower.set_ylim(-2, 2)
    lower.annotate("clk falls", (reset_ns, 1.6), xytext=(-4, 0), textcoords="offset points", ha="right",
                   fontsize=7)
    upper.set_ylabel("outp - outn (V)")
    lower.set_ylabel("outp - outn (mV)")
    upper.set_xlabel("time from the rising clk edge (ns)", fontsize=8)
    lower.set_xlabel("time from the rising clk edge (ns), near the sampling instant", fontsize=8)
    lower.legend(fontsize=6.5, loc="lower left")
    upper.set_title(f"Reset phase after a gain-4 frame four times full scale ({side} falling)", fontsize=10)
    figure_object.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure_object, title_caption)
    save(figure_object, path)


def git(*args):
    result = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DataError(f"git {args[0]} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def plot_layout(gds, path):
    if not Path(gds).is_file():
        raise DataError(f"no file {gds}")
    revision = git("log", "-1", "--format=%h", "--abbrev=7", "--", "layout/ota_core.py")
    if not revision:
        raise DataError("git gives no revision of layout/ota_core.py")
    if git("status", "--porcelain", "--", "layout/ota_core.py"):
        revision += "-dirty"
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / "layout.png"
        result = subprocess.run([sys.executable, str(ROOT / "layout" / "picture.py"), str(gds), str(drawn),
                                 "--width", "560", "--height", "660"], capture_output=True, text=True)
        if result.returncode != 0 or not drawn.is_file():
            raise DataError(f"layout/picture.py failed: {(result.stderr or result.stdout).strip()[-300:]}")
        image = plt.imread(drawn)
    height, width = image.shape[:2]
    strip = 30
    figure_object = plt.figure(figsize=(width / 100, (height + strip) / 100), dpi=100)
    figure_object.figimage(image, xo=0, yo=strip)
    figure_object.text(0.01, 0.3 * strip / (height + strip),
                       f"ota core, {gds} from layout/ota_core.py of {revision}; "
                       "the core that every run extracts", fontsize=6.5, color="0.3")
    figure_object.savefig(path, dpi=100)
    plt.close(figure_object)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/figures.py", description="the datasheet's curves from make figures")
    parser.add_argument("runs", nargs="?", default="build/figures", help="folder of the runs of make figures")
    parser.add_argument("--out", default="doc", help="folder of the pngs")
    parser.add_argument("--gds", default="build/gds/ota.gds")
    parser.add_argument("--only", action="append", choices=NAMES, help="make this picture only")
    args = parser.parse_args(argv)
    chosen = args.only or NAMES
    out = Path(args.out)
    try:
        # everything is read before any png is written, so a bad run leaves doc/ as it was
        plots = []
        tree = read_tree(args.runs) if any(name != "ota_layout" for name in chosen) else None
        for gain, (name, bench, suffix) in SETTLINGS.items():
            if f"settling_g{gain}" not in chosen:
                continue
            settlings = [read_settling(args.runs, bench, corner, strong, name, suffix)
                         for corner in (TYPICAL, WORST) for strong in (False, True)]
            for settling in settlings:
                column_name = "column x10" if settling.strong else "column"
                print(f"{name} {settling.corner} {column_name}: {settling.duration * 1e9:.1f} ns "
                      f"to {settling.band * 1e3:g} mV, final {settling.final:.4f} V")
            text = provenance(args.runs, tree, [f"{name}_{TYPICAL}", f"{name}_{WORST}"])
            plots.append((plot_settling, (settlings, gain, text, out / f"settling_g{gain}.png")))
        for bench, (name, title) in LOOPS.items():
            if name not in chosen:
                continue
            loops = read_loops(args.runs, bench)
            for loop in loops:
                print(f"{bench} {loop.label}: crossover {loop.crossover / 1e6:.1f} MHz, "
                      f"phase margin {loop.phase_margin:.1f} deg")
            text = provenance(args.runs, tree, [f"{bench}_{TYPICAL}"])
            plots.append((plot_loops, (loops, title, text, out / f"{name}.png")))
        if "offset" in chosen:
            offsets = [(1, read_offsets(args.runs, "offset_g1")), (4, read_offsets(args.runs, "offset_g4"))]
            for gain, data in offsets:
                print(f"offset_g{gain}: sigma {data.sigma:.3f} mV, mean {np.mean(data.values):.3f} mV "
                      f"over {len(data.values)} samples, seeds {min(data.seeds)} to {max(data.seeds)}")
            text = provenance(args.runs, tree, [f"offset_g1_{TYPICAL}", f"offset_g4_{TYPICAL}"])
            plots.append((plot_offsets, (offsets, text, out / "offset.png")))
        if "noise_g4" in chosen:
            noise = read_noise(args.runs)
            densities = ", ".join(f"{density_at(noise, f) * 1e9:.0f} nV/rtHz at {f:g} Hz" for f in MARKED)
            print(f"noise_g4 amplify, input-referred: {densities}; amplify output {noise.amplify_output_uvrms:.1f} "
                  f"uV rms ({noise.amplify_output_uvrms / noise.gain:.1f} uV at the input); "
                  f"input_uvrms {noise.input_uvrms:.1f} uV with the reset phase")
            text = (provenance(args.runs, tree, [f"noise_g4_{TYPICAL}"]) +
                    f"; .noise of the static amplify phase, column devices left out as in the noise row; "
                    f"amplify {noise.amplify_output_uvrms / noise.gain:.0f} uV rms at the input, "
                    f"row figure with reset {noise.input_uvrms:.0f} uV rms")
            plots.append((plot_noise, (noise, text, out / "noise_g4.png")))
        if "recovery" in chosen:
            recoveries = [read_recovery(args.runs, "recovery_g4", corner) for corner in (TYPICAL, WORST)]
            for data in recoveries:
                sides = ", ".join(f"after {side} falling {abs(value) * 1e3:.3f} mV"
                                  for side, value in data.errors.items())
                print(f"recovery_g4 {data.corner}: {sides}; error {data.error * 1e3:.3f} mV, "
                      f"reference {data.reference * 1e3:.2f} mV")
            text = (provenance(args.runs, tree, [f"recovery_g4_{TYPICAL}", f"recovery_g4_{WORST}"]) +
                    "; frame error: the measured frame's output at its end against the reference frame's "
                    "(measure.recovery)")
            plots.append((plot_recovery, (recoveries, text, out / "recovery.png")))
        if "ota_layout" in chosen:
            plots.append((plot_layout, (args.gds, out / "ota_layout.png")))
        out.mkdir(parents=True, exist_ok=True)
        for plot, plot_args in plots:
            plot(*plot_args)
    except DataError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
