# ==============================================================================
# test_loopgain.py        phase-margin reading of benches/loopgain.py
# ==============================================================================
import math

import pytest

import loopgain


def frequencies(start=1e3, stop=1e9, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def two_pole(gain, pole1, pole2, sign=1.0):
    """Return ratio gain / ((1 + s/p1)(1 + s/p2)), with a sign for the feedback."""
    return [sign * gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies()]


def analytic_margin(gain, pole1, pole2):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = abs(gain / ((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2)))
        low, high = (middle, high) if value > 1 else (low, middle)
    crossing = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2)), crossing


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_pole_margin_matches_the_formula():
    ratios = two_pole(1000, 10e3, 5e6)
    expected, crossing = analytic_margin(1000, 10e3, 5e6)
    figures = loopgain.margin(frequencies(), ratios, 0.0)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["crossing_hz"] == pytest.approx(crossing, rel=0.02)


def test_margin_tells_a_factor_of_two_in_the_second_pole():
    wide = loopgain.margin(frequencies(), two_pole(1000, 10e3, 10e6), 0.0)["pm_deg"]
    narrow = loopgain.margin(frequencies(), two_pole(1000, 10e3, 5e6), 0.0)["pm_deg"]
    assert wide - narrow > 10


def test_swapped_sign_is_positive_feedback():
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(frequencies(), two_pole(1000, 10e3, 5e6, sign=-1.0), 0.0)


def test_swapped_sign_of_the_fast_loop_is_positive_feedback():
    ratios = [-r for r in fast_open_ratios()]
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(frequencies(), ratios, loopgain.FAST_LOW_PHASE_DEG)


def fast_open_ratios(second_pole=20e6):
    """Fast loop with the slow loop open: DC gain 40, gate pole, output pole."""
    return [40.0 / ((1 + 1j * f / 170e3) * (1 + 1j * f / second_pole)) for f in frequencies()]


def two_crossing_ratios():
    """Fast loop seen with the slow loop closed: T_fast / (1 + T_slow)."""
    ratios = []
    for f, fast in zip(frequencies(), fast_open_ratios()):
        slow = 0.4e6 / (1j * f) * (1 + 40.0 / (1 + 1j * f / 170e3))
        ratios.append(fast / (1 + slow))
    return ratios


def test_fast_margin_with_the_slow_loop_open_matches_the_formula():
    expected, crossing = analytic_margin(40.0, 170e3, 20e6)
    figures = loopgain.margin(frequencies(), fast_open_ratios(), loopgain.FAST_LOW_PHASE_DEG)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["crossing_hz"] == pytest.approx(crossing, rel=0.02)
    assert [kind for _, kind in figures["crossings"]] == ["falling"]


def test_fast_ratio_read_with_the_slow_loop_closed_is_refused():
    # the slow loop alone is unstable, so this ratio has right-half-plane
    # poles and its Bode margin reads high; its low-frequency phase is near +90
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(frequencies(), two_crossing_ratios(), loopgain.FAST_LOW_PHASE_DEG)


def test_right_half_plane_pole_does_not_pass_as_stable():
    # T = 40 / ((s/p1 - 1)(1 + s/p2)): unstable closed loop, Bode crossing
    # with apparent margin, DC phase 180 deg
    ratios = [40.0 / ((1j * f / 170e3 - 1) * (1 + 1j * f / 20e6)) for f in frequencies()]
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(frequencies(), ratios, loopgain.FAST_LOW_PHASE_DEG)


def test_last_falling_crossing_is_read_when_there_are_two():
    # |T| rises through 0 dB with about +90 deg, peaks, then falls through
    # 0 dB; read with a window centred on +90 to test the choice of crossing
    ratios = two_crossing_ratios()
    found = loopgain.crossings(frequencies(), ratios)
    kinds = [kind for _, kind, _, _ in found]
    assert kinds == ["rising", "falling"]
    figures = loopgain.margin(frequencies(), ratios, 90.0)
    assert figures["crossing_hz"] == pytest.approx(found[-1][0])
    # a reading at the rising crossing would give about 270 deg
    assert figures["pm_deg"] < 90


def test_no_falling_crossing_fails():
    with pytest.raises(loopgain.LoopError, match="no falling"):
        loopgain.margin(frequencies(), [0.5 + 0j] * len(frequencies()), 0.0)


def test_fast_crossing_too_close_to_slow_fails():
    fast = fast_open_ratios()
    slow = [3e6 / (1j * f) / (1 + 1j * f / 50e6) for f in frequencies()]
    with pytest.raises(loopgain.LoopError, match="under 3 times"):
        loopgain.loop_figures(frequencies(), fast, frequencies(), slow)


def test_fast_and_slow_are_not_exchanged():
    fast = fast_open_ratios()
    slow = [0.4e6 / (1j * f) / (1 + 1j * f / 5e6) for f in frequencies()]
    fast_figures, slow_figures = loopgain.loop_figures(frequencies(), fast, frequencies(), slow)
    assert fast_figures["crossing_hz"] > slow_figures["crossing_hz"]
    fast_figures2, slow_figures2 = loopgain.loop_figures(frequencies(), fast, frequencies(), slow)
    assert fast_figures2["pm_deg"] == fast_figures["pm_deg"]


