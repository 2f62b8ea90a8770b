tetcap linearity, RTL logic in d_cosim
.csparam half={vdd/2}

.include pins.inc
.include reset.inc
.include captrue.inc
.include ../ip/array.spice
.include ../ip/tetcap.spice
.include logic_rtl.spice

* measurement pins
vmeas meas_s 0 pwl(0 0 300n 0 300.2n {vdd})
rmeas meas_s meas 1k
vstart start_s 0 pwl(0 0 8010n 0 8010.2n {vdd} 8210n {vdd} 8210.2n 0 12410n 0 12410.2n {vdd} 12610n {vdd} 12610.2n 0 16810n 0 16810.2n {vdd} 17010n {vdd} 17010.2n 0 21210n 0 21210.2n {vdd} 21410n {vdd} 21410.2n 0 25610n 0 25610.2n {vdd} 25810n {vdd} 25810.2n 0 30010n 0 30010.2n {vdd} 30210n {vdd} 30210.2n 0 34410n 0 34410.2n {vdd} 34610n {vdd} 34610.2n 0 38810n 0 38810.2n {vdd} 39010n {vdd} 39010.2n 0 43210n 0 43210.2n {vdd} 43410n {vdd} 43410.2n 0)
rstart start_s start 1k
vrow0 row0_s 0 pwl(0 0 12210n {0*vdd} 12210.2n {1*vdd} 16610n {1*vdd} 16610.2n {0*vdd} 21010n {0*vdd} 21010.2n {1*vdd} 25410n {1*vdd} 25410.2n {0*vdd} 29810n {0*vdd} 29810.2n {1*vdd} 34210n {1*vdd} 34210.2n {0*vdd} 38610n {0*vdd} 38610.2n {1*vdd} 43010n {1*vdd} 43010.2n {0*vdd})
rrow0 row0_s row0 1k
vrow1 row1_s 0 pwl(0 0 16610n {0*vdd} 16610.2n {1*vdd} 25410n {1*vdd} 25410.2n {0*vdd} 34210n {0*vdd} 34210.2n {1*vdd} 43010n {1*vdd} 43010.2n {0*vdd})
rrow1 row1_s row1 1k
vrow2 row2_s 0 pwl(0 0 25410n {0*vdd} 25410.2n {1*vdd} 43010n {1*vdd} 43010.2n {0*vdd})
rrow2 row2_s row2 1k
vrow3 row3_s 0 pwl(0 0 43010n {0*vdd} 43010.2n {1*vdd})
rrow3 row3_s row3 1k

* cells (0,0) to (8,0) from 10 to 50 fF
xdut vdd 0 vplate clk rst_n meas start row0 row1 row2 row3 idle idle idle idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ idle idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap
+ c0=10 c1=15 c2=20 c3=25 c4=30 c5=35 c6=40 c7=45 c8=50

.tran 2n 47.31u
.control
save v(xdut.pvp) v(xdut.trip) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start)
+ i(vtc10) i(vtc15) i(vtc20) i(vtc25) i(vtc30) i(vtc35) i(vtc40) i(vtc45) i(vtc50)
run
let tclk0 = 25.1e-9
let tper = 50e-9
let latency = 3
let cell = 0
while cell < 9
  let edge = cell + 1
  meas tran tstart when v(start)=$&half rise=$&edge
.include measure.inc
  echo "code_r$&cell = $&code"
  echo "code_frac_r$&cell = $&code_frac"
  let cell = cell + 1
end

* true capacitance of each cell's size
meas tran q10 integ i(vtc10) from=$&charge_from to=$&charge_to
meas tran q15 integ i(vtc15) from=$&charge_from to=$&charge_to
meas tran q20 integ i(vtc20) from=$&charge_from to=$&charge_to
meas tran q25 integ i(vtc25) from=$&charge_from to=$&charge_to
meas tran q30 integ i(vtc30) from=$&charge_from to=$&charge_to
meas tran q35 integ i(vtc35) from=$&charge_from to=$&charge_to
meas tran q40 integ i(vtc40) from=$&charge_from to=$&charge_to
meas tran q45 integ i(vtc45) from=$&charge_from to=$&charge_to
meas tran q50 integ i(vtc50) from=$&charge_from to=$&charge_to
let caps = vector(9)
let caps[0] = abs(q10) * 1e15
let caps[1] = abs(q15) * 1e15
let caps[2] = abs(q20) * 1e15
let caps[3] = abs(q25) * 1e15
let caps[4] = abs(q30) * 1e15
let caps[5] = abs(q35) * 1e15
let caps[6] = abs(q40) * 1e15
let caps[7] = abs(q45) * 1e15
let caps[8] = abs(q50) * 1e15
let cell = 0
while cell < 9
  let cap = caps[cell]
  echo "cap_ff_r$&cell = $&cap"
  let cell = cell + 1
end
.endc
.end
