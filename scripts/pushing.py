#!/usr/bin/env python3
"""Frequency pushing at 2.44 GHz: trim search, held runs at VDD 1.7, 1.8 and 1.9 V, and rail steps against twins."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# scripts/ is on the path, as the folder of this script
import vco_measure

TARGET = 2.44e9
SUPPLIES = (1.7, 1.8, 1.9)
USABLE_TUNE = (0.55, 1.5)
KVCO_GUESS = -120e6
LSB_GUESS = -55e6
SEARCH_RUNS = 10
NEIGHBOUR_RUNS = 5

# Rail step: 100 mV with a 1 ns edge away from the corner's supply at 25 ns, and back 100 ns later. Each edge is
# judged over its own 100 ns against a twin whose rail is held, because the macro still drifts after its
# operating point. The twins share every breakpoint, so they are the same run until the first edge.
STEP_SIZE = 0.1
STEP_EDGE = 25e-9
STEP_RISE = 1e-9
STEP_AFTER = 100e-9
STEP_BACK = STEP_EDGE + STEP_AFTER
RUN_STOP = STEP_BACK + STEP_AFTER + 2e-9
TWIN_CHECK = 10e-9
TWIN_TOLERANCE = 1e-4

# The old measure reads the frequency over the 12 ns before each edge of the stepped run alone
STEP_REFERENCE = 12e-9
RECORD_FROM = STEP_EDGE - STEP_REFERENCE - 2e-9

# Static slope from the held runs, read in two windows 100 ns apart that must agree
STATIC_WINDOWS = ((STEP_BACK - 40e-9, STEP_BACK), (RUN_STOP - 42e-9, RUN_STOP - 2e-9))

# The long runs keep the 5 ps step of the other benches. Their figures are differences of runs that share the
# integration error, and agree with a 2 ps step (make pushing-2ps).
LONG_STEP = "5p"
ROOT = Path(__file__).resolve().parents[1]

# Write the tank record with ten decimals, so that rounding stays far below a 1 kHz step (0.01 MHz/V)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"

# Kit, blocks and bench loads of a command bench that runs the whole macro
MACRO_INCLUDES = """.include {header}
.include {netlist}
.include {root}/cells/vco_macro.spice
.include {root}/cells/wire_loads.spice
.include {root}/benches/ref_sink.spice
.include {root}/benches/divider_load.spice
"""

DECK = "* Pushing run\n" + MACRO_INCLUDES + """.include {root}/benches/running_macro.spice

vdd_macro vdd_macro 0 {rail}
vdd vdd 0 {rail}
vtune_source tune_source 0 {tune}
vcode0 code0_in 0 {bit0}
vcode1 code1_in 0 {bit1}
vcode2 code2_in 0 {bit2}
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) i(v.xrun.vreference)
tran {step} {stop} {settled} {step}
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
wrdata {record} vdiff
meas tran iref_avg avg i(v.xrun.vreference) from={settled} to={stop}
let iref_ua = iref_avg * 1e6
echo "run_iref_ua = $&iref_ua"
.endc
.end
"""


class RunError(Exception):
    pass


def parse_iref(output):
    """IREF in uA from the printout of one run."""
    figures = dict(re.findall(r"^(run_\w+) = (\S+)$", output, re.MULTILINE))
    try:
        iref = float(figures["run_iref_ua"])
    except (KeyError, ValueError):
        raise RunError("no IREF in the run's printout") from None
    if not math.isfinite(iref):
        raise RunError(f"IREF {iref} uA")
    return iref


def run_frequency(record, settled, cycles=80):
    """Frequency in Hz over `cycles` cycles of the tank record after `settled`."""
    try:
        time, (vdiff,) = vco_measure.read_columns(record, 1)
        frequency = vco_measure.tank_frequency(time, vdiff, settled, cycles)
    except vco_measure.MeasureError as error:
        raise RunError(str(error)) from None
    if not 1e9 < frequency < 5e9:
        raise RunError(f"frequency {frequency:g} Hz is no oscillation of this tank")
    return frequency


def largest_slope(frequencies, supplies):
    """Largest magnitude of the frequency slope between adjacent supplies, in Hz/V."""
    try:
        return max(abs(slope) for slope in vco_measure.window_slopes(frequencies, supplies))
    except vco_measure.MeasureError as error:
        raise RunError(str(error)) from None


def supply_label(supply):
    return f"{supply:.1f}".replace(".", "v")


def run_deck(folder, name, code, tune, supply, rail, step, stop, settled):
    """One transient of the running macro on `rail`; returns its tank record and printout."""
    deck = folder / f"{name}.sp"
    record = folder / f"{name}_tank.txt"
    record.unlink(missing_ok=True)
    deck.write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
        rail=rail, tune=f"{tune:.6f}", step=step, stop=f"{stop:g}", settled=f"{settled:g}",
        record=record.name,
        bit0=supply * (code & 1), bit1=supply * ((code >> 1) & 1), bit2=supply * ((code >> 2) & 1),
    ))
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    return record, result.stdout


def simulate(folder, name, code, tune, supply, step):
    """One short transient of the running macro for the trim search; returns frequency in Hz and IREF in uA."""
    record, output = run_deck(folder, name, code, tune, supply, supply, step, 45e-9, 18e-9)
    try:
        iref = parse_iref(output)
        frequency = run_frequency(record, 18e-9, 50)
    except RunError as error:
        raise RunError(f"{name}: {error} (see {name}.log)") from None
    print(f"{name}: code {code}, Vtune {tune:.4f} V, VDD {supply} V: {frequency / 1e6:.3f} MHz", flush=True)
    return frequency, iref


def step_target(supply):
    """Supply after the rail step: up from the low end of the range, down from anywhere else."""
    return supply + STEP_SIZE if supply < min(SUPPLIES) + STEP_SIZE / 2 else supply - STEP_SIZE


def rail_levels(supply, away=None):
    """Rail of a long run: held at `supply`, or away from it at the first edge and back at the second.

    A held rail keeps the stepped run's breakpoints, so that both runs take the same time points until the edge.
    """
    away = supply if away is None else away
    times = (0, STEP_EDGE, STEP_EDGE + STEP_RISE, STEP_BACK, STEP_BACK + STEP_RISE)
    levels = (supply, supply, away, away, supply)
    return "pwl(" + " ".join(f"{time:g} {level:.4f}" for time, level in zip(times, levels)) + ")"


def read_record(record):
    """Time and differential tank voltage of a long run."""
    try:
        time, (vdiff,) = vco_measure.read_columns(record, 1)
    except vco_measure.MeasureError as error:
        raise RunError(str(error)) from None
    return time, vdiff


def simulate_long(folder, name, code, tune, supply, step, away=None):
    """One long run of the running macro, held or stepped; returns its record and IREF in uA."""
    record, output = run_deck(folder, name, code, tune, supply, rail_levels(supply, away), step, RUN_STOP,
                              RECORD_FROM)
    try:
        iref = parse_iref(output)
        run = read_record(record)
    except RunError as error:
        raise RunError(f"{name}: {error} (see {name}.log)") from None
    print(f"{name}: code {code}, Vtune {tune:.4f} V, VDD {supply} V"
          + ("" if away is None else f" stepped to {away:.1f} V and back"), flush=True)
    return run, iref


def window_frequencies(run):
    """Frequency of a held run in each static window."""
    time, vdiff = run
    try:
        return [vco_measure.window_frequency(time, vdiff, begin, end, 80) for begin, end in STATIC_WINDOWS]
    except vco_measure.MeasureError as error:
        raise RunError(str(error)) from None


def static_slopes(runs):
    """Slopes over the supplies in each window, and the largest change of a slope between the windows, in Hz/V."""
    per_window = list(zip(*(window_frequencies(run) for run in runs)))
    try:
        slopes = [vco_measure.window_slopes(list(frequencies), list(SUPPLIES)) for frequencies in per_window]
    except vco_measure.MeasureError as error:
        raise RunError(str(error)) from None
    change = max(abs(late - early) for early, late in zip(*slopes))
    return slopes, per_window, change


def twin_figures(stepped, held):
    """Both edges of a stepped run against its held twin, by the twin and by the old measure."""
    try:
        mismatch = vco_measure.twin_mismatch(stepped, held, STEP_EDGE - TWIN_CHECK, STEP_EDGE)
        if abs(mismatch) > TWIN_TOLERANCE:
            raise RunError(f"the runs differ by {mismatch:.2e} cycles before the edge, so they are no twins")
        figures = {}
        for label, edge in (("away", STEP_EDGE), ("back", STEP_BACK)):
            figures[label] = vco_measure.twin_step(stepped, held, edge, STEP_AFTER)
            figures[f"old_{label}"] = vco_measure.rail_step(*stepped, edge, STEP_REFERENCE, STEP_AFTER)
    except vco_measure.MeasureError as error:
        raise RunError(str(error)) from None
    return figures


def step_setting(folder, label, code, tune, supply, step, held=None):
    """Rail step at one setting, with the held twin given or run here; returns the twin figures."""
    if held is None:
        held, _ = simulate_long(folder, f"{label}_held", code, tune, supply, step)
    stepped, _ = simulate_long(folder, f"{label}_stepped", code, tune, supply, step, step_target(supply))
    figures = twin_figures(stepped, held)
    figures["frequency_hz"] = window_frequencies(held)[0]
    for edge in ("away", "back"):
        print(f"{label} {edge}: phase {figures[edge]['phase_deg']:+.2f} degrees after {STEP_AFTER * 1e9:g} ns, "
              f"{figures[edge]['deviation_20ns_hz'] / 1e3:+.1f} kHz at 20 ns", flush=True)
    return figures


def search(folder, supply):
    """Code and Vtune that give the target frequency at this corner's supply."""
    code, tune = 3, 0.9
    last = None
    for run in range(SEARCH_RUNS):
        frequency, _ = simulate(folder, f"search{run}", code, tune, supply, "5p")
        error = frequency - TARGET
        if abs(error) < 1e6:
            return code, tune
        if last and last[0] == code and last[1] != tune and last[2] != frequency:
            slope = (frequency - last[2]) / (tune - last[1])
        else:
            slope = KVCO_GUESS
        last = (code, tune, frequency)
        step = -error / slope
        if 0.35 <= tune + step <= 1.45:
            tune += step
            continue

        # move to the neighbouring band and restart at mid tuning
        shift = max(1, round(abs(error / LSB_GUESS)))
        code = code + shift if error > 0 else code - shift
        if not 0 <= code <= 7:
            raise RunError(f"{TARGET / 1e9} GHz lies outside the bands")
        tune, last = 0.9, None
    raise RunError(f"no setting within 1 MHz of {TARGET / 1e9} GHz after {SEARCH_RUNS} runs")


