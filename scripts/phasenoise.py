#!/usr/bin/env python3
"""Leeson estimate of the VCO phase noise, with the tail's frequency noise"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
OFFSET_HZ = 1e6
FREQUENCY_CYCLES = 80

SOLVER_LINE = "Using SPARSE 1.3 as Direct Linear Solver"
TANK_KEYS = ("resonance_hz", "conductance_s", "susceptance_slope_s_per_hz", "pair_gm_s", "impedance_ohm")
TAIL_KEYS = ("impedance_ohm", "step_a")
PAIR = (".xcore.xmp1.", ".xcore.xmp2.")
FILTER = "xbias.xrfilt"
DIODE = "xbias.xmref"
REFERENCE = "xreference."
LISTED_SOURCES = 5


class EstimateError(Exception):
    pass


def check_solver(log):
    """Every analysis of the run must have used Sparse 1.3, because KLU breaks .noise."""
    if "KLU" in log:
        raise EstimateError("run.log mentions KLU")
    if SOLVER_LINE not in log:
        raise EstimateError(f"run.log lacks '{SOLVER_LINE}'")


def read_tank(path):
    """Name and value pairs that the deck wrote about the tank at bias."""
    return read_values(path, TANK_KEYS)


def read_values(path, keys):
    """Name and value pairs that the deck wrote, each of `keys` required."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise EstimateError(f"{path}:{number}: expected a name and a value")
        try:
            value = float(fields[1])
        except ValueError:
            raise EstimateError(f"{path}:{number}: '{fields[1]}' is not a number") from None
        if not math.isfinite(value):
            raise EstimateError(f"{path}:{number}: {fields[0]} is {value}")
        values[fields[0]] = value
    missing = [key for key in keys if key not in values]
    if missing:
        raise EstimateError(f"{path}: no {', '.join(missing)}")
    return values


def read_noise(path):
    """Frequency and noise densities by vector name from a one-point wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2:
        raise EstimateError(f"{path}: expected a header and one frequency, found {len(lines)} lines")
    names, fields = lines[0].split(), lines[1].split()
    if len(names) != len(fields) or names[0] != "frequency":
        raise EstimateError(f"{path}: {len(names)} names for {len(fields)} values")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise EstimateError(f"{path}: {error}") from None
    if any(math.isinf(value) for value in values):
        raise EstimateError(f"{path}: infinite values")
    densities = dict(zip(names[1:], values[1:]))
    if not math.isfinite(densities.get("onoise_spectrum", math.nan)):
        raise EstimateError(f"{path}: no finite onoise_spectrum")
    return values[0], densities


def split_devices(densities):
    """Per-device output noise densities, each with the names of its parts (id, 1overf, _thermal...)."""
    noise = [name for name in densities if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(noise)
    parts = {}
    for name in noise:
        parents = [name.rsplit(separator, 1)[0] for separator in "._" if separator in name]
        parent = next((candidate for candidate in parents if candidate in known), None)
        if parent is None:
            parts.setdefault(name, [])
        else:
            parts.setdefault(parent, []).append(name)
    return parts


def contributions(densities):
    """Total output noise power, per-device powers, and the power that negative parts take away.

    The kit's thermal noise is negative in some nfet_01v8 bins, so a fully-on bank switch can print
    a nan part. Its power is recovered from the device's total, and the loss it causes is returned
    so that it can be bounded and reported.
    """
    total = densities["onoise_spectrum"] ** 2
    if total <= 0:
        raise EstimateError("no output noise")
    devices, negative = {}, 0.0
    for device, names in split_devices(densities).items():
        if not math.isfinite(densities[device]):
            raise EstimateError(f"{device} is {densities[device]}")
        devices[device] = densities[device] ** 2
        if any(math.isnan(densities[name]) for name in names):
            known = sum(densities[name] ** 2 for name in names if math.isfinite(densities[name]))
            negative += max(known - devices[device], 0.0)
    if abs(sum(devices.values()) - total) > 0.01 * total:
        raise EstimateError(f"device noise adds up to {sum(devices.values()) / total:.3f} of the total")
    if negative > 0.01 * total:
        raise EstimateError(f"negative device noise takes {100 * negative / total:.2f}% off the total")
    return total, devices, negative


def share(devices, total, chosen):
    """Fraction of the total output noise from the devices that `chosen` accepts."""
    return sum(power for name, power in devices.items() if chosen(name)) / total


def is_poly(name):
    return name.startswith("onoise_r.") and name.endswith((".rbody", ".rhead"))


def is_pair(name):
    return name.startswith("onoise.m.") and any(device in name for device in PAIR)


def poly_in_core(devices):
    """Output noise of the bank's poly resistors, which must be present and noisy."""
    bank = [power for name, power in devices.items() if is_poly(name) and ".xcore." in name]
    if not bank:
        raise EstimateError("no poly resistor of the core in the noise printout")
    if sum(bank) <= 0:
        raise EstimateError("the core's poly resistors make no noise")
    return sum(bank)


