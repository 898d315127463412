# ==============================================================================
# test_plots.py           readings and choices of tools/plots.py
# ==============================================================================
import argparse
import cmath
import os
import shutil

import pytest

import plots

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
TRIM_VALUES = os.path.join(CASES, "trim_values.csv")
LOOP_RUNS = os.path.join(CASES, "loops_runs")
PSRR_CURVE = os.path.join(CASES, "psrr_curve.txt")
PSRR_RUNS = os.path.join(CASES, "psrr_runs")
NOISE_RUN = os.path.join(CASES, "noise_run")


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ------------------------------------------------------------------------------
# Per-sample trim figures
# ------------------------------------------------------------------------------

def test_trim_values_by_corner_row_and_sample():
    errors = plots.read_trim_values(TRIM_VALUES, ("tt", "ss_cold"), 2)
    assert errors["tt"]["trim"] == [0.12, 0.38]
    assert errors["tt"]["untrimmed"] == [0.91, 0.42]
    assert errors["ss_cold"]["trim"] == [0.39, 0.05]
    assert errors["ss_cold"]["untrimmed"] == [0.33, 0.96]


def test_worst_sample_in_both_orders():
    errors = plots.read_trim_values(TRIM_VALUES, ("tt", "ss_cold"), 2)
    assert plots.worst(errors["tt"]["trim"]) == (0.38, 2)
    assert plots.worst(errors["ss_cold"]["trim"]) == (0.39, 1)
    assert plots.worst(errors["tt"]["untrimmed"]) == (0.91, 1)
    assert plots.worst(errors["ss_cold"]["untrimmed"]) == (0.96, 2)


def test_missing_sample_fails():
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_trim_values(TRIM_VALUES, ("tt", "ss_cold"), 3)


def test_missing_corner_fails():
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_trim_values(TRIM_VALUES, ("tt", "ss_cold", "ff_hot"), 2)


def test_unexpected_corner_fails():
    with pytest.raises(plots.PlotError, match="unexpected"):
        plots.read_trim_values(TRIM_VALUES, ("tt",), 2)


@pytest.mark.parametrize("old, new", [
    ("trim,tt sample 2,0.38,", "trim,tt sample 2,0.3x8,"),
    ("trim,tt sample 2,0.38,", "trim,tt sample 2,,"),
    ("trim,tt sample 2,0.38,", "trim,tt sample 2,nan,"),
    ("trim,tt sample 2,0.38,", "trim,tt sample 2,-0.38,"),
    ("trim,tt sample 2,0.38,%", "trim,tt sample 2,0.38,mV"),
    ("trim,tt sample 2,", "trim,tt,"),
    ("trim,tt sample 2,0.38,", "trim,tt sample 1,0.38,"),
    ("row,where,value", "row,place,value"),
])
def test_garbled_values_fail(tmp_path, old, new):
    with open(TRIM_VALUES) as handle:
        text = handle.read()
    assert old in text
    path = write(tmp_path, "values.csv", text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.read_trim_values(path, ("tt", "ss_cold"), 2)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_trim_values(str(tmp_path / "values.csv"), ("tt",), 1)


# ------------------------------------------------------------------------------
# Run folders and deck parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("10m", 0.01), ("0.0", 0.0), ("100u", 1e-4), ("1meg", 1e6), ("2.5k", 2500.0),
    ("1e-3", 1e-3), ("3.3v", 3.3), ("-4p", -4e-12),
])
def test_spice_numbers(text, value):
    assert plots.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


def test_spice_number_garbled_fails():
    with pytest.raises(plots.PlotError):
        plots.spice_number("m10")


def test_last_param_wins():
    parameters = plots.deck_parameters(".param iload=10m\n.param iload = 0 code = 8\n.param iload=10m\n")
    assert parameters == {"iload": "10m", "code": "8"}
    assert plots.deck_parameters(".param iload=10m\n.param iload = 0\n")["iload"] == "0"


