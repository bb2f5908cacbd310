#!/usr/bin/env python3
"""Rail step split by supply path: each group of the macro's rail stepped on its own against a held twin."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# scripts/ is on the path, as the folder of this script
import pushing
import vco_measure

ROOT = Path(__file__).resolve().parents[1]
EDGE = pushing.STEP_EDGE
AFTER = pushing.STEP_AFTER
STOP = EDGE + AFTER + 1e-9
RECORD_FROM = 11e-9
TEST_CURRENT = 20e-6

# Devices of the bias that take their supply from a rail of their own; the rest of the bias is on the mirror's
BIAS_RAILS = {
    "cascode": ("xrcas", "xpcas", "xrbias", "cwire_cascode_gate"),
    "bank": ("xrbank_supply",),
}
BLOCK_RAILS = {"xbuffer": "buffer", "xdetector": "detector", "xdrive_bias": "enable", "xdrive_settle": "settle",
               "xdrive_core": "core", "xdrive_amp_ok": "flag"}
DRIVERS = ("enable", "settle", "core", "flag", "codes")
RAILS = ("mirror", "cascode", "bank", "buffer", "detector") + DRIVERS

# Stepped rails of each case; the bias with the core is the mirror, the cascode bias and the bank drive
CASES = {
    "all": RAILS,
    "bias_core": ("mirror", "cascode", "bank"),
    "rest": ("buffer", "detector") + DRIVERS,
    "mirror": ("mirror",),
    "cascode": ("cascode",),
    "bank": ("bank",),
    "buffer": ("buffer",),
    "detector": ("detector",),
    "drivers": DRIVERS,
    "enable": ("enable",),
    "settle": ("settle",),
    "core": ("core",),
    "codes": ("codes",),
}

# The bench-side rails of the running fixture: its reference sink, code buffers, divider and sequencer levels
FIXTURE_RAILS = {"xreference": "mirror", "xcode0": "codes", "xcode1": "codes", "xcode2": "codes",
                 "xdivider": "buffer"}

DECK = "* Rail step by supply path\n" + """.include {header}
.include {netlist}
.include {macro}
.include {fixture}
.include {root}/cells/wire_loads.spice
.include {root}/benches/ref_sink.spice
.include {root}/benches/divider_load.spice

