#!/usr/bin/env python3
"""Frequency pushing at 2.44 GHz: trim search, VDD 1.7, 1.8 and 1.9 V, then a rail step while running."""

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
KVCO_GUESS = -65e6
LSB_GUESS = -45e6
SEARCH_RUNS = 10

# Rail step: 100 mV with a 1 ns edge at 40 ns, up from 1.7 V and down from the higher supplies.
# The frequency before it is taken from 28 ns on, because at 20 ns it still drifts by about 0.1 MHz while the
# bias settles from its operating point, and that drift would read as phase.
STEP_SIZE = 0.1
STEP_EDGE = 40e-9
STEP_RISE = 1e-9
STEP_AFTER = 100e-9
STEP_REFERENCE = 12e-9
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
    if len(frequencies) != len(supplies) or len(supplies) < 2:
        raise RunError("need a frequency at each of two or more supplies")
    return max(
        abs((frequencies[k + 1] - frequencies[k]) / (supplies[k + 1] - supplies[k]))
        for k in range(len(supplies) - 1)
    )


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
    """One transient of the running macro; returns frequency in Hz and IREF in uA."""
    # Search runs need 1 MHz and take 50 cycles; supply runs resolve 1 kHz over 80 cycles once settled
    stop, settled, cycles = (80e-9, 40e-9, 80) if step == "2p" else (45e-9, 18e-9, 50)
    record, output = run_deck(folder, name, code, tune, supply, supply, step, stop, settled)
    try:
        iref = parse_iref(output)
        frequency = run_frequency(record, settled, cycles)
    except RunError as error:
        raise RunError(f"{name}: {error} (see {name}.log)") from None
    print(f"{name}: code {code}, Vtune {tune:.4f} V, VDD {supply} V: {frequency / 1e6:.3f} MHz", flush=True)
    return frequency, iref


def step_target(supply):
    """Supply after the rail step: up from the low end of the range, down from anywhere else."""
    return supply + STEP_SIZE if supply < min(SUPPLIES) + STEP_SIZE / 2 else supply - STEP_SIZE


def step_figures(record):
    """Deviation and phase error of the tank record after the rail edge."""
    try:
        time, (vdiff,) = vco_measure.read_columns(record, 1)
        return vco_measure.rail_step(time, vdiff, STEP_EDGE, STEP_REFERENCE, STEP_AFTER)
    except vco_measure.MeasureError as error:
        raise RunError(f"{record}: {error}") from None


def simulate_step(folder, code, tune, supply):
    """The running macro through a 100 mV rail step; returns the step's figures."""
    target = step_target(supply)
    rail = f"pwl(0 {supply} {STEP_EDGE:g} {supply} {STEP_EDGE + STEP_RISE:g} {target:.4f})"
    stop = STEP_EDGE + STEP_AFTER + 2e-9
    record, _ = run_deck(folder, "step", code, tune, supply, rail, "2p", stop, STEP_EDGE - STEP_REFERENCE - 4e-9)
    figures = step_figures(record)
    print(f"step: VDD {supply} to {target:.1f} V: phase {figures['phase_deg']:.2f} degrees after "
          f"{STEP_AFTER * 1e9:g} ns", flush=True)
    return target, figures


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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply_corner = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        code, tune = search(folder, supply_corner)
        print(f"trim_code = {code}")
        print(f"trim_vtune_v = {tune:.4f}")
        results = [simulate(folder, f"supply{index}", code, tune, supply, "2p")
                   for index, supply in enumerate(SUPPLIES)]
    except (RunError, KeyError) as error:
        print(f"pushing failed: {error}", file=sys.stderr)
        return 1
    slope = largest_slope([frequency for frequency, _ in results], SUPPLIES)
    for (frequency, iref), supply in zip(results, SUPPLIES):
        label = f"{supply:.1f}".replace(".", "v")
        print(f"frequency_{label}_mhz = {frequency / 1e6:.4f}")
        print(f"iref_{label}_ua = {iref:.4f}")
    print(f"pushing_mhz_per_v = {slope / 1e6:.4f}")

    # Step the rail while running, from the corner's own supply
    try:
        target, step = simulate_step(folder, code, tune, supply_corner)
    except RunError as error:
        print(f"rail step failed: {error}", file=sys.stderr)
        return 1
    print(f"step_to_v = {target:.2f}")
    print(f"step_peak_khz = {step['peak_hz'] / 1e3:.1f}")
    print(f"step_deviation_20ns_khz = {step['deviation_20ns_hz'] / 1e3:.1f}")
    print(f"step_phase_signed_deg = {step['phase_deg']:.3f}")
    print(f"step_dev_20ns_mhz = {abs(step['deviation_20ns_hz']) / 1e6:.4f}")
    print(f"step_phase_deg = {abs(step['phase_deg']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
