* Oscillation at the band ends: swing, supply current, amplitude, oxide stress, cascode headroom
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/ref_sink.spice
.include benches/divider_load.spice
.include benches/running_macro.spice

.param code=0 tune=0.3 reference=20u
vdd_macro vdd_macro 0 {vdd}
vdd vdd 0 {vdd}
vtune_source tune_source 0 {tune}
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vdd*floor(code/4)}
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro reference={reference}

* start kick
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) v(xrun.xdut.cs) v(xrun.vtune) v(outp) v(outn) i(vdd_macro)
save @m.xrun.xdut.xbias.xmcas.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrun.xdut.xbias.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrun.xdut.xbias.xmleg0c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrun.xdut.xbias.xmleg0c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrun.xdut.xbias.xmleg1c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrun.xdut.xbias.xmleg1c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrun.xdut.xbias.xmleg2c.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrun.xdut.xbias.xmleg2c.msky130_fd_pr__pfet_01v8_lvt[vdsat]
shell rm -f osc_code*.txt

* band top, band bottom, the band top at the oxide corner, and that again with the reference 5% high
compose codes values 0 7 0 0
compose tunes values 0.3 1.5 1.5 1.5
compose references values 20u 20u 20u 21u
let state = 0
while state < 4
  let code_now = codes[state]
  let tune_now = tunes[state]
  let reference_now = references[state]
  alterparam code = $&code_now
  alterparam tune = $&tune_now
  alterparam reference = $&reference_now
  reset
  tran 5p 60n 20n 5p

  meas tran idd_avg avg i(vdd_macro) from=30n to=60n
  let idd = -idd_avg * 1e3
  echo "idd_ma = $&idd"

  * waveforms for the frequency, swing, oxide and cascode headroom post-processing
  let vout = v(outp) - v(outn)
  let tail_margin = abs(@m.xrun.xdut.xbias.xmcas.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmcas.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let leg0_margin = abs(@m.xrun.xdut.xbias.xmleg0c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmleg0c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let leg1_margin = abs(@m.xrun.xdut.xbias.xmleg1c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmleg1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let leg2_margin = abs(@m.xrun.xdut.xbias.xmleg2c.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmleg2c.msky130_fd_pr__pfet_01v8_lvt[vdsat])

  * least of the three legs at each time point
  let legs01_margin = (leg0_margin + leg1_margin - abs(leg0_margin - leg1_margin)) / 2
  let leg_margin = (legs01_margin + leg2_margin - abs(legs01_margin - leg2_margin)) / 2
  let tune_mv = floor(1000*tune_now + 0.5)
  let reference_ua = floor(1e6*reference_now + 0.5)
  wrdata osc_code{$&code_now}_{$&tune_mv}mv_{$&reference_ua}ua.txt v(xrun.xdut.tp) v(xrun.xdut.tn) v(xrun.xdut.cs) v(xrun.vtune) vout tail_margin leg_margin

  destroy all
  let state = state + 1
end
.endc
.end
