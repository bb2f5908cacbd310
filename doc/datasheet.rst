2.4 GHz LC VCO macro datasheet
==============================

The macro is an LC oscillator for 2.36 to 2.52 GHz on SKY130, with a coarse 3-bit band code, a fine tuning
voltage, a CML output for the PLL's divider and a sequencer that powers it up from one enable. A PMOS
cross-coupled pair drives a centre-tapped coil, with inversion-mode varactors and a switched MIM bank across the
tank. Its tail current is mirrored from a 20 uA reference through an RC filter whose capacitor returns to VDD, and
it is cascoded, so the frequency moves by at most 3.5 MHz per volt of the shared 1.8 V rail.

Every transistor figure below comes from ngspice with the kit's models. The core (pair, varactors, bank) is the
layout drawn in Magic and extracted with its capacitance. The bias, buffer and detector are schematics with
estimated wire loads, and the coil is a lumped model. Model figures come from the Verilog-A model, and the phase
noise is an estimate. Unless a table says otherwise, the figures come from ``signoff run`` of every configuration
in ``signoff/`` on commit e3575e2.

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
     - 0.3 to 1.5 V, driven through about 10 kOhm or less
   * - CLK
     - 40 MHz while EN is high
   * - Load on OUTP, OUTN
     - the PLL divider's input, as the bench divider load

A plain NMOS reference sink of lower output resistance moves the reference with VDD and adds to the pushing.

Normal operation
----------------

You raise EN and keep CLK running. The sequencer enables the bias and closes the settle switch across the
filter resistor, enables the core 12 cycles later, opens the settle switch 4 cycles after that, and raises READY
once it has seen the amplitude flag low and then high for 4 cycles in a row. READY comes 561 to 586 ns after EN.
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
   * - READY rises
     - after the amplitude flag has been seen low and then high for 4 cycles, and not before settle falls

READY is a level that says the tank amplitude is above the detector's trip. If the amplitude falls below the trip
while the macro runs, READY falls within four clock edges (100 ns) of the flag, and rises again once the flag has
been high for 4 cycles in a row. The bias and core stay enabled through a loss. The detector's hold node falls at
most 16 mV/ns, so a complete loss of amplitude reaches the flag after about 20 ns, and a loss shorter than about
10 ns is not reported. The comparator has no hysteresis, so an amplitude that sits at the trip can make READY
pulse. You should treat any fall of READY as a loss of the clock until READY has stayed high again, or cycle EN.

The tail current follows the band code, from 1.78 mA at code 0 to 2.088 mA at code 7 in steps of 44 uA, so that
the tank amplitude is nearly the same in every band. When you step the code from 3 to 4 while the macro runs, the
tail current dips for a few nanoseconds to 73 to 84% of its new value, and 100 ns after the step it is within 0.3%
of its mean 170 to 190 ns after the step. A step from code 0 to 7 dips it to 63% (ff_cold) and 80% (ss_hot), and it
is within 1.5% 100 ns later (``make codestep-wide``). The amplitude flag stays high through both steps, so READY
stays high. Allow about 0.5 us after a large code step before you judge the frequency, because the filtered tail
gate settles with the filter's time constant (a hand estimate, not a bench).

Figures by corner
-----------------

Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, resistance and capacitance high), ss_hot (1.7 V, 105 C, high),
ff_cold (1.9 V, -40 C, low). Every figure in this table is from the extracted core, in the sign-off run named
above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Band top, code 0 at Vtune 0.3 V (MHz)
     - 2654
     - 2681
     - 2589
     - 2704
   * - Band bottom, code 7 at Vtune 1.5 V (MHz)
     - 2229
     - 2202
     - 2158
     - 2298
   * - Least overlap of adjacent bands (MHz)
     - 35.4
     - 25.3
     - 25.7
     - 41.6
   * - Coverage margin over 2.36 to 2.52 GHz (MHz)
     - 19.1
     - 15.4
     - 15.0
     - 20.8
   * - Pushing at 2.44 GHz, VDD 1.7 to 1.9 V (MHz/V)
     - 0.29
     - 3.47
     - 2.37
     - 0.05
   * - Code and Vtune found for 2.44 GHz
     - 3, 0.98 V
     - 3, 1.06 V
     - 2, 0.73 V
     - 5, 0.85 V
   * - Output swing, code 0 at 0.3 V and code 7 at 1.5 V (Vppd)
     - 1.44, 1.41
     - 1.71, 1.66
     - 1.57, 1.48
     - 1.19, 1.18
   * - Tank amplitude per side, code 0 at 0.3 V, code 7 at 1.5 V, code 0 at 1.5 V (V)
     - 0.454, 0.415, 0.440
     - 0.477, 0.420, 0.463
     - 0.420, 0.367, 0.407
     - 0.474, 0.454, 0.460
   * - Worst varactor oxide voltage (V)
     - 1.928
     - 1.941
     - 1.899
     - 1.942
   * - Supply current while oscillating, code 0 at 0.3 V and code 7 at 1.5 V (mA)
     - 3.58, 3.88
     - 3.67, 3.96
     - 3.65, 3.95
     - 3.44, 3.74
   * - Start-up loop gain, code 7 at 1.5 V and code 0 at 0.3 V
     - 2.68, 3.08
     - 3.17, 3.75
     - 2.22, 2.68
     - 3.04, 3.33
   * - Filter time constant (ns)
     - 102.8
     - 118.5
     - 121.7
     - 85.8
   * - READY after EN (ns)
     - 561
     - 561
     - 586
     - 561
   * - Amplitude at READY, share of final (%)
     - 100.24
     - 100.37
     - 100.05
     - 100.26
   * - Amplitude within 10% of final after EN (ns)
     - 407.5
     - 406.5
     - 410
     - 406
   * - Power-down current at 105 C and 1.9 V (uA)
     - 0.075
     - 0.016
     - 0.016
     - 0.447
   * - Tail dip on a code step from 3 to 4 (%)
     - 77.8
     - 84.4
     - 81.7
     - 72.6

