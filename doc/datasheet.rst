2.4 GHz LC VCO macro datasheet
==============================

The macro is an LC oscillator for 2.36 to 2.52 GHz on SKY130, with a coarse 3-bit band code, a fine tuning
voltage, a CML output for the PLL's divider and a sequencer that powers it up from one enable. Its tail current is
filtered and referenced to the supply, so the frequency moves by about 1 MHz per volt of the shared 1.8 V rail.

Every figure below comes from ngspice with the kit's models, in the sign-off run named with each table. The core
(pair, varactors, bank) is the layout drawn in Magic and extracted with its capacitance; the bias, buffer and
detector are schematics with estimated wire loads, and the coil is a lumped model.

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
     - sequencer clock (40 MHz), reset, enable
   * - READY
     - out
     - 1.8 V CMOS
     - amplitude valid
   * - OUTP, OUTN
     - out
     - CML, about 1.1 to 1.6 V peak-to-peak differential
     - to the divider

Normal operation
----------------

You raise EN and keep CLK running. The sequencer enables the bias and closes the settle switch across the
filter resistor, enables the core 12 cycles later, opens the settle switch 4 cycles after that, and raises READY
once it has seen the amplitude flag low and then high for 4 cycles in a row. READY comes about 560 ns after EN.
EN low powers every block down on the next synchronised edge. The reference must be present whenever EN is high.

The reference is assumed to come from a cascoded sink of 8 MOhm or more that stays within 1% of 20 uA down to
0.3 V on the pin. A plain NMOS sink of lower output resistance moves the reference with VDD and adds to the pushing.

The tail current follows the band code, from 1.78 mA at code 0 to 2.088 mA at code 7 in steps of 44 uA, so that
the tank amplitude is nearly the same in every band. When you step the code from 3 to 4 while the macro runs,
the tail current dips briefly to 73 to 84% of its new value, and 100 ns after the step it is within 0.3% of
its mean 170 to 190 ns after the step.
Allow about 0.5 us after a larger code step before you judge the frequency, because the filtered tail gate
settles with the filter's time constant (this figure is a hand estimate, not a bench). READY stays high through a
code step, and once raised it stays high until EN falls.

Figures by corner
-----------------

From the sign-off run of ``.ci/run`` on commit aa5762b, with the extracted core. Corners: tt (1.8 V, 27 C), ss_cold
(1.7 V, -40 C, resistance and capacitance high), ss_hot (1.7 V, 105 C, high), ff_cold (1.9 V, -40 C, low).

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
     - 2.38
     - 0.06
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
   * - Amplitude within 10% of final after EN (ns)
     - 407.5
     - 406.5
     - 410
     - 406
   * - Tail current at code 7, after wake-up (mA)
     - 2.09
     - 2.10
     - 2.10
     - 2.08
   * - Power-down current at 105 C and 1.9 V (uA)
     - 0.075
     - 0.016
     - 0.016
     - 0.447

With device mismatch (8 samples at tt), the amplitude at READY was 99.86 to 100.34% of final and the wake-up
settled within 405 to 408 ns.

At the crossed corners that ``signoff/vco_crossed.toml`` holds (ss at -40 C and 1.9 V, ff at 105 C and 1.7 V, ss
with passives low and ff with passives high at both temperature ends, tt at -40 C and 105 C), the least start-up
loop gain is 2.062 (ff, 1.9 V, 105 C, passives high), the least swing 1.127 Vppd and the largest oxide voltage
1.945 V, from the same run.

Layout
------

The core is 11,308 um2 (vco_core.area_um2 of the same run). The pair is interdigitated in one n-well on cs, the
varactors and every bank bit are mirrored about the axis between tp and tn, and the tank runs on metal 5 to ports
on the north edge, with cs between them. Each tank side carries about 215 fF of wiring in the extraction, 106 fF of
it to cs. The picture is made by ``scripts/layout_png.py`` from the GDS that ``layout/vco_core.tcl`` writes.

.. image:: vco_core_layout.png

Tuning
------

The bands of the eight codes over VTUNE 0.3 to 1.5 V overlap by at least 25 MHz and cover 2.36 to 2.52 GHz at
every corner, on the extracted core. The plot is made by ``scripts/plots.py`` from the same run.

.. image:: tuning_bands.png

Wake-up
-------

The tank envelope while the macro wakes at tt, from the same run (extracted core), made by ``scripts/plots.py``.

.. image:: wake_tt.png

Limits of use
-------------

Keep VTUNE at or below 1.5 V. With VTUNE at 1.5 V the varactor oxide sees up to 1.942 V at the four corners and
1.945 V at the crossed corners, against 1.95 V. Half the peak-to-peak tank swing there reaches 0.463 V at ss_cold
and 0.468 V at the coldest crossed corners, above the 0.45 V a side that the design aimed for; this is on the
open list.

The coil is a lumped model with a Q of 10, and Magic extracts no inductance and, here, no wire resistance. The
core has no fixed tank capacitance left in reserve, so any wiring that you add between the core's edge and the
coil, buffer or detector beyond about 8 fF a side lowers the bands and the coverage margin (15 MHz at ss_hot).
The Verilog-A model, the phase-noise estimate, the sequencer's own bench and its flow are not built yet.
