Design notes
============

Each note below is a failure met while the macro was built, with its cause and the fix that was made. Figures
come from ngspice simulations with the kit's models, of the schematic unless a note says that the core was the
extracted layout.

Tank amplitude above the oxide limit
------------------------------------

With the planned 2.7 mA tail, the tank swung 0.54 to 0.61 V peak per side at the typical corner and 0.645 V at
ff_cold with code 0 and Vtune at 1.5 V, which puts 2.15 V across the varactor oxide. The plan took the amplitude
as (2/pi) I R, which gives about 0.33 V with the small-signal tank resistance. The pair's wells and the cascode's
drain put a large capacitance on cs, so the pair conducts in short pulses near the tank peaks and the fundamental
of its current is well above (2/pi) I. The coil's parallel resistance also grows as f squared, so the highest band
at ff_cold gives the most swing.

The tail was lowered to 2.0 mA and the pair widened from 512 to 768 um, which loads the tank in triode at the
peaks and trims the ff_cold swing by about 6% at the same loop gain. The fixed MIM was cut from 14 x 14 to
7.3 x 7.3 um to make room for the pair's capacitance. This is a compromise that is still open. At ff_cold, code 0
and Vtune 1.5 V the tank reaches 0.477 V per side, 1.955 V on the oxide against 1.95 V, while the start-up loop
gain at ss_hot is 2.04 against its limit of 2. The amplitude limit alone needs about 1.6 mA, which gives a loop
gain of 1.79. The tail now follows the band code (see below), which closes this note.

Cascode opening kicks the tail current
--------------------------------------

When en_core released the cascode gate, the tail left the triode region and pulled its own gate down through its
gate-drain capacitance. The tail current overshot to 134 to 145% of final. A capacitor of about 64 fF from the
tail gate to a copy of en_core delayed by a poly resistor (about 10 ns) now cancels most of that charge, and the
settle switch, still closed at that time, absorbs the rest.

Power-down pull-ups leaked into the bias
----------------------------------------

With L = 0.15 um, the pull-ups that hold the reference and tail gates at VDD in power-down leaked about 30 nA
into those gates at ss_hot and 1.9 V while enabled. That moved the tail current with the supply by 1.25%. The
pull-ups now use L = 0.5 um.

Reference sink out of compliance
--------------------------------

The IREF pin sits a PMOS diode and its replica cascode below VDD, only 0.41 V at ss_cold and 1.7 V. The first
bench sink, a cascode biased by two stacked diodes, delivered 3% less there and moved with the pin, which is with
VDD. The sink is now a wide-swing cascode (20/2 mirror, 20/1 cascode) that holds 20 uA within 1% down to 0.3 V
at every corner, with an output resistance of 8 MOhm or more.

Sequencer counted every clock edge twice
----------------------------------------

In the first cosimulation, en_core rose 6 cycles after en_bias instead of 12. When ngspice rejects a time step
just after a digital event, d_cosim passes the same clock edge to Icarus a second time, and Icarus cannot step
back. The cosimulation wrapper now drops a rising clock edge that comes within 1 ns of the last one it passed.
The product's sequencer is unchanged.

Tank started before the kick
----------------------------

With a 50 ps maximum time step in the wake bench, the differential tank voltage grew from solver residue (about
1e-15 V) at a time constant of 0.7 ns and reached full swing 30 ns before the kick, so the 1 mV kick did not set
the start. With a 1 ns maximum step (the oscillation still forces fine steps once it runs), the residue stayed
near 1e-13 V until the kick. The bench prints the differential voltage just before the kick so that a start from
residue is seen.

De-Q branch lost too much
-------------------------

A MIM in series with res_high_po across each tank side was tried to flatten the tank resistance over the band.
Its loss at 2.13 GHz was larger than planned and cut the ss_hot loop gain to 1.08 with an earlier, smaller pair.
It was removed.

Wake bench slower than planned
------------------------------

One wake run took about 5 CPU minutes against the 1.5 minutes planned. About 115 MOSFETs cost 0.8 ms of model
evaluation per Newton iteration, and the 1 us of oscillation after the kick needs about 60,000 time points at
roughly 30 a cycle. A looser relative tolerance (3e-3) cut the iterations by 30% and was not adopted, because the
amplitude is the figure under test.

The record now ends at 1.1 us (EN plus 1.05 us) instead of 1.4 us, and the final amplitude is the mean envelope of
its last 50 ns. The wake measurement prints ``final_drift_pct``, the change of the mean envelope between the last
two 50 ns spans, which shows that the amplitude is final when the record ends (-0.004% at tt). One wake run now
takes 2.0 CPU minutes at tt and 2.3 at ss_hot (``signoff sim ... wake --samples 0``), with the tolerances
unchanged. Magic extracts the drawn core as 272 MOSFET fingers; ``scripts/merge_fingers.py`` merges the parallel
fingers into the schematic's 10 devices (summed width, finger count as nf), so the extracted core adds no devices
to the run, and a wake run on it takes 2.4 CPU minutes at tt. The whole of ``.ci/run`` on commit aa5762b, with
the drawn core's configuration, the crossed corners and three planted faults, took 23 minutes on 8 cores and 138
CPU minutes, within the 180 that a 2-core machine allows.

Pushing resolved only 0.1 MHz/V
--------------------------------

The pushing runs printed each frequency with ngspice's ``echo``, which gives six significant digits, so the slope
over 0.1 V steps of VDD was quantised to 0.1 MHz/V. They now write the tank with ``wrdata`` at ten decimals and
measure the crossings in Python, which resolves 1 kHz (0.01 MHz/V). A test measures two records 1 kHz apart and
expects 0.01 MHz/V.

Frequency rounded by ngspice's measure
--------------------------------------

ngspice's ``meas`` keeps its results to seven significant digits whatever ``numdgt`` is, so the first and last
crossing times were rounded to 10 fs. Each frequency carried up to 0.7 kHz of rounding, and the pushing slope up to
0.015 MHz/V. The tuning, osc and pushing benches now write the tank from the settling time on, and
``scripts/vco_measure.py`` interpolates the crossings at full precision. On the same osc record at tt (code 0,
Vtune 1.5 V) Python gives 2547.865569 MHz against 2547.864826 MHz from ``meas``, and rounding the Python crossings
to seven digits gives the ``meas`` figure to 0.04 Hz. The pushing at tt reads 0.2941 MHz/V against 0.2905 before.
Swing, amplitude and oxide figures agree to all six printed digits.

Tail that follows the band
--------------------------

The fixed 2.0 mA tail could not keep the varactor oxide under 1.95 V with code 0 and Vtune at 1.5 V and keep the
start-up loop gain above 2 at ss_hot with code 7, because the largest amplitude and the least loop gain sit at
opposite ends of the band. The tail is now a base of 89 fingers of 20 uA (1.78 mA) plus three legs of 2, 4 and 8
units of 22 uA, each with its own cascode whose gate is switched to the cascode bias by its code bit, so the tail
runs 1.78 mA at code 0 and 2.088 mA at code 7. The leg tail fingers stay on the filtered gate in every state.

Three attempts were recorded on the way. They are listed here because the oxide margin is small.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tail, code 0 and code 7 (mA)
     - Worst oxide, code 0 at 1.5 V (V)
     - Loop gain at ss_hot, code 7
   * - Fixed tail, schematic (earlier run)
     - 2.0 and 2.0
     - 1.955 (ff_cold)
     - 2.04
   * - 92-finger base, 35 uA a code step, schematic
     - 1.84 and 2.085
     - 1.927 (ff_cold)
     - 2.11
   * - The same on the extracted core, fixed MIM removed
     - 1.84 and 2.085
     - 1.953 (ff_cold)
     - 2.23
   * - 89-finger base, 44 uA a code step, extracted core
     - 1.78 and 2.088
     - 1.942 (ff_cold)
     - 2.22

