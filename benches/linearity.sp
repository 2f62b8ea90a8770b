tetcap linearity, RTL logic in d_cosim
.csparam half={vdd/2}
.option klu

.include pins.inc
.include reset.inc
.include captrue.inc
.include ../ip/array.spice
.include ../ip/tetcap.spice
.include logic_rtl.spice
.include $ROOT/build/logic/timing.inc

* measurement pins
* The first START comes 200 ns after the wake time, then one every 80 cycles. ROW moves
* 150 ns before each START, once DONE of the previous cell has risen.
.param tmeas=300n
.param tstart1={tmeas + wake_cycles*50n + 200n}
.param tspace=4u
.param tstart2={tstart1 + 1*tspace}
.param tstart3={tstart1 + 2*tspace}
.param tstart4={tstart1 + 3*tspace}
.param tstart5={tstart1 + 4*tspace}
.param tstart6={tstart1 + 5*tspace}
.param tstart7={tstart1 + 6*tspace}
.param tstart8={tstart1 + 7*tspace}
.param tstart9={tstart1 + 8*tspace}
vmeas meas_s 0 pwl(0 0 {tmeas} 0 {tmeas+0.2n} {vdd})
rmeas meas_s meas 1k
vstart start_s 0 pwl(0 0
+ {tstart1} 0 {tstart1+0.2n} {vdd} {tstart1+200n} {vdd} {tstart1+200.2n} 0
+ {tstart2} 0 {tstart2+0.2n} {vdd} {tstart2+200n} {vdd} {tstart2+200.2n} 0
+ {tstart3} 0 {tstart3+0.2n} {vdd} {tstart3+200n} {vdd} {tstart3+200.2n} 0
+ {tstart4} 0 {tstart4+0.2n} {vdd} {tstart4+200n} {vdd} {tstart4+200.2n} 0
+ {tstart5} 0 {tstart5+0.2n} {vdd} {tstart5+200n} {vdd} {tstart5+200.2n} 0
+ {tstart6} 0 {tstart6+0.2n} {vdd} {tstart6+200n} {vdd} {tstart6+200.2n} 0
+ {tstart7} 0 {tstart7+0.2n} {vdd} {tstart7+200n} {vdd} {tstart7+200.2n} 0
+ {tstart8} 0 {tstart8+0.2n} {vdd} {tstart8+200n} {vdd} {tstart8+200.2n} 0
+ {tstart9} 0 {tstart9+0.2n} {vdd} {tstart9+200n} {vdd} {tstart9+200.2n} 0)
rstart start_s start 1k
vrow0 row0_s 0 pwl(0 0 {tstart2-150n} 0 {tstart2-150n+0.2n} {vdd}
+ {tstart3-150n} {vdd} {tstart3-150n+0.2n} 0
+ {tstart4-150n} 0 {tstart4-150n+0.2n} {vdd}
+ {tstart5-150n} {vdd} {tstart5-150n+0.2n} 0
+ {tstart6-150n} 0 {tstart6-150n+0.2n} {vdd}
+ {tstart7-150n} {vdd} {tstart7-150n+0.2n} 0
+ {tstart8-150n} 0 {tstart8-150n+0.2n} {vdd}
+ {tstart9-150n} {vdd} {tstart9-150n+0.2n} 0)
rrow0 row0_s row0 1k
vrow1 row1_s 0 pwl(0 0 {tstart3-150n} 0 {tstart3-150n+0.2n} {vdd}
+ {tstart5-150n} {vdd} {tstart5-150n+0.2n} 0
+ {tstart7-150n} 0 {tstart7-150n+0.2n} {vdd}
+ {tstart9-150n} {vdd} {tstart9-150n+0.2n} 0)
rrow1 row1_s row1 1k
vrow2 row2_s 0 pwl(0 0 {tstart5-150n} 0 {tstart5-150n+0.2n} {vdd}
+ {tstart9-150n} {vdd} {tstart9-150n+0.2n} 0)
rrow2 row2_s row2 1k
vrow3 row3_s 0 pwl(0 0 {tstart9-150n} 0 {tstart9-150n+0.2n} {vdd})
rrow3 row3_s row3 1k

* cells (0,0) to (8,0) from 10 to 50 fF
xdut vdd 0 vplate clk rst_n meas start row0 row1 row2 row3 idle idle idle idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ idle idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap
+ c0=10 c1=15 c2=20 c3=25 c4=30 c5=35 c6=40 c7=45 c8=50

.tran 5n {tstart9+3.9u}
.control
save v(xdut.pvp) v(xdut.trip) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start)
+ v(tc10) v(tc15) v(tc20) v(tc25) v(tc30) v(tc35) v(tc40) v(tc45) v(tc50)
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
meas tran v10 find v(tc10) at=$&cap_read_at
meas tran v15 find v(tc15) at=$&cap_read_at
meas tran v20 find v(tc20) at=$&cap_read_at
meas tran v25 find v(tc25) at=$&cap_read_at
meas tran v30 find v(tc30) at=$&cap_read_at
meas tran v35 find v(tc35) at=$&cap_read_at
meas tran v40 find v(tc40) at=$&cap_read_at
meas tran v45 find v(tc45) at=$&cap_read_at
meas tran v50 find v(tc50) at=$&cap_read_at
let caps = vector(9)
let caps[0] = cap_reference_ff * v10 / (1 - v10)
let caps[1] = cap_reference_ff * v15 / (1 - v15)
let caps[2] = cap_reference_ff * v20 / (1 - v20)
let caps[3] = cap_reference_ff * v25 / (1 - v25)
let caps[4] = cap_reference_ff * v30 / (1 - v30)
let caps[5] = cap_reference_ff * v35 / (1 - v35)
let caps[6] = cap_reference_ff * v40 / (1 - v40)
let caps[7] = cap_reference_ff * v45 / (1 - v45)
let caps[8] = cap_reference_ff * v50 / (1 - v50)
let cell = 0
while cell < 9
  let cap = caps[cell]
  echo "cap_ff_r$&cell = $&cap"
  let cell = cell + 1
end
.endc
.end
