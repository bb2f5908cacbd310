#!/usr/bin/env python3
"""Frequency, swing, oxide stress and settling of the VCO benches, from their tank records."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

# Vtune staircase of the tuning bench, as benches/tuning.sp drives it
# Level 0 is held to TUNING_START + TUNING_LEVEL and every later one for TUNING_LEVEL. The frequency of a level is
# taken over its last TUNING_MEASURED, after 1.5 ns of settling.
TUNING_LEVELS_V = (0.3, 0.4, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5)
TUNING_START = 16e-9
TUNING_LEVEL = 4e-9
TUNING_MEASURED = 2.5e-9
TUNING_LEAST_CYCLES = 4
USABLE_FROM_V = 0.55

# code, Vtune in mV, reference in uA, and whether the state is a band end that the swing row judges
OSC_STATES = ((0, 300, 20, True), (7, 1500, 20, True), (0, 1500, 20, False), (0, 1500, 21, False))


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
    crossings = rising_crossings(time[chosen], signal[chosen])
    if crossings.size < cycles + 1:
        raise MeasureError(f"only {crossings.size} rising crossings after {start:g}, need {cycles + 1}")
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


def window_frequency(time, vdiff, begin, end, least_cycles):
    """Frequency over every whole cycle of the tank between begin and end."""
    chosen = span(time, begin, end)
    t, v = time[chosen], vdiff[chosen]
    rising = np.count_nonzero((v[:-1] < 0) & (v[1:] >= 0))
    return tank_frequency(t, v, begin, max(rising - 1, least_cycles))


def tuning_windows():
    """Measured window of each staircase level: its last TUNING_MEASURED seconds."""
    ends = TUNING_START + TUNING_LEVEL * np.arange(1, len(TUNING_LEVELS_V) + 1)
    return [(end - TUNING_MEASURED, end) for end in ends]


def tuning_curve(path):
    """Frequency in Hz at every staircase level of one code's record of vdiff and Vtune."""
    time, (vdiff, vtune) = read_columns(path, 2)
    frequencies = []
    try:
        for level, (begin, end) in zip(TUNING_LEVELS_V, tuning_windows()):
            held = float(np.mean(vtune[span(time, begin, end)]))
            if abs(held - level) > 0.005:
                raise MeasureError(f"Vtune {held:.4f} V from {begin:g} to {end:g} s, not the level {level:g} V")
            frequencies.append(window_frequency(time, vdiff, begin, end, TUNING_LEAST_CYCLES))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return np.array(frequencies)


def tuning_curves(folder):
    """Tuning curve of every code from its tank record."""
    return {code: tuning_curve(Path(folder) / f"tank_code{code}.txt") for code in range(8)}


def curve_bands(curves, lowest=TUNING_LEVELS_V[0]):
    """Band edges in Hz by code, least and largest frequency over the levels from `lowest` up."""
    chosen = np.array(TUNING_LEVELS_V) >= lowest - 1e-9
    return {code: (float(np.min(curve[chosen])), float(np.max(curve[chosen]))) for code, curve in curves.items()}


def tuning_bands(folder):
    """Band edges in Hz by code over the whole staircase."""
    return curve_bands(tuning_curves(folder))


def least_slope(curves, lowest):
    """Least fall of frequency with Vtune, -(df/dVtune) in Hz/V, between adjacent levels from `lowest` up."""
    levels = np.array(TUNING_LEVELS_V)
    chosen = levels >= lowest - 1e-9
    return min(float(np.min(-np.diff(curve[chosen]) / np.diff(levels[chosen]))) for curve in curves.values())


def most_slope(curves, lowest):
    """Largest fall of frequency with Vtune, -(df/dVtune) in Hz/V, between adjacent levels from `lowest` up."""
    levels = np.array(TUNING_LEVELS_V)
    chosen = levels >= lowest - 1e-9
    return max(float(np.max(-np.diff(curve[chosen]) / np.diff(levels[chosen]))) for curve in curves.values())


def falling_from(curves):
    """Lowest level from which every code's frequency falls at each higher level (the top level if none)."""
    for index, level in enumerate(TUNING_LEVELS_V[:-1]):
        if all(np.all(np.diff(curve[index:]) < 0) for curve in curves.values()):
            return level
    return TUNING_LEVELS_V[-1]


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


def tuning_figures(curves):
    """Band figures over the whole staircase, coverage over the usable range, least slope, in MHz and V."""
    figures = band_figures(curve_bands(curves))
    figures["usable_margin_mhz"] = coverage_margin(curve_bands(curves, USABLE_FROM_V), 2.36e9, 2.52e9) / 1e6
    figures["least_slope_mhz_per_v"] = least_slope(curves, USABLE_FROM_V) / 1e6
    figures["most_slope_mhz_per_v"] = most_slope(curves, USABLE_FROM_V) / 1e6
    figures["falling_from_v"] = falling_from(curves)
    return figures


def tuning(folder):
    """Figures of the tuning bench from its tank records."""
    return tuning_figures(tuning_curves(folder))


