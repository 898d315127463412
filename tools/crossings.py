#!/usr/bin/env python3
# ==============================================================================
# crossings.py            benches at the crossings of the corner ranges
# ==============================================================================
"""Runs the short benches at the crossing corners of each variant's configuration.

Usage: crossings.py [--out build/crossings] [--variant apareg30] [--jobs 4] [--benches a,b]
Each variant writes its runs and summary.txt into its own folder under --out.
Prints each row line that signoff sim reports, and exits 1 when a run gives none.
"""

import argparse
import concurrent.futures
import os
import subprocess
import sys

CONFIGS = {
    "apareg":   "crossings/apareg_crossings.toml",
    "apareg30": "crossings/apareg30_crossings.toml",
}
CORNERS = ("ss_cold_lowrc", "ff_hot_lowv", "tt_highrc", "tt_lowrc", "ff_hot_highr",
           "ss_hot_lowv", "ff_cold_highv")
BENCHES = ("function", "load_step", "loops", "floor_loop", "wakeup", "wakeup_rails", "headroom", "powerup",
           "bias_start", "psrr", "line")


def run(config, bench, corner, folder):
    # one core a run, so that --jobs sets the load
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", folder],
                            capture_output=True, text=True)
    rows = [line for line in result.stdout.splitlines() if line.startswith("row ")]
    return result.returncode, rows, result.stdout[-500:] + result.stderr[-500:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--variant", choices=sorted(CONFIGS), help="run one variant (default: every one)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", default=",".join(BENCHES))
    args = parser.parse_args(argv)

    variants = [args.variant] if args.variant else list(CONFIGS)
    work = [(variant, bench, corner) for variant in variants
            for bench in args.benches.split(",") for corner in CORNERS]
    for variant in variants:
        os.makedirs(os.path.join(args.out, variant), exist_ok=True)

    def job(item):
        variant, bench, corner = item
        return run(CONFIGS[variant], bench, corner, os.path.join(args.out, variant, f"{bench}.{corner}"))

    failed = 0
    lines = {variant: [] for variant in variants}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for (variant, bench, corner), (code, rows, tail) in zip(work, pool.map(job, work)):
            # signoff sim exits non-zero on a missed row too; a run without
            # any row line is the failure
            if not rows:
                failed += 1
                lines[variant].append(f"{bench} {corner}: run failed\n{tail}")
            lines[variant].extend(rows)

    for variant in variants:
        with open(os.path.join(args.out, variant, "summary.txt"), "w") as handle:
            handle.write("\n".join(lines[variant]) + "\n")
        print(f"== {variant}")
        print("\n".join(lines[variant]))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
