# ==============================================================================
# test_model.py           equations of the model and its bench's readers
# ==============================================================================
import math
import os
import re

import pytest

import apareg_model as model
import loopgain
import trim_budget
import model_bench as bench


def linear(slope, x0=0.0, y0=0.0, span=2.0, points=401):
    xs = [x0 - span + 2 * span * i / (points - 1) for i in range(points)]
    return model.Table(xs, [y0 + slope * (x - x0) for x in xs])


def parameters(**change):
    """A plain source follower: no boost, no slow loop, simple round values."""
    values = dict(
        v_out=1.8, v_g=2.6, v_fb=1.2, v_og=2.3, vdd=3.3,
        c_g0=1e-12, g_g=4e-6,
        i_mp=linear(3e-3, x0=0.8, y0=0.15e-3), c_gs=linear(0.0, x0=0.8, y0=1e-12), c_gs_wiring=0.0,
        c_sg=linear(0.0, x0=0.8, y0=1e-12), c_sg_wiring=0.0,
        c_out=10e-12, g_out=80e-6,
        g1=1 / 60e3, g2=1 / 120e3, c_ff=1.5e-12, c_fb=0.2e-12,
        i_cs=linear(170e-6, x0=1.2, y0=37e-6), i_cur=linear(-370e-6, x0=2.3, y0=37e-6),
        c_cs_dg=0.0, c_cs_gd=0.0,
        c_bn=0.0, c_bp=0.0, c_node_bn=20e-15, c_node_bp=20e-15, g_bn=0.0, g_bp=0.0,
        c_dn_dg=0.0, c_dn_gd=0.0, c_up_dg=0.0, c_up_gd=0.0, i_bias=1e-6, i_bias_up=1e-6, v_bn=0.7,
        i_dn_unit=model.Table([0.5, 0.7, 0.9], [0.1e-6, 1e-6, 10e-6]),
        i_up_unit=model.Table([0.6, 0.8, 1.0], [0.1e-6, 1e-6, 10e-6]), mirror_dn=4, mirror_up=4, up_diode_units=1,
        gbw_hz=240e3, p2_hz=10e6, slew_v_per_s=1.2e6,
    )
    values.update(change)
    return model.Parameters(**values)


# ------------------------------------------------------------------------------
# Tables and algebra
# ------------------------------------------------------------------------------

def test_table_interpolates_and_holds_its_ends():
    table = model.Table([0.0, 1.0, 2.0], [0.0, 10.0, 30.0])
    assert table(0.5) == pytest.approx(5.0)
    assert table(1.5) == pytest.approx(20.0)
    assert table(-1.0) == pytest.approx(0.0)
    assert table(3.0) == pytest.approx(30.0)


def test_table_slope_is_exact_on_a_parabola():
    xs = [0.1 * i for i in range(21)]
    table = model.Table(xs, [x * x for x in xs])
    assert table.slope(1.03) == pytest.approx(2.06, rel=1e-9)
    assert table.slope(0.5) == pytest.approx(1.0, rel=1e-9)


def test_table_integral_and_inverse():
    table = model.Table([0.0, 1.0, 2.0], [2.0, 2.0, 2.0])
    assert table.integral()(1.5) == pytest.approx(3.0)
    rising = model.Table([0.0, 1.0, 2.0], [0.0, 4.0, 5.0])
    assert rising.inverse(4.5) == pytest.approx(1.5)
    with pytest.raises(model.ModelError):
        rising.inverse(6.0)


def test_table_refuses_a_sweep_that_does_not_rise():
    with pytest.raises(model.ModelError):
        model.Table([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.Table([0.0], [1.0])


def test_solve_known_answer_in_both_orders():
    assert model.solve([[2.0, 1.0], [1.0, 3.0]], [3.0, 5.0]) == pytest.approx([0.8, 1.4])
    assert model.solve([[1.0, 3.0], [2.0, 1.0]], [5.0, 3.0]) == pytest.approx([0.8, 1.4])
    with pytest.raises(model.ModelError):
        model.solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 1.0])


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------

def test_fast_return_ratio_at_dc():
    p = parameters()
    divider = p.g1 * p.g2 / (p.g1 + p.g2)
    beta = p.g1 / (p.g1 + p.g2)
    expected = p.gm_cs / p.g_g * p.gm_mp / (p.gm_mp + p.g_out + divider) * beta
    assert model.fast_return_ratio(p, 0.01).real == pytest.approx(expected, rel=1e-3)


def test_fast_loop_is_an_integrator_on_the_gate_node():
    # between the gate pole and p2 the ratio falls as beta A gm(MCS) / (2 pi f C),
    # with C_gs bootstrapped by the follower's gain A
    p = parameters(g_g=1e-9)
    frequency = 300e3
    s = 2j * math.pi * frequency
    beta = (p.g1 + s * p.c_ff) / (p.g1 + p.g2 + s * (p.c_ff + p.c_fb))
    follower = p.gm_mp / (p.gm_mp + p.g_out + p.g1 * p.g2 / (p.g1 + p.g2))
    gate_c = p.c_g0 + p.c_gs_total * (1 - follower)
    expected = abs(beta) * follower * p.gm_cs / (2 * math.pi * frequency * gate_c)
    assert abs(model.fast_return_ratio(p, frequency)) == pytest.approx(expected, rel=0.02)


def test_more_mcs_gain_costs_fast_margin():
    sweep = model.frequencies()
    low = parameters()
    high = parameters(i_cs=linear(4 * 170e-6, x0=1.2, y0=37e-6))
    pm = [loopgain.margin(sweep, [model.fast_return_ratio(p, f) for f in sweep], 0.0)["pm_deg"]
          for p in (low, high)]
    assert pm[1] < pm[0] - 10


def test_mcs_gate_drain_charge_enters_the_fast_loop_with_its_sign():
    # with nothing else coupling CS_IN to G, the return ratio scales by
    # (gm - s C_dg) / gm: a lag that grows with frequency
    frequency = 15e6
    s = 2j * math.pi * frequency
    plain = model.fast_return_ratio(parameters(), frequency)
    coupled = model.fast_return_ratio(parameters(c_cs_dg=16e-15), frequency)
    assert coupled / plain == pytest.approx((170e-6 - s * 16e-15) / 170e-6, rel=1e-9)
    assert math.degrees(math.atan2((coupled / plain).imag, (coupled / plain).real)) == pytest.approx(-0.51, abs=0.01)


