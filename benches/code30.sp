tetcap code30, RTL logic in d_cosim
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
vstart start_s 0 pwl(0 0 8010n 0 8010.2n {vdd} 8210n {vdd} 8210.2n 0)
rstart start_s start 1k
vpre pre_s 0 0
rpre pre_s pre 1k

* cell (0,0) at 30 fF
xdut vdd 0 vplate clk rst_n meas start idle idle idle idle idle idle idle idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ pre idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap c0=30

.tran 2n 12.1u
.control
save v(xdut.pvp) v(xdut.trip) v(xdut.mn) v(xdut.dis) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start) i(vdd) i(vpl) i(vtc30)
run
let tclk0 = 25.1e-9
let tper = 50e-9
let latency = 3
meas tran tstart when v(start)=$&half rise=1
.include measure.inc
echo "code = $&code"
echo "code_frac = $&code_frac"

* true capacitance of the 30 fF cell
meas tran q30 integ i(vtc30) from=$&charge_from to=$&charge_to
let cap = abs(q30) * 1e15
echo "cap_ff = $&cap"
.endc
.end
