#!/usr/bin/env python3
"""Datasheet plots from a sign-off run folder."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pushing  # noqa: E402
import vco_measure as measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def plot_bands(spec, target):
    """Band of every code at every corner, against the covered range."""
    figure, axes = plt.subplots(figsize=(7.2, 3.6), dpi=100)
    axes.axvspan(2360, 2520, color="0.9", label="2.36 to 2.52 GHz")
    for row, corner in enumerate(CORNERS):
        bands = measure.tuning_bands(spec / "tuning" / corner)
        for code, (low, high) in bands.items():
            y = row + code / 9.0
            axes.plot([low / 1e6, high / 1e6], [y, y], color=f"C{row}", linewidth=2,
                      label=corner if code == 0 else None)
    axes.set_yticks([row + 0.4 for row in range(len(CORNERS))], CORNERS)
    axes.set_xlabel("frequency (MHz), codes 0 (top of each group) to 7")
    axes.set_title("Tuning bands over Vtune 0.3 to 1.5 V (extracted core)")
    axes.invert_yaxis()
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def plot_wake(spec, target):
    """Tank envelope while the macro wakes at the typical corner."""
    folder = spec / "wake" / "tt"
    time, (vdiff, _) = measure.read_columns(folder / "tank.txt", 2)
    core_ns, kick_ns, ready_ns, enable_ns = (float(x) for x in (folder / "events.txt").read_text().split())
    ends, peaks = measure.envelope(time, vdiff, 0.5e-9)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(ends * 1e9, peaks, color="C0", label="tank envelope, differential")
    for instant, name in [(enable_ns, "EN"), (core_ns, "en_core"), (kick_ns, "kick"), (ready_ns, "READY")]:
        axes.axvline(instant, color="0.5", linestyle=":")
        axes.text(instant, peaks.max() * 1.02, name, fontsize=7, rotation=90, va="bottom")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("amplitude (V)")
    axes.set_title("Wake-up from power-down, tt (extracted core)", pad=28)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def read_pushing(folder):
    """Supplies in V and frequencies in MHz that the pushing bench printed."""
    log = folder / "command.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: missing")
    found = re.findall(r"^frequency_(\d)v(\d)_mhz = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 3:
        raise measure.MeasureError(f"{log}: expected three supply frequencies, found {len(found)}")
    return [float(f"{whole}.{tenth}") for whole, tenth, _ in found], [float(value) for *_, value in found]


def plot_pushing(spec, target):
    """Frequency against VDD at 2.44 GHz, as a shift from the 1.8 V frequency."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        supplies, frequencies = read_pushing(spec / "pushing" / corner)
        nominal = frequencies[supplies.index(1.8)]
        axes.plot(supplies, [1e3 * (frequency - nominal) for frequency in frequencies], marker="o",
                  color=f"C{index}", label=f"{corner} ({nominal:.1f} MHz at 1.8 V)")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("frequency shift (kHz)")
    axes.set_title("Frequency against VDD at 2.44 GHz (extracted core)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def corner_supplies(limits=Path(__file__).resolve().parents[1] / "signoff" / "vco.limits.toml"):
    """Supply of every corner in the macro's limits."""
    with open(limits, "rb") as source:
        return {corner["name"]: corner["vdd"] for corner in tomllib.load(source)["corner"]}


def step_trace(folder, supply, window_cycles=16):
    """Times after the first rail edge in ns and the 16-cycle mean deviation in MHz of the trim's stepped run
    against its held twin."""
    stepped = pushing.read_record(folder / "trim_stepped_tank.txt")
    held = pushing.read_record(folder / f"held{pushing.supply_label(supply)}_tank.txt")
    crossings = [measure.rising_crossings(*run) for run in (stepped, held)]
    frequency = measure.twin_frequency(held, pushing.STEP_EDGE, pushing.STEP_BACK)
    window = window_cycles / frequency
    centres = np.arange(pushing.STEP_EDGE - 6e-9, pushing.RUN_STOP - 2e-9 - window / 2, 0.25e-9)
    cycles = [measure.cycles_at(found, centres + window / 2) - measure.cycles_at(found, centres - window / 2)
              for found in crossings]
    return (centres - pushing.STEP_EDGE) * 1e9, (cycles[0] - cycles[1]) / window / 1e6


def plot_railstep(spec, target):
    """Frequency deviation through the rail step away and back at each corner, against the held twin."""
    supplies = corner_supplies()
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for index, corner in enumerate(CORNERS):
        delays, deviations = step_trace(spec / "pushing" / corner, supplies[corner])
        axes.plot(delays, deviations, color=f"C{index}", label=corner)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.axvline(100, color="0.5", linestyle=":")
    axes.set_xlabel("time after the first rail edge (ns), back at 100 ns")
    axes.set_ylabel("deviation from the twin (MHz)")
    axes.set_title("100 mV rail step at 2.44 GHz, 16-cycle mean (extracted core)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder, for example build/signoff/vco")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    out = Path(args.out)
    try:
        plot_bands(spec, out / "tuning_bands.png")
        plot_wake(spec, out / "wake_tt.png")
        plot_pushing(spec, out / "pushing.png")
        plot_railstep(spec, out / "railstep.png")
    except (measure.MeasureError, pushing.RunError, OSError, ValueError, KeyError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