On the extracted core the oxide at ff_cold and Vtune 1.5 V is 1.937 to 1.942 V over all eight codes, because the
step was chosen to keep the amplitude level over the band. Wider bank switches were tried first to lower the tank
loss at code 7. At 1.5 and 2 times the width the loop gain at ss_hot rose by only 1.8% and 2.7%, while the off
switches' capacitance pulled the top of the band down by 49 and 84 MHz, so the widths were kept.

Drawn core lowers the bands
---------------------------

The tank wiring was estimated from the floorplan at 15 to 25 fF a side before the core was drawn. The first
extraction put about 440 fF on each side, mostly strip-to-strip metal in the pair and the fringe of the MIM
cells, which the estimate had left out. After the pair and varactor strips moved to local interconnect
with one gate track per row, tp and tn each carry about 223 fF (215 fF once the fixed MIM was removed), of which
106 fF is to cs and 41 fF across the tank.
That still lowered every resonance by 2.1 to 3.3% against the schematic, more than the 15 MHz of coverage margin.
The fixed MIM (7.3 x 7.3 um, about 112 fF a side) was removed from the schematic and the layout, and the estimated
tank wiring outside the core was cut from 15 fF a side plus 3 fF across to 8 fF a side, because the core now carries
its own. In the sign-off run on commit aa5762b the bands cover 2.36 to 2.52 GHz with 15.0 MHz of margin at
ss_hot, 15.4 at ss_cold, 19.1 at tt and 20.8 at ff_cold. The margin is set by half the least overlap of adjacent
bands, not by the ends of the range. No fixed capacitance is left in reserve, so any later tank wiring must come
out of the pair or the bank.

Amplitude rose on the extracted core
------------------------------------

At the same frequency, the extracted core swings about 6.5% more than the schematic (code 0 at Vtune 1.5 V, ff_cold:
0.473 V against 0.444 V a side with the same tail). The cause was not isolated by simulation. The drawn pair
has its drains on the inner strips, so its drain junctions are about half the schematic's, and the tank couples
106 fF to cs, which changes how the pair's current pulses form.
The base of the tail was lowered from 92 to 89 fingers and the code step raised from 35 to 44 uA, which keeps the
oxide at or under 1.942 V (0.460 V a side at ff_cold) and the loop gain at ss_hot at 2.22.

Drain-outside fault no longer fails start-up
--------------------------------------------

The planted layout fault that exchanges drains and sources in the pair took the loop gain at ss_hot from 2.08 to
1.89 with the fixed 2.0 mA tail. With the code-weighted tail the loop gain at ss_hot is 2.22, and the fault leaves
2.01, which passes. The fault lowers every band by 4 to 5% at ss_hot (code 0 tops out at 2456 MHz, and the
coverage margin falls to -63.8 MHz), so it is now aimed at the coverage row of the macro.
The other layout case, the pair's strips strapped in metal1, adds about 92 fF to each tank side but leaves the
start-up loop gain at 2.17 at ss_hot, so it stays as a listed miss of the core's configuration. It was not run against the
coverage row.

Crossed corners
---------------

Each block's shortest bench was run once outside CI at the corners that the specification's ranges allow but
the four locked corners do not cross: ss at -40 C and 1.9 V, ff at 105 C and 1.7 V, ss with resistors and
capacitors low (-40 C and 105 C at 1.7 V), ff with them high (-40 C and 105 C at 1.9 V), and tt at -40 C and
105 C (``make crossed``, configuration ``signoff/crossed/vco_crossed.toml``). The first pass ran the schematic
of the fixed 2.0 mA tail (startup, bias, osc, powerdown and tuning at every crossing, and wake at four).

One crossing missed a row. At ff with high passives and 105 C the start-up loop gain was 1.931, at code 7 with
Vtune 1.5 V (2.085 GHz). The high capacitance puts the band bottom at its lowest frequency, where the coil's
parallel resistance is lowest, and at ff and 105 C the pair's output conductance is about twice that at ss_hot
(0.94 against 0.44 mS a device), because cs sits only 0.65 V below the tank. Wake still started there (99.8% at
READY). The tank amplitude with code 0 at Vtune 1.5 V was also 0.46 to 0.47 V a side at every -40 C crossing, with
1.9502 V on the oxide at ff with high passives and -40 C. Every other figure held with margin: swing 1.07 Vppd or
more, filter 126 ns or less, power-down 0.17 uA or less, coverage margin 14.9 MHz or more, wake 99.8% at READY and
411 ns or less.

The second pass ran the final design (the code-weighted tail and the extracted core) with startup, bias, osc and
powerdown at the eight crossings. Every row held. The least loop gain is 2.062 at ff with high passives and 105 C,
and the largest oxide voltage is 1.945 V at ss with low passives and -40 C. Half the peak-to-peak swing at code 0
and Vtune 1.5 V still reaches 0.457 to 0.468 V at the cold crossings, above the 0.45 V a side aimed for, while the
oxide stays within 1.95 V, because the negative peak is the smaller one. The start-up, swing and oxide rows are now
held at the eight crossings in CI by ``signoff/vco_crossed.toml``. Tuning and wake were not rerun at the
crossings with the final design.

Filter at its 200 ns limit
--------------------------

``make wake-slowfilter`` adds a bench capacitor from the tail gate to VDD, which brings the filter to its limit,
and reruns wake on the extracted core. With the bias that rides the supply (commit 652ba38) the capacitors are
2.22 pF at ss_cold and 2.06 pF at ss_hot, which give 199.3 and 199.4 ns. Both corners pass: the amplitude at READY
is 100.06% of final at ss_cold and 100.04% at ss_hot, and the amplitude settles within 10% in 388.5 and 396 ns.
The earlier bias needed 1.30 and 1.155 pF and gave 100.2% and 99.8%, 406.5 and 410 ns. The settle switch carries the tail gate through the wake-up, so the slower filter does not show.

Tail dips on a code step
------------------------

The first plan switched each leg's cascode gate through a PMOS alone. The cascode bias sits 0.1 to 0.45 V above
VSS, under a PMOS threshold, so at ss_cold a leg switched on that way would not have conducted. Each leg now has a
transmission gate. The ``codestep`` bench steps the code from 3 to 4 while running, which turns two legs off and
one on at once. It first compared the tail 100 ns later with its mean 170 to 190 ns after the step, which the filter
moves too, so that row could hardly fail. It now compares it with a second run at code 4 from its operating point,
averaged 160 to 180 ns, which is within 0.04% of the value at 400 to 500 ns (checked once at tt, ss_hot and
ff_cold). With the bias that rides the supply (commit 652ba38) the tail 100 ns after the step is 100.71 to 100.89% of
settled, and just after the step it dips to 85.6% (ss_cold) to 90.7% (ss_hot), because the leg gate that turns on
brings its charge from VDD onto the cascode bias. A capacitor on the cascode bias would cure the dip at the cost of a slower
turn-on at en_core, and is not built. READY, which follows the amplitude flag, is not
affected: the flag stays high through the step at every corner (row ``codestep_ready``). ``make codestep-wide``
steps the code from 0 to 7, every leg at once, at ff_cold and ss_hot. With the earlier bias the tail dipped to 63%
and 80% of its later mean and was within 101.4% and 101.3% of it 100 ns after the step. With the bias that rides
the supply (commit 652ba38, against a second run at code 7) it dips to 79.5% and 80.8%, overshoots to 115% and 114%,
and is 104.84% (ff_cold) and 105.79% (ss_hot) of settled 100 ns later. The off legs' drains fall about 0.5 V when
they switch on and pull the tail gate through the longer legs' gate-drain capacitance. The ss_hot figure misses that
target's 105% and is on the open list. The flag stays high.

