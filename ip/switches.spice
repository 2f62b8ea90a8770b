* Column, ground and plate switches

.subckt switches bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 mn plate vplate csel0 csel1 csel2 csel3 csel4 csel5 csel6 csel7 csel8 csel9 csel10 csel11 csel12 csel13 csel14 csel15 blgnd0 blgnd1 blgnd2 blgnd3 blgnd4 blgnd5 blgnd6 blgnd7 blgnd8 blgnd9 blgnd10 blgnd11 blgnd12 blgnd13 blgnd14 blgnd15 pgnd pvp vdd vss
* column switches
* L 0.5 keeps the 15 off switches' leakage on MN at pA, W 1 for tens of kOhm at ss
xcol0 bl0 csel0 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol1 bl1 csel1 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol2 bl2 csel2 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol3 bl3 csel3 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol4 bl4 csel4 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol5 bl5 csel5 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol6 bl6 csel6 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol7 bl7 csel7 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol8 bl8 csel8 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol9 bl9 csel9 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol10 bl10 csel10 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol11 bl11 csel11 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol12 bl12 csel12 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol13 bl13 csel13 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol14 bl14 csel14 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol15 bl15 csel15 mn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit-line ground switches
xgnd0 bl0 blgnd0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd1 bl1 blgnd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd2 bl2 blgnd2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd3 bl3 blgnd3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd4 bl4 blgnd4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd5 bl5 blgnd5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd6 bl6 blgnd6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd7 bl7 blgnd7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd8 bl8 blgnd8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd9 bl9 blgnd9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd10 bl10 blgnd10 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd11 bl11 blgnd11 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd12 bl12 blgnd12 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd13 bl13 blgnd13 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd14 bl14 blgnd14 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd15 bl15 blgnd15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate switch to VPLATE
* At ss and cold both devices see only VDD/2 of drive. The nMOS body is tied to the plate
* in an isolated p-well on deep n-well, so it has no body effect when on. The pMOS well sits
* on VPLATE for the same reason, and both need wells of their own. 8 x 25 um of nMOS give
* 100 ohm at ss, 1.62 V and -40 C.
xpvinvn pvpb pvp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpvinvp pvpb pvp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpvp0 plate pvpb vplate vplate sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvp1 plate pvpb vplate vplate sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn0 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn1 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn2 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn3 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn4 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn5 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn6 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6
xpvn7 plate pvp vplate plate sky130_fd_pr__nfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.6 ps=50.6

* plate ground switch
* 7 pF to ground well inside one DISCHARGE cycle
xpg plate pgnd vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* node capacitor
* 300 fF by the kit equation, 12.1 um square
xcn mn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends
