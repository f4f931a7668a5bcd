* ==============================================================================
* read_codes.sp            output codes at the instants in vector times
* ==============================================================================

* Control lines, included inside the .control section of a deck after its
* transient. The deck sets the vector times; the codes come back in codes.

let codes = vector(length(times))
let k = 0
while k < length(times)
  let at = times[k]
  let code = 0
  let weight = 512
  foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran level find v($bit) at=$&at
    let code = code + weight*(level gt 0.9)
    let weight = weight/2
  end
  let codes[k] = code
  let k = k + 1
end
