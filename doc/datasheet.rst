2.4 GHz LC VCO macro datasheet
==============================

The macro is an LC oscillator for 2.36 to 2.52 GHz on SKY130, with a coarse 3-bit band code, a fine tuning
voltage, a CML output for the PLL's divider and a sequencer that powers it up from one enable. A PMOS
cross-coupled pair drives a centre-tapped coil, with inversion-mode varactors and a switched MIM bank across the
tank. Its tail current is mirrored from a 20 uA reference through an RC filter whose capacitor, the tail's own
gates, returns to VDD, and it is cascoded with low-threshold devices whose gates track VDD. At tt, ss_cold, ss_hot
and ff_cold the frequency moves by at most 2.8 MHz per volt of the shared 1.8 V rail, and a 100 mV step of the
rail with a 1 ns edge costs 0.75 to 12.2 degrees of phase 100 ns later, measured against a run that never steps.
The project's own limit of 10 degrees is met at tt, ss_hot and ff_cold and not yet at ss_cold. At ff with 1.9 V and
105 C the static slope is larger and the rail step misses the 10-degree limit.

Every transistor figure below comes from ngspice with the kit's models. The core (pair, varactors, bank) is the
layout drawn in Magic and extracted with its capacitance, with the parallel fingers of each device merged into one
instance of summed width and nf, as in the schematic. The figures and the model's fit are for that netlist. With
one instance per finger, the kit's model, whose body resistance is set per instance, gives a lower frequency, a
larger swing and, at some corners, a varactor oxide above 1.95 V at VTUNE 1.5 V. That is not the netlist that the
model was fitted to. The bias, buffer and detector are schematics with estimated wire loads, and the coil is a
lumped model. Model figures come from the Verilog-A model, and the phase
noise is an estimate. Unless a table says otherwise, the figures come from one ``signoff run`` of
``signoff/vco.toml`` and ``signoff/vco_crossed.toml`` on commit ed8f8c8. Later commits change documents and the
open list, the rail-step probe's fixture (outside CI) and the ``osc`` bench's headroom print, which gained the two
smaller leg cascodes and left every ``osc`` figure unchanged. ``.ci/run`` runs the same benches again.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V, 0 V
     - shared rail
   * - IREF
     - in
     - 20 uA drawn out of the pin
     - reference; the pin sits about 0.4 to 0.7 V above VSS
   * - VTUNE
     - in
     - 0.3 to 1.5 V
     - fine tuning, frequency falls as VTUNE rises
   * - CODE[2:0]
     - in
     - 1.8 V CMOS
     - coarse band, 0 is the highest band
   * - CLK, RST_N, EN
     - in
     - 1.8 V CMOS
     - sequencer clock (40 MHz), asynchronous reset (active low), enable
   * - READY
     - out
     - 1.8 V CMOS
     - amplitude valid
   * - OUTP, OUTN
     - out
     - CML, about 1.2 to 1.7 V peak-to-peak differential
     - to the divider

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.7 to 1.9 V
   * - Temperature
     - -40 to 105 C
   * - Reference IREF
     - 20 uA, from a cascoded sink of 8 MOhm or more that stays within 1% down to 0.3 V on the pin
   * - VTUNE
     - 0.3 to 1.5 V, driven through about 10 kOhm or less (0.55 to 1.5 V for a frequency that falls with VTUNE)
   * - VTUNE, absolute maximum
     - 1.5 V, where the varactor oxide reaches up to 1.935 V (1.940 V with the reference 5% high) against 1.95 V
   * - CLK
     - 40 MHz while EN is high
   * - Load on OUTP, OUTN
     - the PLL divider's input, as the bench divider load

A plain NMOS reference sink of lower output resistance moves the reference with VDD and adds to the pushing.

Normal operation
----------------

You raise EN and keep CLK running. The sequencer enables the bias, the amplitude detector and the settle switch
across the filter resistor, enables the core 12 cycles later, opens the settle switch 4 cycles after that, and
raises READY once it has seen the amplitude flag low with the detector enabled and the core still off, and then
high for 4 cycles in a row with the core on. READY comes 536 ns after EN at every corner.
EN low powers every block down on the third clock edge, and RST_N low clears every output at once. The reference
must be present whenever EN is high.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock edges after EN is first sampled high
   * - en_bias and settle rise
     - 3
   * - en_core rises
     - 15
   * - settle falls
     - 19
   * - amplitude flag counted
     - from the 6th edge on (the synchroniser's first two samples predate the detector's enable)
   * - READY rises
     - after the flag has been seen low before en_core and then high for 4 cycles with en_core high, and not
       before settle falls

