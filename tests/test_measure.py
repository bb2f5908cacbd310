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


def write_bands(folder, bands):
    lines = []
    for code, (low, high) in bands.items():
        lines.append(f"{code} 1.5 {low}")
        lines.append(f"{code} 0.3 {high}")
    (folder / "bands.txt").write_text("\n".join(lines) + "\n")


def even_bands(top=2.64e9, width=78e6, lsb=45e6):
    return {code: (top - code * lsb - width, top - code * lsb) for code in range(8)}


def test_tuning_margin_of_even_bands(tmp_path):
    write_bands(tmp_path, even_bands())
    figures = measure.tuning(tmp_path)
    assert figures["overlap_mhz"] == pytest.approx(33.0, abs=0.01)
    assert figures["code0_high_mhz"] == pytest.approx(2640.0)
    assert figures["code7_low_mhz"] == pytest.approx(2640 - 7 * 45 - 78)
    # the worst point sits in the middle of an overlap of 33 MHz
    assert figures["margin_mhz"] == pytest.approx(16.5, abs=0.1)


def test_tuning_margin_is_set_by_a_missed_end(tmp_path):
    bands = even_bands(top=2.50e9)
    write_bands(tmp_path, bands)
    assert measure.tuning(tmp_path)["margin_mhz"] == pytest.approx(-20.0, abs=0.1)


def test_tuning_margin_sees_a_gap_in_either_order():
    bands = {code: (2.30e9 + 30e6 * code, 2.33e9 + 30e6 * code) for code in range(8)}
    gap = dict(bands)
    gap[3] = (2.40e9, 2.41e9)
    forward = measure.coverage_margin(gap, 2.36e9, 2.52e9)
    backward = measure.coverage_margin(dict(reversed(list(gap.items()))), 2.36e9, 2.52e9)
    assert forward == backward
    assert forward < 0


def test_tuning_needs_every_code(tmp_path):
    bands = even_bands()
    del bands[5]
    write_bands(tmp_path, bands)
    with pytest.raises(measure.MeasureError):
        measure.tuning(tmp_path)


def test_tuning_rejects_garbled_lines(tmp_path):
    write_bands(tmp_path, even_bands())
    with open(tmp_path / "bands.txt", "a") as handle:
        handle.write("3 0.3 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.tuning(tmp_path)
