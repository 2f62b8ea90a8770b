* Trip detector

.subckt detector mn drn trip az azb vbp vbpc vcr vdd vss
* load at Ib
* W 2 L 2 matches the bias diode, long channel for output resistance
xload cas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc drn vbpc cas vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference cascode bias
* A quarter of Ib into a long diode holds the reference drain at 0.18 to 0.22 V over corners.
xcrp vcr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcrd vcr vcr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bypass takes the cascode's kick at the plate step
xcrc vcr vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* auto-zero switch
* small and long so its charge and leakage on MN stay a fraction of a step
xaz drn az mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* half-size dummy, shorted, takes back the channel charge on MN
xazd mn azb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverter
* long channels limit the crowbar current while drn sits at the trip voltage
xi1n mid drn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p mid drn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverter
xi2n trip mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p trip mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