A flag that is high before en_core (a detector stuck high) keeps READY low. The tank may start from noise as
soon as the tail conducts, a few ns after en_core, and READY still rises. In simulation the en_core step itself
starts the extracted tank about 12 ns after en_core, with 0.74 to 1.00 V differential on the tank before the bench's
1 mV kick 40 ns after en_core. Started from the kick alone (``make wake-kick``, a bench switch holding the tank at
zero until the kick, on commit 67e7a80 with the bias before this revision), the amplitude was within 10% of final
27 to 36.5 ns later, at most 410 ns after EN (ss_hot), and READY rose one clock cycle later. READY is a level that says the tank
amplitude is above the detector's trip, which lies at 142 to 173 mV a side over the corners (``detector`` bench). If the amplitude falls below the trip
while the macro runs, READY falls within four clock edges (100 ns) of the flag, and rises again once the flag has
been high for 4 cycles in a row. The bias and core stay enabled through a loss. The detector's hold node falls at
most 16 mV/ns, so a complete loss of amplitude reaches the flag after about 20 ns, and a loss shorter than about
10 ns is not reported. The comparator has no hysteresis, so an amplitude that sits at the trip can make READY
pulse. You should treat any fall of READY as a loss of the clock until READY has stayed high again, or cycle EN.

The tail current follows the band code, from 1.68 mA at code 0 to 2.086 mA at code 7 in steps of 58 uA, so that
the tank amplitude is nearly the same in every band. When you step the code from 3 to 4 while the macro runs, the
tail current dips for a few nanoseconds to 86 to 90% of its settled value, and 100 ns after the step it is within
0.5% of it (the settled value is a second run at code 4). A step from code 0 to 7 (``make codestep-wide``) leaves
the tail further from settled 100 ns later, as the table under Limits of use gives. The amplitude flag stays high
through the steps, so READY stays high. Allow about 0.5 us after a large code step before you judge the
frequency, because the filtered tail gate and the bank drivers' filtered supply settle over 0.05 to 0.4 us.

Figures by corner
-----------------

Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistance and capacitance high), ss_hot (1.7 V, 105 C, high),
ff_cold (1.9 V, -40 C, low). Every figure in this table is from the extracted core, in the runs named above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Band top, code 0 (MHz)
     - 2659.4
     - 2687.0
     - 2596.2
     - 2711.3
   * - Band bottom, code 7 (MHz)
     - 2228.6
     - 2200.7
     - 2158.1
     - 2297.6
   * - Least overlap of adjacent bands (MHz)
     - 36.6
     - 31.4
     - 26.0
     - 46.6
   * - Coverage margin over 2.36 to 2.52 GHz (MHz)
     - 19.8
     - 19.2
     - 15.4
     - 23.3
   * - Pushing at 2.44 GHz, VDD 1.7 to 1.9 V, 185 to 225 ns (MHz/V)
     - 0.48
     - 2.78
     - 1.51
     - 0.23
   * - Code and Vtune found for 2.44 GHz
     - 3, 0.985 V
     - 3, 1.047 V
     - 2, 0.760 V
     - 5, 0.858 V
   * - Phase error 100 ns after a 100 mV rail step, away and back, against a held twin (degrees)
     - -2.02, +0.07
     - +12.17, -4.05
     - -7.01, +2.96
     - -0.38, -0.75
   * - Frequency deviation 20 ns after each edge, against the twin (MHz)
     - -0.039, -0.003
     - +0.330, -0.103
     - -0.215, +0.103
     - +0.005, -0.025
   * - Output swing, code 0 at 0.3 V and code 7 at 1.5 V (Vppd)
     - 1.45, 1.44
     - 1.69, 1.67
     - 1.55, 1.48
     - 1.24, 1.24
   * - Tank amplitude per side, code 0 at 0.3 V, code 7 at 1.5 V, code 0 at 1.5 V (V)
     - 0.435, 0.413, 0.419
     - 0.452, 0.418, 0.437
     - 0.403, 0.365, 0.389
     - 0.453, 0.453, 0.438
   * - Worst varactor oxide voltage, reference 20 uA and 21 uA (V)
     - 1.908, 1.925
     - 1.919, 1.938
     - 1.881, 1.895
     - 1.935, 1.940
   * - Supply current while oscillating, code 0 at 0.3 V and code 7 at 1.5 V (mA)
     - 3.54, 3.93
     - 3.60, 3.99
     - 3.58, 3.98
     - 3.45, 3.85
   * - Start-up loop gain, code 7 at 1.5 V and code 0 at 0.3 V
     - 2.67, 2.95
     - 3.15, 3.59
     - 2.21, 2.56
     - 3.03, 3.22
   * - Filter time constant (ns)
     - 45.4
     - 50.6
     - 50.6
     - 40.2
   * - Tail current's response to VDD at 1 and 10 MHz (uA/V)
     - 49, 169
     - 97, 267
     - 52, 179
     - 51, 169
   * - READY after EN (ns)
     - 536
     - 536
     - 536
     - 536
   * - Amplitude at READY, share of final (%)
     - 100.18
     - 100.33
     - 100.06
     - 100.14
   * - Amplitude within 10% of final after EN (ns)
     - 373
     - 373
     - 381.5
     - 372
   * - Tank voltage before the kick, started by the en_core step (mV)
     - 880
     - 899
     - 739
     - 1e+03
   * - Power-down current at 105 C and 1.9 V (uA)
     - 0.092
     - 0.020
     - 0.020
     - 0.540
   * - Detector trip, amplitude per side (mV)
     - 155.6
     - 154.5
     - 172.5
     - 142.4
   * - Tail dip on a code step from 3 to 4, and the tail 100 ns later, share of settled (%)
     - 87.7, 100.35
     - 87.2, 100.43
     - 89.4, 100.44
     - 86.1, 100.33

