# 2.4 GHz LC VCO macro for SKY130

This is a hard macro of a 2.4 GHz LC voltage-controlled oscillator for the radio of a wireless microcontroller on
SKY130. A PMOS cross-coupled pair drives a centre-tapped coil with inversion-mode varactors and a 3-bit MIM bank.
Its tail current comes from a 20 uA reference through an RC-filtered mirror referenced to the supply, and it is
cascoded, so the frequency hardly moves when the CPU and flash load the shared 1.8 V rail. A CML buffer drives
the PLL's divider, an amplitude detector reports a running tank, and a small sequencer powers the macro up and
down from one enable.

## Block diagram

```
 VDD 1.7 to 1.9 V (shared with CPU and flash)
  |
  +-- vco_bias ----- IREF (20 uA drawn out of the pin), CODE[2:0]
  |     diode, RC filter to VDD with settle switch, tail base and three code-weighted legs with cascodes,
  |     vbank, nbias
  |       | cs
  |     vco_core ----- VTUNE, CODE[2:0]      (drawn in Magic, layout/vco_core.tcl)
  |       pair (n-well on cs), varactors (n-well on VTUNE), 3-bit MIM bank
  |       | tp, tn
  |     vco_coil (centre tap to VSS, lumped)
  +-- vco_buffer ----- OUTP, OUTN to the divider
  +-- vco_detector --- amp_ok (active high, through a kit buffer)
 CLK 40 MHz, RST_N, EN --> vco_seq --> en_bias, settle, en_core, READY
```

The tail runs 1.78 mA at code 0 and 2.088 mA at code 7, so that the tank amplitude is nearly level over the
band: the highest band keeps the varactor oxide within 1.95 V and the lowest keeps its start-up loop gain.

## Results

The figures below come from `signoff run` of every configuration in `signoff/` on commit e3575e2. Every transistor
bench ran the macro with the core as drawn and extracted by Magic (capacitance only, parallel fingers merged), and
every other block as its schematic with estimated wire loads; the coil is a lumped model. signoff's table for the
macro says "met on the schematic", while the notes of the same run list every block but vco_core as simulated from
its SPICE netlist; vco_core entered every bench as its merged extraction. The verdicts were `SIGNOFF PASS` for
`vco` and `vco_crossed`, and `SIGNOFF OPEN` for `vco_core`, whose planted metal1 fault is a listed miss. The three
runs took 28 minutes on 8 cores and 142 CPU minutes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typical: amplitude at READY, share of final | at least 90% | 100.24% | tt | extracted core, met |
| function: the same at every corner | at least 90% | 100.05% | ss_hot | extracted core, met |
| function_mismatch: the same, 8 mismatch samples | at least 90% | 99.86% | tt sample 7 | extracted core, met |
| coverage: margin over 2.36 to 2.52 GHz | at least 0 MHz | 15.0 MHz | ss_hot | extracted core, met |
| pushing: largest slope over VDD 1.7 to 1.9 V at 2.44 GHz | at most 25 MHz/V | 3.47 MHz/V | ss_cold | extracted core, met |
| swing: buffer output into the divider load | at least 0.8 Vppd | 1.18 Vppd | ff_cold | extracted core, met |
| wakeup: EN to amplitude within 10% of final | at most 1000 ns | 410 ns | ss_hot | extracted core, met |
| powerdown: supply current, 105 C, 1.9 V | at most 5 uA | 0.45 uA | ff_cold | extracted core, met |
| supply: supply current, tt, 1.8 V, 27 C | at most 9 mA | 3.88 mA | tt | extracted core, met |
| model: Verilog-A model against the extracted core | at most 1% | 0.132% | ss_cold | model against extracted core, met |
| filter: RC filter time constant | at most 200 ns | 121.7 ns | ss_hot | extracted core, met |
| startup: loop gain, least of the band ends | at least 2 | 2.224 | ss_hot | extracted core, met in `vco` and `vco_core` |
| pushing_stretch (stretch) | at most 8 MHz/V | 3.47 MHz/V | ss_cold | extracted core, met |
| phase_noise (stretch) | at most -110 dBc/Hz | -118.3 dBc/Hz | ss_hot | estimate from `.noise` of the extracted core at bias, met |
| sequencer: failures of the self-checking bench | 0 | 0 | | RTL in Icarus, met |
| sequencer_reset: unknown outputs after reset | 0 | 0 | | RTL in Icarus, met |
| flow_violations: routing and antenna violations | 0 | 0 | | routed layout, met |
| setup_slack: slow and fast corners, 5% derate | at least 0 ns | 4.376 ns | slow | routed layout, met |
| hold_slack: slow and fast corners, 5% derate | at least 0 ns | 0.162 ns | fast | routed layout, met |