def tuning_lines(folder):
    """Printed lines of the tuning bench: every code's curve, then the figures."""
    curves = tuning_curves(folder)
    lines = ["Vtune levels (V): " + " ".join(f"{level:g}" for level in TUNING_LEVELS_V)]
    for code, curve in curves.items():
        lines.append(f"code {code} (MHz): " + " ".join(f"{frequency / 1e6:.3f}" for frequency in curve))
    return lines + figure_lines(tuning_figures(curves))


def osc_state(path):
    """Frequency, swing, tank amplitude and oxide stress of one oscillating state."""
    time, (tp, tn, source, vtune, vout, tail_margin, leg_margin) = read_columns(path, 7)
    try:
        frequency = tank_frequency(time, tp - tn, 20e-9, 80)
        chosen = span(time, 30e-9, 60e-9)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    tp, tn, source, vtune, vout, tail_margin, leg_margin = (
        x[chosen] for x in (tp, tn, source, vtune, vout, tail_margin, leg_margin))
    return {
        "frequency_hz": frequency,
        "swing_vppd": float(np.max(vout) - np.min(vout)),
        "amp_v": float(np.max(tp) - np.min(tp)) / 2,
        "varactor_ox_v": float(np.max(np.maximum(vtune - tp, vtune - tn))),
        "pair_gs_v": float(np.max(np.maximum(source - tp, source - tn))),
        "pair_gd_v": float(np.max(np.abs(tp - tn))),
        "tail_cascode_v": float(np.min(tail_margin)),
        "leg_cascode_v": float(np.min(leg_margin)),
    }


def osc(folder):
    """Printed lines of the osc bench from its records of each state."""
    lines = []
    nominal_oxide = []
    frequencies = {}
    for code, tune_mv, reference_ua, band_end in OSC_STATES:
        state = osc_state(Path(folder) / f"osc_code{code}_{tune_mv}mv_{reference_ua}ua.txt")
        frequencies[code, tune_mv, reference_ua] = state["frequency_hz"]
        tune = f"{tune_mv // 1000}v{tune_mv % 1000 // 100}"
        label = f"code{code}_{tune}" + ("" if reference_ua == 20 else f"_ref{reference_ua}")
        lines.append(f"code {code} at {tune_mv / 1000:g} V, IREF {reference_ua} uA: "
                     f"{state['frequency_hz'] / 1e9:.6g} GHz")
        if band_end:
            lines.append(f"swing_vppd = {state['swing_vppd']:.6g}")
        lines.append(f"amp_{label}_v = {state['amp_v']:.6g}")
        lines.append(f"varactor_ox_v = {state['varactor_ox_v']:.6g}")
        lines.append(f"pair_ox_v = {state['pair_gs_v']:.6g}")
        lines.append(f"pair_ox_v = {state['pair_gd_v']:.6g}")
        lines.append(f"cascode_cycle_mv = {state['tail_cascode_v'] * 1e3:.4g}")

        # every leg conducts at code 7
        if code == 7:
            lines.append(f"cascode_cycle_mv = {state['leg_cascode_v'] * 1e3:.4g}")
        if reference_ua == 20:
            nominal_oxide.append(state["varactor_ox_v"])
    lines.append(f"varactor_ox_20ua_v = {max(nominal_oxide):.6g}")
    lines.append(f"band_top_mhz = {frequencies[0, 300, 20] / 1e6:.6g}")
    lines.append(f"band_bottom_mhz = {frequencies[7, 1500, 20] / 1e6:.6g}")
    return lines