def source_name(device):
    """Instance of a noise vector, named from inside the bench's running macro: xbias.xrfilt, xreference.xmmirror."""
    parts = device[len("onoise") + 1 :].split(".")[1:]
    for level in ("xrun", "xdut"):
        if parts and parts[0] == level:
            parts = parts[1:]
    if not parts:
        raise EstimateError(f"no instance in {device}")
    return ".".join(parts[:2])


def is_tail(name):
    return ".xcore." not in name and ".xcoil." not in name


def tail_sources(densities, impedance):
    """Noise current into the tail output in A^2/Hz of each source outside the core and coil."""
    if not impedance > 0:
        raise EstimateError(f"impedance at the tail output is {impedance:g} Ohm")
    _, devices, _ = contributions(densities)
    sources = {}
    for device, power in devices.items():
        if is_tail(device):
            name = source_name(device)
            sources[name] = sources.get(name, 0.0) + power / impedance**2
    for required in (FILTER, DIODE):
        if required not in sources:
            raise EstimateError(f"no {required} in the tail noise")
    if not any(name.startswith(REFERENCE) for name in sources):
        raise EstimateError(f"no {REFERENCE.strip('.')} in the tail noise")
    if sum(sources.values()) <= 0:
        raise EstimateError("the tail makes no noise")
    return sources


def loaded_tank(tank):
    """Loss conductance and loaded Q of the tank at bias, the pair's negative conductance put back."""
    loss = tank["conductance_s"] + tank["pair_gm_s"] / 2
    if loss <= 0:
        raise EstimateError(f"loss conductance {loss:g} S is not positive")
    if tank["susceptance_slope_s_per_hz"] <= 0:
        raise EstimateError("the susceptance does not rise through resonance")
    quality = tank["resonance_hz"] / 2 * tank["susceptance_slope_s_per_hz"] / loss
    return loss, quality


def noise_factor(total, impedance, loss, temperature):
    """Total output noise over what the loss conductance alone would give through the same impedance.

    The same conductance sets the signal power and the loaded Q, so 2 F k T / Ps holds in Leeson's formula.
    """
    factor = total / (4 * BOLTZMANN * temperature * loss * impedance**2)
    if factor < 1:
        raise EstimateError(f"noise factor {factor:.3f} below 1")
    return factor


def flicker_corner(offset_densities, offset):
    """Corner of the pair's drain noise, from its flicker and thermal parts at the offset."""
    flicker = thermal = 0.0
    for device in PAIR:
        names = [name for name in offset_densities if name.startswith("onoise.m.") and device in name]
        flicker_names = [name for name in names if name.endswith(".1overf")]
        thermal_names = [name for name in names if name.endswith(".id")]
        if len(flicker_names) != 1 or len(thermal_names) != 1:
            raise EstimateError(f"no single flicker and thermal part for {device.strip('.')}")
        flicker += offset_densities[flicker_names[0]] ** 2
        thermal += offset_densities[thermal_names[0]] ** 2
    if not (math.isfinite(flicker) and thermal > 0):
        raise EstimateError("the pair's flicker or thermal noise at the offset is unusable")
    return offset * flicker / thermal


