#!/usr/bin/env python3
# ==============================================================================
# gmid.py                 gm/ID tables of the 5 V kit devices
# ==============================================================================
"""Sweeps Vgs of nfet_g5v0d10v5 and pfet_g5v0d10v5 in ngspice and writes gm/ID tables.

Usage: gmid.py [--out build/gmid] [--corners tt,ss_cold,ff_hot] [--lengths 0.5,1,2,4]
"""

import argparse
import os
import subprocess
import sys
import tempfile

PDK_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/combined/sky130.lib.spice")

# ------------------------------------------------------------------------------
# Corners and devices
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":      ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot":  ("ff", 85.0),
}

DEVICES = {
    "nfet": ("sky130_fd_pr__nfet_g5v0d10v5", +1),
    "pfet": ("sky130_fd_pr__pfet_g5v0d10v5", -1),
}

WIDTH_UM = 10.0
VDS_V = 1.0
VGS_STEP_V = 0.01
VGS_STOP_V = 3.3

COLUMNS = ["vgs", "id", "gm", "gds", "vdsat", "cgg"]
DERIVED = ["gm_id", "id_w", "gm_gds", "cgg_w"]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(device, corner, length_um, data_file):
    model, sign = DEVICES[device]
    section, temp = CORNERS[corner]
    probe = f"@m.xm.m{model}"
    params = " ".join(f"{probe}[{name}]" for name in ("id", "gm", "gds", "vdsat", "cgg"))
    area = 0.29 * WIDTH_UM
    perimeter = 2 * (WIDTH_UM + 0.29)
    return f"""* gm/ID sweep {device} {corner} L={length_um}
.lib {PDK_LIB} {section}
.temp {temp}
vd d 0 {sign * VDS_V}
vg g 0 0
xm d g 0 0 {model} w={WIDTH_UM} l={length_um} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save {params}
dc vg 0 {sign * VGS_STOP_V} {sign * VGS_STEP_V}
set wr_singlescale
wrdata {data_file} {params}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Parsing and derived columns
# ------------------------------------------------------------------------------

def parse_wrdata(text, sign):
    """Rows of (vgs, id, gm, gds, vdsat, cgg) with signs folded to positive.

    ngspice reports a PMOS drain current and vdsat as magnitudes but sweeps
    its Vgs negative, so only Vgs takes the device's sign.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise ValueError(f"line {number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        vgs, drain_current, gm, gds, vdsat, cgg = values
        rows.append((sign * vgs, drain_current, gm, gds, abs(vdsat), cgg))
    if not rows:
        raise ValueError("no data rows")
    return rows


def derive(row, width_um):
    """gm/ID (1/V), ID/W (A/um), gm/gds, Cgg/W (F/um) of one sweep point."""
    vgs, drain_current, gm, gds, vdsat, cgg = row
    if drain_current <= 0 or gds <= 0 or width_um <= 0:
        return None
    return (gm / drain_current, drain_current / width_um, gm / gds, cgg / width_um)


def write_table(path, rows, width_um):
    with open(path, "w") as handle:
        handle.write(",".join(COLUMNS + DERIVED) + "\n")
        for row in rows:
            derived = derive(row, width_um)
            if derived is None:
                continue
            handle.write(",".join(f"{value:.6g}" for value in row + derived) + "\n")


def lookup(path, column, at_column, at_value):
    """Linear interpolation of one column of a written table at a value of another."""
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        points = [tuple(float(v) for v in line.split(",")) for line in handle if line.strip()]
    x_index, y_index = header.index(at_column), header.index(column)
    points.sort(key=lambda p: p[x_index])
    for low, high in zip(points, points[1:]):
        if low[x_index] <= at_value <= high[x_index]:
            span = high[x_index] - low[x_index]
            share = 0.0 if span == 0 else (at_value - low[x_index]) / span
            return low[y_index] + share * (high[y_index] - low[y_index])
    raise ValueError(f"{at_column} = {at_value} is outside the table {path}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def sweep(device, corner, length_um, out_dir):
    with tempfile.TemporaryDirectory() as work:
        data_file = os.path.join(work, "sweep.txt")
        deck_file = os.path.join(work, "sweep.sp")
        with open(deck_file, "w") as handle:
            handle.write(deck(device, corner, length_um, data_file))
        result = subprocess.run(["ngspice", "-b", deck_file], cwd=work,
                                capture_output=True, text=True)
        if result.returncode != 0 or not os.path.exists(data_file):
            sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
            raise RuntimeError(f"ngspice failed for {device} {corner} L={length_um}")
        with open(data_file) as handle:
            rows = parse_wrdata(handle.read(), DEVICES[device][1])
    path = os.path.join(out_dir, f"{device}_{corner}_L{length_um:g}.csv")
    write_table(path, rows, WIDTH_UM)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--lengths", default="0.5,1,2,4")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for corner in args.corners.split(","):
        if corner not in CORNERS:
            parser.error(f"unknown corner {corner}")
        for device in DEVICES:
            for length in args.lengths.split(","):
                print(sweep(device, corner, float(length), args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
