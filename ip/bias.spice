* tetcap bias mirror

* pMOS mirror unit with its cascode
.subckt bias_punit out pg pc vdd
xtop mid pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ large area for mirror matching
xcas out pc mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* unit replica stack for the vbn diode
.subckt bias_nstack top gate gc vss
xunit mid gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same device as the array unit
xcas top gc mid vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* OTA that holds the reference node at vplate
.subckt bias_ota vdd vss vplate fb pg ng
xina oa fb tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb pg vplate tail vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlda oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same density as the pass units
xldb pg oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail tail ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one ng copy, a low gm keeps the crossover below the pole at s
.ends

* pass devices, copies of the reference current and start-up
.subckt bias_mirror vdd vss pd s pg ng vbp vbpc vbn vbnc

* Miller compensation
xcomp pg cz sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1  $ 0.3 pF Miller cap, without it the loop rings with the pg load
xcz1 cz cz1 vss sky130_fd_pr__res_high_po w=0.35 l=101.8  $ 400 kOhm in series turns the Miller zero into phase lead
xcz2 cz1 cz2 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xcz3 cz2 cz3 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xcz4 cz3 s vss sky130_fd_pr__res_high_po w=0.35 l=101.8

* pass devices, 8 units of iref/8
* The cascode gates sit at ground because the units stay on while pd is high, when vbpc is
* held at VDD.
xpass0 s pg vss vdd bias_punit
xpass1 s pg vss vdd bias_punit
xpass2 s pg vss vdd bias_punit
xpass3 s pg vss vdd bias_punit
xpass4 s pg vss vdd bias_punit
xpass5 s pg vss vdd bias_punit
xpass6 s pg vss vdd bias_punit
xpass7 s pg vss vdd bias_punit

* nMOS master for the OTA tail
xfng ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngd ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long channel for the tail copies

* cascode gate for the current array
xfcas1 vbnc pg vss vdd bias_punit
xfcas2 vbnc pg vss vdd bias_punit
xvbncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the unit drain near 0.18 V

