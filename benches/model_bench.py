#!/usr/bin/env python3
# ==============================================================================
# model_bench.py          model parameters from block runs, then its figures
# ==============================================================================
"""Runs the model's block simulations and one transistor load step at a corner.

small_signal.sp gives the operating point, the nodal matrix of G, VOUT, FB, BN
and BP, the transconductances into G and the op-amp's gain; devices.sp gives
the lone devices' tables at that operating point, each device sized from the
core in SIGNOFF_NETLIST; load_step.sp and loops.sp, the rows' own decks, give
the transistor undershoot and fast-loop margin. The model is built from the
first two only. Both the model and load_step.sp step to the rated load, which
the configuration's include sets as variant (in mA). A core with the pull-up
referenced to VOUT adds pull_up_nodes.sp, which holds its nodes VBD, VB and Q
in the nodal matrix too, and pull_up.sp, its lone devices and C_G's resistor.

Usage: model_bench.py    (a signoff command bench: SIGNOFF_HEADER,
                          SIGNOFF_NETLIST, SIGNOFF_DIR)
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
sys.path.insert(0, HERE)

import apareg_model as model  # noqa: E402
import loopgain  # noqa: E402
import trim_budget  # noqa: E402

DECKS = os.path.join(HERE, "model")
CONDUCTANCE_HZ = 10e3
CAPACITANCE_HZ = 1e6
GBW_HZ = 10e3
P2_HZ = 1e6
PASS_TABLE_A = (0.15e-3, 1e-3, 10e-3)
UNIT_TOLERANCE = 0.05


class BenchError(Exception):
    """A block run or a reading that gives no valid parameter."""


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def run_deck(folder, name, header, netlist, body, params):
    """Writes one deck with the sign-off's header and cells, runs it, returns stdout.

    The parameters go just before the control block, after the deck's own
    defaults, so that they win over them.
    """
    lines = [f"* model block run {name}", f".include {header}", f".include {netlist}"]
    settings = "".join(f".param {key} = {value!r}\n" for key, value in params.items())
    body, found = re.subn(r"^\.control\b", lambda match: settings + match.group(0), body, count=1,
                          flags=re.MULTILINE)
    if not found:
        raise BenchError(f"{name} has no control block")
    # the run's own folder takes the wrdata files, so the project's includes
    # are made absolute
    root = os.getcwd()
    body = re.sub(r"^\.include (spice|benches)/", rf".include {root}/\1/", body, flags=re.MULTILINE)
    return run_ngspice(folder, name, "\n".join(lines) + "\n" + body)


def run_ngspice(folder, name, text):
    """Writes a deck as NAME.sp in folder, runs it and returns stdout; NAME.log keeps both streams."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed in {name} (see {name}.log)")
    return result.stdout


def deck_body(filename):
    """A deck of benches/model/ or benches/ without its title line."""
    with open(filename) as handle:
        lines = handle.read().splitlines()
    return "\n".join(lines[1:]) + "\n"


def figures(text, names):
    """The `name = number` lines of a run, for every name asked."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed figure: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return found


def read_columns(path, count):
    """Sweep and `count` real columns of a wrdata file of real vectors."""
    if not os.path.exists(path):
        raise BenchError(f"{path} was not written")
    sweep, columns = [], [[] for _ in range(count)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
            values = [float(field) for field in fields]
            sweep.append(values[0])
            for index in range(count):
                columns[index].append(values[2 * index + 1])
    if len(sweep) < 2:
        raise BenchError(f"{path} holds no sweep")
    return sweep, columns


def read_complex_at(path, count, frequency):
    """The `count` complex vectors of an AC wrdata file at the nearest frequency."""
    frequencies, vectors = loopgain.read_wrdata(path, count)
    index = min(range(len(frequencies)), key=lambda i: abs(math.log(frequencies[i] / frequency)))
    return frequencies[index], [vector[index] for vector in vectors]


# ------------------------------------------------------------------------------
# Core sizes from the simulated netlist
# ------------------------------------------------------------------------------

CORE_PORTS = ("VDD", "VSS", "VOUT", "G", "FB", "CS_IN", "OG", "VREF_SS", "LIM", "EN_B",
              "T0", "T1", "T2", "T3", "VOUT_AC", "OG_PUSH")
NFET = "SKY130_FD_PR__NFET_G5V0D10V5"
PFET = "SKY130_FD_PR__PFET_G5V0D10V5"
GEOMETRY = ("w", "l", "nf", "ad", "as", "pd", "ps")
RESISTOR = "SKY130_FD_PR__RES_HIGH_PO"
CAPACITOR = "SKY130_FD_PR__CAP_MIM_M3_1"
PULL_UP_ROLES = ("mnu", "mnr", "mqo", "mqd")


@dataclass
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    w: float
    l: float
    nf: float
    copies: float
    areas: dict


def spice_statements(text):
    """Statements of a netlist: continuations joined, comments dropped."""
    statements = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise BenchError(f"continuation with nothing to continue: {line.strip()}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def subcircuits(text):
    """Ports and body statements of every subcircuit, by upper-case name."""
    found, current = {}, None
    for statement in spice_statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].upper()
            ports = [word.upper() for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            found[current][1].append(statement)
    if current is not None:
        raise BenchError(f"subcircuit {current} is not closed")
    return found


def core_statements(text):
    """The body of the one subcircuit that has the core's ports."""
    cores = [name for name, (ports, _) in subcircuits(text).items() if tuple(ports) == CORE_PORTS]
    if len(cores) != 1:
        raise BenchError(f"{len(cores)} subcircuits with the core's ports in the netlist, expected 1")
    return subcircuits(text)[cores[0]][1]


def instance_values(words):
    """The numeric parameters (w=2 l=1 ...) of one instance line, by lower-case name."""
    values = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise BenchError(f"{words[0]}: unparsed {word}") from None
    return values


