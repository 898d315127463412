#!/usr/bin/env python3
# ==============================================================================
# model_bench.py          model parameters from block runs, then its figures
# ==============================================================================
"""Runs the model's block simulations and one transistor load step at a corner.

small_signal.sp gives the operating point, the nodal matrix of G, VOUT and FB,
the transconductances into G and the op-amp's gain; devices.sp gives the lone
devices' tables at that operating point; load_step.sp, the row's own deck,
gives the transistor undershoot. The model is built from the first two only.

Usage: model_bench.py    (a signoff command bench: SIGNOFF_HEADER,
                          SIGNOFF_NETLIST, SIGNOFF_DIR)
"""

import math
import os
import re
import subprocess
import sys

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
BOOST_MIRROR = 4
PASS_TABLE_A = (0.15e-3, 1e-3, 10e-3)


class BenchError(Exception):
    """A block run or a reading that gives no valid parameter."""


# ------------------------------------------------------------------------------
# Running decks
# ------------------------------------------------------------------------------

def run_deck(folder, name, header, netlist, body, params):
    """Writes one deck with the sign-off's header and cells, runs it, returns stdout."""
    lines = [f"* model block run {name}", f".include {header}", f".include {netlist}"]
    lines += [f".param {key} = {value!r}" for key, value in params.items()]
    # the run's own folder takes the wrdata files, so the project's includes
    # are made absolute
    root = os.getcwd()
    body = re.sub(r"^\.include (spice|benches)/", rf".include {root}/\1/", body, flags=re.MULTILINE)
    text = "\n".join(lines) + "\n" + body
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
# Parameters from the block runs
# ------------------------------------------------------------------------------

def nodal_matrix(folder, frequency):
    """Y of G, VOUT and FB from the three injections, and the drive runs."""
    columns, actual = [], None
    for name in ("inject_g", "inject_vout", "inject_fb"):
        actual, vector = read_complex_at(os.path.join(folder, name + ".txt"), 4, frequency)
        columns.append(vector[:3])
    impedance = [[columns[j][i] for j in range(3)] for i in range(3)]
    admittance = [model.solve(impedance, [1.0 if k == j else 0.0 for k in range(3)]) for j in range(3)]
    y = [[admittance[j][i] for j in range(3)] for i in range(3)]
    drives = {}
    for name in ("drive_cs", "drive_og", "drive_boost"):
        _, vector = read_complex_at(os.path.join(folder, name + ".txt"), 5, frequency)
        voltages = vector[:3]
        drives[name] = [sum(y[i][j] * voltages[j] for j in range(3)) for i in range(3)]
        drives[name + "_source"] = vector[4]
    return actual, y, drives


def opamp_fit(folder):
    """GBW from |OG/FB| where it falls as an integrator, second pole from phase."""
    low_hz, low = read_complex_at(os.path.join(folder, "inject_fb.txt"), 4, GBW_HZ)
    gbw = abs(low[3] / low[2]) * low_hz
    high_hz, high = read_complex_at(os.path.join(folder, "inject_fb.txt"), 4, P2_HZ)
    excess = -(math.degrees(math.atan2((high[3] / high[2]).imag, (high[3] / high[2]).real)) + 90.0)
    p2 = high_hz / math.tan(math.radians(excess)) if 0.5 < excess < 89.5 else math.inf
    return gbw, p2, excess


