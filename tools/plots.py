#!/usr/bin/env python3
# ==============================================================================
# plots.py                datasheet plots from sign-off runs
# ==============================================================================
"""Runs benches by signoff sim on the extracted core and plots them into doc/.

Usage: plots.py [--out build/plots] [--only load_step,wakeup,loops,trim,psrr,zout,noise]
"""

import argparse
import bisect
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopgain  # noqa: E402

CONFIG = "signoff/apareg.toml"
DATASHEET_CONFIG = "datasheet/apareg_datasheet.toml"
LIMITS = "signoff/apareg.limits.toml"
CORES = 2

PARTS = ("load_step", "wakeup", "loops", "trim", "psrr", "zout", "noise")

WAVEFORMS = {
    "load_step": ("doc/load_step_tt.png", (18e-6, 34e-6),
                  "load_step, tt, extracted core: 0-10-0 mA at 2 and 12 us, 100 ns edges"),
    "wakeup":    ("doc/wakeup_tt.png", (0, 22e-6),
                  "wakeup, tt, extracted core: 1 mA (1.8 kOhm), EN rising at 2 us"),
}
PEAK_LIMIT_V = 1.98

LOOPS_PNG = "doc/loop_gain_tt.png"
LOOP_LOADS = (("0", "0 mA"), ("10m", "10 mA"))
LOOP_CODE = "8"
LOOP_CLOAD = "10p"
PM_AGREEMENT_DEG = 0.001

TRIM_PNG = "doc/trim_error.png"
TRIM_CORNERS = ("tt", "ss_cold", "ff_hot")
TRIM_SAMPLES = 20
TRIM_ROWS = ("untrimmed", "trim")

PSRR_PNG = "doc/psrr_tt.png"
PSRR_LOADS = (("1m", "1 mA"), ("10m", "10 mA"))
PSRR_SWEEP_HZ = (100.0, 1e9)
PSRR_BAND_HZ = (100.0, 10e6)
PSRR_SPOTS = (("psrr_1k", 1e3), ("psrr_1meg", 1e6))
PSRR_AGREEMENT_DB = 0.01
# wrdata keeps 11 digits, so a sweep end such as 10 MHz may come back a hair
# inside the span it was meant to close.
SWEEP_SLACK = 1e-9

ZOUT_PNG = "doc/zout_tt.png"
ZOUT_LOADS = (("0", "0 mA"), ("100u", "0.1 mA"), ("1m", "1 mA"), ("10m", "10 mA"))
ZOUT_SWEEP_HZ = (10e3, 1e9)
ZOUT_AGREEMENT = 1e-3
NOISE_PNG = "doc/noise_tt.png"
NOISE_LOADS = (("0ma", "0 mA"), ("1ma", "1 mA"), ("10ma", "10 mA"))
NOISE_SWEEP_HZ = (10.0, 100e6)
NOISE_SPOT_HZ = 1e3
NOISE_AGREEMENT = 1e-3

PNG_SIZE_LIMIT = 120_000


class PlotError(Exception):
    """A run, file or line that gives no plot."""


