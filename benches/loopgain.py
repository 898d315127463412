#!/usr/bin/env python3
# ==============================================================================
# loopgain.py             return ratios and phase margins from Tian probes
# ==============================================================================
"""Reads the eight AC runs of benches/loops.sp and prints the loop figures.

Usage: loopgain.py [--floor | --whole] [folder]   (default: $SIGNOFF_DIR, else the current folder)
With --floor it reads the floor_loop bench's OG probe instead, with --whole
only the whole loop (the load-capacitance sweep).
"""

import math
import os
import sys

SLOW_TO_FAST_RATIO = 3.0
SLOW_LOW_PHASE_DEG = -45.0
LOOP_LOW_PHASE_DEG = -45.0
FAST_LOW_PHASE_DEG = 0.0
BOOST_LOW_PHASE_DEG = 90.0
FLOOR_LOW_PHASE_DEG = -45.0
LOW_PHASE_TOLERANCE_DEG = 75.0
LOW_END_SHARE = 0.1


class LoopError(Exception):
    """A return ratio that gives no valid margin."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path, count):
    """Frequencies and `count` complex vectors from an ngspice wrdata file."""
    frequencies, vectors = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 * count:
                raise LoopError(f"{path}:{number}: {len(fields)} fields, expected {3 * count}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise LoopError(f"{path}:{number}: not a number") from None
            frequencies.append(values[0])
            for index in range(count):
                vectors[index].append(complex(values[3 * index + 1], values[3 * index + 2]))
    if len(frequencies) < 2:
        raise LoopError(f"{path}: no data")
    return frequencies, vectors


def tian(voltage_run, current_run):
    """Return ratio from a voltage and a current injection (Tian, Middlebrook).

    Each run holds, per frequency, the driving-side voltage, the driven-side
    voltage and the current through the probe source from the driven side.
    """
    ratios = []
    for (v_drive, v_driven, _), (_, _, i_probe) in zip(zip(*voltage_run), zip(*current_run)):
        if v_driven == 0 or i_probe == 1:
            raise LoopError("degenerate probe reading")
        t_voltage = -v_drive / v_driven
        t_current = i_probe / (1 - i_probe)
        ratios.append((t_voltage * t_current - 1) / (t_voltage + t_current + 2))
    return ratios


# ------------------------------------------------------------------------------
# Crossings and margins
# ------------------------------------------------------------------------------

def phase_deg(ratio):
    return math.degrees(math.atan2(ratio.imag, ratio.real))


def crossings(frequencies, ratios):
    """Unity-gain crossings as (frequency, 'rising' or 'falling', index below)."""
    found = []
    magnitude = [abs(t) for t in ratios]
    for index in range(len(magnitude) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if (low - 1.0) * (high - 1.0) < 0 or (low == 1.0 and high != 1.0):
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(frequencies[index])
                                 + share * (math.log(frequencies[index + 1]) - math.log(frequencies[index])))
            found.append((frequency, "falling" if high < low else "rising", index, share))
    return found


def unwrapped_phases(ratios):
    """Phase in degrees, continuous from the lowest frequency."""
    phases = [phase_deg(ratios[0])]
    for ratio in ratios[1:]:
        step = (phase_deg(ratio) - phases[-1] + 180.0) % 360.0 - 180.0
        phases.append(phases[-1] + step)
    return phases


def margin(frequencies, ratios, low_phase_deg):
    """Figures of one return ratio and its phase margin.

    low_phase_deg is the middle of the phases that the loop may show at the
    low end when its feedback is negative: the slow loop lies between 0 (flat
    gain) and -90 (an integrator), the fast loop, read with the slow loop
    open, near 0, and the gate boost, a band-pass loop through its coupling
    capacitors, near +90. A sign swapped anywhere in the loop moves it by 180
    degrees, and a return ratio with a right-half-plane pole starts near 180
    or +-90 degrees away, out of the window. The low end is the lowest
    frequency at which |T| is within 20 dB of its peak: apareg30's pull-up
    gives the boost's band-pass loop a small gain at DC (about -15 dB, at
    phase 0) from its sense device's drain conductance, and the loop's own
    rising part starts above it.

    The phase is followed continuously from the lowest frequency. The margin
    is the least distance from 180 degrees at any unity-gain crossing, and a
    phase that reaches 180 degrees while the gain is above 1, or more than one
    rising and falling pair of crossings, fails: the Bode reading would no
    longer show the Nyquist plot clear of -1.
    """
    peak_gain = max(abs(ratio) for ratio in ratios)
    low_index = next(i for i, ratio in enumerate(ratios) if abs(ratio) >= LOW_END_SHARE * peak_gain)
    low = phase_deg(ratios[low_index])
    if abs((low - low_phase_deg + 180.0) % 360.0 - 180.0) > LOW_PHASE_TOLERANCE_DEG:
        raise LoopError(f"not negative feedback: phase {low:.0f} deg at {frequencies[low_index]:.4g} Hz, "
                        f"expected {low_phase_deg:+.0f}")
    all_crossings = crossings(frequencies, ratios)
    falling = [c for c in all_crossings if c[1] == "falling"]
    if not falling:
        raise LoopError("no falling unity-gain crossing")
    if len(all_crossings) > 2:
        raise LoopError(f"{len(all_crossings)} unity-gain crossings: more than one rising and falling pair")
    phases = unwrapped_phases(ratios)
    for frequency, ratio, phase in zip(frequencies, ratios, phases):
        if abs(ratio) > 1.0 and abs(phase) >= 180.0:
            raise LoopError(f"phase reaches {phase:.0f} deg above 0 dB at {frequency:.4g} Hz")
    pm = 180.0
    for _, _, index, share in all_crossings:
        phase_at = phases[index] + share * (phases[index + 1] - phases[index])
        pm = min(pm, 180.0 - abs(phase_at))
    peak = max(range(len(ratios)), key=lambda i: abs(ratios[i]))
    return {
        "pm_deg": pm,
        "crossing_hz": falling[-1][0],
        "crossings": [(c[0], c[1]) for c in all_crossings],
        "peak_gain_db": 20 * math.log10(abs(ratios[peak])),
        "peak_phase_deg": phase_deg(ratios[peak]),
        "low_phase_deg": low,
    }


def least_margin_above_unity(frequencies, ratios):
    """Least of 180 degrees less the phase's size wherever |T| is above 1.

    This is the whole loop's mid-band margin: a gain drop that brought the
    crossing down to that frequency would leave this much phase.
    """
    phases = unwrapped_phases(ratios)
    above = [(180.0 - abs(phase), frequency)
             for frequency, ratio, phase in zip(frequencies, ratios, phases) if abs(ratio) > 1.0]
    if not above:
        raise LoopError("return ratio never above 1")
    return min(above)


def loop_figures(fast_frequencies, fast_ratios, slow_frequencies, slow_ratios):
    """pm_fast and pm_slow, with the fast crossing held above the slow one."""
    slow = margin(slow_frequencies, slow_ratios, SLOW_LOW_PHASE_DEG)
    fast = margin(fast_frequencies, fast_ratios, FAST_LOW_PHASE_DEG)
    if fast["crossing_hz"] < SLOW_TO_FAST_RATIO * slow["crossing_hz"]:
        raise LoopError(f"fast loop falls through 0 dB at {fast['crossing_hz']:.4g} Hz, "
                        f"under {SLOW_TO_FAST_RATIO:g} times the slow crossover {slow['crossing_hz']:.4g} Hz")
    return fast, slow


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def probe_ratio(folder, loop):
    """Frequencies and return ratio of one probe's voltage and current runs."""
    voltage_f, voltage_run = read_wrdata(os.path.join(folder, loop + "_v.txt"), 3)
    current_f, current_run = read_wrdata(os.path.join(folder, loop + "_i.txt"), 3)
    if voltage_f != current_f:
        raise LoopError(f"the two runs of the {loop} probe have different frequencies")
    return voltage_f, tian(voltage_run, current_run)


