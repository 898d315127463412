# ==============================================================================
# test_apareg_trim.py     production trim script, functions and command line
# ==============================================================================
import os
import re
import subprocess
import sys

import pytest

import apareg_trim

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "production", "apareg_trim.py")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# By hand, with gain(c) = 1 + 21/(50 - c) and gain(8) = 1.5:
#   1.900 V: code 0 gives 1.900 x 1.42 / 1.5 = 1.7987 V, code 1 gives
#            1.900 x 1.4286 / 1.5 = 1.8095 V, so code 0
#   1.690 V: code 15 gives 1.690 x 1.6 / 1.5 = 1.8027 V, code 14 gives
#            1.690 x 1.5833 / 1.5 = 1.7839 V, so code 15
# Range: code 0 less half its step reaches 1.8 V up to a reading of
# 1.8 x 1.5 / (1.5 x 1.42 - 0.5 x 1.4286) = 1.90716 V, and code 15 plus half
# its step from a reading of 1.8 x 1.5 / (1.5 x 1.6 - 0.5 x 1.5833) = 1.67876 V.

def test_nominal_reading_gives_code_eight():
    assert apareg_trim.choose_code(1.800) == 8
    assert apareg_trim.designed_output(1.800, 8) == pytest.approx(1.800)


def test_high_reading_gives_code_zero():
    assert apareg_trim.choose_code(1.900) == 0
    assert apareg_trim.designed_output(1.900, 0) == pytest.approx(1.7987, abs=1e-4)


def test_low_reading_gives_code_fifteen():
    assert apareg_trim.choose_code(1.690) == 15
    assert apareg_trim.designed_output(1.690, 15) == pytest.approx(1.8027, abs=1e-4)


def test_reading_limits():
    lowest, highest = apareg_trim.reading_limits()
    assert lowest == pytest.approx(1.67876, abs=1e-5)
    assert highest == pytest.approx(1.90716, abs=1e-5)


def test_reach_widens_both_ends_by_half_a_step():
    low, high = apareg_trim.reach(1.800)
    assert low == pytest.approx(1.2 * (1.42 - (1 + 21 / 49 - 1.42) / 2))
    assert high == pytest.approx(1.2 * (1.6 + (1.6 - (1 + 21 / 36)) / 2))


def test_just_inside_both_ends():
    assert apareg_trim.choose_code(1.907) == 0
    assert apareg_trim.choose_code(1.679) == 15


def test_just_outside_both_ends_fails():
    with pytest.raises(apareg_trim.ReadingError):
        apareg_trim.choose_code(1.908)
    with pytest.raises(apareg_trim.ReadingError):
        apareg_trim.choose_code(1.678)


def test_code_outside_the_table_fails():
    with pytest.raises(ValueError):
        apareg_trim.gain(16)
    with pytest.raises(ValueError):
        apareg_trim.gain(-1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reading, code, expected", [
    ("1.800", 8, "1.8000"),
    ("1.900", 0, "1.7987"),
    ("1.690", 15, "1.8027"),
])
def test_command_prints_code_and_output(reading, code, expected):
    result = run(reading)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"code = {code}\nvout_expected_v = {expected}\n"


@pytest.mark.parametrize("reading", ["1.908", "1.678"])
def test_command_rejects_a_reading_out_of_range(reading):
    result = run(reading)
    assert result.returncode == 2
    assert result.stdout == ""
    message = result.stderr.strip()
    assert "\n" not in message
    assert reading in message
    assert "1.6788 to 1.9071 V" in message


def test_command_accepts_the_limits_it_prints():
    message = run("2.0").stderr
    lowest, highest = re.search(r"accepts (\S+) to (\S+) V", message).groups()
    assert run(lowest).stdout.startswith("code = 15\n")
    assert run(highest).stdout.startswith("code = 0\n")


@pytest.mark.parametrize("arguments", [
    [], ["1.8", "1.9"], ["1.8V"], ["abc"], [""], ["nan"], ["inf"], ["0"], ["-1.8"],
])
def test_command_rejects_garbled_input(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr != ""
