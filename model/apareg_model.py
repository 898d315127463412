# ==============================================================================
# apareg_model.py         loop gains, load step and trim budget
# ==============================================================================
"""A behavioural model of apareg whose parameters come from block simulations.

The fast loop is five nodes: G and VOUT coupled by MP's Cgs and gm, the
divider tap FB behind R1 || C_ff and joined to MCS's gate CS_IN, and the gate
boost's nodes BN and BP on their diodes, coupled to VOUT by C_BN and C_BP and
copied N times into G. A core with the pull-up referenced to VOUT adds its
nodes VBD, VB and Q, and a C_G behind a resistor adds the node GC. The
slow loop is the op-amp, an integrator with a second pole, on OG, which sets
the current of MCUR. The load step integrates the same nodes in time with MP's
current and gate charge, MCS, MCUR and the boost devices as tables. Rerun with
mechanisms made ideal, it also parts its undershoot into the loop's delay, the
slew of G and MP's gate charge, and rerun without the pull-up, it gives what
the pull-up saves.
"""

import bisect
import math
from dataclasses import dataclass, field

NODES = ("g", "vout", "fb", "bn", "bp")
PULL_UP_NODES = ("vbd", "vb", "q")
G, VOUT, FB, BN, BP = range(5)
VBD, VB, Q = range(5, 8)


class ModelError(Exception):
    """Parameters or a result that the model cannot use."""


# ------------------------------------------------------------------------------
# Tables and linear algebra
# ------------------------------------------------------------------------------

class Table:
    """y(x) by linear interpolation over a sweep, held flat past its ends."""

    def __init__(self, xs, ys):
        pairs = sorted(zip(xs, ys))
        if len(pairs) < 2:
            raise ModelError("a table needs at least two points")
        self.xs = [x for x, _ in pairs]
        self.ys = [y for _, y in pairs]
        if any(b <= a for a, b in zip(self.xs, self.xs[1:])):
            raise ModelError("a table's sweep must rise strictly")

    def __call__(self, x):
        index = min(max(bisect.bisect_right(self.xs, x) - 1, 0), len(self.xs) - 2)
        x0, x1 = self.xs[index], self.xs[index + 1]
        share = min(max((x - x0) / (x1 - x0), 0.0), 1.0)
        return self.ys[index] + share * (self.ys[index + 1] - self.ys[index])

    def slope(self, x):
        """dy/dx at x from the parabola through the three nearest points."""
        index = min(max(bisect.bisect_left(self.xs, x), 1), len(self.xs) - 2)
        (x0, x1, x2), (y0, y1, y2) = self.xs[index - 1:index + 2], self.ys[index - 1:index + 2]
        return (y0 * (2 * x - x1 - x2) / ((x0 - x1) * (x0 - x2))
                + y1 * (2 * x - x0 - x2) / ((x1 - x0) * (x1 - x2))
                + y2 * (2 * x - x0 - x1) / ((x2 - x0) * (x2 - x1)))

    def scaled(self, factor):
        return Table(self.xs, [factor * y for y in self.ys])

    def integral(self):
        """The running integral of y over x, as a table on the same sweep."""
        total, ys = 0.0, [0.0]
        for index in range(1, len(self.xs)):
            total += 0.5 * (self.ys[index] + self.ys[index - 1]) * (self.xs[index] - self.xs[index - 1])
            ys.append(total)
        return Table(self.xs, ys)

    def inverse(self, y):
        """x at which a rising table reaches y."""
        if not self.ys[0] <= y <= self.ys[-1]:
            raise ModelError(f"{y:.4g} lies outside the table ({self.ys[0]:.4g} to {self.ys[-1]:.4g})")
        index = bisect.bisect_left(self.ys, y)
        index = min(max(index, 1), len(self.ys) - 1)
        y0, y1 = self.ys[index - 1], self.ys[index]
        x0, x1 = self.xs[index - 1], self.xs[index]
        return x0 + (y - y0) / (y1 - y0) * (x1 - x0) if y1 != y0 else x0


