* VCO bias
.subckt vco_bias vdd vss iref en_bias settle en_core code0 code1 code2 cs vbank nbias_buf nbias_det

* Enable inverters
* minimum size, they drive switch gates only
xien_p en_bias_n en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xien_n en_bias_n en_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xisettle_p settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xisettle_n settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580

* Reference input switch
* transmission gate, because the pin falls to about 0.4 V at ss and -40 C where a lone PMOS is off; L = 0.5 for low leakage
xsref_n iref en_bias ref_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xsref_p iref en_bias_n ref_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580

* Reference diode
* one tail finger (20 uA)
xmref ref_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.450 as=1.450 pd=10.580 ps=10.580
* replica of the tail cascode at 20 uA, so the diode sits at the tail's own drain voltage
xmrefc ref_gate bias_gate ref_mid ref_mid sky130_fd_pr__pfet_01v8 w=4.75 l=0.25 nf=1 ad=1.377 as=1.377 pd=10.080 ps=10.080

* Tail gate filter
* about 53 kOhm with 1.9 pF at the gate gives 100 ns
xrfilt ref_gate tail_gate vdd sky130_fd_pr__res_high_po w=0.35 l=57
* 0.58 pF on top of the tail's own gate capacitance
xcfilt vdd tail_gate sky130_fd_pr__cap_mim_m3_1 w=17 l=17
* well under the diode's 3 kOhm; small to keep injection under 1 mV
xssettle_n ref_gate settle tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xssettle_p ref_gate settle_n tail_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580

* Cascode kick compensation
* The tail leaves triode when the cascode opens and pulls its gate down by tens of millivolts.
* This 64 fF step from en_core, delayed about 10 ns, puts the charge back (resize with the tail).
xrkick en_core kick vdd sky130_fd_pr__res_high_po w=0.35 l=108
xckick kick tail_gate sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68

* Tail and cascode
* 89 fingers of 20 uA give 1.78 mA at code 0, which keeps the varactor oxide of the highest band under 1.95 V
xmtail tail_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=445 l=0.35 nf=89 ad=129.05 as=129.05 pd=941.62 ps=941.62
* 4.75 um a finger; wide and short for a low vdsat and a fast turn-on, well tied to source to avoid body effect
xmcas cs cascode_gate tail_drain tail_drain sky130_fd_pr__pfet_01v8 w=422.75 l=0.25 nf=89 ad=122.5975 as=122.5975 pd=897.12 ps=897.12

* Code-weighted tail legs
* 44 uA a code step, up to 2.088 mA at code 7, where the tank resistance and the start-up loop gain are least.
* Each leg is switched at its cascode gate, so its tail fingers stay on the filtered gate in every state.
xmleg0 leg0_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.35 nf=2 ad=3.19 as=3.19 pd=23.16 ps=23.16
xmleg0c cs leg0_gate leg0_drain leg0_drain sky130_fd_pr__pfet_01v8 w=10.45 l=0.25 nf=2 ad=3.0305 as=3.0305 pd=22.06 ps=22.06
xmleg1 leg1_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.35 nf=4 ad=6.38 as=6.38 pd=46.32 ps=46.32
xmleg1c cs leg1_gate leg1_drain leg1_drain sky130_fd_pr__pfet_01v8 w=20.9 l=0.25 nf=4 ad=6.061 as=6.061 pd=44.12 ps=44.12
xmleg2 leg2_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.35 nf=8 ad=12.76 as=12.76 pd=92.64 ps=92.64
xmleg2c cs leg2_gate leg2_drain leg2_drain sky130_fd_pr__pfet_01v8 w=41.8 l=0.25 nf=8 ad=12.122 as=12.122 pd=88.24 ps=88.24

* Leg cascode gate switches
* transmission gate to the cascode bias when the bit is high, pull-up to VDD when it is low
xicode0_p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xicode0_n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.580 ps=1.580
xsleg0_n leg0_gate code0 cascode_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xsleg0_p leg0_gate code0_n cascode_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xpleg0 leg0_gate code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xicode1_p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xicode1_n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.580 ps=1.580
xsleg1_n leg1_gate code1 cascode_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xsleg1_p leg1_gate code1_n cascode_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xpleg1 leg1_gate code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xicode2_p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xicode2_n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.580 ps=1.580
xsleg2_n leg2_gate code2 cascode_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xsleg2_p leg2_gate code2_n cascode_gate vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xpleg2 leg2_gate code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580

* Tail cascode bias
* about 0.3 V at 60 uA, which sets the tail drain-source voltage
xrcas vdd cascode_top vdd sky130_fd_pr__res_high_po w=1.41 l=26
* cascode replica at the same current density
xmcasb cascode_gate cascode_gate cascode_top cascode_top sky130_fd_pr__pfet_01v8 w=14.25 l=0.25 nf=3 ad=4.132 as=4.132 pd=30.240 ps=30.240
xscas cascode_gate en_core cascode_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580
* three times the mirror current, to slew the cascode gate in about 15 ns
xmcas_sink cascode_sink nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=8.700 as=8.700 pd=63.480 ps=63.480
xpcas cascode_gate en_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580

* Mirror cascode bias
* the tail cascode bias at one third of the current
xrbias vdd bias_top vdd sky130_fd_pr__res_high_po w=1.41 l=78
xmbiasb bias_gate bias_gate bias_top bias_top sky130_fd_pr__pfet_01v8 w=4.75 l=0.25 nf=1 ad=1.377 as=1.377 pd=10.080 ps=10.080
xmbias_sink bias_gate nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.900 as=2.900 pd=20.580 ps=20.580

* NMOS mirror reference
* long channel, so its current hardly moves with VDD; it only sets the two cascode biases
xmnfeed nmos_gate ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=2 ad=17.400 as=17.400 pd=121.160 ps=121.160
xmndiode nmos_gate nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.900 as=2.900 pd=20.580 ps=20.580

* Buffer and detector currents
* one tail finger each, cascoded like the reference
xmbuf buf_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.450 as=1.450 pd=10.580 ps=10.580
xmbufc nbias_buf bias_gate buf_mid buf_mid sky130_fd_pr__pfet_01v8 w=4.75 l=0.25 nf=1 ad=1.377 as=1.377 pd=10.080 ps=10.080
xmdet det_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.450 as=1.450 pd=10.580 ps=10.580
xmdetc nbias_det bias_gate det_mid det_mid sky130_fd_pr__pfet_01v8 w=4.75 l=0.25 nf=1 ad=1.377 as=1.377 pd=10.080 ps=10.080

* Bank bias
* 140 uA, so that six 40 kOhm bank resistors still leave about 0.7 V
xmbank bank_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.35 nf=7 ad=10.150 as=10.150 pd=74.060 ps=74.060
xmbankc vbank bias_gate bank_mid bank_mid sky130_fd_pr__pfet_01v8 w=28 l=0.25 nf=7 ad=8.120 as=8.120 pd=60.060 ps=60.060
* clamps vbank near 0.8 V when no bank switch is on
xmbank_clamp vbank vbank vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.800 as=5.800 pd=41.160 ps=41.160

* Power-down clamps
* L = 0.5 because short pull-ups leak about 30 nA at 105 C into the reference and tail gates
xpref ref_gate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xptail tail_gate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xpbias bias_gate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xnngate nmos_gate en_bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xnbank vbank en_bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580

.ends vco_bias
