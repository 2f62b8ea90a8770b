* Word-line driver

.subckt wldrv in wl vdd vss
* input stage
* minimum size, so the logic sees about 2 fF
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.227 as=0.227 pd=2.22 ps=2.22

* output stage
* 16 access gates and 40 fF of wire move in under 1 ns at ss, a fanout of about 4 from the input stage
xn2 wl mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 wl mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
