* Code pins after DONE

* Reads the measurement whose START pin rises at tstart, with half set, and leaves
* code and tdone.
meas tran tdone when v(done)=$&half rise=1 td=$&tstart
let tread = tdone + 20e-9
let code = 0
let weight = 1
let bit = 0
while bit < 6
  meas tran level find v(code$&bit) at=$&tread
  let code = code + weight * floor(level / (2 * half) + 0.5)
  let weight = 2 * weight
  let bit = bit + 1
end
