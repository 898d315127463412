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
    with pytest.raises(loopgain.LoopError, match="positive feedback"):
        loopgain.margin(frequencies(), two_pole(1000, 10e3, 5e6, sign=-1.0), 0.0)


def test_swapped_sign_of_the_fast_loop_is_positive_feedback():
    ratios = [-r for r in two_crossing_ratios()]
    with pytest.raises(loopgain.LoopError, match="positive feedback"):
        loopgain.margin(frequencies(), ratios, loopgain.FAST_LOW_PHASE_DEG)


def two_crossing_ratios():
    """Fast loop seen with the slow loop closed: T_fast / (1 + T_slow)."""
    ratios = []
    for f in frequencies():
        fast = 40.0 / ((1 + 1j * f / 170e3) * (1 + 1j * f / 20e6))
        slow = 0.4e6 / (1j * f) * (1 + 40.0 / (1 + 1j * f / 170e3))
        ratios.append(fast / (1 + slow))
    return ratios


def test_last_falling_crossing_is_read_when_there_are_two():
    # |T| rises through 0 dB with about +90 deg, peaks near the resonance of
    # the slow loop with the gate node, then falls through 0 dB
    ratios = two_crossing_ratios()
    found = loopgain.crossings(frequencies(), ratios)
    kinds = [kind for _, kind, _, _ in found]
    assert kinds == ["rising", "falling"]
    figures = loopgain.margin(frequencies(), ratios, loopgain.FAST_LOW_PHASE_DEG)
    assert figures["crossing_hz"] == pytest.approx(found[-1][0])
    # a reading at the rising crossing would give about 270 deg
    assert figures["pm_deg"] < 90


def test_no_falling_crossing_fails():
    with pytest.raises(loopgain.LoopError, match="no falling"):
        loopgain.margin(frequencies(), [0.5 + 0j] * len(frequencies()), 0.0)


def test_fast_crossing_too_close_to_slow_fails():
    fast = two_crossing_ratios()
    slow = [3e6 / (1j * f) / (1 + 1j * f / 50e6) for f in frequencies()]
    with pytest.raises(loopgain.LoopError, match="under 3 times"):
        loopgain.loop_figures(frequencies(), fast, frequencies(), slow)


def test_fast_and_slow_are_not_exchanged():
    fast = two_crossing_ratios()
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


def test_margin_past_180_degrees_is_negative():
    # a loop with three poles whose phase passes -180 before the crossing
    ratios = [1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 1e6) ** 2) for f in frequencies()]
    assert loopgain.margin(frequencies(), ratios, 0.0)["pm_deg"] < 0