def test_couplings_sit_in_their_own_rows():
    p = parameters(c_cs_dg=16e-15, c_cs_gd=3e-15, c_dn_dg=8e-15, c_dn_gd=3e-15, c_up_dg=6e-15, c_up_gd=2e-15)
    s = 2j * math.pi * 1e6
    plain = model.admittance(parameters(), s, fast_closed=True)
    coupled = model.admittance(p, s, fast_closed=True)
    change = [[coupled[i][j] - plain[i][j] for j in range(5)] for i in range(5)]
    expected = {(model.G, model.FB): -s * 16e-15, (model.FB, model.G): -s * 3e-15,
                (model.G, model.BN): -s * 8e-15, (model.BN, model.G): -s * 3e-15,
                (model.G, model.BP): -s * 6e-15, (model.BP, model.G): -s * 2e-15}
    for i in range(5):
        for j in range(5):
            assert change[i][j] == pytest.approx(expected.get((i, j), 0j), abs=1e-18)


def test_boost_low_frequency_capacitance():
    # each side copies its capacitor by mirror gm over the diode node's
    # conductance; a conductance beside the diode equal to its gm halves it
    p = parameters(c_bn=0.6e-12, c_bp=0.15e-12)
    expected = p.gm_dn / p.gm_bn * 0.6e-12 + 4 * 0.15e-12
    assert p.c_boost_low == pytest.approx(expected, rel=1e-12)
    loaded = parameters(c_bn=0.6e-12, c_bp=0.15e-12, g_bn=p.gm_bn, g_bp=p.gm_bp)
    assert loaded.c_boost_low == pytest.approx(expected / 2, rel=1e-12)


def test_slow_loop_sign_is_negative_feedback():
    p = parameters()
    ratio = model.slow_return_ratio(p, 1e3)
    # an integrator with positive gain: phase near -90 deg at low frequency
    assert math.degrees(math.atan2(ratio.imag, ratio.real)) == pytest.approx(-90, abs=20)


# ------------------------------------------------------------------------------
# Load step
# ------------------------------------------------------------------------------

def test_undershoot_of_a_follower_with_its_gate_held():
    # G held by a huge C_G0 and no coupling: VOUT droops by I / (gm + g)
    p = parameters(c_g0=1e-3, c_gs=linear(0.0, x0=0.8, y0=0.0), c_sg=linear(0.0, x0=0.8, y0=0.0),
                   i_cs=linear(0.0, x0=1.2, y0=37e-6),
                   i_cur=linear(0.0, x0=2.3, y0=37e-6), gbw_hz=0.0)
    droop = model.undershoot(p, step_a=1e-3, stop_s=400e-9, dt_s=50e-12)
    divider = p.g1 * p.g2 / (p.g1 + p.g2)
    assert droop == pytest.approx(1e-3 / (p.gm_mp + p.g_out + divider), rel=0.02)


def test_undershoot_grows_with_the_step():
    p = parameters()
    small = model.undershoot(p, step_a=1e-3, stop_s=600e-9, dt_s=50e-12)
    large = model.undershoot(p, step_a=2e-3, stop_s=600e-9, dt_s=50e-12)
    assert 0 < small < large


def follower_with_floating_gate():
    """No drive into G at all, so the gate moves only through MP's charge.

    G and VOUT couple by 1 pF each way, 0.4 pF of it beyond MP's tables.
    """
    flat = dict(i_cs=linear(0.0, x0=1.2, y0=37e-6), i_cur=linear(0.0, x0=2.3, y0=37e-6), gbw_hz=0.0)
    coupling = dict(c_gs=linear(0.0, x0=0.8, y0=0.6e-12), c_gs_wiring=0.4e-12,
                    c_sg=linear(0.0, x0=0.8, y0=0.6e-12), c_sg_wiring=0.4e-12)
    return parameters(g_g=1e-12, **flat, **coupling)


SHORT_STEP = dict(step_a=1e-3, stop_s=300e-9, dt_s=100e-12)


def test_undershoot_split_of_a_gate_dragged_by_its_charge():
    # with C_gs = C_G0 the floating gate follows half of VOUT's drop, so the
    # droop I / (gm + g) doubles nearly; no device limits, so no slew part
    p = follower_with_floating_gate()
    g = p.g_out + p.g1 * p.g2 / (p.g1 + p.g2)
    split = model.undershoot_split(p, **SHORT_STEP)
    assert split["delay"] == pytest.approx(1e-3 / (p.gm_mp + g), rel=0.01)
    assert split["charge"] == pytest.approx(1e-3 / (p.gm_mp / 2 + g) - 1e-3 / (p.gm_mp + g), rel=0.01)
    assert abs(split["slew"]) < 1e-5
    assert split["delay"] + split["slew"] + split["charge"] == pytest.approx(split["total"], rel=1e-12)


def clipped(slope, x0, y0, span=2.0, points=401):
    """A law that is linear at its operating point and cuts off at zero current."""
    xs = [x0 - span + 2 * span * i / (points - 1) for i in range(points)]
    return model.Table(xs, [max(0.0, y0 + slope * (x - x0)) for x in xs])


def test_undershoot_split_slew_is_what_the_cut_off_costs():
    # MCS at 5 uA cuts off 29 mV under its operating point; made ideal it keeps
    # its 170 uS, which is the linear law of the same device
    limited = parameters(i_cs=clipped(170e-6, x0=1.2, y0=5e-6))
    linear_law = parameters(i_cs=linear(170e-6, x0=1.2, y0=5e-6))
    step = dict(SHORT_STEP, step_a=2e-3)
    split = model.undershoot_split(limited, **step)
    assert model.undershoot(limited, ideal=("slew",), **step) == pytest.approx(
        model.undershoot(linear_law, **step), rel=1e-9)
    expected = ((model.undershoot(limited, **step) - model.undershoot(linear_law, **step))
                + (model.undershoot(limited, ideal=("charge",), **step)
                   - model.undershoot(linear_law, ideal=("charge",), **step))) / 2
    assert split["slew"] == pytest.approx(expected, rel=1e-9)
    assert split["slew"] > 0.1 * split["total"]
    assert split["delay"] + split["slew"] + split["charge"] == pytest.approx(split["total"], rel=1e-12)


