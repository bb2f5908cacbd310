* Waking macro testbench circuit

* bench parts
.include benches/ref_sink.spice
.include benches/divider_load.spice

* supply and reference
vdd vdd 0 {vdd}
xreference iref vdd 0 ref_sink

* tuning voltage through the loop filter resistance
vtune_source tune_source 0 1.5
rtune tune_source vtune 10k

* code 7 through kit buffers
vcode code_source 0 {vdd}
xcode0 code_source 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
xcode1 code_source 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
xcode2 code_source 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2

* clock, reset and enable through kit buffers
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 12.3n 25n)
vreset reset_source 0 pwl(0 0 5n 0 5.2n {vdd})
venable enable_source 0 pwl(0 0 50n 0 50.2n {vdd})
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xreset reset_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* sequencer in Icarus
aadc [clk rst_n en amp_ok] [d_clk d_rst_n d_en d_amp_ok] to_logic
.model to_logic adc_bridge(in_low=0.6 in_high=1.2 rise_delay=20p fall_delay=20p)
asequencer [d_clk d_rst_n d_en d_amp_ok] [d_en_bias d_settle d_en_core d_ready d_kick] sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_seq_cosim.vvp"])
adac [d_en_bias d_settle d_en_core d_ready] [seq_en_bias seq_settle seq_en_core ready] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=100p t_fall=100p)

* the macro and its load
xdut vdd 0 iref vtune code0 code1 code2 seq_en_bias seq_settle seq_en_core amp_ok outp outn vco_macro
xdivider outp outn vdd 0 divider_load

* start kick of about 1 fC into each tank side, 1 mV differential
ainvert d_kick d_kick_bar kick_invert
.model kick_invert d_inverter(rise_delay=1p fall_delay=1p)
akick [d_kick d_kick_bar] [kick_p kick_n] kick_edge
.model kick_edge dac_bridge(out_low=0 out_high=1.8 out_undef=0 input_load=1f t_rise=40p t_fall=40p)
ckick_p kick_p xdut.tp 0.59f
ckick_n kick_n xdut.tn 0.59f
