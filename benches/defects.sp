tetcap defects, RTL logic in d_cosim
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
vstart start_s 0 pwl(0 0 8010n 0 8010.2n {vdd} 8210n {vdd} 8210.2n 0 12410n 0 12410.2n {vdd} 12610n {vdd} 12610.2n 0 16810n 0 16810.2n {vdd} 17010n {vdd} 17010.2n 0 21210n 0 21210.2n {vdd} 21410n {vdd} 21410.2n 0 25610n 0 25610.2n {vdd} 25810n {vdd} 25810.2n 0)
rstart start_s start 1k
vrow0 row0_s 0 pwl(0 0 21010n {0*vdd} 21010.2n {1*vdd} 25410n {1*vdd} 25410.2n {0*vdd})
rrow0 row0_s row0 1k
vrow1 row1_s 0 pwl(0 0 25410n {0*vdd} 25410.2n {1*vdd})
rrow1 row1_s row1 1k
vcol0 col0_s 0 pwl(0 0 7810n {0*vdd} 7810.2n {1*vdd} 16610n {1*vdd} 16610.2n {0*vdd})
rcol0 col0_s col0 1k
vcol2 col2_s 0 pwl(0 0 7810n {0*vdd} 7810.2n {1*vdd} 16610n {1*vdd} 16610.2n {0*vdd})
rcol2 col2_s col2 1k

* defect model at the test site (0,5)
* The site is open for the first measurement and shorted to the plate by 10 kOhm from
* 12010 ns on. The switch belongs to the testbench, because d_cosim cannot be run twice.
vdefect defect_s 0 pwl(0 0 12010n 0 12011n 1)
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

.tran 2n 29.71u
.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start) i(vtc15) i(vtc45)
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
meas tran q15 integ i(vtc15) from=$&charge_from to=$&charge_to
meas tran q45 integ i(vtc45) from=$&charge_from to=$&charge_to
let cap15 = abs(q15) * 1e15
let cap45 = abs(q45) * 1e15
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
