#!/usr/bin/env python3
# ==============================================================================
# loopgain.py             return ratios and phase margins from Tian probes
# ==============================================================================
"""Reads the four AC runs of benches/loops.sp and prints the loop figures.

Usage: loopgain.py [folder]   (default: $SIGNOFF_DIR, else the current folder)
"""

import math
import os
import sys

SLOW_TO_FAST_RATIO = 3.0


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

def unwrapped_phase(ratios, start):
    """Phase in degrees, unwrapped outwards from index `start`."""
    phase = [math.degrees(math.atan2(t.imag, t.real)) for t in ratios]
    result = phase[:]
    for index in range(start + 1, len(phase)):
        step = phase[index] - phase[index - 1]
        result[index] = result[index - 1] + step - 360.0 * round(step / 360.0)
    for index in range(start - 1, -1, -1):
        step = phase[index] - phase[index + 1]
        result[index] = result[index + 1] + step - 360.0 * round(step / 360.0)
    return result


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


def margin(frequencies, ratios):
    """Figures of one return ratio, its margin read at the last falling crossing."""
    peak = max(range(len(ratios)), key=lambda index: abs(ratios[index]))
    if ratios[peak].real <= 0:
        raise LoopError(f"positive feedback: phase {math.degrees(math.atan2(ratios[peak].imag, ratios[peak].real)):.0f} "
                        f"deg where |T| peaks at {frequencies[peak]:.4g} Hz")
    phase = unwrapped_phase(ratios, peak)
    all_crossings = crossings(frequencies, ratios)
    falling = [c for c in all_crossings if c[1] == "falling"]
    if not falling:
        raise LoopError("no falling unity-gain crossing")
    frequency, _, index, share = falling[-1]
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return {
        "pm_deg": 180.0 + phase_at,
        "crossing_hz": frequency,
        "crossings": [(c[0], c[1]) for c in all_crossings],
        "peak_gain_db": 20 * math.log10(abs(ratios[peak])),
        "low_phase_deg": phase[0],
    }


def loop_figures(fast_frequencies, fast_ratios, slow_frequencies, slow_ratios):
    """pm_fast and pm_slow, with the fast crossing held above the slow one."""
    slow = margin(slow_frequencies, slow_ratios)
    fast = margin(fast_frequencies, fast_ratios)
    if fast["crossing_hz"] < SLOW_TO_FAST_RATIO * slow["crossing_hz"]:
        raise LoopError(f"fast loop falls through 0 dB at {fast['crossing_hz']:.4g} Hz, "
                        f"under {SLOW_TO_FAST_RATIO:g} times the slow crossover {slow['crossing_hz']:.4g} Hz")
    return fast, slow


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = {}
        for name in ("fast_v", "fast_i", "slow_v", "slow_i"):
            runs[name] = read_wrdata(os.path.join(folder, name + ".txt"), 3)
        fast_f, slow_f = runs["fast_v"][0], runs["slow_v"][0]
        if runs["fast_i"][0] != fast_f or runs["slow_i"][0] != slow_f:
            raise LoopError("the two runs of a probe have different frequencies")
        fast, slow = loop_figures(fast_f, tian(runs["fast_v"][1], runs["fast_i"][1]),
                                  slow_f, tian(runs["slow_v"][1], runs["slow_i"][1]))
    except (OSError, LoopError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, figures in (("fast", fast), ("slow", slow)):
        for number, (frequency, kind) in enumerate(figures["crossings"], 1):
            print(f"{name}_crossing{number}_{kind}_hz = {frequency:.6g}")
        print(f"{name}_low_phase_deg = {figures['low_phase_deg']:.3f}")
        print(f"{name}_peak_gain_db = {figures['peak_gain_db']:.3f}")
        print(f"{name}_crossover_hz = {figures['crossing_hz']:.6g}")
    print(f"pm_fast_deg = {fast['pm_deg']:.3f}")
    print(f"pm_slow_deg = {slow['pm_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
