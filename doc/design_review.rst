Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding
below was worked as a concrete failing case, and the plan or the circuit was fixed. Findings R1 to R9 come from
that review, C1 and C2 from a second reading of the plan, and D1 to D3 from the first simulations of the whole
circuit. T1 to T7 come from the review of the tail that follows the band code, by a reviewer who had only the
specification and the changed plan and who worked hand checks in ngspice with the kit's models. X1 to X3 come
from the crossed corners, L1 and L2 from the drawn core. S1 to S4 come from the review of READY following the
amplitude flag while running, by a reviewer who had only the specification and the changed plan, and M1 from the
model's sweep of the tuning curves. V1 to V7 come from a review of the verification (the rail step, the oxide's
margin, the tuning slope, the code step's reference, the detector's trip, the model's supply and the crossed
summary), and B1 to B6 from the review of the bias that rides the supply, by a reviewer who had only the
specification and the changed plan and who worked hand checks in ngspice with the kit's models. E1 comes from the
first wake of that bias, and Q1 to Q4 from the review of its fix (the detector enabled with the bias), by a reviewer
who had only the specification and the changed plan and who worked the sequences in Icarus. V8 to V12 come from a
review of commit 67e7a80 that ran the sign-off decks in ngspice, and P6 to P10 from the review of the plan for the
twin measurement and the bias repair, by a reviewer who had only the specification and the changed plan. V13 is
the two supply paths of that review, and P11 to P16 come from the review of the plan for the bias revision, by a
reviewer who had only the specification and the changed plan and who checked its cases by hand and with two short
ngspice runs of its own reduced circuits. No limit of the specification was eased for any of them.