def test_load_step_refuses_an_unknown_mechanism():
    with pytest.raises(model.ModelError, match="boost"):
        model.load_step(parameters(), ideal=("boost",), **SHORT_STEP)


def test_pass_device_table_reads_its_current_back():
    p = parameters()
    rows = model.pass_device_table(p, [0.15e-3, 1e-3])
    assert rows[0][1] == pytest.approx(0.8, abs=1e-6)
    assert rows[1][1] == pytest.approx(0.8 + 0.85e-3 / 3e-3, abs=1e-6)
    assert rows[1][2] == pytest.approx(1e-12 * 0.85e-3 / 3e-3, rel=1e-6)


# ------------------------------------------------------------------------------
# Trim budget
# ------------------------------------------------------------------------------

def test_expected_largest_known_answers():
    assert trim_budget.expected_largest(1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-3)
    assert trim_budget.expected_largest(20, "uniform") == pytest.approx(20 / 21)
    assert 2.1 < trim_budget.expected_largest(20) < 2.2


def test_divider_sigma_scales_with_the_unit():
    one = trim_budget.sigma_divider_pct(0.01)
    assert one == pytest.approx(100 * 21 / 63 * 0.01 * math.sqrt(1 / 21 + 1 / 42))
    assert trim_budget.sigma_divider_pct(0.02) == pytest.approx(2 * one)


def test_budget_takes_either_sign_of_the_shift():
    common = dict(vref_v=1.2, sigma_offset_v=0.0, divider_sigma_pct=0.0, load_shift_v=0.0)
    high = trim_budget.budget(vout_corner_v=1.818, vout_trim_v=1.800, **common)
    low = trim_budget.budget(vout_corner_v=1.782, vout_trim_v=1.800, **common)
    assert high["untrimmed_pct"] == pytest.approx(1.0)
    assert low["untrimmed_pct"] == pytest.approx(1.0)
    assert high["trimmed_pct"] == pytest.approx(low["trimmed_pct"])
    assert high["drift_pct"] == pytest.approx(1.0)


def opamp(**change):
    """The first stage with round values: 1 uA, 200 kOhm, 70 um2 resistors."""
    values = dict(pair_w_um=8, pair_l_um=4, sink_w_um=8, sink_l_um=8, mirror_w_um=4, mirror_l_um=8,
                  current_a=1e-6, gm_pair_s=10e-6, gm_sink_s=30e-6, gm_mirror_s=20e-6,
                  r_sink_ohm=200e3, r_mirror_ohm=200e3, r_sink_area_um2=70, r_mirror_area_um2=70)
    values.update(change)
    return trim_budget.OpampMismatch(**values)


def test_offset_terms_equal_their_formulas():
    sigma, terms = opamp().sigma_offset_v()
    sink_gm = 30e-6 / (1 + 30e-6 * 200e3)
    mirror_gm = 20e-6 / (1 + 20e-6 * 200e3)
    resistor = 2.06e-2 / math.sqrt(70)
    assert terms["pair_vth"] == pytest.approx(math.sqrt(2) * 12e-3 / math.sqrt(32))
    assert terms["sink_vth"] == pytest.approx(2 * sink_gm * 8.2e-3 / 8 / 10e-6)
    assert terms["sink_resistors"] == pytest.approx(2 * sink_gm * 0.2 * resistor / 10e-6)
    assert terms["mirror_vth"] == pytest.approx(math.sqrt(2) * mirror_gm * 12e-3 / math.sqrt(32) / 10e-6)
    assert terms["mirror_resistors"] == pytest.approx(math.sqrt(2) * mirror_gm * 0.2 * resistor / 10e-6)
    assert sigma == pytest.approx(math.sqrt(sum(value ** 2 for value in terms.values())))


def test_offset_counts_two_sink_units_a_side():
    # two units a side add in power, so one unit a side reads sqrt(2) lower;
    # the pair's and the mirror's terms do not move
    _, two = opamp().sigma_offset_v()
    _, one = opamp(sink_units=1).sigma_offset_v()
    for name in ("sink_vth", "sink_resistors"):
        assert two[name] == pytest.approx(math.sqrt(2) * one[name])
        assert two[name] != pytest.approx(2 * one[name])
    for name in ("pair_vth", "mirror_vth", "mirror_resistors"):
        assert two[name] == pytest.approx(one[name])


def test_offset_refers_currents_through_the_pair_gm():
    _, low = opamp().sigma_offset_v()
    _, high = opamp(gm_pair_s=20e-6).sigma_offset_v()
    assert high["pair_vth"] == pytest.approx(low["pair_vth"])
    for name in ("sink_vth", "sink_resistors", "mirror_vth", "mirror_resistors"):
        assert high[name] == pytest.approx(low[name] / 2)


