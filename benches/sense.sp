tetcap sense amplifier resolution with a column's load
.include $ROOT/ip/cell.spice

.option klu
.csparam supply={vdd}
.param kick=1u
.param hold_start=0

* set the supplies and static controls, normal mode with no write
vdd vdd 0 {vdd}
vpl vplate 0 {vplate}
vwe we 0 0
vdin din 0 0

* precharge until 10 ns, sense from 15 to 75 ns as in a normal read
vpre pre 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
vsae sae 0 pwl(0 0 15n 0 15.2n {vdd} 75n {vdd} 75.2n 0)

* move the bit line at 12 ns by a charge pulse, which adds no load to it
ikick 0 bl pwl(0 0 12n 0 12.1n {kick} 13n {kick} 13.1n 0)

xdut bl vplate vdd pre sae we din dout vdd 0 sense

* column 0 with its word lines off, even rows storing 0 and odd rows VDD
xc0 0 bl vplate 0 cell
xc1 0 bl vplate 0 cell
xc2 0 bl vplate 0 cell
xc3 0 bl vplate 0 cell
xc4 0 bl vplate 0 cell
xc5 0 bl vplate 0 cell
xc6 0 bl vplate 0 cell
xc7 0 bl vplate 0 cell
xc8 0 bl vplate 0 cell
xc9 0 bl vplate 0 cell
xc10 0 bl vplate 0 cell
xc11 0 bl vplate 0 cell
xc12 0 bl vplate 0 cell
xc13 0 bl vplate 0 cell
xc14 0 bl vplate 0 cell
xc15 0 bl vplate 0 cell
.ic v(xc0.sn)=0 v(xc2.sn)=0 v(xc4.sn)=0 v(xc6.sn)=0 v(xc8.sn)=0 v(xc10.sn)=0 v(xc12.sn)=0 v(xc14.sn)=0
.ic v(xc1.sn)={vdd} v(xc3.sn)={vdd} v(xc5.sn)={vdd} v(xc7.sn)={vdd} v(xc9.sn)={vdd} v(xc11.sn)={vdd}
.ic v(xc13.sn)={vdd} v(xc15.sn)={vdd}

* estimated bit-line wire load
cblg bl 0 5.5f
cblp bl vplate 0.4f

* column 0's column and ground switches, both off, and the node capacitor behind the first
xcol bl 0 mn 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd bl 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cmn mn 0 300f

* Start the data latch opposite to the expected bit, so that every pass is a real write of it.
.ic v(xdut.hold)={hold_start} v(xdut.holdb)={vdd - hold_start}

.control
save v(bl) v(xdut.vref) v(dout)
set top = 4e-6
set steps = 10

* Search each sign over kicks of either sign, so that the search crosses the latch's own
* offset: one try at the top step, then a bisection of fixed length. The search state is
* kept in variables, because every run starts a new plot.
foreach sign 1 -1
  let start = supply * ($sign lt 0)
  alterparam hold_start = $&start
  set low = -$top
  set high = $top
  set best = 1
  set try = 0
  while $try le $steps
    if $try eq 0
      let amplitude = $top
    else
      let amplitude = ($low + $high) / 2
    end
    let value = $sign * amplitude
    alterparam kick = $&value
    reset
    tran 10p 80n 0 50p
    meas tran vbl find v(bl) at=14.9n
    meas tran vref find v(xdut.vref) at=14.9n
    meas tran vout find v(dout) at=80n
    let difference = vbl - vref
    let read = vout gt supply / 2
    let wanted = $sign gt 0
    let right = (read eq wanted) * ($sign * difference gt 0)
    echo "progress: sign $sign charge pulse $&value A, bl - vref $&difference V, dout $&vout V, right $&right"
    if $try gt 0
      if right gt 0
        set high = "$&amplitude"
      else
        set low = "$&amplitude"
      end
    end
    if right gt 0
      let smaller = abs(difference) lt $best
      if smaller gt 0
        let magnitude = abs(difference)
        set best = "$&magnitude"
      end
    end
    let next = $try + 1
    set try = "$&next"
  end
  if $sign gt 0
    set positive = $best
  else
    set negative = $best
  end
end

let resolution_pos_mv = $positive * 1000
let resolution_neg_mv = $negative * 1000
let resolution_mv = max(resolution_pos_mv, resolution_neg_mv)
echo "resolution_pos_mv = $&resolution_pos_mv"
echo "resolution_neg_mv = $&resolution_neg_mv"
echo "resolution_mv = $&resolution_mv"
.endc
.end
