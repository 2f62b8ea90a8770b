tetcap wake, RTL logic in d_cosim
.csparam half={vdd/2}

.include pins.inc
.include reset.inc
.include captrue.inc
.include ../ip/array.spice
.include ../ip/tetcap.spice
.include logic_rtl.spice

* measurement pins
* The first START comes exactly 150 clock cycles after MEAS, the shortest wait that the
* sequencer accepts, and the second long after the bias has settled.
vmeas meas_s 0 pwl(0 0 300n 0 300.2n {vdd})
rmeas meas_s meas 1k
vstart start_s 0 pwl(0 0 7800n 0 7800.2n {vdd} 8000n {vdd} 8000.2n 0
+ 16600n 0 16600.2n {vdd} 16800n {vdd} 16800.2n 0)
rstart start_s start 1k

* cell (0,0) at 30 fF
xdut vdd 0 vplate clk rst_n meas start idle idle idle idle idle idle idle idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ idle idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap c0=30

.tran 2n 20.7u
.control
save v(xdut.pvp) v(xdut.trip) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start) i(vtc30)
run
let tclk0 = 25.1e-9
let tper = 50e-9
let latency = 3

* measurement at the wake time
meas tran tstart when v(start)=$&half rise=1
.include measure.inc
let first = code
let first_frac = code_frac
let first_time = (tdone - tstart) * 1e6
echo "code_wake = $&first"
echo "code_frac_wake = $&first_frac"

* measurement with the bias settled
meas tran tstart when v(start)=$&half rise=2
.include measure.inc
echo "code_settled = $&code"
echo "code_frac_settled = $&code_frac"

* an ignored first START would hand the second DONE to the first
let delta = abs(first - code)
if first_time gt 4
  let delta = 99
end
echo "code_delta = $&delta"

meas tran q30 integ i(vtc30) from=$&charge_from to=$&charge_to
let cap = abs(q30) * 1e15
echo "cap_ff = $&cap"
.endc
.end