def test_offset_needs_every_device_figure():
    with pytest.raises(TypeError):
        trim_budget.OpampMismatch(pair_w_um=8, pair_l_um=4, sink_w_um=8, sink_l_um=8, mirror_w_um=4,
                                  mirror_l_um=8, current_a=1e-6, gm_pair_s=10e-6, gm_mirror_s=20e-6,
                                  r_sink_ohm=200e3, r_mirror_ohm=200e3, r_sink_area_um2=70,
                                  r_mirror_area_um2=70)


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def test_figures_parse_and_fail():
    assert bench.figures("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(bench.BenchError):
        bench.figures("a = 1.5\n", ["a", "b"])
    with pytest.raises(bench.BenchError):
        bench.figures("a = 1..5\n", ["a"])


def known_network(frequency):
    """Y of G, VOUT, FB, BN and BP with round values, and the VOUT_AC column."""
    w = 2 * math.pi * frequency
    c = lambda farads: 1j * w * farads  # noqa: E731
    y = [[4e-6 + c(2.4e-12), -c(1.5e-12), 0, 69e-6 - c(8e-15), 50e-6 - c(6.5e-15)],
         [-2.8e-3 - c(1.2e-12), 3.0e-3 + c(13.5e-12), -(1 / 60e3 + c(1.6e-12)), 0, 0],
         [0, -(1 / 60e3 + c(1.6e-12)), 1 / 40e3 + c(1.8e-12), 0, 0],
         [-c(3e-15), 0, 0, 16e-6 + c(0.72e-12), 0],
         [-c(2.6e-15), 0, 0, 0, 13e-6 + c(0.17e-12)]]
    boost = [0, 0, 0, -c(0.69e-12), -c(0.14e-12)]
    return y, boost


def write_block_runs(folder, frequency):
    """The files of small_signal.sp for the known network at two frequencies."""
    for sweep_index, sweep in enumerate((frequency, 2 * frequency)):
        y, boost = known_network(sweep)
        runs = {f"inject_{node}": ([1.0 if k == j else 0.0 for k in range(5)], 0j)
                for j, node in enumerate(model.NODES)}
        runs["drive_cs"] = ([-170e-6, 0, 0, 0, 0], -1e-9j)
        runs["drive_og"] = ([370e-6, 0, 0, 0, 0], 0j)
        runs["drive_boost"] = ([-value for value in boost], 2e-6j)
        for name, (current, source) in runs.items():
            voltages = model.solve(y, current)
            values = list(voltages) + [0j] + ([source] if name.startswith("drive") else [])
            line = " ".join(f"{sweep:.12e} {v.real:.12e} {v.imag:.12e}" for v in values)
            with open(os.path.join(folder, name + ".txt"), "a" if sweep_index else "w") as handle:
                handle.write(line + "\n")


def test_nodal_matrix_recovers_a_known_network(tmp_path):
    frequency = 1e6
    w = 2 * math.pi * frequency
    write_block_runs(str(tmp_path), frequency)
    actual, recovered, drives = bench.nodal_matrix(str(tmp_path), frequency)
    assert actual == pytest.approx(frequency)
    assert -recovered[model.G][model.VOUT].imag / w == pytest.approx(1.5e-12, rel=1e-6)
    assert -recovered[model.VOUT][model.G].imag / w == pytest.approx(1.2e-12, rel=1e-6)
    assert -recovered[model.VOUT][model.G].real == pytest.approx(2.8e-3, rel=1e-6)
    assert recovered[model.G][model.BN].real == pytest.approx(69e-6, rel=1e-6)
    assert -drives["drive_cs"][model.G].real == pytest.approx(170e-6, rel=1e-6)
    assert drives["drive_cs_source"] == pytest.approx(-1e-9j)


def test_nodal_matrix_refuses_runs_without_the_boost_nodes(tmp_path):
    # files written before BN and BP were injected hold four nodes, not six
    write_block_runs(str(tmp_path), 1e6)
    path = tmp_path / "inject_bp.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:12]) for line in lines) + "\n")
    with pytest.raises(loopgain.LoopError, match="fields"):
        bench.nodal_matrix(str(tmp_path), 1e6)


def test_boost_capacitances_of_a_known_network(tmp_path):
    frequency = 1e6
    write_block_runs(str(tmp_path), frequency)
    _, y, drives = bench.nodal_matrix(str(tmp_path), frequency)
    values = bench.boost_capacitances(y, drives["drive_boost"], 2 * math.pi * frequency)
    expected = dict(c_bn=0.69e-12, c_bp=0.14e-12, c_node_bn=0.03e-12, c_node_bp=0.03e-12,
                    c_dn_dg=8e-15, c_dn_gd=3e-15, c_up_dg=6.5e-15, c_up_gd=2.6e-15)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=1e-6), name


def test_boost_capacitances_refuse_a_node_smaller_than_its_capacitor():
    w = 2 * math.pi * 1e6
    y, boost = known_network(1e6)
    drive = [-value for value in boost]
    y[model.BP][model.BP] = 13e-6 + 1j * w * 0.1e-12
    with pytest.raises(bench.BenchError, match="c_node_bp"):
        bench.boost_capacitances(y, drive, w)


def test_cs_input_parts_a_known_gate():
    # 57 fF in all, 3.4 fF of it to G, which swings -10.6 + 20.7j V/V
    w = 2 * math.pi * 1e6
    v_gate = -10.6 + 20.7j
    current = 1j * w * (57e-15 - 3.4e-15 * v_gate)
    c_in, c_gd = bench.cs_input(current, v_gate, w)
    assert c_in == pytest.approx(57e-15, rel=1e-9)
    assert c_gd == pytest.approx(3.4e-15, rel=1e-9)


def test_cs_input_refuses_a_gate_that_does_not_swing_in_quadrature():
    w = 2 * math.pi * 1e6
    with pytest.raises(bench.BenchError, match="too close to real"):
        bench.cs_input(1j * w * 57e-15, -48.0 + 0.1j, w)
    with pytest.raises(bench.BenchError, match="CS_IN reads"):
        bench.cs_input(-1j * w * 57e-15, 1j, w)


def test_pm_error_in_both_orders():
    assert bench.pm_error(97.6, 89.9) == pytest.approx(7.7)
    assert bench.pm_error(89.9, 97.6) == pytest.approx(7.7)
    assert bench.pm_error(45.0, 90.0) == pytest.approx(45.0)


def test_pm_error_refuses_a_missing_margin():
    for bad in (None, "89.9", math.nan, math.inf):
        with pytest.raises(bench.BenchError):
            bench.pm_error(89.9, bad)
        with pytest.raises(bench.BenchError):
            bench.pm_error(bad, 89.9)