def print_figures(name, figures):
    for number, (frequency, kind) in enumerate(figures["crossings"], 1):
        print(f"{name}_crossing{number}_{kind}_hz = {frequency:.6g}")
    print(f"{name}_low_phase_deg = {figures['low_phase_deg']:.3f}")
    print(f"{name}_peak_gain_db = {figures['peak_gain_db']:.3f}")
    print(f"{name}_peak_phase_deg = {figures['peak_phase_deg']:.3f}")
    print(f"{name}_crossover_hz = {figures['crossing_hz']:.6g}")


def whole_loop(folder):
    """The whole loop's figures, with its mid-band least margin."""
    frequencies, ratios = probe_ratio(folder, "whole")
    loop = margin(frequencies, ratios, LOOP_LOW_PHASE_DEG)
    loop["mid_deg"], loop["mid_hz"] = least_margin_above_unity(frequencies, ratios)
    return loop


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    modes = [arg for arg in argv if arg in ("--floor", "--whole")]
    argv = [arg for arg in argv if arg not in modes]
    if len(modes) > 1:
        print("loopgain: --floor and --whole exclude each other", file=sys.stderr)
        return 1
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        if modes == ["--floor"]:
            figures = {"floor": margin(*probe_ratio(folder, "floor"), FLOOR_LOW_PHASE_DEG)}
        elif modes == ["--whole"]:
            figures = {"loop": whole_loop(folder)}
        else:
            fast, slow = loop_figures(*probe_ratio(folder, "fast"), *probe_ratio(folder, "slow"))
            boost = margin(*probe_ratio(folder, "boost"), BOOST_LOW_PHASE_DEG)
            figures = {"boost": boost, "fast": fast, "slow": slow, "loop": whole_loop(folder)}
    except (OSError, LoopError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, loop_figures_of in figures.items():
        print_figures(name, loop_figures_of)
    for name, loop_figures_of in figures.items():
        print(f"pm_{name}_deg = {loop_figures_of['pm_deg']:.3f}")
    if "loop" in figures:
        print(f"pm_loop_mid_deg = {figures['loop']['mid_deg']:.3f}")
        print(f"loop_mid_hz = {figures['loop']['mid_hz']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
