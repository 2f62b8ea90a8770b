* 16x16 1T1C array

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 plate tsn vss
+ c0=30 c1=30 c2=30 c3=30 c4=30 c5=30 c6=30 c7=30 c8=30 c9=30 c10=30 c11=30 c12=30 c13=30 c14=30 c15=30 r1=30 r2=30 r3=30 r4=30 r5=30 r6=30 r7=30 r8=30 r9=30 r10=30 r11=30 r12=30 r13=30 r14=30 r15=30
* column 0, rows 0 to 15
xc0 wl0 bl0 plate vss cell cf={c0}
xc1 wl1 bl0 plate vss cell cf={c1}
xc2 wl2 bl0 plate vss cell cf={c2}
xc3 wl3 bl0 plate vss cell cf={c3}
xc4 wl4 bl0 plate vss cell cf={c4}
xc5 wl5 bl0 plate vss cell cf={c5}
xc6 wl6 bl0 plate vss cell cf={c6}
xc7 wl7 bl0 plate vss cell cf={c7}
xc8 wl8 bl0 plate vss cell cf={c8}
xc9 wl9 bl0 plate vss cell cf={c9}
xc10 wl10 bl0 plate vss cell cf={c10}
xc11 wl11 bl0 plate vss cell cf={c11}
xc12 wl12 bl0 plate vss cell cf={c12}
xc13 wl13 bl0 plate vss cell cf={c13}
xc14 wl14 bl0 plate vss cell cf={c14}
xc15 wl15 bl0 plate vss cell cf={c15}

* row 0, columns 1 to 15, test site at column 5
xr1 wl0 bl1 plate vss cell cf={r1}
xr2 wl0 bl2 plate vss cell cf={r2}
xr3 wl0 bl3 plate vss cell cf={r3}
xr4 wl0 bl4 plate vss cell cf={r4}
xtsn wl0 bl5 tsn vss cell_site
xr6 wl0 bl6 plate vss cell cf={r6}
xr7 wl0 bl7 plate vss cell cf={r7}
xr8 wl0 bl8 plate vss cell cf={r8}
xr9 wl0 bl9 plate vss cell cf={r9}
xr10 wl0 bl10 plate vss cell cf={r10}
xr11 wl0 bl11 plate vss cell cf={r11}
xr12 wl0 bl12 plate vss cell cf={r12}
xr13 wl0 bl13 plate vss cell cf={r13}
xr14 wl0 bl14 plate vss cell cf={r14}
xr15 wl0 bl15 plate vss cell cf={r15}

* other 225 cells, lumped by row
* Row i's 15 cells hang on bit line i as one access device and one MIM, so every
* word line, the plate and the bit lines see the charge and the gate load of the real array.
xlacc1 bl1 wl1 sn1 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap1 sn1 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc2 bl2 wl2 sn2 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap2 sn2 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc3 bl3 wl3 sn3 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap3 sn3 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc4 bl4 wl4 sn4 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap4 sn4 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc5 bl5 wl5 sn5 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap5 sn5 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc6 bl6 wl6 sn6 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap6 sn6 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc7 bl7 wl7 sn7 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap7 sn7 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc8 bl8 wl8 sn8 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap8 sn8 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc9 bl9 wl9 sn9 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap9 sn9 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc10 bl10 wl10 sn10 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap10 sn10 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc11 bl11 wl11 sn11 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap11 sn11 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc12 bl12 wl12 sn12 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap12 sn12 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc13 bl13 wl13 sn13 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap13 sn13 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc14 bl14 wl14 sn14 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap14 sn14 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
xlacc15 bl15 wl15 sn15 vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=0.113 as=1.7 pd=1.38 ps=20.6
xlcap15 sn15 plate sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85

* junction load of the other 14 cells on each bit line
xljn1 bl1 vss bl1 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn2 bl2 vss bl2 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn3 bl3 vss bl3 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn4 bl4 vss bl4 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn5 bl5 vss bl5 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn6 bl6 vss bl6 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn7 bl7 vss bl7 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn8 bl8 vss bl8 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn9 bl9 vss bl9 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn10 bl10 vss bl10 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn11 bl11 vss bl11 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn12 bl12 vss bl12 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn13 bl13 vss bl13 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn14 bl14 vss bl14 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0
xljn15 bl15 vss bl15 vss sky130_fd_pr__nfet_01v8 w=5.88 l=0.15 ad=1.58 as=0 pd=19.3 ps=0

* estimated wire loads
* A bit line runs 74 um under the plate. A grounded met2 shield leaves 0.4 fF of it on the
* plate, which the step puts on MN like a cell, so it is kept as its own capacitor.
cblg0 bl0 vss 5.5f
cblp0 bl0 plate 0.4f
cblg1 bl1 vss 5.5f
cblp1 bl1 plate 0.4f
cblg2 bl2 vss 5.5f
cblp2 bl2 plate 0.4f
cblg3 bl3 vss 5.5f
cblp3 bl3 plate 0.4f
cblg4 bl4 vss 5.5f
cblp4 bl4 plate 0.4f
cblg5 bl5 vss 5.5f
cblp5 bl5 plate 0.4f
cblg6 bl6 vss 5.5f
cblp6 bl6 plate 0.4f
cblg7 bl7 vss 5.5f
cblp7 bl7 plate 0.4f
cblg8 bl8 vss 5.5f
cblp8 bl8 plate 0.4f
cblg9 bl9 vss 5.5f
cblp9 bl9 plate 0.4f
cblg10 bl10 vss 5.5f
cblp10 bl10 plate 0.4f
cblg11 bl11 vss 5.5f
cblp11 bl11 plate 0.4f
cblg12 bl12 vss 5.5f
cblp12 bl12 plate 0.4f
cblg13 bl13 vss 5.5f
cblp13 bl13 plate 0.4f
cblg14 bl14 vss 5.5f
cblp14 bl14 plate 0.4f
cblg15 bl15 vss 5.5f
cblp15 bl15 plate 0.4f
cwl0 wl0 vss 10f
cwl1 wl1 vss 10f
cwl2 wl2 vss 10f
cwl3 wl3 vss 10f
cwl4 wl4 vss 10f
cwl5 wl5 vss 10f
cwl6 wl6 vss 10f
cwl7 wl7 vss 10f
cwl8 wl8 vss 10f
cwl9 wl9 vss 10f
cwl10 wl10 vss 10f
cwl11 wl11 vss 10f
cwl12 wl12 vss 10f
cwl13 wl13 vss 10f
cwl14 wl14 vss 10f
cwl15 wl15 vss 10f
cpl plate vss 200f
.ends
