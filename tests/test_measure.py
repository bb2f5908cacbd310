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


def write_bands(folder, bands, top_at_low_tune=True):
    for code, (low, high) in bands.items():
        at_low, at_high = (high, low) if top_at_low_tune else (low, high)
        write_tank(folder / f"tank_code{code}_300mv.txt", *tone(at_low))
        write_tank(folder / f"tank_code{code}_1500mv.txt", *tone(at_high))


def even_bands(top=2.64e9, width=78e6, lsb=45e6):
    return {code: (top - code * lsb - width, top - code * lsb) for code in range(8)}


def test_tuning_margin_of_even_bands(tmp_path):
    write_bands(tmp_path, even_bands())
    figures = measure.tuning(tmp_path)
    assert figures["overlap_mhz"] == pytest.approx(33.0, abs=0.01)
    assert figures["code0_high_mhz"] == pytest.approx(2640.0, abs=0.01)
    assert figures["code0_low_mhz"] == pytest.approx(2640.0 - 78, abs=0.01)
    assert figures["code7_low_mhz"] == pytest.approx(2640 - 7 * 45 - 78, abs=0.01)
    # the worst point sits in the middle of an overlap of 33 MHz
    assert figures["margin_mhz"] == pytest.approx(16.5, abs=0.1)


def test_tuning_edges_in_either_tuning_direction(tmp_path):
    write_bands(tmp_path, even_bands(), top_at_low_tune=False)
    figures = measure.tuning(tmp_path)
    assert figures["code3_low_mhz"] == pytest.approx(2640 - 3 * 45 - 78, abs=0.01)
    assert figures["code3_high_mhz"] == pytest.approx(2640 - 3 * 45, abs=0.01)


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


def test_tuning_needs_every_record(tmp_path, capsys):
    write_bands(tmp_path, even_bands())
    (tmp_path / "tank_code5_1500mv.txt").unlink()
    assert measure.main(["tuning", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "tank_code5_1500mv.txt: missing" in output.err


def test_tuning_rejects_a_garbled_record(tmp_path):
    write_bands(tmp_path, even_bands())
    with open(tmp_path / "tank_code3_300mv.txt", "a") as handle:
        handle.write(" 6.0e-08 nan\n")
    with pytest.raises(measure.MeasureError, match="tank_code3_300mv"):
        measure.tuning(tmp_path)


def test_tuning_rejects_a_dead_tank(tmp_path):
    write_bands(tmp_path, even_bands())
    write_tank(tmp_path / "tank_code6_300mv.txt", *tone(2.5e9, amplitude=1e-3))
    with pytest.raises(measure.MeasureError, match="tank_code6_300mv.*no oscillation"):
        measure.tuning(tmp_path)


def write_osc(path, frequency=2.6e9, amp_p=0.7, amp_n=0.7, swing=1.2, tune=0.3, source=1.3, middle=0.9):
    time = np.arange(20e-9, 60e-9 + 2.5e-12, 5e-12)
    phase = 2 * math.pi * frequency * time
    tp = middle + amp_p * np.sin(phase)
    tn = middle - amp_n * np.sin(phase)
    # a start-up excursion before the window, which no figure may see
    early = time < 29e-9
    tp = np.where(early, tp - 0.5, tp)
    tn = np.where(early, tn - 0.5, tn)
    vout = np.where(early, 3.0, swing / 2) * np.sin(phase + 1.0)
    write_tank(path, time, tp, tn, np.full_like(time, source), np.full_like(time, tune), vout)


def write_states(folder, **changes):
    states = {
        "osc_code0_300mv.txt": {"frequency": 2.65e9, "swing": 1.3, "tune": 0.3},
        "osc_code7_1500mv.txt": {"frequency": 2.25e9, "swing": 1.1, "tune": 1.5, "amp_p": 0.6, "amp_n": 0.6},
        "osc_code0_1500mv.txt": {"frequency": 2.55e9, "swing": 1.25, "tune": 1.5, "amp_p": 0.65, "amp_n": 0.65},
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
        "code 0 at 0.3 V: 2.65 GHz", "code 7 at 1.5 V: 2.25 GHz", "code 0 at 1.5 V: 2.55 GHz"]
    names = [name for name, _ in printed(lines)]
    assert names == [
        "swing_vppd", "amp_code0_0v3_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v",
        "swing_vppd", "amp_code7_1v5_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v",
        "amp_code0_1v5_v", "varactor_ox_v", "pair_ox_v", "pair_ox_v"]
    values = [value for _, value in printed(lines)]
    expected = [
        1.3, 0.7, 0.3 - 0.2, 1.3 - 0.2, 1.4,
        1.1, 0.6, 1.5 - 0.3, 1.3 - 0.3, 1.2,
        0.65, 1.5 - 0.25, 1.3 - 0.25, 1.3]
    assert values == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("amp_p, amp_n", [(0.8, 0.6), (0.6, 0.8)])
def test_osc_oxide_takes_the_worse_side(tmp_path, amp_p, amp_n):
    write_osc(tmp_path / "state.txt", amp_p=amp_p, amp_n=amp_n, tune=1.5, source=1.4, middle=0.9)
    state = measure.osc_state(tmp_path / "state.txt")
    assert state["varactor_ox_v"] == pytest.approx(1.5 - 0.1, abs=1e-3)
    assert state["pair_gs_v"] == pytest.approx(1.4 - 0.1, abs=1e-3)
    assert state["pair_gd_v"] == pytest.approx(1.4, abs=2e-3)
    assert state["amp_v"] == pytest.approx(amp_p, abs=1e-3)


def test_osc_oxide_of_a_tank_above_vtune_is_negative(tmp_path):
    write_osc(tmp_path / "state.txt", tune=0.3, middle=1.2, amp_p=0.5, amp_n=0.5)
    assert measure.osc_state(tmp_path / "state.txt")["varactor_ox_v"] == pytest.approx(0.3 - 0.7, abs=1e-3)


def test_osc_needs_every_state(tmp_path, capsys):
    write_states(tmp_path)
    (tmp_path / "osc_code7_1500mv.txt").unlink()
    assert measure.main(["osc", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "osc_code7_1500mv.txt: missing" in output.err


def test_osc_rejects_a_short_record(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "osc_code0_1500mv.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[: len(rows) * 7 // 8]) + "\n")
    with pytest.raises(measure.MeasureError, match="not 3e-08 to 6e-08"):
        measure.osc(tmp_path)


def test_osc_rejects_missing_columns(tmp_path):
    time, vdiff = tone(2.6e9)
    write_tank(tmp_path / "osc_code0_300mv.txt", time, vdiff, vdiff, vdiff, vdiff)
    with pytest.raises(measure.MeasureError, match="expected 10 columns"):
        measure.osc_state(tmp_path / "osc_code0_300mv.txt")


def test_command_prints_osc_lines(tmp_path, capsys):
    write_states(tmp_path)
    assert measure.main(["osc", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == measure.osc(tmp_path)