def test_run_folder_by_load_and_code():
    def pick(load, code):
        return os.path.basename(plots.run_folder(LOOP_RUNS, "tt", {"iload": load, "code": code, "cload": "10p"}))
    assert pick("0", "8") == "tt_iload_0.0"
    assert pick("10m", "8") == "tt_iload_10m"
    assert pick("0", "0") == "tt_code_0_iload_0.0"


def test_run_folder_tells_load_capacitance_apart():
    # the 35 pF run sets iload=0 and keeps code 8 too, so only C_L parts them
    with pytest.raises(plots.PlotError, match="2 runs"):
        plots.run_folder(LOOP_RUNS, "tt", {"iload": "0", "code": "8"})

    def pick(cload):
        return os.path.basename(plots.run_folder(LOOP_RUNS, "tt", {"iload": "0", "code": "8", "cload": cload}))
    assert pick("10p") == "tt_iload_0.0"
    assert pick("35p") == "tt_cload_35p_iload_0"


def test_run_folder_absent_fails():
    with pytest.raises(plots.PlotError, match="0 runs"):
        plots.run_folder(LOOP_RUNS, "tt", {"iload": "1m", "code": "8"})
    with pytest.raises(plots.PlotError, match="0 runs"):
        plots.run_folder(LOOP_RUNS, "ss_cold", {"iload": "0", "code": "8"})


def test_run_folder_twice_fails(tmp_path):
    runs = tmp_path / "loops"
    shutil.copytree(LOOP_RUNS, runs)
    shutil.copytree(runs / "tt_iload_0.0", runs / "tt_iload_0")
    with pytest.raises(plots.PlotError, match="2 runs"):
        plots.run_folder(str(runs), "tt", {"iload": "0", "code": "8", "cload": "10p"})


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_waveform_read():
    times, values = plots.read_waveform(os.path.join(CASES, "vout_wrdata.txt"))
    assert times == [0.0, 1e-6, 2e-6]
    assert values == [0.0, 1.799, 1.801]


