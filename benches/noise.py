#!/usr/bin/env python3
# ==============================================================================
# noise.py                output noise of the regulator at one corner
# ==============================================================================
"""Output noise density and its integral at 0, 1 and 10 mA, code 8.

The kit's thermal noise model of nfet_g5v0d10v5 (tnoimod 1) gives a device in
deep triode a negative density, which ngspice prints as nan. Every such device
that an operating point of the regulator finds (on, almost no drain voltage)
is moved to the charge-based model (tnoimod 0) before .noise, after a lone
trim switch has shown that model's density against 4kT Ron. Every other
device keeps the kit's model.

Usage: noise.py           (a signoff command bench: SIGNOFF_HEADER,
                           SIGNOFF_NETLIST, SIGNOFF_DIR)
"""

import math
import os
import re
import shutil
import sys

from model_bench import BenchError, deck_body, print_figures, run_ngspice
from model_bench import figures as printed

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
DECKS = os.path.join(HERE, "noise")

LOADS = (("0ma", 0.0), ("1ma", 1e-3), ("10ma", 10e-3))
SPOTS = (("1k", 1e3), ("100k", 1e5), ("1meg", 1e6))
BAND_HZ = (10.0, 100e3)
SWEEP_HZ = (10.0, 100e6)
POINTS_PER_DECADE = 20
BREAKDOWN_HZ = (1e3, 1e6)
TOP_CONTRIBUTORS = 5

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
TRIODE_VGS_V = 1.0
TRIODE_VDS_V = 0.02
REGULATION_V = 0.02

# lone switch: measured density over 4kT Ron, as a power ratio
SWITCH_SPOTS = (("1k", 1e3), ("1meg", 1e6))
SWITCH_STEP_A = 10e-6
SWITCH_RATIO_RANGE = (0.6, 1.4)

# ngspice integrates on the same log-log segments, and the breakdown run
# repeats the curve's points
AGREEMENT = 1e-3
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class NoiseError(BenchError):
    """A run, file or reading that gives no noise figure."""


