* Phase noise at 1 MHz offset, estimated by Leeson's formula
.include cells/vco_core.spice
.include cells/vco_coil.spice
.include cells/vco_bias.spice
.include cells/vco_buffer.spice
.include cells/vco_detector.spice
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/ref_sink.spice
.include benches/divider_load.spice
.include benches/running_macro.spice

* The figure is an estimate, not a simulated spectrum. The noise, loaded Q and flicker corner come from
* the small-signal circuit at bias, and only the carrier, amplitude and the frequency's slope with the tail
* current come from the running oscillator.

* KLU breaks .noise, so the sparse solver is named here, and scripts/phasenoise.py checks the log for it
.options sparse

.param code=3 tune=0.9
vdd_macro vdd_macro 0 {vdd}
vdd vdd 0 {vdd}
vtune_source tune_source 0 {tune}
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vdd*floor(code/4)}
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

* differential test current across the tank, also the input of .noise
itest_p 0 xrun.xdut.tp dc 0 ac 1
itest_n xrun.xdut.tn 0 dc 0 ac 1

* test current at the tail output, for the tail's noise and the frequency's slope with its current
* A positive value takes current away from the pair.
ioffset xrun.xdut.cs 0 dc 0 ac 0

* start kick for the transient
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
set wr_vecnames
set wr_singlescale
shell rm -f tank_bias.txt noise_carrier.txt noise_offset.txt tank.txt
shell rm -f tail_bias.txt noise_tail.txt tank_raised.txt tank_lowered.txt

* tank admittance at bias, with the pair, coil and loads
ac lin 241 1.8g 3.0g
let gm_pair = (@m.xrun.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xrun.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[gm]) / 2
let ydiff = 1 / (v(xrun.xdut.tp) - v(xrun.xdut.tn))
let susceptance = imag(ydiff)
let conductance = real(ydiff)
meas ac f_resonance when susceptance=0 cross=1
meas ac g_resonance find conductance at=f_resonance
let f_below = f_resonance * 0.999
let f_above = f_resonance * 1.001
meas ac b_below find susceptance at=f_below
meas ac b_above find susceptance at=f_above
let b_slope = (b_above - b_below) / (f_above - f_below)
echo "resonance_hz $&f_resonance" > tank_bias.txt
echo "conductance_s $&g_resonance" >> tank_bias.txt
echo "susceptance_slope_s_per_hz $&b_slope" >> tank_bias.txt
echo "pair_gm_s $&gm_pair" >> tank_bias.txt

* impedance and noise at the small-signal resonance
set resonance = "$&f_resonance"
ac lin 1 $resonance $resonance
let zdiff = mag(v(xrun.xdut.tp) - v(xrun.xdut.tn))
echo "impedance_ohm $&zdiff" >> tank_bias.txt
noise v(xrun.xdut.tp, xrun.xdut.tn) itest_p lin 1 $resonance $resonance 1
wrdata noise_carrier.txt all

* pair flicker against its thermal noise at the offset
noise v(xrun.xdut.tp, xrun.xdut.tn) itest_p lin 1 1meg 1meg 1
wrdata noise_offset.txt all

* measure the tail output's impedance
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0
alter @ioffset[acmag] = 1
ac lin 1 1meg 1meg
let impedance_cs = mag(v(xrun.xdut.cs))
echo "impedance_ohm $&impedance_cs" > tail_bias.txt

* set the current step of the slope runs, about 1% of the tail
let step_a = 20e-6
let raised_a = -step_a
set step_raised = "$&raised_a"
set step_lowered = "$&step_a"
echo "step_a $&step_a" >> tail_bias.txt

* write each device's noise at the tail output
noise v(xrun.xdut.cs) ioffset lin 1 1meg 1meg 1
wrdata noise_tail.txt all

* running oscillator for the carrier and the amplitude, twin of the slope runs
* Reset the circuit before this run and each rerun, so that all three find their operating points from the same
* start. Started from the last run's swing, the operating point lands on a false one with the tank near 3.4 V.
reset
save v(xrun.xdut.tp) v(xrun.xdut.tn)
tran 5p 70n 30n 5p
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
wrdata tank.txt vdiff

* rerun with the pair's current raised and lowered
* Keep the twin's maximum step, so that the integration error cancels in the differences.
reset
alter @ioffset[dc] = $step_raised
save v(xrun.xdut.tp) v(xrun.xdut.tn)
tran 5p 70n 30n 5p
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
wrdata tank_raised.txt vdiff
reset
alter @ioffset[dc] = $step_lowered
save v(xrun.xdut.tp) v(xrun.xdut.tn)
tran 5p 70n 30n 5p
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
wrdata tank_lowered.txt vdiff
.endc
.end
