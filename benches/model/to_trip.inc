* Run to the trip

* Runs the transient to the trip that follows the step, and 30 ns on: the run stops at the
* step, waits for the trip to be low and for the count to raise it again. Needs half,
* t_step and tstop. A trip that is never low again, or never rises, leaves the run at tstop.
* A resume after tstop would repeat the whole transient, so each one checks the time first.
stop when time > $&t_step
tran 0.5n $&tstop 0 1n
let tlimit = tstop - 1e-9
if time[length(time) - 1] < tlimit
  delete all
  stop when v(trip) < $&half
  resume
end
if time[length(time) - 1] < tlimit
  delete all
  stop when v(trip) > $&half
  resume
end
if time[length(time) - 1] < tlimit
  delete all
  let tfinish = time[length(time) - 1] + 30e-9
  stop when time > $&tfinish
  resume
end
delete all