def mosfets(statements):
    """Every kit 5 V MOSFET instance among the statements, nets in upper case."""
    devices = []
    for statement in statements:
        words = statement.split()
        if words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes or nodes[-1].upper() not in (NFET, PFET):
            continue
        if len(nodes) != 5:
            raise BenchError(f"{words[0]}: {len(nodes) - 1} nets on a MOSFET, expected 4")
        values = instance_values(words)
        if "w" not in values or "l" not in values:
            raise BenchError(f"{words[0]}: no w or l")
        copies = values.get("m", 1.0) * values.get("mult", 1.0)
        nf = values.get("nf", 1.0)
        if not (values["w"] > 0 and values["l"] > 0 and nf >= 1 and copies >= 1):
            raise BenchError(f"{words[0]}: w, l, nf or m out of range")
        devices.append(Mosfet(
            name=words[0], drain=nodes[0].upper(), gate=nodes[1].upper(), source=nodes[2].upper(),
            kind=nodes[4].upper(), w=values["w"], l=values["l"], nf=nf,
            copies=copies, areas={key: values.get(key, 0.0) for key in ("ad", "as", "pd", "ps")}))
    return devices


def between(devices, kind, gate, ends):
    return [device for device in devices if device.kind == kind and device.gate == gate
            and {device.drain, device.source} == set(ends)]


def internal_gate(devices, kind, ends, role):
    """The one internal net that gates the devices of kind between ends."""
    gates = {device.gate for device in devices if device.kind == kind
             and {device.drain, device.source} == set(ends) and device.gate not in CORE_PORTS}
    if len(gates) != 1:
        raise BenchError(f"{role}: {len(gates)} internal gate nets between {' and '.join(ends)}, expected 1")
    return gates.pop()


def merged(devices, role):
    """One kit device equal to parallel instances with the same finger."""
    if not devices:
        raise BenchError(f"no {role} in the core")
    first = devices[0]
    for device in devices[1:]:
        if not (math.isclose(device.l, first.l, rel_tol=1e-6)
                and math.isclose(device.w / device.nf, first.w / first.nf, rel_tol=1e-6)):
            raise BenchError(f"{role}: {device.name} has another finger than {first.name}")
    size = {"w": sum(d.copies * d.w for d in devices), "l": first.l,
            "nf": sum(d.copies * d.nf for d in devices), "count": sum(d.copies for d in devices)}
    size.update({key: sum(d.copies * d.areas[key] for d in devices) for key in ("ad", "as", "pd", "ps")})
    return size


def units(devices, role):
    """The unit of identical instances and how many there are."""
    if not devices:
        raise BenchError(f"no {role} in the core")
    first = devices[0]
    for device in devices[1:]:
        if not all(math.isclose(getattr(device, key), getattr(first, key), rel_tol=1e-6)
                   for key in ("w", "l", "nf")):
            raise BenchError(f"{role}: {device.name} differs from the unit {first.name}")
    count = sum(d.copies for d in devices)
    size = {"w": first.w, "l": first.l, "nf": first.nf, "count": count}
    size.update({key: sum(d.copies * d.areas[key] for d in devices) / count for key in ("ad", "as", "pd", "ps")})
    return size


def pull_up_gates(devices):
    """BP and, where the core has the pull-up, Q: the PMOS mirrors' gates into G.

    Both are diode nodes on VDD. Q's diode is pulled down from VOUT_AC (MNU),
    BP's from VSS (MBK, which core_sizes then finds).
    """
    gates = {device.gate for device in devices if device.kind == PFET
             and {device.drain, device.source} == {"G", "VDD"} and device.gate not in CORE_PORTS}
    pulled = sorted(net for net in gates if any(
        device.kind == NFET and {device.drain, device.source} == {net, "VOUT_AC"} for device in devices))
    if len(pulled) > 1:
        raise BenchError(f"MQO: {len(pulled)} internal gate nets between G and VDD on VOUT_AC, expected 1")
    rest = gates - set(pulled)
    if len(rest) != 1:
        raise BenchError(f"MUP: {len(rest)} internal gate nets between G and VDD, expected 1")
    return rest.pop(), (pulled[0] if pulled else None)


def core_sizes(text):
    """Sizes of the devices that the model copies, from the core's subcircuit.

    Devices are found by their nets, because an extracted netlist renames and
    splits them: MP into its fingers, the boost's nodes into lower case.
    """
    statements = core_statements(text)
    devices = mosfets(statements)
    bn = internal_gate(devices, NFET, ("G", "VSS"), "MDN")
    bp, q = pull_up_gates(devices)
    bm = internal_gate(devices, NFET, (bp, "VSS"), "MBK")
    sizes = {
        "mp": merged(between(devices, NFET, "G", ("VDD", "VOUT")), "MP"),
        "mcs": units(between(devices, NFET, "CS_IN", ("G", "VSS")), "MCS"),
        "mcur": units(between(devices, PFET, "OG", ("G", "VDD")), "MCUR"),
        "mdn": units(between(devices, NFET, bn, ("G", "VSS")), "MDN"),
        "mup": units(between(devices, PFET, bp, ("G", "VDD")), "MUP"),
        "mbp": merged(between(devices, PFET, "OG", (bn, "VDD")), "MBP"),
        "mbn": merged(between(devices, NFET, bn, (bn, "VSS")), "MBN"),
        "mbs": merged(between(devices, PFET, "OG", (bm, "VDD")), "MBS"),
        "mbm": merged(between(devices, NFET, bm, (bm, "VSS")), "MBM"),
        "mbk": merged(between(devices, NFET, bm, (bp, "VSS")), "MBK"),
        "mbq": merged(between(devices, PFET, bp, (bp, "VDD")), "MBQ"),
    }
    if q is not None:
        sizes.update(pull_up_sizes(devices, q))
    return sizes


