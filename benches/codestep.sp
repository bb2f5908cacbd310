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
.param code_from = 3
.param code_to = 4
.param stepped = 1
.param code_start = {stepped ? code_from : code_to}
.func level(code, weight) {vdd * (floor(code / weight) - 2 * floor(code / (2 * weight)))}
vcode0 code0_in 0 pwl(0 {level(code_start, 1)} 60n {level(code_start, 1)} 60.1n {level(code_to, 1)})
vcode1 code1_in 0 pwl(0 {level(code_start, 2)} 60n {level(code_start, 2)} 60.1n {level(code_to, 2)})
vcode2 code2_in 0 pwl(0 {level(code_start, 4)} 60n {level(code_start, 4)} 60.1n {level(code_to, 4)})
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

* start kick
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) v(amp_ok) v(vdd) @m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id]
* A 10 ps step, because the figures are ratios of two runs that share its error: against 5 ps the tail 100 ns
* after the step moves by under 0.02% (ff_cold, ss_hot).
tran 10p 170n 0 10p

* tail current, base and legs, to 100 ns after the step
let tail = (@m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id])
meas tran tail_before avg tail from=40n to=60n
meas tran tail_low min tail from=60n to=100n
meas tran tail_high max tail from=60n to=100n
meas tran tail_100ns avg tail from=159n to=161n

* tank amplitude and flag before the step, and the flag through it
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
meas tran swing_before max vdiff from=50n to=60n
meas tran amp_ok_before min v(amp_ok) from=50n to=60n
meas tran amp_ok_through min v(amp_ok) from=60n to=170n
meas tran supply_level avg v(vdd) from=50n to=60n

* Keep the figures in variables, because the next run's plot hides these vectors.
set tail_before_a = $&tail_before
set tail_low_a = $&tail_low
set tail_high_a = $&tail_high
set tail_100ns_a = $&tail_100ns
set swing_before_v = $&swing_before
set amp_ok_before_v = $&amp_ok_before
set amp_ok_through_v = $&amp_ok_through
set supply_level_v = $&supply_level

* Take the settled tail from a second run at the new code from its operating point. The kick
* disturbs the tail filter by up to 0.2%, which decays with the filter, so average 160 to 180 ns.
alterparam stepped = 0
reset

* Save again, because reset clears the list.
save v(xrun.xdut.tp) v(xrun.xdut.tn) v(amp_ok) @m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] @m.xrun.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id]
tran 10p 180n 0 10p
let tail = (@m.xrun.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] + @m.xrun.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id])
meas tran tail_settled avg tail from=160n to=180n
let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
meas tran swing_settled max vdiff from=170n to=180n
meas tran amp_ok_settled min v(amp_ok) from=40n to=180n

* amplitude flag through the step and at the new code, which READY follows
let amp_ok_dropped = 0
if $amp_ok_through_v < $supply_level_v / 2
  let amp_ok_dropped = 1
end
if amp_ok_settled < $supply_level_v / 2
  let amp_ok_dropped = 1
end

let before_ma = $tail_before_a * 1e3
let after_ma = tail_settled * 1e3
let dip_pct = 100 * $tail_low_a / tail_settled
let peak_pct = 100 * $tail_high_a / tail_settled
let settled_pct = 100 * $tail_100ns_a / tail_settled
let step_pct = 100 * (tail_settled - $tail_before_a) / $tail_before_a
echo "tail_code3_ma = $&before_ma"
echo "tail_code4_ma = $&after_ma"
echo "step_pct = $&step_pct"
echo "dip_pct = $&dip_pct"
echo "peak_pct = $&peak_pct"
echo "settled_100ns_pct = $&settled_pct"
echo "tank_code3_v = $swing_before_v"
echo "tank_code4_v = $&swing_settled"
echo "amp_ok_before_v = $amp_ok_before_v"
echo "amp_ok_through_step_v = $amp_ok_through_v"
echo "amp_ok_code4_v = $&amp_ok_settled"
echo "amp_ok_dropped = $&amp_ok_dropped"
.endc
.end
