* Tail current through a band code step while running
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

vdd_macro vdd_macro 0 {vdd}
vdd vdd 0 {vdd}
vtune_source tune_source 0 0.9

* code 3 to code 4 at 60 ns, every bit moving at once
vcode0 code0_in 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vcode1 code1_in 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
vcode2 code2_in 0 pwl(0 0 60n 0 60.1n {vdd})
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

* start kick
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) v(amp_ok) v(vdd) @m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id]
tran 5p 250n 0 5p

* tail current, base and legs, until 190 ns after the step
let tail = (@m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id])
meas tran tail_before avg tail from=40n to=60n
meas tran tail_after avg tail from=230n to=250n
meas tran tail_low min tail from=60n to=100n
meas tran tail_high max tail from=60n to=100n
meas tran tail_100ns avg tail from=159n to=161n

* tank amplitude either side of the step
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
meas tran swing_before max vdiff from=50n to=60n
meas tran swing_after max vdiff from=240n to=250n

* amplitude flag through the step, which READY follows
meas tran amp_ok_before min v(amp_ok) from=50n to=60n
meas tran amp_ok_through min v(amp_ok) from=60n to=250n
meas tran supply_level avg v(vdd) from=50n to=60n
let amp_ok_dropped = 0
if amp_ok_through < supply_level / 2
  let amp_ok_dropped = 1
end

let before_ma = tail_before * 1e3
let after_ma = tail_after * 1e3
let dip_pct = 100 * tail_low / tail_after
let peak_pct = 100 * tail_high / tail_after
let settled_pct = 100 * tail_100ns / tail_after
let step_pct = 100 * (tail_after - tail_before) / tail_before
echo "tail_code3_ma = $&before_ma"
echo "tail_code4_ma = $&after_ma"
echo "step_pct = $&step_pct"
echo "dip_pct = $&dip_pct"
echo "peak_pct = $&peak_pct"
echo "settled_100ns_pct = $&settled_pct"
echo "tank_code3_v = $&swing_before"
echo "tank_code4_v = $&swing_after"
echo "amp_ok_before_v = $&amp_ok_before"
echo "amp_ok_through_step_v = $&amp_ok_through"
echo "amp_ok_dropped = $&amp_ok_dropped"
.endc
.end
