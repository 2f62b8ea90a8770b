tetcap bias reference loop gain

* supplies and static controls, bias on
vdd vdd 0 {vdd}
vpl vplate 0 {vplate}
von on_s 0 {vdd}
ron on_s on 1k
voff off_s 0 0
roff off_s off 1k

* bias built from its own parts, loop broken at the OTA input
* The resistor segments repeat those of the bias block, and the unbroken copy below checks
* that both sit at the same operating point.
xota vdd 0 vplate fb pg ng bias_ota
xmirror vdd 0 off s pg ng vbp vbpc vbn vbnc bias_mirror
xrref0 s r1 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref1 r1 r2 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref2 r2 r3 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref3 r3 r4 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref4 r4 r5 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref5 r5 r6 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref6 r6 r7 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref7 r7 r8 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref8 r8 r9 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
xrref9 r9 0 0 sky130_fd_pr__res_high_po w=0.35 l=101.8
vinj fb s dc 0 ac 1
iinj 0 fb dc 0 ac 0

* loads of the whole circuit: 24 units into the dump node, detector in auto-zero
xcore mn drn vplate on on on on on on on on on on on on on on on on on on on on on on on on
+ off off off off off off off off off on vbn vbnc vcr vdd 0 core
xdet mn drn trip on off vbp vbpc vcr vdd 0 detector

* unbroken bias with the same loads
xref vdd 0 vplate off vbpref vbpcref vbnref vbncref bias
xcoreref mnref drnref vplate on on on on on on on on on on on on on on on on on on on on on on on on
+ off off off off off off off off off on vbnref vbncref vcrref vdd 0 core
xdetref mnref drnref tripref on off vbpref vbpcref vcrref vdd 0 detector

.control
op
let pg_error = abs(v(pg) - v(xref.pg))
let vbn_error = abs(v(vbn) - v(vbnref))
let s_error = abs(v(s) - v(vplate))
let pg_error_mv = pg_error * 1e3
let vbn_error_mv = vbn_error * 1e3
let s_error_mv = s_error * 1e3
echo "biasloop: operating point against the unbroken bias"
echo "pg_error_mv = $&pg_error_mv"
echo "vbn_error_mv = $&vbn_error_mv"
echo "s_error_mv = $&s_error_mv"
let op_wrong = (pg_error gt 100u) or (vbn_error gt 100u) or (s_error gt 5m)

* voltage injection, then current injection
ac dec 20 10 1g
let tv = -v(s) / v(fb)
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 10 1g
let ti = ac2.i(vinj) / (1 - ac2.i(vinj))

* combine the two injections
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let magnitude = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_dc find magnitude at=10
meas ac ugf when magnitude=1 fall=1
meas ac phase_ugf find phase when magnitude=1 fall=1
let margin = 180 + phase_ugf
let gain_db = 20 * log10(gain_dc)
let ugf_mhz = ugf / 1e6

* an operating point away from the real bias, or a lost crossing, is no margin
if op1.op_wrong
  echo "biasloop: broken loop not at the operating point of the bias"
  let margin = 0
end
if gain_dc le 1
  echo "biasloop: no loop gain"
  let margin = 0
end
echo "dc_gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end