def write_probe_runs(folder, gain, loop="fast"):
    """The two runs of a probe between a sensing gain and a load.

    The driven node is loaded by 5 kOhm and sensed with gain(f), which drives
    the return node through 3 kOhm: the return ratio is gain * 5 / 8.
    """
    r_out, r_in = 3e3, 5e3
    voltage_lines, current_lines = [], []
    for frequency in frequencies_of_probe():
        a = gain(frequency)
        v_driven = (1 / r_out) / (1 / r_in + (a + 1) / r_out)
        v_node = 1 / (1 / r_in + (a + 1) / r_out)
        runs = ((v_driven - 1, v_driven, 0j), (0j, 0j, (a + 1) * v_node / r_out))
        for lines, values in zip((voltage_lines, current_lines), runs):
            lines.append(" ".join(f"{frequency:.12e} {v.real:.12e} {v.imag:.12e}" for v in values))
    for name, lines in ((f"{loop}_v.txt", voltage_lines), (f"{loop}_i.txt", current_lines)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def frequencies_of_probe():
    return model.frequencies(1e3, 1e9, 40)


def test_transistor_loops_read_their_own_run(tmp_path, monkeypatch):
    # return ratio 40 / ((1 + s/p1)(1 + s/p2)) after the 5/8 of the probe's load
    def gain(frequency):
        return 64.0 / ((1 + 1j * frequency / 170e3) * (1 + 1j * frequency / 20e6))

    def fake_run(folder, name, header, netlist, body, params):
        assert name == "loops" and params == {"iload": 0.0, "code": 8}
        write_probe_runs(folder, gain)
        write_probe_runs(folder, lambda frequency: 1.6 * 0.4e6 / (1j * frequency), "slow")
        return ""

    monkeypatch.setattr(bench, "run_deck", fake_run)
    figures, slow = bench.transistor_loops(str(tmp_path), "header", "netlist")
    assert slow["crossing_hz"] == pytest.approx(0.4e6, rel=0.01)
    assert slow["pm_deg"] == pytest.approx(90, abs=0.1)
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(40.0 / ((1 + 1j * middle / 170e3) * (1 + 1j * middle / 20e6))) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    expected = 180 - math.degrees(math.atan(crossing / 170e3) + math.atan(crossing / 20e6))
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert figures["crossing_hz"] == pytest.approx(crossing, rel=0.02)


def test_transistor_loops_never_read_a_stale_run(tmp_path, monkeypatch):
    # a run that stops at its operating point writes no probe files; those of
    # an earlier run must not stand in for them
    write_probe_runs(str(tmp_path), lambda frequency: 64.0 / (1 + 1j * frequency / 170e3))
    write_probe_runs(str(tmp_path), lambda frequency: 0.64e6 / (1j * frequency), "slow")
    monkeypatch.setattr(bench, "run_deck", lambda *args: "")
    with pytest.raises(OSError):
        bench.transistor_loops(str(tmp_path), "header", "netlist")


def test_run_deck_settings_follow_the_deck_defaults(tmp_path, monkeypatch):
    class Finished:
        returncode, stdout, stderr = 0, "", ""

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Finished())
    body = ".param code = 3\n.param iload = 5m\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    bench.run_deck(str(tmp_path), "deck", "header.spice", "cells.spice", body, {"code": 8, "iload": 0.0})
    text = (tmp_path / "deck.sp").read_text()
    assert text.index(".param code = 3") < text.index(".param code = 8") < text.index(".control")
    assert text.index(".param iload = 5m") < text.index(".param iload = 0.0") < text.index(".control")
    with pytest.raises(bench.BenchError, match="control"):
        bench.run_deck(str(tmp_path), "bare", "header.spice", "cells.spice", "v1 a 0 1\n.end\n", {})


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(tmp_path / "mp.txt"), 3)
    (tmp_path / "mp.txt").write_text("0.1 1e-6 0.1\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(tmp_path / "mp.txt"), 3)


def test_devices_deck_prints_every_device_figure():
    deck = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "model",
                        "devices.sp")
    with open(deck) as handle:
        printed = re.findall(r'^echo "(\w+) = ', handle.read(), re.MULTILINE)
    assert not set(bench.DEVICE_NAMES) - set(printed)


def test_trim_prediction_reads_the_device_figures():
    devices = dict(gm_pair_s=10e-6, gm_sink_s=30e-6, gm_mirror_s=20e-6, r_sink_ohm=200e3,
                   r_mirror_ohm=200e3)
    op = dict(opamp_tail_a=2e-6, op_vref_ss=1.2, op_vout=1.8, op_vout_full=1.8)
    result = bench.trim_prediction(op, {"op_vout": 1.8}, devices)
    _, terms = opamp().sigma_offset_v()
    assert result["offset_sink_vth_mv"] == pytest.approx(1e3 * terms["sink_vth"])
    assert result["offset_mirror_resistors_mv"] == pytest.approx(1e3 * terms["mirror_resistors"])
    del devices["gm_sink_s"]
    with pytest.raises(KeyError):
        bench.trim_prediction(op, {"op_vout": 1.8}, devices)


# ------------------------------------------------------------------------------
# Core sizes and rated load
# ------------------------------------------------------------------------------

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def core_case():
    with open(os.path.join(CASES, "model_core.spice")) as handle:
        return handle.read()


def test_core_sizes_of_a_known_netlist():
    sizes = bench.core_sizes(core_case())
    assert (sizes["mp"]["w"], sizes["mp"]["nf"], sizes["mp"]["l"]) == (40, 4, 0.5)
    assert sizes["mp"]["ad"] == pytest.approx(11.6)
    assert (sizes["mcs"]["count"], sizes["mcs"]["w"], sizes["mcs"]["l"]) == (3, 2.1, 2)
    assert (sizes["mcur"]["count"], sizes["mcur"]["w"]) == (3, 24.3)
    assert (sizes["mdn"]["count"], sizes["mup"]["count"]) == (6, 2)
    assert (sizes["mbn"]["w"], sizes["mbn"]["nf"]) == (4, 2)
    assert (sizes["mbq"]["w"], sizes["mbq"]["nf"]) == (4, 2)
    for role in ("mbp", "mbs", "mbm", "mbk"):
        assert sizes[role]["count"] == 1, role
    assert bench.diode_in_units(sizes["mbq"], sizes["mup"], "MBQ") == pytest.approx(2)


@pytest.mark.parametrize("old, new, message", [
    ("X23 G bp VDD", "X23 G bq VDD", "MUP"),
    ("X22 bp bp VDD VDD", "X22 bp bp VSS VDD", "no MBQ"),
    ("X5 G CS_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=2.1",
     "X5 G CS_IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.609 pd=4.78 as=0.609 ps=4.78 w=4.2", "MCS"),
    ("w=20 l=0.5 nf=2", "w=20 l=0.5 nf=1", "MP"),
    ("X21 bp bm VSS VSS", "X21 bp bm VDD VSS", "MBK"),
    ("w=24.3 l=2 m=2", "w=24.3 l=2 m=two", "unparsed"),
    ("w=24.3 l=2 m=2", "w={wcur} l=2", "unparsed"),
    ("X11 bn bn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1",
     "X11 bn bn VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1", "nets"),
    (".ends test_core\n", "", "opens inside"),
    (".ends test_amp\n", "", "not closed"),
    ("test_amp VDD VSS INP INN OUT", "test_amp VDD VSS VOUT G FB CS_IN OG VREF_SS LIM EN_B T0 T1 T2 T3 VOUT_AC OG_PUSH",
     "2 subcircuits"),
])
def test_core_sizes_refuse_a_garbled_netlist(old, new, message):
    text = core_case()
    assert text.count(old) == 1
    with pytest.raises(bench.BenchError, match=message):
        bench.core_sizes(text.replace(old, new))


