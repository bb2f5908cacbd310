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


def test_held_rail_keeps_the_stepped_rail_breakpoints():
    held = pushing.rail_levels(1.7).removeprefix("pwl(").removesuffix(")").split()
    stepped = pushing.rail_levels(1.7, 1.8).removeprefix("pwl(").removesuffix(")").split()
    assert held[0::2] == stepped[0::2]
    assert stepped[1::2][-1] == held[1::2][-1]
    assert len(set(held[1::2])) == 1


# Twin runs: the stepped run's frequency jumps by `deviation` at each edge and decays with TAU
FREQUENCY = 2.44e9
TAU = 40e-9
EDGES = (pushing.STEP_EDGE, pushing.STEP_BACK)


def excess_cycles(time, deviation, drift=0.0):
    """Cycles that the stepped run gains over a steady tone, and a drift that both runs share."""
    cycles = drift * (time - 100e-9 * (1 - np.exp(-time / 100e-9)))
    for edge, sign in zip(EDGES, (1, -1)):
        after = np.clip(time - edge, 0.0, None)
        cycles = cycles + sign * deviation * TAU * (1 - np.exp(-after / TAU))
    return cycles


def twin_records(deviation, drift=0.0, held_stop=None, held_shift=0.0, step=4e-12):
    time = np.arange(pushing.RECORD_FROM, pushing.RUN_STOP + step / 2, step)
    phase = 2 * math.pi * (FREQUENCY * time + excess_cycles(time, 0.0, drift)) + 0.3
    stepped = (time, 0.6 * np.sin(phase + 2 * math.pi * excess_cycles(time, deviation)))
    held_time = time if held_stop is None else time[time <= held_stop]
    held_phase = phase[: held_time.size] + 2 * math.pi * held_shift * held_time
    return stepped, (held_time, 0.6 * np.sin(held_phase))


def expected(deviation, edge, window_cycles=16):
    """Phase in degrees over 100 ns and the 16-cycle mean deviation 20 ns after an edge, from the excess."""
    window = window_cycles / FREQUENCY
    at = np.array([edge, edge + 100e-9, edge + 20e-9 - window / 2, edge + 20e-9 + window / 2])
    cycles = excess_cycles(at, deviation)
    return 360 * (cycles[1] - cycles[0]), (cycles[3] - cycles[2]) / window


@pytest.mark.parametrize("deviation", [0.4e6, -0.8e6])
def test_twin_figures_of_both_edges(deviation):
    stepped, held = twin_records(deviation)
    figures = pushing.twin_figures(stepped, held)
    for label, edge in zip(("away", "back"), EDGES):
        phase, at_20ns = expected(deviation, edge)
        assert figures[label]["phase_deg"] == pytest.approx(phase, abs=0.02)
        assert figures[label]["deviation_20ns_hz"] == pytest.approx(at_20ns, abs=1e3)
    assert figures["away"]["phase_deg"] * deviation > 0
    assert figures["back"]["phase_deg"] * deviation < 0


def test_twin_figures_scale_with_the_step():
    single = pushing.twin_figures(*twin_records(0.3e6))
    double = pushing.twin_figures(*twin_records(0.6e6))
    for edge in ("away", "back"):
        assert double[edge]["phase_deg"] == pytest.approx(2 * single[edge]["phase_deg"], rel=0.01)
        assert double[edge]["deviation_20ns_hz"] == pytest.approx(2 * single[edge]["deviation_20ns_hz"], rel=0.01)


def test_twin_figures_change_sign_when_the_runs_are_exchanged():
    stepped, held = twin_records(0.5e6)
    forward = pushing.twin_figures(stepped, held)
    backward = pushing.twin_figures(held, stepped)
    assert backward["away"]["phase_deg"] == pytest.approx(-forward["away"]["phase_deg"], abs=0.01)
    assert backward["back"]["deviation_20ns_hz"] == pytest.approx(-forward["back"]["deviation_20ns_hz"], abs=500)


def test_drift_of_both_runs_cancels():
    plain = pushing.twin_figures(*twin_records(0.5e6))
    drifting = pushing.twin_figures(*twin_records(0.5e6, drift=-0.2e6))
    for edge in ("away", "back"):
        assert drifting[edge]["phase_deg"] == pytest.approx(plain[edge]["phase_deg"], abs=0.02)
        assert drifting[edge]["deviation_20ns_hz"] == pytest.approx(plain[edge]["deviation_20ns_hz"], abs=1e3)


def test_drift_without_a_step_reads_zero_against_the_twin_but_not_alone():
    figures = pushing.twin_figures(*twin_records(0.0, drift=-0.2e6))
    assert figures["away"]["phase_deg"] == pytest.approx(0.0, abs=0.01)
    assert abs(figures["old_away"]["phase_deg"]) > 1.0


def test_short_twin_record_fails():
    with pytest.raises(pushing.RunError, match="held"):
        pushing.twin_figures(*twin_records(0.5e6, held_stop=pushing.STEP_BACK + 50e-9))


def test_runs_that_differ_before_the_edge_are_no_twins():
    with pytest.raises(pushing.RunError, match="no twins"):
        pushing.twin_figures(*twin_records(0.5e6, held_shift=0.05e6))


def test_missing_or_garbled_twin_record_fails(tmp_path):
    with pytest.raises(pushing.RunError, match="missing"):
        pushing.read_record(tmp_path / "trim_held_tank.txt")
    (tmp_path / "trim_held_tank.txt").write_text("2.5e-08 0.1\n2.6e-08 oops\n")
    with pytest.raises(pushing.RunError):
        pushing.read_record(tmp_path / "trim_held_tank.txt")


# Static slope in the two windows of the held runs
def held_run(frequency, drift=0.0, step=4e-12):
    time = np.arange(pushing.RECORD_FROM, pushing.RUN_STOP + step / 2, step)
    cycles = frequency * time + drift * (time - 100e-9 * (1 - np.exp(-time / 100e-9)))
    return time, 0.6 * np.sin(2 * math.pi * cycles + 0.7)


def test_static_slopes_of_settled_runs_agree():
    runs = [held_run(2.4402e9), held_run(2.4400e9), held_run(2.4395e9)]
    slopes, _, change = pushing.static_slopes(runs)
    for window in slopes:
        assert window == pytest.approx([-2e6, -5e6], abs=0.02e6)
    assert change == pytest.approx(0.0, abs=0.02e6)


def test_static_slopes_see_a_drift_of_one_run():
    runs = [held_run(2.4402e9), held_run(2.4400e9, drift=40e3), held_run(2.4395e9)]
    _, _, change = pushing.static_slopes(runs)
    assert change > 0.05e6


# Trim and neighbour searches on a made-up macro whose bands are 55 MHz apart and fall 120 MHz/V with Vtune
def band_frequency(code, tune, top=2.66e9):
    return top - 55e6 * code - 120e6 * (tune - 0.3)


@pytest.fixture
def made_up_macro(monkeypatch):
    runs = []

    def simulate(folder, name, code, tune, supply, step):
        runs.append((code, tune))
        return band_frequency(code, tune), 20.0

    monkeypatch.setattr(pushing, "simulate", simulate)
    return runs


def test_search_finds_the_target(made_up_macro):
    code, tune = pushing.search(Path("."), 1.8)
    assert abs(band_frequency(code, tune) - pushing.TARGET) < 1e6
    assert len(made_up_macro) <= 4


def test_neighbour_is_one_code_up_at_the_nearest_usable_vtune(made_up_macro):
    # code 4 reaches 2.44 GHz only below 0.55 V, so its usable top is the nearest
    code, tune = pushing.neighbour(Path("."), 1.8, 3)
    assert (code, tune) == (4, pytest.approx(0.55))
    assert band_frequency(code, tune) < pushing.TARGET


def test_neighbour_reaches_the_target_inside_its_band(made_up_macro, monkeypatch):
    monkeypatch.setattr(pushing, "simulate", lambda folder, name, code, tune, supply, step:
                        (band_frequency(code, tune, top=2.78e9), 20.0))
    code, tune = pushing.neighbour(Path("."), 1.8, 4)
    assert code == 5
    assert abs(band_frequency(code, tune, top=2.78e9) - pushing.TARGET) < 1e6


def test_neighbour_of_the_last_code_is_one_code_down(made_up_macro):
    code, tune = pushing.neighbour(Path("."), 1.8, 7)
    assert code == 6
    assert pushing.USABLE_TUNE[0] <= tune <= pushing.USABLE_TUNE[1]


def test_neighbour_runs_only_at_a_named_corner(monkeypatch, tmp_path):
    asked = []
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(pushing, "search", lambda folder, supply: (3, 0.9))
    monkeypatch.setattr(pushing, "simulate_long", lambda *args, **kwargs: (None, 20.0))
    monkeypatch.setattr(pushing, "static_slopes", lambda runs: ([[1e6, 1e6], [1e6, 1e6]], [[2.44e9] * 3] * 2, 0.0))
    monkeypatch.setattr(pushing, "step_setting", lambda *args, **kwargs: asked.append(args[1]) or FIGURES)
    assert pushing.main([]) == 0
    assert asked == ["trim"]


FIGURES = {"frequency_hz": 2.44e9,
           **{key: {"phase_deg": 1.0, "deviation_20ns_hz": 1e4, "peak_hz": 2e4}
              for key in ("away", "back", "old_away", "old_back")}}
