# 2.4 GHz LC VCO macro for SKY130

This is a hard macro of a 2.4 GHz LC voltage-controlled oscillator for the radio of a wireless microcontroller on
SKY130. A PMOS cross-coupled pair drives a centre-tapped coil with inversion-mode varactors and a 3-bit MIM bank.
Its tail current comes from a 20 uA reference through an RC-filtered mirror referenced to the supply, and it is
cascoded, so that the frequency holds when the CPU and flash load the shared 1.8 V rail. At tt, ss_cold, ss_hot
and ff_cold it moves by at most 2.8 MHz/V statically, and by 0.75 to 12.2 degrees of phase 100 ns after a 100 mV
step of the rail, measured against a run that never steps. The project's aim of 10 degrees is not met at ss_cold
yet. At ff with 1.9 V and 105 C the static slope is larger and the rail step misses the 10-degree aim. A CML
buffer drives the PLL's divider, an amplitude detector reports a running tank, and a small sequencer powers the
macro up and down from one enable.

## Block diagram

```
 VDD 1.7 to 1.9 V (shared with CPU and flash)
  |
  +-- vco_bias ----- IREF (20 uA drawn out of the pin), CODE[2:0]
  |     reference diode, RC filter whose capacitor is the tail's own gates, settle switch, tail base and three
  |     code-weighted legs with low-threshold cascodes, cascode biases with cascoded sinks, bank drivers on a
  |     filtered supply, vbank, nbias
  |       | cs                 | bank[2:0]
  |     vco_core ----- VTUNE      (drawn in Magic, layout/vco_core.tcl)
  |       pair (n-well on cs), varactors (n-well on VTUNE), 3-bit MIM bank
  |       | tp, tn
  |     vco_coil (centre tap to VSS, lumped)
  +-- vco_buffer ----- OUTP, OUTN to the divider
  +-- vco_detector --- amp_ok (active high, through a kit buffer), enabled with the bias
 CLK 40 MHz, RST_N, EN --> vco_seq --> en_bias, settle, en_core, READY
```

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V, 0 V | shared rail |
| IREF | in | 20 uA drawn out of the pin | reference, from a cascoded sink of 8 MOhm or more |
| VTUNE | in | 0.3 to 1.5 V (0.55 to 1.5 V for a falling curve) | fine tuning, through about 10 kOhm or less |
| CODE[2:0] | in | 1.8 V CMOS | coarse band, 0 is the highest |
| CLK, RST_N, EN | in | 1.8 V CMOS | sequencer clock (40 MHz), asynchronous reset, enable |
| READY | out | 1.8 V CMOS | amplitude valid |
| OUTP, OUTN | out | CML, 1.1 to 1.7 V peak-to-peak differential | to the divider |

## Quick start

On a fresh machine, from the repository root:

```
make wake     # the whole macro wakes at the typical corner and prints its figures
make test     # the measurement, model and sequencer tests
```