def pull_up_sizes(devices, q):
    """MNU and MNR units, MQO units and their diode MQD, by their nets from Q."""
    vb = internal_gate(devices, NFET, (q, "VOUT_AC"), "MNU")
    diodes = {device.gate for device in devices if device.kind == NFET and device.gate == device.drain
              and device.source == "VOUT_AC" and device.gate not in CORE_PORTS}
    if len(diodes) != 1:
        raise BenchError(f"MNR: {len(diodes)} diode nets on VOUT_AC, expected 1")
    vbd = diodes.pop()
    return {
        "mnu": units(between(devices, NFET, vb, (q, "VOUT_AC")), "MNU"),
        "mnr": units(between(devices, NFET, vbd, (vbd, "VOUT_AC")), "MNR"),
        "mqo": units(between(devices, PFET, q, ("G", "VDD")), "MQO"),
        "mqd": merged(between(devices, PFET, q, (q, "VDD")), "MQD"),
        "nets": {"vbd": vbd, "vb": vb, "q": q},
    }


def passives(statements):
    """Kit poly resistors and MIM capacitors: nets in upper case, w and l in um.

    Magic writes a resistor of fixed width as its own device
    (sky130_fd_pr__res_high_po_1p41), so the width comes from the name there.
    """
    found = []
    for statement in statements:
        words = statement.split()
        if words[0][0].lower() != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        kind = nodes[-1].upper() if nodes else ""
        resistor = kind.startswith(RESISTOR)
        if not (resistor or kind == CAPACITOR):
            continue
        if len(nodes) != (4 if resistor else 3):
            raise BenchError(f"{words[0]}: {len(nodes) - 1} nets on a {kind.lower()}")
        values = instance_values(words)
        fixed = re.fullmatch(RESISTOR + r"_(\d+)P(\d+)", kind)
        if fixed and "w" not in values:
            values["w"] = float(f"{fixed.group(1)}.{fixed.group(2)}")
        if not (values.get("w", 0) > 0 and values.get("l", 0) > 0):
            raise BenchError(f"{words[0]}: no w or l")
        if values.get("m", 1.0) != 1.0:
            raise BenchError(f"{words[0]}: m on a passive device")
        found.append(dict(name=words[0], ends=(nodes[0].upper(), nodes[1].upper()), resistor=resistor,
                          w=values["w"], l=values["l"]))
    return found


def passive_between(devices, resistor, ends, role):
    """The one resistor or capacitor between two nets."""
    matches = [device for device in devices if device["resistor"] == resistor and set(device["ends"]) == set(ends)]
    if len(matches) != 1:
        raise BenchError(f"{role}: {len(matches)} devices between {' and '.join(ends)}, expected 1")
    return {"w": matches[0]["w"], "l": matches[0]["l"]}


def core_passives(text, sizes):
    """R_F and C_VB of the pull-up, and C_G's series resistor where it has one.

    C_G is a MIM on VSS, either on G or on a net that a resistor joins to G.
    """
    found = passives(core_statements(text))
    result = {}
    if "nets" in sizes:
        nets = sizes["nets"]
        result["rf"] = passive_between(found, True, (nets["vbd"], nets["vb"]), "R_F")
        result["cvb"] = passive_between(found, False, (nets["vb"], "VSS"), "C_VB")
    behind = [device for device in found if device["resistor"] and "G" in device["ends"]
              and device["ends"][0] != device["ends"][1]]
    if len(behind) > 1:
        raise BenchError(f"C_G: {len(behind)} resistors on G, expected at most 1")
    if behind:
        gc = [net for net in behind[0]["ends"] if net != "G"][0]
        result["rz"] = {"w": behind[0]["w"], "l": behind[0]["l"]}
        result["cg"] = passive_between(found, False, (gc, "VSS"), "C_G")
    return result


def device_settings(sizes):
    """The .param lines that size devices.sp's copies."""
    return {f"{role}_{key}": size[key] for role, size in sizes.items()
            if role not in PULL_UP_ROLES + ("nets",) for key in GEOMETRY}


def pull_up_settings(sizes, passive_sizes):
    """The .param lines that size pull_up.sp's copies."""
    # MQD is the MQO unit in diode units, so it has no copy of its own
    settings = {f"{role}_{key}": sizes[role][key] for role in ("mnu", "mnr", "mqo") for key in GEOMETRY}
    settings.update({f"{role}_{key}": size[key] for role, size in passive_sizes.items() for key in ("w", "l")})
    return settings


def diode_in_units(diode, unit, role):
    """A diode's size in mirror units, which must share their finger.

    BP's voltage comes from the MUP unit's table, so the diode must be the
    same device as the unit, only wider.
    """
    if not (math.isclose(diode["l"], unit["l"], rel_tol=1e-6)
            and math.isclose(diode["w"] / diode["nf"], unit["w"] / unit["nf"], rel_tol=1e-6)):
        raise BenchError(f"{role} has another finger than the unit it biases")
    return diode["w"] / unit["w"]


def check_units(role, measured, drawn):
    """A core's measured size in units of its lone copy against the drawn count."""
    if not abs(measured / drawn - 1) <= UNIT_TOLERANCE:
        raise BenchError(f"{role} measures {measured:.4g} units of its copy, {drawn:g} drawn")


# ------------------------------------------------------------------------------
# Rated load from the header
# ------------------------------------------------------------------------------

