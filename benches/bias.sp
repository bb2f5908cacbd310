* Time constant of the tail filter, with the core as load
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/ref_sink.spice
.include benches/divider_load.spice
.include benches/running_macro.spice

vdd_macro vdd_macro 0 dc {vdd} ac 0
vdd vdd 0 dc {vdd} ac 0
vtune_source tune_source 0 0.9
vcode0 code0_in 0 0
vcode1 code1_in 0 {vdd}
vcode2 code2_in 0 0
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

* small-signal current on the reference pin
itest xrun.iref 0 dc 0 ac 1u

.control
* headroom of the cascodes whose drains are off the tank; the tail's and legs' come from the osc bench over a cycle
op
let margin_mv = 1000 * (abs(@m.xrun.xdut.xbias.xmrefc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmrefc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cascode_op_mv = $&margin_mv"
let margin_mv = 1000 * (abs(@m.xrun.xdut.xbias.xmnfeedc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmnfeedc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cascode_op_mv = $&margin_mv"
let margin_mv = 1000 * (abs(@m.xrun.xdut.xbias.xmbankc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrun.xdut.xbias.xmbankc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "cascode_op_mv = $&margin_mv"
let margin_mv = 1000 * (abs(@m.xrun.xdut.xbias.xmcas_sinkc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrun.xdut.xbias.xmcas_sinkc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "cascode_op_mv = $&margin_mv"
let margin_mv = 1000 * (abs(@m.xrun.xdut.xbias.xmbias_sinkc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrun.xdut.xbias.xmbias_sinkc.msky130_fd_pr__nfet_01v8[vdsat]))
echo "cascode_op_mv = $&margin_mv"

ac dec 200 10k 1g

* filter transfer from the diode gate to the tail gate
let transfer = v(xrun.xdut.xbias.tail_gate) / v(xrun.xdut.xbias.ref_gate)
let gain_db = db(transfer)
meas ac gain_low find gain_db at=10k
let corner_db = gain_low - 3.0103
meas ac f_corner when gain_db=corner_db fall=1
let tau_ns = 1e9 / (2 * pi * f_corner)
echo "tau_ns = $&tau_ns"

* tail current's response to the rail, taken from the coil's centre-tap return
alter @itest[acmag] = 0
alter @vdd_macro[acmag] = 1
alter @vdd[acmag] = 1
ac dec 20 10k 100meg
let loss = @r.xrun.xdut.xcoil.rp[resistance]
let tail_ua = mag((v(xrun.xdut.xcoil.mp) + v(xrun.xdut.xcoil.mn)) / loss) * 1e6
meas ac tail_1mhz find tail_ua at=1meg
meas ac tail_10mhz find tail_ua at=10meg
echo "rail_1mhz_ua_per_v = $&tail_1mhz"
echo "rail_10mhz_ua_per_v = $&tail_10mhz"
.endc
.end
