"""Compiled VCO model and its fit."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
import model_curves  # noqa: E402

PARAMETERS = {"c_fixed": 1e-12, "c_lsb": 50e-15, "c_var": 100e-15, "v_mid": 0.9, "v_slope": 0.4,
              "c_acc": 20e-15, "v_acc": 0.9, "v_acc_slope": 0.1, "c_supply": 10e-15}


def test_compiled_model_gives_the_hand_computed_frequency(tmp_path):
    # code 5, Vtune at v_mid and v_acc, VDD 1.9 V: 1 pF + 5 x 50 fF + 100 fF / 2 + 20 fF / 2 + 10 fF/V x 0.1 V
    # = 1.311 pF, and 1 / (2 pi sqrt(4 nH x 1.311 pF)) = 2.197803 GHz
    frequencies = model_bench.simulate_model(tmp_path, PARAMETERS, [(5, 0.9, 1.9), (0, 0.9, 1.8)])
    print(f"model: {frequencies[0] / 1e9:.6f} GHz and {frequencies[1] / 1e9:.6f} GHz")
    assert frequencies[0] == pytest.approx(2.197803e9, rel=1e-5)

    # code 0 at the same Vtune and nominal supply: 1.06 pF gives 2.444203 GHz
    assert frequencies[1] == pytest.approx(2.444203e9, rel=1e-5)


def test_model_frequency_falls_with_code_and_vtune():
    low_code = model_bench.model_frequency(PARAMETERS, 1, 0.9, 1.8)
    high_code = model_bench.model_frequency(PARAMETERS, 6, 0.9, 1.8)
    low_tune = model_bench.model_frequency(PARAMETERS, 3, 0.3, 1.8)
    high_tune = model_bench.model_frequency(PARAMETERS, 3, 1.5, 1.8)
    assert high_code < low_code
    assert high_tune < low_tune


def test_fit_recovers_known_parameters():
    known = {**PARAMETERS, "v_acc": 0.4}
    points = [(code, tune, 1.8, model_bench.model_frequency(known, code, tune, 1.8))
              for code in (0, 7) for tune in model_bench.FIT_LEVELS]
    fitted = model_bench.fit(points, PARAMETERS["c_supply"])
    print(f"fitted: {fitted}")
    for name in ("c_fixed", "c_lsb", "c_var", "c_acc"):
        assert fitted[name] == pytest.approx(known[name], rel=1e-3)
    for name in model_bench.SHAPE:
        assert fitted[name] == pytest.approx(known[name], abs=0.005)


def test_fit_finds_no_accumulation_where_there_is_none():
    known = {**PARAMETERS, "c_acc": 0.0}
    points = [(code, tune, 1.8, model_bench.model_frequency(known, code, tune, 1.8))
              for code in (0, 7) for tune in model_bench.FIT_LEVELS]
    fitted = model_bench.fit(points, 0.0)
    assert fitted["c_acc"] < 1e-18
    assert fitted["c_var"] == pytest.approx(100e-15, rel=1e-3)


def test_supply_term_has_the_sign_of_the_capacitance_change():
    low = (3, 0.9, 1.7, model_bench.model_frequency(PARAMETERS, 3, 0.9, 1.7))
    high = (3, 0.9, 1.9, model_bench.model_frequency(PARAMETERS, 3, 0.9, 1.9))
    assert model_bench.supply_term(low, high) == pytest.approx(10e-15, rel=1e-6)
    assert model_bench.supply_term(high, low) == pytest.approx(10e-15, rel=1e-6)


def test_supply_term_needs_two_supplies():
    point = (3, 0.9, 1.8, 2.4e9)
    with pytest.raises(model_bench.ModelError):
        model_bench.supply_term(point, point)


def test_largest_error_is_picked_in_either_order():
    transistors = [2.40e9, 2.50e9]
    assert model_bench.largest_error_pct([2.40e9, 2.55e9], transistors) == pytest.approx(2.0)
    assert model_bench.largest_error_pct([2.55e9, 2.40e9], transistors[::-1]) == pytest.approx(2.0)
    assert model_bench.largest_error_pct([2.376e9, 2.50e9], transistors) == pytest.approx(1.0)


def test_largest_error_needs_matching_points():
    with pytest.raises(model_bench.ModelError):
        model_bench.largest_error_pct([2.4e9], [2.4e9, 2.5e9])
    with pytest.raises(model_bench.ModelError):
        model_bench.largest_error_pct([], [])


def test_level_windows_end_with_each_level():
    windows = model_bench.level_windows(3)
    ends = [end for _, end in windows]
    assert ends == pytest.approx([9.5e-9, 13e-9, 16.5e-9])
    assert all(end - begin == pytest.approx(2e-9) for begin, end in windows)


def test_staircase_steps_after_each_level():
    pairs = [float(value) for value in model_bench.staircase((0.3, 0.9)).split()]
    times, levels = pairs[0::2], pairs[1::2]
    assert levels[0] == 0.3 and levels[-1] == 0.9
    assert times == sorted(times)
    assert times[-1] == pytest.approx(9.55e-9)


def test_window_frequency_of_a_known_tone():
    time = np.arange(0, 20e-9, 2e-12)
    signal = np.sin(2 * np.pi * 2.4e9 * time)
    assert model_bench.window_frequency(time, signal, 10e-9, 12e-9) == pytest.approx(2.4e9, rel=1e-4)


def test_model_run_without_points_fails(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_bench.run_ngspice(tmp_path, "broken", "* broken deck\nvx a 0 1\nrx a\n.end\n")


def straight_curves(slope):
    return {code: 2.6e9 - 60e6 * code + slope * (model_curves.TUNES - 0.3) for code in range(8)}


def test_curve_figures_of_straight_falling_curves():
    figures = model_curves.curve_figures(straight_curves(-80e6))
    print(figures)
    assert figures["kvco_least_mhz_per_v"] == pytest.approx(80, rel=1e-6)
    assert figures["kvco_most_mhz_per_v"] == pytest.approx(80, rel=1e-6)
    assert figures["overlap_mhz"] == pytest.approx(96 - 60, rel=1e-6)
    assert figures["falling_from_v"] == pytest.approx(0.3)
    assert figures["falling_margin_mhz"] == pytest.approx(figures["margin_mhz"])


def test_falling_range_starts_after_a_rise_at_low_vtune():
    curves = straight_curves(-80e6)
    bump = np.where(model_curves.TUNES < 0.5, 100e6 * (model_curves.TUNES - 0.3), 20e6 - 80e6 * (model_curves.TUNES - 0.5))
    curves[4] = 2.36e9 + bump
    figures = model_curves.curve_figures(curves)
    assert figures["falling_from_v"] == pytest.approx(0.5)
    assert figures["kvco_least_mhz_per_v"] < 0


def test_rising_curves_have_no_falling_range():
    with pytest.raises(model_bench.ModelError):
        model_curves.curve_figures(straight_curves(+80e6))


def test_curves_need_every_code():
    curves = straight_curves(-80e6)
    del curves[7]
    with pytest.raises(model_bench.ModelError):
        model_curves.curve_figures(curves)


def test_parameters_missing_or_garbled_fail(tmp_path):
    with pytest.raises(model_bench.ModelError):
        model_curves.read_parameters(tmp_path)
    (tmp_path / "parameters.json").write_text('{"c_fixed": 1e-12}')
    with pytest.raises(model_bench.ModelError):
        model_curves.read_parameters(tmp_path)


def test_usable_margin_loses_the_band_tops_below_its_start():
    figures = model_curves.curve_figures(straight_curves(-80e6), usable_from=0.5)
    # each band top falls by 80 MHz/V x 0.2 V = 16 MHz, so the overlaps shrink from 36 to 20 MHz and the least
    # distance to an edge from 18 to 10 MHz
    assert figures["margin_mhz"] == pytest.approx(18, abs=0.1)
    assert figures["usable_margin_mhz"] == pytest.approx(10, abs=0.1)


def test_corner_supply_is_read_from_signoff():
    assert model_bench.corner_supply({"SIGNOFF_VDD": "1.7"}) == pytest.approx(1.7)
    assert model_bench.corner_supply({"SIGNOFF_VDD": "1.9"}) == pytest.approx(1.9)


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "1.8 V"}, {"SIGNOFF_VDD": "1.5"}])
def test_corner_supply_missing_garbled_or_outside_fails(environment):
    with pytest.raises(model_bench.ModelError):
        model_bench.corner_supply(environment)


def test_held_out_supply_is_the_far_end():
    assert model_bench.held_out_supply(1.7) == pytest.approx(1.9)
    assert model_bench.held_out_supply(1.9) == pytest.approx(1.7)
    assert model_bench.held_out_supply(1.8) == pytest.approx(1.7)


def planned_points(supply):
    points = {"fit": set(), "check": set(), "supply": set(), "held_out": set()}
    for run_use, code, run_supply, levels in model_bench.plan_runs(supply):
        for tune in levels:
            points[model_bench.point_use(run_use, code, tune, run_supply)].add((code, tune, run_supply))
    return points


@pytest.mark.parametrize("supply, held", [(1.7, 1.9), (1.8, 1.7), (1.9, 1.7)])
def test_fit_never_sees_a_check_or_held_out_point(supply, held):
    points = planned_points(supply)
    print(f"VDD {supply} V: " + ", ".join(f"{len(chosen)} {use}" for use, chosen in points.items()))
    assert points["fit"] == {(code, tune, 1.8) for code in (0, 7) for tune in model_bench.FIT_LEVELS}
    assert points["check"] == {(code, tune, supply) for code in range(8) for tune in model_bench.CHECK_LEVELS}
    assert points["supply"] == {(0, 1.0, 1.7), (0, 1.0, 1.9)}
    assert points["held_out"] == {(3, 0.9, held)}
    fitted = points["fit"] | points["supply"]
    assert not fitted & (points["check"] | points["held_out"])


def test_fit_and_check_share_a_staircase_only_at_one_supply():
    staircases = [run for run in model_bench.plan_runs(1.8) if run[0] == "staircase"]
    assert len(staircases) == 8
    staircases = [run for run in model_bench.plan_runs(1.7) if run[0] == "staircase"]
    assert len(staircases) == 10


def test_stray_staircase_level_fails():
    with pytest.raises(model_bench.ModelError):
        model_bench.point_use("staircase", 3, 0.7, 1.8)
