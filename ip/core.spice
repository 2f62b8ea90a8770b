* Reference device and current array
* idac_unit: one unary current source, enabled at its gate
.subckt idac_unit out en vbn vbnc vdd vss
* gate switch
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
* pass sits at vbn, about 0.4 V, so an nMOS passes it with full overdrive
xpass vbn en gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38
xoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.113 as=0.113 pd=1.38 ps=1.38

* source and cascode
* W 1 L 4: weak inversion at 0.9 nA, area for 7% sigma a unit and 1.4% for 24
xsrc mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode keeps the source's drain fixed while the output swings 0.3 V to VDD/2
xcas out vbnc mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* core: reference nMOS, 32 units and the steering pair
.subckt core mn drn dump en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 dis disb vbn vbnc vcr vdd vss
* reference device
* W 40 L 1: trip voltage 0.56 V at ss and cold, long channel for gain
xref rd mn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
* The cascode holds the reference drain still, so its gate-drain charge stays off MN
* while drn swings to the inverter.
xrefc drn vcr rd vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* current units
xunit0 isum en0 vbn vbnc vdd vss idac_unit
xunit1 isum en1 vbn vbnc vdd vss idac_unit
xunit2 isum en2 vbn vbnc vdd vss idac_unit
xunit3 isum en3 vbn vbnc vdd vss idac_unit
xunit4 isum en4 vbn vbnc vdd vss idac_unit
xunit5 isum en5 vbn vbnc vdd vss idac_unit
xunit6 isum en6 vbn vbnc vdd vss idac_unit
xunit7 isum en7 vbn vbnc vdd vss idac_unit
xunit8 isum en8 vbn vbnc vdd vss idac_unit
xunit9 isum en9 vbn vbnc vdd vss idac_unit
xunit10 isum en10 vbn vbnc vdd vss idac_unit
xunit11 isum en11 vbn vbnc vdd vss idac_unit
xunit12 isum en12 vbn vbnc vdd vss idac_unit
xunit13 isum en13 vbn vbnc vdd vss idac_unit
xunit14 isum en14 vbn vbnc vdd vss idac_unit
xunit15 isum en15 vbn vbnc vdd vss idac_unit
xunit16 isum en16 vbn vbnc vdd vss idac_unit
xunit17 isum en17 vbn vbnc vdd vss idac_unit
xunit18 isum en18 vbn vbnc vdd vss idac_unit
xunit19 isum en19 vbn vbnc vdd vss idac_unit
xunit20 isum en20 vbn vbnc vdd vss idac_unit
xunit21 isum en21 vbn vbnc vdd vss idac_unit
xunit22 isum en22 vbn vbnc vdd vss idac_unit
xunit23 isum en23 vbn vbnc vdd vss idac_unit
xunit24 isum en24 vbn vbnc vdd vss idac_unit
xunit25 isum en25 vbn vbnc vdd vss idac_unit
xunit26 isum en26 vbn vbnc vdd vss idac_unit
xunit27 isum en27 vbn vbnc vdd vss idac_unit
xunit28 isum en28 vbn vbnc vdd vss idac_unit
xunit29 isum en29 vbn vbnc vdd vss idac_unit
xunit30 isum en30 vbn vbnc vdd vss idac_unit
xunit31 isum en31 vbn vbnc vdd vss idac_unit

* steering pair
* long channel keeps the off side's leakage into MN at pA
xsteer isum dis mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
xdump isum disb dump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.113 as=0.113 pd=1.38 ps=1.38
.ends