READY held through a loss of amplitude
--------------------------------------

READY, once raised, stayed high until EN fell, so a tank that stopped or fell below the detector's trip while
running still reported a valid clock to the radio. READY now follows the synchronised amplitude flag. It falls on
the third clock edge after the flag is sampled low and rises again once the flag has been high for 4 cycles in a
row, while the bias and core stay enabled. The sequencer bench loses the amplitude after READY for 1 cycle, for 10
cycles and for good, and the ``codestep_ready`` row checks that a code step from 3 to 4 while running never drops
the flag.

Flow script passed a garbled count
----------------------------------

The detailed router logs its violation count with a trailing full stop ("0."). The first flow script failed on
that in bash arithmetic, but still exited 0 after printing the slacks, even with ``set -e``, because the failure
was inside a command substitution. Every figure is now matched against a numeric pattern before it is printed, and
the script exits 1 on a missing log, count or slack, or on a corner with no timed path.

Model missed the varactor's accumulation
----------------------------------------

The first model took the varactor as one smooth step over Vtune, fitted at 0.3, 0.7, 1.1 and 1.5 V on codes 0
and 7. At ss_cold it missed by 0.73% at the held-out levels, because the frequency is not monotonic there: it rises
from 2680.3 MHz at 0.3 V to 2688.7 MHz at 0.5 V before it falls (code 0). With Vtune that low, the tank's positive
peaks pass the n-well and the varactor's accumulation capacitance returns. Four levels fixed four parameters
exactly, and the fit chose a steep step between the levels. The model now adds a falling step for accumulation and
is fitted at eight levels (0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4 and 1.5 V). The levels 0.5, 0.9 and 1.3 V are held out
for the check on every code. The model then places the turn of the tuning curve at 0.38 V at tt, 0.51 V at
ss_cold and 0.48 V at ff_cold, with none at ss_hot. The circuit is unchanged, and the datasheet tells a PLL to keep
VTUNE between 0.55 and 1.5 V, where the model's bands still cover 2.36 to 2.52 GHz with 10.4 MHz to spare at
ss_hot.

Noise of a fully-on switch
--------------------------

At ff_cold the bank switches that are on, nfet_01v8 with no drain-source voltage, print a NaN thermal noise part
in ``.noise``, because the model's ``ntnoi`` goes negative in some bins, as the kit does for nfet_g5v0d10v5. The
phase-noise script recovers each hidden part from the device's total and fails if it exceeds 1% of the total noise.
At ff_cold it is 0.006%.


Rail step moved the frequency for a filter time
-----------------------------------------------

A 100 mV step of the shared rail with a 1 ns edge, applied by the pushing bench after its trim to 2.44 GHz (up
from 1.7 V at ss_cold and ss_hot, down from 1.8 V at tt and from 1.9 V at ff_cold), moved the frequency far more
than the static slope, and for about the filter's time constant. On commit 4697e21 the phase error 100 ns after
the edge was 26.9 degrees at ss_cold, 17.6 degrees at ss_hot, 3.4 degrees at tt and 2.5 degrees at ff_cold, and the
frequency 20 ns after the edge was off by 0.81, 0.46, 0.10 and 0.07 MHz.

The tail current and the gate-source voltages were probed through the step at ss_cold and ss_hot (transients of
the running macro with the core extracted, outside CI), and the rails of the bias, buffer, detector, code drivers
and bench divider were then stepped one at a time. They showed the following:

- The cascode-bias sinks sat at 0.11 to 0.13 V of drain voltage at ss_cold, at the edge of triode, because the
  cascode gate is VDD less the tail's 0.37 V and a cascode source-gate voltage of 1.19 V. Their current, and with
  it the cascode gate's distance from VDD, followed VDD. The tail's drain-source voltage rose 31 mV for the 100 mV
  step and the tail current rose 0.8 to 0.9% for good.
- The cascode gate lagged a fast edge by 50 to 67 mV, because its capacitance to cs and to the sinks' drains is
  ground-referenced. The tail current spiked by 3.3% (ss_cold) and 2.2% (ss_hot) and the tank amplitude jumped
  2.5 to 3%. The amplitude recovers over 30 to 50 ns and the frequency follows it, by about +0.4 MHz per % of tail
  current at ss_cold (code 3, Vtune 1.04 V) and -1 MHz per % at ss_hot (code 2, Vtune 0.75 V), which is why the two
  corners moved in opposite directions.
- Through the tail's gate-drain capacitance the lag kicked the filtered tail gate by 1.4 mV, which the filter then
  took its time constant to remove.
- The core's bank switches take their gate drive from the code lines, which share the rail. Their on-resistance
  moves with VDD, and so does the frequency: -0.15 MHz for +100 mV at ss_hot (-5 degrees in 100 ns) and +0.065 MHz
  at ss_cold. The buffer, the detector and the divider load each moved it by under 1 degree.
- The kick network, the settle switch and the IREF pin were not separated by simulation. The reference gate
  bumps by about 3 mV at the edge, through the pin's capacitance to ground, and recovers within 10 ns, before the
  filter passes much of it. A 15 fF capacitance from the tail gate to the substrate, added later as a wire
  estimate, cost another 9 degrees at ss_cold, so the filtered node tolerates only a few fF that does not return
  to VDD.

These attempts were recorded at ss_cold and ss_hot (phase 100 ns after the edge, from the same step in a probe
deck):

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - ss_hot
   * - Commit 4697e21
     - 26.5 degrees
     - -17.4 degrees
   * - 2 pF MIM from the cascode gate to VDD, or the reference's cascode on the tail's cascode gate
     - 22.9 and 25.3 degrees
     - -16.1 and -16.9 degrees
   * - Sinks four times wider, cascode-bias resistors 40% shorter
     - 15.8 degrees
     - -23.1 degrees
   * - Sinks cascoded (without and with the 2 pF MIM)
     - 13.3 and 10.8 degrees
     - -21.4 and -19.5 degrees
   * - Low-threshold cascodes, mirrors at L = 0.5 um, no filter MIM, sinks cascoded
     - 11.2 degrees
     - -9.6 degrees
   * - The same with the bank drivers on a filtered supply
     - 8.2 degrees
     - -6.4 degrees

The bias now has low-threshold cascodes (pfet_01v8_lvt, L = 0.35 um) on the tail, the legs and every replica,
which lifts the cascode gates by about 0.45 V at ss_cold and leaves room for cascoded NMOS sinks, whose current no
longer moves with VDD. The tail, legs and mirrors are at L = 0.5 um for a higher output resistance. The filter MIM
is gone: the tail and leg gates, about 2.7 pF that returns to VDD through their sources and n-well, are the filter
capacitor, with 114 squares of res_high_po (100.9 ns at ss_hot). The bank switches are driven by inverters in the
bias whose supply is VDD through about 30 kOhm with 10 pF of NMOS gate to VSS, so a fast rail step reaches them only
slowly. The wire estimates of the filtered and cascode nets return to VDD, because the drawn bias must route them
over n-well or metal tied to VDD. A MIM on the cascode gate cut the first spike but lengthened the error, and is not
used.

