tetcap wake, RTL logic in d_cosim
.csparam half={vdd/2}
.option klu

.include pins.inc
.include reset.inc
.include captrue.inc
.include ../ip/array.spice
.include ../ip/tetcap.spice
.include logic_rtl.spice
.include logic_reset.inc
.include tester.inc
.include $ROOT/build/logic/timing.inc

* measurement pins
* The first START comes exactly at the wake time, the shortest wait that the sequencer
* accepts, and the second at the first clock after its DONE, with the bias settled.
.param tmeas=300n
.param tfirst={tmeas + wake_cycles*50n}
vmeas meas_s 0 pwl(0 0 {tmeas} 0 {tmeas+0.2n} {vdd})
rmeas meas_s meas 1k

* cell (0,0) at 30 fF
xdut vdd 0 vplate clk rst_n meas start idle idle idle idle idle idle idle idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ idle idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap c0=30

* The run stops at the second DONE, and 10 us covers two counts with no trip.
.tran 5n 10u
.control
save v(xdut.pvp) v(xdut.trip) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(start) v(tc30)
let measurements = 2
.include finish.inc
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

meas tran v30 find v(tc30) at=$&cap_read_at
let cap = cap_reference_ff * v30 / (1 - v30)
echo "cap_ff = $&cap"
.endc
.end
