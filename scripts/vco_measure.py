#!/usr/bin/env python3
"""Frequency, swing, oxide stress and settling of the VCO benches, from their tank records."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

TUNING_ENDS_MV = (300, 1500)

# code, Vtune in mV, and whether the state is a band end that the swing row judges
OSC_STATES = ((0, 300, True), (7, 1500, True), (0, 1500, False))


class MeasureError(Exception):
    pass


def read_columns(path, count):
    """Read a wrdata file of `count` vectors, returning time and each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: expected {2 * count} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def envelope(time, signal, window):
    """Peak magnitude in consecutive windows: window end times and peaks."""
    if window <= 0:
        raise MeasureError("window must be positive")
    edges = np.arange(time[0], time[-1] + window, window)
    index = np.searchsorted(time, edges)
    ends, peaks = [], []
    for start, stop, end in zip(index[:-1], index[1:], edges[1:]):
        if stop > start:
            ends.append(end)
            peaks.append(np.max(np.abs(signal[start:stop])))
    return np.array(ends), np.array(peaks)


def final_amplitude(ends, peaks, span):
    """Mean envelope over the last `span` of the record."""
    tail = peaks[ends >= ends[-1] - span]
    if tail.size == 0:
        raise MeasureError("record too short for the final amplitude")
    return float(np.mean(tail))


def final_drift(ends, peaks, span):
    """Change of the mean envelope from the span before the last to the last, as a share of the last."""
    last = peaks[ends > ends[-1] - span]
    before = peaks[(ends > ends[-1] - 2 * span) & (ends <= ends[-1] - span)]
    if last.size == 0 or before.size == 0:
        raise MeasureError("record too short to show the final amplitude")
    return float((np.mean(last) - np.mean(before)) / np.mean(last))


def settle_time(ends, peaks, final, tolerance, window):
    """Start of the first window after which the envelope stays within tolerance of final."""
    outside = np.nonzero(np.abs(peaks - final) > tolerance * final)[0]
    if outside.size == 0:
        return float(ends[0] - window)
    last = outside[-1]
    if last == len(peaks) - 1:
        raise MeasureError("envelope never settles within the record")
    return float(ends[last])


def amplitude_at(time, signal, instant, span):
    """Peak magnitude over `span` ending at `instant`."""
    chosen = (time > instant - span) & (time <= instant)
    if not np.any(chosen):
        raise MeasureError(f"no samples before {instant:g}")
    return float(np.max(np.abs(signal[chosen])))


def crossing_frequency(time, signal, start, cycles):
    """Frequency from interpolated rising zero crossings after `start` over `cycles` cycles."""
    chosen = time >= start
    t, v = time[chosen], signal[chosen]
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size < cycles + 1:
        raise MeasureError(f"only {rising.size} rising crossings after {start:g}, need {cycles + 1}")
    fraction = -v[rising] / (v[rising + 1] - v[rising])
    crossings = t[rising] + fraction * (t[rising + 1] - t[rising])
    return cycles / (crossings[cycles] - crossings[0])


def tank_frequency(time, vdiff, start, cycles):
    """Crossing frequency of the differential tank voltage, which must be oscillating after `start`."""
    chosen = time >= start
    if not np.any(chosen) or np.max(np.abs(vdiff[chosen])) < 0.05:
        raise MeasureError(f"tank below 50 mV after {start:g} s: no oscillation")
    return crossing_frequency(time, vdiff, start, cycles)