VARIANT = re.compile(r"^\s*\.param\s+variant\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE | re.MULTILINE)


def rated_load_a(header):
    """The rated load that the configuration's include sets (`.param variant`, in mA).

    The header includes that file by absolute path, next to the kit's own
    files, so every file it includes directly is searched.
    """
    with open(header) as handle:
        text = handle.read()
    values = VARIANT.findall(text)
    for path in INCLUDE.findall(text):
        path = path if os.path.isabs(path) else os.path.join(os.path.dirname(header), path)
        if not os.path.exists(path):
            raise BenchError(f"{header} includes {path}, which does not exist")
        with open(path, errors="replace") as handle:
            values += VARIANT.findall(handle.read())
    if len(values) != 1:
        raise BenchError(f"{len(values)} definitions of variant reach {header}, expected 1")
    try:
        milliamps = float(values[0])
    except ValueError:
        raise BenchError(f"variant = {values[0]} is not a number") from None
    if not milliamps > 0:
        raise BenchError(f"variant = {values[0]} is no load")
    return 1e-3 * milliamps


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

def nodal_matrix(folder, frequency, nodes=model.NODES, prefix="", extra=1):
    """Y of the model's nodes from their injections, and the drive runs.

    Each drive's entry is Y times the node voltages that it causes: the
    current that the driven pin sends into each node, negated. The files
    hold `extra` vectors after the nodes (OG_AMP in small_signal.sp).
    """
    size = len(nodes)
    columns, actual = [], None
    for node in nodes:
        actual, vector = read_complex_at(os.path.join(folder, f"{prefix}inject_{node}.txt"), size + extra, frequency)
        columns.append(vector[:size])
    impedance = [[columns[j][i] for j in range(size)] for i in range(size)]
    admittance = [model.solve(impedance, [1.0 if k == j else 0.0 for k in range(size)]) for j in range(size)]
    y = [[admittance[j][i] for j in range(size)] for i in range(size)]
    drives = {}
    for name in ("drive_cs", "drive_og", "drive_boost"):
        _, vector = read_complex_at(os.path.join(folder, prefix + name + ".txt"), size + extra + 1, frequency)
        voltages = vector[:size]
        drives[name] = [sum(y[i][j] * voltages[j] for j in range(size)) for i in range(size)]
        drives[name + "_voltages"] = voltages
        drives[name + "_source"] = vector[size + extra]
    return actual, y, drives


def opamp_fit(folder):
    """GBW from |OG/FB| where it falls as an integrator, second pole from phase."""
    fb, og = model.FB, len(model.NODES)
    low_hz, low = read_complex_at(os.path.join(folder, "inject_fb.txt"), og + 1, GBW_HZ)
    gbw = abs(low[og] / low[fb]) * low_hz
    high_hz, high = read_complex_at(os.path.join(folder, "inject_fb.txt"), og + 1, P2_HZ)
    ratio = high[og] / high[fb]
    excess = -(math.degrees(math.atan2(ratio.imag, ratio.real)) + 90.0)
    p2 = high_hz / math.tan(math.radians(excess)) if 0.5 < excess < 89.5 else math.inf
    return gbw, p2, excess


def cs_input(current, v_gate, omega):
    """CS_IN's capacitance and the part of it that sees G, from the CS_IN drive.

    The current into CS_IN per volt there is s (C_in - C_gd V_G), with V_G the
    gate node's answer to the same drive. MCS's gain makes V_G large and
    partly imaginary, so the real part gives C_gd and the rest C_in.
    """
    if abs(v_gate.imag) < 0.1 * abs(v_gate):
        raise BenchError(f"G answers the CS_IN drive with {v_gate:.3g} V/V, too close to real "
                         "to part CS_IN's capacitance")
    c_gd = current.real / (omega * v_gate.imag)
    c_in = (current.imag + omega * c_gd * v_gate.real) / omega
    if not (c_in > 0 and 0 <= c_gd < c_in):
        raise BenchError(f"CS_IN reads {1e15 * c_in:.3g} fF with {1e15 * c_gd:.3g} fF to G")
    return c_in, c_gd


def boost_capacitances(y, drive_boost, omega):
    """C_BN, C_BP, the rest of BN's and BP's capacitance and their coupling to G.

    The capacitors, as drawn and with their wiring, are what the VOUT_AC
    drive sends into BN and BP. Left out of the matrix, BN and BP would fold
    into G's row, which then moves near the fast crossover.
    """
    G, BN, BP = model.G, model.BN, model.BP
    c_bn = drive_boost[BN].imag / omega
    c_bp = drive_boost[BP].imag / omega
    values = dict(
        c_bn=c_bn, c_bp=c_bp,
        c_node_bn=y[BN][BN].imag / omega - c_bn, c_node_bp=y[BP][BP].imag / omega - c_bp,
        c_dn_dg=-y[G][BN].imag / omega, c_dn_gd=-y[BN][G].imag / omega,
        c_up_dg=-y[G][BP].imag / omega, c_up_gd=-y[BP][G].imag / omega,
    )
    if not all(values[name] > 0 for name in ("c_bn", "c_bp", "c_node_bn", "c_node_bp")):
        raise BenchError("boost nodes read " + ", ".join(
            f"{name} {1e15 * values[name]:.4g} fF" for name in ("c_bn", "c_bp", "c_node_bn", "c_node_bp")))
    return values


def parameters(op, folder, devices, sizes, pull_up=None):
    """The model's parameters from the block runs.

    With the pull-up, every node's row comes from the runs of
    pull_up_nodes.sp, in which its nodes are held too.
    """
    if pull_up:
        nodes, prefix, extra = model.NODES + model.PULL_UP_NODES, "pull_up_", 0
    else:
        nodes, prefix, extra = model.NODES, "", 1
    f_low, y_low, drives_low = nodal_matrix(folder, CONDUCTANCE_HZ, nodes, prefix, extra)
    f_cap, y_cap, drives_cap = nodal_matrix(folder, CAPACITANCE_HZ, nodes, prefix, extra)
    w = 2 * math.pi * f_cap

    G, VOUT, FB, BN, BP = model.G, model.VOUT, model.FB, model.BN, model.BP
    c_gv = -y_cap[G][VOUT].imag / w
    c_vg = -y_cap[VOUT][G].imag / w
    c_gg = y_cap[G][G].imag / w
    c_vv = y_cap[VOUT][VOUT].imag / w
    c_ff = -y_cap[FB][VOUT].imag / w
    c_fbfb = y_cap[FB][FB].imag / w
    g1 = -y_low[FB][VOUT].real
    g2 = y_low[FB][FB].real - g1

    boost = boost_capacitances(y_cap, drives_cap["drive_boost"], w)

    # CS_IN's own capacitance (MCS gates and wire) joins FB in the closed
    # loop. The drive source's current, negated, enters CS_IN, and part of it
    # flows through MCS's gate-drain charge from G, which swings many times
    # CS_IN at 1 MHz, so it is parted from the gate's own capacitance.
    c_cs_in, c_cs_gd = cs_input(-drives_cap["drive_cs_source"], drives_cap["drive_cs_voltages"][G], w)
    c_cs_dg = drives_cap["drive_cs"][G].imag / w

    # Lone devices give the shape of each law; the core's own block run gives
    # its size, so that the tables match the measured transconductances.
    gm_mp = -y_low[VOUT][G].real
    gm_cs = -drives_low["drive_cs"][G].real
    gm_cur = -drives_low["drive_og"][G].real
    v_gs = op["op_g"] - op["op_vout"]
    mp_unit = model.Table(devices["mp_vgs"], devices["mp_id"])
    cs_unit = model.Table(devices["cs_vgs"], devices["cs_id"])
    cur_unit = model.Table(devices["cur_vg"], devices["cur_id"])
    scale = {
        "mp": gm_mp / mp_unit.slope(v_gs),
        "cs": gm_cs / cs_unit.slope(op["op_fb"]),
        "cur": -gm_cur / cur_unit.slope(op["op_og"]),
    }
    c_gs = model.Table(devices["mp_vgs"], devices["mp_cgs"])
    c_sg = model.Table(devices["mp_vgs"], devices["mp_csg"])
    up_unit = model.Table(devices["up_vsg"], devices["up_id"])

    gbw, p2, excess = opamp_fit(folder)
    p = model.Parameters(
        v_out=op["op_vout"], v_g=op["op_g"], v_fb=op["op_fb"], v_og=op["op_og"], vdd=op["op_vdd"],
        c_g0=c_gg - c_gv, g_g=y_low[G][G].real,
        i_mp=mp_unit.scaled(scale["mp"]), c_gs=c_gs, c_gs_wiring=c_gv - c_gs(v_gs),
        c_sg=c_sg, c_sg_wiring=c_vg - c_sg(v_gs),
        c_out=c_vv - c_gv - c_ff, g_out=y_low[VOUT][VOUT].real - gm_mp - g1,
        g1=g1, g2=g2, c_ff=c_ff, c_fb=c_fbfb - c_ff + c_cs_in,
        i_cs=cs_unit.scaled(scale["cs"]), i_cur=cur_unit.scaled(scale["cur"]),
        c_cs_dg=c_cs_dg, c_cs_gd=c_cs_gd, g_bn=0.0, g_bp=0.0, **boost,
        i_bias=devices["boost_bias_a"], i_bias_up=devices["boost_bias_up_a"], v_bn=devices["boost_bn_v"],
        i_dn_unit=model.Table(devices["dn_vg"], devices["dn_id"]), i_up_unit=up_unit,
        mirror_dn=sizes["mdn"]["count"], mirror_up=sizes["mup"]["count"],
        up_diode_units=diode_in_units(sizes["mbq"], sizes["mup"], "MBQ"),
        gbw_hz=gbw, p2_hz=p2, slew_v_per_s=op.get("slew_v_per_s", math.inf),
    )

    # each diode node's conductance beyond the diode's gm (its own and the bias
    # leg's drain conductance) is what the core's run shows above the table
    p.g_bn = y_low[BN][BN].real - p.gm_bn
    p.g_bp = y_low[BP][BP].real - p.gm_bp
    p.notes.update({f"scale_{name}": value for name, value in scale.items()})
    p.notes["gm_dn_core"] = y_low[G][BN].real
    p.notes["gm_up_core"] = y_low[G][BP].real
    p.notes["c_cs_in"] = c_cs_in
    p.notes["opamp_excess_phase_deg"] = excess

    # the lone copies times the drawn counts must give what the core's own run
    # measures, which a misread netlist or a copy of the wrong device does not
    check_units("MP", scale["mp"], 1)
    check_units("MCS", scale["cs"], sizes["mcs"]["count"])
    check_units("MCUR", scale["cur"], sizes["mcur"]["count"])
    check_units("MDN", p.notes["gm_dn_core"] / p.i_dn_unit.slope(p.v_bn), sizes["mdn"]["count"])
    check_units("MUP", p.notes["gm_up_core"] / p.i_up_unit.slope(p.vdd - p.v_bp), sizes["mup"]["count"])

    if pull_up:
        p.pull_up = pull_up_parameters(y_low, y_cap, drives_cap["drive_boost"], w, pull_up, sizes)
        p.gate_rc = model.GateRC(r_z=pull_up["devices"]["r_z_ohm"], c_g=pull_up["devices"]["c_g_f"])
        p.c_g0 -= p.gate_rc.c_g
        if not p.c_g0 > 0:
            raise BenchError(f"C_G's copy ({1e12 * p.gate_rc.c_g:.4g} pF) exceeds G's capacitance")
        check_pull_up(p, y_low, drives_low["drive_boost"], pull_up["devices"], sizes)
    return p


def pull_up_parameters(y_low, y_cap, boost_cap, omega, pull_up, sizes):
    """The pull-up's block from the eight-node matrix and the lone units.

    The VOUT_AC drive shows what each pull-up node couples to VOUT through
    MNR and MNU, whose sources sit there.
    """
    G, VBD, VB, Q = model.G, model.VBD, model.VB, model.Q
    op, devices = pull_up["op"], pull_up["devices"]
    g_f = -y_low[VB][VBD].real
    c_nu = boost_cap[VB].imag / omega
    c_vq = -y_cap[VB][Q].imag / omega
    c_nr = boost_cap[VBD].imag / omega
    c_q_out = boost_cap[Q].imag / omega
    block = model.PullUp(
        v_vbd=op["op_vbd"], v_vb=op["op_vb"], v_q=op["op_q"],
        i_nu_unit=model.Table(devices["nu_vgs"], devices["nu_id"]),
        i_nr_unit=model.Table(devices["nr_vgs"], devices["nr_id"]),
        i_qo_unit=model.Table(devices["qo_vsg"], devices["qo_id"]),
        units_nu=sizes["mnu"]["count"], units_nr=sizes["mnr"]["count"], units_qo=sizes["mqo"]["count"],
        diode_units=diode_in_units(sizes["mqd"], sizes["mqo"], "MQD"),
        g_f=g_f, c_vb=y_cap[VB][VB].imag / omega - c_nu - c_vq, g_vb=y_low[VB][VB].real - g_f,
        c_nu=c_nu, c_vq=c_vq, c_nr=c_nr, c_node_vbd=y_cap[VBD][VBD].imag / omega - c_nr, g_vbd=0.0,
        c_q_out=c_q_out, c_node_q=y_cap[Q][Q].imag / omega - c_q_out - c_vq, g_q=0.0,
        c_qo_dg=-y_cap[G][Q].imag / omega, c_qo_gd=-y_cap[Q][G].imag / omega,
    )
    # Q's coupling to VOUT is MNU's drain charge against its source, which the
    # kit's charge model can make negative, so only the nodes' own must be positive
    values = {name: getattr(block, name) for name in ("c_vb", "c_nu", "c_nr", "c_node_vbd", "c_node_q")}
    if not all(value > 0 for value in values.values()) or not g_f > 0:
        raise BenchError("pull-up nodes read " + ", ".join(
            f"{name} {1e15 * value:.4g} fF" for name, value in values.items()) + f", R_F {1 / g_f:.4g} Ohm")
    return block


def check_pull_up(p, y_low, boost_low, devices, sizes):
    """The pull-up's lone copies against the core's own run, and its rest conductances."""
    G, VBD, VB, Q = model.G, model.VBD, model.VB, model.Q
    pu = p.pull_up
    pu.g_vbd = y_low[VBD][VBD].real - p.gm_nr - pu.g_f
    pu.g_q = y_low[Q][Q].real - p.gm_qd
    p.notes["gm_nu_core"] = y_low[Q][VB].real
    p.notes["gm_nr_core"] = boost_low[VBD].real
    p.notes["gm_qo_core"] = y_low[G][Q].real
    check_units("MNU", p.notes["gm_nu_core"] / (p.gm_nu / pu.units_nu), pu.units_nu)
    check_units("MNR", p.notes["gm_nr_core"] / (p.gm_nr / pu.units_nr), pu.units_nr)
    check_units("MQO", p.notes["gm_qo_core"] / (p.gm_qo / pu.units_qo), pu.units_qo)
    check_units("R_F", devices["r_f_ohm"] * pu.g_f, 1)
    check_units("C_VB", pu.c_vb / devices["c_vb_f"], 1)


def pull_up_tables(folder, op):
    nu_vgs, (nu_id,) = read_columns(os.path.join(folder, "mnu.txt"), 1)
    nr_vgs, (nr_id,) = read_columns(os.path.join(folder, "mnr.txt"), 1)
    qo_vg, (qo_id,) = read_columns(os.path.join(folder, "mqo.txt"), 1)
    return {"nu_vgs": nu_vgs, "nu_id": nu_id, "nr_vgs": nr_vgs, "nr_id": nr_id,
            "qo_vsg": [op["op_vdd"] - v for v in qo_vg], "qo_id": qo_id}


def device_tables(folder, op):
    mp_vgs, (mp_id, mp_cgs, mp_csg) = read_columns(os.path.join(folder, "mp.txt"), 3)
    cs_vgs, (cs_id,) = read_columns(os.path.join(folder, "mcs.txt"), 1)
    cur_vg, (cur_id,) = read_columns(os.path.join(folder, "mcur.txt"), 1)
    dn_vg, (dn_id,) = read_columns(os.path.join(folder, "mdn.txt"), 1)
    up_vg, (up_id,) = read_columns(os.path.join(folder, "mup.txt"), 1)
    up_vsg = [op["op_vdd"] - v for v in up_vg]
    return {
        "mp_vgs": mp_vgs, "mp_id": mp_id, "mp_cgs": mp_cgs, "mp_csg": mp_csg,
        "cs_vgs": cs_vgs, "cs_id": cs_id, "cur_vg": cur_vg, "cur_id": cur_id,
        "dn_vg": dn_vg, "dn_id": dn_id, "up_vsg": up_vsg, "up_id": up_id,
    }


# ------------------------------------------------------------------------------
# Transistors' loops
# ------------------------------------------------------------------------------

LOOP_FILES = ("fast_v.txt", "fast_i.txt", "slow_v.txt", "slow_i.txt")


def transistor_loops(folder, header, netlist):
    """Fast and slow margins of the loops deck at no load and code 8, run here."""
    # a stale probe file would pass for a run that stopped at its operating point
    for name in LOOP_FILES:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    run_deck(folder, "loops", header, netlist, deck_body(os.path.join(HERE, "loops.sp")),
             {"iload": 0.0, "code": 8})
    return loopgain.loop_figures(*loopgain.probe_ratio(folder, "fast"), *loopgain.probe_ratio(folder, "slow"))


def pm_error(model_pm_deg, transistor_pm_deg):
    """Distance between two phase margins in degrees."""
    for value in (model_pm_deg, transistor_pm_deg):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"phase margin {value!r} is not a number")
    return abs(model_pm_deg - transistor_pm_deg)


