#!/usr/bin/env python3
# ==============================================================================
# crossings.py            benches at the crossings of the corner ranges
# ==============================================================================
"""Runs the short benches at the crossing corners of crossings/apareg_crossings.toml.

Usage: crossings.py [--out build/crossings] [--jobs 4] [--benches a,b]
Prints each row line that signoff sim reports, and exits 1 when a run gives none.
"""

import argparse
import concurrent.futures
import os
import subprocess
import sys

CONFIG = "crossings/apareg_crossings.toml"
CORNERS = ("ss_cold_lowrc", "ff_hot_lowv", "tt_highrc", "tt_lowrc", "ff_hot_highr",
           "ss_hot_lowv", "ff_cold_highv")
BENCHES = ("function", "load_step", "loops", "floor_loop", "wakeup", "wakeup_rails", "headroom", "powerup",
           "bias_start", "psrr", "line")


def run(bench, corner, out):
    folder = os.path.join(out, f"{bench}.{corner}")
    # one core a run, so that --jobs sets the load
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", folder],
                            capture_output=True, text=True)
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    return bench, corner, result.returncode, rows, result.stdout[-500:] + result.stderr[-500:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    work = [(bench, corner) for bench in args.benches.split(",") for corner in CORNERS]
    failed = 0
    lines = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for bench, corner, code, rows, tail in pool.map(lambda job: run(*job, args.out), work):
            # signoff sim exits non-zero on a missed row too; a run without
            # any row line is the failure
            if not rows:
                failed += 1
                lines.append(f"{bench} {corner}: run failed\n{tail}")
            lines.extend(rows)
    summary = os.path.join(args.out, "summary.txt")
    with open(summary, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