With device mismatch (8 samples at tt), the amplitude at READY was 100.03 to 100.39% of final. When a bench load
across the tank keeps the core from starting, READY stays low at every corner.

At the crossed corners that ``signoff/vco_crossed.toml`` holds (ss at -40 C and 1.9 V, ff at 105 C and 1.7 V, ss
with passives low and ff with passives high at both temperature ends, tt at -40 C and 105 C), the least start-up
loop gain is 2.057 (ff, 1.9 V, 105 C, passives high), the least swing 1.162 Vppd (ss, 1.7 V, 105 C, passives low)
and the largest oxide voltage 1.940 V (ss, 1.7 V, -40 C, passives low, reference at 21 uA), from the ``signoff run``
of that configuration on commit ed8f8c8.

Frequency against supply
------------------------

The shared rail moves the frequency through the tail current, which sets the tank amplitude and, through the
varactors and the pair, the frequency (K, about +30 kHz/uA at the ss_cold trim and -30 kHz/uA at the ss_hot trim,
near zero at tt). The buffer, the detector and the bank drivers each move it by under 1 degree of a rail step
(``make railstep-probe``). The bias holds the tail's gate-source and drain-source voltages when VDD moves: the filter
capacitor is the tail's own gates, which return to VDD, and so does the kick-compensation capacitor, which is driven
from the bias' own supply. The cascode gates come from replicas referenced to VDD, with a MIM across each bias
resistor so that they follow a fast edge, and from cascoded NMOS sinks whose feed from the reference gate is itself
cascoded, so that their current does not move with VDD. The filter's time constant is about 50 ns, so that the
charge a rail edge leaves on the tail gate is soon gone. What is left is the cascode's finite gain: the tail's drain
keeps a few millivolts of each 100 mV, which reaches the tail through its output conductance and its gate-drain
capacitance.

With the code and Vtune set to 2.44 GHz at each corner, the static slope over 1.7, 1.8 and 1.9 V, read from 185 to
225 ns of runs held at each supply, is at most 2.78 MHz/V (ss_cold, where the frequency rises with VDD). At ss_hot
it falls with VDD by 1.51 MHz/V, and at tt and ff_cold it moves by about 0.5 and 0.2 MHz/V. The specification
allows 25 MHz/V, and 8 MHz/V is its stretch goal. The same slope read 100 ns earlier agrees within 0.031 MHz/V at
tt, ss_hot and ff_cold, but at ss_cold it was 2.62 MHz/V, 0.16 MHz/V lower, because the held runs still drift
there. The tail filter settles within about 50 ns a factor of e, and the slower node was not identified. The
settled slope at ss_cold is therefore somewhat higher than 2.78 MHz/V. The project's own aim of
2 MHz/V and its row on the agreement of the two windows (0.05 MHz/V) are missed at ss_cold and are on the open
list.

