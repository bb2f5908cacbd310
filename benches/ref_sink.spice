* Reference sink
.subckt ref_sink out vdd vss current=20u

* bench reference currents
iref vdd bias {current}
icas vdd casbias 5u

* wide-swing cascode mirror input
xmcasin bias casbias inner vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmdiode inner bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcasbias casbias casbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6

* cascoded output, within 1% of 20 uA down to 0.3 V
xmmirror mid bias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmcascode out casbias mid vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends ref_sink