With the pushing bench on commit 70457c9 (core extracted, other blocks schematic) the phase error 100 ns after the
edge is 8.87 degrees at ss_cold, 6.70 at ss_hot, 2.58 at tt and 0.27 at ff_cold, and the deviation 20 ns after the
edge is 0.273, 0.210, 0.054 and 0.002 MHz. With an ideal tail current source in place of the bias the same step
still costs 3.2 degrees at ss_cold and 4.0 degrees at ss_hot, which is the share of the bank switches, buffer and
detector. Every figure in this note was read against the frequency before the edge in the same run, which a later
note shows to be wrong by several degrees.

Static pushing still above 2 MHz/V at ss_cold
---------------------------------------------

The static slope over 1.7, 1.8 and 1.9 V fell from 3.47 to 2.19 MHz/V at ss_cold and from 2.37 to 1.48 MHz/V at
ss_hot, and is 0.48 MHz/V at tt and 0.35 MHz/V at ff_cold, against the project's own bound of 2 MHz/V. Part of
the ss_cold figure is not in the bias: with an ideal tail source the frequency still sits 0.09 MHz higher 100 ns
after a 100 mV step, through the bank switches' on-resistance (their driver supply follows VDD once settled), the
buffer and the detector. The rest is the tail-and-cascode stack's output resistance. The cascode's drain, cs, is held by the tank at ground, so the whole step falls on the stack, and a
cascode gain of about 10 leaves about 10 mV of it on the tail, which the reference diode does not see.

These attempts were recorded at ss_cold with the pushing bench's trim (static slope, largest of 1.7 to 1.8 V and
1.8 to 1.9 V):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Static slope at ss_cold
   * - Commit 4697e21
     - 3.47 MHz/V
   * - Low-threshold cascodes, cascoded sinks, mirrors at L = 0.5 um, no filter MIM (outside CI)
     - 2.14 MHz/V
   * - The same with the bank drivers on a filtered supply (commit 652ba38)
     - 2.19 MHz/V
   * - The same with every low-threshold cascode at L = 0.5 um and 1.43 times the width (outside CI, measured
       from 24 ns where the previous line reads 2.09 MHz/V)
     - 2.06 MHz/V

The review of the bias held the bank supply at 1.7 V in a hand check and got 1.21 MHz/V, so most of the rest is the
bank switches' drive. A drive set by the reference instead of VDD would need its on-resistance and coverage checked
again, and is not built. The figures above came from runs of 80 ns that were still drifting. Read 185 to 225 ns
after the start, the slope at ss_cold is 2.71 MHz/V and still rising (see the note on the static slope below).

Tuning slope known from the model only
--------------------------------------

The tuning bench ran every code at the two ends of VTUNE only, so the turn of the tuning curve at low VTUNE was
known from the model alone. It now holds each code at 14 levels of VTUNE (0.3 to 1.5 V, 0.1 V apart with 0.55 V
added) in one run, fed through 100 Ohm so that a level settles within 1.5 ns, and takes each level's frequency over
the last 2.5 ns of its 4 ns. A check at tt (code 0) found that the 5 ps maximum step reads every frequency about
0.05% low against 2 ps and 1 ps, as trapezoidal integration does, while the slopes between levels agree within
0.25 MHz/V, so the bench keeps the 5 ps step of the other benches. Against 10 ns levels over 16 cycles the bench's
levels agree within 0.031 MHz and 0.27 MHz/V at every corner. The eight runs take 147 to 173 CPU seconds against
259 for the former 16 runs at tt. The whole range 0.3 to 1.5 V is monotonic only at ss_hot, and 0.55 V is the lowest
level from which every code falls at every corner (at ss_cold code 7 falls by only 2.1 MHz/V from 0.5 to 0.55 V).

READY never rose with the tail that turns on fast
-------------------------------------------------

With the bias that rides the supply the tail conducts within a few ns of en_core, and the first wake runs held READY
low at ss_cold, ss_hot and tt: the tank had reached 0.73 to 0.91 V differential 23 ns after en_core, before the
sequencer's first sample of the detector, which was then enabled by en_core, so the flag was never seen low. The
earlier bench had hidden this, because the tank then waited for the bench kick 40 ns after en_core, and on silicon
noise starts it as soon as the tail conducts. The detector is now enabled with the bias and reports the dead tank
through the bias phase. The sequencer ignores the two edges whose samples predate that enable, clears a low again
if the flag is high before en_core, and counts the high run with the core on. Wake now gives READY 536 to 561 ns
after EN and 100.07 to 100.25% of the final amplitude at READY.

Detector trip not tested
------------------------

The function rows passed whatever the detector's trip was. The ``detector`` bench drives the detector's own input
coupling with a 2.44 GHz differential sine through 307 Ohm a side, centred on ground, with its bias from the bias
block and its enable and output through the macro's kit buffers, and raises the amplitude at 0.3 mV/ns. On the
schematic detector the trip is 136.7 mV a side at ff_cold, 151.6 mV at tt, 152.4 mV at ss_cold and 171.3 mV at
ss_hot, and 132.0 to 168.8 mV over eight mismatch samples at tt (commit 652ba38), which is 36 to 47% of the least
final amplitude (0.367 V a side at ss_hot, code 7, Vtune 1.5 V). The detector lags a rising amplitude by 9 to
15 ns, so these figures read 3 to 5 mV high, and it releases 6 to 9 mV lower on a falling amplitude, which is the
same lag, not hysteresis.

Rail step read the bias' own drift as step
------------------------------------------

The rail-step rows compared the frequency after the edge with the frequency of the 12 ns before it, in one run.
A running macro started from its operating point still drifts for hundreds of nanoseconds while the tail filter
settles (0.21 MHz over 110 ns at ss_cold), and a run with no step at all read -4.07 degrees and -0.064 MHz at
ss_cold. The step was also taken in one direction only.

Each stepped run of the ``pushing`` bench now has a twin whose rail is held at the corner's supply. The held rail
keeps the stepped rail's breakpoints, so the two runs take the same time points until the first edge, and the
bench fails if they differ there by more than 1e-4 cycles. The stepped run goes 100 mV away from the corner's
supply at 25 ns (up from 1.7 V, down from 1.8 and 1.9 V) and back at 125 ns, and each edge is judged over its own
100 ns: the phase from the difference of the two runs' cycle counts, the deviation from the difference of their
16-cycle mean frequencies 20 ns after the edge. It runs at the 2.44 GHz trim at every corner and, at ss_cold and
ss_hot, at the neighbouring band one code up, at the usable VTUNE nearest 2.44 GHz (0.55 V at both, where code 4
runs at 2425.9 MHz at ss_cold and code 3 at 2404.9 MHz at ss_hot). The bench still prints the old measure of the
same stepped run, read against the 12 ns before each edge.

