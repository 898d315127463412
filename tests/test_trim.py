# ==============================================================================
# test_trim.py            trim code choice and figures of the trim benches
# ==============================================================================
import pytest

import apareg_trim
import trim


def test_code_eight_is_the_nominal_ratio():
    assert apareg_trim.gain(8) == pytest.approx(1.5)
    assert 1.2 * apareg_trim.gain(8) == pytest.approx(1.8)


def test_higher_code_raises_the_output():
    gains = [apareg_trim.gain(code) for code in range(16)]
    assert all(high > low for low, high in zip(gains, gains[1:]))


def test_range_is_about_six_percent():
    assert apareg_trim.gain(0) / 1.5 - 1 == pytest.approx(-0.0533, abs=0.001)
    assert apareg_trim.gain(15) / 1.5 - 1 == pytest.approx(0.0667, abs=0.001)


def test_nominal_reading_keeps_code_eight():
    assert apareg_trim.choose_code(1.800) == 8


def test_low_reading_raises_the_code():
    # -3 %: 1.746 V needs 1.800 / 1.746 = 1.0309 of gain, which code 12 gives
    # (1 + 21/38) / 1.5 = 1.0351, against code 11 at 1.0256
    assert apareg_trim.choose_code(1.746) == 12


def test_high_reading_lowers_the_code():
    # +3 %: 1.854 V needs 0.9709, code 4 gives (1 + 21/46) / 1.5 = 0.9710
    assert apareg_trim.choose_code(1.854) == 4


def test_reading_beyond_the_ends_fails():
    with pytest.raises(apareg_trim.ReadingError, match="outside the trim range"):
        apareg_trim.choose_code(1.60)
    with pytest.raises(apareg_trim.ReadingError, match="outside the trim range"):
        apareg_trim.choose_code(2.00)


def test_bad_reading_fails():
    with pytest.raises(apareg_trim.ReadingError):
        apareg_trim.choose_code(0.0)
    with pytest.raises(apareg_trim.ReadingError):
        apareg_trim.choose_code(float("nan"))


def test_bench_fails_a_die_out_of_range(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "unused")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "simulate", lambda folder, name, text, count: [1.60] * count)
    assert trim.main() == 1
    captured = capsys.readouterr()
    assert "outside the trim range" in captured.err
    assert "code =" not in captured.out


def test_error_is_the_worst_in_either_order():
    assert trim.error_pct([1.818, 1.791]) == pytest.approx(1.0)
    assert trim.error_pct([1.791, 1.818]) == pytest.approx(1.0)
    assert trim.error_pct([1.782, 1.809]) == pytest.approx(1.0)
    assert trim.error_pct([1.809, 1.782]) == pytest.approx(1.0)


def test_error_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.error_pct([])


def test_readings_are_parsed_in_order():
    text = "noise\nreading1 = 1.79\nreading0 = 1.80\nreading2 = 1.81\n"
    assert trim.parse_readings(text, 3) == [1.80, 1.79, 1.81]


def test_missing_reading_fails():
    with pytest.raises(trim.TrimError, match="expected 3"):
        trim.parse_readings("reading0 = 1.8\nreading2 = 1.8\n", 3)


def test_garbled_reading_fails():
    with pytest.raises(trim.TrimError):
        trim.parse_readings("reading0 = 1.8.0\n", 1)


def test_load_plateaus_step_in_order():
    line, stop = trim.load_pwl((0.0, 1e-3, 10e-3))
    assert stop == pytest.approx(trim.WAKE_S + 3 * trim.PLATEAU_S)
    assert "0.001" in line and "0.01" in line
    assert line.index("0.001") < line.index("0.01")


# ------------------------------------------------------------------------------
# Code sweep figures of benches/trim_range.py
# ------------------------------------------------------------------------------

import trim_range


def designed_outputs(scale=1.2):
    return [scale * apareg_trim.gain(code) for code in range(16)]


def test_designed_outputs_have_no_table_error():
    assert trim_range.table_error_pct(designed_outputs()) == pytest.approx(0.0, abs=1e-9)
    assert trim_range.codes_rising(designed_outputs()) == 1


def test_swapped_bits_are_caught():
    readings = designed_outputs()
    swapped = [readings[((code & 1) << 1) | ((code >> 1) & 1) | (code & 12)] for code in range(16)]
    assert trim_range.codes_rising(swapped) == 0
    assert trim_range.table_error_pct(swapped) > 0.5


def test_reversed_direction_is_caught():
    readings = list(reversed(designed_outputs()))
    assert trim_range.codes_rising(readings) == 0


def test_table_error_takes_the_worst_code_in_either_place():
    readings = designed_outputs()
    readings[3] *= 1.01
    assert trim_range.table_error_pct(readings) == pytest.approx(1.0, rel=1e-6)
    readings = designed_outputs()
    readings[14] *= 0.99
    readings[2] *= 1.005
    assert trim_range.table_error_pct(readings) == pytest.approx(1.0, rel=1e-6)


def test_code_pins_step_each_bit():
    lines = trim_range.code_pins([0, 15], 2e-6, 6e-6)
    assert lines[0].startswith("vbit0 bit0 0 pwl(0 0 ")
    assert lines[0].endswith(" 1)")