def pyplot():
    # Imported only to draw, so that the readers' tests need no matplotlib.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def signoff_sim(bench, folder, *options, misses_allowed=False, config=CONFIG):
    """One signoff sim of a bench into folder, its output kept in folder.log."""
    command = ["signoff", "sim", config, bench, "-j", str(CORES), "--out", folder, *options]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise PlotError(f"cannot start signoff ({error})") from None
    os.makedirs(os.path.dirname(folder), exist_ok=True)
    with open(folder + ".log", "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    # signoff sim exits 1 for a missed row as for a run that crashed. Where a
    # plot must show a miss, the caller checks each run's own files instead.
    if result.returncode == 1 and misses_allowed:
        for line in result.stdout.splitlines():
            if line.startswith("row "):
                print(f"{bench}: {line}")
    elif result.returncode != 0:
        raise PlotError(f"signoff sim exited with {result.returncode} (see {folder}.log)")
    check_extracted(folder)


def check_extracted(folder):
    # The titles claim the extracted core, so the netlist that signoff used
    # must be Magic's and not the schematic.
    path = os.path.join(folder, "netlists", "apareg_core.spice")
    try:
        with open(path) as handle:
            first = handle.readline()
    except OSError:
        raise PlotError(f"{path}: no netlist of the core") from None
    if "extracted" not in first:
        raise PlotError(f"{path}: not an extracted netlist ({first.strip()!r})")


SPICE_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$",
                          re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise PlotError(f"not a number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


PARAM_LINE = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")


def deck_parameters(text):
    """Each .param of a deck as its last assignment sets it, as ngspice takes it."""
    found = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line.strip())
        if match:
            for name, value in ASSIGNMENT.findall(match.group(1)):
                found[name.lower()] = value
    return found


def run_folder(runs, corner, wanted):
    """The one run folder of a corner whose deck sets the wanted parameters."""
    matches = []
    for name in sorted(os.listdir(runs)):
        if name != corner and not name.startswith(corner + "_"):
            continue
        path = os.path.join(runs, name, "run.sp")
        try:
            with open(path) as handle:
                parameters = deck_parameters(handle.read())
        except OSError:
            raise PlotError(f"{path}: no deck") from None
        if all(key in parameters and not parameters[key].startswith("{")
               and math.isclose(spice_number(parameters[key]), spice_number(value),
                                rel_tol=1e-9, abs_tol=1e-15)
               for key, value in wanted.items()):
            matches.append(os.path.join(runs, name))
    if len(matches) != 1:
        settings = " ".join(f"{key}={value}" for key, value in wanted.items())
        raise PlotError(f"{runs}: {len(matches)} runs at {corner} {settings}, expected one")
    return matches[0]


# ------------------------------------------------------------------------------
# Load step and wake-up
# ------------------------------------------------------------------------------

def read_pairs(path, kind):
    """Line numbers and the two finite values of each line of a wrdata file."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    if len(fields) != 2:
                        raise ValueError
                    first, second = float(fields[0]), float(fields[1])
                    if not (math.isfinite(first) and math.isfinite(second)):
                        raise ValueError
                except ValueError:
                    raise PlotError(f"{path}:{number}: unparsed line") from None
                rows.append((number, first, second))
    except OSError:
        raise PlotError(f"{path}: no {kind}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: no {kind}")
    return rows


def read_waveform(path):
    """Times and values of a two-column wrdata file."""
    rows = read_pairs(path, "waveform")
    for (_, before, _), (number, moment, _) in zip(rows, rows[1:]):
        if moment < before:
            raise PlotError(f"{path}:{number}: time runs backwards")
    return [row[1] for row in rows], [row[2] for row in rows]


def window(times, values, start, stop):
    """The points from start to stop, which the waveform must cover."""
    if times[0] > start or times[-1] < stop:
        raise PlotError(f"waveform spans {times[0]:.3g} to {times[-1]:.3g} s, "
                        f"not {start:.3g} to {stop:.3g} s")
    return [(moment, value) for moment, value in zip(times, values) if start <= moment <= stop]


def waveform(bench, out):
    """VOUT at tt, from signoff's own deck rerun with a wrdata added."""
    folder = os.path.join(out, bench)
    signoff_sim(bench, folder, "--corner", "tt", "--samples", "0")
    runs = os.path.join(folder, "spec", bench, "tt")
    with open(os.path.join(runs, "run.sp")) as handle:
        deck = handle.read()
    if ".endc" not in deck:
        raise PlotError(f"{runs}/run.sp: no control block")
    deck = deck.replace(".endc", "wrdata vout.txt v(vout)\n.endc", 1)
    with open(os.path.join(runs, "plot.sp"), "w") as handle:
        handle.write(deck)

    # signoff keeps the deck's ngspice settings beside the runs, not in them
    init = os.path.join(folder, "spice", ".spiceinit")
    if not os.path.exists(init):
        raise PlotError(f"{init}: missing")
    shutil.copy(init, os.path.join(runs, ".spiceinit"))
    result = subprocess.run(["ngspice", "-b", "plot.sp"], cwd=runs, capture_output=True, text=True)
    with open(os.path.join(runs, "plot.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PlotError(f"ngspice exited with {result.returncode} (see {runs}/plot.log)")
    return read_waveform(os.path.join(runs, "vout.txt"))


def plot_waveform(bench, out):
    png, (start, stop), title = WAVEFORMS[bench]
    points = window(*waveform(bench, out), start, stop)
    figure, axes = pyplot().subplots(figsize=(6, 3), dpi=100)
    axes.plot([(moment - start) * 1e6 for moment, _ in points], [value for _, value in points],
              linewidth=1)
    axes.axhline(PEAK_LIMIT_V, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, png, title)
    peak = max(value for _, value in points)
    print(f"{bench}: VOUT from {min(value for _, value in points):.4f} to {peak:.4f} V")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def read_figures(path):
    """The `name = number` lines of a bench's output, every line parsed."""
    figures = {}
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                if not line.strip():
                    continue
                name, equals, value = line.partition("=")
                try:
                    if not equals:
                        raise ValueError
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise PlotError(f"{path}:{number}: unparsed line") from None
    except OSError:
        raise PlotError(f"{path}: missing") from None
    return figures


def bode(ratios):
    """Magnitude in dB and continuous phase in degrees of a return ratio."""
    return [20 * math.log10(abs(ratio)) for ratio in ratios], loopgain.unwrapped_phases(ratios)


def crossing_phase(frequencies, phases, crossing_hz):
    """Phase at a frequency, interpolated on a logarithmic frequency axis."""
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low <= crossing_hz <= high:
            share = math.log(crossing_hz / low) / math.log(high / low)
            return phases[index] + share * (phases[index + 1] - phases[index])
    raise PlotError(f"{crossing_hz:.4g} Hz is outside the sweep")


def loop_curves(run):
    """Fast, slow and whole-loop return ratios of one loops run, checked against its post."""
    fast_frequencies, fast_ratios = loopgain.probe_ratio(run, "fast")
    slow_frequencies, slow_ratios = loopgain.probe_ratio(run, "slow")
    fast, slow = loopgain.loop_figures(fast_frequencies, fast_ratios, slow_frequencies, slow_ratios)
    whole_frequencies, whole_ratios = loopgain.probe_ratio(run, "whole")
    whole = loopgain.margin(whole_frequencies, whole_ratios, loopgain.LOOP_LOW_PHASE_DEG)
    printed = read_figures(os.path.join(run, "post.log"))
    curves = {}
    for name, key, frequencies, ratios, figures in (
            ("fast", "pm_fast_deg", fast_frequencies, fast_ratios, fast),
            ("slow", "pm_slow_deg", slow_frequencies, slow_ratios, slow),
            ("whole", "pm_loop_deg", whole_frequencies, whole_ratios, whole)):
        if key not in printed:
            raise PlotError(f"{run}/post.log: no {key}")
        if abs(printed[key] - figures["pm_deg"]) > PM_AGREEMENT_DEG:
            raise PlotError(f"{run}: {key} is {figures['pm_deg']:.4f} here, {printed[key]} in post.log")
        magnitude, phase = bode(ratios)
        curves[name] = (frequencies, magnitude, phase, figures)
    return curves


def frequency_text(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:.3g} MHz"
    return f"{hertz / 1e3:.3g} kHz"


def plot_loops(out):
    folder = os.path.join(out, "loops")
    signoff_sim("loops", folder, "--corner", "tt", "--at",
                "iload=" + ",".join(load for load, _ in LOOP_LOADS))
    runs = os.path.join(folder, "spec", "loops")
    curves = {load: loop_curves(run_folder(runs, "tt", {"iload": load, "code": LOOP_CODE, "cload": LOOP_CLOAD}))
              for load, _ in LOOP_LOADS}

    title = "loops, tt, extracted core: fast, slow and whole-loop return ratios (Tian probes)"
    plt = pyplot()
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 5.6), dpi=100)
    colours = {"fast": "tab:blue", "slow": "tab:orange", "whole": "tab:green"}
    styles = {"0": "-", "10m": "--"}
    for load, label in LOOP_LOADS:
        for name, (frequencies, magnitude, phase, figures) in curves[load].items():
            crossing = figures["crossing_hz"]
            legend = f"{name}, {label}: {frequency_text(crossing)}, PM {figures['pm_deg']:.1f} deg"
            style = dict(color=colours[name], linestyle=styles[load], linewidth=1)
            magnitude_axes.plot(frequencies, magnitude, label=legend, **style)
            phase_axes.plot(frequencies, phase, **style)
            magnitude_axes.plot([crossing], [0.0], "o", color=colours[name], markersize=3)
            phase_axes.plot([crossing], [crossing_phase(frequencies, phase, crossing)], "o",
                            color=colours[name], markersize=3)
            print(f"loops {name} {label}: crossover {frequency_text(crossing)}, "
                  f"pm {figures['pm_deg']:.2f} deg, gain at {frequencies[0]:.0f} Hz {magnitude[0]:.1f} dB")
    magnitude_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linestyle=":", linewidth=0.8)
    magnitude_axes.set_xscale("log")
    finish_bode(figure, magnitude_axes, phase_axes, "|T| (dB)", 90, LOOPS_PNG, title)