* unit gate, four iref/48 feeds into 100 cascoded unit replicas
xfna1 fna1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ six units in series carry a sixth of a pass unit
xfna2 fna2 pg fna1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfna3 fna3 pg fna2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfna4 fna4 pg fna3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfna5 fna5 pg fna4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfna6 vbn pg fna5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb1 fnb1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb2 fnb2 pg fnb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb3 fnb3 pg fnb2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb4 fnb4 pg fnb3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb5 fnb5 pg fnb4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnb6 vbn pg fnb5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc1 fnc1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc2 fnc2 pg fnc1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc3 fnc3 pg fnc2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc4 fnc4 pg fnc3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc5 fnc5 pg fnc4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnc6 vbn pg fnc5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnd1 fnd1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnd2 fnd2 pg fnd1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnd3 fnd3 pg fnd2 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnd4 fnd4 pg fnd3 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnd5 fnd5 pg fnd4 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfnd6 vbn pg fnd5 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replicas share the load of the array gates
xvbnd0 vbn vbn vbnc vss bias_nstack
xvbnd1 vbn vbn vbnc vss bias_nstack
xvbnd2 vbn vbn vbnc vss bias_nstack
xvbnd3 vbn vbn vbnc vss bias_nstack
xvbnd4 vbn vbn vbnc vss bias_nstack
xvbnd5 vbn vbn vbnc vss bias_nstack
xvbnd6 vbn vbn vbnc vss bias_nstack
xvbnd7 vbn vbn vbnc vss bias_nstack
xvbnd8 vbn vbn vbnc vss bias_nstack
xvbnd9 vbn vbn vbnc vss bias_nstack
xvbnd10 vbn vbn vbnc vss bias_nstack
xvbnd11 vbn vbn vbnc vss bias_nstack
xvbnd12 vbn vbn vbnc vss bias_nstack
xvbnd13 vbn vbn vbnc vss bias_nstack
xvbnd14 vbn vbn vbnc vss bias_nstack
xvbnd15 vbn vbn vbnc vss bias_nstack
xvbnd16 vbn vbn vbnc vss bias_nstack
xvbnd17 vbn vbn vbnc vss bias_nstack
xvbnd18 vbn vbn vbnc vss bias_nstack
xvbnd19 vbn vbn vbnc vss bias_nstack
xvbnd20 vbn vbn vbnc vss bias_nstack
xvbnd21 vbn vbn vbnc vss bias_nstack
xvbnd22 vbn vbn vbnc vss bias_nstack
xvbnd23 vbn vbn vbnc vss bias_nstack
xvbnd24 vbn vbn vbnc vss bias_nstack
xvbnd25 vbn vbn vbnc vss bias_nstack
xvbnd26 vbn vbn vbnc vss bias_nstack
xvbnd27 vbn vbn vbnc vss bias_nstack
xvbnd28 vbn vbn vbnc vss bias_nstack
xvbnd29 vbn vbn vbnc vss bias_nstack
xvbnd30 vbn vbn vbnc vss bias_nstack
xvbnd31 vbn vbn vbnc vss bias_nstack
xvbnd32 vbn vbn vbnc vss bias_nstack
xvbnd33 vbn vbn vbnc vss bias_nstack
xvbnd34 vbn vbn vbnc vss bias_nstack
xvbnd35 vbn vbn vbnc vss bias_nstack
xvbnd36 vbn vbn vbnc vss bias_nstack
xvbnd37 vbn vbn vbnc vss bias_nstack
xvbnd38 vbn vbn vbnc vss bias_nstack
xvbnd39 vbn vbn vbnc vss bias_nstack
xvbnd40 vbn vbn vbnc vss bias_nstack
xvbnd41 vbn vbn vbnc vss bias_nstack
xvbnd42 vbn vbn vbnc vss bias_nstack
xvbnd43 vbn vbn vbnc vss bias_nstack
xvbnd44 vbn vbn vbnc vss bias_nstack
xvbnd45 vbn vbn vbnc vss bias_nstack
xvbnd46 vbn vbn vbnc vss bias_nstack
xvbnd47 vbn vbn vbnc vss bias_nstack
xvbnd48 vbn vbn vbnc vss bias_nstack
xvbnd49 vbn vbn vbnc vss bias_nstack
xvbnd50 vbn vbn vbnc vss bias_nstack
xvbnd51 vbn vbn vbnc vss bias_nstack
xvbnd52 vbn vbn vbnc vss bias_nstack
xvbnd53 vbn vbn vbnc vss bias_nstack
xvbnd54 vbn vbn vbnc vss bias_nstack
xvbnd55 vbn vbn vbnc vss bias_nstack
xvbnd56 vbn vbn vbnc vss bias_nstack
xvbnd57 vbn vbn vbnc vss bias_nstack
xvbnd58 vbn vbn vbnc vss bias_nstack
xvbnd59 vbn vbn vbnc vss bias_nstack
xvbnd60 vbn vbn vbnc vss bias_nstack
xvbnd61 vbn vbn vbnc vss bias_nstack
xvbnd62 vbn vbn vbnc vss bias_nstack
xvbnd63 vbn vbn vbnc vss bias_nstack
xvbnd64 vbn vbn vbnc vss bias_nstack
xvbnd65 vbn vbn vbnc vss bias_nstack
xvbnd66 vbn vbn vbnc vss bias_nstack
xvbnd67 vbn vbn vbnc vss bias_nstack
xvbnd68 vbn vbn vbnc vss bias_nstack
xvbnd69 vbn vbn vbnc vss bias_nstack
xvbnd70 vbn vbn vbnc vss bias_nstack
xvbnd71 vbn vbn vbnc vss bias_nstack
xvbnd72 vbn vbn vbnc vss bias_nstack
xvbnd73 vbn vbn vbnc vss bias_nstack
xvbnd74 vbn vbn vbnc vss bias_nstack
xvbnd75 vbn vbn vbnc vss bias_nstack
xvbnd76 vbn vbn vbnc vss bias_nstack
xvbnd77 vbn vbn vbnc vss bias_nstack
xvbnd78 vbn vbn vbnc vss bias_nstack
xvbnd79 vbn vbn vbnc vss bias_nstack
xvbnd80 vbn vbn vbnc vss bias_nstack
xvbnd81 vbn vbn vbnc vss bias_nstack
xvbnd82 vbn vbn vbnc vss bias_nstack
xvbnd83 vbn vbn vbnc vss bias_nstack
xvbnd84 vbn vbn vbnc vss bias_nstack
xvbnd85 vbn vbn vbnc vss bias_nstack
xvbnd86 vbn vbn vbnc vss bias_nstack
xvbnd87 vbn vbn vbnc vss bias_nstack
xvbnd88 vbn vbn vbnc vss bias_nstack
xvbnd89 vbn vbn vbnc vss bias_nstack
xvbnd90 vbn vbn vbnc vss bias_nstack
xvbnd91 vbn vbn vbnc vss bias_nstack
xvbnd92 vbn vbn vbnc vss bias_nstack
xvbnd93 vbn vbn vbnc vss bias_nstack
xvbnd94 vbn vbn vbnc vss bias_nstack
xvbnd95 vbn vbn vbnc vss bias_nstack
xvbnd96 vbn vbn vbnc vss bias_nstack
xvbnd97 vbn vbn vbnc vss bias_nstack
xvbnd98 vbn vbn vbnc vss bias_nstack
xvbnd99 vbn vbn vbnc vss bias_nstack