@pytest.mark.parametrize("text", [
    "0 1.8\n1e-6 1.8x\n",
    "0 1.8\n1e-6\n",
    "0 1.8 1.9\n1e-6 1.8 1.9\n",
    "1e-6 1.8\n0 1.8\n",
    "0 1.8\n",
    "",
])
def test_garbled_waveform_fails(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_waveform(write(tmp_path, "vout.txt", text))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no waveform"):
        plots.read_waveform(str(tmp_path / "vout.txt"))


def test_window_must_be_covered():
    times, values = [0.0, 1.0, 2.0, 3.0], [1.0, 2.0, 3.0, 4.0]
    assert plots.window(times, values, 1.0, 2.0) == [(1.0, 2.0), (2.0, 3.0)]
    with pytest.raises(plots.PlotError):
        plots.window(times, values, 1.0, 4.0)
    with pytest.raises(plots.PlotError):
        plots.window(times, values, -1.0, 2.0)


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

def test_bode_known_answer():
    ratios = [2.0 + 0j, 10 * cmath.exp(-1j * cmath.pi / 2), 0.5 * cmath.exp(-1j * cmath.pi * 0.9)]
    magnitude, phase = plots.bode(ratios)
    assert magnitude == pytest.approx([6.0206, 20.0, -6.0206], abs=1e-3)
    assert phase == pytest.approx([0.0, -90.0, -162.0], abs=1e-6)


def test_bode_phase_stays_continuous_past_180():
    ratios = [cmath.exp(-1j * cmath.pi * share) for share in (0.5, 0.9, 1.1, 1.6)]
    assert plots.bode(ratios)[1] == pytest.approx([-90.0, -162.0, -198.0, -288.0], abs=1e-6)


def test_crossing_phase_interpolates_on_log_frequency():
    assert plots.crossing_phase([1e3, 1e5], [0.0, -90.0], 1e4) == pytest.approx(-45.0)
    assert plots.crossing_phase([1e3, 1e4, 1e5], [0.0, -10.0, -90.0], 10 ** 4.5) == pytest.approx(-50.0)
    with pytest.raises(plots.PlotError, match="outside"):
        plots.crossing_phase([1e3, 1e5], [0.0, -90.0], 2e5)


def test_printed_figures():
    figures = plots.read_figures(os.path.join(CASES, "post.log"))
    assert figures["pm_fast_deg"] == 90.199
    assert figures["pm_slow_deg"] == 75.272


@pytest.mark.parametrize("text", ["pm_fast_deg = 90.1\nloopgain: no data\n", "pm_fast_deg = ninety\n"])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(plots.PlotError, match="unparsed"):
        plots.read_figures(write(tmp_path, "post.log", text))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_figures(str(tmp_path / "post.log"))


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def test_psrr_curve_known_answer():
    frequencies, values = plots.read_curve(PSRR_CURVE)
    assert frequencies[0] == 100.0 and frequencies[-1] == 1e9
    assert len(values) == 9
    figures = plots.psrr_figures(frequencies, values)
    assert figures["psrr_1k_db"] == pytest.approx(-60.0, abs=1e-9)
    assert figures["psrr_1meg_db"] == pytest.approx(-30.0, abs=1e-9)
    assert figures["psrr_worst_db"] == -12.0
    assert figures["psrr_worst_hz"] == pytest.approx(3.16227766e6)


def test_psrr_value_interpolates_on_log_frequency():
    frequencies, values = plots.read_curve(PSRR_CURVE)
    assert plots.value_at(frequencies, values, 10 ** 3.5) == pytest.approx(-50.0)
    assert plots.value_at(frequencies, values, 10 ** 5.5) == pytest.approx(-25.0)
    with pytest.raises(plots.PlotError, match="outside"):
        plots.value_at(frequencies, values, 50.0)


def test_psrr_worst_stays_in_band():
    frequencies, values = plots.read_curve(PSRR_CURVE)
    assert plots.highest(frequencies, values, 100.0, 1e9) == (0.0, 1e8)
    assert plots.highest(frequencies, values, 100.0, 1e7) == (-12.0, pytest.approx(3.16227766e6))
    edge = [*frequencies[:6], 1e7 * (1 - 1e-11)]
    assert plots.highest(edge, [*values[:6], 5.0], 100.0, 1e7) == (5.0, edge[-1])
    with pytest.raises(plots.PlotError, match="spans"):
        plots.highest(frequencies[:6], values[:6], 100.0, 1e7)


@pytest.mark.parametrize("loads", [("1m", "10m"), ("10m", "1m")])
def test_psrr_loads_in_both_orders(loads):
    curves = plots.psrr_curves(PSRR_RUNS, loads)
    assert set(curves) == {"1m", "10m"}
    light, heavy = curves["1m"][2], curves["10m"][2]
    assert (light["psrr_1k_db"], light["psrr_worst_db"]) == (-44.0, 9.3)
    assert light["psrr_worst_hz"] == 8.9125e5
    assert (heavy["psrr_1k_db"], heavy["psrr_worst_db"]) == (-44.1, 9.4)
    assert heavy["psrr_worst_hz"] == 2e6


def test_psrr_curve_against_printed_figures(tmp_path):
    runs = tmp_path / "psrr"
    shutil.copytree(PSRR_RUNS, runs)
    log = runs / "tt_iload_10m" / "run.log"
    log.write_text(log.read_text().replace("psrr_worst_db = 9.4", "psrr_worst_db = 9.3"))
    with pytest.raises(plots.PlotError, match="run.log"):
        plots.psrr_curves(str(runs), ("1m", "10m"))
    log.write_text(log.read_text().replace("psrr_worst_db = 9.3\n", ""))
    with pytest.raises(plots.PlotError, match="no psrr_worst_db"):
        plots.psrr_curves(str(runs), ("1m", "10m"))


def test_psrr_short_sweep_fails(tmp_path):
    runs = tmp_path / "psrr"
    shutil.copytree(PSRR_RUNS, runs)
    curve = runs / "tt_iload_1m" / "psrr_curve.txt"
    curve.write_text("".join(curve.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(plots.PlotError, match="spans"):
        plots.psrr_curves(str(runs), ("1m",))


def test_psrr_missing_curve_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no curve"):
        plots.read_curve(str(tmp_path / "psrr_curve.txt"))


@pytest.mark.parametrize("old, new", [
    (" 1.0000000000e+06 -3.0000000000e+01", " 1.0000000000e+06 -3.0000000000e+0l"),
    (" 1.0000000000e+06 -3.0000000000e+01", " 1.0000000000e+06"),
    (" 1.0000000000e+06 -3.0000000000e+01", " 1.0000000000e+06 -3.0000000000e+01 -3.0e+01"),
    (" 1.0000000000e+06 -3.0000000000e+01", " 1.0000000000e+06 nan"),
    (" 1.0000000000e+06 -3.0000000000e+01", " -1.0000000000e+06 -3.0000000000e+01"),
    (" 1.0000000000e+06 -3.0000000000e+01", " 1.0000000000e+05 -3.0000000000e+01"),
])
def test_garbled_psrr_curve_fails(tmp_path, old, new):
    with open(PSRR_CURVE) as handle:
        text = handle.read()
    assert old in text
    with pytest.raises(plots.PlotError, match="psrr_curve.txt:5: "):
        plots.read_curve(write(tmp_path, "psrr_curve.txt", text.replace(old, new, 1)))


@pytest.mark.parametrize("text", ["", "\n\n", " 1.0e+03 -6.0e+01 \n"])
def test_empty_psrr_curve_fails(tmp_path, text):
    with pytest.raises(plots.PlotError, match="no curve"):
        plots.read_curve(write(tmp_path, "psrr_curve.txt", text))


def test_psrr_limits_are_the_specification_ones():
    assert [plots.row_limit(name) for name in ("psrr_1k", "psrr_1meg", "psrr_worst")] == [-50, -26, -15]


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------

def zout_run(tmp_path, printed_1meg=None):
    """A zout run of an inductive output, |Z| = 2 pi f 1 uH, phase 100 deg below 1 MHz."""
    frequencies = [1e4 * 10 ** (index / 10) for index in range(51)]
    magnitude = "".join(f"{f:.10e} {2 * 3.141592653589793 * f * 1e-6:.10e}\n" for f in frequencies)
    phase = "".join(f"{f:.10e} {100.0 if f < 0.99e6 else 60.0:.10e}\n" for f in frequencies)
    (tmp_path / "zout_mag.txt").write_text(magnitude)
    (tmp_path / "zout_phase.txt").write_text(phase)
    at_1meg = 2 * 3.141592653589793 * 1e6 * 1e-6 if printed_1meg is None else printed_1meg
    (tmp_path / "run.log").write_text(
        "Circuit: zout\n"
        f"zout_100k_ohm = {2 * 3.141592653589793 * 1e5 * 1e-6:.6g}\n"
        f"zout_1meg_ohm = {at_1meg:.6g}\n"
        f"zout_10meg_ohm = {2 * 3.141592653589793 * 1e7 * 1e-6:.6g}\n")
    return str(tmp_path)


def test_zout_curve_known_answer(tmp_path):
    frequencies, magnitude, phase = plots.zout_curve(zout_run(tmp_path))
    assert plots.value_at(frequencies, magnitude, 1e6) == pytest.approx(6.2832, rel=1e-4)
    assert plots.negative_real_band(frequencies, phase) == (pytest.approx(1e4), pytest.approx(10 ** 5.9))


def test_zout_curve_against_printed_figures(tmp_path):
    with pytest.raises(plots.PlotError, match="zout_1meg_ohm"):
        plots.zout_curve(zout_run(tmp_path, printed_1meg=3.1416))


def test_zout_missing_phase_fails(tmp_path):
    run = zout_run(tmp_path)
    (tmp_path / "zout_phase.txt").unlink()
    with pytest.raises(plots.PlotError, match="no curve"):
        plots.zout_curve(run)


def test_zout_short_sweep_fails(tmp_path):
    run = zout_run(tmp_path)
    for name in ("zout_mag.txt", "zout_phase.txt"):
        lines = (tmp_path / name).read_text().splitlines(keepends=True)
        (tmp_path / name).write_text("".join(lines[:-1]))
    with pytest.raises(plots.PlotError, match="spans"):
        plots.zout_curve(run)


def test_negative_real_band_both_signs_and_none():
    frequencies = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert plots.negative_real_band(frequencies, [80, -95, 10, -100, 0]) == (2.0, 4.0)
    assert plots.negative_real_band(frequencies, [0, 100, 120, 10, 0]) == (2.0, 3.0)
    assert plots.negative_real_band(frequencies, [89, -89, 0, 45, 90]) is None


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("loads", [("0ma", "1ma", "10ma"), ("10ma", "1ma", "0ma")])
def test_noise_curves_in_both_orders(loads):
    curves = plots.noise_curves(NOISE_RUN, loads)
    assert set(curves) == {"0ma", "1ma", "10ma"}
    frequencies, densities, figures = curves["1ma"]
    assert frequencies[0] == 10.0 and frequencies[-1] == 1e8
    assert densities[2] == 2.1e-7
    assert figures == {"noise_1k_nv_1ma": 210.0, "noise_int_uv_1ma": 49.2}
    assert curves["10ma"][2]["noise_1k_nv_10ma"] == 220.0
    assert curves["0ma"][1][-1] == 1e-9


def copy_noise_run(tmp_path):
    run = tmp_path / "tt"
    shutil.copytree(NOISE_RUN, run)
    return run


def test_noise_curve_against_printed_figures(tmp_path):
    run = copy_noise_run(tmp_path)
    log = run / "command.log"
    log.write_text(log.read_text().replace("noise_1k_nv_1ma = 210", "noise_1k_nv_1ma = 105"))
    with pytest.raises(plots.PlotError, match="command.log"):
        plots.noise_curve(str(run), "1ma")
    log.write_text(log.read_text().replace("noise_int_uv_1ma = 49.2\n", ""))
    with pytest.raises(plots.PlotError, match="no noise_int_uv_1ma"):
        plots.noise_curve(str(run), "1ma")


@pytest.mark.parametrize("old, new, message", [
    ("1.5000000000e-07", "-1.5000000000e-07", "density"),
    ("1.5000000000e-07", "nan", "unparsed"),
    ("1.5000000000e-07", "1.5000000000e-0x7", "unparsed"),
    (" 1.0000000000e+08  5.0000000000e-09 \n", "", "spans"),
])
def test_bad_noise_curve_fails(tmp_path, old, new, message):
    run = copy_noise_run(tmp_path)
    curve = run / "noise_1ma.txt"
    assert old in curve.read_text()
    curve.write_text(curve.read_text().replace(old, new, 1))
    with pytest.raises(plots.PlotError, match=message):
        plots.noise_curve(str(run), "1ma")


def test_missing_noise_curve_fails(tmp_path):
    run = copy_noise_run(tmp_path)
    (run / "noise_10ma.txt").unlink()
    with pytest.raises(plots.PlotError, match="no curve"):
        plots.noise_curves(str(run), ("0ma", "10ma"))


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

def test_only_takes_known_parts():
    assert plots.parts("loops, trim") == ["loops", "trim"]
    assert plots.parts("psrr") == ["psrr"]
    assert plots.parts("noise") == ["noise"]
    for text in ("loops,bode", ""):
        with pytest.raises(argparse.ArgumentTypeError):
            plots.parts(text)


def test_trim_limit_is_the_specification_one():
    assert plots.trim_limit() == 1.5