# ------------------------------------------------------------------------------
# Offset and trim budget
# ------------------------------------------------------------------------------

# op-amp first stage and divider unit, as drawn in the schematics
OPAMP = dict(pair_w_um=8, pair_l_um=4, sink_w_um=8, sink_l_um=8, mirror_w_um=4, mirror_l_um=8,
             r_sink_area_um2=0.35 * 200, r_mirror_area_um2=0.35 * 200)
DIVIDER_UNIT = dict(w_um=1.41, l_um=11.2, head_share=278 / 2854)


def trim_prediction(op, trim_op, devices):
    amp = trim_budget.OpampMismatch(
        current_a=op["opamp_tail_a"] / 2, gm_pair_s=devices["gm_pair_s"],
        gm_sink_s=devices["gm_sink_s"], gm_mirror_s=devices["gm_mirror_s"],
        r_sink_ohm=devices["r_sink_ohm"], r_mirror_ohm=devices["r_mirror_ohm"], **OPAMP)
    sigma_offset, terms = amp.sigma_offset_v()
    divider = trim_budget.sigma_divider_pct(trim_budget.sigma_unit_resistor(**DIVIDER_UNIT))
    result = trim_budget.budget(
        vref_v=op["op_vref_ss"], sigma_offset_v=sigma_offset, divider_sigma_pct=divider,
        vout_corner_v=op["op_vout"], vout_trim_v=trim_op["op_vout"],
        load_shift_v=op["op_vout_full"] - op["op_vout"])
    result["sigma_offset_mv"] = 1e3 * sigma_offset
    result["sigma_divider_pct"] = divider
    result.update({f"offset_{name}_mv": 1e3 * value for name, value in terms.items()})
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

