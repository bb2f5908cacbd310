* Wake-up with a tank that cannot start
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/waking_macro.spice

* bench-only load across the tank, about a tenth of its parallel resistance
rdead xdut.tp xdut.tn 40

.control
save v(xdut.tp) v(xdut.tn) v(amp_ok) v(ready) v(xdut.en_core)
tran 1n 1.4u

* the sequencer must have enabled the core, and READY must stay low to the end
meas tran t_core when v(xdut.en_core)=0.9 rise=1
let vdiff = v(xdut.tp) - v(xdut.tn)
meas tran tank_max max vdiff from=t_core to=1.4u
meas tran amp_ok_max max v(amp_ok) from=t_core to=1.4u
meas tran ready_max max v(ready) from=t_core to=1.4u
let t_core_ns = t_core * 1e9
let tank_mv = tank_max * 1e3
echo "core_enabled_ns = $&t_core_ns"
echo "dead_tank_mv = $&tank_mv"
echo "amp_ok_max_v = $&amp_ok_max"
let ready_asserted = 0
if ready_max > 0.9
  let ready_asserted = 1
end
echo "ready_max_v = $&ready_max"
echo "ready_asserted = $&ready_asserted"
.endc
.end
