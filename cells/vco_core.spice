* VCO core
.subckt vco_core tp tn cs vtune code0 code1 code2 vbank vss

* Cross-coupled pair
* 768/0.18 gives gm*R/2 of 2.04 at the ss_hot band bottom with the 2.0 mA tail; L = 0.18 has under half the gds of L = 0.15
* The width is larger than gm alone needs, because the pair then loads the tank in triode at the peaks and trims the ff_cold swing.
xmp1 tp tn cs cs sky130_fd_pr__pfet_01v8 w=768 l=0.18 nf=96 ad=222.72 as=222.72 pd=1591.68 ps=1591.68
xmp2 tn tp cs cs sky130_fd_pr__pfet_01v8 w=768 l=0.18 nf=96 ad=222.72 as=222.72 pd=1591.68 ps=1591.68

* Varactors
* 62.4/0.5 sets 67 to 110 MHz a band over the corners at the simulated tank swing
xmv1 vtune tp vtune vtune sky130_fd_pr__pfet_01v8 w=62.4 l=0.5 nf=12 ad=18.1 as=18.1 pd=131.76 ps=131.76
xmv2 vtune tn vtune vtune sky130_fd_pr__pfet_01v8 w=62.4 l=0.5 nf=12 ad=18.1 as=18.1 pd=131.76 ps=131.76

* Bank bit 0
* 7.6 x 7.6 MIM gives a 43 MHz step with the off switch in series
xc0p tp b0p sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xc0n tn b0n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
* 74 um keeps the branch Q near 50 at ss_hot without eating the band ratio
xms0p b0p code0 vss vss sky130_fd_pr__nfet_01v8 w=74 l=0.15 nf=4 ad=21.46 as=21.46 pd=150.32 ps=150.32
xms0n b0n code0 vss vss sky130_fd_pr__nfet_01v8 w=74 l=0.15 nf=4 ad=21.46 as=21.46 pd=150.32 ps=150.32
* about 93 kOhm holds the off drain at vbank and loads vbank with only 9 uA a switch when on
xr0p vbank b0p vss sky130_fd_pr__res_high_po w=0.35 l=100
xr0n vbank b0n vss sky130_fd_pr__res_high_po w=0.35 l=100

* Bank bit 1
* twice bit 0 in MIM and switch
xc1p tp b1p sky130_fd_pr__cap_mim_m3_1 w=7.6 l=15.2
xc1n tn b1n sky130_fd_pr__cap_mim_m3_1 w=7.6 l=15.2
xms1p b1p code1 vss vss sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=8 ad=42.92 as=42.92 pd=300.64 ps=300.64
xms1n b1n code1 vss vss sky130_fd_pr__nfet_01v8 w=148 l=0.15 nf=8 ad=42.92 as=42.92 pd=300.64 ps=300.64
xr1p vbank b1p vss sky130_fd_pr__res_high_po w=0.35 l=100
xr1n vbank b1n vss sky130_fd_pr__res_high_po w=0.35 l=100

* Bank bit 2
* four times bit 0 in MIM and switch
xc2p tp b2p sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xc2n tn b2n sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xms2p b2p code2 vss vss sky130_fd_pr__nfet_01v8 w=296 l=0.15 nf=16 ad=85.84 as=85.84 pd=601.28 ps=601.28
xms2n b2n code2 vss vss sky130_fd_pr__nfet_01v8 w=296 l=0.15 nf=16 ad=85.84 as=85.84 pd=601.28 ps=601.28
xr2p vbank b2p vss sky130_fd_pr__res_high_po w=0.35 l=100
xr2n vbank b2n vss sky130_fd_pr__res_high_po w=0.35 l=100

.ends vco_core
