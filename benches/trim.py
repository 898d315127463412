#!/usr/bin/env python3
# ==============================================================================
# trim.py                 production trim of one die, then its error
# ==============================================================================
"""Trims one die by the production procedure and reports its output error.

The output is read once at code 8, at 27 C, 3.3 V and no load, at the corner's
process. The code comes from the production script (production/apareg_trim.py),
which fails a die whose reading is outside the trim range. The die is then run
at the corner's supply and temperature at 0 mA, 1 mA and the rated load, with
that code and with code 8.

Usage: trim.py            (a signoff command bench: SIGNOFF_HEADER,
                           SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD)
"""

import os
import re
import subprocess
import sys

# production script, found from this file as signoff starts the bench at the root
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, os.pardir, "production"))
from apareg_trim import NOMINAL_CODE, TARGET_V, ReadingError, choose_code

TRIM_VDD_V = 3.3
TRIM_TEMP_C = 27.0

# the rated load comes from the variant's include, as ifull
LOADS = (("0ma", 0.0), ("1ma", 1e-3), ("full", "{ifull}"))
LOAD_VALUES = tuple(value for _, value in LOADS)

# SIGNOFF_NETLIST holds the bench's cell (the core); the other leaf blocks are
# schematics and come from their own files
SCHEMATIC_BLOCKS = ("spice/apareg_opamp.spice", "spice/apareg_bias.spice",
                    "spice/apareg_softstart.spice", "spice/apareg_logic.spice")
PLATEAU_S = 10e-6
WAKE_S = 2e-6


class TrimError(Exception):
    """A simulation or reading that gives no valid figure."""


# ------------------------------------------------------------------------------
# Error
# ------------------------------------------------------------------------------

def error_pct(readings, target=TARGET_V):
    """Worst error of a set of readings from the target, in percent."""
    if not readings:
        raise TrimError("no readings")
    return max(abs(value - target) / target * 100.0 for value in readings)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def block_includes():
    return [f".include {path}" for path in SCHEMATIC_BLOCKS]


def sources(code, vdd_text):
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        f"vsup vdd_src 0 {vdd_text}",
        "rsup vdd_src vdd_pin 1",
        "xdut vdd_pin 0 vout vref en trim0 trim1 trim2 trim3 regulator",
        "cload vout 0 10p",
        "vref vref_src 0 1.2",
        "rref vref_src vref 10k",
        f"ven en_src 0 pwl(0 0 {WAKE_S} 0 {WAKE_S + 10e-9} {vdd_text})",
        "ren en_src en 1k",
    ]
    for bit, value in enumerate(bits):
        lines.append(f"etr{bit} trim{bit}_src 0 vdd_pin 0 {value}")
        lines.append(f"rtr{bit} trim{bit}_src trim{bit} 1k")
    return lines


def load_pwl(loads):
    """A sink stepping through the loads, one plateau each after the wake-up."""
    points = ["0 0", f"{WAKE_S} 0"]
    time = WAKE_S + PLATEAU_S
    for index, load in enumerate(loads[1:], 1):
        previous = loads[index - 1]
        points.append(f"{time} {previous}")
        points.append(f"{time + 100e-9} {load}")
        time += PLATEAU_S
    return "iload vout 0 pwl(" + " ".join(points) + ")", time


def control(stop, reads):
    """A transient to `stop` that echoes VOUT at each read time as readingN."""
    meas = [f"meas tran v{index} find v(vout) at={time}" for index, time in enumerate(reads)]
    echo = [f'echo "reading{index} = $&v{index}"' for index in range(len(reads))]
    return [".control", "set num_threads=1", "save vout", f"tran 10n {stop}",
            *meas, *echo, ".endc", ".end", ""]


def deck(header, netlist, code, loads, vdd_text, temp_line):
    load_line, stop = load_pwl(loads)
    reads = [WAKE_S + PLATEAU_S * (index + 1) - 0.1e-6 for index in range(len(loads))]
    return "\n".join([
        f"* trim run, code {code}",
        f".include {header}",
        f".include {netlist}",
        *block_includes(),
        temp_line,
        ".include benches/regulator.inc",
        *sources(code, vdd_text),
        load_line,
        *control(stop, reads),
    ])


READING = re.compile(r"^reading(\d+) = (\S+)\s*$")


def parse_readings(text, count):
    """The readings that a trim deck echoed, in order."""
    found = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise TrimError(f"unparsed reading: {line.strip()}") from None
    if sorted(found) != list(range(count)):
        raise TrimError(f"expected {count} readings, got {sorted(found)}")
    return [found[index] for index in range(count)]


def simulate(folder, name, text, count):
    # The decks of one sample share the header and its seed and list the same
    # devices in the same order, so each sees the same die: the code-8 readings
    # of trim_read and trim_untrimmed at tt agreed to the last printed digit.
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr,
                                           re.IGNORECASE | re.MULTILINE):
        raise TrimError(f"ngspice failed in {name} (see {name}.log)")
    return parse_readings(result.stdout, count)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
        os.environ["SIGNOFF_VDD"]
    except KeyError as missing:
        print(f"trim: {missing} is not set", file=sys.stderr)
        return 1
    try:
        reading = simulate(folder, "trim_read", deck(
            header, netlist, NOMINAL_CODE, (0.0,), f"{TRIM_VDD_V}",
            f".temp {TRIM_TEMP_C}\n.param vdd={TRIM_VDD_V}"), 1)[0]
        code = choose_code(reading)
        trimmed = simulate(folder, "trim_check", deck(
            header, netlist, code, LOAD_VALUES, "{vdd}", "* corner supply and temperature"),
            len(LOADS))
        untrimmed = simulate(folder, "trim_untrimmed", deck(
            header, netlist, NOMINAL_CODE, LOAD_VALUES, "{vdd}", "* corner supply and temperature"),
            len(LOADS))
    except (TrimError, ReadingError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"vout_read_v = {reading:.6f}")
    print(f"code = {code}")
    for (name, _), value in zip(LOADS, trimmed):
        print(f"vout_{name}_v = {value:.6f}")
    print(f"vout_error_pct = {error_pct(trimmed):.4f}")
    print(f"vout_error_untrimmed_pct = {error_pct(untrimmed):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