def rising_crossings(time, signal):
    """Interpolated times of the rising zero crossings."""
    rising = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[rising] / (signal[rising + 1] - signal[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def cycles_at(crossings, instants):
    """Cycles counted from the first crossing, interpolated between crossings at each instant."""
    instants = np.atleast_1d(instants)
    if crossings.size < 2 or np.min(instants) < crossings[0] or np.max(instants) > crossings[-1]:
        raise MeasureError("an instant lies outside the crossings of the record")
    return np.interp(instants, crossings, np.arange(crossings.size, dtype=float))


def whole_cycles(crossings, start, stop):
    """Indices of the crossings from `start` to `stop`, and the mean frequency over the whole cycles between them."""
    inside = np.nonzero((crossings >= start) & (crossings <= stop))[0]
    if inside.size < 2:
        raise MeasureError(f"no whole cycle from {start:g} to {stop:g} s")
    frequency = (inside.size - 1) / (crossings[inside[-1]] - crossings[inside[0]])
    if not 1e9 < frequency < 5e9:
        raise MeasureError(f"{frequency:g} Hz from {start:g} to {stop:g} s is no oscillation of this tank")
    return inside, frequency


def rail_step(time, vdiff, edge, reference, after, window_cycles=16):
    """Frequency deviation and phase error of a tank record after a supply edge at `edge`.

    The frequency before the edge comes from the whole cycles within `reference` seconds ending at the edge.
    The deviation is the mean frequency over a window of `window_cycles` less that frequency, and the phase
    error is the excess of the cycles counted from the edge to `after` seconds later, in degrees.
    """
    if reference <= 0 or after <= 0:
        raise MeasureError("reference and after must be positive")
    chosen = span(time, edge - reference, edge + after)
    if np.max(np.abs(vdiff[chosen])) < 0.05:
        raise MeasureError("tank below 50 mV around the edge: no oscillation")
    crossings = rising_crossings(time, vdiff)
    before, frequency = whole_cycles(crossings, edge - reference, edge)
    window = window_cycles / frequency
    centres = np.arange(edge + window / 2, edge + after - window / 2, 1 / frequency)
    deviation = (cycles_at(crossings, centres + window / 2) - cycles_at(crossings, centres - window / 2)) / window
    deviation -= frequency
    at_20ns = cycles_at(crossings, [edge + 20e-9 - window / 2, edge + 20e-9 + window / 2])
    peak = deviation[np.argmax(np.abs(deviation))]
    # extend the last cycle before the edge at the old frequency, so that the count starts exactly at the edge
    at_edge = before[-1] + (edge - crossings[before[-1]]) * frequency
    counted = cycles_at(crossings, edge + after)[0] - at_edge
    return {
        "frequency_hz": float(frequency),
        "peak_hz": float(peak),
        "deviation_20ns_hz": float((at_20ns[1] - at_20ns[0]) / window - frequency),
        "phase_deg": float(360 * (counted - frequency * after)),
    }


def counted(crossings, start, stop):
    """Cycles of a record between two instants, interpolated between its crossings."""
    begin, end = cycles_at(crossings, [start, stop])
    return end - begin


def oscillating_crossings(time, vdiff, start, stop, name):
    """Rising crossings of a tank record that covers `start` to `stop` and oscillates there."""
    try:
        chosen = span(time, start, stop)
    except MeasureError as error:
        raise MeasureError(f"{name} run: {error}") from None
    if np.max(np.abs(vdiff[chosen])) < 0.05:
        raise MeasureError(f"{name} run: tank below 50 mV from {start:g} to {stop:g} s: no oscillation")
    return rising_crossings(time, vdiff)


def twin_frequency(held, start, stop):
    """Mean frequency of the held run over the whole cycles from `start` to `stop`."""
    time, vdiff = held
    crossings = oscillating_crossings(time, vdiff, start, stop, "held")
    try:
        return whole_cycles(crossings, start, stop)[1]
    except MeasureError as error:
        raise MeasureError(f"held run: {error}") from None


def twin_mismatch(stepped, held, start, stop):
    """Cycles by which two runs that must be the same differ from `start` to `stop`."""
    crossings = [oscillating_crossings(time, vdiff, start, stop, name)
                 for (time, vdiff), name in ((stepped, "stepped"), (held, "held"))]
    return counted(crossings[0], start, stop) - counted(crossings[1], start, stop)


def twin_step(stepped, held, edge, after, window_cycles=16, at=20e-9):
    """Deviation and phase of a stepped run against its held twin, over `after` seconds from a rail edge.

    Each run is a pair of time and differential tank voltage. The deviation is the difference of the two runs'
    mean frequencies over `window_cycles` cycles, and the phase is the difference of the cycles that each run
    counts from the edge, so a drift that both runs share cancels.
    """
    if after <= 0 or not 0 < at < after:
        raise MeasureError("after must be positive and hold the instant of the deviation")
    frequency = twin_frequency(held, edge, edge + after)
    window = window_cycles / frequency
    crossings = [oscillating_crossings(time, vdiff, edge, edge + after, name)
                 for (time, vdiff), name in ((stepped, "stepped"), (held, "held"))]

    def deviation(centre):
        return (counted(crossings[0], centre - window / 2, centre + window / 2)
                - counted(crossings[1], centre - window / 2, centre + window / 2)) / window

    centres = np.arange(edge + window / 2, edge + after - window / 2, 0.25e-9)
    deviations = np.array([deviation(centre) for centre in centres])
    phase = counted(crossings[0], edge, edge + after) - counted(crossings[1], edge, edge + after)
    return {
        "frequency_hz": float(frequency),
        "peak_hz": float(deviations[np.argmax(np.abs(deviations))]),
        "deviation_20ns_hz": float(deviation(edge + at)),
        "phase_deg": float(360 * phase),
    }


def window_slopes(frequencies, supplies):
    """Frequency slopes between adjacent supplies in Hz/V, in the order of the supplies."""
    if len(frequencies) != len(supplies) or len(supplies) < 2:
        raise MeasureError("need a frequency at each of two or more supplies")
    if any(high <= low for low, high in zip(supplies, supplies[1:])):
        raise MeasureError("supplies must rise")
    return [(frequencies[k + 1] - frequencies[k]) / (supplies[k + 1] - supplies[k]) for k in range(len(supplies) - 1)]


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
        "tuning": lambda: tuning_lines(folder),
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
