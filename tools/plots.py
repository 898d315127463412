#!/usr/bin/env python3
# ==============================================================================
# plots.py                datasheet plots of the load step and wake-up
# ==============================================================================
"""Reruns the load_step and wakeup benches at tt and plots VOUT into doc/.

Usage: plots.py [--out build/plots]
Takes each deck as signoff sim wrote it, adds a wrdata of VOUT, reruns it in
the same folder, and writes doc/load_step_tt.png and doc/wakeup_tt.png.
"""

import argparse
import os
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

PLOTS = {
    "load_step": ("doc/load_step_tt.png", (18e-6, 34e-6), "Load step 0-10-0 mA at 2 and 12 us, 100 ns edges, tt, extracted core"),
    "wakeup": ("doc/wakeup_tt.png", (0, 22e-6), "Wake-up at 1 mA (1.8 kOhm), EN rising at 2 us, tt, extracted core"),
}


def waveform(bench, out):
    folder = os.path.join(out, bench)
    subprocess.run(["signoff", "sim", "signoff/apareg.toml", bench, "--corner", "tt", "--out", folder],
                   check=True, capture_output=True)
    run_folder = os.path.join(folder, "spec", bench, "tt")
    with open(os.path.join(run_folder, "run.sp")) as handle:
        deck = handle.read()
    deck = deck.replace(".endc", "wrdata vout.txt v(vout)\n.endc", 1)
    with open(os.path.join(run_folder, "plot.sp"), "w") as handle:
        handle.write(deck)
    # the deck needs the ngspice settings that signoff keeps beside it
    init = os.path.join(folder, "spice", ".spiceinit")
    if os.path.exists(init):
        shutil.copy(init, os.path.join(run_folder, ".spiceinit"))
    subprocess.run(["ngspice", "-b", "plot.sp"], cwd=run_folder, check=True, capture_output=True)
    times, values = [], []
    with open(os.path.join(run_folder, "vout.txt")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
    if not times:
        raise RuntimeError(f"{bench}: no waveform written")
    return times, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/plots")
    args = parser.parse_args(argv)
    for bench, (png, (start, stop), title) in PLOTS.items():
        times, values = waveform(bench, args.out)
        points = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
        figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
        axes.plot([(t - start) * 1e6 for t, _ in points], [v for _, v in points], linewidth=1)
        axes.axhline(1.98, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("time (us)")
        axes.set_ylabel("VOUT (V)")
        axes.set_title(title, fontsize=9)
        axes.grid(True, linewidth=0.3)
        figure.tight_layout()
        figure.savefig(png)
        plt.close(figure)
        print(png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
