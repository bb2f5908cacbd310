* Wake-up of the whole macro from power-down
.include cells/vco_macro.spice
.include cells/wire_loads.spice
.include benches/waking_macro.spice

.control
save v(xdut.tp) v(xdut.tn) v(xdut.cs) v(amp_ok) v(ready) v(xdut.en_core) v(kick_p) v(xdut.en_bias)
save @m.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id]
tran 1n 1.1u

* event times
meas tran t_en_bias when v(xdut.en_bias)=0.9 rise=1
meas tran t_core when v(xdut.en_core)=0.9 rise=1
meas tran t_kick when v(kick_p)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1

* state at the events
let vdiff = v(xdut.tp) - v(xdut.tn)
let vdiff_abs = abs(vdiff)
meas tran amp_ok_core_v find v(amp_ok) at=t_core
let t_before = t_kick - 0.1n
meas tran vdiff_before_kick max vdiff_abs from=t_core to=t_before
let amp_ok_at_core = 0
if amp_ok_core_v > 0.9
  let amp_ok_at_core = 1
end
let kick_vdiff_mv = vdiff_before_kick * 1e3
let ready_ns = t_ready*1e9 - 50
* tail current, base and legs, as a share of its final value, 20 ns after en_core, at the kick and at READY
let tail = abs(@m.xdut.xbias.xmtail.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmleg0.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmleg1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xmleg2.msky130_fd_pr__pfet_01v8[id])
meas tran tail_final avg tail from=1.05u to=1.1u
let t_opened = t_core + 20n
meas tran tail_core find tail at=t_opened
meas tran tail_kick find tail at=t_kick
meas tran tail_ready find tail at=t_ready
let tail_core_pct = 100 * tail_core / tail_final
let tail_kick_pct = 100 * tail_kick / tail_final
let tail_ready_pct = 100 * tail_ready / tail_final
let tail_final_ma = tail_final * 1e3
echo "tail_final_ma = $&tail_final_ma"
echo "tail_core_pct = $&tail_core_pct"
echo "tail_kick_pct = $&tail_kick_pct"
echo "tail_ready_pct = $&tail_ready_pct"
echo "ready_ns = $&ready_ns"
echo "amp_ok_at_core = $&amp_ok_at_core"
echo "vdiff_before_kick_mv = $&kick_vdiff_mv"

* waveforms for the settling and amplitude post-processing
let t_core_ns = t_core*1e9
let t_kick_ns = t_kick*1e9
let t_ready_ns = t_ready*1e9
echo "$&t_core_ns $&t_kick_ns $&t_ready_ns 50" > events.txt
wrdata tank.txt vdiff v(xdut.cs)
.endc
.end
