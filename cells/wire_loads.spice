* Estimated wire loads
.subckt wire_loads tp tn cs vbank nbias_buf nbias_det en_bias en_core outp outn vss

* tank rails from the core's edge to coil, buffer and detector
ctp tp vss 8f
ctn tn vss 8f

* tail to the core's edge
ccs cs vss 10f

* bias distribution
cvbank vbank vss 10f
cnbias_buf nbias_buf vss 8f
cnbias_det nbias_det vss 8f
cen_bias en_bias vss 12f
cen_core en_core vss 12f

* buffer outputs to macro edge
coutp outp vss 10f
coutn outn vss 10f

.ends wire_loads
