* Measurement figures

* Reads one measurement whose START pin rises at tstart, with half, tclk0, tper and
* latency set, and leaves code, code_frac, tdone and te0. The trip output is low in
* auto-zero and stays low through the plate step, so its first rise is the trip.

* find the plate step and the clock edge that made it
meas tran tpv when v(xdut.pvp)=$&half rise=1 td=$&tstart
let te0 = tclk0 + tper * floor((tpv - tclk0) / tper)
.include readcode.inc

* find the trip after the step
* A count that the counter ends with no trip reads code 63, and code_frac then takes the
* full count of 64 cycles less the latency.
let code_frac = 64 - latency
if code < 63
  meas tran ttrip when v(xdut.trip)=$&half rise=1 td=$&tpv
  let code_frac = (ttrip - te0) / tper - latency
end
