* Tuning bands of codes 0 to 7 at both ends of Vtune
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
save v(xrun.xdut.tp) v(xrun.xdut.tn)
shell rm -f tank_code*.txt

* every code at both tuning ends, tank recorded after the start-up
let run = 0
while run < 16
  let code_now = floor(run/2)
  let tune_now = 0.3 + 1.2*(run - 2*floor(run/2))
  alterparam code = $&code_now
  alterparam tune = $&tune_now
  reset
  tran 5p 60n 20n 5p

  let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
  let tune_mv = floor(1000*tune_now + 0.5)
  wrdata tank_code{$&code_now}_{$&tune_mv}mv.txt vdiff

  destroy all
  let run = run + 1
end
.endc
.end
