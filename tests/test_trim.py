import pathlib
import subprocess
import sys

import pytest

from begin_rail import trim
from begin_rail.design import gain

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = CASES.parent.parent


def run_cli(name):
    return subprocess.run([sys.executable, "-m", "begin_rail.trim", str(CASES / name)], capture_output=True, text=True,
                          cwd=ROOT, env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"})


def test_design_gain_is_two_at_code_16():
    assert gain(16) == pytest.approx(2.0, abs=1e-12)
    assert gain(31) > gain(16) > gain(0)


# Known answers worked by hand from the segment counts (800 in all, tap k at 385 + 31 - k):
# output high, 1.2153 V at code 16: 1.2153 * 400 / (416 - c) = 1.2 gives c = 10.9, so 11.
# A swapped sign would give 21, a step twice the design step 13 or 14, half of it 6.
def test_output_high_picks_a_lower_code():
    assert trim.first_pick(1.2153) == 11


# output low, 1.17 V at code 16: 416 - c = 1.17 * 400 / 1.2 = 390, so c = 26.
def test_output_low_picks_a_higher_code():
    assert trim.first_pick(1.17) == 26


def test_second_measurement_moves_one_code_when_nearer():
    # 1.2040 V measured at 11: code 10 is predicted at 1.2040 * 405 / 406 = 1.20103 V, nearer.
    assert trim.final_code(1.2153, 11, 1.2040) == 10
    # 1.2003 V measured at 11: code 10 would be 1.19734 V, farther, so 11 stays.
    assert trim.final_code(1.2153, 11, 1.2003) == 11
    # Low side: 1.1960 V at 26 predicts 1.1960 * 390 / 389 = 1.19907 V at 27, nearer, so move up.
    assert trim.final_code(1.17, 26, 1.1960) == 27


def test_cli_known_answers():
    first = run_cli("trim_high_first.txt")
    assert (first.returncode, first.stdout.strip()) == (0, "measure 11")
    second = run_cli("trim_high_second.txt")
    assert (second.returncode, second.stdout.strip()) == (0, "code 10")
    assert run_cli("trim_low_first.txt").stdout.strip() == "measure 26"
    assert run_cli("trim_low_second.txt").stdout.strip() == "code 26"


@pytest.mark.parametrize("name, words", [
    ("trim_beyond_high.txt", "outside the trim range"),
    ("trim_beyond_low.txt", "outside the trim range"),
    ("trim_garbled_volts.txt", "expected 'CODE VOLTS'"),
    ("trim_garbled_line.txt", "expected 'CODE VOLTS'"),
    ("trim_code_out.txt", "outside 0..31"),
    ("trim_empty.txt", "no measurement at code 16"),
    ("trim_repeated.txt", "measured twice"),
    ("trim_nan.txt", "not a measured voltage"),
    ("trim_wrong_second.txt", "expected one more measurement, at code 11"),
    ("no_such_file.txt", "can't read"),
])
def test_cli_refuses_bad_input(name, words):
    done = run_cli(name)
    assert done.returncode == 2
    assert words in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "16"])
def test_code_outside_range_is_an_error(code):
    with pytest.raises(trim.TrimError):
        trim.check_code(code)


@pytest.mark.parametrize("volts", [0.0, -1.2, 5.0, float("inf")])
def test_out_of_range_measurement_is_an_error(volts):
    with pytest.raises(trim.TrimError):
        trim.first_pick(volts)
