tetcap defects, RTL logic in d_cosim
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
* The first START comes 200 ns after the wake time, then one every 80 cycles. The address
* moves 150 ns before each START, once DONE of the previous cell has risen.
.param tmeas=300n
.param tstart1={tmeas + wake_cycles*50n + 200n}
.param tspace=4u
.param tstart2={tstart1 + 1*tspace}
.param tstart3={tstart1 + 2*tspace}
.param tstart4={tstart1 + 3*tspace}
.param tstart5={tstart1 + 4*tspace}
vmeas meas_s 0 pwl(0 0 {tmeas} 0 {tmeas+0.2n} {vdd})
rmeas meas_s meas 1k
vstart start_s 0 pwl(0 0
+ {tstart1} 0 {tstart1+0.2n} {vdd} {tstart1+200n} {vdd} {tstart1+200.2n} 0
+ {tstart2} 0 {tstart2+0.2n} {vdd} {tstart2+200n} {vdd} {tstart2+200.2n} 0
+ {tstart3} 0 {tstart3+0.2n} {vdd} {tstart3+200n} {vdd} {tstart3+200.2n} 0
+ {tstart4} 0 {tstart4+0.2n} {vdd} {tstart4+200n} {vdd} {tstart4+200.2n} 0
+ {tstart5} 0 {tstart5+0.2n} {vdd} {tstart5+200n} {vdd} {tstart5+200.2n} 0)
rstart start_s start 1k
vrow0 row0_s 0 pwl(0 0 {tstart4-150n} 0 {tstart4-150n+0.2n} {vdd} {tstart5-150n} {vdd}
+ {tstart5-150n+0.2n} 0)
rrow0 row0_s row0 1k
vrow1 row1_s 0 pwl(0 0 {tstart5-150n} 0 {tstart5-150n+0.2n} {vdd})
rrow1 row1_s row1 1k
vcol0 col0_s 0 pwl(0 0 {tstart1-150n} 0 {tstart1-150n+0.2n} {vdd} {tstart3-150n} {vdd}
+ {tstart3-150n+0.2n} 0)
rcol0 col0_s col0 1k
vcol2 col2_s 0 pwl(0 0 {tstart1-150n} 0 {tstart1-150n+0.2n} {vdd} {tstart3-150n} {vdd}
+ {tstart3-150n+0.2n} 0)
rcol2 col2_s col2 1k

* defect model at the test site (0,5)
* The site is open for the first measurement and shorted to the plate by 10 kOhm from
* 150 ns before the second START on. The switch belongs to the testbench, because
* d_cosim cannot be run twice.
vdefect defect_s 0 pwl(0 0 {tstart2-150n} 0 {tstart2-149n} 1)
sdefect tsn short defect_s 0 defect_switch
.model defect_switch sw vt=0.5 vh=0 ron=1 roff=1e15
rshort short plate 10k

* (0,0) and (1,0) at 45 fF, (2,0) at 15 fF
xdut vdd 0 vplate clk rst_n meas start row0 row1 idle idle col0 idle col2 idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ idle idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap
+ c0=45 c1=45 c2=15

.tran 5n {tstart5+3.9u}
.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start) v(tc15) v(tc45)
run

* open cell, then the short
meas tran tstart when v(start)=$&half rise=1
.include readcode.inc
echo "open_code = $&code"
meas tran tstart when v(start)=$&half rise=2
.include readcode.inc
echo "short_code = $&code"

* good cells, (0,0) in the row of the short
meas tran tstart when v(start)=$&half rise=3
.include readcode.inc
let code_row = code
meas tran tstart when v(start)=$&half rise=4
.include readcode.inc
let code45 = code
meas tran tstart when v(start)=$&half rise=5
.include readcode.inc
let code15 = code
echo "code_row_45ff = $&code_row"
echo "code_ref_45ff = $&code45"
echo "code_ref_15ff = $&code15"

* true capacitance of the 15 and 45 fF cells
meas tran v15 find v(tc15) at=$&cap_read_at
meas tran v45 find v(tc45) at=$&cap_read_at
let cap15 = cap_reference_ff * v15 / (1 - v15)
let cap45 = cap_reference_ff * v45 / (1 - v45)
echo "cap15_ff = $&cap15"
echo "cap45_ff = $&cap45"

* calibrated reading of (0,0) on the cells of rows 1 and 2
let reading = cap15 + (code_row - code15) * (cap45 - cap15) / (code45 - code15)
let error = abs(reading - cap45)
let limit = 0.05 * reading
if limit lt 2
  let limit = 2
end
let ratio = error / limit
echo "shortrow_error_ff = $&error"
echo "shortrow_error_ratio = $&ratio"
.endc
.end