The project holds rows of its own as well, in the same run:

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| oxide: Vtune less the lowest tank voltage | at most 1.95 V | 1.942 V | ff_cold | extracted core, met |
| wake_no_start: READY asserted with a dead tank | 0 | 0 | every corner | extracted core, met |
| codestep: tail 100 ns after a step from code 3 to 4 | 95 to 105% | 100.29% | ff_cold | extracted core, met |
| codestep_ready: amplitude flag dropped by that step | 0 | 0 | every corner | extracted core, met |
| vco_crossed startup at eight crossed corners | at least 2 | 2.062 | ff, 1.9 V, 105 C, passives high | extracted core, met |
| vco_crossed swing | at least 0.8 Vppd | 1.127 Vppd | ff, 1.7 V, 105 C | extracted core, met |
| vco_crossed oxide | at most 1.95 V | 1.945 V | ss, 1.7 V, -40 C, passives low | extracted core, met |

The drawn core passes DRC (KLayout's deck and Magic's full rules) and LVS. Four planted faults are caught: the
tail legs switched from the complemented code bits (by startup), the pair's drains and sources exchanged in the
layout (by coverage), bank bits 1 and 2 exchanged at the core's pins (by model), and READY raised without the
amplitude flag seen low (by sequencer). A fifth, the pair's strips strapped in metal1, is not caught and stays on
the open list. The open items, with their reasons, are in `signoff/pending`.

## Quick start

On a fresh machine, from the repository root:

```
make wake     # the whole macro wakes at the typical corner and prints its figures
make test     # the measurement, model and sequencer tests
```

`.ci/run` builds everything (the core's layout and its extraction among it), runs the tests and the whole
sign-off of every configuration, and prints the open items, its wall time and its CPU minutes. One bench at one
corner runs with `make sim BENCH=osc CORNER=ss_hot`.

Longer runs are make targets outside CI, whose results are recorded in `doc/design_notes.rst` and
`doc/datasheet.rst`:

| Target | What it runs |
|---|---|
| `make crossed` | `signoff run` of startup, osc, tuning, bias and powerdown at the eight crossed corners, with the macro's rows (`signoff/crossed/vco_crossed_long.toml`) |
| `make wake-slowfilter` | wake at ss_cold and ss_hot with the tail filter at 199 ns |
| `make codestep-wide` | a band code step from 0 to 7 while running, at ff_cold and ss_hot |
| `make model-curves` | the model fitted at each corner, then swept over every code and the whole Vtune range |
| `make plots RUN=build/signoff/vco` | the datasheet's plots from a sign-off run folder |
| `make layout-png` | the layout picture in doc/ (needs `PYTHON_EXE` with the klayout module) |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice with
d_cosim, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, Yosys, OpenROAD with its flow scripts under
`$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. There are three
configurations: `signoff/vco.toml` (the macro, every row of the specification), `signoff/vco_core.toml` (the drawn
core: DRC, LVS and its start-up row) and `signoff/vco_crossed.toml` (start-up, swing and oxide at eight crossed
corners). `signoff run CONFIG` prints a verdict on its last line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the open list, `signoff/pending`, which `.ci/run` prints.

## Contents

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block, the macro netlist and its estimated wire loads |
| layout | the Magic script that draws the core from the kit's device generators |
| rtl | the sequencer |
| model | the Verilog-A model of the macro's frequency |
| flow | the sequencer's OpenROAD flow configuration, constraints and the script that runs it |
| benches | ngspice decks, the bench reference sink, the divider load, the cosimulation wrapper, and the sequencer's bench, behavioural macro and reset test |
| scripts | measurements of frequency, swing, envelope and settling, the pushing search, the model's characterisation and curves, the phase-noise estimate, the sequencer bench runner, the finger merge of the extracted core, and the plots |
| signoff | the sign-off configurations, their locked limits, the open list, and the configurations of the longer runs |
| tests | tests of the measurements, the model, the phase-noise estimate and the finger merge, directed sequencer tests, and the planted faults (cases) |
| doc | datasheet, design review, design notes, plots made by `make plots` (`scripts/plots.py` and `scripts/model_curves.py`) from a sign-off run folder, and the layout picture made by `scripts/layout_png.py` |