`.ci/run` builds everything (the core's layout and its extraction among it), runs the tests and the whole
sign-off of every configuration, and prints the open items, its wall time and its CPU minutes. One bench at one
corner runs with `make sim BENCH=osc CORNER=ss_hot`.

## Results

Worst figures over the corners tt, ss_cold, ss_hot and ff_cold, with the core drawn and extracted:

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical: amplitude at READY, share of final | at least 90% | 100.18% | tt |
| function: the same at every corner | at least 90% | 100.07% | ss_hot |
| function_mismatch: the same, 8 mismatch samples | at least 90% | 100.03% | tt sample 5 |
| coverage: margin over 2.36 to 2.52 GHz | at least 0 MHz | 15.4 MHz | ss_hot |
| pushing: largest slope over VDD 1.7 to 1.9 V at 2.44 GHz | at most 25 MHz/V | 2.78 MHz/V | ss_cold |
| swing: buffer output into the divider load | at least 0.8 Vppd | 1.24 Vppd | ff_cold |
| wakeup: EN to amplitude within 10% of final | at most 1000 ns | 381.5 ns | ss_hot |
| powerdown: supply current, 105 C, 1.9 V | at most 5 uA | 0.54 uA | ff_cold |
| supply: supply current, tt, 1.8 V, 27 C | at most 9 mA | 3.93 mA | tt |
| model: Verilog-A model against the extracted core | at most 1% | 0.147% | ss_cold |
| filter: RC filter time constant | at most 200 ns | 50.6 ns | ss_cold |
| startup: loop gain, least of the band ends | at least 2 | 2.21 | ss_hot |
| pushing_stretch (stretch) | at most 8 MHz/V | 2.78 MHz/V | ss_cold |
| phase_noise (stretch, estimate with the tail's noise) | at most -110 dBc/Hz | -101.1 dBc/Hz, missed | ss_cold |
| sequencer: failures of the self-checking bench | 0 | 0 | |
| sequencer_reset: unknown outputs after reset | 0 | 0 | |
| flow_violations: routing and antenna violations | 0 | 0 | |
| setup_slack, hold_slack: slow and fast corners, 5% derate | at least 0 ns | 4.22 ns, 0.158 ns | slow, fast |

The project holds rows of its own as well:

| Row | Limit | Worst | Where |
|---|---|---|---|
| railstep_phase: phase 100 ns after each edge of a 100 mV rail step, against a held twin | at most 10 degrees | 12.17 degrees, missed | ss_cold, edge up |
| railstep_deviation: frequency 20 ns after each edge, against the twin | at most 0.3 MHz | 0.330 MHz, missed | ss_cold, edge up |
| railstep_neighbour: the neighbouring band set and stepped | 1 | 1 | ss_cold, ss_hot |
| pushing_settled: change of the static slope between windows 100 ns apart | at most 0.05 MHz/V | 0.158 MHz/V, missed | ss_cold |
| bias_rail_1mhz, bias_rail_10mhz: tail current's response to VDD | at most 150, 320 uA/V | 97, 267 uA/V | ss_cold |
| cascode_headroom: least Vds - Vdsat of the bias' cascodes off the tank, operating point | at least 50 mV | 59 mV | ss_cold |
| cascode_headroom_running: the same for the tail and the three leg cascodes over the oscillation | at least 50 mV | 211 mV | ss_cold, tail cascode, code 7 |
| tuning_slope: least fall with Vtune, 0.55 to 1.5 V | at least 15 MHz/V | 15.4 MHz/V (most 174.5) | ss_cold (ff_cold) |
| usable_coverage: margin over 2.36 to 2.52 GHz, Vtune 0.55 to 1.5 V | at least 0 MHz | 9.96 MHz | ss_hot |
| band_top, band_bottom: code 0 at 0.3 V, code 7 at 1.5 V | at least 2520, at most 2360 MHz | 2596.3, 2297.9 MHz | ss_hot, ff_cold |
| detector_trip: amplitude per side at which amp_ok rises | 110 to 290 mV | 142.4 to 172.5 mV | ff_cold, ss_hot |
| detector_trip_mismatch: the same, 8 samples at tt | 110 to 290 mV | 125.4 to 181.2 mV | tt |
| oxide: Vtune less the lowest tank voltage, reference 20 and 21 uA | at most 1.95 V | 1.940 V | ff_cold, 21 uA |
| wake_no_start: READY asserted with a dead tank | 0 | 0 | every corner |
| codestep: tail 100 ns after a step from code 3 to 4, share of settled | 95 to 105% | 100.44% | ss_hot |
| codestep_ready: amplitude flag dropped by that step | 0 | 0 | every corner |
| vco_crossed startup, swing, oxide at eight crossed corners | 2, 0.8 Vppd, 1.95 V | 2.057, 1.162 Vppd, 1.940 V | crossings |

![Drawn core](doc/vco_core_layout.png)

The drawn core passes DRC (KLayout's deck and Magic's full rules) and LVS. Four planted faults are caught: the
tail legs switched from the complemented code bits (by startup), the pair's drains and sources exchanged in the
layout (by band_top), bank bits 1 and 2 exchanged at the core's pins (by model), and READY raised without the
amplitude flag seen low (by sequencer). A fifth, the pair's strips strapped in metal1, is not caught and stays on
the open list. The open items, with their reasons, are in `signoff/pending`: the rail step against its twin and
the static slope's settling at ss_cold, which the bias revision cut but did not bring within the rows, the
phase-noise stretch row with the tail's noise, the CPU kept for the drawn blocks, the static pushing aim of 2 MHz/V, the 30 mV oxide margin aim, the code step from 0 to 7 at ss_hot, and the bias, buffer and
detector that are not drawn yet. `vco` therefore ends with SIGNOFF OPEN.

## Where the figures come from

Every figure above comes from one `signoff run` of `signoff/vco.toml` and `signoff/vco_crossed.toml` on commit
ed8f8c8. Later commits change documents and the open list, derive the rail-step probe's fixture from the running
fixture (outside CI), and add the two smaller leg cascodes to the `osc` bench's headroom over the oscillation, which
`signoff sim` of `osc` at the four corners on the commit that made that change left at 211.1 mV worst (ss_cold, the tail cascode at
code 7, extracted core) with every other `osc` figure unchanged. `.ci/run` runs the same benches again. Every transistor bench ran the macro with the core as drawn and
extracted by Magic (capacitance only) and every other block as its schematic with estimated wire loads. The
figures and the model's fit are for the extraction in which the parallel fingers of each device are merged into
one instance with summed width and nf, as in the schematic. With one instance per finger, the kit's model, whose
body resistance is set per instance, gives a lower frequency, a larger swing and, at some corners, a varactor oxide
above 1.95 V at VTUNE 1.5 V. That is not the netlist that the model was fitted to. The coil is a lumped model, the
model row compares the Verilog-A model with the extracted core, and the phase noise is a Leeson estimate from `.noise` with the tail's noise added. The sequencer rows come
from its RTL in Icarus and from the stock flow on sky130hd.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice with
d_cosim, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. There are three
configurations: `signoff/vco.toml` (the macro, every row of the specification), `signoff/vco_core.toml` (the drawn
core: DRC, LVS and its start-up row) and `signoff/vco_crossed.toml` (start-up, swing and oxide at eight crossed
corners). `signoff run CONFIG` prints a verdict on its last line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which `.ci/run` prints.

Longer runs are make targets outside CI, whose results are recorded in `doc/design_notes.rst` and
`doc/datasheet.rst`:

| Target | What it runs |
|---|---|
| `make crossed` | `signoff run` of startup, osc, tuning, bias and powerdown at the eight crossed corners, with the macro's rows (`signoff/crossed/vco_crossed_long.toml`) |
| `make wake-slowfilter` | wake at ss_cold and ss_hot with the tail filter at 199 ns |
| `make wake-kick` | wake at the four corners with the tank held at zero until the 1 mV start kick (`signoff/wakekick/vco_wakekick.toml`) |
| `make codestep-wide` | a band code step from 0 to 7 while running, at ff_cold and ss_hot |
| `make pushing-2ps` | the pushing bench at ss_cold and ss_hot with a 2 ps step in the long runs, against which CI's 5 ps is checked (`signoff/step2ps/vco_step2ps.toml`) |
| `make railstep-probe` | the rail step at the 2.44 GHz trim of every corner, with the macro's rail split into groups (mirror, cascode bias, bank drive, buffer, detector and each driver) and each group stepped on its own against the held twin (`signoff/probe/vco_probe.toml`) |
| `make model-curves` | the model fitted at each corner, then swept over every code and the whole Vtune range |
| `make plots RUN=build/signoff/vco` | the datasheet's plots from a sign-off run folder |
| `make layout-png` | the layout picture in doc/ (needs `PYTHON_EXE` with the klayout module) |

## Contents

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, the macro netlist and its estimated wire loads |
| layout | the Magic script that draws the core from the kit's device generators |
| rtl | the sequencer |
| model | the Verilog-A model of the macro's frequency |
| flow | the sequencer's OpenROAD flow configuration, constraints and the script that runs it |
| benches | ngspice decks, the bench reference sink, the divider load, the cosimulation wrapper, and the sequencer's bench, behavioural macro and reset test |
| scripts | measurements of frequency, swing, envelope, settling and the rail step, the pushing search, the model's characterisation and curves, the phase-noise estimate, the sequencer bench runner, the finger merge of the extracted core, and the plots |
| signoff | the sign-off configurations, their locked limits, the open list, and the configurations of the longer runs |
| tests | tests of the measurements, the model, the phase-noise estimate and the finger merge, directed sequencer tests, and the planted faults (cases) |
| doc | datasheet, design review, design notes, plots made by `make plots` (`scripts/plots.py` and `scripts/model_curves.py`) from a run folder, and the layout picture made by `scripts/layout_png.py` |