def test_core_sizes_refuse_a_netlist_without_the_core():
    with pytest.raises(bench.BenchError, match="0 subcircuits"):
        bench.core_sizes(".subckt test_amp VDD VSS INP INN OUT\n.ends test_amp\n")


def test_diode_must_share_the_unit_finger():
    unit = dict(w=2, l=1, nf=1)
    assert bench.diode_in_units(dict(w=6, l=1, nf=3), unit, "MBQ") == pytest.approx(3)
    with pytest.raises(bench.BenchError, match="MBQ"):
        bench.diode_in_units(dict(w=2, l=2, nf=1), unit, "MBQ")
    with pytest.raises(bench.BenchError, match="MBQ"):
        bench.diode_in_units(dict(w=4, l=1, nf=1), unit, "MBQ")


def test_check_units_in_both_directions():
    bench.check_units("MCS", 8.3, 8)
    bench.check_units("MCS", 7.7, 8)
    for measured in (4.0, 16.0):
        with pytest.raises(bench.BenchError, match="MCS"):
            bench.check_units("MCS", measured, 8)


def test_devices_deck_uses_exactly_the_sizes_that_the_bench_sets():
    deck = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "model",
                        "devices.sp")
    with open(deck) as handle:
        used = set(re.findall(r"\{(m[a-z]+_[a-z]+)\}", handle.read()))
    settings = bench.device_settings(bench.core_sizes(core_case()))
    assert used == set(settings)
    assert settings["mp_w"] == 40 and settings["mdn_w"] == 2 and settings["mbq_nf"] == 2


def write_header(folder, definitions, include=True):
    variant = folder / "variant.inc"
    variant.write_text("* variant\n" + "".join(f".param variant = {value}\n" for value in definitions))
    header = folder / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=3.3\n" + (f'.include "{variant}"\n' if include else ""))
    return str(header)


@pytest.mark.parametrize("milliamps", ["10", "30"])
def test_rated_load_from_the_header(tmp_path, milliamps):
    assert bench.rated_load_a(write_header(tmp_path, [milliamps])) == pytest.approx(1e-3 * float(milliamps))