None of the blocks is a feedback amplifier, and none is self-biased: every bias is mirrored from the reference
pin, the detector's comparator runs open loop, and the code-weighted tail legs are switched by the code lines
without a loop, so no stability or start-up bench is needed beyond the oscillator's own start-up.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 8 30 25

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Amplitude budget twice too high
     - A single PMOS pair was budgeted at (4/pi) I R. A detector trip sized from that never trips at ss_hot, so
       READY never rises.
     - blocks function
     - Detector trip set from the least final amplitude (0.32 V per side at ss_hot, code 7, Vtune 1.5 V). The
       detector alone, driven by ideal sines, trips at 0.15 to 0.18 V per side over the corners. See D1 for the
       amplitude that the pair really gives.
     - ``osc`` prints the tank amplitude at both band ends, ``wake`` runs at ss_hot, ``function_mismatch``
   * - R2
     - Band plan does not close
     - 40 MHz/V and a third of a band of overlap leave 2.52 GHz uncovered at ss and 2.36 GHz at ff_cold.
     - blocks coverage
     - Varactor sized from transient frequency at the real amplitude, LSB about 45 MHz. Adjacent bands overlap
       by 25.6 MHz or more at every corner.
     - ``tuning`` prints every band edge, the least overlap and the margin at every corner
   * - R3
     - Loop gain budgeted at the wrong frequency
     - The coil's parallel resistance falls as f squared, so the ss_hot band bottom gives a loop gain under 2.
     - blocks startup
     - Pair sized for the band bottom at ss_hot, switch losses included.
     - ``startup`` prints the least of code 7 at 1.5 V and code 0 at 0.3 V
   * - R4
     - Tail not settled at en_core or at READY
     - With a 155 ns filter the tail carries 64% at en_core at ss_cold, and the cascode's opening kicks the
       filtered gate.
     - blocks function
     - Settle switch across the filter resistor from en_bias until 4 cycles after en_core, and a small
       capacitor driven from en_core that cancels the cascode's kick on the tail gate.
     - ``wake`` prints the tail current 20 ns after en_core, at the kick and at READY as shares of final.
       ``make wake-slowfilter`` reruns wake at ss_cold and ss_hot with the filter at 199 ns (see the design
       notes).
   * - R5
     - The 1 mV kick lands on a dead tank
     - Fired at en_core, the kick decays before the tail is on.
     - risks function
     - The kick is fired 40 ns after en_core from a bench-only delayed copy, about 1 fC into each side in 40 ps.
     - ``wake`` prints the tail current at the kick and the differential tank voltage before it (D3)
   * - R6
     - A stuck-high amp_ok passes unseen
     - An inverted detector output makes READY rise N_READY cycles after en_core.
     - risks function
     - amp_ok is active high and passes a kit buffer cell, the comparator powers up low, and the sequencer must
       see amp_ok low before it counts N_READY high cycles.
     - ``wake`` prints amp_ok at en_core; the sequencer's directed tests keep READY low with amp_ok stuck high
       and with no amplitude; ``wake_no_start`` (a row at every corner) keeps READY low with a 40 Ohm bench load
       across the tank. The planted inverted detector output is not built yet.
   * - R7
     - CPU estimate too low
     - Fault reruns and the drawn core were left out of the estimate.
     - minor
     - ``wake`` takes a 1 ns maximum step (finer where the oscillation needs it), stops at 1.4 us and saves
       only what it measures.
     - CI prints its wall time and CPU minutes. The wake record now ends at 1.1 us, and one ``wake`` run takes
       2.0 to 2.3 CPU minutes (see the design notes).
   * - R8
     - Reference current follows VDD
     - The IREF pin follows VDD, and a plain NMOS sink moves the reference by 1%.
     - risks pushing_stretch
     - The bench sink is a wide-swing cascode, within 1% of 20 uA down to 0.3 V on the pin, 8 MOhm or more.
     - ``pushing`` prints the IREF current at 1.7, 1.8 and 1.9 V
   * - R9
     - Varactor oxide stress
     - A per-side peak of 0.5 V with the n-well at 1.5 V puts 2.0 V across the oxide.
     - minor (reliability)
     - Amplitude kept at or under 0.45 V per side wherever Vtune is 1.5 V, through the tail current (D1).
     - ``osc`` prints the worst varactor and pair oxide voltage, with code 0 at 1.5 V among its states. Met on
       the extracted core since the tail follows the band code (T5).
   * - C1
     - Sequencer can miss amp_ok low
     - With noise starting the tank at en_core, amp_ok is high before settle opens and is never seen low, so
       READY stays low on silicon while the delayed bench kick hides it.
     - blocks function on silicon
     - The sequencer watches amp_ok from en_core, in parallel with the settle count, and remembers the low.
     - Sequencer directed test with amp_ok rising 20 ns after en_core
   * - C2
     - Oxide stress checked only at the code with the least amplitude
     - Code 0 at Vtune 1.5 V (a PLL's band search) runs at about 2.65 GHz with the highest tank resistance.
     - minor (reliability)
     - ``osc`` runs code 0 at 1.5 V as a third state, and the tail current is set from it (D1).
     - ``osc`` prints ``amp_code0_1v5_v`` and ``varactor_ox_v``
   * - D1
     - Amplitude 1.6 times the (2/pi) I R estimate
     - At 2.7 mA the tank reached 0.54 to 0.61 V per side at typical and 0.645 V at ff_cold code 0, 2.15 V on the
       varactor oxide. The pair runs partly in class C because cs carries a large capacitance.
     - minor (reliability)
     - Tail lowered to 2.0 mA and the pair widened to 768 um, which left 1.955 V on the oxide at ff_cold. Closed
       by the tail that follows the band code: 1.78 mA at code 0, 2.088 mA at code 7.
     - ``osc`` and ``startup`` at every corner
   * - D2
     - Sequencer counts each clock edge twice in cosimulation
     - When ngspice rejects a time step after a clock edge, d_cosim hands the same edge to Icarus again, and
       en_core came 6 cycles after en_bias instead of 12.
     - blocks function (bench)
     - The cosimulation wrapper drops a rising clock edge within 1 ns of the last one it passed.
     - ``wake`` prints ``ready_ns``; the event times are in its log
   * - D3
     - Tank starts from solver residue before the kick
     - With a 50 ps maximum step the residue grew from 1e-15 V to a full swing 30 ns before the kick.
     - risks wakeup (optimistic start)
     - A 1 ns maximum step keeps the residue under 1e-12 V until the kick at every corner. With
       device mismatch, the en_core step itself starts the tank through the pair's offset (up to 0.75 V before
       the kick), which is what C1 expects on silicon.
     - ``wake`` prints ``vdiff_before_kick_mv``
   * - T1
     - A PMOS pass device cannot pass the cascode bias
     - The cascode bias sits at 0.1 to 0.45 V, under a PMOS threshold. At ss_cold a leg switched on through a
       PMOS alone reaches 1.3 uA of its 200 uA after 3 us, so the tail does not follow the code.
     - blocks the change
     - Each leg's cascode gate is switched by a transmission gate (nfet_01v8 and pfet_01v8, 1/0.15 um), with a
       PMOS pull-up to VDD when the bit is low.
     - ``codestep``: the tail 100 ns after a step from code 3 to code 4 is within 0.3% of its mean 170 to 190 ns after the step, at
       every corner (a row)
   * - T2
     - Tail current dips when several bits move
     - On a step from code 3 to code 4 the leg gates that turn on share their charge from VDD with the cascode
       bias, and the tail current dips for a few nanoseconds.
     - minor
     - None in this revision. The review's hand check showed that about 2 pF on the cascode bias holds the dip under 5%, but it
       would slow the cascode's turn-on at en_core by about 65 ns, so the bench kick would land on a tail that is
       not yet at full current. READY now follows amp_ok, so the dip must not drop the flag (S4).
     - ``codestep`` prints the least tail current after the step as a share of its mean 170 to 190 ns after it
       (``dip_pct``): 73% at ff_cold to 84% at ss_cold in the sign-off run on commit e3575e2. Its consequences
       are rows: the tail 100 ns later (``codestep``) and the amplitude flag through the step
       (``codestep_ready``), both met at every corner. The dip itself has no limit and is no longer listed as open.
   * - T3
     - Filter node moves when legs toggle
     - The legs' tail fingers change between triode and saturation, and their gate charge moves the filtered
       gate. The hand check gave +3.1% of tail current 100 ns after a step from code 0 to code 7 at ss_cold,
       about 1 MHz of frequency error.
     - minor
     - None. A PLL's band search must allow about 0.5 us after a code step before it judges the frequency, as
       the datasheet states.
     - ``codestep`` (code 3 to code 4 only; the step from code 0 to 7 was a hand check, not a bench)
   * - T4
     - Filter time constant leaves out the leg gates
     - The off legs' fingers in triode add their whole channel capacitance to the filter node.
     - risks filter
     - None needed. The ``bias`` bench measures the time constant at the tail gate with every leg connected:
       118.5 ns at ss_cold and 121.7 ns at ss_hot against the 200 ns limit.
     - ``bias`` at every corner
   * - T5
     - A code 7 current of 2.2 mA overdrives the oxide at ff_cold
     - The planned 2.2 mA at code 7 raises the code 7 amplitude at ff_cold from 0.419 V to about 0.465 V a side.
     - risks the oxide aim
     - Code 7 set to 2.088 mA and code 0 to 1.78 mA from simulation of the extracted core, so that every code at
       Vtune 1.5 V gives 1.937 to 1.942 V on the oxide at ff_cold. The loop gain at ss_hot is 2.22.
     - ``osc`` at every corner (code 0 and code 7 at 1.5 V); codes 1 to 6 at ff_cold were a one-off run
   * - T6
     - Wider bank switches overdraw the fixed MIM
     - Twice the switch width adds about 0.13 pF a side of off capacitance, more than the fixed MIM.
     - risks coverage
     - Switches kept at their widths (the gain was 1.8 to 2.7% of loop gain for 49 to 84 MHz of band top).
     - ``tuning`` at every corner
   * - T7
     - No bench steps the code while running
     - The benches start from an operating point, where a slow leg switch looks fine.
     - minor
     - A ``codestep`` bench and row were added. Power-down with the code lines low was checked by hand only (no
       static path through the leg switches, and vbank is pulled to VSS in power-down); the bench runs with them
       high.
     - ``codestep``, ``powerdown``
   * - X1
     - Start-up loop gain under 2 at ff with high passives, 105 C
     - With the fixed 2.0 mA tail, code 7 at Vtune 1.5 V gave 1.931 there, because the band bottom is lowest and
       the pair's output conductance at ff and 105 C is about twice that at ss_hot.
     - blocks startup (crossed corner)
     - Closed by the code-weighted tail (2.088 mA at code 7) and the recentred bands: 2.062 on the extracted core.
     - ``startup`` at eight crossed corners in ``signoff/vco_crossed.toml`` (a row in CI)
   * - X2
     - Oxide over 1.95 V at ff with high passives, -40 C
     - 1.9502 V with code 0 at Vtune 1.5 V and the fixed tail.
     - minor (reliability)
     - Closed by the code-weighted tail: 1.940 V there, 1.945 V at worst over the crossings.
     - ``oxide`` row at the four corners and the eight crossings
   * - X3
     - Amplitude above 0.45 V a side at every -40 C crossing
     - 0.46 to 0.47 V with the fixed tail, and still 0.457 to 0.468 V with the code-weighted tail on the extracted
       core, at code 0 and Vtune 1.5 V.
     - minor (the oxide row holds)
     - None in this revision. The oxide, Vtune less the tank's lowest voltage, stays within 1.95 V, because the
       negative peak is smaller than half the peak-to-peak swing. Listed as open.
     - ``osc`` prints ``amp_code0_1v5_v`` and ``varactor_ox_v``
   * - L1
     - The drawn core lowers every band
     - The first extraction put about 440 fF on each tank side, and the final one 223 fF, which lowered the
       resonance by 2.1 to 3.3% against the schematic, more than the coverage margin.
     - blocks coverage
     - Pair and varactor strips on local interconnect, the fixed MIM removed, and the estimated tank wiring
       outside the core cut to 8 fF a side. No fixed capacitance is left in reserve.
     - ``tuning`` at every corner on the extracted core
   * - L2
     - The extracted core swings 6% more than the schematic
     - 0.473 against 0.444 V a side at ff_cold, code 0, Vtune 1.5 V, with the same tail, which put 1.953 V on
       the oxide.
     - risks the oxide row
     - Tail base lowered from 92 to 89 fingers, code step raised from 35 to 44 uA: 1.942 V.
     - ``osc`` and ``oxide`` at every corner
   * - S1
     - READY passes on every drop of the flag
     - The comparator has no hysteresis. A flag that chatters at the trip level (high for 4 samples, low for 1)
       gives READY pulses of 25 ns every 125 ns, and a driver that acts on READY's rising edge sees repeated
       ready events.
     - minor
     - None in the logic. The datasheet states that READY is a level, that its fall means the amplitude was lost,
       and that a driver must treat a fall as a loss of the clock until EN is cycled or READY has stayed high.
     - ``sequencer``: amplitude lost after READY for 1 cycle, 10 cycles and for good
   * - S2
     - READY can fall one edge later than stated
     - A flag that falls inside the first flop's setup window is sampled one edge late, so READY falls on the
       fourth edge after the fall, not the third.
     - minor
     - The datasheet gives the bound as four clock edges (100 ns at 40 MHz) after the flag falls.
     - ``sequencer`` checks READY's fall in clock edges after the flag is sampled low
   * - S3
     - A short loss of amplitude is not reported
     - The hold node falls at most 16 mV/ns, so a full loss from 0.45 V a side takes about 18 ns to reach the
       trip, and a loss shorter than about 10 ns does not reach it.
     - minor
     - None. The datasheet states the detection delay of the flag and that short losses are not reported.
     - Not simulated at transistor level; the rate follows from the detector's 4 uA sink and 0.25 pF hold
       capacitor
   * - S4
     - Code step could drop the flag
     - The reviewer took the least amplitude from the plan's (2/pi) I R, 0.276 V a side at ss_hot with code 7,
       so that a 73% tail dip would leave 41 mV above the trip.
     - risks a row
     - None needed. The least amplitude on the extracted core is 0.367 V a side (ss_hot, code 7, Vtune 1.5 V),
       because (2/pi) I R is about 1.6 times low for this pair (see the design notes). The flag stays high
       through a step from code 3 to 4 at every corner, and from code 0 to 7 (tail dip to 63% at ff_cold, 80% at
       ss_hot) at ff_cold and ss_hot.
     - ``codestep_ready`` row (code 3 to 4, every corner); ``make codestep-wide`` (code 0 to 7, ff_cold and
       ss_hot, outside CI)
   * - M1
     - Tuning slope changes sign at low Vtune
     - Below about 0.5 V on VTUNE at -40 C the frequency rises with VTUNE (code 0 at ss_cold: 2680.3 MHz at
       0.3 V, 2688.7 MHz at 0.5 V), because the varactor reaches accumulation on the tank's positive peaks. A
       PLL that settles there sees the wrong sign of gain and runs to the rail.
     - risks a PLL's lock
     - None in the circuit. The datasheet tells a PLL to keep VTUNE between 0.55 and 1.5 V, where the model's bands
       still cover 2.36 to 2.52 GHz with at least 10.4 MHz to spare. The model includes the accumulation.
     - ``model`` at every corner (held-out points at 0.5 V); ``make model-curves`` (turn of each curve and the
       margin over 0.55 to 1.5 V)
   * - V1
     - Only the static slope is shown
     - A 100 mV rail step with a 1 ns edge at 2.44 GHz moved the frequency about 4 times more than the static
       slope, for about the filter's time constant: 26.9 degrees of phase 100 ns after the edge at ss_cold and
       17.6 at ss_hot on commit 4697e21, so a PLL slower than a few MHz would see it as phase error.
     - blocks the macro's main figure
     - The bias was changed to ride the supply (see B1 to B6 and the design notes). Rows of the project's own:
       phase 100 ns after the edge at most 10 degrees and deviation 20 ns after it at most 0.3 MHz, at every corner.
     - ``pushing`` (the rail-step run), rows ``railstep_phase`` and ``railstep_deviation``; ``bias`` rows
       ``bias_rail_1mhz`` and ``bias_rail_10mhz``
   * - V2
     - Oxide holds by 8 mV with an exact reference
     - 1.942 V at ff_cold with 20 uA; a reference 5% high would have put about 1.96 V on the oxide.
     - risks the oxide row
     - The tail base was cut from 89 to 84 fingers (1.68 mA at code 0) and the code step raised to 58 uA, so that
       code 7 keeps 2.086 mA. ``osc`` runs code 0 at Vtune 1.5 V a second time with the bench reference at 21 uA,
       and the oxide row judges that state too. The aim of 30 mV at 20 uA is not reached, because code 7 at 1.5 V
       sets the worst (open list).
     - ``osc`` and the ``oxide`` row at every corner and the eight crossings
   * - V3
     - Tuning slope known from the model only
     - The datasheet limited a PLL to Vtune 0.55 to 1.5 V from the model's curves.
     - risks a PLL's lock
     - The ``tuning`` bench holds each code at 14 Vtune levels in one run, and rows hold the least fall with Vtune
       (at least 1 MHz/V) and the coverage over 0.55 to 1.5 V on the transistors.
     - ``tuning`` rows ``tuning_slope`` and ``usable_coverage`` at every corner
   * - V4
     - The code step's reference cannot miss
     - The tail 100 ns after the step was compared with its mean 170 to 190 ns after it, while the filter takes
       80 to 120 ns, so both sides of the ratio moved together.
     - risks a row that cannot fail
     - The reference is now a second run at the new code from its operating point, averaged 160 to 180 ns.
     - ``codestep`` row at every corner
   * - V5
     - The function rows pass whatever the detector's trip is
     - READY could not rise before settle falls, when the kicked tank is near its final amplitude, and amp_ok was
       forced low before en_core, so the "seen low" came for free.
     - risks function on silicon
     - A ``detector`` bench drives the detector through its own coupling with a slowly rising 2.44 GHz amplitude and
       prints the trip per side, and the sequencer counts only samples taken with the detector enabled.
     - ``detector`` rows ``detector_trip`` (every corner) and ``detector_trip_mismatch`` (8 samples at tt)
   * - V6
     - The model is checked at 1.8 V only
     - Its supply term rested on two runs a corner and no check point used another supply.
     - minor
     - The check points run at the corner's own supply, and code 3 at Vtune 0.9 V at the far end of the supply
       range is held out of the fit and counted in the error.
     - ``model`` row at every corner
   * - V7
     - The project judged the crossed corners itself
     - A script read signoff's printout and picked worst figures.
     - minor (process)
     - The script was removed. ``make crossed`` runs ``signoff run`` on its own configuration, whose rows judge.
     - ``make crossed``
   * - E1
     - READY never rose with the new bias
     - With the detector enabled by en_core, the new tail turned on fast enough that the tank reached 0.73 to
       0.91 V differential within 23 ns of en_core at ss_cold, ss_hot and tt, before the first enabled sample, so
       the sequencer never saw the flag low. On silicon the tank starts from noise as soon as the tail is on.
     - blocks function
     - The detector is enabled with en_bias and reports the dead tank through the 12 cycles of the bias phase. The
       sequencer counts flag samples from the third edge after en_bias, clears a low once the flag is high before
       en_core, and counts the high run only with en_core high.
     - ``wake`` at every corner and with mismatch, ``wake_no_start``; ``sequencer`` cases for a start 1 ns after
       en_core and for a flag stuck high from en_bias or rising in the bias phase
   * - B1
     - The detector bench no longer runs
     - ``benches/detector.sp`` instantiates the bias with its old 13 ports against 16.
     - blocks CI
     - The bench's bias takes bank0 to bank2 as open outputs.
     - ``detector`` at every corner
   * - B2
     - A planted fault no longer applies
     - The bank-bit fault's hunk names the old bias and core lines of the macro.
     - blocks CI
     - Regenerated to exchange bank1 and bank2 at the core's pins. The leg-polarity fault was regenerated too and
       still fails start-up (1.87 at ss_hot in the review's hand check).
     - ``bank_bits_swapped`` (model), ``leg_polarity`` (startup)
   * - B3
     - The widest code step settles later
     - Code 0 to 7 while running: the tail 100 ns later is 105.8% of settled at ss_hot and 104.85% at ff_cold in the
       review's hand check, against 102.8 and 102.5% before. The off legs' drains fall about 0.5 V when switched
       on and pull the tail gate down through the wider legs' gate-drain capacitance.
     - risks a PLL's band search (``make codestep-wide``, outside CI)
     - None in this revision. Steering the off legs' current into VSS instead of switching it would hold their
       drains but costs up to 0.4 mA at code 0. The datasheet asks for 0.5 us after a large code step, and the
       wide step's figure is on the open list.
     - ``make codestep-wide``; ``codestep`` (code 3 to 4) in CI
   * - B4
     - The slow-filter case misses 200 ns
     - The bench capacitors for the slow-filter wake were sized for the old filter and give 158 and 156 ns.
     - minor (a make target)
     - 2.22 pF at ss_cold and 2.06 pF at ss_hot, which give about 199 ns.
     - ``make wake-slowfilter``
   * - B5
     - Static pushing above 2 MHz/V at ss_cold
     - 2.18 MHz/V from 1.7 to 1.8 V at ss_cold. The tail moves only 0.065% per 100 mV, worth about 0.26 MHz/V, while
       the bank switches' gate drive, which follows VDD once its filter has settled, accounts for about 0.9 MHz/V.
     - minor (the specification's 25 and 8 MHz/V hold)
     - None in this revision. A bank drive set by the reference instead of VDD would need its on-resistance and
       coverage checked again. Listed as open with its figure.
     - ``pushing`` at every corner
   * - B6
     - Stale figures in the plan and comments
     - The plan's feed size, squares and filter range, and the cell's comments on the old tail and filter.
     - minor
     - Corrected in the bias cell, the design notes and the README. The kick network was kept at 64 fF and wake
       holds (tail at 95 to 96% of final at the kick in the hand check).
     - None needed
   * - Q1
     - A flag that sticks high just before en_core raises READY
     - en_core was used as it is at the edge that reads a flag sample, two edges after the sample was taken. A flag
       stuck high in the last two cycles of the bias phase was read with en_core already high, so it neither cleared
       the low seen before nor was kept out of the high count, and READY rose with a dead tank (stuck 255 and 280 ns
       after en_bias).
     - blocks function (a stuck detector passes)
     - en_core passes a two-flop copy beside the flag's synchroniser, and each sample is judged against that copy.
     - ``sequencer``: flag stuck high 45 and 20 ns before en_core, with both parameter sets; directed test 255 ns
       after en_bias
   * - Q2
     - The bench's model did not know the clear rule
     - The sequencer bench's expected outputs never cleared a low seen before a high in the bias phase, so a case for
       Q1 would have failed on the model, not on the sequencer.
     - risks the sequencer row
     - The model delays en_core like the sequencer and clears the low on a high taken before en_core.
     - ``sequencer`` (31 cases a parameter set)
   * - Q3
     - The detector bench enabled the detector with en_core
     - The trip was measured on a detector enabled 2 ns before the ramp, not on one settled for 300 ns as in the
       macro. No effect on the trip was shown.
     - minor
     - The bench enables the detector with en_bias.
     - ``detector`` rows
   * - Q4
     - No wire estimate on the detector's new enable
     - en_core had 12 fF in the wire loads, en_bias nothing.
     - minor
     - 12 fF added on en_bias.
     - ``wake``
   * - V8
     - The rail-step rows read the bias' settling drift as step, in one direction only
     - With no step at all, the pushing bench's step deck read -4.07 degrees and -0.064 MHz at ss_cold, because the
       frequency falls by 0.21 MHz over 110 ns while the tail filter settles from the operating point. Against a
       run that never steps, the step up at ss_cold costs 13.3 degrees and 0.347 MHz.
     - blocks the project's rail rows
     - Every stepped run has a twin whose rail is held and keeps the same breakpoints, so the two runs are the same
       until the edge. One stepped run carries both edges, 100 mV away from the corner's supply and back 100 ns
       later, and each edge is judged over its own 100 ns from the difference of the two runs' cycle counts and
       16-cycle mean frequencies. It runs at the 2.44 GHz trim at every corner and at a neighbouring band at
       ss_cold and ss_hot. The rows are unmet at ss_cold and listed as open. The bias repair that follows mends the
       two supply paths into the tank on these figures.
     - ``pushing`` rows ``railstep_phase``, ``railstep_deviation`` and ``railstep_neighbour``; twin tests in
       ``tests/test_pushing.py`` (both signs, a factor of 2, exchanged runs, a shared drift, short and missing twins)
   * - V9
     - The phase-noise estimate leaves out the tail's low-frequency noise
     - The tail current moves the frequency, so its noise at 1 MHz is frequency noise, (K i)^2 / (2 fm^2), which
       the estimate did not count.
     - wrong figure on a stretch row
     - The ``phasenoise`` bench measures K from two runs with the pair's current raised and lowered by 20 uA
       against a twin, takes the tail current's noise at 1 MHz from ``.noise`` at the tail output divided by the
       impedance there, and adds the term to Leeson's. The stretch row judges the sum with the bench reference's
       noise, and misses -110 dBc/Hz at ss_cold and ss_hot. Lowering the tail's noise and K is left to the bias
       repair that follows.
     - ``phase_noise`` (stretch) at every corner; known-answer tests in ``tests/test_phasenoise.py``
   * - V10
     - Buffer and detector bias cascodes in triode
     - ``xmbufc`` has Vds - Vdsat of -0.21 V at ss_cold and -0.29 V at ss_hot at 1.7 V, ``xmdetc`` -0.05 and
       -0.11 V, and the buffer current moves by 2% over the supply range.
     - minor
     - The legs are single PMOS devices without cascodes. Their currents move by 1.0 to 1.4% for 100 mV of VDD at
       the slow corners, worth under 1 degree of the rail step. Every remaining cascode keeps 50 mV over Vdsat.
     - ``bias`` row ``cascode_headroom``; ``osc`` row ``cascode_headroom_running``
   * - V11
     - The tuning-slope row checks only the sign
     - A floor of 1 MHz/V passes a varactor whose range has collapsed tenfold.
     - weak evidence
     - The floor is 15 MHz/V at every code and corner over VTUNE 0.55 to 1.5 V, the largest slope is printed
       beside the least, and the datasheet gives both per corner for the loop's design.
     - ``tuning`` row ``tuning_slope`` at every corner
   * - V12
     - Wake never starts from the 1 mV kick
     - Every wake run has 0.73 to 0.99 V on the tank before the kick, from the en_core step through the extracted
       tank's asymmetry.
     - minor
     - Recorded in the datasheet and the design notes. ``make wake-kick`` holds the tank at zero until the kick
       with a bench switch; the start from the kick alone adds 27 to 36.5 ns to the wakeup figure (410 ns at
       worst, ss_hot), because the kick comes 40 ns after en_core.
     - ``make wake-kick``, recorded in the design notes
   * - P6
     - A larger filter capacitance breaks wake-up
     - With about 9 kOhm and 10.7 pF, the closed settle switch leaves the 20 uA reference diode to charge the gates,
       about 750 ns against 300 ns of bias phase.
     - high (for the bias repair)
     - Not built in this revision, which leaves the bias as it was. A change of the filter must bring a
       settle-phase charge path or a longer bias phase, and run wake at every corner before it is adopted.
     - ``wake`` at every corner and with mismatch, when the bias repair lands
   * - P7
     - ss_hot may have no neighbouring band at 2.44 GHz
     - ss_hot trims to code 2 at 0.75 V, and code 3 cannot reach 2.44 GHz within the usable range, so a search
       for a neighbour at 2.44 GHz fails and would take the locked pushing rows with it.
     - high
     - The neighbour is one code up, else one code down, at the usable VTUNE nearest 2.44 GHz, and is judged at
       its own frequency. A neighbour that cannot be set prints ``neighbour_set = 0``, which fails only the
       ``railstep_neighbour`` row, and the trim's figures still print.
     - ``pushing`` row ``railstep_neighbour`` at ss_cold and ss_hot; search tests in ``tests/test_pushing.py``
   * - P8
     - CPU did not close
     - Four long twin runs a corner, a second search and the K runs add tens of CPU minutes to a CI that was
       already near 180 on a slow machine of this kind.
     - high
     - A CPU table in the design notes. The held twin doubles as the static run at the corner's supply, the long
       runs keep the 5 ps step (checked against 2 ps by ``make pushing-2ps``), the neighbour runs at ss_cold and
       ss_hot only, the layout fault is aimed at a band-top row of the ``osc`` bench instead of ``tuning``, and the
       code step runs at 10 ps. The reserve of 25 minutes for the drawn blocks is not reached and is listed as open.
     - ``.ci/run`` prints each configuration's CPU minutes
   * - P9
     - A drift bound did not bound the slope
     - 10 kHz of drift in one run is 0.1 MHz/V across 0.1 V.
     - medium
     - The static slope is read in two windows 100 ns apart (85 to 125 ns and 185 to 225 ns) on every held run,
       and a row holds the two within 0.05 MHz/V. The pushing row judges the later window. The runs at ss_cold are
       still drifting and the row is listed as open there.
     - ``pushing`` row ``pushing_settled`` at every corner
   * - P10
     - One issue held the measurement and the redesign
     - A bias redesign judged on a measurement that was itself being changed.
     - medium
     - The measurement lands first and the bias is unchanged in this revision. The repair, and the drawing of the
       bias after it, follow.
     - none needed
   * - V13
     - The small rail step at the slow corners is a cancellation of two large paths
     - Against the held twin, the bias with the core stepped cost +53.6 degrees at ss_cold and -44.8 at ss_hot, and
       the buffer, detector and drivers stepped -45.6 and +29.0, against totals of +13.4 and -7.8 (commit d83b8bb).
     - risks the main figure
     - ``make railstep-probe`` split the rest: the buffer, the detector and the bank drive each cost under 0.6
       degrees, and the whole of the rest's path was the 64 fF kick capacitor returning to the en_core driver's
       level. It is now driven from the bias' own supply, and the rest's path is under 1 degree at every
       corner. The bias' path, which is now the total, was cut by the cascoded feed of the NMOS mirror and the
       50 ns filter, but not below 10 degrees at ss_cold. Listed as open with the attempts in the design notes.
     - ``make railstep-probe`` before and after, recorded in the design notes; ``pushing`` rows at every corner
   * - P11
     - The longer cascodes turn on too late at en_core
     - Twice the width at L = 0.7 um is four times the gate charge, about 4 pC, which the cascode bias' sink alone
       removes: a reduced circuit at ss_cold carried 0 to 42% of its tail at the kick, against 87% 20 ns after
       en_core before.
     - blocks wakeup
     - The cascodes stay at L = 0.35 um and their old width. The longer cascodes also added a second path through
       the common-source node and were not adopted for that reason too.
     - ``wake`` at every corner
   * - P12
     - A cascode on the NMOS mirror's feed, biased from the mirror cascode bias, has a stable state at zero current
     - The mirror cascode bias falls below VDD only when the sinks conduct, which needs the feed, which needs that
       bias: a reduced circuit kept every sink at zero for 1 us after en_bias.
     - blocks every row that wakes the macro
     - The feed's cascode takes its gate from the reference gate, which the IREF sink pulls low at en_bias, so the
       feed conducts from the start as before. Its drain sits about 0.5 V below VDD, near the reference diode's.
     - ``wake`` at every corner, from power-down
   * - P13
     - The 40 ns RC on the tail cascode bias' sink gate does not fit the bias phase
     - At ss_cold the reference gate settles about 300 ns after EN and the sink behind the RC reaches 93% of its
       current about 185 ns later.
     - risks wakeup
     - Dropped. It spread the sink's charge over a longer time without reducing it (attempt 5 in the design
       notes).
     - none needed
   * - P14
     - A leg switched on by a code step dumps four times the charge on the cascode gate
     - With the longer cascodes a quarter-tail leg lifts the cascode gate by about 0.24 V at ss_cold.
     - minor
     - Gone with P11: the leg cascodes keep their old size.
     - ``codestep`` at every corner
   * - P15
     - The headroom row left out the NMOS sink cascodes under the cascode biases
     - The longer cascodes lowered the cascode bias by about 0.11 V, which leaves about 0.1 V for a cascoded sink.
     - minor
     - The ``bias`` bench prints both sink cascodes with the reference replica, the feed cascode and the bank
       cascode, and the row holds 50 mV. The cascodes keep L = 0.35 um, so the bias does not fall.
     - ``bias`` row ``cascode_headroom``; ``osc`` row ``cascode_headroom_running``
   * - P16
     - The plan's charging figure was wrong
     - 1 pF charged by 1 V at 20 uA takes 50 ns, not 70 ns.
     - minor
     - Corrected in the design notes.
     - none needed