# ------------------------------------------------------------------------------
# Tian probe arithmetic
# ------------------------------------------------------------------------------

def test_tian_recovers_a_known_loop():
    # driven node loaded by r_in and sensed with gain -20, which drives the
    # return node through r_out: return ratio 20 * r_in / (r_in + r_out) = 12.5
    gain, r_out, r_in = 20.0, 3e3, 5e3

    # voltage run, 1 V across the probe: v_driven / r_in = ((-gain - 1) v_driven + 1) / r_out
    v_driven = (1 / r_out) / (1 / r_in + (gain + 1) / r_out)
    v_drive = v_driven - 1

    # current run, 1 A into the driven node: 1 = v / r_in + (gain + 1) v / r_out
    v_node = 1 / (1 / r_in + (gain + 1) / r_out)
    i_probe = (gain + 1) * v_node / r_out

    ratio = loopgain.tian([[v_drive], [v_driven], [0]], [[0], [0], [i_probe]])[0]
    assert ratio.real == pytest.approx(12.5, rel=1e-9)
    assert abs(ratio.imag) < 1e-9


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert loopgain.main([str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "fast_v.txt"
    path.write_text("1e3 0.1 0.2 1e3 x 0.5 1e3 0.8 0.9\n")
    with pytest.raises(loopgain.LoopError, match="not a number"):
        loopgain.read_wrdata(str(path), 3)


def test_short_line_fails(tmp_path):
    path = tmp_path / "fast_v.txt"
    path.write_text("1e3 0.1 0.2 0.3\n")
    with pytest.raises(loopgain.LoopError, match="fields"):
        loopgain.read_wrdata(str(path), 3)


def test_phase_past_180_degrees_above_unity_fails():
    # a loop with three poles whose phase passes -180 before the crossing
    ratios = [1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6) ** 2) for f in frequencies()]
    with pytest.raises(loopgain.LoopError, match="above 0 dB"):
        loopgain.margin(frequencies(), ratios, 0.0)


def test_three_crossings_fail():
    # the case of a rule read at the last crossing only: falls at -190 deg,
    # rises at -170, falls again at -100, so the Nyquist plot encircles -1
    points = [(1e3, 40.0, 0.0), (1e5, 0.0, -190.0), (2e5, -3.0, -180.0),
              (3e5, 0.0, -170.0), (1e6, 6.0, -140.0), (3e6, 0.0, -100.0), (1e9, -60.0, -90.0)]

    def interpolate(f, column):
        for low, high in zip(points, points[1:]):
            if low[0] <= f <= high[0]:
                share = math.log(f / low[0]) / math.log(high[0] / low[0])
                return low[column] + share * (high[column] - low[column])

    ratios = [10 ** (interpolate(f, 1) / 20) * complex(math.cos(math.radians(interpolate(f, 2))),
                                                      math.sin(math.radians(interpolate(f, 2))))
              for f in frequencies()]
    assert len(loopgain.crossings(frequencies(), ratios)) == 3
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(frequencies(), ratios, 0.0)


# ------------------------------------------------------------------------------
# Gate boost: a band-pass loop through its coupling capacitors
# ------------------------------------------------------------------------------

def band_pass(gain, zero, pole1, pole2, pole3):
    """gain (s/z) / ((1 + s/p1)(1 + s/p2)(1 + s/p3)), rising then falling."""
    return [gain * (1j * f / zero) / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2) * (1 + 1j * f / pole3))
            for f in frequencies()]


def phase_at_crossing(ratios, kind):
    _, _, index, share = [c for c in loopgain.crossings(frequencies(), ratios) if c[1] == kind][-1]
    phases = loopgain.unwrapped_phases(ratios)
    return phases[index] + share * (phases[index + 1] - phases[index])


def test_boost_margin_is_read_at_the_falling_crossing():
    ratios = band_pass(3.0, 0.1e6, 0.3e6, 10e6, 40e6)
    figures = loopgain.margin(frequencies(), ratios, loopgain.BOOST_LOW_PHASE_DEG)
    assert [kind for _, kind in figures["crossings"]] == ["rising", "falling"]
    expected = 180 + phase_at_crossing(ratios, "falling")
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.1)
    # three poles against one zero: the lag at the falling crossing is large
    assert 20 < figures["pm_deg"] < 90


def test_boost_rising_crossing_near_180_degrees_sets_the_margin():
    # a phase of about +170 deg at the rising crossing: close to -1 from above
    ratios = [r * complex(math.cos(math.radians(85)), math.sin(math.radians(85)))
              for r in band_pass(3.0, 0.1e6, 0.3e6, 100e6, 200e6)]
    advance = phase_at_crossing(ratios, "rising")
    assert advance > 150
    figures = loopgain.margin(frequencies(), ratios, 170.0)
    assert figures["pm_deg"] == pytest.approx(180 - advance, abs=0.1)