@pytest.mark.parametrize("definitions, include, message", [
    ([], True, "0 definitions"),
    (["30"], False, "0 definitions"),
    (["10", "30"], True, "2 definitions"),
    (["thirty"], True, "not a number"),
    (["0"], True, "no load"),
])
def test_rated_load_refuses_a_garbled_header(tmp_path, definitions, include, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.rated_load_a(write_header(tmp_path, definitions, include))


def test_rated_load_refuses_a_missing_include(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f'* tt\n.include "{tmp_path / "gone.inc"}"\n')
    with pytest.raises(bench.BenchError, match="does not exist"):
        bench.rated_load_a(str(header))


# ------------------------------------------------------------------------------
# Pull-up referenced to VOUT and C_G behind a resistor
# ------------------------------------------------------------------------------

def pull_up(**change):
    """MNU at 1 uA and 20 uS, MQD at 14 uS, eight MQO units, R_F and C_VB of 300 ns."""
    values = dict(
        v_vbd=2.5, v_vb=2.5, v_q=2.4,
        i_nu_unit=linear(4e-6, x0=0.7, y0=0.2e-6), i_nr_unit=linear(3e-6, x0=0.7, y0=0.2e-6),
        i_qo_unit=linear(14e-6, x0=0.9, y0=1e-6),
        units_nu=5, units_nr=25, units_qo=8, diode_units=1,
        g_f=1 / 60e3, c_vb=5e-12, g_vb=0.0, c_nu=1e-18, c_vq=1e-18, c_nr=1e-18, c_node_vbd=1e-18,
        g_vbd=0.0, c_q_out=1e-18, c_node_q=1e-18, g_q=0.0, c_qo_dg=0.0, c_qo_gd=0.0,
    )
    values.update(change)
    return model.PullUp(**values)


def held_gate_current(p, frequency):
    """Current into G per volt on VOUT, with G, VOUT, FB, BN and BP held."""
    s = 2j * math.pi * frequency
    y = model.admittance(p, s)
    free = [model.VBD, model.VB, model.Q]
    rhs = [-y[i][model.VOUT] for i in free]
    voltages = model.solve([[y[i][j] for j in free] for i in free], rhs)
    return -sum(y[model.G][j] * v for j, v in zip(free, voltages))


def test_pull_up_mirrors_mnu_into_the_gate_above_the_filter():
    # above R_F C_VB, VB holds: G gets 8 gm(MQO)/gm(MQD) . gm(MNU) = 8 x 20 uS per volt
    # that VOUT falls; at DC VB follows VOUT through MNR and G gets nothing
    p = parameters(pull_up=pull_up())
    assert p.gm_nu == pytest.approx(20e-6) and p.gm_qo == pytest.approx(8 * 14e-6)
    assert held_gate_current(p, 1e9) == pytest.approx(-160e-6, rel=1e-3)
    assert abs(held_gate_current(p, 1.0)) < 1e-9
    wider = parameters(pull_up=pull_up(units_qo=16))
    assert held_gate_current(wider, 1e9) == pytest.approx(-320e-6, rel=1e-3)


def test_gate_rc_adds_its_branch_to_the_gate():
    # C_G behind R_Z adds s C / (1 + s R C) to G's row, folded through GC
    rc = model.GateRC(r_z=2.6e3, c_g=0.72e-12)
    frequency = 1 / (2 * math.pi * rc.r_z * rc.c_g)
    s = 2j * math.pi * frequency
    plain = model.admittance(parameters(), s)
    y = model.admittance(parameters(gate_rc=rc), s)
    gc = parameters(gate_rc=rc).gc
    folded = y[model.G][model.G] - y[model.G][gc] * y[gc][model.G] / y[gc][gc]
    assert folded - plain[model.G][model.G] == pytest.approx(s * rc.c_g / (1 + s * rc.r_z * rc.c_g), rel=1e-9)
    with pytest.raises(model.ModelError):
        parameters().gc


def test_pull_up_lowers_the_undershoot_and_the_split_names_it():
    step = dict(SHORT_STEP, step_a=2e-3, dt_s=50e-12)
    # node capacitances near the core's, so that the step is not stiff
    block = pull_up(c_nu=86e-15, c_vq=2e-15, c_nr=0.36e-12, c_node_vbd=30e-15, c_q_out=-10e-15, c_node_q=60e-15,
                    c_qo_dg=11e-15, c_qo_gd=3e-15)
    split = model.undershoot_split(parameters(pull_up=block), **step)
    alone = model.undershoot(parameters(), **step)
    # held, the pull-up still adds MNR's and MNU's 0.44 pF to VOUT's 10 pF
    assert split["without_pull_up"] == pytest.approx(alone, rel=0.05)
    assert split["pull_up"] == pytest.approx(split["without_pull_up"] - split["total"])
    assert split["pull_up"] > 0.05 * alone
    assert split["delay"] + split["slew"] + split["charge"] == pytest.approx(split["total"])
    with pytest.raises(model.ModelError, match="no pull-up"):
        model.load_step(parameters(), ideal=("pull_up",), **step)


def test_gate_rc_in_the_step_matches_a_plain_c_g_when_r_z_is_small():
    # half of the 1 pF on G behind 100 Ohm (50 ps) steps as 1 pF; behind 10 kOhm
    # (5 ns) G is lighter for the first nanoseconds and the undershoot smaller
    step = dict(SHORT_STEP, step_a=2e-3, dt_s=20e-12)
    plain = model.undershoot(parameters(), **step)
    near = model.undershoot(parameters(c_g0=0.5e-12, gate_rc=model.GateRC(r_z=100.0, c_g=0.5e-12)), **step)
    far = model.undershoot(parameters(c_g0=0.5e-12, gate_rc=model.GateRC(r_z=10e3, c_g=0.5e-12)), **step)
    half = model.undershoot(parameters(c_g0=0.5e-12), **step)
    assert near == pytest.approx(plain, rel=5e-3)
    assert half < far < plain


def pull_up_case():
    with open(os.path.join(CASES, "model_core_pull_up.spice")) as handle:
        return handle.read()


def test_core_sizes_of_a_known_pull_up():
    text = pull_up_case()
    sizes = bench.core_sizes(text)
    assert sizes["nets"] == {"vbd": "VBD", "vb": "VB", "q": "Q"}
    assert (sizes["mnu"]["count"], sizes["mnr"]["count"], sizes["mqo"]["count"]) == (3, 4, 6)
    assert (sizes["mup"]["count"], sizes["mnu"]["w"], sizes["mqo"]["l"]) == (2, 8, 0.5)
    assert bench.diode_in_units(sizes["mqd"], sizes["mqo"], "MQD") == pytest.approx(2)
    assert bench.core_passives(text, sizes) == {
        "rf": {"w": 1.41, "l": 260}, "cvb": {"w": 50, "l": 50}, "rz": {"w": 1.41, "l": 10}, "cg": {"w": 19, "l": 19}}
    assert bench.core_passives(core_case(), bench.core_sizes(core_case())) == {}


@pytest.mark.parametrize("old, new, message", [
    ("X49 q vb VOUT_AC", "X49 q vbd VOUT_AC", "MNU"),
    ("X52 VDD q G VDD", "X52 VDD vbd G VDD", "MQO: 2"),
    ("X44 vbd vbd VOUT_AC", "X44 vbx vbx VOUT_AC", "MNR"),
    ("X45 vbd vb VSS", "X45 vbd vbx VSS", "R_F"),
    ("X46 vb VSS", "X46 vb VDD", "C_VB"),
    ("X29 gc VSS", "X29 gc VDD", "C_G"),
    ("X40 G gc VSS sky130_fd_pr__res_high_po_1p41 l=10", "X40 G gc VSS sky130_fd_pr__res_high_po_1p41 l=ten",
     "unparsed"),
    ("X46 vb VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50", "X46 vb VSS sky130_fd_pr__cap_mim_m3_1 l=50 w=50 m=2",
     "m on a passive"),
    ("X46 vb VSS sky130_fd_pr__cap_mim_m3_1", "X46 vb sky130_fd_pr__cap_mim_m3_1", "nets"),
    ("X53 G q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5",
     "X53 G q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=2 l=0.5", "MQO"),
])
def test_pull_up_sizes_refuse_a_garbled_netlist(old, new, message):
    text = pull_up_case()
    assert text.count(old) == 1
    with pytest.raises(bench.BenchError, match=message):
        text = text.replace(old, new)
        bench.core_passives(text, bench.core_sizes(text))


def test_pull_up_deck_uses_exactly_the_sizes_that_the_bench_sets():
    decks = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "model")
    with open(os.path.join(decks, "pull_up.sp")) as handle:
        text = handle.read()
    used = set(re.findall(r"\{(m[a-z]+_[a-z]+|[rc][a-z]+_[wl])\}", text))
    sizes = bench.core_sizes(pull_up_case())
    settings = bench.pull_up_settings(sizes, bench.core_passives(pull_up_case(), sizes))
    assert used == set(settings)
    assert settings["mnr_w"] == 8 and settings["mqo_l"] == 0.5 and settings["rf_l"] == 260
    assert not set(settings) & set(bench.device_settings(sizes))
    printed = set(re.findall(r'^echo "(\w+) = ', text, re.MULTILINE))
    assert not set(bench.PULL_UP_DEVICE_NAMES) - printed
    with open(os.path.join(decks, "pull_up_nodes.sp")) as handle:
        printed = set(re.findall(r'^echo "(\w+) = ', handle.read(), re.MULTILINE))
    assert not set(bench.PULL_UP_OP_NAMES) - printed