The ``signoff run`` of commit 3910952 (extracted core, every other block as its schematic, 5 ps step) gave:

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - Edge
     - Phase after 100 ns, twin (degrees)
     - Deviation at 20 ns, twin (kHz)
     - Phase, old measure (degrees)
     - Deviation, old measure (kHz)
   * - tt, trim (code 3, 0.985 V)
     - 1.8 to 1.7 V
     - -2.31
     - -44.1
     - -8.29
     - -208.4
   * - tt, trim
     - back to 1.8 V
     - +0.00
     - -8.6
     - +1.96
     - +48.3
   * - ss_cold, trim (code 3, 1.048 V)
     - 1.7 to 1.8 V
     - +13.36
     - +347.0
     - +1.94
     - +88.4
   * - ss_cold, trim
     - back to 1.7 V
     - -4.11
     - -83.2
     - -16.06
     - -392.8
   * - ss_cold, neighbour (code 4, 0.55 V)
     - 1.7 to 1.8 V
     - +10.10
     - +285.3
     - +6.14
     - +217.1
   * - ss_cold, neighbour
     - back to 1.7 V
     - -2.80
     - -79.8
     - -12.08
     - -320.3
   * - ss_hot, trim (code 2, 0.760 V)
     - 1.7 to 1.8 V
     - -7.82
     - -228.8
     - -8.69
     - -272.0
   * - ss_hot, trim
     - back to 1.7 V
     - +3.05
     - +95.7
     - +8.41
     - +235.6
   * - ss_hot, neighbour (code 3, 0.55 V)
     - 1.7 to 1.8 V
     - -7.82
     - -218.9
     - -6.30
     - -195.5
   * - ss_hot, neighbour
     - back to 1.7 V
     - +2.76
     - +79.1
     - +8.24
     - +223.4
   * - ff_cold, trim (code 5, 0.859 V)
     - 1.9 to 1.8 V
     - -0.66
     - -3.4
     - -2.88
     - -75.0
   * - ff_cold, trim
     - back to 1.9 V
     - -0.90
     - -26.3
     - +0.21
     - +1.4

Against its twin, the step up at ss_cold costs 13.36 degrees and 0.347 MHz, against the rows' 10 degrees and
0.3 MHz, and the neighbouring band 10.10 degrees, so both rows are unmet at ss_cold and listed as open. After its
first 20 ns the deviation at ss_cold stays near +0.3 MHz, which is the static slope of 2.7 MHz/V over 0.1 V, and
that alone is worth about 10 degrees in 100 ns. The phase row at ss_cold cannot hold unless the static slope there
falls well below 2.7 MHz/V. The step
back is smaller at every corner, because the bias has settled further by then, and the old measure read it as
four times larger, because the drift after the first edge lay in its reference. The bias is unchanged in this
revision. Its two supply paths into the tank, the tail with the core and the bank drivers, buffer and detector,
are mended in the revision that follows, on these figures.

The long runs keep the 5 ps maximum step of the other benches. ``make pushing-2ps`` runs the same bench with a 2 ps
step at ss_cold and ss_hot. On commit 3910952, against it, the 5 ps step moves the trim's phase by at most 0.05
degrees, its deviation at 20 ns by 3.0 kHz, the static slope by 0.021 MHz/V and the change of slope between its two
windows by 0.004 MHz/V, and the neighbouring band's phase by at most 0.06 degrees and its deviation by 2.2 kHz. The
target ends with an error, because the rail-step rows that it holds are missed at ss_cold. Before the trim search
changed, a 4 ps step had agreed with 2 ps within 0.07 degrees, 2 kHz and 0.016 MHz/V at about 20% more CPU than 5
ps, and an 8 ps step had moved the static slope by 0.05 MHz/V and the change between windows by 0.018 MHz/V, too
much for a row that allows 0.05 MHz/V.

Static slope still moving after 200 ns at ss_cold
-------------------------------------------------

