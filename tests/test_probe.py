"""Tests of the rail-step probe."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import railstep_probe as probe  # noqa: E402

BIAS = """.subckt vco_bias vdd vss iref en_core cs
xmtail tail_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xrcas vdd cascode_top vdd sky130_fd_pr__res_high_po w=1 l=2
xpcas cascode_gate en_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
xrbank_supply vdd bank_supply vdd sky130_fd_pr__res_high_po w=0.35 l=32
.ends vco_bias
.subckt vco_core tp tn cs vdd
.ends vco_core
"""


def test_bias_devices_move_to_their_rails():
    text = probe.split_bias(BIAS)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
    assert lines["xmtail"].split()[3:5] == ["vdd_mirror", "vdd_mirror"]
    assert lines["xrcas"].split()[1] == "vdd_cascode" and lines["xrcas"].split()[3] == "vdd_cascode"
    assert lines["xpcas"].split()[3:5] == ["vdd_cascode", "vdd_cascode"]
    assert lines["xrbank_supply"].split()[1] == "vdd_bank"
    assert text.splitlines()[0] == ".subckt vco_bias vdd_mirror vss iref en_core cs vdd_cascode vdd_bank"


def test_other_subcircuits_keep_their_supply():
    assert ".subckt vco_core tp tn cs vdd\n" in probe.split_bias(BIAS)


def test_netlist_without_the_bias_fails():
    with pytest.raises(probe.ProbeError):
        probe.split_bias(BIAS.replace("vco_bias", "vco_other"))


def test_macro_blocks_on_their_rails():
    macro = (Path(__file__).resolve().parents[1] / "cells" / "vco_macro.spice").read_text()
    text = probe.split_macro(macro)
    words = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("x", "v"))}
    assert words["xbuffer"][1] == "vdd_buffer"
    assert words["xdetector"][1] == "vdd_detector"
    assert "vdd_core" in words["xdrive_core"] and "vdd" not in words["xdrive_core"]
    assert words["xbias"][-3:] == ["vdd_cascode", "vdd_bank", "vco_bias"]
    assert "cs_bias" in words["xbias"] and words["vtail"] == ["vtail", "cs_bias", "cs", "0"]
    assert text.startswith("* VCO macro\n.subckt vco_macro_probe " + " ".join(f"vdd_{rail}" for rail in probe.RAILS))


def test_garbled_macro_fails():
    with pytest.raises(probe.ProbeError):
        probe.split_macro("* no macro here\n")


def test_fixture_loads_on_their_rails():
    fixture = (Path(__file__).resolve().parents[1] / "benches" / "running_macro.spice").read_text()
    text = probe.split_fixture(fixture)
    words = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    rails = [f"vdd_{rail}" for rail in probe.RAILS]
    assert words["xreference"][2] == "vdd_mirror"
    assert words["xcode0"][4:6] == ["vdd_codes", "vdd_codes"]
    assert words["xdivider"][3] == "vdd_buffer"
    assert words["xdut"][1:len(rails) + 2] == rails + ["0"]
    assert words["xdut"][-7:-4] == ["vdd_enable", "0", "vdd_core"]
    assert words["xdut"][-1] == "vco_macro_probe"


def test_fixture_with_an_unknown_load_on_vdd_fails():
    fixture = (Path(__file__).resolve().parents[1] / "benches" / "running_macro.spice").read_text()
    with pytest.raises(probe.ProbeError):
        probe.split_fixture(fixture.replace(".ends running_macro", "xextra vdd 0 some_load\n.ends running_macro"))


def test_only_stepped_rails_move():
    sources = probe.sources(1.7, ("bank",)).splitlines()
    stepped = [line for line in sources if line.startswith("vdd_bank ")]
    held = [line for line in sources if line.startswith("vdd_mirror ")]
    assert stepped[0].endswith("2.6e-08 1.8000)")
    assert held[0].endswith("2.6e-08 1.7000)")
    assert len(sources) == len(probe.RAILS)


def tank(frequency, stop=130e-9, step=5e-12, shift=None):
    """Time, tank voltage and a tail current, with the frequency raised by `shift` Hz after the edge."""
    time = np.arange(0, stop, step)
    rate = np.full_like(time, frequency)
    if shift:
        rate[time > probe.EDGE] += shift
    phase = 2 * math.pi * np.cumsum(rate) * step
    current = np.where(time > probe.EDGE, 2e-3 + (1e-6 if shift else 0), 2e-3)
    return time, 0.8 * np.sin(phase), current


@pytest.mark.parametrize("shift", [100e3, -300e3])
def test_case_figures_of_a_known_shift(shift):
    step, tail = probe.case_figures(tank(2.44e9, shift=shift), tank(2.44e9))
    assert step["phase_deg"] == pytest.approx(360 * shift * probe.AFTER, rel=0.02)
    assert step["deviation_20ns_hz"] == pytest.approx(shift, rel=0.02)
    assert tail["20ns"] == pytest.approx(1e-6, rel=1e-3)


def test_runs_that_differ_before_the_edge_are_no_twins():
    with pytest.raises(probe.ProbeError, match="before the edge"):
        probe.case_figures(tank(2.4401e9), tank(2.44e9))
