"""Tests of the pushing measurement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import pushing  # noqa: E402


def test_slope_of_a_straight_line():
    frequencies = [2.440e9, 2.4405e9, 2.441e9]
    assert pushing.largest_slope(frequencies, [1.7, 1.8, 1.9]) == pytest.approx(5e6)


def test_slope_picks_the_steeper_interval_in_either_order():
    forward = pushing.largest_slope([2.440e9, 2.4401e9, 2.4431e9], [1.7, 1.8, 1.9])
    backward = pushing.largest_slope([2.4431e9, 2.4401e9, 2.440e9], [1.7, 1.8, 1.9])
    assert forward == pytest.approx(30e6)
    assert backward == pytest.approx(30e6)


def test_slope_magnitude_of_a_falling_frequency():
    assert pushing.largest_slope([2.441e9, 2.440e9, 2.4395e9], [1.7, 1.8, 1.9]) == pytest.approx(10e6)


def test_slope_needs_matching_lists():
    with pytest.raises(pushing.RunError):
        pushing.largest_slope([2.44e9, 2.45e9], [1.7, 1.8, 1.9])


def test_run_printout_is_read():
    output = "noise\nrun_frequency = 2.4412e+09\nrun_iref_ua = 19.98\n"
    assert pushing.parse_run(output) == (pytest.approx(2.4412e9), pytest.approx(19.98))


def test_run_without_frequency_fails():
    with pytest.raises(pushing.RunError):
        pushing.parse_run("Error: measure t_last failed\nrun_iref_ua = 19.98\n")


def test_run_with_garbled_frequency_fails():
    with pytest.raises(pushing.RunError):
        pushing.parse_run("run_frequency = nan\nrun_iref_ua = 19.98\n")


def test_ten_digit_printout_resolves_a_kilohertz():
    low = pushing.parse_run("run_frequency = 2.4412345679e+09\nrun_iref_ua = 19.98\n")[0]
    high = pushing.parse_run("run_frequency = 2.4412355679e+09\nrun_iref_ua = 19.98\n")[0]
    assert pushing.largest_slope([low, high], [1.8, 1.9]) == pytest.approx(0.01e6)