def finish_bode(figure, magnitude_axes, phase_axes, magnitude_label, phase_step_deg, png, title):
    """Labels, grid and legend of a magnitude and phase pair, then the PNG."""
    from matplotlib.ticker import MultipleLocator
    magnitude_axes.set_ylabel(magnitude_label)
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.yaxis.set_major_locator(MultipleLocator(phase_step_deg))
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude_axes.set_title(title, fontsize=9)
    magnitude_axes.legend(fontsize=7)
    for axes in (magnitude_axes, phase_axes):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    save(figure, png, title)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

SAMPLE_WHERE = re.compile(r"^(\S+) sample (\d+)$")


def read_trim_values(path, corners, samples):
    """Per-sample errors as {corner: {row: [sample 1, 2, ...]}} from values.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise PlotError(f"{path}: no row, where, value and unit columns")
            for number, entry in enumerate(reader, 2):
                if entry["row"] not in TRIM_ROWS:
                    continue
                match = SAMPLE_WHERE.match(entry["where"] or "")
                if not match or entry["unit"] != "%":
                    raise PlotError(f"{path}:{number}: unparsed line")
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}:{number}: unparsed value") from None
                if not math.isfinite(value) or value < 0:
                    raise PlotError(f"{path}:{number}: error of {value} %")
                key = (match.group(1), entry["row"], int(match.group(2)))
                if key in found:
                    raise PlotError(f"{path}:{number}: second value for {key}")
                found[key] = value
    except OSError:
        raise PlotError(f"{path}: missing") from None
    expected = {(corner, row, sample) for corner in corners for row in TRIM_ROWS
                for sample in range(1, samples + 1)}
    missing = sorted(expected - set(found))
    if missing:
        raise PlotError(f"{path}: {len(missing)} figures missing, first {missing[0]}")
    extra = sorted(set(found) - expected)
    if extra:
        raise PlotError(f"{path}: unexpected figure {extra[0]}")
    return {corner: {row: [found[(corner, row, sample)] for sample in range(1, samples + 1)]
                     for row in TRIM_ROWS} for corner in corners}


def worst(values):
    """Largest value and its sample number, counted from 1."""
    index = max(range(len(values)), key=lambda i: values[i])
    return values[index], index + 1


def row_limit(name):
    """The max of a row, found once in the lock or in the configuration."""
    rows = []
    for path in (LIMITS, CONFIG):
        with open(os.path.join(ROOT, path), "rb") as handle:
            rows += [row for row in tomllib.load(handle).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise PlotError(f"{LIMITS}, {CONFIG}: no single limit of the {name} row")
    return float(rows[0]["max"])


def trim_limit():
    return row_limit("trim")


def plot_trim(out):
    limit = trim_limit()
    folder = os.path.join(out, "trim")
    signoff_sim("trim", folder, "--corner", ",".join(TRIM_CORNERS),
                "--samples", str(TRIM_SAMPLES))
    errors = read_trim_values(os.path.join(folder, "spec", "values.csv"), TRIM_CORNERS, TRIM_SAMPLES)
    draw_trim(errors, limit)


def draw_trim(errors, limit):
    title = (f"trim, {TRIM_SAMPLES} mismatch samples, extracted core: "
             "error from 1.800 V, worst of 0, 1 and 10 mA")
    figure, panels = pyplot().subplots(1, len(TRIM_CORNERS), sharey=True, figsize=(6, 3.2), dpi=100)
    samples = list(range(1, TRIM_SAMPLES + 1))
    for axes, corner in zip(panels, TRIM_CORNERS):
        untrimmed, trimmed = errors[corner]["untrimmed"], errors[corner]["trim"]
        axes.plot(samples, untrimmed, "o", markersize=4, markerfacecolor="none",
                  color="tab:grey", label="code 8")
        axes.plot(samples, trimmed, "o", markersize=3, color="tab:blue", label="trimmed")
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"specification, {limit:g} %")
        axes.set_title(corner, fontsize=9)
        axes.set_xlabel("sample")
        axes.set_xticks([1, *range(5, TRIM_SAMPLES + 1, 5)])
        axes.grid(True, linewidth=0.3)
        for row, text in (("untrimmed", "code 8"), ("trim", "trimmed")):
            value, sample = worst(errors[corner][row])
            print(f"trim {corner}: worst {text} {value:.3f} % (sample {sample})")
    panels[0].set_ylabel("|VOUT error| (%)")
    panels[0].set_ylim(bottom=0)
    figure.suptitle(title, fontsize=9)
    figure.legend(*panels[0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=7,
                  frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, TRIM_PNG, title)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def read_curve(path):
    """Frequencies and values of a wrdata file with one frequency column."""
    rows = read_pairs(path, "curve")
    for number, frequency, _ in rows:
        if frequency <= 0:
            raise PlotError(f"{path}:{number}: unparsed line")
    for (_, before, _), (number, frequency, _) in zip(rows, rows[1:]):
        if frequency <= before:
            raise PlotError(f"{path}:{number}: frequency does not rise")
    return [row[1] for row in rows], [row[2] for row in rows]


def covers(frequencies, start, stop):
    return (frequencies[0] <= start * (1 + SWEEP_SLACK)
            and frequencies[-1] >= stop * (1 - SWEEP_SLACK))


def value_at(frequencies, values, hertz):
    """A value interpolated on a logarithmic frequency axis."""
    if not covers(frequencies, hertz, hertz):
        raise PlotError(f"{hertz:.4g} Hz is outside the sweep")
    index = min(max(bisect.bisect_left(frequencies, hertz), 1), len(frequencies) - 1)
    low, high = frequencies[index - 1], frequencies[index]
    share = min(max(math.log(hertz / low) / math.log(high / low), 0.0), 1.0)
    return values[index - 1] + share * (values[index] - values[index - 1])


def highest(frequencies, values, start, stop):
    """Highest value from start to stop, which the sweep must cover, and its frequency."""
    if not covers(frequencies, start, stop):
        raise PlotError(f"sweep spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                        f"not {start:.4g} to {stop:.4g} Hz")
    inside = [(value, frequency) for frequency, value in zip(frequencies, values)
              if start * (1 - SWEEP_SLACK) <= frequency <= stop * (1 + SWEEP_SLACK)]
    return max(inside)


def psrr_figures(frequencies, values):
    """The rows' figures in dB as one psrr run prints them."""
    figures = {f"{name}_db": value_at(frequencies, values, hertz) for name, hertz in PSRR_SPOTS}
    figures["psrr_worst_db"], figures["psrr_worst_hz"] = highest(frequencies, values, *PSRR_BAND_HZ)
    return figures


