#!/usr/bin/env python3
# ==============================================================================
# trim_range.py           all trim codes, and trim with VREF shifted
# ==============================================================================
"""Steps the die through the 16 codes and trims it with VREF 5 % low and high.

Prints codes_rising (1 when every code raises VOUT over the one below),
table_error_pct (worst deviation of VOUT(code)/VOUT(8) from the designed
table) and the error after the production trim with VREF at 1.14 V and 1.26 V.

Usage: trim_range.py      (a signoff command bench, as trim.py)
"""

import os
import sys

import trim

# production script, found from this file as signoff starts the bench at the root
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, os.pardir, "production"))
import apareg_trim

CODE_STEP_S = 6e-6
VREF_STEP_S = 20e-6
VREF_SHIFTS = (0.95, 1.05)


# ------------------------------------------------------------------------------
# Pin waveforms
# ------------------------------------------------------------------------------

def step_pwl(name, node, levels, start, step, edge=10e-9):
    """A source holding each level for one step, moving with 10 ns edges."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        time = start + index * step
        points.append(f"{time} {levels[index - 1]}")
        points.append(f"{time + edge} {levels[index]}")
    return f"{name} {node} 0 pwl(" + " ".join(points) + ")"


def code_pins(codes, start, step):
    """Trim pins through 1 kOhm, stepping through the codes, scaled by VDD."""
    lines = []
    for bit in range(4):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(step_pwl(f"vbit{bit}", f"bit{bit}", levels, start, step))
        lines.append(f"btr{bit} trim{bit}_src 0 v = v(vdd_pin) * v(bit{bit})")
        lines.append(f"rtr{bit} trim{bit}_src trim{bit} 1k")
    return lines


def deck(header, netlist, codes, vrefs, step, reads):
    wake = trim.WAKE_S
    stop = wake + step * len(codes)
    return "\n".join([
        "* trim range run",
        f".include {header}",
        f".include {netlist}",
        *trim.block_includes(),
        ".include benches/regulator.inc",
        "vsup vdd_src 0 {vdd}",
        "rsup vdd_src vdd_pin 1",
        "xdut vdd_pin 0 vout vref en trim0 trim1 trim2 trim3 regulator",
        "cload vout 0 10p",
        step_pwl("vref", "vref_src", list(vrefs), wake, step),
        "rref vref_src vref 10k",
        f"ven en_src 0 pwl(0 0 {wake} 0 {wake + 10e-9} {{vdd}})",
        "ren en_src en 1k",
        *code_pins(codes, wake, step),
        *trim.control(stop, reads),
    ])


def plateau_ends(count, step):
    return [trim.WAKE_S + step * (index + 1) - 0.1e-6 for index in range(count)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def codes_rising(readings):
    return int(all(high > low for low, high in zip(readings, readings[1:])))


def table_error_pct(readings):
    """Worst deviation of each code's output, relative to code 8, from the table."""
    nominal = readings[apareg_trim.NOMINAL_CODE]
    worst = 0.0
    for code, value in enumerate(readings):
        designed = apareg_trim.gain(code) / apareg_trim.gain(apareg_trim.NOMINAL_CODE)
        worst = max(worst, abs(value / nominal / designed - 1) * 100.0)
    return worst


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as missing:
        print(f"trim_range: {missing} is not set", file=sys.stderr)
        return 1
    codes = list(apareg_trim.CODES)
    vrefs = [1.2 * shift for shift in VREF_SHIFTS]
    try:
        sweep = trim.simulate(folder, "range_codes", deck(
            header, netlist, codes, [1.2] * len(codes), CODE_STEP_S,
            plateau_ends(len(codes), CODE_STEP_S)), len(codes))
        shifted = trim.simulate(folder, "range_read", deck(
            header, netlist, [apareg_trim.NOMINAL_CODE] * 2, vrefs, VREF_STEP_S,
            plateau_ends(2, VREF_STEP_S)), 2)
        chosen = [apareg_trim.choose_code(value) for value in shifted]
        trimmed = trim.simulate(folder, "range_check", deck(
            header, netlist, chosen, vrefs, VREF_STEP_S,
            plateau_ends(2, VREF_STEP_S)), 2)
    except (trim.TrimError, apareg_trim.ReadingError) as error:
        print(f"trim_range: {error}", file=sys.stderr)
        return 1
    for code, value in enumerate(sweep):
        print(f"vout_code{code}_v = {value:.6f}")
    for shift, value, code, after in zip(VREF_SHIFTS, shifted, chosen, trimmed):
        tag = "low" if shift < 1 else "high"
        print(f"vref_{tag}_read_v = {value:.6f}")
        print(f"vref_{tag}_code = {code}")
        print(f"vref_{tag}_error_pct = {trim.error_pct([after]):.4f}")
    print(f"codes_rising = {codes_rising(sweep)}")
    print(f"table_error_pct = {table_error_pct(sweep):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
