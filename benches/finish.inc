* Run to DONE

* Runs the transient until DONE of measurement number measurements has risen, and 30 ns
* on, so that the code can be read 20 ns after DONE. Needs half and measurements.
* A stop that never fires leaves the run at its stop time, and a resume after that would
* repeat the whole transient, so each resume first checks the level that its stop left.
stop when v(done) > $&half
run
let finished = 1
while finished < measurements
  if v(done)[length(time) - 1] < $&half
    break
  end
  delete all
  stop when v(done) < $&half
  resume
  if v(done)[length(time) - 1] > $&half
    break
  end
  delete all
  stop when v(done) > $&half
  resume
  let finished = finished + 1
end
if v(done)[length(time) - 1] > $&half
  delete all
  let tfinish = time[length(time) - 1] + 30e-9
  stop when time > $&tfinish
  resume
end
delete all