def solve(matrix, vector):
    """x of matrix . x = vector by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda i: abs(rows[i][column]))
        if rows[pivot][column] == 0:
            raise ModelError("singular nodal matrix")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for i in range(column + 1, size):
            factor = rows[i][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[i][j] -= factor * rows[column][j]
    result = [0.0] * size
    for i in reversed(range(size)):
        known = sum(rows[i][j] * result[j] for j in range(i + 1, size))
        result[i] = (rows[i][size] - known) / rows[i][i]
    return result


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class PullUp:
    """The pull-up referenced to VOUT: MNU from Q into VOUT, gated by VB.

    VB is VBD (MNR's diode on VOUT, fed by I_R) behind R_F and C_VB. MQD is
    Q's diode on VDD and MQO copies it into G. The unit tables are against
    Vgs (MNU at its drain on Q, MNR as a diode) and Vsg (MQO at its drain on
    G, which also serves as MQD's law in diode units). I_R is held at its
    operating point.
    """
    v_vbd: float
    v_vb: float
    v_q: float
    i_nu_unit: Table
    i_nr_unit: Table
    i_qo_unit: Table
    units_nu: float
    units_nr: float
    units_qo: float
    diode_units: float
    # R_F, VB's capacitance to VSS (C_VB) and its conductance
    g_f: float
    c_vb: float
    g_vb: float
    # MNU's gate to VOUT and to Q, MNR's gate to VOUT, the rest of VBD's
    # capacitance and its conductance beyond MNR's gm and R_F
    c_nu: float
    c_vq: float
    c_nr: float
    c_node_vbd: float
    g_vbd: float
    # Q: coupling to VOUT, the rest of its capacitance, its conductance beyond
    # MQD's gm, and MQO's gate-drain charge (G sees c_qo_dg from Q, Q sees
    # c_qo_gd from G)
    c_q_out: float
    c_node_q: float
    g_q: float
    c_qo_dg: float
    c_qo_gd: float


@dataclass
class GateRC:
    """C_G behind its series resistor R_Z, on the node GC."""
    r_z: float
    c_g: float


@dataclass
class Parameters:
    # operating point
    v_out: float
    v_g: float
    v_fb: float
    v_og: float
    # gate node: capacitance to AC ground and conductance (MCS, MCUR, boost),
    # with the other nodes held; a C_G behind R_Z is in gate_rc, not here
    c_g0: float
    g_g: float
    # pass device against Vgs: current, the capacitance that G sees to VOUT
    # (cgs + cgb), the one that VOUT sees to G (csg + cbg), and the wiring's
    # share of each beyond the device
    i_mp: Table
    c_gs: Table
    c_gs_wiring: float
    c_sg: Table
    c_sg_wiring: float
    # output node: capacitance to AC ground (10 pF load included) and
    # conductance (bleed and MP's output conductance)
    c_out: float
    g_out: float
    # feedback network: divider R1 and R2, C_ff across R1, C_FB on FB and CS_IN
    g1: float
    g2: float
    c_ff: float
    c_fb: float
    # common-source stage (four units) and current source (five units); MCS's
    # gate-drain charge is not reciprocal either: G sees c_cs_dg from CS_IN,
    # CS_IN sees c_cs_gd from G (CS_IN's own capacitance is in c_fb)
    i_cs: Table
    i_cur: Table
    c_cs_dg: float
    c_cs_gd: float
    # gate boost: coupling capacitors, the rest of each node's capacitance and
    # its conductance beyond the diode's gm, the mirrors' gate-drain charge
    # (G sees c_dn_dg from BN, BN sees c_dn_gd from G; likewise MUP), the
    # bias currents of BN's and BP's legs, BN's voltage, one mirror unit's
    # current against its gate voltage, the number of units on each side and
    # BP's diode in MUP units
    c_bn: float
    c_bp: float
    c_node_bn: float
    c_node_bp: float
    g_bn: float
    g_bp: float
    c_dn_dg: float
    c_dn_gd: float
    c_up_dg: float
    c_up_gd: float
    i_bias: float
    i_bias_up: float
    v_bn: float
    i_dn_unit: Table
    i_up_unit: Table
    mirror_dn: float
    mirror_up: float
    up_diode_units: float
    vdd: float
    # op-amp: unity-gain frequency, second pole, slew rate
    gbw_hz: float = 0.0
    p2_hz: float = math.inf
    slew_v_per_s: float = math.inf
    pull_up: PullUp = None
    gate_rc: GateRC = None
    notes: dict = field(default_factory=dict)

    @property
    def size(self):
        return len(NODES) + (len(PULL_UP_NODES) if self.pull_up else 0) + (1 if self.gate_rc else 0)

    @property
    def gc(self):
        """GC's index, after the pull-up's nodes."""
        if not self.gate_rc:
            raise ModelError("no C_G behind a resistor")
        return self.size - 1

    # derived operating point of the boost
    @property
    def v_gs(self):
        return self.v_g - self.v_out

    @property
    def dn_scale(self):
        """Diode current over mirror-unit current at BN (the units' Vds differ)."""
        return self.i_bias / self.i_dn_unit(self.v_bn)

    @property
    def v_bp(self):
        return self.vdd - self.i_up_unit.inverse(self.i_bias_up / self.up_diode_units)

    def i_up_diode(self, v_bp):
        return self.up_diode_units * self.i_up_unit(self.vdd - v_bp)

    # small-signal values at the operating point
    @property
    def gm_mp(self):
        return self.i_mp.slope(self.v_gs)

    @property
    def c_gs_total(self):
        return self.c_gs(self.v_gs) + self.c_gs_wiring

    @property
    def c_sg_total(self):
        return self.c_sg(self.v_gs) + self.c_sg_wiring

    @property
    def gm_cs(self):
        return self.i_cs.slope(self.v_fb)

    @property
    def gm_cur(self):
        return -self.i_cur.slope(self.v_og)

    @property
    def gm_bn(self):
        return self.dn_scale * self.i_dn_unit.slope(self.v_bn)

    @property
    def gm_dn(self):
        return self.mirror_dn * self.i_dn_unit.slope(self.v_bn)

    @property
    def gm_bp(self):
        return self.up_diode_units * self.i_up_unit.slope(self.vdd - self.v_bp)

    @property
    def gm_up(self):
        return self.mirror_up * self.i_up_unit.slope(self.vdd - self.v_bp)

    # pull-up, MQD and MQO at Q's operating point
    @property
    def gm_nu(self):
        return self.pull_up.units_nu * self.pull_up.i_nu_unit.slope(self.pull_up.v_vb - self.v_out)

    @property
    def gm_nr(self):
        return self.pull_up.units_nr * self.pull_up.i_nr_unit.slope(self.pull_up.v_vbd - self.v_out)

    @property
    def gm_qd(self):
        return self.pull_up.diode_units * self.pull_up.i_qo_unit.slope(self.vdd - self.pull_up.v_q)

    @property
    def gm_qo(self):
        return self.pull_up.units_qo * self.pull_up.i_qo_unit.slope(self.vdd - self.pull_up.v_q)

    @property
    def c_gate(self):
        """G's capacitance to AC ground with C_G's resistor shorted."""
        return self.c_g0 + (self.gate_rc.c_g if self.gate_rc else 0.0)

    @property
    def c_boost_low(self):
        """VOUT-to-G capacitance that the boost copies below its diodes' corners."""
        return (self.gm_dn / (self.gm_bn + self.g_bn) * self.c_bn
                + self.gm_up / (self.gm_bp + self.g_bp) * self.c_bp)


# ------------------------------------------------------------------------------
# Fast loop: nodal admittance matrix
# ------------------------------------------------------------------------------

def admittance(p, s, fast_closed=False):
    """Nodal matrix of G, VOUT, FB, BN and BP (and VBD, VB, Q, GC) at complex frequency s.

    Currents into a node are positive on the right-hand side, so each row is
    the sum of conductances and capacitances from that node, and a
    transconductance from node j into node i enters as -gm at [i][j].
    """
    y = [[0j] * p.size for _ in range(p.size)]

    def branch(a, b, admittance_ab):
        y[a][a] += admittance_ab
        y[b][b] += admittance_ab
        y[a][b] -= admittance_ab
        y[b][a] -= admittance_ab

    def shunt(a, admittance_a):
        y[a][a] += admittance_a

    # gate node and pass device (source follower, body on VOUT); the gate
    # couples to VOUT through cgs and VOUT back to the gate through csg
    shunt(G, p.g_g + s * p.c_g0)
    y[G][G] += s * p.c_gs_total
    y[G][VOUT] -= s * p.c_gs_total
    y[VOUT][VOUT] += s * p.c_gs_total
    y[VOUT][G] -= p.gm_mp + s * p.c_sg_total
    y[VOUT][VOUT] += p.gm_mp

    # output node and feedback network, with CS_IN joined to FB
    shunt(VOUT, p.g_out + s * p.c_out)
    branch(VOUT, FB, p.g1 + s * p.c_ff)
    shunt(FB, p.g2 + s * p.c_fb)
    y[FB][G] -= s * p.c_cs_gd

    # gate boost: diodes at BN and BP, capacitors to VOUT, mirrors into G
    shunt(BN, p.gm_bn + p.g_bn + s * p.c_node_bn)
    branch(BN, VOUT, s * p.c_bn)
    shunt(BP, p.gm_bp + p.g_bp + s * p.c_node_bp)
    branch(BP, VOUT, s * p.c_bp)
    y[G][BN] += p.gm_dn - s * p.c_dn_dg
    y[G][BP] += p.gm_up - s * p.c_up_dg
    y[BN][G] -= s * p.c_dn_gd
    y[BP][G] -= s * p.c_up_gd

    # pull-up: MNR's diode and MNU's gate on VOUT, R_F and C_VB, MNU from Q
    # into VOUT, Q's diode and the mirror into G
    if p.pull_up:
        pu = p.pull_up
        branch(VBD, VOUT, p.gm_nr + s * pu.c_nr)
        shunt(VBD, pu.g_vbd + s * pu.c_node_vbd)
        branch(VBD, VB, pu.g_f)
        shunt(VB, pu.g_vb + s * pu.c_vb)
        branch(VB, VOUT, s * pu.c_nu)
        branch(VB, Q, s * pu.c_vq)
        y[Q][VB] += p.gm_nu
        y[Q][VOUT] -= p.gm_nu
        y[VOUT][VB] -= p.gm_nu
        y[VOUT][VOUT] += p.gm_nu
        shunt(Q, p.gm_qd + pu.g_q + s * pu.c_node_q)
        branch(Q, VOUT, s * pu.c_q_out)
        y[G][Q] += p.gm_qo - s * pu.c_qo_dg
        y[Q][G] -= s * pu.c_qo_gd

    # C_G behind R_Z
    if p.gate_rc:
        branch(G, p.gc, 1 / p.gate_rc.r_z)
        shunt(p.gc, s * p.gate_rc.c_g)

    # MCS from FB into G when the fast loop is closed
    if fast_closed:
        y[G][FB] += mcs_admittance(p, s)
    return y


def mcs_admittance(p, s):
    """Current that MCS draws from G per volt on its gate."""
    return p.gm_cs - s * p.c_cs_dg


def fast_return_ratio(p, frequency):
    """Return ratio at the CS_IN break with OG held (slow loop open)."""
    s = 2j * math.pi * frequency
    currents = [0j] * p.size
    currents[G] = -mcs_admittance(p, s)
    voltages = solve(admittance(p, s), currents)
    return -voltages[FB]


def opamp_gain(p, frequency):
    """OG over FB: an integrator at GBW with a second pole."""
    s = 2j * math.pi * frequency
    return 2 * math.pi * p.gbw_hz / (s * (1 + s / (2 * math.pi * p.p2_hz)))


def slow_return_ratio(p, frequency):
    """Return ratio at the OG break with the fast loop closed."""
    s = 2j * math.pi * frequency
    currents = [0j] * p.size
    currents[G] = -p.gm_cur
    voltages = solve(admittance(p, s, fast_closed=True), currents)
    return -opamp_gain(p, frequency) * voltages[FB]


def frequencies(start=1e3, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def poles(p):
    """The fast loop's two main poles, from the closed-form two-node estimate.

    The gate integrator is f_u = beta . gm(MCS) / (2 pi C_G0); the second pole
    is gm(MP) / (2 pi (C_out + Cgs (1 + C_out / C_G0))), without the boost and
    with the gate's coupling taken as reciprocal.
    """
    beta_high = p.c_ff / (p.c_ff + p.c_fb)
    unity = beta_high * p.gm_cs / (2 * math.pi * p.c_gate)
    second = p.gm_mp / (2 * math.pi * (p.c_out + p.c_gs_total * (1 + p.c_out / p.c_gate)))
    return unity, second


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

IDEAL_MECHANISMS = ("charge", "slew", "pull_up")


def load_step(p, step_a=10e-3, edge_s=100e-9, start_s=20e-9, stop_s=1.2e-6, dt_s=20e-12, ideal=()):
    """VOUT against time for a load step from the operating point, by RK4.

    The states are the five nodes and OG, each as its move from the operating
    point. Every device is a table less its value at the operating point, so
    the model starts at rest.

    ideal names mechanisms to take out of the step. "charge" removes the
    charge that a move of MP's Vgs takes, the whole coupling of G and VOUT
    (MP's tables and the part beyond them). "slew" keeps MCS and MDN at their
    small-signal gm below the operating point, so that they never cut off and
    G's pull-up has no limit. "pull_up" holds MNU at its rest current, so that
    neither VOUT nor G gets anything from the pull-up.
    """
    unknown = set(ideal) - set(IDEAL_MECHANISMS)
    if unknown:
        raise ModelError(f"no mechanism {', '.join(sorted(unknown))} to make ideal")
    if "pull_up" in ideal and not p.pull_up:
        raise ModelError("no pull-up to take out of the step")
    charge = 0.0 if "charge" in ideal else 1.0
    unlimited = "slew" in ideal
    held = "pull_up" in ideal
    gm_cs, gm_dn = p.gm_cs, p.gm_dn
    size = p.size
    pu = p.pull_up
    if pu:
        rest_nu = pu.units_nu * pu.i_nu_unit(pu.v_vb - p.v_out)
        rest_nr = pu.units_nr * pu.i_nr_unit(pu.v_vbd - p.v_out)
        rest_q = pu.i_qo_unit(p.vdd - pu.v_q)
    if p.gate_rc:
        gc, g_z, c_g = p.gc, 1 / p.gate_rc.r_z, p.gate_rc.c_g

    v_bp0 = p.v_bp
    rest = {
        "mp": p.i_mp(p.v_gs), "cs": p.i_cs(p.v_fb), "cur": p.i_cur(p.v_og),
        "dn": p.mirror_dn * p.i_dn_unit(p.v_bn), "up": p.mirror_up * p.i_up_unit(p.vdd - v_bp0),
    }

    def load(time):
        return step_a * min(max((time - start_s) / edge_s, 0.0), 1.0)

    def derivative(time, state):
        dg, dout, dfb, dbn, dbp = state[:5]
        dog = state[size]
        v_gs = p.v_gs + dg - dout
        i_mp = p.i_mp(v_gs) - rest["mp"]
        i_cs = p.i_cs(p.v_fb + dfb) - rest["cs"]
        i_cur = p.i_cur(p.v_og + dog) - rest["cur"]
        i_dn = p.mirror_dn * p.i_dn_unit(p.v_bn + dbn) - rest["dn"]
        i_up = p.mirror_up * p.i_up_unit(p.vdd - v_bp0 - dbp) - rest["up"]
        i_bn_diode = p.dn_scale * p.i_dn_unit(p.v_bn + dbn) - p.i_bias
        i_bp_diode = p.i_up_diode(v_bp0 + dbp) - p.i_bias_up
        if unlimited:
            i_cs = gm_cs * dfb if dfb < 0 else i_cs
            i_dn = gm_dn * dbn if dbn < 0 else i_dn

        currents = [
            i_cur - i_cs + i_up - i_dn - p.g_g * dg,
            i_mp - load(time) - p.g_out * dout - p.g1 * (dout - dfb),
            p.g1 * (dout - dfb) - p.g2 * dfb,
            -i_bn_diode - p.g_bn * dbn,
            i_bp_diode - p.g_bp * dbp,
        ]
        c = charge * (p.c_gs(v_gs) + p.c_gs_wiring)
        c_back = charge * (p.c_sg(v_gs) + p.c_sg_wiring)
        capacitance = [
            [p.c_g0 + c, -c, -p.c_cs_dg, -p.c_dn_dg, -p.c_up_dg],
            [-c_back, p.c_out + c + p.c_ff + p.c_bn + p.c_bp, -p.c_ff, -p.c_bn, -p.c_bp],
            [-p.c_cs_gd, -p.c_ff, p.c_fb + p.c_ff, 0.0, 0.0],
            [-p.c_dn_gd, -p.c_bn, 0.0, p.c_node_bn + p.c_bn, 0.0],
            [-p.c_up_gd, -p.c_bp, 0.0, 0.0, p.c_node_bp + p.c_bp],
        ]
        if size > 5:
            for row in capacitance:
                row.extend([0.0] * (size - 5))
            capacitance.extend([0.0] * size for _ in range(size - 5))
            currents.extend([0.0] * (size - 5))

        if pu:
            dvbd, dvb, dq = state[VBD], state[VB], state[Q]
            i_nu = 0.0 if held else pu.units_nu * pu.i_nu_unit(pu.v_vb + dvb - p.v_out - dout) - rest_nu
            i_nr = pu.units_nr * pu.i_nr_unit(pu.v_vbd + dvbd - p.v_out - dout) - rest_nr
            q_unit = pu.i_qo_unit(p.vdd - pu.v_q - dq) - rest_q
            i_rf = pu.g_f * (dvbd - dvb)
            currents[G] += pu.units_qo * q_unit
            currents[VOUT] += i_nu + i_nr
            currents[VBD] = -i_nr - i_rf - pu.g_vbd * dvbd
            currents[VB] = i_rf - pu.g_vb * dvb
            currents[Q] = pu.diode_units * q_unit - i_nu - pu.g_q * dq
            capacitance[G][Q] -= pu.c_qo_dg
            capacitance[VOUT][VOUT] += pu.c_nr + pu.c_nu + pu.c_q_out
            for node, value in ((VBD, pu.c_nr), (VB, pu.c_nu), (Q, pu.c_q_out)):
                capacitance[VOUT][node] -= value
                capacitance[node][VOUT] -= value
            capacitance[VBD][VBD] = pu.c_node_vbd + pu.c_nr
            capacitance[VB][VB] = pu.c_vb + pu.c_nu + pu.c_vq
            capacitance[VB][Q] -= pu.c_vq
            capacitance[Q][VB] -= pu.c_vq
            capacitance[Q][Q] = pu.c_node_q + pu.c_q_out + pu.c_vq
            capacitance[Q][G] -= pu.c_qo_gd

        if p.gate_rc:
            i_z = g_z * (dg - state[gc])
            currents[G] -= i_z
            currents[gc] = i_z
            capacitance[gc][gc] = c_g
        rates = solve(capacitance, currents)

        # op-amp: FB is its non-inverting input
        og_rate = 2 * math.pi * p.gbw_hz * dfb
        og_rate = max(-p.slew_v_per_s, min(p.slew_v_per_s, og_rate))
        return rates + [og_rate]

    state = [0.0] * (size + 1)
    time = 0.0
    times, vout = [0.0], [p.v_out]
    while time < stop_s:
        k1 = derivative(time, state)
        k2 = derivative(time + dt_s / 2, [x + dt_s / 2 * k for x, k in zip(state, k1)])
        k3 = derivative(time + dt_s / 2, [x + dt_s / 2 * k for x, k in zip(state, k2)])
        k4 = derivative(time + dt_s, [x + dt_s * k for x, k in zip(state, k3)])
        state = [x + dt_s / 6 * (a + 2 * b + 2 * c + d) for x, a, b, c, d in zip(state, k1, k2, k3, k4)]
        time += dt_s
        if any(math.isnan(x) or abs(x) > 10 for x in state):
            raise ModelError(f"load step diverged at {time * 1e9:.1f} ns")
        times.append(time)
        vout.append(p.v_out + state[1])
    return times, vout


def undershoot(p, **step):
    times, vout = load_step(p, **step)
    return p.v_out - min(vout)


def undershoot_split(p, **step):
    """The undershoot and its three parts (delay, slew, charge), which add up to it.

    With the pull-up, the three parts are those of the step with it, and
    the step is also rerun without it: pull_up is what the pull-up saves.

    The step is rerun with MP's charge, G's drive limit or both made ideal.
    Slew and charge are each what taking that mechanism out saves, averaged
    over taking it out first and after the other: MP's charge drags G down,
    which G's drive must then make up at its limit, and the average shares
    that overlap equally. Delay is the undershoot left with both taken out,
    the drop that builds up before the loop lifts G.
    """
    whole = undershoot(p, **step)
    no_charge = undershoot(p, ideal=("charge",), **step)
    no_slew = undershoot(p, ideal=("slew",), **step)
    neither = undershoot(p, ideal=("charge", "slew"), **step)
    split = {
        "total": whole,
        "delay": neither,
        "slew": ((whole - no_slew) + (no_charge - neither)) / 2,
        "charge": ((whole - no_charge) + (no_slew - neither)) / 2,
    }
    if p.pull_up:
        split["without_pull_up"] = undershoot(p, ideal=("pull_up",), **step)
        split["pull_up"] = split["without_pull_up"] - whole
    return split


def pass_device_table(p, currents_a):
    """MP's Vgs and gate charge (from the operating point) at each current.

    The load step draws this charge from G through the gate boost and MCUR
    while MP moves up its Id(Vgs) law, so the table shows why end values of
    gm and Cgs misstate the step.
    """
    vgs_of = Table(p.i_mp.ys, p.i_mp.xs)
    charge = p.c_gs.integral()
    rows = []
    for current in currents_a:
        v_gs = vgs_of(current)
        q = charge(v_gs) - charge(p.v_gs) + p.c_gs_wiring * (v_gs - p.v_gs)
        rows.append((current, v_gs, q, p.i_mp.slope(v_gs), p.c_gs(v_gs) + p.c_gs_wiring))
    return rows