def neighbour(folder, supply, code):
    """The band one code up (else down) at the usable Vtune nearest the target frequency."""
    up = code < 7
    code = code + 1 if up else code - 1
    low, high = USABLE_TUNE

    # start at the end of the range that lies toward the target, the top of a lower band
    tune = low if up else high
    tried = []
    for run in range(NEIGHBOUR_RUNS):
        frequency, _ = simulate(folder, f"neighbour{run}", code, tune, supply, "5p")
        error = frequency - TARGET
        tried.append((abs(error), tune, frequency))
        if abs(error) < 1e6:
            break
        slope = KVCO_GUESS
        if len(tried) > 1 and tried[-2][1] != tune and tried[-2][2] != frequency:
            slope = (frequency - tried[-2][2]) / (tune - tried[-2][1])
        next_tune = min(max(tune - error / slope, low), high)

        # a band that cannot reach the target is judged at the end of the range nearest it
        if next_tune == tune:
            break
        tune = next_tune
    return code, min(tried)[1]


def print_setting(label, figures):
    """Figures of one setting's rail step, signed, by the twin and by the old measure."""
    print(f"{label}_mhz = {figures['frequency_hz'] / 1e6:.4f}")
    for edge in ("away", "back"):
        twin, old = figures[edge], figures[f"old_{edge}"]
        print(f"{label}_{edge}_phase_signed_deg = {twin['phase_deg']:.3f}")
        print(f"{label}_{edge}_dev_20ns_khz = {twin['deviation_20ns_hz'] / 1e3:.1f}")
        print(f"{label}_{edge}_peak_khz = {twin['peak_hz'] / 1e3:.1f}")
        print(f"{label}_{edge}_old_phase_signed_deg = {old['phase_deg']:.3f}")
        print(f"{label}_{edge}_old_dev_20ns_khz = {old['deviation_20ns_hz'] / 1e3:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--neighbour-at", default="", help="corners, with commas between them, that also step "
                        "the rail at a neighbouring band")
    parser.add_argument("--long-step", default=LONG_STEP, help="maximum time step of the held and stepped runs")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        supply_corner = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if not any(abs(supply_corner - supply) < 1e-6 for supply in SUPPLIES):
            raise RunError(f"the corner's supply {supply_corner} V is none of {SUPPLIES}")

        # Trim, and held runs at every supply
        code, tune = search(folder, supply_corner)
        print(f"trim_code = {code}")
        print(f"trim_vtune_v = {tune:.4f}")
        held = {}
        for supply in SUPPLIES:
            held[supply], iref = simulate_long(folder, f"held{supply_label(supply)}", code, tune, supply,
                                               args.long_step)
            print(f"iref_{supply_label(supply)}_ua = {iref:.4f}")
        slopes, per_window, change = static_slopes([held[supply] for supply in SUPPLIES])

        # Rail step at the trim, whose held twin is the static run at the corner's supply
        twin = held[min(SUPPLIES, key=lambda supply: abs(supply - supply_corner))]
        settings = {"trim": step_setting(folder, "trim", code, tune, supply_corner, args.long_step, twin)}
    except (RunError, ValueError) as error:
        print(f"pushing failed: {error}", file=sys.stderr)
        return 1

    # Static slope from the later window, and its agreement with the earlier one
    for supply, frequency in zip(SUPPLIES, per_window[1]):
        print(f"frequency_{supply_label(supply)}_mhz = {frequency / 1e6:.4f}")
    for window, window_slope in zip(("early", "late"), slopes):
        print(f"slopes_{window}_mhz_per_v = " + " ".join(f"{slope / 1e6:.4f}" for slope in window_slope))
    print(f"pushing_early_mhz_per_v = {largest_slope(list(per_window[0]), list(SUPPLIES)) / 1e6:.4f}")
    print(f"pushing_mhz_per_v = {largest_slope(list(per_window[1]), list(SUPPLIES)) / 1e6:.4f}")
    print(f"slope_windows_mhz_per_v = {change / 1e6:.4f}")

    # Neighbouring band, where the corner asks for it; a failure there leaves the trim's figures standing
    if corner and corner in args.neighbour_at.split(","):
        try:
            near_code, near_tune = neighbour(folder, supply_corner, code)
            settings["neighbour"] = step_setting(folder, "neighbour", near_code, near_tune, supply_corner,
                                                 args.long_step)
            print(f"neighbour_code = {near_code}")
            print(f"neighbour_vtune_v = {near_tune:.4f}")
            print("neighbour_set = 1")
        except RunError as error:
            print(f"neighbour: not set ({error})", flush=True)
            print("neighbour_set = 0")

    # Worst edge and setting
    print(f"step_to_v = {step_target(supply_corner):.2f}")
    for label, figures in settings.items():
        print_setting(label, figures)
    edges = [figures[edge] for figures in settings.values() for edge in ("away", "back")]
    print(f"step_phase_deg = {max(abs(edge['phase_deg']) for edge in edges):.3f}")
    print(f"step_dev_20ns_mhz = {max(abs(edge['deviation_20ns_hz']) for edge in edges) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
