"""Tests of the pushing measurement."""

import math
import sys
from pathlib import Path

import numpy as np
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


def test_iref_printout_is_read():
    assert pushing.parse_iref("noise\nrun_iref_ua = 19.98\n") == pytest.approx(19.98)


@pytest.mark.parametrize("output", ["Error: measure iref_avg failed\n", "run_iref_ua = nan\n", "run_iref_ua = 1.2.3\n"])
def test_run_without_iref_fails(output):
    with pytest.raises(pushing.RunError):
        pushing.parse_iref(output)


def write_record(path, frequency, amplitude=0.6, start=40e-9, stop=80e-9, step=2e-12):
    time = np.arange(start, stop + step / 2, step)
    vdiff = amplitude * np.sin(2 * math.pi * frequency * time + 1.0)
    np.savetxt(path, np.column_stack([time, vdiff]), fmt="%.10e")


def test_frequency_of_a_record(tmp_path):
    write_record(tmp_path / "tank.txt", 2.4412e9)
    assert pushing.run_frequency(tmp_path / "tank.txt", 40e-9) == pytest.approx(2.4412e9, rel=1e-6)


def test_ten_decimal_records_resolve_a_kilohertz(tmp_path):
    write_record(tmp_path / "low.txt", 2.4412345e9)
    write_record(tmp_path / "high.txt", 2.4412355e9)
    frequencies = [pushing.run_frequency(tmp_path / name, 40e-9) for name in ("low.txt", "high.txt")]
    assert pushing.largest_slope(frequencies, [1.8, 1.9]) == pytest.approx(0.01e6, rel=0.02)


@pytest.mark.parametrize("frequency, amplitude", [(6e9, 0.6), (2.44e9, 0.01)])
def test_record_without_tank_oscillation_fails(tmp_path, frequency, amplitude):
    write_record(tmp_path / "tank.txt", frequency, amplitude)
    with pytest.raises(pushing.RunError):
        pushing.run_frequency(tmp_path / "tank.txt", 40e-9)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(pushing.RunError, match="missing"):
        pushing.run_frequency(tmp_path / "tank.txt", 40e-9)
    (tmp_path / "tank.txt").write_text(" 4.0e-08 0.1\n 4.1e-08\n")
    with pytest.raises(pushing.RunError):
        pushing.run_frequency(tmp_path / "tank.txt", 40e-9)


@pytest.mark.parametrize("supply, target", [(1.7, 1.8), (1.8, 1.7), (1.9, 1.8)])
def test_step_goes_up_only_from_the_low_supply(supply, target):
    assert pushing.step_target(supply) == pytest.approx(target)


def write_step_record(path, deviation, edge=pushing.STEP_EDGE, stop=None, step=2e-12):
    stop = stop or edge + pushing.STEP_AFTER + 2e-9
    time = np.arange(edge - pushing.STEP_REFERENCE - 2e-9, stop, step)
    excess = deviation * np.clip(time - edge, 0.0, None)
    vdiff = 0.6 * np.sin(2 * math.pi * (2.44e9 * time + excess))
    np.savetxt(path, np.column_stack([time, vdiff]), fmt="%.10e")


@pytest.mark.parametrize("deviation", [0.3e6, -0.6e6])
def test_step_figures_of_a_record(tmp_path, deviation):
    write_step_record(tmp_path / "step_tank.txt", deviation)
    figures = pushing.step_figures(tmp_path / "step_tank.txt")
    assert figures["deviation_20ns_hz"] == pytest.approx(deviation, abs=5e3)
    assert figures["phase_deg"] == pytest.approx(360 * deviation * 100e-9, abs=0.2)


def test_step_figures_of_a_missing_record_fail(tmp_path):
    with pytest.raises(pushing.RunError):
        pushing.step_figures(tmp_path / "step_tank.txt")


def test_step_figures_of_a_garbled_record_fail(tmp_path):
    (tmp_path / "step_tank.txt").write_text("4e-08 0.1\n4.1e-08 oops\n")
    with pytest.raises(pushing.RunError):
        pushing.step_figures(tmp_path / "step_tank.txt")


def test_step_figures_of_a_short_record_fail(tmp_path):
    write_step_record(tmp_path / "step_tank.txt", 0.3e6, stop=pushing.STEP_EDGE + 90e-9)
    with pytest.raises(pushing.RunError):
        pushing.step_figures(tmp_path / "step_tank.txt")