# ------------------------------------------------------------------------------
# Netlist hierarchy
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NoiseError(f"continuation with no line before it: {raw.strip()!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instances(text):
    """Subcircuit instances: {subckt or None for the top level: [(name, subckt)]}.

    A subcircuit defined twice keeps its first definition, as ngspice does.
    """
    found = {None: []}
    current = None
    repeated = False
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise NoiseError(f"unparsed subcircuit line: {line!r}")
            current = tokens[1].lower()
            repeated = current in found
            if not repeated:
                found[current] = []
        elif keyword == ".ends":
            if current is None:
                raise NoiseError(f".ends outside a subcircuit: {line!r}")
            current = None
            repeated = False
        elif keyword.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise NoiseError(f"unparsed instance line: {line!r}")
            if not repeated:
                found[current].append((keyword, positional[-1].lower()))
    if current is not None:
        raise NoiseError(f"subcircuit {current} has no .ends")
    return found


def device_paths(text, model=NFET):
    """ngspice paths of every instance of a kit device, from the top level down."""
    found = instances(text)
    model = model.lower()
    paths = []

    def walk(subckt, prefix, depth):
        if depth > 20:
            raise NoiseError(f"subcircuits nested too deep at {prefix}")
        for name, child in found[subckt]:
            path = f"{prefix}.{name}" if prefix else name
            if child == model:
                paths.append(f"m.{path}.m{model}")
            elif child in found and child is not None:
                walk(child, path, depth + 1)
            elif not child.startswith("sky130_fd_pr__"):
                raise NoiseError(f"{path}: subcircuit {child} is not defined")

    walk(None, "", 0)
    if not paths:
        raise NoiseError(f"no {model} in the netlist")
    return paths


def header_includes(header, root=ROOT):
    """The project's files that signoff's header includes (the variant's top levels)."""
    with open(header) as handle:
        text = handle.read()
    paths = re.findall(r'^\.include\s+"?(\S+?)"?\s*$', text, flags=re.MULTILINE)
    parts = []
    for path in paths:
        if os.path.commonpath([os.path.abspath(path), root]) == root:
            with open(path) as handle:
                parts.append(expand_includes(handle.read(), root))
    return "\n".join(parts)


def expand_includes(text, root=ROOT):
    """A deck with its project includes (spice/, benches/) read in."""
    def read(match):
        path = os.path.join(root, match.group(1))
        try:
            with open(path) as handle:
                return expand_includes(handle.read(), root)
        except OSError:
            raise NoiseError(f"{path}: cannot be read") from None
    return re.sub(r"^\.include\s+((?:spice|benches)/\S+)\s*$", read, text, flags=re.MULTILINE)


def short_name(path):
    """m.xdut.xtop.xreg.xcore.x67.msky130_fd_pr__nfet_g5v0d10v5 as xdut.xtop.xreg.xcore.x67."""
    return re.sub(r"^m\.|\.msky130_fd_pr__\w+$", "", path)


# ------------------------------------------------------------------------------
# Triode devices
# ------------------------------------------------------------------------------

OP_LINE = re.compile(r"^@(m\.\S+)\[(vgs|vds)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_operating_points(text, paths):
    """{path: (vgs, vds)} for every path asked, from `print @m...[vgs]` lines."""
    values = {}
    for line in text.splitlines():
        match = OP_LINE.match(line.strip())
        if not match:
            continue
        path, quantity = match.group(1).lower(), match.group(2).lower()
        try:
            value = float(match.group(3))
        except ValueError:
            raise NoiseError(f"unparsed operating point: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise NoiseError(f"{path}: {quantity} is {value}")
        values.setdefault(path, {})[quantity] = value
    if not paths:
        raise NoiseError("no devices asked for")
    points = {}
    for path in paths:
        got = values.get(path.lower(), {})
        if "vgs" not in got or "vds" not in got:
            raise NoiseError(f"{path}: no vgs and vds in the operating point")
        points[path] = (got["vgs"], got["vds"])
    return points


def triode_devices(points, vgs_min=TRIODE_VGS_V, vds_max=TRIODE_VDS_V):
    """Devices that are on with almost no drain voltage, in sorted order.

    The drain and source of an extracted device may come swapped, so the gate
    is measured from whichever end is lower.
    """
    chosen = []
    for path, (vgs, vds) in points.items():
        if max(vgs, vgs - vds) > vgs_min and abs(vds) < vds_max:
            chosen.append(path)
    if not chosen:
        raise NoiseError("no device in deep triode, so nothing would take tnoimod 0")
    return sorted(chosen)


# ------------------------------------------------------------------------------
# Densities and integrals
# ------------------------------------------------------------------------------

def read_curve(path, finite=True):
    """Frequencies and densities of a two-column wrdata file."""
    frequencies, densities = [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                try:
                    if len(fields) != 2:
                        raise ValueError
                    frequency, density = float(fields[0]), float(fields[1])
                except ValueError:
                    raise NoiseError(f"{path}:{number}: unparsed line") from None
                if not math.isfinite(frequency) or frequency <= 0:
                    raise NoiseError(f"{path}:{number}: frequency {fields[0]}")
                if frequencies and frequency <= frequencies[-1]:
                    raise NoiseError(f"{path}:{number}: frequency does not rise")
                if finite and not (math.isfinite(density) and density > 0):
                    raise NoiseError(f"{path}:{number}: density {fields[1]} at {frequency:.4g} Hz")
                frequencies.append(frequency)
                densities.append(density)
    except OSError:
        raise NoiseError(f"{path}: missing") from None
    if len(frequencies) < 2:
        raise NoiseError(f"{path}: no curve")
    return frequencies, densities


def covers(frequencies, start, stop, slack=1e-9):
    return frequencies[0] <= start * (1 + slack) and frequencies[-1] >= stop * (1 - slack)


def density_at(frequencies, densities, hertz):
    """A density interpolated on log-log axes; exact on a point of the sweep."""
    if not covers(frequencies, hertz, hertz):
        raise NoiseError(f"{hertz:.4g} Hz is outside the sweep")
    for frequency, density in zip(frequencies, densities):
        if abs(frequency / hertz - 1) < 1e-9:
            return density
    for index in range(len(frequencies) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if low * (1 - 1e-9) <= hertz <= high * (1 + 1e-9):
            share = min(max(math.log(hertz / low) / math.log(high / low), 0.0), 1.0)
            return math.exp(math.log(densities[index])
                            + share * math.log(densities[index + 1] / densities[index]))
    return densities[-1]


def segment_power(low, high, density_low, density_high):
    """Integral of a power-law density (V/sqrt(Hz)) squared from low to high, in V^2."""
    power_low, power_high = density_low ** 2, density_high ** 2
    ratio = high / low
    slope = math.log(power_high / power_low) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return power_low * low * math.log(ratio)
    return power_low * low / (slope + 1) * (ratio ** (slope + 1) - 1)


def integral_rms(frequencies, densities, start, stop):
    """RMS from start to stop, each segment a power law between its points."""
    if not start < stop:
        raise NoiseError(f"empty band {start:.4g} to {stop:.4g} Hz")
    if not covers(frequencies, start, stop):
        raise NoiseError(f"sweep spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, "
                         f"not {start:.4g} to {stop:.4g} Hz")
    for density in densities:
        if not (math.isfinite(density) and density > 0):
            raise NoiseError(f"density {density} in the band")
    total = 0.0
    for index in range(len(frequencies) - 1):
        low, high = max(frequencies[index], start), min(frequencies[index + 1], stop)
        if high <= low:
            continue
        total += segment_power(low, high, density_at(frequencies, densities, low),
                               density_at(frequencies, densities, high))
    return math.sqrt(total)


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and rows of an ASCII ngspice raw file of real vectors."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise NoiseError(f"{path}: missing") from None
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: not an ASCII raw file") from None
    if "complex" in header.get("Flags", "") or values_at != start + count + 1:
        raise NoiseError(f"{path}: not a raw file of {count} real vectors")
    names = []
    for line in lines[start + 1:values_at]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[1])
    fields = " ".join(lines[values_at + 1:]).split()
    if len(fields) != points * (count + 1):
        raise NoiseError(f"{path}: {len(fields)} values, expected {points * (count + 1)}")
    rows = []
    for point in range(points):
        chunk = fields[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise NoiseError(f"{path}: point {point} out of order")
        try:
            rows.append([float(value) for value in chunk[1:]])
        except ValueError:
            raise NoiseError(f"{path}: unparsed value at point {point}") from None
    return names, rows


def element_totals(names):
    """Indices of each element's own total, leaving out its generators (.id, _thermal)."""
    known = set(names)
    totals = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        cuts = [position for position, character in enumerate(name) if character in "._"]
        if any(name[:position] in known for position in cuts if position > len("onoise")):
            continue
        totals[re.sub(r"^onoise[._]", "", name)] = index
    return totals


def breakdown(path, hertz):
    """Densities at one frequency of a breakdown run: each element's and every generator's."""
    names, rows = read_raw(path)
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: not a noise breakdown")
    row = min(rows, key=lambda values: abs(math.log(values[0] / hertz)))
    if abs(math.log(row[0] / hertz)) > 1e-6:
        raise NoiseError(f"{path}: no point at {hertz:.4g} Hz")
    elements = {element: row[index] for element, index in element_totals(names).items()}
    generators = {name: row[index] for index, name in enumerate(names) if name.startswith("onoise")}
    return elements, generators


def not_finite(values):
    return sorted(name for name, value in values.items() if not math.isfinite(value))


def groups(elements, changed):
    """Root-sum-square densities of groups of elements.

    poly: the kit's poly resistors (core_poly and softstart_poly in those
    blocks), bench: the bench's own resistors at the top level, triode: the
    devices changed to tnoimod 0.
    """
    power = {"poly": 0.0, "core_poly": 0.0, "softstart_poly": 0.0, "bench": 0.0, "triode": 0.0}
    changed = {path.lower() for path in changed}
    resistors = 0
    for element, density in elements.items():
        match = re.match(r"^r\.(.+)\.(rbody|rhead)$", element)
        if match:
            resistors += 1
            power["poly"] += density ** 2
            if match.group(1).startswith("xdut.xtop.xreg.xcore."):
                power["core_poly"] += density ** 2
            elif match.group(1).startswith("xdut.xtop.xreg.xss."):
                power["softstart_poly"] += density ** 2
        elif re.match(r"^r\w+$", element):
            power["bench"] += density ** 2
        elif element in changed:
            power["triode"] += density ** 2
    if not resistors:
        raise NoiseError("no poly resistor in the breakdown")
    return {name: math.sqrt(value) for name, value in power.items()}


def element_name(element):
    if element.startswith("m."):
        return short_name(element)
    return re.sub(r"^r\.|\.rbody$|\.rhead$", "", element)


def frequency_text(hertz):
    return f"{hertz / 1e6:g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:g} kHz"


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def spice_settings(folder):
    """signoff's ngspice settings, kept beside the runs, copied into the run folder.

    The plain decks run under them (compatibility mode hsa among them, which moves
    the kit's series resistances), so this bench's decks must too.
    """
    here = os.path.abspath(folder)
    for _ in range(4):
        here = os.path.dirname(here)
        candidate = os.path.join(here, "spice", ".spiceinit")
        if os.path.exists(candidate):
            shutil.copy(candidate, os.path.join(folder, ".spiceinit"))
            return
    raise NoiseError(f"no spice/.spiceinit of signoff above {folder}")


def run_deck(folder, name, header, netlist, body, params=None):
    lines = [f"* noise {name}", f".include {header}"]
    if netlist:
        lines.append(f".include {netlist}")
    body = re.sub(r"^\.include (spice|benches)/", rf".include {ROOT}/\1/", body, flags=re.MULTILINE)
    lines.append(body)
    lines += [f".param {key} = {value!r}" for key, value in (params or {}).items()]
    text = "\n".join(lines)
    if ".control" not in text:
        raise NoiseError(f"{name}: no control block")
    return run_ngspice(folder, name, text if text.rstrip().endswith(".end") else text + "\n.end\n")


def analysis_temperature(text):
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if len(temperatures) != 1:
        raise NoiseError(f"analysis temperatures {sorted(temperatures)}, expected one")
    return temperatures.pop()


# ------------------------------------------------------------------------------
# Lone switch
# ------------------------------------------------------------------------------

def thermal_ratio(density, ohms, celsius):
    """A density (V/sqrt(Hz)) squared over 4kT R."""
    if not (ohms > 0 and celsius > -KELVIN):
        raise NoiseError(f"no thermal noise of {ohms} ohm at {celsius} C")
    return density ** 2 / (4 * BOLTZMANN * (celsius + KELVIN) * ohms)


def switch_check(folder, header):
    text = run_deck(folder, "switch", header, None, deck_body(os.path.join(DECKS, "switch.sp")))
    values = printed(text, ["switch_drain_low_v", "switch_drain_high_v", "switch_vgs_v"])
    if not re.search(r"^\s*tnoimod\s+0\s*$", text, re.MULTILINE):
        raise NoiseError("switch: tnoimod 0 was not set")
    ron = (values["switch_drain_high_v"] - values["switch_drain_low_v"]) / SWITCH_STEP_A
    if not 1.0 < ron < 1e4:
        raise NoiseError(f"switch: on-resistance {ron:.4g} ohm")
    temperature = analysis_temperature(text)
    charge = read_curve(os.path.join(folder, "switch_charge.txt"))
    kit = read_curve(os.path.join(folder, "switch_kit.txt"), finite=False)

    figures = {"switch_ron_ohm": ron, "switch_vgs_v": values["switch_vgs_v"],
               "switch_drain_mv": 1e3 * values["switch_drain_low_v"]}
    notes = []
    for tag, hertz in SWITCH_SPOTS:
        ratio = thermal_ratio(density_at(*charge, hertz), ron, temperature)
        figures[f"switch_noise_ratio_{tag}"] = ratio
        if not SWITCH_RATIO_RANGE[0] <= ratio <= SWITCH_RATIO_RANGE[1]:
            raise NoiseError(f"switch: tnoimod 0 gives {ratio:.3f} of 4kT Ron at {frequency_text(hertz)}")
        index = min(range(len(kit[0])), key=lambda i: abs(math.log(kit[0][i] / hertz)))
        reading = kit[1][index]
        if math.isfinite(reading):
            notes.append(f"{thermal_ratio(reading, ron, temperature):.3f} of 4kT Ron "
                         f"at {frequency_text(hertz)}")
        else:
            notes.append(f"{reading} at {frequency_text(hertz)} (a negative density)")
    print(f"noise: lone switch, kit model (tnoimod 1): {'; '.join(notes)}")
    return figures


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------

def regulation_check(tag):
    return f"""let op_error = abs(v(xdut.xtop.fb) - v(xdut.xtop.xreg.vref_ss))
if op_error gt {REGULATION_V}
  echo "noise: operating point at {tag} does not regulate, FB off VREF_SS by $&op_error V"
  quit 1
end
let op_vout = v(vout)
echo "op_vout_v = $&op_vout"
"""


def operating_point_control(tag, paths):
    probes = "\n".join(f"print @{path}[vgs] @{path}[vds]" for path in paths)
    return f""".control
set num_threads=1
op
{regulation_check(tag)}
{probes}
.endc
.end
"""


def noise_control(tag, chosen):
    altered = "\n".join(f"altermod {path} tnoimod = 0" for path in chosen)
    shown = "\n".join(f"showmod {path} : tnoimod" for path in chosen)
    start, stop = BAND_HZ
    low, high = BREAKDOWN_HZ
    return f""".control
set num_threads=1
set filetype=ascii
set wr_singlescale
op
{regulation_check(tag)}
alter vref acmag = 1

* after each noise run the integral is the current plot, the spectrum the one before
* kit's model
noise v(vout) vref dec 1 {low:g} {high:g} 1
setplot previous
write kit_{tag}.raw

* triode devices on the charge-based model
{altered}
{shown}

noise v(vout) vref dec {POINTS_PER_DECADE} {start:g} {stop:g}
echo "band_total_v = $&onoise_total"

noise v(vout) vref dec {POINTS_PER_DECADE} {SWEEP_HZ[0]:g} {SWEEP_HZ[1]:g}
setplot previous
wrdata noise_{tag}.txt onoise_spectrum

noise v(vout) vref dec 1 {low:g} {high:g} 1
setplot previous
write breakdown_{tag}.raw
.endc
.end
"""


def altered_count(text):
    return len(re.findall(r"^\s*tnoimod\s+0\s*$", text, re.MULTILINE))


def regulator(folder, header, netlist, netlist_text, tag, load):
    body = deck_body(os.path.join(DECKS, "regulator.sp"))
    # ngspice reads the header first, so its variant include defines the
    # top levels that the deck's own includes define again
    paths = device_paths(header_includes(header) + "\n" + netlist_text + "\n" + expand_includes(body))
    params = {"iload": load}

    text = run_deck(folder, f"op_{tag}", header, netlist, body + operating_point_control(tag, paths),
                    params)
    chosen = triode_devices(read_operating_points(text, paths))
    print(f"noise: {len(chosen)} devices take tnoimod 0 at {tag}: "
          f"{', '.join(short_name(path) for path in chosen)}")

    text = run_deck(folder, f"noise_{tag}", header, netlist, body + noise_control(tag, chosen), params)
    if altered_count(text) != len(chosen):
        raise NoiseError(f"noise_{tag}: {altered_count(text)} devices show tnoimod 0, "
                         f"expected {len(chosen)}")
    band_total = printed(text, ["band_total_v"])["band_total_v"]

    # every device that the kit's model reads as nan must be among those changed
    kit_elements, kit_generators = breakdown(os.path.join(folder, f"kit_{tag}.raw"), BREAKDOWN_HZ[0])
    kit_nan = set(not_finite(kit_elements))
    missed = sorted(kit_nan - set(chosen))
    if missed:
        raise NoiseError(f"{tag}: the kit's model reads nan in {', '.join(map(element_name, missed))}, "
                         "which were not changed")
    kit_total = kit_generators["onoise_spectrum"]
    print(f"noise: with the kit's model alone {len(kit_nan)} devices read nan at {tag}, all among "
          f"those changed, and the output reads {1e9 * kit_total:.2f} nV/sqrt(Hz) at "
          f"{frequency_text(BREAKDOWN_HZ[0])}")

    figures = {f"triode_devices_{tag}": len(chosen)}
    frequencies, densities = read_curve(os.path.join(folder, f"noise_{tag}.txt"))
    if not covers(frequencies, *SWEEP_HZ):
        raise NoiseError(f"noise_{tag}.txt: sweep spans {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    for spot, hertz in SPOTS:
        figures[f"noise_{spot}_nv_{tag}"] = 1e9 * density_at(frequencies, densities, hertz)
    integral = integral_rms(frequencies, densities, *BAND_HZ)
    if abs(integral / band_total - 1) > AGREEMENT:
        raise NoiseError(f"{tag}: integral {integral:.5g} V here, {band_total:.5g} V from ngspice")
    figures[f"noise_int_uv_{tag}"] = 1e6 * integral

    for spot, hertz in zip(("1k", "1meg"), BREAKDOWN_HZ):
        elements, generators = breakdown(os.path.join(folder, f"breakdown_{tag}.raw"), hertz)
        bad = not_finite(generators)
        if bad:
            raise NoiseError(f"{tag}: {len(bad)} noise generators read nan at {frequency_text(hertz)}, "
                             f"first {bad[0]}")
        total = generators["onoise_spectrum"]
        if abs(total / density_at(frequencies, densities, hertz) - 1) > AGREEMENT:
            raise NoiseError(f"{tag}: breakdown and curve differ at {frequency_text(hertz)}")
        parts = groups(elements, chosen)
        if not parts["poly"] > 0:
            raise NoiseError(f"{tag}: the poly resistors make no noise at {frequency_text(hertz)}")
        for name, density in parts.items():
            figures[f"{name}_noise_{spot}_nv_{tag}"] = 1e9 * density
        top = sorted(elements.items(), key=lambda item: -item[1])[:TOP_CONTRIBUTORS]
        print(f"noise: largest at {frequency_text(hertz)} and {tag}: "
              + ", ".join(f"{element_name(element)} {1e9 * value:.1f}" for element, value in top)
              + " nV/sqrt(Hz)")
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"noise: {missing} is not set", file=sys.stderr)
        return 1
    try:
        with open(netlist) as handle:
            netlist_text = handle.read()
        spice_settings(folder)
        print_figures(switch_check(folder, header))
        for tag, load in LOADS:
            print_figures(regulator(folder, header, netlist, netlist_text, tag, load))
    except (BenchError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