OP_NAMES = ["op_vout", "op_g", "op_fb", "op_og", "op_vdd", "op_vref_ss", "op_isup",
            "op_ifull", "op_vout_full", "opamp_tail_a"]
DEVICE_NAMES = ["boost_bias_a", "boost_bias_up_a", "boost_bn_v", "gm_pair_s", "gm_sink_s", "gm_mirror_s", "c_cc_f",
                "r_sink_ohm", "r_mirror_ohm"]
STEP_NAMES = ["undershoot_mv", "vout_before_v"]
PULL_UP_OP_NAMES = ["op_vbd", "op_vb", "op_q"]
PULL_UP_DEVICE_NAMES = ["r_f_ohm", "r_z_ohm", "c_vb_f", "c_g_f"]


def pull_up_runs(folder, header, netlist, circuit, op, sizes, passive_sizes):
    """The eight-node matrix and the pull-up's lone copies, for a core with the pull-up.

    pull_up_nodes.sp probes the nets by their schematic names, which the nets
    found from the devices must match.
    """
    names = {role: net.lower() for role, net in sizes["nets"].items()}
    if names != {"vbd": "vbd", "vb": "vb", "q": "q"}:
        raise BenchError("pull-up nets " + ", ".join(f"{role} {net}" for role, net in names.items())
                         + " are not those that pull_up_nodes.sp probes")
    missing = {"rf", "cvb", "rz", "cg"} - set(passive_sizes)
    if missing:
        raise BenchError(f"pull_up.sp needs R_F, C_VB, R_Z and C_G; {', '.join(sorted(missing))} not in the core")
    text = run_deck(folder, "pull_up_nodes", header, netlist,
                    circuit + deck_body(os.path.join(DECKS, "pull_up_nodes.sp")), {"iload": 0.0})
    pull_op = figures(text, PULL_UP_OP_NAMES)
    params = {**{key: op[key] for key in ("op_vout", "op_g", "op_vdd")},
              "op_q": pull_op["op_q"], "op_vb": pull_op["op_vb"], **pull_up_settings(sizes, passive_sizes)}
    text = run_deck(folder, "pull_up", header, netlist, deck_body(os.path.join(DECKS, "pull_up.sp")), params)
    devices = figures(text, PULL_UP_DEVICE_NAMES)
    devices.update(pull_up_tables(folder, op))
    return {"op": pull_op, "devices": devices}


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        load_a = rated_load_a(header)
        with open(netlist) as handle:
            text = handle.read()
        sizes = core_sizes(text)
        passive_sizes = core_passives(text, sizes)
        if "rz" in passive_sizes and "nets" not in sizes:
            raise BenchError("C_G behind a resistor is modelled only with the pull-up")

        small = deck_body(os.path.join(DECKS, "small_signal.sp"))
        op_text = run_deck(folder, "small_signal", header, netlist, small, {"iload": 0.0})
        op = figures(op_text, OP_NAMES)
        if not math.isclose(op["op_ifull"], load_a, rel_tol=1e-6):
            raise BenchError(f"the decks load {op['op_ifull']:.4g} A, the header rates {load_a:.4g} A")

        circuit = small[:small.index(".control")]
        trim_text = run_deck(folder, "trim_point", header, netlist, circuit + TRIM_POINT,
                             {"iload": 0.0})
        trim_op = figures(trim_text, ["op_vout"])

        device_text = run_deck(folder, "devices", header, netlist,
                               deck_body(os.path.join(DECKS, "devices.sp")),
                               {**{key: op[key] for key in ("op_vout", "op_g", "op_og", "op_vdd")},
                                **device_settings(sizes)})
        device_figures = figures(device_text, DEVICE_NAMES)
        devices = device_tables(folder, op)
        devices.update(device_figures)

        step_text = run_deck(folder, "load_step", header, netlist,
                             deck_body(os.path.join(HERE, "load_step.sp")), {})
        step = figures(step_text, STEP_NAMES)
        transistor_fast, transistor_slow = transistor_loops(folder, header, netlist)

        pull_up = None
        if "nets" in sizes:
            pull_up = pull_up_runs(folder, header, netlist, circuit, op, sizes, passive_sizes)

        op["slew_v_per_s"] = op["opamp_tail_a"] / devices["c_cc_f"]
        p = parameters(op, folder, devices, sizes, pull_up)
        pm_fast, pm_slow = model_margins(p)
        unity_hz, second_hz = model.poles(p)
        split = {name: 1e3 * value for name, value in model.undershoot_split(p, step_a=load_a).items()}
        undershoot_mv = split["total"]
        budget = trim_prediction(op, trim_op, devices)
        error_deg = pm_error(pm_fast["pm_deg"], transistor_fast["pm_deg"])
    except (BenchError, model.ModelError, loopgain.LoopError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_figures({
        "rated_load_ma": 1e3 * load_a,
        "mp_w_um": sizes["mp"]["w"], "mp_fingers": sizes["mp"]["nf"],
        "mcs_units_drawn": sizes["mcs"]["count"], "mcur_units_drawn": sizes["mcur"]["count"],
        "mdn_units": sizes["mdn"]["count"], "mup_units": sizes["mup"]["count"],
        "c_g0_pf": 1e12 * p.c_g0, "c_gs_pf": 1e12 * p.c_gs_total, "c_sg_pf": 1e12 * p.c_sg_total,
        "c_out_pf": 1e12 * p.c_out,
        "c_ff_pf": 1e12 * p.c_ff, "c_fb_pf": 1e12 * p.c_fb,
        "r1_kohm": 1e-3 / p.g1, "r2_kohm": 1e-3 / p.g2,
        "gm_mp_ms": 1e3 * p.gm_mp, "gm_cs_us": 1e6 * p.gm_cs, "gm_cur_us": 1e6 * p.gm_cur,
        "mp_scale": p.notes["scale_mp"], "mcs_units": p.notes["scale_cs"],
        "mcur_units": p.notes["scale_cur"],
        "c_cs_in_ff": 1e15 * p.notes["c_cs_in"], "c_cs_dg_ff": 1e15 * p.c_cs_dg, "c_cs_gd_ff": 1e15 * p.c_cs_gd,
        "c_bn_pf": 1e12 * p.c_bn, "c_bp_pf": 1e12 * p.c_bp,
        "c_node_bn_ff": 1e15 * p.c_node_bn, "c_node_bp_ff": 1e15 * p.c_node_bp,
        "c_dn_dg_ff": 1e15 * p.c_dn_dg, "c_up_dg_ff": 1e15 * p.c_up_dg,
        "boost_bias_ua": 1e6 * p.i_bias, "boost_bias_up_ua": 1e6 * p.i_bias_up, "gm_bn_us": 1e6 * p.gm_bn, "gm_bp_us": 1e6 * p.gm_bp,
        "g_bn_us": 1e6 * p.g_bn, "g_bp_us": 1e6 * p.g_bp,
        "gm_dn_us": 1e6 * p.gm_dn, "gm_up_us": 1e6 * p.gm_up,
        "gm_dn_core_us": 1e6 * p.notes["gm_dn_core"], "gm_up_core_us": 1e6 * p.notes["gm_up_core"],
        "boost_low_pf": 1e12 * p.c_boost_low,
        "opamp_gbw_khz": 1e-3 * p.gbw_hz,
        "opamp_excess_phase_deg": p.notes["opamp_excess_phase_deg"],
        "opamp_slew_v_per_us": 1e-6 * p.slew_v_per_s,
        "fast_unity_mhz": 1e-6 * unity_hz, "fast_p2_mhz": 1e-6 * second_hz,
        "fast_crossing_mhz": 1e-6 * pm_fast["crossing_hz"],
        "slow_crossing_khz": 1e-3 * pm_slow["crossing_hz"],
        "pm_fast_deg": pm_fast["pm_deg"], "pm_slow_deg": pm_slow["pm_deg"],
        "fast_crossing_transistors_mhz": 1e-6 * transistor_fast["crossing_hz"],
        "pm_fast_transistors_deg": transistor_fast["pm_deg"], "model_pm_error_deg": error_deg,
        "pm_slow_transistors_deg": transistor_slow["pm_deg"],
        "undershoot_model_mv": undershoot_mv,
        "undershoot_transistor_mv": step["undershoot_mv"],
        "undershoot_error_pct": 100 * abs(undershoot_mv - step["undershoot_mv"]) / step["undershoot_mv"],
        "undershoot_delay_mv": split["delay"], "undershoot_slew_mv": split["slew"],
        "undershoot_charge_mv": split["charge"],
    })
    if p.pull_up:
        pu = p.pull_up
        print_figures({
            "mnu_units": pu.units_nu, "mnr_units": pu.units_nr, "mqo_units": pu.units_qo,
            "gm_nu_us": 1e6 * p.gm_nu, "gm_nu_core_us": 1e6 * p.notes["gm_nu_core"],
            "gm_nr_us": 1e6 * p.gm_nr, "gm_nr_core_us": 1e6 * p.notes["gm_nr_core"],
            "gm_qd_us": 1e6 * p.gm_qd, "gm_qo_us": 1e6 * p.gm_qo, "gm_qo_core_us": 1e6 * p.notes["gm_qo_core"],
            "i_nu_rest_ua": 1e6 * pu.units_nu * pu.i_nu_unit(pu.v_vb - p.v_out),
            "r_f_kohm": 1e-3 / pu.g_f, "c_vb_pf": 1e12 * pu.c_vb,
            "c_nu_ff": 1e15 * pu.c_nu, "c_nr_ff": 1e15 * pu.c_nr, "c_node_vbd_ff": 1e15 * pu.c_node_vbd,
            "c_node_q_ff": 1e15 * pu.c_node_q, "c_q_out_ff": 1e15 * pu.c_q_out, "c_qo_dg_ff": 1e15 * pu.c_qo_dg,
            "r_z_kohm": 1e-3 * p.gate_rc.r_z, "c_g_pf": 1e12 * p.gate_rc.c_g,
            "undershoot_without_pull_up_mv": split["without_pull_up"], "undershoot_pull_up_mv": split["pull_up"],
        })
    if math.isfinite(p.p2_hz):
        print_figures({"opamp_p2_mhz": 1e-6 * p.p2_hz})
    print_figures({f"trim_{name}": value for name, value in budget.items()})
    for current, v_gs, charge, gm, c_gs in model.pass_device_table(p, sorted(set(PASS_TABLE_A) | {load_a})):
        tag = f"{current * 1e3:g}ma".replace(".", "p")
        print_figures({f"mp_vgs_{tag}_v": v_gs, f"mp_charge_{tag}_pc": 1e12 * charge,
                       f"mp_gm_{tag}_ms": 1e3 * gm, f"mp_cgs_{tag}_pf": 1e12 * c_gs})
    return 0


TRIM_POINT = """.temp 27
.param vdd = 3.3
.control
set num_threads=1
op
let op_fb_error = abs(v(fb) - v(xdut.xtop.vref_ss))
if op_fb_error gt 0.02
  echo "model: trim point does not regulate, FB off VREF_SS by $&op_fb_error V"
  quit 1
end
let op_vout = v(vout)
echo "op_vout = $&op_vout"
.endc
.end
"""


def model_margins(p):
    sweep = model.frequencies()
    fast = [model.fast_return_ratio(p, f) for f in sweep]
    slow = [model.slow_return_ratio(p, f) for f in sweep]
    return loopgain.loop_figures(sweep, fast, sweep, slow)


if __name__ == "__main__":
    sys.exit(main())