* vbn kick while the unit current is far below its value
* vbn would otherwise rise at the feed current over the gate load, about 60 mV/us at ss,
* after a supply ramp.
xkl1 kl1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ six in series, about a 24th of a pass unit
xkl2 kl2 pg kl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkl3 kl3 pg kl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkl4 kl4 pg kl3 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkl5 kl5 pg kl4 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkl6 vbnlow pg kl5 vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkdc vbnlow vbnc kdm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps the swing of vbnlow off vbn
xkdet kdm vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ short, so it outruns its feed below the final vbn
xkip kon vbnlow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gates keep vbnlow fast
xkin kon vbnlow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xks1 ks pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ four pass-unit copies, six times the vbn feed
xks2 ks pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xks3 ks pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xks4 ks pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xksw vbn kon ks vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long, so its leakage adds nothing to the vbn feed

* start-up, pulls pg while s is low
xsup1 su1 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, to keep the inverter current near 1 nA once s is up
xsup2 kick s su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsun1 kick s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkick pg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, to limit the overshoot of s

* power-down inverter
xpdip pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdin pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* detector load bias, ib per diode device, off while pd is high
xvbpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same device as the detector load
xvbpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc vbp vbpc vss sky130_fd_pr__res_high_po w=0.35 l=92  $ drop of about 0.18 V keeps the load device saturated
xibon vbpc pdb ibd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drops about 10 mV at 2 uA
xibsink ibd ngi vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 2 uA, wide to stay saturated with vbpc near 0.18 V at ss

* master of the ib sink
* The sink has its own master because its turn-on moves the gate, which on ng would upset
* the OTA tail and with it every copy.
xfngi1 ngi pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfngi2 ngi pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xngid1 ngi ngi vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two of the ng master device, for the same ratio
xngid2 ngi ngi vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down clamps
* Clamps use L = 0.5 because minimum-length devices leak about 50 nA at ff, 85 C.
xoffvbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffvbpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* Only the detector's bias follows pd. The reference loop and the unit gates stay on
* while pd is high, so that the unit current is already settled when pd falls.
.subckt bias vdd vss vplate pd vbp vbpc vbn vbnc
xota vdd vss vplate s pg ng bias_ota
xmirror vdd vss pd s pg ng vbp vbpc vbn vbnc bias_mirror

* reference resistor, vplate/rref
xrref0 s r1 vss sky130_fd_pr__res_high_po w=0.35 l=101.8  $ 10 segments of 100 kOhm, iref = 0.9 uA at vplate 0.9 V
xrref1 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref2 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref3 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref4 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref5 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref6 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref7 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref8 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref9 r9 vss vss sky130_fd_pr__res_high_po w=0.35 l=101.8
.ends
