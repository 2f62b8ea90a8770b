tetcap measure, gate-level logic
.csparam half={vdd/2}

.include pins.inc
.include captrue.inc
.include ../ip/array.spice
.include ../ip/tetcap.spice
.include $ROOT/build/logic/tetcap_logic.spice

* measurement pins
* The logic starts awake in measurement mode, set by the .ic lines below, because the
* 150-cycle wake at gate level would triple the run. The wake bench covers the wake.
* PRE is held high as a memory user leaves it, and must not reach the bit line.
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k
vmeas meas_s 0 {vdd}
rmeas meas_s meas 1k
vstart start_s 0 pwl(0 0 310n 0 310.2n {vdd} 510n {vdd} 510.2n 0)
rstart start_s start 1k
vpre pre_s 0 {vdd}
rpre pre_s pre 1k

* cell (0,0) at 30 fF
xdut vdd 0 vplate clk rst_n meas start idle idle idle idle idle idle idle idle idle
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ en_off en_off en_off en_off en_off en_off en_off en_off
+ pre idle idle idle dout code0 code1 code2 code3 code4 code5 busy done tsn plate tetcap c0=30

* logic state: measurement mode, awake and idle
.ic v(xdut.xlogic.meas_chain_0)={vdd} v(xdut.xlogic.meas_sync)={vdd} v(xdut.xlogic.sequencer_wake_count_0)=0 v(xdut.xlogic.sequencer_wake_count_1)={vdd}
+ v(xdut.xlogic.sequencer_wake_count_2)={vdd} v(xdut.xlogic.sequencer_wake_count_3)=0 v(xdut.xlogic.sequencer_wake_count_4)={vdd} v(xdut.xlogic.sequencer_wake_count_5)=0
+ v(xdut.xlogic.sequencer_wake_count_6)=0 v(xdut.xlogic.sequencer_wake_count_7)={vdd} v(xdut.xlogic.done)=0 v(xdut.xlogic.sequencer_found)=0
+ v(xdut.xlogic.sequencer_plate_low)=0 v(xdut.xlogic.sequencer_selected)=0 v(xdut.xlogic.sequencer_active)=0 v(xdut.xlogic.sequencer_phase_0)=0
+ v(xdut.xlogic.sequencer_phase_1)=0 v(xdut.xlogic.sequencer_phase_2)=0 v(xdut.xlogic.sequencer_phase_3)=0 v(xdut.xlogic.sequencer_phase_4)=0
+ v(xdut.xlogic.sequencer_cycle_0)=0 v(xdut.xlogic.sequencer_cycle_1)=0 v(xdut.xlogic.sequencer_cycle_2)=0 v(xdut.xlogic.sequencer_cycle_3)=0
+ v(xdut.xlogic.sequencer_cycle_4)=0 v(xdut.xlogic.sequencer_cycle_5)=0 v(xdut.xlogic.start_chain_0)=0 v(xdut.xlogic.start_chain_1)=0
+ v(xdut.xlogic.start_chain_2)=0 v(xdut.xlogic.sequencer_az_open)=0 v(xdut.xlogic.sequencer_trip_sample)=0 v(xdut.xlogic.sequencer_row_q_0)=0
+ v(xdut.xlogic.sequencer_row_q_1)=0 v(xdut.xlogic.sequencer_row_q_2)=0 v(xdut.xlogic.sequencer_row_q_3)=0 v(xdut.xlogic.sequencer_col_q_0)=0
+ v(xdut.xlogic.sequencer_col_q_1)=0 v(xdut.xlogic.sequencer_col_q_2)=0 v(xdut.xlogic.sequencer_col_q_3)=0

.tran 2n 4.5u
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

* time and supply current
let time = (tdone - tstart) * 1e6
echo "time_us = $&time"
meas tran qdd integ i(vdd) from=$&tstart to=$&tdone
meas tran qpl integ i(vpl) from=$&tstart to=$&tdone
let idd = -(qdd + qpl) / (tdone - tstart) * 1e6
echo "idd_ua = $&idd"

* MN step when the current is steered in
meas tran tdis when v(xdut.dis)=$&half rise=1 td=$&tstart
let tbefore = tdis - 1e-9
let tafter = tdis + 20e-9
meas tran mnbefore find v(xdut.mn) at=$&tbefore
meas tran mnlow min v(xdut.mn) from=$&tdis to=$&tafter
let steer = (mnlow - mnbefore) * 1e3
echo "steer_step_mv = $&steer"
meas tran mnpeak max v(xdut.mn) from=$&te0 to=$&ttrip
echo "mn_peak_v = $&mnpeak"

* true capacitance of the 30 fF cell
meas tran q30 integ i(vtc30) from=0 to=5n
let cap = abs(q30) * 1e15
echo "cap_ff = $&cap"
.endc
.end
