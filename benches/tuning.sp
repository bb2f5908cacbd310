* Tuning curve of codes 0 to 7 over a Vtune staircase
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/ref_sink.spice
.include benches/divider_load.spice
.include benches/running_macro.spice

.param code=0
vdd_macro vdd_macro 0 {vdd}
vdd vdd 0 {vdd}
vcode0 code0_in 0 {vdd*(code - 2*floor(code/2))}
vcode1 code1_in 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2_in 0 {vdd*floor(code/4)}

* Vtune staircase, 0.3 V to 20 ns, then a level every 4 ns with 50 ps edges
* The levels and times are repeated in scripts/vco_measure.py, which checks the recorded Vtune against them.
* Vtune is fed through 100 Ohm rather than the loop filter's 10 kOhm, so that a level settles within 1.5 ns.
vtune_source tune_source 0 pwl(0 0.3 20n 0.3 20.05n 0.4 24n 0.4 24.05n 0.5 28n 0.5 28.05n 0.55
+ 32n 0.55 32.05n 0.6 36n 0.6 36.05n 0.7 40n 0.7 40.05n 0.8 44n 0.8 44.05n 0.9 48n 0.9 48.05n 1.0
+ 52n 1.0 52.05n 1.1 56n 1.1 56.05n 1.2 60n 1.2 60.05n 1.3 64n 1.3 64.05n 1.4 68n 1.4 68.05n 1.5)
xrun vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok running_macro tune_resistance=100

* start kick
ikick_p 0 xrun.xdut.tp pulse(0 500u 1n 20p 20p 200p)
ikick_n xrun.xdut.tn 0 pulse(0 500u 1n 20p 20p 200p)

.control
save v(xrun.xdut.tp) v(xrun.xdut.tn) v(xrun.vtune)
shell rm -f tank_code*.txt

* run every code over the staircase, recorded from 16 ns once the start-up has settled
* The 5 ps step reads every frequency about 0.05% low (trapezoidal integration), as in the other benches.
let code_now = 0
while code_now < 8
  alterparam code = $&code_now
  reset
  tran 5p 72n 16n 5p

  let vdiff = v(xrun.xdut.tp) - v(xrun.xdut.tn)
  wrdata tank_code{$&code_now}.txt vdiff v(xrun.vtune)

  destroy all
  let code_now = code_now + 1
end
.endc
.end
