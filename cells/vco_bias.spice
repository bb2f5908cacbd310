* VCO bias
.subckt vco_bias vdd vss iref en_bias settle en_core code0 code1 code2 cs vbank nbias_buf nbias_det bank0 bank1 bank2

* Enable inverters
xien_p en_bias_n en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xien_n en_bias_n en_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xisettle_p settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xisettle_n settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580

* Reference input switch
* transmission gate, because the pin sits near 0.4 V at ss_cold; L = 0.5 for low leakage
xsref_n iref en_bias ref_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xsref_p iref en_bias_n ref_gate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580

* Reference diode
* one tail finger, 20 uA
xmref ref_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.15 l=0.5 nf=1 ad=2.074 as=2.074 pd=14.880 ps=14.880
* replica of the tail cascode, so the diode sits at the tail's own drain voltage
xmrefc ref_gate bias_gate ref_mid ref_mid sky130_fd_pr__pfet_01v8_lvt w=4.75 l=0.35 nf=1 ad=1.378 as=1.378 pd=10.080 ps=10.080

* Tail gate filter
* The tail and leg gates are the filter capacitor, about 2.7 pF that returns to VDD through their sources and
* n-well. A MIM here would put its bottom plate on the substrate and split a rail step.
* 57 squares, about 18 kOhm, over n-well at VDD: about 50 ns, so that a kick on the tail gate from a rail edge
* is gone in half the time
xrfilt ref_gate tail_gate vdd sky130_fd_pr__res_high_po w=0.35 l=20
xssettle_n ref_gate settle tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xssettle_p ref_gate settle_n tail_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580

* Cascode kick compensation
* The tail leaves triode when the cascode opens and pulls its gate down through its gate-drain capacitance.
* This 64 fF step from en_core, delayed about 10 ns by the resistor, puts the charge back.
* Its far end is driven from the bias' own supply, so the tail gate never takes the level of the en_core driver.
xicore_p core_n en_core vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xicore_n core_n en_core vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.580 ps=1.580
xikick_p core_kick core_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xikick_n core_kick core_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.580 ps=1.580
xrkick core_kick kick vdd sky130_fd_pr__res_high_po w=0.35 l=108
xckick kick tail_gate sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68

* Tail and cascode
* 84 fingers of 20 uA, 1.68 mA at code 0, which keeps the varactor oxide under 1.95 V with the reference 5% high
* L = 0.5 for output resistance, because a rail step falls across the tail and cascode
xmtail tail_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=600.6 l=0.5 nf=84 ad=174.174 as=174.174 pd=1249.92 ps=1249.92
* low threshold, which lifts the cascode gates by about 0.45 V and leaves room to cascode their sinks
xmcas cs cascode_gate tail_drain tail_drain sky130_fd_pr__pfet_01v8_lvt w=399 l=0.35 nf=84 ad=115.71 as=115.71 pd=846.72 ps=846.72

* Code-weighted tail legs
* 58 uA a code step, 2.086 mA at code 7 where the start-up loop gain is least
* Each leg is switched at its cascode gate, so its tail fingers stay on the filtered gate in every state.
xmleg0 leg0_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=20.735 l=0.5 nf=2 ad=6.013 as=6.013 pd=42.63 ps=42.63
xmleg0c cs leg0_gate leg0_drain leg0_drain sky130_fd_pr__pfet_01v8_lvt w=13.775 l=0.35 nf=2 ad=3.995 as=3.995 pd=28.71 ps=28.71
xmleg1 leg1_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=41.47 l=0.5 nf=4 ad=12.026 as=12.026 pd=85.26 ps=85.26
xmleg1c cs leg1_gate leg1_drain leg1_drain sky130_fd_pr__pfet_01v8_lvt w=27.55 l=0.35 nf=4 ad=7.990 as=7.990 pd=57.42 ps=57.42
xmleg2 leg2_drain tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=82.94 l=0.5 nf=8 ad=24.053 as=24.053 pd=170.52 ps=170.52
xmleg2c cs leg2_gate leg2_drain leg2_drain sky130_fd_pr__pfet_01v8_lvt w=55.1 l=0.35 nf=8 ad=15.979 as=15.979 pd=114.84 ps=114.84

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