PRINTED_FIGURE = re.compile(r"^(\w+) = (\S+)$")


def printed_figures(path):
    """The `name = number` lines among the other output of an ngspice run."""
    figures = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = PRINTED_FIGURE.match(line.strip())
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    except OSError:
        raise PlotError(f"{path}: missing") from None
    return figures


def psrr_curve(run):
    """Curve and figures of one psrr run, checked against what the run printed."""
    frequencies, values = read_curve(os.path.join(run, "psrr_curve.txt"))
    if not covers(frequencies, *PSRR_SWEEP_HZ):
        raise PlotError(f"{run}/psrr_curve.txt: sweep spans {frequencies[0]:.4g} to "
                        f"{frequencies[-1]:.4g} Hz, not {PSRR_SWEEP_HZ[0]:.4g} to {PSRR_SWEEP_HZ[1]:.4g} Hz")
    figures = psrr_figures(frequencies, values)
    printed = printed_figures(os.path.join(run, "run.log"))
    for key in ("psrr_1k_db", "psrr_1meg_db", "psrr_worst_db"):
        if key not in printed:
            raise PlotError(f"{run}/run.log: no {key}")
        if abs(printed[key] - figures[key]) > PSRR_AGREEMENT_DB:
            raise PlotError(f"{run}: {key} is {figures[key]:.4f} in the curve, {printed[key]} in run.log")
    return frequencies, values, figures