When the rail steps by 100 mV with a 1 ns edge while the macro runs, away from the corner's supply and back 100 ns
later (up from 1.7 V at ss_cold and ss_hot, down from 1.8 V at tt and from 1.9 V at ff_cold), the frequency
deviates for about 100 ns after each edge, and a PLL sees the integral as phase. The ``pushing`` bench measures it
from the tank's zero crossings against a twin run whose rail is held and that is the same run until the first
edge, so that the macro's own drift after its operating point cancels: the phase from the difference of the two
runs' cycle counts, the deviation as the difference of their 16-cycle mean frequencies. It runs at the 2.44 GHz
trim at every corner and at the neighbouring band one code up (VTUNE 0.55 V) at ss_cold and ss_hot.

.. list-table::
   :header-rows: 1

   * - Figure (``pushing`` bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Step away from the corner's supply
     - 1.8 to 1.7 V
     - 1.7 to 1.8 V
     - 1.7 to 1.8 V
     - 1.9 to 1.8 V
   * - Peak deviation at the trim, away and back (kHz)
     - -240, +61
     - +1022, -849
     - -706, +510
     - -64, -130
   * - Deviation 20 ns after the edge at the trim, away and back (kHz)
     - -39, -3
     - +330, -103
     - -215, +103
     - +5, -25
   * - Phase error 100 ns after the edge at the trim, away and back (degrees)
     - -2.02, +0.07
     - +12.17, -4.05
     - -7.01, +2.96
     - -0.38, -0.75
   * - The same at the neighbouring band (degrees)
     - not run
     - +9.26, -2.76
     - -6.99, +2.66
     - not run
   * - Deviation 20 ns after the edge at the neighbouring band (kHz)
     - not run
     - +270, -92
     - -206, +88
     - not run

The rows hold the phase error within 10 degrees and the deviation 20 ns after each edge within 0.3 MHz. They are
met at tt, ss_hot and ff_cold and at both neighbouring bands, and missed at ss_cold by the step up at the trim
(12.17 degrees and 0.330 MHz). The ``bias`` bench guards them cheaply with the tail current's small-signal response to
VDD at its operating point (table above). The plots are made by ``scripts/plots.py`` from the same runs (extracted
core): the static frequencies, and the deviation of the trim's stepped run from its twin through both edges.

.. image:: pushing.png

.. image:: railstep.png

Tuning
------

The bands of the eight codes over VTUNE 0.3 to 1.5 V overlap by at least 26 MHz and cover 2.36 to 2.52 GHz at
every corner, on the extracted core. The plot is made by ``scripts/plots.py`` from the ``tuning`` runs.

.. image:: tuning_bands.png

Below about 0.5 V on VTUNE the frequency rises with VTUNE before it falls, because with VTUNE that low the tank's
positive peaks pass the varactor's n-well and its accumulation capacitance returns. The ``tuning`` bench holds each
code at 14 levels of VTUNE from 0.3 to 1.5 V (0.1 V apart, with 0.55 V added), on the macro with the core drawn and
extracted, every other block as its schematic and the coil lumped. At ss_cold, code 0 runs at 2678.3 MHz at 0.3 V
and 2687.0 MHz at 0.5 V. Every code falls from the 0.4 V level up at tt, from 0.5 V up at ss_cold and ff_cold,
and over the whole range at ss_hot. If your PLL's loop assumes a falling frequency, choose the code that brings
VTUNE between 0.55 and 1.5 V. Over that range the frequency falls by at least 15.4 MHz/V between adjacent levels
(ss_cold, code 7, 0.55 to 0.6 V), and the bands still cover 2.36 to 2.52 GHz with a margin of at least 9.96 MHz
(ss_hot, where the band tops lie at 0.3 V and are lost below 0.55 V). Rows of the project's own hold the least
fall at 15 MHz/V or more and the margin at 0 or more at every corner.

For the loop's design, the tuning gain over VTUNE 0.55 to 1.5 V spans the range below, read between adjacent levels
of the staircase (0.05 V at the bottom, 0.1 V elsewhere). The least is always code 7 and the most code 0, so the
gain varies by up to 11 times over the bands.

.. list-table::
   :header-rows: 1

   * - Kvco, falling slope (``tuning`` bench, extracted core)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Least (MHz/V)
     - 29.0 (1.4 to 1.5 V)
     - 15.4 (0.55 to 0.6 V)
     - 18.4 (1.4 to 1.5 V)
     - 27.1 (0.55 to 0.6 V)
   * - Most (MHz/V)
     - 156.2 (0.9 to 1.0 V)
     - 170.1 (1.0 to 1.1 V)
     - 132.2 (0.8 to 0.9 V)
     - 174.6 (1.0 to 1.1 V)

.. list-table::
   :header-rows: 1

   * - Figure (``tuning`` bench, extracted core)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Coverage margin, VTUNE 0.3 to 1.5 V (MHz)
     - 19.8
     - 19.2
     - 15.4
     - 23.3
   * - Coverage margin, VTUNE 0.55 to 1.5 V (MHz)
     - 17.9
     - 19.1
     - 9.96
     - 23
   * - Least fall with VTUNE between adjacent levels, 0.55 to 1.5 V (MHz/V)
     - 29.0
     - 15.4
     - 18.4
     - 27.1
   * - Lowest level from which every code falls (V)
     - 0.4
     - 0.5
     - 0.3
     - 0.5

Model
-----

``model/vco.va`` is a Verilog-A model of the macro's frequency for PLL and system simulation. ``make build``
compiles it with OpenVAF into ``build/model/vco.osdi``, which ngspice loads with ``osdi``. Its ports are vdd, vss,
vtune, code0, code1, code2 and freq, and freq is a voltage of 1 V per GHz. The tank capacitance is the sum of its
fixed, bank and varactor parts and a supply term, and the frequency follows from the coil:

.. math::

   C = c_\mathrm{fixed} + c_\mathrm{lsb}\,\mathrm{CODE} + c_\mathrm{var}\,s(V_\mathrm{tune}; v_\mathrm{mid}, v_\mathrm{slope})
       + c_\mathrm{acc}\,\bigl(1 - s(V_\mathrm{tune}; v_\mathrm{acc}, v_\mathrm{acc,slope})\bigr)
       + c_\mathrm{supply}\,(V_\mathrm{DD} - 1.8\ \mathrm{V})

   s(V; v_0, w) = \tfrac{1}{2}\bigl(1 + \tanh((V - v_0)/w)\bigr), \qquad f = \frac{1}{2\pi\sqrt{L C}}, \quad L = 4\ \mathrm{nH}

The ``model`` bench fits it at each corner from the running macro (extracted core): a transient of code 0 and of
code 7 at 1.8 V with Vtune stepped through 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4 and 1.5 V, and code 0 at Vtune 1.0 V at
1.7 and 1.9 V for the supply term. It then runs every code at Vtune 0.5, 0.9 and 1.3 V at the corner's own supply,
which the fit never sees, and code 3 at Vtune 0.9 V at the other end of the supply range (1.9 V at the 1.7 V
corners, 1.7 V at tt and ff_cold), which is held out of the fit as well. The characterisation uses the
oscillating core, because the small-signal resonance at bias sits 5 to 7% below the running frequency.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Largest error at the check points, every code, own supply (%)
     - 0.109
     - 0.147
     - 0.103
     - 0.112
   * - Error at the held-out supply point (%)
     - 0.046
     - 0.104
     - 0.030
     - 0.021
   * - c_fixed (fF)
     - 885.6
     - 858.8
     - 920.7
     - 854.5
   * - c_lsb (fF)
     - 42.8
     - 49.7
     - 49.0
     - 36.7
   * - c_var (fF), v_mid (V), v_slope (V)
     - 96.8, 0.96, 0.42
     - 115.7, 1.06, 0.46
     - 99.2, 0.82, 0.44
     - 98.6, 1.06, 0.40
   * - c_acc (fF), v_acc (V), v_acc,slope (V)
     - 19.8, 0.20, 0.25
     - 45.6, 0.25, 0.35
     - 19.2, 0.30, 0.40
     - 14.1, 0.35, 0.15
   * - c_supply (fF/V)
     - -0.29
     - -0.57
     - 0.28
     - -0.81

The varactor parameters describe the curve's shape rather than the device, where its two steps overlap. Use the
model for Vtune within 0.3 to 1.5 V only.

The plot shows the model's curves of every code over Vtune at each corner, with the transistor points of the same
run, made by ``scripts/model_curves.py`` from the ``model`` runs named above (``make plots``).

.. image:: model_tuning.png

``make model-curves`` fits the model at each corner and sweeps every code over Vtune in 10 mV steps, a record too
long for CI. Its run on commit e3575e2, with the bias before it rode the supply, gave the figures below (model). It
was not rerun with the present bias, whose ``tuning`` figures on the transistors are given above. A negative least slope means that the
frequency rises with Vtune somewhere, which is a failure for a PLL that expects a falling curve, and it is found
at every corner but ss_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Coverage margin over 2.36 to 2.52 GHz, Vtune 0.3 to 1.5 V (MHz)
     - 19.0
     - 17.5
     - 14.9
     - 23.6
   * - Least overlap of adjacent bands (MHz)
     - 34.1
     - 28.8
     - 23.4
     - 44.8
   * - Falling slope, least and most (MHz/V)
     - -17, 158
     - -72, 172
     - 12, 138
     - -53, 174
   * - Vtune from which every code falls (V)
     - 0.38
     - 0.51
     - 0.30
     - 0.48
   * - Coverage margin, Vtune 0.55 to 1.5 V (MHz)
     - 17.2
     - 17.4
     - 10.4
     - 23.2

Phase noise
-----------

Phase noise is estimated, not simulated. The ``phasenoise`` bench applies Leeson's formula to the core at bias with
code 3 and Vtune 0.9 V. The noise factor comes from ``.noise`` at the small-signal resonance, referred to the tank's
loss conductance, the loaded Q from the tank's admittance with the pair and loads present, the carrier and amplitude
from a short transient, and the flicker corner is the pair's drain-noise corner.

The tail current moves the frequency through the amplitude, by K, so the tail's noise at the offset is frequency
noise and adds (K i)^2 / (2 fm^2). The bench takes K from two runs with the pair's current raised and lowered by
20 uA against a twin, and the tail current's noise i at 1 MHz from ``.noise`` at the tail output. That noise
includes the bench's reference sink, a cascoded NMOS mirror of 20 uA (0.40 to 0.43 nA/rtHz at 1 MHz into the tail
through the macro's mirror), which stands for your reference. The stretch row judges the estimate with it, and the
table also gives the estimate with a noiseless reference.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Phase noise at 1 MHz offset, estimate with the reference's noise (dBc/Hz)
     - -114.6
     - -101.1
     - -105.1
     - -118.7
   * - The same with a noiseless reference (dBc/Hz)
     - -116.7
     - -104.9
     - -108.7
     - -119.0
   * - Leeson terms alone (dBc/Hz)
     - -118.9
     - -119.4
     - -118.2
     - -119.2
   * - Tail term, with and without the reference's noise (dBc/Hz)
     - -116.6, -120.7
     - -101.2, -105.0
     - -105.3, -109.2
     - -128.9, -133.2
   * - K, frequency per uA of tail current (kHz/uA)
     - -3.9
     - +23.3
     - -14.0
     - -1.0
   * - Tail current noise at 1 MHz, with and without the reference (nA/rtHz)
     - 0.537, 0.335
     - 0.527, 0.339
     - 0.551, 0.349
     - 0.521, 0.319
   * - Loaded Q
     - 7.07
     - 7.17
     - 7.25
     - 6.38
   * - Signal power in the tank loss (dBm)
     - -0.60
     - -0.38
     - -1.56
     - 0.39
   * - Noise factor
     - 3.33
     - 3.77
     - 2.97
     - 3.67
   * - Flicker corner (kHz)
     - 351
     - 480
     - 279
     - 433

The stretch goal of -110 dBc/Hz is met at tt and ff_cold and missed at ss_cold and ss_hot, where K is largest.
The filter resistor gives 27 to 31% of the tail's noise, the reference sink 58 to 62% and the reference diode
about 10%. K changes along the tail current (at tt from about 0 to -8.6 kHz/uA over 1% of the tail), and the table
gives its mean over the two directions.

Treat the estimate as indicative only. The pair's noise at bias overstates its noise in switching operation. AM-to-PM
conversion of the tank's own noise through the varactors is missed, and so is the reference's noise on the bank bias
and on the buffer's and detector's currents. The loaded Q is taken at the small-signal resonance, 5 to 7% below the
running frequency.

Sequencer
---------

The sequencer is placed and routed with the stock OpenROAD flow on sky130hd (``flow/run.sh``), in a 60 x 60 um die
with a 49 x 49 um core. It holds 21 flip-flops, among them the two-flop synchronisers of EN and amp_ok and a
two-flop copy of en_core that judges each flag sample against the core's state when it was taken. It is timed at
40 MHz at the slow corner (ss, 1.60 V, 100 C) and the fast corner (ff, 1.95 V, -40 C), with a 5% early and late
derate. It routes with no DRC or antenna violation, and its worst slack is 4.22 ns for setup and 0.16 ns for hold
(``flow`` in the sign-off run of commit ed8f8c8). A self-checking bench around a behavioural model of the macro (31 cases, two
parameter sets) and a reset test in Icarus pass with no failure and no unknown output.

Layout
------

The core is 11,308 um2. The pair is interdigitated in one n-well on cs, the varactors and every bank bit are
mirrored about the axis between tp and tn, and the tank runs on metal 5 to ports on the north edge, with cs between
them. Each tank side carries about 215 fF of wiring in the extraction, 106 fF of it to cs. The picture is made by
``scripts/layout_png.py`` from the GDS that ``layout/vco_core.tcl`` writes.

.. image:: vco_core_layout.png

Wake-up
-------

The tank envelope while the macro wakes at tt, from the ``wake`` run named above (extracted core), made by
``scripts/plots.py``.

.. image:: wake_tt.png

Limits of use
-------------

Keep VTUNE at or below 1.5 V. With VTUNE at 1.5 V the varactor oxide sees up to 1.935 V at the four corners with
an exact 20 uA reference (ff_cold, code 7), and up to 1.940 V with the reference 5% high, against 1.95 V. The design
aimed for 30 mV of margin at 20 uA and has 15 mV, because code 7 keeps the tail current that start-up at ss_hot
needs. This aim is on the open list. Half the peak-to-peak tank swing with code 0 at VTUNE 1.5 V is 0.437 V at
ss_cold and 0.438 V at ff_cold and at most 0.441 V at the cold crossed corners, under the 0.45 V a side aimed for earlier.

A band code step from 0 to 7 while running leaves the tail further from its settled value 100 ns later than a step
from 3 to 4 (``make codestep-wide``, outside CI, on commit 652ba38 with a 5 ps step):

.. list-table::
   :header-rows: 1

   * - Figure (``make codestep-wide``)
     - ss_hot
     - ff_cold
   * - Tail dip, share of settled (%)
     - 80.8
     - 79.5
   * - Tail 100 ns after the step, share of settled (%)
     - 105.79 (the row in that target allows 105)
     - 104.84

The core has no fixed tank capacitance left in reserve, so any wiring that you add between the core's edge and the
coil, buffer or detector beyond about 8 fF a side lowers the bands and the coverage margin (15 MHz at ss_hot).

The filtered tail gate and the cascode gates must see almost nothing but VDD. A wire capacitance of 15 fF from
the tail gate to the substrate costs about 9 degrees in the rail step at ss_cold, so the drawn bias routes these
nets over n-well or metal tied to VDD.

What was not verified
---------------------

The coil is a lumped model with a Q of 10, and Magic extracts no inductance and, here, no wire resistance. The bias,
buffer and detector were simulated as schematics, not layouts. Phase noise is an estimate from ``.noise`` at bias,
not a simulation of the running oscillator. The model was checked against the transistors at each corner's own
supply and at one held-out supply point, at 25 points a corner, and its supply term rests on two runs a corner.
The rail step was run at the 2.44 GHz trim at tt, ss_cold, ss_hot and ff_cold and at one neighbouring band at
ss_cold and ss_hot, with a 1 ns edge of 100 mV only. No sign-off bench runs ff at 1.9 V and 105 C, where the static
slope exceeds 2.8 MHz/V and the rail step exceeds 10 degrees. A ``signoff sim`` of the ``pushing`` bench on commit
76adbe2, with that corner (resistance and capacitance low) added to its corners, trimmed code 3 at VTUNE 0.6125 V
and gave a static slope of 4.48 MHz/V and a step from 1.9 to 1.8 V of 21.4 degrees and 0.598 MHz 20 ns after the
edge (extracted core). The static slope at ss_cold is not settled within the
227 ns runs. The code step from 0 to 7 was run at ff_cold and ss_hot only, outside CI, before the code-step bench moved to a 10 ps step. The detection delay of a loss of amplitude
follows from the detector's sizes and was not simulated.