def read_tank_record(path):
    """Time and differential tank voltage from the transient."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2, skiprows=1)
    except ValueError as error:
        raise EstimateError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise EstimateError(f"{path}: expected time and one voltage")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise EstimateError(f"{path}: non-finite values or time not rising")
    return data[:, 0], data[:, 1]


def carrier(time, vdiff, cycles=FREQUENCY_CYCLES):
    """Frequency and fundamental amplitude over the whole cycles between rising zero crossings."""
    if np.max(np.abs(vdiff)) < 0.05:
        raise EstimateError("tank below 50 mV: no oscillation")
    rising = np.nonzero((vdiff[:-1] < 0) & (vdiff[1:] >= 0))[0]
    if rising.size < cycles + 1:
        raise EstimateError(f"only {rising.size} rising crossings, need {cycles + 1}")
    fraction = -vdiff[rising] / (vdiff[rising + 1] - vdiff[rising])
    crossings = time[rising] + fraction * (time[rising + 1] - time[rising])
    whole = rising.size - 1
    start, stop = crossings[0], crossings[whole]
    frequency = whole / (stop - start)

    # project onto the fundamental, the record cut at the two crossings
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([0.0], vdiff[inside], [0.0]))
    phase = 2 * math.pi * frequency * t
    cosine = 2 * frequency / whole * np.trapezoid(v * np.cos(phase), t)
    sine = 2 * frequency / whole * np.trapezoid(v * np.sin(phase), t)
    return frequency, math.hypot(cosine, sine)


def amplitude_drift(time, vdiff):
    """Change of the fundamental amplitude from the first half of the record to the second."""
    half = (time[0] + time[-1]) / 2
    early, late = time < half, time >= half
    _, first = carrier(time[early], vdiff[early], FREQUENCY_CYCLES // 2 - 5)
    _, second = carrier(time[late], vdiff[late], FREQUENCY_CYCLES // 2 - 5)
    return (second - first) / second


def frequency_slope(twin, raised, lowered, step):
    """Frequency change per ampere of the pair's current, raised and lowered by `step`, over the twin's window."""
    if not step > 0:
        raise EstimateError(f"current step {step:g} A is not positive")

    # check that the stepped runs span the twin's window
    start, stop = twin[0][0], twin[0][-1]
    for name, (time, _) in (("raised", raised), ("lowered", lowered)):
        if abs(time[0] - start) > 1e-3 * (stop - start) or abs(time[-1] - stop) > 1e-3 * (stop - start):
            raise EstimateError(f"the {name} record spans {time[0]:g} to {time[-1]:g} s, the twin {start:g} to {stop:g} s")

    # cut every record to the window all three share
    start = max(record[0][0] for record in (twin, raised, lowered))
    stop = min(record[0][-1] for record in (twin, raised, lowered))
    frequencies = {}
    for name, (time, vdiff) in (("twin", twin), ("raised", raised), ("lowered", lowered)):
        inside = (time >= start) & (time <= stop)
        drift = amplitude_drift(time[inside], vdiff[inside])
        if abs(drift) > 0.02:
            raise EstimateError(f"{name} tank amplitude still moves by {100 * drift:.1f}% across the record")
        frequencies[name], _ = carrier(time[inside], vdiff[inside])
    return (frequencies["raised"] - frequencies["twin"]) / step, (frequencies["twin"] - frequencies["lowered"]) / step


def leeson(factor, temperature, power, frequency, quality, offset, corner):
    """Leeson's single-sideband phase noise in dBc/Hz."""
    floor = 2 * factor * BOLTZMANN * temperature / power
    resonator = 1 + (frequency / (2 * quality * offset)) ** 2
    return 10 * math.log10(floor * resonator * (1 + corner / offset))


def tail_term(slope, density, offset):
    """Single-sideband phase noise in dBc/Hz of a tail current noise (A/rtHz) that moves the frequency by `slope` (Hz/A)."""
    power = (slope * density) ** 2 / (2 * offset**2)
    if not (math.isfinite(power) and power > 0):
        raise EstimateError(f"tail term of {slope:g} Hz/A and {density:g} A/rtHz is {power:g}")
    return 10 * math.log10(power)


def add_terms(*terms):
    """Power sum of phase-noise terms in dBc/Hz."""
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms))


