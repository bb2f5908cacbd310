* Start-up loop gain of the core at both band ends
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

.param code=7 tune=1.5
vdd_macro vdd_macro 0 {vdd}
vdd vdd 0 {vdd}
vtune_source tune_source 0 {tune}
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vdd*floor(code/4)}
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

* differential test current across the tank
itest_p 0 xrun.xdut.tp dc 0 ac 1
itest_n xrun.xdut.tn 0 dc 0 ac 1

.control
compose codes values 7 0
compose tunes values 1.5 0.3
let state = 0
while state < 2
  let code_now = codes[state]
  let tune_now = tunes[state]
  alterparam code = $&code_now
  alterparam tune = $&tune_now
  reset

  * tank admittance with the pair active, at resonance
  ac lin 2001 1.5g 3.5g

  * transconductance of the pair at the operating point
  let gm_pair = (@m.xrun.xdut.xcore.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xrun.xdut.xcore.xmp2.msky130_fd_pr__pfet_01v8[gm]) / 2
  let gm_pair_ms = gm_pair * 1e3
  let ydiff = 1 / (v(xrun.xdut.tp) - v(xrun.xdut.tn))
  let susceptance = imag(ydiff)
  let conductance = real(ydiff)
  meas ac f_resonance when susceptance=0 cross=1
  meas ac g_total find conductance at=f_resonance
  let loss = g_total + gm_pair / 2
  let loop = gm_pair / 2 / loss
  let f_ghz = f_resonance / 1e9
  let r_loss = 1 / loss
  echo "code $&code_now at $&tune_now V: resonance $&f_ghz GHz, gm $&gm_pair_ms mS, loss $&r_loss Ohm differential"
  echo "loop_gain = $&loop"
  destroy all
  let state = state + 1
end
.endc
.end