def test_boost_with_a_swapped_sign_fails():
    ratios = [-r for r in band_pass(3.0, 0.1e6, 0.3e6, 10e6, 40e6)]
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(frequencies(), ratios, loopgain.BOOST_LOW_PHASE_DEG)


def test_boost_files_are_required(tmp_path):
    # the fast and slow runs alone are not enough
    line = "1e3 1 0 1e3 1 0 1e3 0.5 0\n2e3 1 0 2e3 1 0 2e3 0.5 0\n"
    for name in ("fast_v", "fast_i", "slow_v", "slow_i"):
        (tmp_path / (name + ".txt")).write_text(line)
    assert loopgain.main([str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Whole loop: least margin where the gain is above 1
# ------------------------------------------------------------------------------

def mid_dip_ratios():
    """Integrator with a pole-zero pair: phase dips to -144.9 deg at 316 kHz, |T| = 10 there."""
    return [1e7 / (1j * f) * (1 + 1j * f / 1e6) / (1 + 1j * f / 1e5) for f in frequencies()]


def test_mid_band_margin_known_answer():
    least, where = loopgain.least_margin_above_unity(frequencies(), mid_dip_ratios())
    dip = math.degrees(math.atan(math.sqrt(10)) - math.atan(math.sqrt(0.1)))
    assert least == pytest.approx(90 - dip, abs=0.05)
    assert where == pytest.approx(math.sqrt(1e5 * 1e6), rel=0.03)
    # the crossing itself keeps more phase than the dip
    assert loopgain.margin(frequencies(), mid_dip_ratios(), loopgain.LOOP_LOW_PHASE_DEG)["pm_deg"] > least + 10


def test_mid_band_margin_in_both_orders():
    forward = loopgain.least_margin_above_unity(frequencies(), mid_dip_ratios())
    backward = loopgain.least_margin_above_unity(frequencies()[::-1], mid_dip_ratios()[::-1])
    assert backward == pytest.approx(forward)


def test_mid_band_margin_ignores_phase_below_unity():
    # a two-pole loop: the phase keeps falling past the crossing, where |T| < 1
    ratios = two_pole(1000, 10e3, 5e6)
    least, where = loopgain.least_margin_above_unity(frequencies(), ratios)
    pm = loopgain.margin(frequencies(), ratios, 0.0)
    # the last point above 1 lies one step of 40 a decade before the crossing
    assert where < pm["crossing_hz"]
    assert pm["pm_deg"] < least < pm["pm_deg"] + 2.0


def test_mid_band_margin_of_a_loop_never_above_one_fails():
    with pytest.raises(loopgain.LoopError, match="never above 1"):
        loopgain.least_margin_above_unity(frequencies(), [0.5 + 0j for _ in frequencies()])


def test_whole_mode_reads_only_the_whole_loop(tmp_path):
    # Tian runs of a unilateral loop T: the voltage run gives T, the current
    # run a ratio far above T (1e9), so the reading is T within 1e-4
    lines_v, lines_i = [], []
    for f, ratio in zip(frequencies(), mid_dip_ratios()):
        i_probe = 1e9 / (1 + 1e9)
        lines_v.append(f"{f} {-ratio.real} {-ratio.imag} {f} 1 0 {f} 0 0")
        lines_i.append(f"{f} 0 0 {f} 0 0 {f} {i_probe.real} {i_probe.imag}")
    (tmp_path / "whole_v.txt").write_text("\n".join(lines_v) + "\n")
    (tmp_path / "whole_i.txt").write_text("\n".join(lines_i) + "\n")
    figures = loopgain.whole_loop(str(tmp_path))
    assert figures["mid_deg"] == pytest.approx(
        loopgain.least_margin_above_unity(frequencies(), mid_dip_ratios())[0], abs=0.05)
    assert loopgain.main(["--whole", str(tmp_path)]) == 0
    # the other loops' files are missing, so the full reading fails
    assert loopgain.main([str(tmp_path)]) == 1


def test_whole_mode_without_its_files_fails(tmp_path):
    assert loopgain.main(["--whole", str(tmp_path)]) == 1


def test_floor_and_whole_together_fail(tmp_path):
    assert loopgain.main(["--floor", "--whole", str(tmp_path)]) == 1


def test_boost_with_a_small_gain_at_dc_is_read_in_its_rising_part():
    # apareg30's pull-up: a flat -15 dB at phase 0 under the band-pass loop
    ratios = [r + 0.25 for r in band_pass(1.0, 20e3, 0.3e6, 10e6, 40e6)]
    assert loopgain.phase_deg(ratios[0]) < 15
    figures = loopgain.margin(frequencies(), ratios, loopgain.BOOST_LOW_PHASE_DEG)
    assert figures["low_phase_deg"] > 30
    assert figures["pm_deg"] == pytest.approx(180 + phase_at_crossing(ratios, "falling"), abs=0.1)


def test_boost_with_a_small_gain_at_dc_and_a_swapped_sign_fails():
    ratios = [-(r + 0.25) for r in band_pass(1.0, 20e3, 0.3e6, 10e6, 40e6)]
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margin(frequencies(), ratios, loopgain.BOOST_LOW_PHASE_DEG)