def psrr_curves(runs, loads):
    return {load: psrr_curve(run_folder(runs, "tt", {"iload": load})) for load in loads}


def plot_psrr(out):
    limits = {name: row_limit(name) for name in ("psrr_1k", "psrr_1meg", "psrr_worst")}
    folder = os.path.join(out, "psrr")
    signoff_sim("psrr", folder, "--corner", "tt", "--at",
                "iload=" + ",".join(load for load, _ in PSRR_LOADS), misses_allowed=True)
    curves = psrr_curves(os.path.join(folder, "spec", "psrr"), [load for load, _ in PSRR_LOADS])
    draw_psrr(curves, limits)


def decibel_text(value):
    return f"{value:+.1f} dB"


def draw_psrr(curves, limits):
    title = "psrr, tt, extracted core: VOUT/VDD, supply through 1 ohm, 10 pF, code 8"
    figure, axes = pyplot().subplots(figsize=(6, 4.2), dpi=100)
    styles = {"1m": ("tab:blue", "-"), "10m": ("tab:orange", "--")}
    for load, label in PSRR_LOADS:
        frequencies, values, figures = curves[load]
        colour, style = styles[load]
        legend = (f"{label}: {decibel_text(figures['psrr_1k_db'])} at 1 kHz, "
                  f"{decibel_text(figures['psrr_1meg_db'])} at 1 MHz, "
                  f"worst {decibel_text(figures['psrr_worst_db'])}")
        axes.plot(frequencies, values, color=colour, linestyle=style, linewidth=1, label=legend)
        axes.plot([figures["psrr_worst_hz"]], [figures["psrr_worst_db"]], "o", color=colour, markersize=3)
        print(f"psrr {label}: {figures['psrr_1k_db']:.2f} dB at 1 kHz, "
              f"{figures['psrr_1meg_db']:.2f} dB at 1 MHz, worst {figures['psrr_worst_db']:.2f} dB "
              f"at {frequency_text(figures['psrr_worst_hz'])}")

    # rows: two spot limits and one across the band
    low, high = PSRR_BAND_HZ
    limit_style = dict(color="tab:red", linewidth=1.2)
    axes.plot([low, high], [limits["psrr_worst"]] * 2, linestyle="--", **limit_style,
              label=f"specification: at most {limits['psrr_1k']:g} dB at 1 kHz, "
                    f"{limits['psrr_1meg']:g} dB at 1 MHz, {limits['psrr_worst']:g} dB from 100 Hz to 10 MHz")
    for name, hertz in PSRR_SPOTS:
        axes.plot([hertz / 1.6, hertz * 1.6], [limits[name]] * 2, **limit_style)
        axes.plot([hertz], [limits[name]], "v", color="tab:red", markersize=4)
    axes.axvspan(high, PSRR_SWEEP_HZ[1], color="grey", alpha=0.12, linewidth=0)
    axes.text(high * 1.2, 0.30, "rows end\nat 10 MHz", transform=axes.get_xaxis_transform(),
              fontsize=7, va="bottom", color="dimgrey")
    axes.text(high * 1.2, 0.04, "above the fast loop's\ncrossover G is a\ncapacitive divider\n"
              "between VDD and VSS", transform=axes.get_xaxis_transform(), fontsize=7,
              va="bottom", color="dimgrey")

    axes.set_xscale("log")
    axes.set_xlim(*PSRR_SWEEP_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT/VDD (dB)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.legend(*axes.get_legend_handles_labels(), loc="lower center", ncol=1, fontsize=7,
                  frameon=False)
    figure.tight_layout(rect=(0, 0.13, 1, 1))
    save(figure, PSRR_PNG, title)


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------

def zout_curve(run):
    """Magnitude and phase of one zout run, checked against what the run printed."""
    frequencies, magnitude = read_curve(os.path.join(run, "zout_mag.txt"))
    phase_frequencies, phase = read_curve(os.path.join(run, "zout_phase.txt"))
    if phase_frequencies != frequencies:
        raise PlotError(f"{run}: magnitude and phase have different frequencies")
    if not covers(frequencies, *ZOUT_SWEEP_HZ):
        raise PlotError(f"{run}/zout_mag.txt: sweep spans {frequencies[0]:.4g} to "
                        f"{frequencies[-1]:.4g} Hz, not {ZOUT_SWEEP_HZ[0]:.4g} to {ZOUT_SWEEP_HZ[1]:.4g} Hz")
    printed = printed_figures(os.path.join(run, "run.log"))
    for key, hertz in (("zout_100k_ohm", 1e5), ("zout_1meg_ohm", 1e6), ("zout_10meg_ohm", 1e7)):
        if key not in printed:
            raise PlotError(f"{run}/run.log: no {key}")
        if not math.isclose(value_at(frequencies, magnitude, hertz), printed[key], rel_tol=ZOUT_AGREEMENT):
            raise PlotError(f"{run}: {key} is {value_at(frequencies, magnitude, hertz):.5g} in the curve, "
                            f"{printed[key]} in run.log")
    return frequencies, magnitude, phase


def negative_real_band(frequencies, phase):
    """Lowest and highest frequency at which the phase lies beyond +-90 degrees, or None."""
    beyond = [frequency for frequency, value in zip(frequencies, phase) if abs(value) > 90.0]
    return (beyond[0], beyond[-1]) if beyond else None


def plot_zout(out):
    folder = os.path.join(out, "zout")
    signoff_sim("zout", folder, "--corner", "tt", "--at",
                "iload=" + ",".join(load for load, _ in ZOUT_LOADS), config=DATASHEET_CONFIG)
    runs = os.path.join(folder, "spec", "zout")
    curves = {load: zout_curve(run_folder(runs, "tt", {"iload": load})) for load, _ in ZOUT_LOADS}

    title = "zout, tt, extracted core: closed-loop output impedance, 10 pF, code 8"
    plt = pyplot()
    figure, (magnitude_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=100)
    for load, label in ZOUT_LOADS:
        frequencies, magnitude, phase = curves[load]
        peak = max(magnitude)
        magnitude_axes.plot(frequencies, magnitude, linewidth=1,
                            label=f"{label}: peak {peak:.3g} ohm at "
                                  f"{frequency_text(frequencies[magnitude.index(peak)])}")
        phase_axes.plot(frequencies, phase, linewidth=1)
        band = negative_real_band(frequencies, phase)
        where = (f"{frequency_text(band[0])} to {frequency_text(band[1])}" if band else "nowhere")
        print(f"zout {label}: peak {peak:.4g} ohm, {value_at(frequencies, magnitude, 1e6):.4g} ohm at 1 MHz, "
              f"real part negative from {where}")
    phase_axes.axhline(90, color="grey", linestyle=":", linewidth=0.8)
    phase_axes.axhline(-90, color="grey", linestyle=":", linewidth=0.8)
    magnitude_axes.set_xscale("log")
    magnitude_axes.set_yscale("log")
    magnitude_axes.set_xlim(*ZOUT_SWEEP_HZ)
    finish_bode(figure, magnitude_axes, phase_axes, "|Zout| (ohm)", 45, ZOUT_PNG, title)
# Output noise
# ------------------------------------------------------------------------------

def noise_curve(run, load):
    """Density curve of one load from a noise run, checked against its printed figures."""
    path = os.path.join(run, f"noise_{load}.txt")
    frequencies, densities = read_curve(path)
    if not covers(frequencies, *NOISE_SWEEP_HZ):
        raise PlotError(f"{path}: sweep spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                        f"not {NOISE_SWEEP_HZ[0]:.4g} to {NOISE_SWEEP_HZ[1]:.4g} Hz")
    for frequency, density in zip(frequencies, densities):
        if density <= 0:
            raise PlotError(f"{path}: density {density} at {frequency:.4g} Hz")
    printed = printed_figures(os.path.join(run, "command.log"))
    figures = {}
    for name in (f"noise_1k_nv_{load}", f"noise_int_uv_{load}"):
        if name not in printed:
            raise PlotError(f"{run}/command.log: no {name}")
        figures[name] = printed[name]
    spot = 1e9 * value_at(frequencies, densities, NOISE_SPOT_HZ)
    if abs(spot / figures[f"noise_1k_nv_{load}"] - 1) > NOISE_AGREEMENT:
        raise PlotError(f"{run}: {spot:.4f} nV/sqrt(Hz) at 1 kHz in the curve, "
                        f"{figures[f'noise_1k_nv_{load}']} in command.log")
    return frequencies, densities, figures


def noise_curves(run, loads):
    return {load: noise_curve(run, load) for load in loads}


def plot_noise(out):
    folder = os.path.join(out, "noise")
    signoff_sim("noise", folder, "--corner", "tt", config=DATASHEET_CONFIG)
    curves = noise_curves(os.path.join(folder, "spec", "noise", "tt"), [load for load, _ in NOISE_LOADS])
    draw_noise(curves)


def draw_noise(curves):
    title = "noise, tt, extracted core: output density, 10 pF, code 8, VREF behind 10 kOhm"
    figure, axes = pyplot().subplots(figsize=(6, 3.8), dpi=100)
    styles = {"0ma": ("tab:grey", ":"), "1ma": ("tab:blue", "-"), "10ma": ("tab:orange", "--")}
    for load, label in NOISE_LOADS:
        frequencies, densities, figures = curves[load]
        colour, style = styles[load]
        spot, integral = figures[f"noise_1k_nv_{load}"], figures[f"noise_int_uv_{load}"]
        axes.plot(frequencies, [1e9 * density for density in densities], color=colour, linestyle=style,
                  linewidth=1, label=f"{label}: {spot:.0f} nV/sqrt(Hz) at 1 kHz, "
                                     f"{integral:.1f} uV rms from 10 Hz to 100 kHz")
        print(f"noise {label}: {spot:.1f} nV/sqrt(Hz) at 1 kHz, {integral:.2f} uV rms 10 Hz to 100 kHz")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(*NOISE_SWEEP_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT noise (nV/sqrt(Hz))")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    save(figure, NOISE_PNG, title)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def save(figure, png, title):
    path = os.path.join(ROOT, png)
    figure.savefig(path, metadata={"Title": title, "Software": "tools/plots.py"})
    pyplot().close(figure)
    size = os.path.getsize(path)
    if size > PNG_SIZE_LIMIT:
        raise PlotError(f"{png}: {size} bytes, over {PNG_SIZE_LIMIT}")
    print(f"{png}: {size} bytes")


def parts(text):
    chosen = [part.strip() for part in text.split(",") if part.strip()]
    unknown = [part for part in chosen if part not in PARTS]
    if unknown or not chosen:
        raise argparse.ArgumentTypeError(f"choose from {','.join(PARTS)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "plots"))
    parser.add_argument("--only", type=parts, default=list(PARTS))
    args = parser.parse_args(argv)
    out = os.path.abspath(args.out)
    failed = []
    for part in PARTS:
        if part not in args.only:
            continue
        start = time.monotonic()
        try:
            if part in WAVEFORMS:
                plot_waveform(part, out)
            elif part == "loops":
                plot_loops(out)
            elif part == "psrr":
                plot_psrr(out)
            elif part == "zout":
                plot_zout(out)
            elif part == "noise":
                plot_noise(out)
            else:
                plot_trim(out)
        except (PlotError, loopgain.LoopError, OSError) as error:
            print(f"plots: {part}: {error}", file=sys.stderr)
            failed.append(part)
        print(f"{part}: {time.monotonic() - start:.0f} s")
    if failed:
        print(f"plots: failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
