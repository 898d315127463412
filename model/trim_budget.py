# ==============================================================================
# trim_budget.py          offset and trim budget of the output
# ==============================================================================
"""Output error before and after the production trim, from mismatch and drift.

The slow loop holds FB at VREF_SS plus the op-amp's input offset, so VOUT
moves by the offset times the divider's gain, and by the divider's own ratio
error. Mismatch follows the kit's Pelgrom coefficients (its global model
parameters sw_mm_vth0 for the 5 V transistors and sw_mm for res_high_po).
"""

import math
from dataclasses import dataclass

# kit mismatch coefficients: sigma of one device's threshold, V um; of one
# poly resistor's body, 1 um; of its heads, um^0.5
SIGMA_VTH_NFET_V_UM = 8.2e-3
SIGMA_VTH_PFET_V_UM = 12.0e-3
SIGMA_POLY_BODY_UM = 2.06e-2
SIGMA_POLY_HEAD_UM = 6.3e-2

UPPER_UNITS = 21
LOWER_UNITS_ALL_OPEN = 50
SAMPLES = 20


@dataclass
class OpampMismatch:
    """The op-amp's first stage: PMOS pair, degenerated NMOS sinks and PMOS mirror."""
    pair_w_um: float
    pair_l_um: float
    sink_w_um: float
    sink_l_um: float
    mirror_w_um: float
    mirror_l_um: float
    current_a: float
    gm_pair_s: float
    gm_sink_s: float
    gm_mirror_s: float
    r_sink_ohm: float
    r_mirror_ohm: float
    r_sink_area_um2: float
    r_mirror_area_um2: float
    sink_units: int = 2

    def sigma_offset_v(self):
        """Input-referred sigma of the offset, every term independent."""
        pair_vth = SIGMA_VTH_PFET_V_UM / math.sqrt(self.pair_w_um * self.pair_l_um)
        sink_vth = SIGMA_VTH_NFET_V_UM / math.sqrt(self.sink_w_um * self.sink_l_um)
        sink_r = SIGMA_POLY_BODY_UM / math.sqrt(self.r_sink_area_um2)
        mirror_vth = SIGMA_VTH_PFET_V_UM / math.sqrt(self.mirror_w_um * self.mirror_l_um)
        mirror_r = SIGMA_POLY_BODY_UM / math.sqrt(self.r_mirror_area_um2)

        sink_gm = degenerated_gm(self.gm_sink_s, self.r_sink_ohm)
        mirror_gm = degenerated_gm(self.gm_mirror_s, self.r_mirror_ohm)

        # one device a side for the pair and the mirror, sink_units a side for
        # the sinks; the offset is the difference of the two sides
        sides = math.sqrt(2)
        sinks = sides * math.sqrt(self.sink_units)
        terms = {
            "pair_vth": sides * pair_vth,
            "sink_vth": sinks * sink_gm * sink_vth / self.gm_pair_s,
            "sink_resistors": sinks * sink_gm * self.current_a * self.r_sink_ohm * sink_r / self.gm_pair_s,
            "mirror_vth": sides * mirror_gm * mirror_vth / self.gm_pair_s,
            "mirror_resistors": sides * mirror_gm * self.current_a * self.r_mirror_ohm * mirror_r / self.gm_pair_s,
        }
        return math.sqrt(sum(value ** 2 for value in terms.values())), terms


def degenerated_gm(gm, r_source):
    """Transconductance of a device with a resistor in its source."""
    return gm / (1 + gm * r_source)


def sigma_unit_resistor(w_um, l_um, head_share):
    """Relative sigma of one divider unit, body and heads together."""
    body = SIGMA_POLY_BODY_UM / math.sqrt(w_um * l_um)
    head = SIGMA_POLY_HEAD_UM / math.sqrt(w_um)
    return math.hypot((1 - head_share) * body, head_share * head)


def sigma_divider_pct(unit_sigma, code=8):
    """Relative sigma of VOUT from the divider: R1/(R1 + R2) times the ratio's spread."""
    lower = LOWER_UNITS_ALL_OPEN - code
    share = UPPER_UNITS / (UPPER_UNITS + lower)
    return 100 * share * unit_sigma * math.sqrt(1 / UPPER_UNITS + 1 / lower)


def expected_largest(samples, distribution="normal"):
    """Expected largest |x| over independent samples, in units of the spread.

    For the normal law, in sigmas: the integral of 1 - (2 Phi(x) - 1)^n. For a
    uniform law over -1 to 1: n / (n + 1).
    """
    if distribution == "uniform":
        return samples / (samples + 1)
    step, total, x = 1e-3, 0.0, 0.0
    while x < 10:
        inside = math.erf(x / math.sqrt(2))
        total += (1 - inside ** samples) * step
        x += step
    return total


def step_pct(code):
    """Relative output step from a code to the next, in percent."""
    gain = lambda c: 1 + UPPER_UNITS / (LOWER_UNITS_ALL_OPEN - c)
    return 100 * (gain(min(code + 1, 15)) / gain(min(code, 14)) - 1)


def budget(vref_v, sigma_offset_v, divider_sigma_pct, vout_corner_v, vout_trim_v, load_shift_v,
           target_v=1.800, code=8):
    """Predicted worst of 20 samples, untrimmed and trimmed, with the terms."""
    mismatch_pct = math.hypot(100 * sigma_offset_v / vref_v, divider_sigma_pct)
    systematic_pct = 100 * (vout_corner_v - target_v) / target_v
    drift_pct = 100 * (vout_corner_v - vout_trim_v) / target_v
    load_pct = 100 * abs(load_shift_v) / target_v
    quantisation_pct = step_pct(code) / 2

    untrimmed = abs(systematic_pct) + load_pct + expected_largest(SAMPLES) * mismatch_pct
    trimmed = abs(drift_pct) + load_pct + expected_largest(SAMPLES, "uniform") * quantisation_pct
    return {
        "untrimmed_pct": untrimmed,
        "trimmed_pct": trimmed,
        "sigma_mismatch_pct": mismatch_pct,
        "systematic_pct": systematic_pct,
        "drift_pct": drift_pct,
        "load_pct": load_pct,
        "quantisation_pct": quantisation_pct,
    }
