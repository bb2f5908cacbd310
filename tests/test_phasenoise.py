"""Tests of the phase-noise estimate."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import phasenoise  # noqa: E402

BOLTZMANN = 1.380649e-23
PAIR_1 = "onoise.m.xrun.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8"
PAIR_2 = "onoise.m.xrun.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8"
SWITCH = "onoise.m.xrun.xdut.xcore.xms0n.msky130_fd_pr__nfet_01v8"
COIL = "onoise_r.xrun.xdut.xcoil.rp"
BANK = "onoise_r.xrun.xdut.xcore.x22.x0.rbody"
TAIL = "onoise.m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8"
FILTER = "onoise_r.xrun.xdut.xbias.xrfilt.rbody"
DIODE = "onoise.m.xrun.xdut.xbias.xmref.msky130_fd_pr__pfet_01v8"
SINK_MIRROR = "onoise.m.xrun.xreference.xmmirror.msky130_fd_pr__nfet_01v8"
SINK_DIODE = "onoise.m.xrun.xreference.xmdiode.msky130_fd_pr__nfet_01v8"

# tank of the known answer: 1 pF and 2 mS of loss at 2.4 GHz, pair of 10 mS
RESONANCE = 2.4e9
CAPACITANCE = 1e-12
LOSS = 2e-3
PAIR_GM = 10e-3
IMPEDANCE = 1 / abs(LOSS - PAIR_GM / 2)
TEMPERATURE_C = 16.85

# tail of the known answer: 0.56 nA/rtHz into 250 Ohm, shares of its power by source
TAIL_IMPEDANCE = 250.0
TAIL_NOISE = 0.56e-9
TAIL_SHARES = {FILTER: 0.39, SINK_MIRROR: 0.30, SINK_DIODE: 0.13, DIODE: 0.07, TAIL: 0.11}
STEP = 20e-6


def noise_file(path, frequency, densities, gain=None):
    total = sum(value**2 for name, value in densities.items() if name in phasenoise.split_devices(densities))
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum", *densities]
    referred = 1e-12 if gain is None else math.sqrt(total) / gain
    values = [frequency, frequency, referred, math.sqrt(total), *densities.values()]
    text = " ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n"
    path.write_text(text.replace("nan", "-nan"))


def carrier_densities(factor):
    """Output noise at resonance for a noise factor: coil, bank resistor and pair."""
    loss_power = 4 * BOLTZMANN * (TEMPERATURE_C + 273.15) * LOSS * IMPEDANCE**2
    return {
        COIL: math.sqrt(0.9 * loss_power),
        COIL + "_thermal": math.sqrt(0.9 * loss_power),
        BANK: math.sqrt(0.1 * loss_power),
        BANK + "_thermal": math.sqrt(0.1 * loss_power),
        PAIR_1: math.sqrt((factor - 1) / 2 * loss_power),
        PAIR_1 + ".id": math.sqrt((factor - 1) / 2 * loss_power),
        PAIR_2: math.sqrt((factor - 1) / 2 * loss_power),
        PAIR_2 + ".id": math.sqrt((factor - 1) / 2 * loss_power),
        TAIL: 1e-20,
    }


def offset_densities(ratio):
    """Pair parts at the offset with flicker `ratio` times the thermal noise."""
    return {
        PAIR_1: math.sqrt(1e-20 * (1 + ratio)),
        PAIR_1 + ".id": 1e-10,
        PAIR_1 + ".1overf": math.sqrt(ratio) * 1e-10,
        PAIR_2: math.sqrt(1e-20 * (1 + ratio)),
        PAIR_2 + ".id": 1e-10,
        PAIR_2 + ".1overf": math.sqrt(ratio) * 1e-10,
    }


def tail_densities(noise=TAIL_NOISE, shares=TAIL_SHARES):
    """Output noise at the tail output: the tail's sources and the pair, whose share is not the tail's."""
    densities = {}
    for name, fraction in shares.items():
        density = math.sqrt(fraction) * noise * TAIL_IMPEDANCE
        part = ".1overf" if name.startswith("onoise.m.") else "_thermal"
        densities[name] = density
        densities[name + part] = density
    densities[PAIR_1] = 3 * noise * TAIL_IMPEDANCE
    densities[COIL] = noise * TAIL_IMPEDANCE
    return densities


def tank_record(frequency, amplitude, start=30e-9, stop=70e-9, seed=7):
    """Tank voltage with a third harmonic, on an uneven time grid."""
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(2e-12, 5e-12, int((stop - start) / 2e-12))) + start
    time = time[time <= stop]
    phase = 2 * math.pi * frequency * time + 0.4
    return time, amplitude * np.sin(phase) + 0.1 * amplitude * np.sin(3 * phase)


def write_record(path, time, vdiff):
    np.savetxt(path, np.column_stack([time, vdiff]), header="time vdiff", comments=" ", fmt="%.10e")


def run_folder(
    path,
    factor=3.0,
    ratio=0.25,
    carrier=2.45e9,
    amplitude=0.8,
    slopes=(-7.0e9, -7.6e9),
    log="Using SPARSE 1.3 as Direct Linear Solver\n",
):
    """A run folder like the deck leaves, for the known answer."""
    conductance = LOSS - PAIR_GM / 2
    slope = 4 * math.pi * CAPACITANCE
    (path / "run.log").write_text(log)
    (path / "tank_bias.txt").write_text(
        f"resonance_hz {RESONANCE:.6e}\nconductance_s {conductance:.6e}\n"
        f"susceptance_slope_s_per_hz {slope:.6e}\npair_gm_s {PAIR_GM:.6e}\nimpedance_ohm {IMPEDANCE:.6e}\n"
    )
    noise_file(path / "noise_carrier.txt", RESONANCE, carrier_densities(factor))
    noise_file(path / "noise_offset.txt", 1e6, offset_densities(ratio))
    write_record(path / "tank.txt", *tank_record(carrier, amplitude))
    write_record(path / "tank_raised.txt", *tank_record(carrier + slopes[0] * STEP, amplitude, seed=8))
    write_record(path / "tank_lowered.txt", *tank_record(carrier - slopes[1] * STEP, amplitude, seed=9))
    (path / "tail_bias.txt").write_text(f"impedance_ohm {TAIL_IMPEDANCE:.6e}\nstep_a {STEP:.6e}\n")
    noise_file(path / "noise_tail.txt", 1e6, tail_densities(), gain=TAIL_IMPEDANCE)
    return path


def test_leeson_by_hand():
    # 2 F k T / Ps = 1.6016e-17, (f0 / 2 Q df)^2 = 150^2, so 10 log10(1.6016e-17 * 22501) = -124.43
    assert phasenoise.leeson(2.0, 290.0, 1e-3, 2.4e9, 8.0, 1e6, 0.0) == pytest.approx(-124.432, abs=0.005)


def test_leeson_flicker_corner_at_the_offset_adds_3db():
    white = phasenoise.leeson(2.0, 290.0, 1e-3, 2.4e9, 8.0, 1e6, 0.0)
    assert phasenoise.leeson(2.0, 290.0, 1e-3, 2.4e9, 8.0, 1e6, 1e6) - white == pytest.approx(3.0103, abs=1e-3)


def test_loaded_q_of_a_parallel_tank():
    tank = {
        "resonance_hz": RESONANCE,
        "conductance_s": LOSS - PAIR_GM / 2,
        "susceptance_slope_s_per_hz": 4 * math.pi * CAPACITANCE,
        "pair_gm_s": PAIR_GM,
    }
    loss, quality = phasenoise.loaded_tank(tank)
    assert loss == pytest.approx(LOSS)
    assert quality == pytest.approx(2 * math.pi * RESONANCE * CAPACITANCE / LOSS)


def test_loaded_q_needs_a_lossy_tank():
    tank = {"resonance_hz": RESONANCE, "conductance_s": -6e-3, "susceptance_slope_s_per_hz": 1e-11, "pair_gm_s": PAIR_GM}
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.loaded_tank(tank)


def test_noise_factor_of_known_noise():
    temperature = 300.0
    total = 3 * 4 * BOLTZMANN * temperature * LOSS * IMPEDANCE**2
    assert phasenoise.noise_factor(total, IMPEDANCE, LOSS, temperature) == pytest.approx(3.0)


def test_noise_factor_below_one_fails():
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.noise_factor(1e-30, IMPEDANCE, LOSS, 300.0)


def test_carrier_frequency_and_fundamental():
    time, vdiff = tank_record(2.4413e9, 0.8)
    frequency, amplitude = phasenoise.carrier(time, vdiff)
    assert frequency == pytest.approx(2.4413e9, rel=1e-5)
    assert amplitude == pytest.approx(0.8, rel=0.005)


def test_carrier_needs_80_cycles():
    time, vdiff = tank_record(2.4e9, 0.8, stop=60e-9)
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.carrier(time, vdiff)


def test_carrier_needs_oscillation():
    time, vdiff = tank_record(2.4e9, 0.01)
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.carrier(time, vdiff)


def test_growing_tank_is_not_settled(tmp_path):
    run_folder(tmp_path)
    time, vdiff = tank_record(2.45e9, 0.8)
    vdiff *= 1 - np.exp(-(time - 25e-9) / 10e-9)
    write_record(tmp_path / "tank.txt", time, vdiff)
    with pytest.raises(phasenoise.EstimateError, match="moves"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_flicker_corner_from_the_pair():
    assert phasenoise.flicker_corner(offset_densities(0.25), 1e6) == pytest.approx(250e3)


def test_flicker_corner_needs_the_pair():
    densities = offset_densities(0.25)
    del densities[PAIR_2 + ".1overf"]
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.flicker_corner(densities, 1e6)


def test_device_powers_add_up():
    densities = carrier_densities(3.0)
    densities["onoise_spectrum"] = math.sqrt(sum(densities[name] ** 2 for name in (COIL, BANK, PAIR_1, PAIR_2, TAIL)))
    total, devices, negative = phasenoise.contributions(densities)
    assert sorted(devices) == sorted([COIL, BANK, PAIR_1, PAIR_2, TAIL])
    assert phasenoise.share(devices, total, phasenoise.is_pair) == pytest.approx(2 / 3)
    assert phasenoise.share(devices, total, phasenoise.is_poly) == pytest.approx(0.1 / 3)
    assert negative == 0


def test_device_powers_that_miss_the_total_fail():
    densities = carrier_densities(3.0)
    densities["onoise_spectrum"] = 2 * densities[PAIR_1]
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.contributions(densities)


def test_negative_thermal_part_is_recovered():
    densities = carrier_densities(3.0)
    densities[SWITCH] = math.sqrt(4e-24 - 1e-24)
    densities[SWITCH + ".id"] = math.nan
    densities[SWITCH + ".rd"] = math.sqrt(4e-24)
    densities["onoise_spectrum"] = math.sqrt(sum(densities[name] ** 2 for name in (COIL, BANK, PAIR_1, PAIR_2, TAIL, SWITCH)))
    total, devices, negative = phasenoise.contributions(densities)
    assert negative == pytest.approx(1e-24, rel=1e-6)


def test_large_negative_noise_fails():
    densities = carrier_densities(3.0)
    densities[SWITCH] = math.sqrt(densities[PAIR_1] ** 2)
    densities[SWITCH + ".id"] = math.nan
    densities[SWITCH + ".rd"] = math.sqrt(2) * densities[PAIR_1]
    densities["onoise_spectrum"] = math.sqrt(sum(densities[name] ** 2 for name in (COIL, BANK, PAIR_1, PAIR_2, TAIL, SWITCH)))
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.contributions(densities)


def test_estimate_of_a_run_folder(tmp_path):
    figures, _ = phasenoise.estimate(run_folder(tmp_path), TEMPERATURE_C)
    quality = 2 * math.pi * RESONANCE * CAPACITANCE / LOSS
    power = 0.8**2 * LOSS / 2
    expected = phasenoise.leeson(3.0, TEMPERATURE_C + 273.15, power, 2.45e9, quality, 1e6, 250e3)
    assert figures["noise_factor"] == pytest.approx(3.0, rel=1e-4)
    assert figures["loaded_q"] == pytest.approx(quality, rel=1e-4)
    assert figures["carrier_ghz"] == pytest.approx(2.45, rel=1e-5)
    assert figures["signal_power_dbm"] == pytest.approx(10 * math.log10(power / 1e-3), abs=0.05)
    assert figures["flicker_corner_khz"] == pytest.approx(250, rel=1e-4)
    assert figures["leeson_dbc"] == pytest.approx(expected, abs=0.05)
    # 2 F k T / Ps = 3.7536e-17, 1 + (2.45e9 / (2 * 7.54 * 1e6))^2 = 26398, 1.25 for the flicker corner
    assert figures["leeson_dbc"] == pytest.approx(-119.07, abs=0.05)


def test_tail_term_by_hand():
    # (32.6e9 Hz/A * 0.56e-9 A/rtHz)^2 / (2 * (1e6 Hz)^2) = 1.6664e-10
    expected = 10 * math.log10((32.6e9 * 0.56e-9) ** 2 / 2e12)
    assert phasenoise.tail_term(-32.6e9, 0.56e-9, 1e6) == pytest.approx(expected, abs=0.005)
    assert phasenoise.tail_term(-32.6e9, 0.56e-9, 1e6) == pytest.approx(-97.782, abs=0.005)
    assert phasenoise.tail_term(-7.3e9, 0.56e-9, 1e6) == pytest.approx(-110.780, abs=0.005)


def test_tail_term_without_slope_fails():
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.tail_term(0.0, 0.56e-9, 1e6)


def test_equal_terms_add_3db():
    assert phasenoise.add_terms(-110.0, -110.0) == pytest.approx(-106.9897, abs=1e-3)
    assert phasenoise.add_terms(-119.07, -110.78) == pytest.approx(-110.180, abs=0.005)


@pytest.mark.parametrize("up, down", [(-7.0e9, -7.6e9), (-7.6e9, -7.0e9), (3.0e9, 2.0e9), (-3.4e9, 0.7e9)])
def test_frequency_slope_of_known_records(up, down):
    twin = tank_record(2.45e9, 0.8)
    raised = tank_record(2.45e9 + up * STEP, 0.8, seed=8)
    lowered = tank_record(2.45e9 - down * STEP, 0.8, seed=9)
    slope_up, slope_down = phasenoise.frequency_slope(twin, raised, lowered, STEP)
    assert slope_up == pytest.approx(up, rel=0.01)
    assert slope_down == pytest.approx(down, rel=0.01)


def test_frequency_slope_needs_the_twin_window():
    twin = tank_record(2.45e9, 0.8)
    short = tank_record(2.449e9, 0.8, stop=60e-9, seed=8)
    with pytest.raises(phasenoise.EstimateError, match="spans"):
        phasenoise.frequency_slope(twin, short, tank_record(2.451e9, 0.8, seed=9), STEP)


def test_frequency_slope_needs_a_step():
    twin = tank_record(2.45e9, 0.8)
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.frequency_slope(twin, twin, twin, 0.0)


def test_source_names():
    assert phasenoise.source_name(FILTER) == "xbias.xrfilt"
    assert phasenoise.source_name(SINK_MIRROR) == "xreference.xmmirror"
    assert phasenoise.source_name(BANK) == "xcore.x22"
    assert phasenoise.source_name("onoise_r.xrun.rtune") == "rtune"


def test_tail_sources_of_known_noise():
    densities = tail_densities()
    densities["onoise_spectrum"] = math.sqrt(sum(densities[name] ** 2 for name in phasenoise.split_devices(densities)))
    sources = phasenoise.tail_sources(densities, TAIL_IMPEDANCE)
    assert sorted(sources) == ["xbias.xmref", "xbias.xmtail", "xbias.xrfilt", "xreference.xmdiode", "xreference.xmmirror"]
    assert sum(sources.values()) == pytest.approx(TAIL_NOISE**2, rel=1e-6)
    assert sources["xbias.xrfilt"] == pytest.approx(0.39 * TAIL_NOISE**2, rel=1e-6)


def test_tail_without_reference_fails():
    shares = {name: value for name, value in TAIL_SHARES.items() if ".xreference." not in name}
    densities = tail_densities(shares=shares)
    densities["onoise_spectrum"] = math.sqrt(sum(densities[name] ** 2 for name in phasenoise.split_devices(densities)))
    with pytest.raises(phasenoise.EstimateError, match="xreference"):
        phasenoise.tail_sources(densities, TAIL_IMPEDANCE)


def test_tail_figures_of_a_run_folder(tmp_path):
    figures, shares = phasenoise.estimate(run_folder(tmp_path), TEMPERATURE_C)
    assert figures["tail_slope_up_khz_per_ua"] == pytest.approx(-7.0, rel=0.01)
    assert figures["tail_slope_down_khz_per_ua"] == pytest.approx(-7.6, rel=0.01)
    assert figures["tail_slope_khz_per_ua"] == pytest.approx(-7.3, rel=0.01)
    assert figures["tail_noise_na"] == pytest.approx(0.56, rel=1e-4)
    assert figures["tail_noise_own_na"] == pytest.approx(0.56 * math.sqrt(0.57), rel=1e-4)
    assert figures["tail_filter_pct"] == pytest.approx(39.0, abs=0.01)
    assert figures["tail_reference_pct"] == pytest.approx(43.0, abs=0.01)
    assert figures["tail_diode_pct"] == pytest.approx(7.0, abs=0.01)
    assert shares[0] == ("xbias.xrfilt", pytest.approx(39.0, abs=0.01))
    # tail terms -110.78 and -113.22 dBc/Hz against Leeson's -119.07
    assert figures["tail_term_dbc"] == pytest.approx(-110.78, abs=0.1)
    assert figures["tail_term_own_dbc"] == pytest.approx(-113.22, abs=0.1)
    assert figures["pn_1mhz_dbc"] == pytest.approx(-110.18, abs=0.1)
    assert figures["pn_1mhz_own_dbc"] == pytest.approx(-112.22, abs=0.1)
    leeson, tail = figures["leeson_dbc"], figures["tail_term_dbc"]
    assert figures["pn_1mhz_dbc"] == pytest.approx(10 * math.log10(10 ** (leeson / 10) + 10 ** (tail / 10)), abs=1e-6)


def test_short_stepped_record_fails(tmp_path):
    run_folder(tmp_path)
    write_record(tmp_path / "tank_lowered.txt", *tank_record(2.45e9, 0.8, stop=55e-9, seed=9))
    with pytest.raises(phasenoise.EstimateError, match="spans"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_stepped_run_without_oscillation_fails(tmp_path):
    run_folder(tmp_path)
    write_record(tmp_path / "tank_raised.txt", *tank_record(2.45e9, 0.01, seed=8))
    with pytest.raises(phasenoise.EstimateError, match="oscillation"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_zero_tail_impedance_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "tail_bias.txt").write_text(f"impedance_ohm 0\nstep_a {STEP:.6e}\n")
    with pytest.raises(phasenoise.EstimateError, match="impedance"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_non_finite_step_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "tail_bias.txt").write_text(f"impedance_ohm {TAIL_IMPEDANCE:.6e}\nstep_a nan\n")
    with pytest.raises(phasenoise.EstimateError, match="nan"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_tail_noise_with_another_gain_fails(tmp_path):
    run_folder(tmp_path)
    noise_file(tmp_path / "noise_tail.txt", 1e6, tail_densities(), gain=2 * TAIL_IMPEDANCE)
    with pytest.raises(phasenoise.EstimateError, match="impedance"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_garbled_tail_noise_fails(tmp_path):
    run_folder(tmp_path)
    lines = (tmp_path / "noise_tail.txt").read_text().splitlines()
    (tmp_path / "noise_tail.txt").write_text(lines[0] + "\n" + lines[1].replace("e-", "x-", 1) + "\n")
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_klu_run_fails(tmp_path):
    run_folder(tmp_path, log="Using KLU as Direct Linear Solver\n")
    with pytest.raises(phasenoise.EstimateError, match="KLU"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_run_without_solver_line_fails(tmp_path):
    run_folder(tmp_path, log="")
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


@pytest.mark.parametrize(
    "name",
    [
        "run.log",
        "tank_bias.txt",
        "noise_carrier.txt",
        "noise_offset.txt",
        "tank.txt",
        "tank_raised.txt",
        "tank_lowered.txt",
        "tail_bias.txt",
        "noise_tail.txt",
    ],
)
def test_missing_file_fails(tmp_path, name):
    run_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(phasenoise.EstimateError, match="missing"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_garbled_tank_line_fails(tmp_path):
    run_folder(tmp_path)
    with open(tmp_path / "tank_bias.txt", "a") as file:
        file.write("pair_gm_s 1.2.3\n")
    with pytest.raises(phasenoise.EstimateError, match="not a number"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_missing_tank_value_fails(tmp_path):
    run_folder(tmp_path)
    text = (tmp_path / "tank_bias.txt").read_text()
    (tmp_path / "tank_bias.txt").write_text(text.replace("impedance_ohm", "impedance"))
    with pytest.raises(phasenoise.EstimateError, match="impedance_ohm"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_truncated_noise_file_fails(tmp_path):
    run_folder(tmp_path)
    lines = (tmp_path / "noise_carrier.txt").read_text().splitlines()
    (tmp_path / "noise_carrier.txt").write_text(lines[0] + "\n" + lines[1].rsplit(" ", 3)[0] + "\n")
    with pytest.raises(phasenoise.EstimateError):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_noise_without_poly_resistor_fails(tmp_path):
    run_folder(tmp_path)
    text = (tmp_path / "noise_carrier.txt").read_text()
    (tmp_path / "noise_carrier.txt").write_text(text.replace("xcore.x22.x0.rbody", "xcore.x22.x0.rpoly"))
    with pytest.raises(phasenoise.EstimateError, match="poly"):
        phasenoise.estimate(tmp_path, TEMPERATURE_C)


def test_main_needs_a_temperature(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert phasenoise.main([str(tmp_path)]) == 1


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMPERATURE_C))
    assert phasenoise.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    for name in (
        "pn_1mhz_dbc",
        "pn_1mhz_own_dbc",
        "leeson_dbc",
        "tail_term_dbc",
        "tail_term_own_dbc",
        "tail_slope_up_khz_per_ua",
        "tail_slope_down_khz_per_ua",
        "tail_slope_khz_per_ua",
        "tail_noise_na",
        "tail_noise_own_na",
        "tail_filter_pct",
        "tail_reference_pct",
        "tail_diode_pct",
        "loaded_q",
        "signal_power_dbm",
        "noise_factor",
        "carrier_ghz",
    ):
        assert name in names
    assert "tail noise source xbias.xrfilt: 39.0%" in lines
    assert "tail noise source xreference.xmmirror: 30.0%" in lines
