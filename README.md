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

The figures below come from the sign-off run of `.ci/run` on commit aa5762b (23 minutes on 8 cores, 138 CPU
minutes). Every bench ran the macro with the core as drawn and extracted by Magic (capacitance only, parallel
fingers merged), and every other block as its schematic with estimated wire loads; the coil is a lumped model.
signoff's table for the macro says "met on the schematic", while the notes of the same run list every block but
vco_core as simulated from its SPICE netlist; vco_core entered every bench as its merged extraction. The verdicts were `SIGNOFF OPEN` for `vco` and `vco_core` and `SIGNOFF PASS` for
`vco_crossed`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical: amplitude at READY, share of final | at least 90% | 100.2% | tt | met (extracted core) |
| function: the same at every corner | at least 90% | 100.0% | ss_hot | met (extracted core) |
| function_mismatch: the same, 8 mismatch samples | at least 90% | 99.86% | tt sample 7 | met (extracted core) |
| coverage: margin over 2.36 to 2.52 GHz | at least 0 MHz | 15.0 MHz | ss_hot | met (extracted core) |
| pushing: largest slope over VDD 1.7 to 1.9 V at 2.44 GHz | at most 25 MHz/V | 3.47 MHz/V | ss_cold | met (extracted core) |
| swing: buffer output into the divider load | at least 0.8 Vppd | 1.18 Vppd | ff_cold | met (extracted core) |
| wakeup: EN to amplitude within 10% of final | at most 1000 ns | 410 ns | ss_hot | met (extracted core) |
| powerdown: supply current, 105 C, 1.9 V | at most 5 uA | 0.45 uA | ff_cold | met (extracted core) |
| supply: supply current, tt, 1.8 V, 27 C | at most 9 mA | 3.88 mA | tt | met (extracted core) |
| model: Verilog-A model against the extracted core | at most 1% | none | | pending, not built |
| filter: RC filter time constant | at most 200 ns | 121.7 ns | ss_hot | met (extracted core) |
| startup: loop gain, least of the band ends | at least 2 | 2.224 | ss_hot | met (extracted core), in `vco` and `vco_core` |
| pushing_stretch (stretch) | at most 8 MHz/V | 3.47 MHz/V | ss_cold | met (extracted core) |
| phase_noise (stretch) | at most -110 dBc/Hz | none | | pending, not built |
| sequencer, sequencer_reset | 0 failures, 0 unknown | none | | pending, not built |
| flow_violations, setup_slack, hold_slack | 0, at least 0 ns | none | | pending, not built |

The project holds rows of its own as well, in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| oxide: Vtune less the lowest tank voltage | at most 1.95 V | 1.942 V | ff_cold | met (extracted core) |
| wake_no_start: READY asserted with a dead tank | 0 | 0 | every corner | met (extracted core) |
| codestep: tail 100 ns after a step from code 3 to 4 | 95 to 105% | 100.29% | ff_cold | met (extracted core) |
| vco_crossed startup at eight crossed corners | at least 2 | 2.062 | ff, 1.9 V, 105 C, passives high | met (extracted core) |
| vco_crossed swing | at least 0.8 Vppd | 1.127 Vppd | ff, 1.7 V, 105 C | met (extracted core) |
| vco_crossed oxide | at most 1.95 V | 1.945 V | ss, 1.7 V, -40 C, passives low | met (extracted core) |

The drawn core passes DRC (KLayout's deck and Magic's full rules) and LVS. Two planted faults are caught (the
tail legs switched from the complemented code bits, caught by startup; the pair's drains and sources exchanged
in the layout, caught by coverage). A third, the pair's strips strapped in metal1, is not caught and stays on the
open list. The open items, with their reasons, are in `signoff/pending`.

## Quick start

On a fresh machine, from the repository root:

```
make wake     # the whole macro wakes at the typical corner and prints its figures
make test     # the measurement and sequencer tests
```

`.ci/run` builds everything (the core's layout and its extraction among it), runs the tests and the whole
sign-off of every configuration, and prints the open items, its wall time and its CPU minutes. One bench at one
corner runs with `make sim BENCH=osc CORNER=ss_hot`.

Longer runs are make targets outside CI, whose results are recorded in `doc/design_notes.rst`:

| Target | What it runs |
|---|---|
| `make crossed` | the short benches at the crossed corners (`signoff/crossed/vco_crossed.toml`) |
| `make wake-slowfilter` | wake at ss_cold and ss_hot with the tail filter at 199 ns |
| `make layout-png` | the layout picture in doc/ (needs `PYTHON_EXE` with the klayout module) |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice with
d_cosim, Icarus Verilog, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`. There are three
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
| benches | ngspice decks, the bench reference sink, the divider load and the cosimulation wrapper |
| scripts | measurements of envelope, settling, bands and pushing, the finger merge of the extracted core, and the plots |
| signoff | the sign-off configurations, their locked limits, the open list, and the configurations of the longer runs |
| tests | tests of the measurements and the finger merge, directed sequencer tests, and the planted faults (cases) |
| doc | datasheet, design review, design notes, plots made by `scripts/plots.py` from a sign-off run folder, and the layout picture made by `scripts/layout_png.py` |