With device mismatch (8 samples at tt), the amplitude at READY was 99.86 to 100.34% of final. When a bench load
across the tank keeps the core from starting, READY stays low at every corner.

At the crossed corners that ``signoff/vco_crossed.toml`` holds (ss at -40 C and 1.9 V, ff at 105 C and 1.7 V, ss
with passives low and ff with passives high at both temperature ends, tt at -40 C and 105 C), the least start-up
loop gain is 2.062 (ff, 1.9 V, 105 C, passives high), the least swing 1.127 Vppd and the largest oxide voltage
1.945 V, from the same run.

Frequency against supply
------------------------

With the code and Vtune set to 2.44 GHz at each corner, the frequency moves by at most 0.55 MHz between 1.7 and
1.9 V (ss_cold, where it rises with VDD). At ss_hot it falls with VDD by 0.43 MHz, and at tt and ff_cold it moves by
less than 0.06 MHz. The plot is made by ``scripts/plots.py`` from the sign-off run (extracted core).

.. image:: pushing.png

Tuning
------

The bands of the eight codes over VTUNE 0.3 to 1.5 V overlap by at least 25 MHz and cover 2.36 to 2.52 GHz at
every corner, on the extracted core. The plot is made by ``scripts/plots.py`` from the sign-off run.

.. image:: tuning_bands.png

Below about 0.5 V on VTUNE the frequency rises with VTUNE before it falls, because with VTUNE that low the tank's
positive peaks pass the varactor's n-well and its accumulation capacitance returns. The ``tuning`` bench holds each
code at 14 levels of VTUNE from 0.3 to 1.5 V (0.1 V apart, with 0.55 V added), on the macro with the core drawn and
extracted, every other block as its schematic and the coil lumped. At ss_cold, code 0 runs at 2680.2 MHz at 0.3 V
and 2688.6 MHz at 0.5 V. Every code falls from the 0.4 V level up at tt, from 0.5 V up at ss_cold and ff_cold,
and over the whole range at ss_hot. The model (below) places the turn at 0.38 V at tt, 0.51 V at ss_cold and
0.48 V at ff_cold. If your PLL's loop assumes a falling frequency, choose the code that brings VTUNE between 0.55
and 1.5 V. Over that range the frequency falls by at least 15.2 MHz/V between adjacent levels (ss_cold, code 7,
0.55 to 0.6 V), and the bands still cover 2.36 to 2.52 GHz with a margin of at least 9.7 MHz (ss_hot, where the
band tops lie at 0.3 V and are lost below 0.55 V).

