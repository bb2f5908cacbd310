* Amplitude detector trip on a slow tank amplitude ramp
.include cells/vco_core.spice
.include cells/vco_coil.spice
.include cells/vco_bias.spice
.include cells/vco_buffer.spice
.include cells/vco_detector.spice
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/ref_sink.spice

* amplitude ramp, a side: 90 mV at 30 ns, then 0.3 mV/ns up to 300 mV
* The detector lags the amplitude by 9 to 15 ns, which reads 3 to 5 mV high at this slope.
.param ramp_at=30n ramp_start=90m ramp_top=300m slope=0.3e6
.param ramp_end={ramp_at + (ramp_top - ramp_start) / slope}

* supply and reference
vdd vdd 0 {vdd}
xreference iref vdd 0 ref_sink

* sequencer outputs through drivers like the macro's
* The bias and the detector start enabled from their operating point, as they stand when the sequencer raises en_core.
* Settle opens 100 ns after en_core, as in the sequence.
vbias_source seq_en_bias 0 {vdd}
vsettle_source seq_settle 0 pwl(0 {vdd} 102n {vdd} 102.1n 0)
vcore_source seq_core 0 pwl(0 0 2n 0 2.1n {vdd})
xdrive_bias seq_en_bias 0 0 vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdrive_settle seq_settle 0 0 vdd vdd settle sky130_fd_sc_hd__buf_2
xdrive_core seq_core 0 0 vdd vdd en_core sky130_fd_sc_hd__buf_2

* bias at code 7, its tail into a resistor in place of the core
xbias vdd 0 iref en_bias settle en_core vdd vdd vdd cs vbank nbias_buf nbias_det bank0 bank1 bank2 vco_bias
rcore cs 0 450

* tank as a differential sine through 307 Ohm a side (613 Ohm differential at Q 10), centred on ground
venvelope envelope 0 pwl(0 0 {ramp_at - 10n} 0 {ramp_at} {ramp_start} {ramp_end} {ramp_top})
vcarrier carrier 0 sin(0 1 2.44g)
btank_p source_p 0 v = v(envelope) * v(carrier)
btank_n source_n 0 v = -v(envelope) * v(carrier)
rtank_p source_p tp 307
rtank_n source_n tn 307

* detector, its flag through the macro's buffer into a synchroniser flop with its clock held low
xdetector vdd 0 tp tn nbias_det en_bias detector_ok vco_detector
xdrive_amp_ok detector_ok 0 0 vdd vdd amp_ok sky130_fd_sc_hd__buf_2
xsync 0 amp_ok vdd 0 0 vdd vdd sync_q sky130_fd_sc_hd__dfrtp_1

* the macro's wire loads, with no buffer outputs to load
xwires tp tn cs vbank nbias_buf nbias_det en_bias en_core 0 0 0 wire_loads

* The flop's latches take more than the default 100 Newton iterations at the operating point
.option itl1=400

* 20 ps steps, about 20 a cycle
.tran 20p {ramp_end + 60n} 0 20p

.control
save v(tp) v(tn) v(amp_ok) v(vdd) v(envelope)

* run the rising ramp until amp_ok is high
stop when v(amp_ok) > 1.3
run

* trip: the tank peak in the cycle before amp_ok rises through half the supply
let rise_share = v(amp_ok) / v(vdd)
meas tran t_trip when rise_share=0.5 rise=1
let trip_from = t_trip - 0.41n
let rise_vdiff = abs(v(tp) - v(tn))
meas tran trip_peak max rise_vdiff from=trip_from to=t_trip
let trip_mv = trip_peak * 500
echo "trip_mv = $&trip_mv"

* once amp_ok is high, turn the ramp down from where it stands at 0.3 mV/ns and run until amp_ok is low
let turn_at = time[length(time) - 1]
let turn_level = v(envelope)[length(time) - 1]
let fall_end = turn_at + turn_level / 0.3e6
if v(amp_ok)[length(time) - 1] > 1.3
  alter @venvelope[pwl] = [ 0 0 $&turn_at $&turn_level $&fall_end 0 ]
  delete all
  stop when v(amp_ok) < 0.3
  resume

  * release: the tank peak in the cycle before amp_ok falls through half the supply
  let fall_share = v(amp_ok) / v(vdd)
  meas tran t_release when fall_share=0.5 fall=1
  let release_from = t_release - 0.41n
  let fall_vdiff = abs(v(tp) - v(tn))
  meas tran release_peak max fall_vdiff from=release_from to=t_release
  let release_mv = release_peak * 500
  echo "release_mv = $&release_mv"
end
.endc
.end