The static slope came from three runs that each still drifted, up to about 0.3 MHz/V of error. The held runs at
1.7, 1.8 and 1.9 V now last 227 ns (the held twin at the corner's supply is one of them), and the slope is read in
two windows of 40 ns, 85 to 125 ns and 185 to 225 ns. The pushing row judges the later window, and a row of the
project's own holds the largest change of a slope between the windows within 0.05 MHz/V.

In the ``signoff run`` of commit 3910952 the change is 0.030 MHz/V at tt, 0.026 at ss_hot and 0.023 at ff_cold,
but 0.255 MHz/V at ss_cold, where the slope from 1.7 to 1.8 V rises from 2.455 to 2.709 MHz/V. Read in 20 ns
windows from 15 to 215 ns, the frequency at 1.7 V falls by 0.33 MHz and the slope rises from 1.96 to 2.67 MHz/V,
by 0.03 MHz/V in the last 20 ns and by about a factor of 0.8 each 20 ns, which is the tail filter's time constant
(about 100 ns at ss_cold). Extrapolated, the settled slope would be about 2.8 MHz/V, so the static aim of 2 MHz/V
is further off at ss_cold than the earlier 2.19 MHz/V said. This extrapolation is an estimate from one run a supply
and is not a figure of any row. The row is listed as open at ss_cold. The settle switch does not settle the run
either, because its charge on opening moves the tail gate by about 1 mV (about 15 uA).

Tail's noise missing from the phase-noise estimate
--------------------------------------------------

The estimate took the tail's noise only as common mode at the carrier. The tail current moves the frequency
through the amplitude, so its noise at the offset is frequency noise, and adds (K i)^2 / (2 fm^2) to the phase
noise, where K is the frequency's slope with the tail current and i the tail current's noise density.

The ``phasenoise`` bench now puts a bench test current at the tail output. Two 70 ns runs with the pair's current
raised and lowered by 20 uA give K against a twin at zero that is also the carrier's run, each from its own
operating point with the same 5 ps step. ``.noise`` at the tail output at 1 MHz, divided by the impedance there
(from an ``.ac`` run in which only the test current is driven), gives each device's noise current into the tail.
The bench checks that the input-referred noise of that run times the impedance equals its output noise within 1%.
Every device outside the core and the coil counts as tail noise, and the bench reference sink is reported on its
own.

In the ``signoff run`` of commit 3910952 (code 3, VTUNE 0.9 V):

.. list-table::
   :header-rows: 1

   * - Figure (``phasenoise`` bench)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - K, current raised and lowered (kHz/uA)
     - -6.37, -2.03
     - +22.32, +24.07
     - -15.95, -12.40
     - -3.42, +0.74
   * - K, mean (kHz/uA)
     - -4.20
     - +23.20
     - -14.18
     - -1.34
   * - Tail noise at 1 MHz, with and without the reference sink (nA/rtHz)
     - 0.543, 0.390
     - 0.529, 0.391
     - 0.548, 0.399
     - 0.534, 0.378
   * - Shares: filter resistor, reference sink, reference diode (%)
     - 42.4, 48.4, 8.0
     - 46.0, 45.3, 7.6
     - 43.7, 47.0, 8.0
     - 40.9, 49.8, 8.1
   * - Leeson terms (dBc/Hz)
     - -118.9
     - -119.4
     - -118.2
     - -119.2
   * - Tail term, with and without the reference sink (dBc/Hz)
     - -115.8, -118.7
     - -101.2, -103.9
     - -105.2, -108.0
     - -125.9, -128.9
   * - Phase noise at 1 MHz, with and without the reference sink (dBc/Hz)
     - -114.1, -115.8
     - -101.2, -103.7
     - -105.0, -107.6
     - -118.3, -118.7

The stretch row (-110 dBc/Hz, with the reference's noise) is missed at ss_cold and ss_hot. The frequency is not
linear in the tail current: five more steps at tt fit f = -4.19 x - 0.11 x^2 kHz (x in uA into the pair), so K
over 1% of the tail ranges from 0 to -8.6 kHz/uA, and the mean of the two directions is the slope at bias. A
2.5 ps step gave the same K within 0.02 kHz/uA at tt. The review of commit 67e7a80 quoted -7.3 kHz/uA at tt and
-32.6 at the ss_hot trim, which this bench does not reproduce: its runs move the pair's current by exactly 20 uA
at the operating point, at code 3 and VTUNE 0.9 V, and the review's method was not recorded. The reference's noise
also reaches the bank bias and the buffer's and detector's currents through the same mirror gate, which K at the
tail output does not count. Lowering the tail's noise and K is left to the bias revision that follows.

Wake started from the en_core step, not from the kick
-----------------------------------------------------

Every wake run has 0.73 to 0.99 V differential on the tank before the 1 mV kick (730 mV at ss_hot to 985 mV at
ff_cold in the ``signoff run`` of commit 3910952), because the en_core step reaches the two sides of the extracted
tank unequally and the tank starts about 12 ns after en_core, before the kick 40 ns after en_core. On silicon, noise
starts it as soon as the tail conducts, so the wake figures describe the macro. ``make wake-kick`` shows what a
start from the kick alone adds: a bench switch across the tank holds the differential voltage at about 10 nV until
the kick's edge starts, and opens within its first picosecond. Run on commit 67e7a80 with the same bias and core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tank before the kick, wake and kick alone (mV)
     - READY after EN, wake and kick alone (ns)
     - Amplitude at READY, kick alone (%)
     - Within 10% of final after EN, wake and kick alone (ns)
   * - tt
     - 878, 1.2e-5
     - 536.3, 561.3
     - 100.20
     - 373.5, 407.5
   * - ss_cold
     - 909, 9.9e-6
     - 536.3, 561.3
     - 100.23
     - 372.5, 406.5
   * - ss_hot
     - 730, 7.9e-6
     - 561.3, 586.3
     - 100.03
     - 383.0, 410.0
   * - ff_cold
     - 985, 1.6e-5
     - 536.2, 561.2
     - 100.24
     - 369.5, 406.0

The start from the kick alone adds 27 to 36.5 ns, not the 5 ns expected, because the kick comes 40 ns after en_core
while the en_core step starts the tank about 12 ns after it. From the kick, the tank reaches 10% of its final
amplitude in 5.0 to 8.8 ns. READY comes one clock cycle later and the wakeup row holds with 590 ns to spare.

CPU of the twin measurement
---------------------------

A clean ``signoff run`` of commit 67e7a80 was not timed on this machine. A run of that commit with the new
pushing bench in place (trim only, 4 ps) and a half-changed phase-noise bench, whose estimate failed after its
runs, took 175.4 CPU minutes for ``vco``, 1.2 for ``vco_core`` and 16.5 for ``vco_crossed``, 193 in all, on 8
cores with nothing else running. Its old pushing bench took 9.75 CPU minutes at
tt in a run beside five others, so the commit itself takes about 185 CPU minutes here, where its own closing note
counted 114 on another machine of this kind. The runs that this revision adds or removes are priced at one corner
from the ``signoff run`` of commit 3910952, eight runs side by side:

.. list-table::
   :header-rows: 1

   * - Run
     - CPU minutes a run
     - Runs a corner
     - Corners
     - CPU minutes
   * - Pushing, held run of 227 ns at 5 ps, one of them the twin (replaces three 80 ns runs at 2 ps, 2.0 each)
     - 1.9
     - 3
     - 4
     - 22.8 (was 24)
   * - Pushing, stepped run of 227 ns at 5 ps, both edges (replaces one 142 ns run at 2 ps, 3.5)
     - 1.8
     - 1
     - 4
     - 7.2 (was 14)
   * - Pushing, search run of 45 ns at 5 ps, with better guesses of the band step and tuning slope
     - 0.4
     - 2 or 3 (was 3 to 5)
     - 4
     - 4.4 (was 6.4)
   * - Neighbouring band, search run and held and stepped runs
     - 0.35 and 1.65
     - 1 and 2
     - 2
     - 7.3 (new)
   * - Phase noise, K runs of 70 ns at 5 ps with the ``.ac`` and ``.noise`` at the tail output
     - 0.55
     - 2
     - 4
     - 4.4 (new)
   * - Code step, both runs at 10 ps instead of 5 ps
     - 0.7
     - 2
     - 4
     - 5.7 (was 12.9)
   * - Layout fault, aimed at the ``osc`` bench's band top instead of ``tuning``
     - 2.0 instead of 5.0
     - 1
     - 4
     - 8 (was 20.2)

The code step at 10 ps gave 100.72% and 100.83% at ff_cold and ss_hot against 100.71% and 100.83% at 5 ps. The
tail's dip, which no row judges, moved from 90.7% to 89.5% at ss_hot. The layout fault lowers the band top at
ss_hot to 2455.5 MHz against the row's 2520 MHz.

The ``signoff run`` of commit 3910952 took 153.6 CPU minutes for ``vco`` and 1.2 for ``vco_core``, and
``vco_crossed`` took 15.1, 169.9 in all. That is within the 180 that a 2-core machine allows, but leaves
about 10 of the 25 minutes planned for the three drawn blocks. An hour later, ``.ci/run`` of commit 74fd3e3, whose
benches are the same, took 187.1 CPU minutes (166.9, 1.2 and 17.8, with 2.2 for the build and tests) in 1769 s,
with eight benches side by side on eight cores. A search run of the pushing bench took 22.5 CPU seconds with one
other run beside it and 28 with six, because the runs share the memory bandwidth, and the same work on a 2-core
machine runs two at a time. ``.ci/run`` therefore runs at most four benches side by side, which lengthens its wall
time on eight cores to under an hour. The shortfall of the reserve, and the limit itself on this machine, are on
the open list.

Rail step split by supply path
------------------------------

The rail step at ss_cold and ss_hot was a small difference of two large paths. ``make railstep-probe`` shows where
each path enters. It splits the macro's rail into groups (the bias' mirror, its cascode bias, its bank drive, the
buffer, the detector, and each driver: en_bias, settle, en_core, amp_ok and the code lines), steps each group by
100 mV at the 2.44 GHz trim against the held twin, and prints the phase 100 ns after the edge, the deviation 20 ns
after it, and the tail current's change at 20 and 100 ns. "Bias and core" is the mirror, cascode bias and bank
drive together, "rest" the buffer, detector and drivers. A run with the pair's current raised by 20 uA gives K at
the same trim.

On commit d83b8bb (extracted core, every other block as its schematic) the phase after 100 ns was, in degrees:

.. list-table::
   :header-rows: 1

   * - Group stepped
     - tt (down)
     - ss_cold (up)
     - ss_hot (up)
     - ff_cold (down)
   * - Every group
     - -2.30
     - +13.35
     - -7.83
     - -0.65
   * - Bias and core
     - -9.94
     - +53.61
     - -44.80
     - -0.85
   * - Rest
     - -1.76
     - -45.56
     - +28.95
     - -8.02
   * - Mirror alone
     - -29.17
     - +82.88
     - -85.29
     - -14.22
   * - Cascode bias alone
     - -4.13
     - -40.55
     - +29.88
     - -14.98
   * - Bank drive, buffer, detector, each alone
     - 0.00, -0.22, -0.11
     - +0.50, +0.31, +0.13
     - -0.47, +0.02, +0.11
     - +0.04, -0.46, -0.09
   * - Drivers together
     - -1.42
     - -45.93
     - +28.84
     - -7.46
   * - K at the trim (kHz/uA)
     - -0.47
     - +30.69
     - -31.06
     - -5.86

At ss_cold the drivers were split further: en_core alone gave -45.40 degrees, en_bias -0.54, the code lines +0.06
and settle -0.04. Every path moved the frequency through the tail current. The tail moved by +59.3 uA 20 ns after
the edge with the bias and core stepped, by -49.6 uA with the drivers stepped, and by +9.2 uA with every group, and
the deviation followed K times that change. With the tail and its cascodes replaced by an ideal current source the
whole step cost 0.19 degrees. The buffer, the detector and the bank drive were never the problem.

The en_core path was the kick-compensation capacitor. Its 64 fF sat between the filtered tail gate and a copy of
en_core, whose high level is the driver's supply. Stepped alone, the driver moved the tail gate by about 2 mV through
it. With every group stepped it is simply 64 fF to VDD, and its share cancelled part of the bias' own path. The
mirror and cascode-bias paths are large only when split, because the tail's source then moves against its own
drain, but they show the mechanism of the whole step. The tail's drain follows VDD only through the cascode, whose
gain (gm/gds) was about 10 at ss_cold. A rail step left about 9 mV of the 100 mV on the tail's drain-source voltage.
That moved the tail directly through its output conductance (0.22 mS) and, five times more, through the tail's
gate-drain capacitance onto the filtered gate (about 6.5% of its capacitance), which the filter then released over
its time constant.

Bias revision for the rail step
-------------------------------

The attempts below were run with the probe's bench at the trim of each corner (phase 100 ns after the edge, every
group stepped, degrees). Each line names what it adds to the line before unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - ss_cold
     - ss_hot
     - tt
     - ff_cold
   * - Commit d83b8bb
     - +13.35
     - -7.83
     - -2.30
     - -0.65
   * - 1. A regulated cascode: a low-threshold PMOS from VDD senses the tail's drain and drives the cascode gate,
       with 2 pF of gate capacitance to VDD on that gate
     - +20.24
     - -1.79
     - not run
     - not run
   * - 2. Instead of 1, every low-threshold cascode and replica at L = 0.7 um and twice the width, 2 pF of PMOS gate
       capacitance from the cascode gate to VDD, the kick driven from the bias' own supply, and the buffer's and
       detector's legs without cascodes
     - +13.63
     - -4.75
     - -3.26
     - -1.59
   * - 3. The 2 pF moved to a MIM across the cascode bias' resistor (bottom plate on VDD), and 0.5 pF across the
       mirror cascode bias' resistor
     - +12.37
     - -5.71
     - -2.19
     - -0.84
   * - 4. The NMOS mirror's feed cascoded from the mirror cascode bias
     - +11.50
     - -5.04
     - -2.10
     - -0.89
   * - 5. A 40 ns RC on the gate of the cascode bias' sink
     - +11.36
     - -4.84
     - -2.08
     - -0.87
   * - 6. Instead of 5, 0.5 pF from the IREF pin to VDD
     - +11.06
     - -3.82
     - -2.02
     - -0.92
   * - 7. Attempt 6 with the cascodes back at L = 0.35 um
     - +12.34
     - not run
     - not run
     - not run
   * - 8. Attempt 7 with the filter at about 50 ns
     - +11.67
     - not run
     - not run
     - not run
   * - 9. Attempt 8 with the feed cascode's gate on the reference gate and without the 0.5 pF on the IREF pin
       (a ``signoff run`` of the working tree)
     - +12.42
     - -6.97
     - +1.97
     - +0.70
   * - 10. Attempt 9 without the two MIMs (commit ed8f8c8, ``signoff run``)
     - +12.17
     - -7.01
     - -2.02
     - -0.38

