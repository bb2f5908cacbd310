"""Tests of the tank measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import vco_measure as measure  # noqa: E402

FREQUENCY = 2.44e9


def growing_tone(start=100e-9, tau=40e-9, final=0.8, stop=1.4e-6, step=10e-12):
    time = np.arange(0.0, stop, step)
    amplitude = np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return time, amplitude * np.sin(2 * math.pi * FREQUENCY * time)


def write_record(folder, time, vdiff, events):
    columns = np.column_stack([time, vdiff, time, np.full_like(time, 0.8)])
    np.savetxt(folder / "tank.txt", columns)
    (folder / "events.txt").write_text(" ".join(str(x) for x in events) + "\n")


def test_frequency_of_known_tone():
    time, vdiff = growing_tone(tau=1e-9)
    frequency = measure.crossing_frequency(time, vdiff, 200e-9, 80)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, vdiff = growing_tone(stop=120e-9, tau=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_frequency(time, vdiff, 110e-9, 80)


def test_settle_time_of_exponential_growth():
    start, tau = 100e-9, 40e-9
    time, vdiff = growing_tone(start=start, tau=tau)
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    final = measure.final_amplitude(ends, peaks, 50e-9)
    settled = measure.settle_time(ends, peaks, final, 0.10, 0.5e-9)
    assert settled == pytest.approx(start + tau * math.log(10), abs=1.5e-9)


def test_settle_time_is_not_halved_or_doubled():
    time, vdiff = growing_tone(start=100e-9, tau=80e-9)
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    final = measure.final_amplitude(ends, peaks, 50e-9)
    settled = measure.settle_time(ends, peaks, final, 0.10, 0.5e-9) - 100e-9
    assert 0.8 * 80e-9 * math.log(10) < settled < 1.2 * 80e-9 * math.log(10)


def test_settle_time_sees_a_late_dip():
    time, vdiff = growing_tone(start=100e-9, tau=10e-9)
    dip = (time > 700e-9) & (time < 720e-9)
    vdiff = np.where(dip, 0.5 * vdiff, vdiff)
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    final = measure.final_amplitude(ends, peaks, 50e-9)
    assert measure.settle_time(ends, peaks, final, 0.10, 0.5e-9) == pytest.approx(720e-9, abs=1e-9)


def test_wake_figures(tmp_path):
    time, vdiff = growing_tone(start=400e-9, tau=20e-9)
    ready = 400e-9 + 20e-9 * math.log(1 / 0.05)
    write_record(tmp_path, time, vdiff, [375.0, 400.0, ready * 1e9, 50.0])
    figures = measure.wake(tmp_path)
    assert figures["final_amp_v"] == pytest.approx(0.8, rel=0.01)
    assert figures["ready_amp_pct"] == pytest.approx(95.0, abs=1.0)
    assert figures["settle_ns"] == pytest.approx(400 + 20 * math.log(10) - 50, abs=1.5)


def test_final_drift_of_a_settled_and_a_growing_envelope():
    time, vdiff = growing_tone(start=100e-9, tau=20e-9, stop=1.1e-6)
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    assert abs(measure.final_drift(ends, peaks, 50e-9)) < 1e-3
    time, vdiff = growing_tone(start=100e-9, tau=1e-6, stop=1.1e-6)
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    growth = (math.exp(-0.975) - math.exp(-0.925)) / (1 - math.exp(-0.975))
    assert measure.final_drift(ends, peaks, 50e-9) == pytest.approx(-growth, rel=0.05)


def test_final_drift_sign_of_a_falling_envelope():
    time = np.arange(0.0, 1.1e-6, 10e-12)
    vdiff = (0.9 - 0.1 * time / 1.1e-6) * np.sin(2 * math.pi * FREQUENCY * time)
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    assert measure.final_drift(ends, peaks, 50e-9) < 0


def test_final_drift_needs_two_spans():
    ends = np.array([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.final_drift(ends, np.array([0.5, 0.5]), 50e-9)


def test_wake_ready_before_growth_reads_low(tmp_path):
    time, vdiff = growing_tone(start=400e-9, tau=20e-9)
    write_record(tmp_path, time, vdiff, [375.0, 400.0, 405.0, 50.0])
    assert measure.wake(tmp_path)["ready_amp_pct"] < 30


def test_wake_without_oscillation_fails(tmp_path):
    time = np.arange(0.0, 1.4e-6, 10e-12)
    write_record(tmp_path, time, 1e-4 * np.sin(2 * math.pi * FREQUENCY * time), [375.0, 400.0, 500.0, 50.0])
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_missing_record_fails(tmp_path):
    (tmp_path / "events.txt").write_text("375 400 500 50\n")
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "events.txt").write_text("375 400 500 50\n")
    (tmp_path / "tank.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_garbled_events_fail(tmp_path):
    time, vdiff = growing_tone()
    write_record(tmp_path, time, vdiff, [375.0, 400.0])
    with pytest.raises(measure.MeasureError):
        measure.wake(tmp_path)


def test_command_exits_non_zero_on_failure(tmp_path, capsys):
    assert measure.main(["wake", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def tone(frequency, amplitude=0.6, start=20e-9, stop=60e-9, step=5e-12):
    time = np.arange(start, stop + step / 2, step)
    return time, amplitude * np.sin(2 * math.pi * frequency * time + 0.3)


def write_tank(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def test_frequency_counts_rising_crossings():
    period = 1 / FREQUENCY
    time = np.arange(0.0, 120e-9, 2e-12)
    cycle, phase = np.divmod(time, period)
    # rising crossings at whole periods, falling ones drifting later by 0.3 of a period over the record
    fall = period * (0.5 + 0.3 * cycle / 290)
    vdiff = np.where(phase < fall, np.sin(math.pi * phase / fall), -np.sin(math.pi * (phase - fall) / (period - fall)))
    assert measure.crossing_frequency(time, vdiff, 20e-9, 80) == pytest.approx(FREQUENCY, rel=1e-5)
    assert measure.crossing_frequency(time, -vdiff, 20e-9, 80) < FREQUENCY * (1 - 5e-4)


def test_tank_frequency_of_a_dead_tank_fails():
    time, vdiff = tone(FREQUENCY, amplitude=0.01)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        measure.tank_frequency(time, vdiff, 20e-9, 80)


LEVELS = np.array(measure.TUNING_LEVELS_V)

# tt, code 0, extracted core, from the staircase
MEASURED_CURVE = 1e6 * np.array([2654.384, 2654.977, 2652.435, 2649.968, 2646.711, 2637.821, 2625.974, 2611.921,
                                 2596.918, 2582.354, 2569.498, 2559.354, 2552.282, 2547.81])


def even_bands(top=2.64e9, width=78e6, lsb=45e6):
    return {code: (top - code * lsb - width, top - code * lsb) for code in range(8)}


def falling_curves(top=2.64e9, slope=80e6, lsb=45e6):
    return {code: top - code * lsb - slope * (LEVELS - 0.3) for code in range(8)}


def rising_curves(top=2.64e9, slope=80e6, lsb=45e6):
    return {code: top - code * lsb - slope * (1.5 - LEVELS) for code in range(8)}


def write_staircase(path, curve, levels=LEVELS, amplitude=0.6, step=5e-12):
    stop = measure.TUNING_START + len(levels) * measure.TUNING_LEVEL
    time = np.arange(measure.TUNING_START, stop + step / 2, step)
    index = np.minimum(((time - measure.TUNING_START) // measure.TUNING_LEVEL).astype(int), len(levels) - 1)
    phase = 2 * math.pi * np.cumsum(np.asarray(curve)[index]) * step
    vdiff = np.asarray(amplitude * np.ones(len(levels)))[index] * np.sin(phase + 0.3)
    write_tank(path, time, vdiff, np.asarray(levels)[index])


def write_curves(folder, curves):
    for code, curve in curves.items():
        write_staircase(folder / f"tank_code{code}.txt", curve)


@pytest.fixture(scope="module")
def falling_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("falling")
    write_curves(folder, falling_curves())
    return folder


@pytest.fixture
def falling_copy(falling_folder, tmp_path):
    for record in falling_folder.iterdir():
        (tmp_path / record.name).write_bytes(record.read_bytes())
    return tmp_path


def test_tuning_curve_of_a_measured_staircase(tmp_path):
    write_staircase(tmp_path / "tank_code0.txt", MEASURED_CURVE)
    curve = measure.tuning_curve(tmp_path / "tank_code0.txt")
    assert curve == pytest.approx(MEASURED_CURVE, abs=0.01e6)


def test_tuning_figures_of_falling_bands(falling_folder):
    figures = measure.tuning(falling_folder)
    assert figures["code0_high_mhz"] == pytest.approx(2640.0, abs=0.01)
    assert figures["code0_low_mhz"] == pytest.approx(2640.0 - 96, abs=0.01)
    assert figures["code7_low_mhz"] == pytest.approx(2640 - 7 * 45 - 96, abs=0.01)
    assert figures["overlap_mhz"] == pytest.approx(51.0, abs=0.01)
    # the worst point sits between two band centres 45 MHz apart, bands 96 MHz wide, or 76 MHz from 0.55 V
    assert figures["margin_mhz"] == pytest.approx(25.5, abs=0.06)
    assert figures["usable_margin_mhz"] == pytest.approx(15.5, abs=0.06)
    assert figures["least_slope_mhz_per_v"] == pytest.approx(80.0, abs=0.5)
    assert figures["falling_from_v"] == 0.3


def test_tuning_edges_of_rising_bands():
    figures = measure.tuning_figures(rising_curves())
    assert figures["code3_low_mhz"] == pytest.approx(2640 - 3 * 45 - 96, abs=0.01)
    assert figures["code3_high_mhz"] == pytest.approx(2640 - 3 * 45, abs=0.01)
    assert figures["usable_margin_mhz"] == pytest.approx(15.5, abs=0.06)
    assert figures["least_slope_mhz_per_v"] == pytest.approx(-80.0, abs=1e-6)
    assert figures["falling_from_v"] == 1.5


def test_usable_band_drops_a_top_below_its_range():
    curves = falling_curves()
    # code 4 peaks at 0.5 V, below the usable range, 4 MHz above its frequency at 0.3 V
    curves[4][2] += 20e6
    assert measure.curve_bands(curves)[4][1] == pytest.approx(curves[4][2])
    assert measure.curve_bands(curves, 0.55)[4][1] == pytest.approx(curves[4][3])


@pytest.mark.parametrize("rising, flat", [(2, 6), (6, 2)])
def test_least_slope_takes_the_worst_code_and_its_sign(rising, flat):
    curves = falling_curves()
    # rising from 0.55 to 0.6 V, nearly flat from 1.4 to 1.5 V, and an accumulation rise below the usable range
    curves[rising][4] = curves[rising][3] + 1.5e6
    curves[flat][13] = curves[flat][12] - 0.2e6
    curves[4][1] = curves[4][0] + 5e6
    assert measure.least_slope(curves, 0.55) == pytest.approx(-30e6, abs=1)
    assert measure.least_slope(curves, 0.3) == pytest.approx(-50e6, abs=1)
    assert measure.falling_from(curves) == 0.6
    curves[rising] = falling_curves()[rising]
    assert measure.least_slope(curves, 0.55) == pytest.approx(2e6, abs=1)
    assert measure.falling_from(curves) == 0.4


@pytest.mark.parametrize("steep, other", [(1, 5), (5, 1)])
def test_most_slope_takes_the_steepest_code_within_the_range(steep, other):
    curves = falling_curves()
    # a steep fall from 0.8 to 0.9 V on one code, a steeper one below the usable range on another
    curves[steep][7:] -= 12e6
    curves[other][1:] -= 40e6
    assert measure.most_slope(curves, 0.55) == pytest.approx(200e6, abs=1)
    assert measure.most_slope(curves, 0.3) == pytest.approx(480e6, abs=1)


def test_tuning_needs_every_record(falling_copy, capsys):
    (falling_copy / "tank_code5.txt").unlink()
    assert measure.main(["tuning", str(falling_copy)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "tank_code5.txt: missing" in output.err


def test_tuning_rejects_a_missing_level(falling_copy):
    skipped = np.append(np.delete(LEVELS, 3), 1.5)
    write_staircase(falling_copy / "tank_code3.txt", falling_curves()[3], levels=skipped)
    with pytest.raises(measure.MeasureError, match="tank_code3.txt.*not the level 0.55 V"):
        measure.tuning(falling_copy)


def test_tuning_rejects_a_short_record(falling_copy):
    path = falling_copy / "tank_code7.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) * 19 // 20]) + "\n")
    with pytest.raises(measure.MeasureError, match="tank_code7.txt: record covers"):
        measure.tuning(falling_copy)


@pytest.mark.parametrize("line", [" 7.3e-08 nan 7.3e-08 1.5\n", " 7.3e-08 0.1 7.3e-08\n", "not numbers\n"])
def test_tuning_rejects_a_garbled_record(falling_copy, line):
    with open(falling_copy / "tank_code3.txt", "a") as handle:
        handle.write(line)
    with pytest.raises(measure.MeasureError, match="tank_code3.txt"):
        measure.tuning(falling_copy)


def test_tuning_rejects_a_dead_level(falling_copy):
    amplitude = np.full(len(LEVELS), 0.6)
    amplitude[9] = 1e-3
    write_staircase(falling_copy / "tank_code6.txt", falling_curves()[6], amplitude=amplitude)
    with pytest.raises(measure.MeasureError, match="tank_code6.txt.*no oscillation"):
        measure.tuning(falling_copy)


def test_command_prints_tuning_lines(falling_folder, capsys):
    assert measure.main(["tuning", str(falling_folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "Vtune levels (V): 0.3 0.4 0.5 0.55 0.6 0.7 0.8 0.9 1 1.1 1.2 1.3 1.4 1.5"
    assert lines[1].startswith("code 0 (MHz): ")
    assert [float(value) for value in lines[1].split(": ")[1].split()] == pytest.approx(
        falling_curves()[0] / 1e6, abs=0.01)
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names[-6:] == ["overlap_mhz", "margin_mhz", "usable_margin_mhz", "least_slope_mhz_per_v",
                          "most_slope_mhz_per_v", "falling_from_v"]


def test_tuning_margin_is_set_by_a_missed_end():
    bands = even_bands(top=2.50e9)
    assert measure.band_figures(bands)["margin_mhz"] == pytest.approx(-20.0, abs=0.1)


def test_tuning_margin_sees_a_gap_in_either_order():
    bands = {code: (2.30e9 + 30e6 * code, 2.33e9 + 30e6 * code) for code in range(8)}
    gap = dict(bands)
    gap[3] = (2.40e9, 2.41e9)
    forward = measure.coverage_margin(gap, 2.36e9, 2.52e9)
    backward = measure.coverage_margin(dict(reversed(list(gap.items()))), 2.36e9, 2.52e9)
    assert forward == backward
    assert forward < 0


def write_osc(path, frequency=2.6e9, amp_p=0.7, amp_n=0.7, swing=1.2, tune=0.3, source=1.3, middle=0.9,
              tail_margin=0.3, leg_margin=0.25):
    time = np.arange(20e-9, 60e-9 + 2.5e-12, 5e-12)
    phase = 2 * math.pi * frequency * time
    tp = middle + amp_p * np.sin(phase)
    tn = middle - amp_n * np.sin(phase)
    # a start-up excursion before the window, which no figure may see
    early = time < 29e-9
    tp = np.where(early, tp - 0.5, tp)
    tn = np.where(early, tn - 0.5, tn)
    vout = np.where(early, 3.0, swing / 2) * np.sin(phase + 1.0)
    # the cascodes' headroom dips once a cycle, and lies deep in triode before the window
    tail = np.where(early, -1.0, tail_margin + 0.05 * (1 + np.cos(2 * phase)))
    leg = np.where(early, -1.0, leg_margin + 0.05 * (1 + np.cos(2 * phase)))
    write_tank(path, time, tp, tn, np.full_like(time, source), np.full_like(time, tune), vout, tail, leg)


def write_states(folder, **changes):
    states = {
        "osc_code0_300mv_20ua.txt": {"frequency": 2.65e9, "swing": 1.3, "tune": 0.3},
        "osc_code7_1500mv_20ua.txt": {"frequency": 2.25e9, "swing": 1.1, "tune": 1.5, "amp_p": 0.6, "amp_n": 0.6},
        "osc_code0_1500mv_20ua.txt": {"frequency": 2.55e9, "swing": 1.25, "tune": 1.5, "amp_p": 0.65, "amp_n": 0.65},
        "osc_code0_1500mv_21ua.txt": {"frequency": 2.54e9, "swing": 1.3, "tune": 1.5, "amp_p": 0.68, "amp_n": 0.68},
    }
    for name, settings in states.items():
        write_osc(folder / name, **{**settings, **changes.get(name, {})})


def printed(lines):
    pairs = [line.split(" = ") for line in lines if " = " in line]
    return [(name, float(value)) for name, value in pairs]


def test_osc_figures_by_state(tmp_path):
    write_states(tmp_path)
    lines = measure.osc(tmp_path)
    assert [line for line in lines if " = " not in line] == [
        "code 0 at 0.3 V, IREF 20 uA: 2.65 GHz", "code 7 at 1.5 V, IREF 20 uA: 2.25 GHz",
        "code 0 at 1.5 V, IREF 20 uA: 2.55 GHz", "code 0 at 1.5 V, IREF 21 uA: 2.54 GHz"]
    names = [name for name, _ in printed(lines)]
    assert names == [
        "swing_vppd", "amp_code0_0v3_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v", "cascode_cycle_mv",
        "swing_vppd", "amp_code7_1v5_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v", "cascode_cycle_mv",
        "cascode_cycle_mv",
        "amp_code0_1v5_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v", "cascode_cycle_mv",
        "amp_code0_1v5_ref21_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v", "cascode_cycle_mv",
        "varactor_ox_20ua_v", "band_top_mhz", "band_bottom_mhz"]
    values = [value for _, value in printed(lines)]
    expected = [
        1.3, 0.7, 0.3 - 0.2, 1.3 - 0.2, 1.4, 300,
        1.1, 0.6, 1.5 - 0.3, 1.3 - 0.3, 1.2, 300, 250,
        0.65, 1.5 - 0.25, 1.3 - 0.25, 1.3, 300,
        0.68, 1.5 - 0.22, 1.3 - 0.22, 1.36, 300,
        1.5 - 0.25]
    assert values[:-2] == pytest.approx(expected, abs=2e-3)
    assert values[-2:] == pytest.approx([2650, 2250], abs=0.05)


@pytest.mark.parametrize("amp_p, amp_n", [(0.8, 0.6), (0.6, 0.8)])
def test_osc_oxide_takes_the_worse_side(tmp_path, amp_p, amp_n):
    write_osc(tmp_path / "state.txt", amp_p=amp_p, amp_n=amp_n, tune=1.5, source=1.4, middle=0.9)
    state = measure.osc_state(tmp_path / "state.txt")
    assert state["varactor_ox_v"] == pytest.approx(1.5 - 0.1, abs=1e-3)
    assert state["pair_gs_v"] == pytest.approx(1.4 - 0.1, abs=1e-3)
    assert state["pair_gd_v"] == pytest.approx(1.4, abs=2e-3)
    assert state["amp_v"] == pytest.approx(amp_p, abs=1e-3)


@pytest.mark.parametrize("top, bottom", [(2.65e9, 2.25e9), (2.45e9, 2.35e9)])
def test_osc_band_ends_come_from_their_own_states(tmp_path, top, bottom):
    write_states(tmp_path, **{"osc_code0_300mv_20ua.txt": {"frequency": top},
                              "osc_code7_1500mv_20ua.txt": {"frequency": bottom}})
    figures = dict(printed(measure.osc(tmp_path)))
    assert float(figures["band_top_mhz"]) == pytest.approx(top / 1e6, abs=0.05)
    assert float(figures["band_bottom_mhz"]) == pytest.approx(bottom / 1e6, abs=0.05)


@pytest.mark.parametrize("tail, leg", [(0.12, 0.04), (0.04, 0.12)])
def test_osc_cascode_headroom_is_the_least_over_the_window(tmp_path, tail, leg):
    write_osc(tmp_path / "state.txt", tail_margin=tail, leg_margin=leg)
    state = measure.osc_state(tmp_path / "state.txt")
    assert state["tail_cascode_v"] == pytest.approx(tail, abs=1e-4)
    assert state["leg_cascode_v"] == pytest.approx(leg, abs=1e-4)


def test_osc_oxide_of_a_tank_above_vtune_is_negative(tmp_path):
    write_osc(tmp_path / "state.txt", tune=0.3, middle=1.2, amp_p=0.5, amp_n=0.5)
    assert measure.osc_state(tmp_path / "state.txt")["varactor_ox_v"] == pytest.approx(0.3 - 0.7, abs=1e-3)


def test_osc_needs_every_state(tmp_path, capsys):
    write_states(tmp_path)
    (tmp_path / "osc_code7_1500mv_20ua.txt").unlink()
    assert measure.main(["osc", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "osc_code7_1500mv_20ua.txt: missing" in output.err


def test_osc_rejects_a_short_record(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "osc_code0_1500mv_20ua.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) * 7 // 8]) + "\n")
    with pytest.raises(measure.MeasureError, match="not 3e-08 to 6e-08"):
        measure.osc(tmp_path)


def test_osc_rejects_missing_columns(tmp_path):
    time, vdiff = tone(2.6e9)
    write_tank(tmp_path / "osc_code0_300mv.txt", time, vdiff, vdiff, vdiff, vdiff)
    with pytest.raises(measure.MeasureError, match="expected 14 columns"):
        measure.osc_state(tmp_path / "osc_code0_300mv.txt")


def test_command_prints_osc_lines(tmp_path, capsys):
    write_states(tmp_path)
    assert measure.main(["osc", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == measure.osc(tmp_path)


def stepped_tone(deviation, edge=40e-9, tau=None, stop=142e-9, step=2e-12, amplitude=0.6):
    """Tank whose frequency moves by `deviation` at `edge`, held or decaying with `tau`."""
    time = np.arange(0.0, stop, step)
    after = np.clip(time - edge, 0.0, None)
    if tau is None:
        excess = deviation * after
    else:
        excess = deviation * tau * (1 - np.exp(-after / tau))
    return time, amplitude * np.sin(2 * math.pi * (FREQUENCY * time + excess) + 0.4)


@pytest.mark.parametrize("deviation", [1e6, -1e6])
def test_rail_step_of_a_held_frequency_step(deviation):
    time, vdiff = stepped_tone(deviation)
    figures = measure.rail_step(time, vdiff, 40e-9, 16e-9, 100e-9)
    assert figures["frequency_hz"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert figures["peak_hz"] == pytest.approx(deviation, abs=5e3)
    assert figures["deviation_20ns_hz"] == pytest.approx(deviation, abs=5e3)
    assert figures["phase_deg"] == pytest.approx(360 * deviation * 100e-9, abs=0.2)


def test_rail_step_of_a_decaying_deviation():
    tau = 30e-9
    time, vdiff = stepped_tone(-1.5e6, tau=tau)
    figures = measure.rail_step(time, vdiff, 40e-9, 16e-9, 100e-9)
    assert figures["phase_deg"] == pytest.approx(-360 * 1.5e6 * tau * (1 - math.exp(-100 / 30)), abs=0.2)
    assert figures["deviation_20ns_hz"] == pytest.approx(-1.5e6 * math.exp(-20 / 30), abs=1e4)
    assert -1.5e6 < figures["peak_hz"] < -1.2e6


def test_rail_step_counts_from_its_edge():
    time, vdiff = stepped_tone(1e6, edge=90e-9)
    figures = measure.rail_step(time, vdiff, 40e-9, 16e-9, 100e-9)
    assert figures["phase_deg"] == pytest.approx(360 * 1e6 * 50e-9, abs=0.2)
    assert figures["deviation_20ns_hz"] == pytest.approx(0.0, abs=5e3)


def test_rail_step_needs_a_record_past_its_window():
    time, vdiff = stepped_tone(1e6, stop=120e-9)
    with pytest.raises(measure.MeasureError):
        measure.rail_step(time, vdiff, 40e-9, 16e-9, 100e-9)


def test_rail_step_of_a_dead_tank_fails():
    time, vdiff = stepped_tone(1e6, amplitude=0.01)
    with pytest.raises(measure.MeasureError, match="no oscillation"):
        measure.rail_step(time, vdiff, 40e-9, 16e-9, 100e-9)