def parameters(op, folder, devices):
    omega_g = 2 * math.pi
    f_low, y_low, drives_low = nodal_matrix(folder, CONDUCTANCE_HZ)
    f_cap, y_cap, drives_cap = nodal_matrix(folder, CAPACITANCE_HZ)
    w = omega_g * f_cap

    c_gv = -y_cap[0][1].imag / w
    c_vg = -y_cap[1][0].imag / w
    c_gg = y_cap[0][0].imag / w
    c_vv = y_cap[1][1].imag / w
    c_ff = -y_cap[2][1].imag / w
    c_fbfb = y_cap[2][2].imag / w
    g1 = -y_low[2][1].real
    g2 = y_low[2][2].real - g1

    # CS_IN's own capacitance (MCS gates and wire) joins FB in the closed
    # loop; the drive source's current is the current into CS_IN, negated
    c_cs_in = -drives_cap["drive_cs_source"].imag / w

    # Lone devices give the shape of each law; the core's own block run gives
    # its size, so that the tables match the measured transconductances.
    gm_mp = -y_low[1][0].real
    gm_cs = -drives_low["drive_cs"][0].real
    gm_cur = -drives_low["drive_og"][0].real
    boost_low = -drives_low["drive_boost"][0].imag / (omega_g * f_low)
    v_gs = op["op_g"] - op["op_vout"]
    mp_unit = model.Table(devices["mp_vgs"], devices["mp_id"])
    cs_unit = model.Table(devices["cs_vgs"], devices["cs_id"])
    cur_unit = model.Table(devices["cur_vg"], devices["cur_id"])
    scale = {
        "mp": gm_mp / mp_unit.slope(v_gs),
        "cs": gm_cs / cs_unit.slope(op["op_fb"]),
        "cur": -gm_cur / cur_unit.slope(op["op_og"]),
        "boost": boost_low / (BOOST_MIRROR * (devices["c_bn_f"] + devices["c_bp_f"])),
    }
    c_gs = model.Table(devices["mp_vgs"], devices["mp_cgs"])
    c_sg = model.Table(devices["mp_vgs"], devices["mp_csg"])
    up_unit = model.Table(devices["up_vsg"], devices["up_id"])

    gbw, p2, excess = opamp_fit(folder)
    p = model.Parameters(
        v_out=op["op_vout"], v_g=op["op_g"], v_fb=op["op_fb"], v_og=op["op_og"], vdd=op["op_vdd"],
        c_g0=c_gg - c_gv, g_g=y_low[0][0].real,
        i_mp=mp_unit.scaled(scale["mp"]), c_gs=c_gs, c_gs_wiring=c_gv - c_gs(v_gs),
        c_sg=c_sg, c_sg_wiring=c_vg - c_sg(v_gs),
        c_out=c_vv - c_gv - c_ff, g_out=y_low[1][1].real - gm_mp - g1,
        g1=g1, g2=g2, c_ff=c_ff, c_fb=c_fbfb - c_ff + c_cs_in,
        i_cs=cs_unit.scaled(scale["cs"]), i_cur=cur_unit.scaled(scale["cur"]),
        c_bn=scale["boost"] * devices["c_bn_f"], c_bp=scale["boost"] * devices["c_bp_f"],
        c_node_bn=5 * devices["cgg_dn"](devices["boost_bn_v"]),
        c_node_bp=5 * devices["cgg_up"](up_unit.inverse(devices["boost_bias_a"])),
        i_bias=devices["boost_bias_a"], v_bn=devices["boost_bn_v"],
        i_dn_unit=model.Table(devices["dn_vg"], devices["dn_id"]), i_up_unit=up_unit, mirror=BOOST_MIRROR,
        gbw_hz=gbw, p2_hz=p2, slew_v_per_s=op.get("slew_v_per_s", math.inf),
    )
    p.notes.update({f"scale_{name}": value for name, value in scale.items()})
    p.notes["opamp_excess_phase_deg"] = excess
    return p


def device_tables(folder, op):
    mp_vgs, (mp_id, mp_cgs, mp_csg) = read_columns(os.path.join(folder, "mp.txt"), 3)
    cs_vgs, (cs_id,) = read_columns(os.path.join(folder, "mcs.txt"), 1)
    cur_vg, (cur_id,) = read_columns(os.path.join(folder, "mcur.txt"), 1)
    dn_vg, (dn_id, dn_cgg) = read_columns(os.path.join(folder, "mdn.txt"), 2)
    up_vg, (up_id, up_cgg) = read_columns(os.path.join(folder, "mup.txt"), 2)
    up_vsg = [op["op_vdd"] - v for v in up_vg]
    return {
        "mp_vgs": mp_vgs, "mp_id": mp_id, "mp_cgs": mp_cgs, "mp_csg": mp_csg,
        "cs_vgs": cs_vgs, "cs_id": cs_id, "cur_vg": cur_vg, "cur_id": cur_id,
        "dn_vg": dn_vg, "dn_id": dn_id, "cgg_dn": model.Table(dn_vg, dn_cgg),
        "up_vsg": up_vsg, "up_id": up_id, "cgg_up": model.Table(up_vsg, up_cgg),
    }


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
        load_shift_v=op["op_vout_10ma"] - op["op_vout"])
    result["sigma_offset_mv"] = 1e3 * sigma_offset
    result["sigma_divider_pct"] = divider
    result.update({f"offset_{name}_mv": 1e3 * value for name, value in terms.items()})
    return result


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

OP_NAMES = ["op_vout", "op_g", "op_fb", "op_og", "op_vdd", "op_vref_ss", "op_isup",
            "op_vout_10ma", "opamp_tail_a"]