* Bank switch drivers
* The core's bank switches move the frequency with their gate voltage, so their drive rides a filtered copy of
* VDD (about 30 kOhm and 10 pF, 300 ns) that a rail step reaches only slowly.
xrbank_supply vdd bank_supply vdd sky130_fd_pr__res_high_po w=0.35 l=32
xcbank_supply vss bank_supply vss vss sky130_fd_pr__nfet_01v8 w=120 l=10 nf=3 ad=34.8 as=34.8 pd=241.74 ps=241.74
xdbank0_p bank0 code0_n bank_supply bank_supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580
xdbank0_n bank0 code0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xdbank1_p bank1 code1_n bank_supply bank_supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580
xdbank1_n bank1 code1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xdbank2_p bank2 code2_n bank_supply bank_supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580
xdbank2_n bank2 code2_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580

* Tail cascode bias
* sets the tail drain-source voltage, about 0.47 V at ss_cold with the sink near 73 uA
xrcas vdd cascode_top vdd sky130_fd_pr__res_high_po w=1.41 l=26
* cascode replica at the same current density
xmcasb cascode_gate cascode_gate cascode_top cascode_top sky130_fd_pr__pfet_01v8_lvt w=14.25 l=0.35 nf=3 ad=4.133 as=4.133 pd=30.24 ps=30.24
xscas cascode_gate en_core cascode_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.160 as=1.160 pd=8.580 ps=8.580
* cascoded sink, so its current and the gate's distance from VDD stay put when VDD moves
xmcas_sinkc cascode_sink nmos_cascode cascode_sink_mid vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
xmcas_sink cascode_sink_mid nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
xpcas cascode_gate en_core vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580

* Mirror cascode bias
* the tail cascode bias at one third of the current
xrbias vdd bias_top vdd sky130_fd_pr__res_high_po w=1.41 l=78
xmbiasb bias_gate bias_gate bias_top bias_top sky130_fd_pr__pfet_01v8_lvt w=4.75 l=0.35 nf=1 ad=1.378 as=1.378 pd=10.080 ps=10.080
xmbias_sinkc bias_gate nmos_cascode bias_sink_mid vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmbias_sink bias_sink_mid nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* NMOS mirror reference
* long channel, and cascoded so that its drain sits about as far below VDD as the reference diode's
xmnfeed nfeed_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=2 ad=17.400 as=17.400 pd=121.160 ps=121.160
* Its gate is the reference gate, not the mirror cascode bias, which needs the sinks' current before it forms.
xmnfeedc nmos_cascode ref_gate nfeed_mid nfeed_mid sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.900 as=2.900 pd=21.160 ps=21.160
* about 7 kOhm lifts the sink cascodes' gates 0.15 V above the diode
xrncas nmos_cascode nmos_gate vss sky130_fd_pr__res_high_po w=0.35 l=8
xmndiode nmos_gate nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* Buffer and detector currents
* One tail finger each, without a cascode: their loads sit too close to VDD for one at the slow corners.
xmbuf nbias_buf ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.15 l=0.5 nf=1 ad=2.074 as=2.074 pd=14.880 ps=14.880
xmdet nbias_det ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.15 l=0.5 nf=1 ad=2.074 as=2.074 pd=14.880 ps=14.880

* Bank bias
* 140 uA, so that six 40 kOhm bank resistors still leave about 0.7 V
xmbank bank_mid ref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=50.05 l=0.5 nf=7 ad=14.515 as=14.515 pd=104.16 ps=104.16
xmbankc vbank bias_gate bank_mid bank_mid sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7 ad=8.120 as=8.120 pd=60.060 ps=60.060
* clamps vbank near 0.8 V when no bank switch is on
xmbank_clamp vbank vbank vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.800 as=5.800 pd=41.160 ps=41.160

* Power-down clamps
* L = 0.5 because short pull-ups leak about 30 nA at 105 C into the reference and tail gates
xpref ref_gate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xptail tail_gate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xpbias bias_gate en_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.580 as=0.580 pd=4.580 ps=4.580
xnncas nmos_cascode en_bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xnngate nmos_gate en_bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580
xnbank vbank en_bias_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.290 as=0.290 pd=2.580 ps=2.580

* Estimated routes
* The filtered and cascode nets must run over n-well or metal tied to VDD: 15 fF from the tail gate to the
* substrate costs about 9 degrees of phase in a rail step at ss_cold. Only the shield's edge sees the substrate.
cwire_tail_gate tail_gate vdd 15f
cwire_tail_gate_edge tail_gate vss 1f
cwire_ref_gate ref_gate vdd 10f
cwire_cascode_gate cascode_gate vdd 20f
cwire_cascode_gate_edge cascode_gate vss 2f

.ends vco_bias
