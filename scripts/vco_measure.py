#!/usr/bin/env python3
"""Tank envelope, settling and frequency measurements of the VCO benches."""

import argparse
import sys
from pathlib import Path

import numpy as np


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


def read_bands(path):
    """Band edges in Hz by code from lines of code, Vtune and frequency."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    edges = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            code, tune, frequency = int(round(float(fields[0]))), float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(fields) != 3 or not np.isfinite(frequency) or frequency <= 0:
            raise MeasureError(f"{path}:{number}: bad line {line!r}")
        edges.setdefault(code, {})[round(tune, 3)] = frequency
    bands = {}
    for code in range(8):
        tunes = edges.get(code, {})
        if len(tunes) != 2:
            raise MeasureError(f"{path}: code {code} needs both tuning ends, has {sorted(tunes)}")
        low, high = sorted(tunes.values())
        bands[code] = (low, high)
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


def tuning(folder):
    """Figures of the tuning bench from bands.txt."""
    bands = read_bands(Path(folder) / "bands.txt")
    figures = {}
    for code, (band_low, band_high) in bands.items():
        figures[f"code{code}_low_mhz"] = band_low / 1e6
        figures[f"code{code}_high_mhz"] = band_high / 1e6
    figures["overlap_mhz"] = least_overlap(bands) / 1e6
    figures["margin_mhz"] = coverage_margin(bands, 2.36e9, 2.52e9) / 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["wake", "tuning"])
    parser.add_argument("folder", nargs="?", default=None)
    args = parser.parse_args(argv)
    folder = args.folder or __import__("os").environ.get("SIGNOFF_DIR", ".")
    try:
        figures = {"wake": wake, "tuning": tuning}[args.bench](folder)
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
