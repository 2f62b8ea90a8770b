* tetcap bias start-up and wake

* supplies ramp together over 10 us
vsup vsupsrc 0 pwl(0 0 10u {vdd})
rsup vsupsrc vddr 10
vplsup vplsrc 0 pwl(0 0 10u {vplate})
rplsup vplsrc vplr 10

* power-down pulse once the supply is steady
vpd pdsrc 0 pwl(0 0 20u 0 20.0002u {vdd} 25u {vdd} 25.0002u 0)
rpd pdsrc pd 1k

* bias under test, supply sensed
vmdd vddr vddb 0
vmpl vplr vplb 0
xdut vddb 0 vplb pd vbp vbpc vbn vbnc bias

* detector-like load at ib
xload lmid vbp vddr vddr sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadc ldrn vbpc lmid vddr sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmib ldrn lres 0
xlres lres 0 0 sky130_fd_pr__res_high_po w=0.35 l=410

* 33 array units summed into a follower-held node
.subckt unitstack top vbn vbnc
xunit mid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas top vbnc mid 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
xu0 sum vbn vbnc unitstack
xu1 sum vbn vbnc unitstack
xu2 sum vbn vbnc unitstack
xu3 sum vbn vbnc unitstack
xu4 sum vbn vbnc unitstack
xu5 sum vbn vbnc unitstack
xu6 sum vbn vbnc unitstack
xu7 sum vbn vbnc unitstack
xu8 sum vbn vbnc unitstack
xu9 sum vbn vbnc unitstack
xu10 sum vbn vbnc unitstack
xu11 sum vbn vbnc unitstack
xu12 sum vbn vbnc unitstack
xu13 sum vbn vbnc unitstack
xu14 sum vbn vbnc unitstack
xu15 sum vbn vbnc unitstack
xu16 sum vbn vbnc unitstack
xu17 sum vbn vbnc unitstack
xu18 sum vbn vbnc unitstack
xu19 sum vbn vbnc unitstack
xu20 sum vbn vbnc unitstack
xu21 sum vbn vbnc unitstack
xu22 sum vbn vbnc unitstack
xu23 sum vbn vbnc unitstack
xu24 sum vbn vbnc unitstack
xu25 sum vbn vbnc unitstack
xu26 sum vbn vbnc unitstack
xu27 sum vbn vbnc unitstack
xu28 sum vbn vbnc unitstack
xu29 sum vbn vbnc unitstack
xu30 sum vbn vbnc unitstack
xu31 sum vbn vbnc unitstack
xu32 sum vbn vbnc unitstack
vmiu vddr fdrn 0
xfgtop vddr fgate 0 sky130_fd_pr__res_high_po w=0.35 l=200
xfgbot fgate 0 0 sky130_fd_pr__res_high_po w=0.35 l=300
xfollow fdrn fgate sum 0 sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* bleed keeps the follower stiff, its current is subtracted
vmbleed sum bleed 0
xbleed bleed 0 0 sky130_fd_pr__res_high_po w=0.35 l=400

.save i(vmiu) i(vmbleed) i(vmib) i(vmdd) i(vmpl) v(vbn) v(sum)

.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7

.control
echo "startup: ramp, pd pulse at 20 us, run to 35 us"
tran 10n 35u 0 20n

* currents against their values at the end of the run
let iu = (i(vmiu) - i(vmbleed))/33
let ib = i(vmib)
let npt = length(time)
let iu_end = iu[npt-1]
let ib_end = ib[npt-1]
let ibias = i(vmdd) + i(vmpl)
let ibias_end = ibias[npt-1]
meas tran ipd_off avg ibias from=23u to=25u

* flag points outside 2 percent of the final values
let eu = abs(iu/(abs(iu_end) + 1e-15) - 1)
let eb = abs(ib/(abs(ib_end) + 1e-12) - 1)
let bad = (eu gt 0.02) or (eb gt 0.02)
let late1 = bad * (time ge 10u) * (time lt 20u) * time
let late2 = bad * (time ge 25u) * time
let settle = vecmax(late1) - 10u
let wake = vecmax(late2) - 25u
if settle lt 0
  let settle = 0
end
if wake lt 0
  let wake = 0
end

* a dead bias counts as never settled
if (iu_end lt 0.3n) or (ib_end lt 0.3u)
  echo "startup: bias currents missing at the end of the run"
  let settle = 10u
  let wake = 10u
end

let settle_us = settle*1e6
let wake_us = wake*1e6
let iu_na = iu_end*1e9
let ib_ua = ib_end*1e6
let ibias_ua = ibias_end*1e6
let ipd_na = ipd_off*1e9
let sum_v = v(sum)[npt-1]
echo "settle_us = $&settle_us"
echo "wake_us = $&wake_us"
echo "iu_na = $&iu_na"
echo "ib_ua = $&ib_ua"
echo "ibias_ua = $&ibias_ua"
echo "ipd_na = $&ipd_na"
echo "sum_v = $&sum_v"
.endc
.end
