#!/usr/bin/env python3
# ==============================================================================
# apareg_trim.py          trim code of one die from its reading
# ==============================================================================
"""Chooses the trim code of one die from VOUT read at code 8.

The reading is taken at 27 C, 3.3 V and no load. Prints the code and the
output expected at that code from the designed 1/R table, or an error and
exit status 2 when no code brings the die to 1.800 V.

Usage: apareg_trim.py VOUT_V
"""

import argparse
import math
import re
import sys

TARGET_V = 1.800
NOMINAL_CODE = 8
CODES = range(16)

# divider units: upper leg 21, lower leg 35 fixed plus 15 of trim, a set bit
# shorting its binary-weighted segment
UPPER_UNITS = 21
LOWER_UNITS_ALL_OPEN = 50

# plain decimals only: float() would also take "nan", "inf", "1_8" and
# non-ASCII digits
NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


class ReadingError(ValueError):
    """A reading at code 8 that gives no trim code."""


# ------------------------------------------------------------------------------
# Designed table
# ------------------------------------------------------------------------------

def gain(code):
    """VOUT / VREF of the designed divider at a code."""
    if code not in CODES:
        raise ValueError(f"code {code} outside 0 to 15")
    return 1.0 + UPPER_UNITS / (LOWER_UNITS_ALL_OPEN - code)


def designed_output(reading, code):
    """VOUT at a code of a die that reads `reading` at code 8."""
    return reading * gain(code) / gain(NOMINAL_CODE)


def reach(reading):
    """Outputs of codes 0 and 15 for a reading, each widened by half its end step."""
    lowest = designed_output(reading, CODES[0])
    highest = designed_output(reading, CODES[-1])
    low_step = designed_output(reading, CODES[1]) - lowest
    high_step = highest - designed_output(reading, CODES[-2])
    return lowest - low_step / 2, highest + high_step / 2


def reading_limits(target=TARGET_V):
    """Lowest and highest reading that can be trimmed to the target."""
    low, high = reach(1.0)
    return target / high, target / low


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def choose_code(reading, target=TARGET_V):
    """The code whose designed output is nearest the target, the lower code on a tie."""
    if not (math.isfinite(reading) and reading > 0):
        raise ReadingError(f"reading at code {NOMINAL_CODE} is {reading}")

    low, high = reach(reading)
    if not low <= target <= high:
        # Round the printed limits inward, so that a reading at a printed
        # limit is accepted.
        lowest, highest = reading_limits(target)
        raise ReadingError(
            f"reading {reading:g} V at code {NOMINAL_CODE} is outside the trim range, "
            f"which accepts {math.ceil(lowest * 1e4) / 1e4:.4f} to "
            f"{math.floor(highest * 1e4) / 1e4:.4f} V")

    return min(CODES, key=lambda code: (abs(designed_output(reading, code) - target), code))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_reading(text):
    """A reading in volts, a plain positive finite number."""
    if not NUMBER.fullmatch(text):
        raise argparse.ArgumentTypeError(f"not a reading in volts: {text!r}")
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"not a positive reading in volts: {text!r}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Trim code of one die from VOUT read at code 8 (27 C, 3.3 V, no load).")
    parser.add_argument("vout_v", type=parse_reading, help="VOUT read at code 8, in volts")
    arguments = parser.parse_args(argv)

    try:
        code = choose_code(arguments.vout_v)
    except ReadingError as error:
        print(f"apareg_trim: {error}", file=sys.stderr)
        return 2

    print(f"code = {code}")
    print(f"vout_expected_v = {designed_output(arguments.vout_v, code):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
