* Oscillation at the band ends: swing, supply current, amplitude, oxide stress
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/ref_sink.spice
.include benches/divider_load.spice
.include benches/running_macro.spice

.param code=0 tune=0.3
vdd_macro vdd_macro 0 {vdd}
vdd vdd 0 {vdd}
vtune_source tune_source 0 {tune}
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vdd*floor(code/4)}
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro

* start kick
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) v(xrun.xdut.cs) v(xrun.vtune) v(outp) v(outn) i(vdd_macro)

* band top, band bottom, and the band top at the oxide corner
compose codes values 0 7 0
compose tunes values 0.3 1.5 1.5
let state = 0
while state < 3
  let code_now = codes[state]
  let tune_now = tunes[state]
  alterparam code = $&code_now
  alterparam tune = $&tune_now
  reset
  tran 5p 60n 0 5p

  let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
  let vout = v(outp) - v(outn)
  let varactor_ox_p = v(xrun.vtune) - v(xrun.xdut.tp)
  let varactor_ox_n = v(xrun.vtune) - v(xrun.xdut.tn)
  let pair_gs = v(xrun.xdut.cs) - v(xrun.xdut.tn)
  meas tran out_max max vout from=30n to=60n
  meas tran out_min min vout from=30n to=60n
  meas tran tank_max max v(xrun.xdut.tp) from=30n to=60n
  meas tran tank_min min v(xrun.xdut.tp) from=30n to=60n
  meas tran varactor_max_p max varactor_ox_p from=30n to=60n
  meas tran varactor_max_n max varactor_ox_n from=30n to=60n
  meas tran pair_gs_max max pair_gs from=30n to=60n
  meas tran pair_gd_max max vdiff from=30n to=60n
  meas tran idd_avg avg i(vdd_macro) from=30n to=60n
  meas tran t_first when vdiff=0 rise=1 td=20n
  meas tran t_last when vdiff=0 rise=81 td=20n

  let swing = out_max - out_min
  let amp_side = (tank_max - tank_min) / 2
  let freq_ghz = 80 / (t_last - t_first) / 1e9
  let idd = -idd_avg * 1e3
  echo "code $&code_now at $&tune_now V: $&freq_ghz GHz"
  if state < 2
    echo "swing_vppd = $&swing"
  end
  if state = 0
    echo "amp_code0_0v3_v = $&amp_side"
  end
  if state = 1
    echo "amp_code7_1v5_v = $&amp_side"
  end
  if state = 2
    echo "amp_code0_1v5_v = $&amp_side"
  end
  echo "idd_ma = $&idd"
  * worse of the two varactors
  let varactor_max = varactor_max_p
  if varactor_max_n > varactor_max_p
    let varactor_max = varactor_max_n
  end
  echo "varactor_ox_v = $&varactor_max"
  echo "pair_ox_v = $&pair_gs_max"
  echo "pair_ox_v = $&pair_gd_max"

  destroy all
  let state = state + 1
end
.endc
.end
