#!/usr/bin/env python3
# ==============================================================================
# wiring.py               wiring capacitance of the extracted core
# ==============================================================================
"""Sums the extracted capacitors of apareg_core on its sensitive nets.

Usage: wiring.py NETLIST [--cell apareg_core]
Prints wiring_g_ff, wiring_fb_ff, wiring_vout_ff and coupling_g_vout_ff, the
capacitance that the extraction adds beyond the devices' own models. VOUT_AC is
the output as the gate boost sees it, so it counts as VOUT.
"""

import argparse
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
OUTPUT_NETS = ("VOUT", "VOUT_AC")


class WiringError(Exception):
    """A netlist that cannot be read as the extracted core."""


def parse_value(text):
    """A SPICE capacitance in farads ('6.1e-14', '61f', '0.061p')."""
    lowered = text.lower()
    if lowered.endswith("ff"):
        lowered = lowered[:-1]
    suffix = lowered[-1:]
    try:
        if suffix in SCALE:
            return float(lowered[:-1]) * SCALE[suffix]
        return float(lowered)
    except ValueError:
        raise WiringError(f"not a capacitance: {text!r}") from None


def capacitors(lines, cell):
    """(net, net, farads) of every capacitor inside the named subcircuit."""
    found, inside, seen_cell = [], False, False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            seen_cell = seen_cell or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise WiringError(f"line {number}: capacitor without two nets and a value")
            found.append((fields[1], fields[2], parse_value(fields[3])))
    if not seen_cell:
        raise WiringError(f"no subcircuit {cell}")
    return found


def figures(caps):
    """Wiring on G, FB and VOUT, and coupling from G to VOUT, in fF."""
    nets = {net for first, second, _ in caps for net in (first, second)}
    for needed in ("G", "FB", "VOUT"):
        if needed not in nets:
            raise WiringError(f"net {needed} has no extracted capacitance")

    def total(group):
        return sum(value for first, second, value in caps
                   if (first in group) != (second in group)) / 1e-15

    coupling = sum(value for first, second, value in caps
                   if {first, second} & {"G"} and {first, second} & set(OUTPUT_NETS)) / 1e-15
    return {
        "wiring_g_ff": total({"G"}),
        "wiring_fb_ff": total({"FB"}),
        "wiring_vout_ff": total(set(OUTPUT_NETS)),
        "coupling_g_vout_ff": coupling,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="apareg_core")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            result = figures(capacitors(handle.readlines(), args.cell))
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