The regulated cascode held the tail's drain steady (the tail moved by 3.6 uA 20 ns after the edge against 9.2
before), but its booster needed 0.7 V of source-gate voltage at the cascode bias' 73 uA, which left the cascode
0.25 V of drain-source voltage at ss_cold. The frequency then moved by 553 kHz at 20 ns against K times the tail's
change of about 105 kHz, through the stack's admittance on the common-source node, which changes with the voltage
across the cascode. Holding the cascode's n-well at a fixed 1.7 V did not remove it (+19.5 degrees). The longer
cascodes of attempt 2 cut the tail drain's lasting share from about 7.6 to 2.9 mV, but their doubled drain
capacitance on the common-source node brought the same second path back: after 30 ns the deviation was about twice
K times the tail's change. In attempts 2 to 5 the cascode gate still trailed VDD by 9 to 19 mV for 20 to 40 ns
after the edge. That came from the NMOS sinks of the cascode bias, whose current rose while the reference gate
trailed the edge by up to 8 mV (the IREF pin's capacitance to ground), and an RC on the sink's gate only spread the
same charge over a longer time.

The review of the changed plan (findings P11 to P16 in the design review) showed that the longer cascodes turn on
too late at en_core and dump four times the charge on a code step, and that the feed cascode of attempt 4, whose
gate is the mirror cascode bias, leaves the bias with a stable state at zero current. Attempt 9 kept the parts that
had helped without those faults, and its ``signoff run`` gave a deviation 20 ns after the edge of 442.5 kHz at
ss_cold, more than the 347 kHz of commit 3910952. Three probe runs at ss_cold, each taking one part out of
attempt 9, gave 330.4 kHz and +12.16 degrees without the MIMs, 470.4 kHz and +12.89 degrees without the feed
cascode, and 439.3 kHz and +12.93 degrees with the filter back at about 100 ns. The MIMs slow the cascode gate's
answer to the sinks' current, so they were taken out. The bias as built has:

- the cascodes and replicas at L = 0.35 um, as before;
- the NMOS mirror's feed cascoded by a low-threshold PMOS whose gate is the reference gate, which is pulled low at
  en_bias, so the bias starts as before;
- the kick capacitor driven from two inverters on the bias' own supply;
- the buffer's and detector's legs without cascodes;
- the filter resistor halved to 57 squares (about 48 ns at ss_cold and ss_hot in the ``bias`` bench), so that the
  charge that an edge leaves on the tail gate is gone in half the time.

The 40 ns RC, the 0.5 pF on the IREF pin and the MIMs across the cascode-bias resistors were left out.

Buffer and detector legs without cascodes
-----------------------------------------

The buffer's and the detector's bias legs had cascodes on the mirror cascode bias, whose drains sat 0.2 to 0.3 V in
triode at the slow corners, because the buffer's and detector's bias inputs sit only about 0.4 V below VDD. The
legs are now single PMOS devices of one tail finger. An operating point at VDD and 100 mV above it (the ``bias``
bench's deck at ss_cold and ss_hot, outside CI) moves the buffer's leg by 1.43% and 1.42% and the detector's by
1.10% and 1.00%. The probe shows the buffer and the detector worth under 1 degree of the rail step on their own
rails, and freezing both legs' currents in a probe deck of attempt 1 above moved the step by 0.8 degrees. The
``bias`` bench prints the least Vds - Vdsat of the cascodes off the tank at the operating point (the reference
replica, the mirror's feed, the bank cascode and both NMOS sink cascodes), and the ``osc`` bench that of the tail
cascode in every state and of the three leg cascodes at code 7 over the oscillation, because the common-source node
sits about 0.27 V lower there than at the operating point at ss_cold. Rows of the project's own hold both at 50 mV
or more. The worst are 59.0 mV (the feed cascode at ss_cold) and 211.1 mV (the tail cascode at code 7, ss_cold).

Tail's noise not lowered
------------------------

The filter resistor gave 41 to 46% of the tail's noise at 1 MHz and the bench reference 45 to 50%. A smaller
resistor with more gate capacitance to VDD keeps the time constant and lowers the resistor's share, but the settle
switch then leaves the 20 uA reference to charge the whole capacitance, about 50 ns a picofarad for each volt, and
the gate must travel 1.0 to 1.3 V in the 300 ns of the bias phase. A charge path of its own would need a current
that does not come from the reference gate, because every internal current is mirrored from that gate, which is
still at VDD when the bias phase begins. No such path was built. Halving the resistor at the same capacitance
(about 50 ns) trades the two sources: the resistor's noise falls by 3 dB and the filter passes about 1 dB more of
the reference's at 1 MHz. The phase-noise figures below come from the sign-off run and are on the open list where
they miss the stretch row.

Rail step after the bias revision
---------------------------------

``make railstep-probe`` on the bias as built (commit ed8f8c8, outside CI) split the step again, phase 100 ns after
the edge in degrees:

.. list-table::
   :header-rows: 1

   * - Group stepped
     - tt (down)
     - ss_cold (up)
     - ss_hot (up)
     - ff_cold (down)
   * - Every group
     - -2.00
     - +12.16
     - -7.02
     - -0.36
   * - Bias and core
     - -2.37
     - +12.09
     - -6.56
     - -0.68
   * - Rest
     - +0.68
     - +0.12
     - -0.00
     - +0.09
   * - Mirror alone, cascode bias alone
     - -10.79, -2.26
     - +37.64, -31.50
     - -33.31, +23.58
     - -4.73, -9.72
   * - Bank drive, buffer, detector, each alone
     - -0.01, -0.19, -0.11
     - +0.50, +0.30, +0.13
     - -0.47, -0.00, +0.11
     - +0.04, -0.44, -0.09
   * - en_core driver alone
     - +0.98
     - +0.27
     - -0.47
     - +0.67
   * - K at the trim (kHz/uA)
     - -0.19
     - +30.83
     - -30.90
     - -5.56

The rest's path is now under 1 degree at every corner, and the bias' path is the whole step. Its aim of 10
degrees on its own is met at tt, ss_hot and ff_cold and missed at ss_cold.

The ``signoff run`` of commit ed8f8c8 (extracted core, every other block as its schematic, 5 ps step) gave, against
the held twin (phase 100 ns after the edge in degrees, deviation 20 ns after it in kHz, commit 3910952 in brackets):

.. list-table::
   :header-rows: 1

   * - Corner and setting
     - Edge
     - Phase
     - Deviation
   * - tt, trim (code 3, 0.985 V)
     - 1.8 to 1.7 V, and back
     - -2.02 (-2.31), +0.07 (+0.00)
     - -39.0 (-44.1), -3.3 (-8.6)
   * - ss_cold, trim (code 3, 1.047 V)
     - 1.7 to 1.8 V, and back
     - +12.17 (+13.36), -4.05 (-4.11)
     - +330.3 (+347.0), -103.2 (-83.2)
   * - ss_cold, neighbour (code 4, 0.55 V, 2425.9 MHz)
     - 1.7 to 1.8 V, and back
     - +9.26 (+10.10), -2.76 (-2.80)
     - +269.9 (+285.3), -92.0 (-79.8)
   * - ss_hot, trim (code 2, 0.760 V)
     - 1.7 to 1.8 V, and back
     - -7.01 (-7.82), +2.96 (+3.05)
     - -215.3 (-228.8), +103.2 (+95.7)
   * - ss_hot, neighbour (code 3, 0.55 V, 2404.9 MHz)
     - 1.7 to 1.8 V, and back
     - -6.99 (-7.82), +2.66 (+2.76)
     - -206.4 (-218.9), +88.4 (+79.1)
   * - ff_cold, trim (code 5, 0.858 V)
     - 1.9 to 1.8 V, and back
     - -0.38 (-0.66), -0.75 (-0.90)
     - +5.1 (-3.4), -25.2 (-26.3)

The static slope, 85 to 125 ns and 185 to 225 ns, in MHz/V for 1.7 to 1.8 V and 1.8 to 1.9 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Early
     - Late
     - Largest change
   * - tt
     - 0.509, 0.347
     - 0.479, 0.355
     - 0.031 (0.030)
   * - ss_cold
     - 2.617, 2.144
     - 2.775, 2.214
     - 0.158 (0.255)
   * - ss_hot
     - -1.488, -1.302
     - -1.506, -1.285
     - 0.018 (0.026)
   * - ff_cold
     - 0.222, 0.177
     - 0.231, 0.191
     - 0.014 (0.023)

After its first 20 ns the deviation of the step up at ss_cold settles near +0.28 MHz, which is the static slope of
2.8 MHz/V over 0.1 V and is worth about 10 degrees in 100 ns on its own (``doc/railstep.png``). The rail-step rows at
ss_cold cannot hold until the static slope there falls to about 1 MHz/V. The revision cut the fast part of the
step but not the static slope, which rose from 2.71 to 2.78 MHz/V. An earlier review held the bank drivers'
supply at 1.7 V in a hand check and got 1.21 MHz/V, so about half of the static slope at ss_cold comes from the
bank switches' gate drive, whose filtered supply reaches a rail step only after the 100 ns window. A bank drive
that does not follow VDD at all is the next step and is not built. The probe's bank group shows under 0.5 degrees
because the filter holds its supply within the 100 ns.

The ``phasenoise`` bench of the same run (code 3, VTUNE 0.9 V; commit 3910952 in brackets):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - K, raised and lowered, mean (kHz/uA)
     - -6.08, -1.74, -3.91 (-4.20)
     - +22.45, +24.23, +23.34 (+23.20)
     - -15.77, -12.22, -14.00 (-14.18)
     - -3.06, +1.11, -0.97 (-1.34)
   * - Tail noise at 1 MHz, with and without the reference sink (nA/rtHz)
     - 0.537, 0.335
     - 0.527, 0.339
     - 0.551, 0.349
     - 0.521, 0.319
   * - Shares: filter resistor, reference sink, reference diode (%)
     - 27.9, 60.8, 10.1
     - 30.9, 58.3, 9.8
     - 29.0, 59.7, 10.2
     - 26.6, 62.0, 10.1
   * - Tail term, with and without the reference sink (dBc/Hz)
     - -116.6, -120.7
     - -101.2, -105.0
     - -105.3, -109.2
     - -128.9, -133.2
   * - Phase noise at 1 MHz, with and without the reference sink (dBc/Hz)
     - -114.6 (-114.1), -116.7
     - -101.1 (-101.2), -104.9
     - -105.1 (-105.0), -108.7
     - -118.7 (-118.3), -119.0

The halved filter resistor lowered the macro's own tail noise by 1.2 to 1.5 dB, and the faster filter passes more of
the reference sink's noise, so the estimate with the reference is unchanged within 0.5 dB.

CPU of the bias revision
------------------------

The revision adds no run to CI. The ``bias`` bench gains an operating point with five printed headrooms, and the
``osc`` bench saves four more vectors a state. The ``signoff run`` of commit ed8f8c8 took 161.1 CPU minutes for
``vco`` and 21.4 for ``vco_crossed``, with eight benches side by side and ``make railstep-probe`` running beside it
for most of the run, so these figures are high. ``.ci/run`` prints the CPU of each configuration, and the reserve
of 25 minutes for the drawn blocks stays on the open list.