def span(time, start, stop):
    """Samples from `start` to `stop`, which the record must cover."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"record covers {time[0]:g} to {time[-1]:g} s, not {start:g} to {stop:g} s")
    return (time >= start) & (time <= stop)


def wake(folder):
    """Figures of the wake bench from events.txt and tank.txt."""
    folder = Path(folder)
    events = folder / "events.txt"
    if not events.is_file():
        raise MeasureError(f"{events}: missing")
    try:
        core_ns, kick_ns, ready_ns, enable_ns = (float(x) for x in events.read_text().split())
    except ValueError:
        raise MeasureError(f"{events}: expected four times in ns") from None
    time, (vdiff, _) = read_columns(folder / "tank.txt", 2)
    window = 0.5e-9
    ends, peaks = envelope(time, vdiff, window)
    final = final_amplitude(ends, peaks, 50e-9)
    if final < 0.05:
        raise MeasureError(f"final amplitude {final:.4f} V: the tank did not oscillate")
    ready_amplitude = amplitude_at(time, vdiff, ready_ns * 1e-9, 1e-9)
    settled = settle_time(ends, peaks, final, 0.10, window)
    return {
        "final_amp_v": final,
        "ready_amp_pct": 100.0 * ready_amplitude / final,
        "settle_ns": settled * 1e9 - enable_ns,
        "final_drift_pct": 100.0 * final_drift(ends, peaks, 50e-9),
    }


def tuning_bands(folder):
    """Band edges in Hz by code from the tank records at both tuning ends."""
    folder = Path(folder)
    bands = {}
    for code in range(8):
        ends = []
        for tune_mv in TUNING_ENDS_MV:
            path = folder / f"tank_code{code}_{tune_mv}mv.txt"
            time, (vdiff,) = read_columns(path, 1)
            try:
                ends.append(tank_frequency(time, vdiff, 20e-9, 80))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
        bands[code] = (min(ends), max(ends))
    return bands


def coverage_margin(bands, low, high, step=0.05e6):
    """Least distance, over every frequency from low to high, to the nearer edge of the best band."""
    grid = np.arange(low, high + step / 2, step)
    inside = np.full(grid.shape, -np.inf)
    for band_low, band_high in bands.values():
        inside = np.maximum(inside, np.minimum(grid - band_low, band_high - grid))
    return float(np.min(inside))


def least_overlap(bands):
    """Least overlap between the bands of adjacent codes."""
    return min(
        min(bands[code][1], bands[code + 1][1]) - max(bands[code][0], bands[code + 1][0])
        for code in range(7)
    )


def band_figures(bands):
    """Band edges, least overlap and coverage margin in MHz."""
    figures = {}
    for code, (band_low, band_high) in bands.items():
        figures[f"code{code}_low_mhz"] = band_low / 1e6
        figures[f"code{code}_high_mhz"] = band_high / 1e6
    figures["overlap_mhz"] = least_overlap(bands) / 1e6
    figures["margin_mhz"] = coverage_margin(bands, 2.36e9, 2.52e9) / 1e6
    return figures


def tuning(folder):
    """Figures of the tuning bench from its tank records."""
    return band_figures(tuning_bands(folder))


def osc_state(path):
    """Frequency, swing, tank amplitude and oxide stress of one oscillating state."""
    time, (tp, tn, source, vtune, vout) = read_columns(path, 5)
    try:
        frequency = tank_frequency(time, tp - tn, 20e-9, 80)
        chosen = span(time, 30e-9, 60e-9)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    tp, tn, source, vtune, vout = (x[chosen] for x in (tp, tn, source, vtune, vout))
    return {
        "frequency_hz": frequency,
        "swing_vppd": float(np.max(vout) - np.min(vout)),
        "amp_v": float(np.max(tp) - np.min(tp)) / 2,
        "varactor_ox_v": float(np.max(np.maximum(vtune - tp, vtune - tn))),
        "pair_gs_v": float(np.max(np.maximum(source - tp, source - tn))),
        "pair_gd_v": float(np.max(np.abs(tp - tn))),
    }


def osc(folder):
    """Printed lines of the osc bench from its records of each state."""
    lines = []
    for code, tune_mv, band_end in OSC_STATES:
        state = osc_state(Path(folder) / f"osc_code{code}_{tune_mv}mv.txt")
        tune = f"{tune_mv // 1000}v{tune_mv % 1000 // 100}"
        lines.append(f"code {code} at {tune_mv / 1000:g} V: {state['frequency_hz'] / 1e9:.6g} GHz")
        if band_end:
            lines.append(f"swing_vppd = {state['swing_vppd']:.6g}")
        lines.append(f"amp_code{code}_{tune}_v = {state['amp_v']:.6g}")
        lines.append(f"varactor_ox_v = {state['varactor_ox_v']:.6g}")
        lines.append(f"pair_ox_v = {state['pair_gs_v']:.6g}")
        lines.append(f"pair_ox_v = {state['pair_gd_v']:.6g}")
    return lines


def figure_lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wake", "tuning", "osc"])
    parser.add_argument("folder", nargs="?", default=None)
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR", ".")
    benches = {
        "wake": lambda: figure_lines(wake(folder)),
        "tuning": lambda: figure_lines(tuning(folder)),
        "osc": lambda: osc(folder),
    }
    try:
        lines = benches[args.bench]()
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