{sources}
vtune_source tune_source 0 {tune}
vcode0 code0_in 0 {bit0}
vcode1 code1_in 0 {bit1}
vcode2 code2_in 0 {bit2}
xrun {rails} tune_source code0_in code1_in code2_in outp outn amp_ok running_macro_probe
itest 0 xrun.xdut.cs dc {test}

ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) i(v.xrun.xdut.vtail)
tran {step} {stop} {settled} {step}
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
let itail = i(v.xrun.xdut.vtail)
wrdata {record} vdiff itail
.endc
.end
"""


class ProbeError(Exception):
    pass


def split_bias(netlist):
    """The bias with its cascode bias and bank drive on rails of their own."""
    lines = netlist.splitlines()
    inside = False
    for number, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", "vco_bias"]:
            inside = True
            lines[number] = line.replace(" vdd ", " vdd_mirror ", 1) + " " + " ".join(
                f"vdd_{rail}" for rail in BIAS_RAILS)
            continue
        if inside and words and words[0].lower() == ".ends":
            inside = False
        if not inside or not words:
            continue
        rail = next((rail for rail, names in BIAS_RAILS.items() if words[0] in names), "mirror")
        lines[number] = re.sub(r"\bvdd\b", f"vdd_{rail}", line)
    text = "\n".join(lines) + "\n"
    if text.count("vdd_cascode") < 2 or "vdd_bank" not in text:
        raise ProbeError("the netlist has no vco_bias with the devices named here")
    return text


def split_macro(macro):
    """The macro with every block on its own rail and the tail's current brought out through vtail."""
    lines = []
    for line in macro.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "vco_macro"]:
            line = ".subckt vco_macro_probe " + " ".join(
                "vdd_mirror" if word == "vdd" else word for word in words[2:])
            line = line.replace("vdd_mirror", " ".join(f"vdd_{rail}" for rail in RAILS))
        elif words and words[0] == "xbias":
            words = ["vdd_mirror" if word == "vdd" else "cs_bias" if word == "cs" else word for word in words]
            words[-1:-1] = [f"vdd_{rail}" for rail in BIAS_RAILS]
            line = " ".join(words) + "\nvtail cs_bias cs 0"
        elif words and words[0] in BLOCK_RAILS:
            line = " ".join(f"vdd_{BLOCK_RAILS[words[0]]}" if word == "vdd" else word for word in words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "vtail" not in text or "vco_macro_probe" not in text:
        raise ProbeError("cells/vco_macro.spice has no xbias or no subcircuit line")
    return text


def split_fixture(fixture):
    """The running fixture with its bench loads and the sequencer's held levels on the rails of their groups."""
    rails = " ".join(f"vdd_{rail}" for rail in RAILS)
    lines = []
    for line in fixture.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "running_macro"]:
            line = " ".join([".subckt", "running_macro_probe", rails]
                            + [word for word in words[2:] if word not in ("vdd_macro", "vdd")])
        elif words and words[0] == "xdut":
            # the macro's rails, then the held en_bias, settle and en_core levels
            held = iter(["vdd_enable", "vdd_core"])
            words = [rails if word == "vdd_macro" else next(held) if word == "vdd" else word for word in words]
            words[-1] = "vco_macro_probe"
            line = " ".join(words)
        elif words and words[0] in FIXTURE_RAILS:
            line = " ".join(f"vdd_{FIXTURE_RAILS[words[0]]}" if word == "vdd" else word for word in words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    if "running_macro_probe" not in text or "vco_macro_probe" not in text or re.search(r"\bvdd\b", text):
        raise ProbeError("benches/running_macro.spice has no fixture whose rails this probe knows")
    return text


def sources(supply, stepped):
    """One source a rail, stepped or held with the same breakpoints."""
    lines = []
    for rail in RAILS:
        away = pushing.step_target(supply) if rail in stepped else supply
        levels = (supply, supply, away)
        times = (0, EDGE, EDGE + pushing.STEP_RISE)
        lines.append(f"vdd_{rail} vdd_{rail} 0 pwl(" + " ".join(
            f"{time:g} {level:.4f}" for time, level in zip(times, levels)) + ")")
    return "\n".join(lines)


def run(folder, name, code, tune, supply, stepped, test, step):
    """One run in a folder of its own; returns time, tank voltage and tail current."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    record = work / "record.txt"
    record.unlink(missing_ok=True)
    (work / "probe.sp").write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=folder / "split_cells.spice", macro=folder / "split_macro.spice",
        fixture=folder / "split_fixture.spice", root=ROOT, rails=" ".join(f"vdd_{rail}" for rail in RAILS),
        sources=sources(supply, stepped), tune=f"{tune:.6f}", test=f"{test:g}", step=step,
        stop=f"{STOP:g}", settled=f"{RECORD_FROM:g}", record=record.name,
        bit0=supply * (code & 1), bit1=supply * ((code >> 1) & 1), bit2=supply * ((code >> 2) & 1),
    ))
    (work / ".spiceinit").write_text(pushing.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=work, capture_output=True, text=True)
    (work / "probe.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ProbeError(f"{name}: ngspice exited with {result.returncode} (see {name}/probe.log)")
    try:
        time, (vdiff, itail) = vco_measure.read_columns(record, 2)
    except vco_measure.MeasureError as error:
        raise ProbeError(f"{name}: {error}") from None
    print(f"{name}: done", flush=True)
    return time, vdiff, itail


def mean_between(time, values, start, stop):
    chosen = (time >= start) & (time <= stop)
    if not np.any(chosen):
        raise ProbeError(f"no points from {start:g} to {stop:g} s")
    return float(np.mean(values[chosen]))


def case_figures(stepped, held):
    """Phase, deviation and tail current of a stepped case against the held twin."""
    try:
        mismatch = vco_measure.twin_mismatch(stepped[:2], held[:2], EDGE - 10e-9, EDGE)
        if abs(mismatch) > pushing.TWIN_TOLERANCE:
            raise ProbeError(f"the runs differ by {mismatch:.2e} cycles before the edge")
        step = vco_measure.twin_step(stepped[:2], held[:2], EDGE, AFTER)
    except vco_measure.MeasureError as error:
        raise ProbeError(str(error)) from None
    tail = {}
    for label, (start, stop) in (("20ns", (EDGE + 15e-9, EDGE + 25e-9)), ("100ns", (EDGE + 90e-9, EDGE + 100e-9))):
        tail[label] = (mean_between(stepped[0], stepped[2], start, stop)
                       - mean_between(held[0], held[2], start, stop))
    return step, tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side")
    parser.add_argument("--step", default=pushing.LONG_STEP, help="maximum time step")
    parser.add_argument("--cases", default=",".join(CASES), help="stepped cases, with commas between them")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        (folder / "split_cells.spice").write_text(split_bias(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
        (folder / "split_macro.spice").write_text(split_macro((ROOT / "cells/vco_macro.spice").read_text()))
        (folder / "split_fixture.spice").write_text(split_fixture((ROOT / "benches/running_macro.spice").read_text()))

        # Trim as the pushing bench finds it
        code, tune = pushing.search(folder, supply)
        print(f"trim_code = {code}")
        print(f"trim_vtune_v = {tune:.4f}")

        # Held twin, the tail raised by the test current, and every stepped case
        jobs = {"held": ((), 0.0), "raised": ((), TEST_CURRENT)}
        cases = args.cases.split(",")
        unknown = set(cases) - set(CASES)
        if unknown:
            raise ProbeError(f"no such case: {', '.join(sorted(unknown))}")
        jobs.update({case: (CASES[case], 0.0) for case in cases})
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {name: pool.submit(run, folder, name, code, tune, supply, rails, test, args.step)
                       for name, (rails, test) in jobs.items()}
            runs = {name: future.result() for name, future in futures.items()}

        # K from the raised run against the held one, late in the record
        window = (EDGE + 60e-9, EDGE + AFTER)
        held = runs["held"]
        frequencies = [vco_measure.twin_frequency(runs[name][:2], *window) for name in ("held", "raised")]
        k_hz_per_ua = (frequencies[1] - frequencies[0]) / (TEST_CURRENT * 1e6)
        print(f"frequency_mhz = {frequencies[0] / 1e6:.4f}")
        print(f"tail_ma = {mean_between(held[0], held[2], *window) * 1e3:.4f}")
        print(f"k_khz_per_ua = {k_hz_per_ua / 1e3:.3f}")
        print(f"step_to_v = {pushing.step_target(supply):.2f}")
        for case in cases:
            step, tail = case_figures(runs[case], held)
            print(f"{case}_phase_deg = {step['phase_deg']:.3f}")
            print(f"{case}_dev_20ns_khz = {step['deviation_20ns_hz'] / 1e3:.1f}")
            print(f"{case}_peak_khz = {step['peak_hz'] / 1e3:.1f}")
            print(f"{case}_tail_20ns_ua = {tail['20ns'] * 1e6:.3f}")
            print(f"{case}_tail_100ns_ua = {tail['100ns'] * 1e6:.3f}")
    except (ProbeError, pushing.RunError, vco_measure.MeasureError, KeyError) as error:
        print(f"probe failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