def known_pull_up_network(frequency):
    """Y of the eight nodes: known_network and the pull-up's rows, with the VOUT_AC drive."""
    w = 2 * math.pi * frequency
    c = lambda farads: 1j * w * farads  # noqa: E731
    y, boost = known_network(frequency)
    y = [row + [0j] * 3 for row in y] + [[0j] * 8 for _ in range(3)]
    G, VBD, VB, Q = model.G, model.VBD, model.VB, model.Q
    y[VBD][VBD] = 80e-6 + 1 / 60e3 + 2e-6 + c(0.39e-12)
    y[VBD][VB] = y[VB][VBD] = -1 / 60e3
    y[VB][VB] = 1 / 60e3 + c(5.1e-12)
    y[VB][Q] = -c(2e-15)
    y[Q][VB] = 16e-6 - c(2e-15)
    y[Q][Q] = 14e-6 + 1e-6 + c(60e-15)
    y[G][Q] = 112e-6 - c(11e-15)
    y[Q][G] = -c(3e-15)
    drive = [-value for value in boost] + [80e-6 + c(0.36e-12), c(86e-15), 16e-6 - c(10e-15)]
    return y, drive


def pull_up_inputs(gm_nu_unit=16e-6 / 5):
    """Lone tables whose slopes at the operating point give the known network's gm."""
    op = {"op_vbd": 2.5, "op_vb": 2.5, "op_q": 2.4}
    line = lambda slope, x0: ([x0 - 0.2 + 0.005 * i for i in range(81)],  # noqa: E731
                              [1e-6 + slope * 0.005 * (i - 40) for i in range(81)])
    nu_vgs, nu_id = line(gm_nu_unit, 0.7)
    nr_vgs, nr_id = line(80e-6 / 24, 0.7)
    qo_vsg, qo_id = line(14e-6, 0.9)
    devices = dict(nu_vgs=nu_vgs, nu_id=nu_id, nr_vgs=nr_vgs, nr_id=nr_id, qo_vsg=qo_vsg, qo_id=qo_id,
                   r_f_ohm=60e3, c_vb_f=5.1e-12 - 86e-15 - 2e-15, r_z_ohm=2.6e3, c_g_f=0.72e-12)
    unit = lambda count, w, l: dict(w=w, l=l, nf=1, count=count)  # noqa: E731
    sizes = {"mnu": unit(5, 8, 1), "mnr": unit(24, 8, 1), "mqo": unit(8, 4, 0.5), "mqd": unit(1, 4, 0.5)}
    return {"op": op, "devices": devices}, sizes


def test_pull_up_parameters_of_a_known_network():
    w = 2 * math.pi * 1e6
    y, drive = known_pull_up_network(1e6)
    inputs, sizes = pull_up_inputs()
    block = bench.pull_up_parameters(y, y, drive, w, inputs, sizes)
    expected = dict(g_f=1 / 60e3, c_vb=5.1e-12 - 86e-15 - 2e-15, c_nu=86e-15, c_vq=2e-15, c_nr=0.36e-12,
                    c_node_vbd=0.03e-12, c_q_out=-10e-15, c_node_q=68e-15, c_qo_dg=11e-15, c_qo_gd=3e-15)
    for name, value in expected.items():
        assert getattr(block, name) == pytest.approx(value, rel=1e-6), name
    assert (block.units_nu, block.units_nr, block.units_qo, block.diode_units) == (5, 24, 8, 1)

    p = parameters(v_out=1.8, vdd=3.3, pull_up=block)
    bench.check_pull_up(p, y, drive, inputs["devices"], sizes)
    assert p.pull_up.g_vbd == pytest.approx(2e-6, rel=1e-6)
    assert p.pull_up.g_q == pytest.approx(1e-6, rel=1e-6)


def test_check_pull_up_refuses_a_copy_of_half_the_gm():
    w = 2 * math.pi * 1e6
    y, drive = known_pull_up_network(1e6)
    inputs, sizes = pull_up_inputs(gm_nu_unit=8e-6 / 5)
    block = bench.pull_up_parameters(y, y, drive, w, inputs, sizes)
    with pytest.raises(bench.BenchError, match="MNU measures 10"):
        bench.check_pull_up(parameters(pull_up=block), y, drive, inputs["devices"], sizes)
    inputs, sizes = pull_up_inputs()
    inputs["devices"]["r_f_ohm"] = 120e3
    block = bench.pull_up_parameters(y, y, drive, w, inputs, sizes)
    with pytest.raises(bench.BenchError, match="R_F"):
        bench.check_pull_up(parameters(pull_up=block), y, drive, inputs["devices"], sizes)


def test_pull_up_parameters_refuse_a_node_smaller_than_its_coupling():
    w = 2 * math.pi * 1e6
    y, drive = known_pull_up_network(1e6)
    y[model.VBD][model.VBD] = 80e-6 + 1 / 60e3 + 1j * w * 0.3e-12
    inputs, sizes = pull_up_inputs()
    with pytest.raises(bench.BenchError, match="c_node_vbd"):
        bench.pull_up_parameters(y, y, drive, w, inputs, sizes)


def test_nodal_matrix_reads_the_eight_node_runs(tmp_path):
    frequency = 1e6
    nodes = model.NODES + model.PULL_UP_NODES
    for sweep_index, sweep in enumerate((frequency, 2 * frequency)):
        y, drive = known_pull_up_network(sweep)
        runs = {f"pull_up_inject_{node}": ([1.0 if k == j else 0.0 for k in range(8)], None)
                for j, node in enumerate(nodes)}
        runs["pull_up_drive_cs"] = ([-400e-6] + [0] * 7, -1e-9j)
        runs["pull_up_drive_og"] = ([730e-6] + [0] * 7, 0j)
        runs["pull_up_drive_boost"] = (drive, 2e-6j)
        for name, (current, source) in runs.items():
            values = list(model.solve(y, current)) + ([source] if source is not None else [])
            line = " ".join(f"{sweep:.12e} {v.real:.12e} {v.imag:.12e}" for v in values)
            with open(tmp_path / (name + ".txt"), "a" if sweep_index else "w") as handle:
                handle.write(line + "\n")
    _, recovered, drives = bench.nodal_matrix(str(tmp_path), frequency, nodes, "pull_up_", 0)
    assert recovered[model.Q][model.VB].real == pytest.approx(16e-6, rel=1e-6)
    assert recovered[model.G][model.Q].real == pytest.approx(112e-6, rel=1e-6)
    assert drives["drive_boost"][model.VBD].real == pytest.approx(80e-6, rel=1e-6)
    assert drives["drive_cs_source"] == pytest.approx(-1e-9j)
    with pytest.raises(loopgain.LoopError, match="fields"):
        bench.nodal_matrix(str(tmp_path), frequency, nodes, "pull_up_", 1)
