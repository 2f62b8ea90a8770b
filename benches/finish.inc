* Run to DONE

* Runs the transient until DONE of measurement number measurements has risen, and 30 ns
* on, so that the code can be read 20 ns after DONE. Needs half and measurements.
stop when v(done) > $&half
run
let finished = 1
while finished < measurements
  delete all
  stop when v(done) < $&half
  resume
  delete all
  stop when v(done) > $&half
  resume
  let finished = finished + 1
end
delete all
let tfinish = time[length(time) - 1] + 30e-9
stop when time > $&tfinish
resume
delete all