def estimate(folder, temperature_c):
    """Every figure of the bench from the files of one run, and the tail noise sources by share."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise EstimateError(f"{log}: missing")
    check_solver(log.read_text(errors="replace"))
    temperature = temperature_c + 273.15

    tank = read_tank(folder / "tank_bias.txt")
    loss, quality = loaded_tank(tank)

    # noise at the small-signal resonance, where the impedance was taken
    print("phasenoise: tank noise at resonance")
    frequency, densities = read_noise(folder / "noise_carrier.txt")
    if abs(frequency / tank["resonance_hz"] - 1) > 1e-4:
        raise EstimateError(f"noise taken at {frequency:g} Hz, resonance at {tank['resonance_hz']:g} Hz")
    total, devices, negative = contributions(densities)
    factor = noise_factor(total, tank["impedance_ohm"], loss, temperature)
    poly_in_core(devices)

    offset, offset_densities = read_noise(folder / "noise_offset.txt")
    if abs(offset / OFFSET_HZ - 1) > 1e-6:
        raise EstimateError(f"offset noise taken at {offset:g} Hz")
    corner = flicker_corner(offset_densities, offset)

    # carrier and signal power in the loss conductance
    print("phasenoise: carrier of the twin run")
    twin = read_tank_record(folder / "tank.txt")
    carrier_hz, amplitude = carrier(*twin)
    drift = amplitude_drift(*twin)
    if abs(drift) > 0.02:
        raise EstimateError(f"tank amplitude still moves by {100 * drift:.1f}% across the record")
    power = amplitude**2 * loss / 2
    leeson_dbc = leeson(factor, temperature, power, carrier_hz, quality, OFFSET_HZ, corner)

    # measure the frequency's slope with the tail current
    print("phasenoise: frequency slope with the tail current")
    tail = read_values(folder / "tail_bias.txt", TAIL_KEYS)
    raised = read_tank_record(folder / "tank_raised.txt")
    lowered = read_tank_record(folder / "tank_lowered.txt")
    slope_up, slope_down = frequency_slope(twin, raised, lowered, tail["step_a"])
    slope = (slope_up + slope_down) / 2

    # noise at the tail output at the offset
    print("phasenoise: tail current noise at the offset")
    tail_offset, tail_densities = read_noise(folder / "noise_tail.txt")
    if abs(tail_offset / OFFSET_HZ - 1) > 1e-6:
        raise EstimateError(f"tail noise taken at {tail_offset:g} Hz")

    sources = tail_sources(tail_densities, tail["impedance_ohm"])

    # check that the noise run saw the impedance taken alone
    referred = tail_densities.get("inoise_spectrum", math.nan) * tail["impedance_ohm"] / tail_densities["onoise_spectrum"]
    if not abs(referred - 1) <= 0.01:
        raise EstimateError(f"the tail noise run saw {referred:.3f} times the impedance taken at the tail output")

    # sum the tail's noise with and without the reference
    with_reference = sum(sources.values())
    own = sum(power for name, power in sources.items() if not name.startswith(REFERENCE))
    tail_dbc = tail_term(slope, math.sqrt(with_reference), OFFSET_HZ)
    tail_own_dbc = tail_term(slope, math.sqrt(own), OFFSET_HZ)
    shares = sorted(((name, 100 * power / with_reference) for name, power in sources.items()), key=lambda item: -item[1])

    figures = {
        "pn_1mhz_dbc": add_terms(leeson_dbc, tail_dbc),
        "pn_1mhz_own_dbc": add_terms(leeson_dbc, tail_own_dbc),
        "leeson_dbc": leeson_dbc,
        "tail_term_dbc": tail_dbc,
        "tail_term_own_dbc": tail_own_dbc,
        "tail_slope_up_khz_per_ua": slope_up * 1e-9,
        "tail_slope_down_khz_per_ua": slope_down * 1e-9,
        "tail_slope_khz_per_ua": slope * 1e-9,
        "tail_noise_na": math.sqrt(with_reference) * 1e9,
        "tail_noise_own_na": math.sqrt(own) * 1e9,
        "tail_filter_pct": 100 * sources[FILTER] / with_reference,
        "tail_reference_pct": 100 * (with_reference - own) / with_reference,
        "tail_diode_pct": 100 * sources[DIODE] / with_reference,
        "tail_impedance_ohm": tail["impedance_ohm"],
        "loaded_q": quality,
        "signal_power_dbm": 10 * math.log10(power / 1e-3),
        "noise_factor": factor,
        "carrier_ghz": carrier_hz / 1e9,
        "flicker_corner_khz": corner / 1e3,
        "tank_amp_v": amplitude,
        "loss_ohm": 1 / loss,
        "resonance_ghz": tank["resonance_hz"] / 1e9,
        "pair_noise_pct": 100 * share(devices, total, is_pair),
        "bias_noise_pct": 100 * share(devices, total, lambda name: ".xbias." in name),
        "poly_noise_pct": 100 * share(devices, total, is_poly),
        "negative_noise_pct": 100 * negative / total,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise EstimateError(f"{name} is {value}")
    return figures, shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=None, help="temperature in C, else SIGNOFF_TEMP")
    args = parser.parse_args(argv)
    temperature = args.temp
    if temperature is None:
        try:
            temperature = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            print("estimate failed: no temperature (SIGNOFF_TEMP or --temp)", file=sys.stderr)
            return 1
    if not args.folder:
        print("estimate failed: no run folder (SIGNOFF_DIR or argument)", file=sys.stderr)
        return 1
    try:
        figures, shares = estimate(args.folder, temperature)
    except EstimateError as error:
        print(f"estimate failed: {error}", file=sys.stderr)
        return 1
    for name, value in shares[:LISTED_SOURCES]:
        print(f"tail noise source {name}: {value:.1f}%")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