DEVICE_NAMES = ["boost_bias_a", "boost_bn_v", "gm_pair_s", "gm_sink_s", "gm_mirror_s", "c_bn_f",
                "c_bp_f", "c_cc_f", "r_sink_ohm", "r_mirror_ohm"]
STEP_NAMES = ["undershoot_mv", "vout_before_v"]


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
        small = deck_body(os.path.join(DECKS, "small_signal.sp"))
        op_text = run_deck(folder, "small_signal", header, netlist, small, {"iload": 0.0})
        op = figures(op_text, OP_NAMES)

        circuit = small[:small.index(".control")]
        trim_text = run_deck(folder, "trim_point", header, netlist, circuit + TRIM_POINT,
                             {"iload": 0.0})
        trim_op = figures(trim_text, ["op_vout"])

        device_text = run_deck(folder, "devices", header, netlist,
                               deck_body(os.path.join(DECKS, "devices.sp")),
                               {key: op[key] for key in ("op_vout", "op_g", "op_og", "op_vdd")})
        device_figures = figures(device_text, DEVICE_NAMES)
        devices = device_tables(folder, op)
        devices.update(device_figures)

        step_text = run_deck(folder, "load_step", header, netlist,
                             deck_body(os.path.join(HERE, "load_step.sp")), {})
        step = figures(step_text, STEP_NAMES)

        op["slew_v_per_s"] = op["opamp_tail_a"] / devices["c_cc_f"]
        p = parameters(op, folder, devices)
        pm_fast, pm_slow = model_margins(p)
        unity_hz, second_hz = model.poles(p)
        undershoot_mv = 1e3 * model.undershoot(p)
        budget = trim_prediction(op, trim_op, devices)
    except (BenchError, model.ModelError, loopgain.LoopError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_figures({
        "c_g0_pf": 1e12 * p.c_g0, "c_gs_pf": 1e12 * p.c_gs_total, "c_sg_pf": 1e12 * p.c_sg_total,
        "c_out_pf": 1e12 * p.c_out,
        "c_ff_pf": 1e12 * p.c_ff, "c_fb_pf": 1e12 * p.c_fb,
        "r1_kohm": 1e-3 / p.g1, "r2_kohm": 1e-3 / p.g2,
        "gm_mp_ms": 1e3 * p.gm_mp, "gm_cs_us": 1e6 * p.gm_cs, "gm_cur_us": 1e6 * p.gm_cur,
        "mp_scale": p.notes["scale_mp"], "mcs_units": p.notes["scale_cs"],
        "mcur_units": p.notes["scale_cur"], "boost_scale": p.notes["scale_boost"],
        "boost_bias_ua": 1e6 * p.i_bias, "gm_bn_us": 1e6 * p.gm_bn, "gm_bp_us": 1e6 * p.gm_bp,
        "boost_low_pf": 1e12 * p.mirror * (p.c_bn + p.c_bp),
        "opamp_gbw_khz": 1e-3 * p.gbw_hz,
        "opamp_excess_phase_deg": p.notes["opamp_excess_phase_deg"],
        "opamp_slew_v_per_us": 1e-6 * p.slew_v_per_s,
        "fast_unity_mhz": 1e-6 * unity_hz, "fast_p2_mhz": 1e-6 * second_hz,
        "fast_crossing_mhz": 1e-6 * pm_fast["crossing_hz"],
        "slow_crossing_khz": 1e-3 * pm_slow["crossing_hz"],
        "pm_fast_deg": pm_fast["pm_deg"], "pm_slow_deg": pm_slow["pm_deg"],
        "undershoot_model_mv": undershoot_mv,
        "undershoot_transistor_mv": step["undershoot_mv"],
        "undershoot_error_pct": 100 * abs(undershoot_mv - step["undershoot_mv"]) / step["undershoot_mv"],
    })
    if math.isfinite(p.p2_hz):
        print_figures({"opamp_p2_mhz": 1e-6 * p.p2_hz})
    print_figures({f"trim_{name}": value for name, value in budget.items()})
    for current, v_gs, charge, gm, c_gs in model.pass_device_table(p, PASS_TABLE_A):
        tag = f"{current * 1e3:g}ma".replace(".", "p")
        print_figures({f"mp_vgs_{tag}_v": v_gs, f"mp_charge_{tag}_pc": 1e12 * charge,
                       f"mp_gm_{tag}_ms": 1e3 * gm, f"mp_cgs_{tag}_pf": 1e12 * c_gs})
    return 0


TRIM_POINT = """.temp 27
.param vdd = 3.3
.control
set num_threads=1
op
let op_fb_error = abs(v(fb) - v(xdut.vref_ss))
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
