#!/usr/bin/env python3
# ==============================================================================
# cload_range.py          largest load capacitance from the whole-loop sweep
# ==============================================================================
"""Reads a signoff sim run of the datasheet's cload bench and prints the range.

Usage: cload_range.py [folder]   (default: build/datasheet/cload)
The range ends below the first capacitance at which any corner, load or code gives
the whole loop less than 45 deg, or no margin at all (a phase that reaches
-180 deg above 0 dB). Every corner, load and capacitance of the sweep must be
present.
"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import loopgain  # noqa: E402
from plots import PlotError, deck_parameters, spice_number  # noqa: E402

MIN_PM_DEG = 45.0


class RangeError(Exception):
    """A sweep that gives no range."""


def run_point(folder):
    """Corner, C_L, load and whole-loop margin (None where it has none) of one run."""
    name = os.path.basename(folder)
    corner = name.split("_cload_")[0]
    try:
        with open(os.path.join(folder, "run.sp")) as handle:
            parameters = deck_parameters(handle.read())
        cload = spice_number(parameters["cload"])
        load = (spice_number(parameters["iload"]), round(spice_number(parameters["code"])))
    except (OSError, KeyError, PlotError) as error:
        raise RangeError(f"{folder}: no C_L, load or code in its deck ({error})") from None
    frequencies, ratios = loopgain.probe_ratio(folder, "whole")
    try:
        pm, reason = loopgain.margin(frequencies, ratios, loopgain.LOOP_LOW_PHASE_DEG)["pm_deg"], ""
    except loopgain.LoopError as error:
        pm, reason = None, str(error)
    return corner, cload, load, pm, reason


def largest_cload(points, min_pm=MIN_PM_DEG):
    """Largest C_L of the sweep at which every point up to it keeps min_pm.

    points holds (corner, cload, load, pm or None, reason), where load is
    anything that tells the runs of one capacitance and corner apart (the
    load current and the trim code). Returns the capacitance (None when even
    the smallest fails) and, for each capacitance in rising order, its worst
    point.
    """
    if not points:
        raise RangeError("no runs")
    corners = sorted({point[0] for point in points})
    loads = sorted({point[2] for point in points})
    capacitances = sorted({point[1] for point in points})
    table = {}
    for corner, cload, iload, pm, reason in points:
        if (corner, cload, iload) in table:
            raise RangeError(f"two runs at {corner}, {cload:.3g} F, {iload}")
        table[(corner, cload, iload)] = (pm, reason)
    worst_points = []
    largest = None
    holding = True
    for cload in capacitances:
        here = []
        for corner in corners:
            for iload in loads:
                if (corner, cload, iload) not in table:
                    raise RangeError(f"no run at {corner}, {cload:.3g} F, {iload}")
                pm, reason = table[(corner, cload, iload)]
                here.append((float("-inf") if pm is None else pm, corner, iload, reason))
        worst = min(here)
        worst_points.append((cload, worst))
        holding = holding and worst[0] >= min_pm
        if holding:
            largest = cload
    return largest, worst_points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.path.join(ROOT, "build", "datasheet", "cload"))
    args = parser.parse_args(argv)
    runs = os.path.join(args.folder, "spec", "cload")
    try:
        names = sorted(os.listdir(runs))
        points = [run_point(os.path.join(runs, name)) for name in names]
        at_code_8 = [point for point in points if point[2][1] == 8]
        largest, worst_points = largest_cload(points)
        largest_at_code_8, _ = largest_cload(at_code_8)
    except (OSError, RangeError, loopgain.LoopError) as error:
        print(f"cload_range: {error}", file=sys.stderr)
        return 1
    for cload, (pm, corner, (iload, code), reason) in worst_points:
        figure = f"{pm:7.2f} deg" if pm != float("-inf") else f"no margin ({reason})"
        print(f"C_L {cload * 1e12:7.1f} pF: worst {figure} at {corner}, {iload * 1e3:g} mA, code {code}")
    if largest is None or largest_at_code_8 is None:
        print(f"cload_range: the smallest C_L already gives less than {MIN_PM_DEG:g} deg", file=sys.stderr)
        return 1
    print(f"largest_cload_pf = {largest * 1e12:g}")
    print(f"largest_cload_code_8_pf = {largest_at_code_8 * 1e12:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
