* VCO macro
.subckt vco_macro vdd vss iref vtune code0 code1 code2 seq_en_bias seq_settle seq_en_core amp_ok outp outn

* sequencer output drivers
xdrive_bias seq_en_bias vss vss vdd vdd en_bias sky130_fd_sc_hd__buf_2
xdrive_settle seq_settle vss vss vdd vdd settle sky130_fd_sc_hd__buf_2
xdrive_core seq_en_core vss vss vdd vdd en_core sky130_fd_sc_hd__buf_2

* amplitude flag to the sequencer, buffered and never inverted
xdrive_amp_ok detector_ok vss vss vdd vdd amp_ok sky130_fd_sc_hd__buf_2

* analog blocks
xbias vdd vss iref en_bias settle en_core code0 code1 code2 cs vbank nbias_buf nbias_det bank0 bank1 bank2 vco_bias
xcore tp tn cs vtune bank0 bank1 bank2 vbank vss vco_core
xcoil tp tn vss vco_coil
xbuffer vdd vss tp tn outp outn nbias_buf en_core vco_buffer
xdetector vdd vss tp tn nbias_det en_bias detector_ok vco_detector

* estimated wiring
xwires tp tn cs vbank nbias_buf nbias_det en_bias en_core outp outn vss wire_loads

.ends vco_macro