.. list-table::
   :header-rows: 1

   * - Figure (``tuning`` bench, extracted core)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Coverage margin, VTUNE 0.3 to 1.5 V (MHz)
     - 19.4
     - 18.4
     - 15.0
     - 23.0
   * - Coverage margin, VTUNE 0.55 to 1.5 V (MHz)
     - 17.5
     - 18.3
     - 9.7
     - 22.6
   * - Least fall with VTUNE between adjacent levels, 0.55 to 1.5 V (MHz/V)
     - 29.2
     - 15.2
     - 18.3
     - 27.4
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
code 7 with Vtune stepped through 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4 and 1.5 V, and two runs at 1.7 and 1.9 V for the
supply term. It then runs every code at Vtune 0.5, 0.9 and 1.3 V, which the fit never sees, and compares the
compiled model with the transistors there. The characterisation uses the oscillating core, because the small-signal
resonance at bias sits 5 to 7% below the running frequency.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Largest error at the held-out points, every code (%)
     - 0.090
     - 0.132
     - 0.087
     - 0.098
   * - c_fixed (fF)
     - 887.7
     - 855.8
     - 751.2
     - 850.6
   * - c_lsb (fF)
     - 42.6
     - 49.8
     - 48.4
     - 36.8
   * - c_var (fF), v_mid (V), v_slope (V)
     - 95.3, 0.96, 0.42
     - 117.1, 1.06, 0.48
     - 273.7, 0.66, 0.48
     - 104.1, 1.06, 0.44
   * - c_acc (fF), v_acc (V), v_acc,slope (V)
     - 15.9, 0.25, 0.25
     - 47.5, 0.25, 0.35
     - 189.7, 0.55, 0.45
     - 24.0, 0.30, 0.25
   * - c_supply (fF/V)
     - -0.03
     - -2.18
     - 1.18
     - -0.46

At ss_hot the two varactor steps overlap and partly cancel, so their parameters there describe the curve's shape,
not the device. Use the model for Vtune within 0.3 to 1.5 V only.

The plot shows the model's curves of every code over Vtune at each corner, with the transistor points of the same
run, made by ``scripts/model_curves.py`` from the sign-off run (``make plots``).

.. image:: model_tuning.png

``make model-curves`` fits the model at each corner and sweeps every code over Vtune in 10 mV steps, a record too
long for CI. Its run on commit e3575e2 gave the figures below (model). A negative least slope means that the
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

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Phase noise at 1 MHz offset, estimate (dBc/Hz)
     - -119.0
     - -119.5
     - -118.3
     - -119.3
   * - Loaded Q
     - 7.04
     - 7.14
     - 7.23
     - 6.33
   * - Signal power in the tank loss (dBm)
     - -0.32
     - -0.06
     - -1.28
     - 0.67
   * - Noise factor
     - 3.40
     - 3.86
     - 3.05
     - 3.74
   * - Flicker corner (kHz)
     - 358
     - 492
     - 284
     - 442

Treat the estimate as indicative only. The pair's noise at bias overstates its noise in switching operation. The
tail's noise is common mode at bias, so its conversion into phase noise around the carrier is missed, and so is any
AM-to-PM conversion through the varactors. The loaded Q is taken at the small-signal resonance, 5 to 7% below the
running frequency.

Sequencer
---------

The sequencer is placed and routed with the stock OpenROAD flow on sky130hd (``flow/run.sh``), in a 60 x 60 um die
with a 49 x 49 um core at 38% utilisation. It holds 125 standard cells (17 flip-flops, 66 logic gates, 8 port
buffers and 4 clock buffers), with tap cells and fill. It is timed at 40 MHz at the slow corner (ss, 1.60 V,
100 C) and the fast corner (ff, 1.95 V, -40 C), with a 5% early and late derate. It routes with no DRC or antenna
violation, and its worst slack is 4.38 ns for setup and 0.16 ns for hold. EN and amp_ok are asynchronous and each
passes a two-flop synchroniser. A self-checking bench around a behavioural model of the macro (26 cases, two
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

The tank envelope while the macro wakes at tt, from the sign-off run (extracted core), made by
``scripts/plots.py``.

.. image:: wake_tt.png

Limits of use
-------------

Keep VTUNE at or below 1.5 V. With VTUNE at 1.5 V the varactor oxide sees up to 1.942 V at the four corners and
1.945 V at the crossed corners, against 1.95 V. Half the peak-to-peak tank swing there reaches 0.463 V at ss_cold
and 0.468 V at the coldest crossed corners, above the 0.45 V a side that the design aimed for. This is on the
open list.

The core has no fixed tank capacitance left in reserve, so any wiring that you add between the core's edge and the
coil, buffer or detector beyond about 8 fF a side lowers the bands and the coverage margin (15 MHz at ss_hot).

What was not verified
---------------------

The coil is a lumped model with a Q of 10, and Magic extracts no inductance and, here, no wire resistance. The bias,
buffer and detector were simulated as schematics, not layouts. Phase noise is an estimate from ``.noise`` at bias,
not a simulation of the running oscillator. The model was checked against the transistors at 1.8 V only, at 24
held-out points a corner (every code at Vtune 0.5, 0.9 and 1.3 V), and its supply term rests on two runs a corner. The code step from 0 to 7 was run at ff_cold and ss_hot only,
outside CI, and the detection delay of a loss of amplitude follows from the detector's sizes and was not
simulated.
