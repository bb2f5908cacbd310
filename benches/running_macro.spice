* Running macro fixture
.subckt running_macro vdd_macro vdd tune_source code0_in code1_in code2_in outp outn amp_ok tune_resistance=10k reference=20u

* reference and tuning voltage
vreference iref iref_sink 0
xreference iref_sink vdd 0 ref_sink current={reference}
rtune tune_source vtune {tune_resistance}

* code bits through kit buffers
xcode0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2

* sequencer outputs held in the running state
xdut vdd_macro 0 iref vtune code0 code1 code2 vdd 0 vdd amp_ok outp outn vco_macro

* divider of the PLL as load
xdivider outp outn vdd 0 divider_load

.ends running_macro
