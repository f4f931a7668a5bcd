* ==============================================================================
* read_flips.sp            comparator decisions that change between strobes
* ==============================================================================

* Control lines, included inside the .control section of a whole-macro deck
* after its transient, with first, until, tclk and period set and v(dh),
* v(dl), v(xcore.strb) and v(vdd) saved; the deck sets flips to 0 before the
* first include. Strobes must run through the whole window. Each decision is
* read 15 ns after its strobe rises, when the latch has decided at every
* corner, and again 2 ns before the next CLK rise. A difference is a latch
* that changed state with its inputs still, which is numerical (design
* notes, 3.7).

let half = 0.5*v(vdd)[0]
let n = 0
let start_at = tclk
while start_at lt until - period
  if start_at ge first
    let rise_at = -1
    meas tran rise_at when v(xcore.strb)=$&half rise=1 from=$&start_at
    if rise_at lt start_at | rise_at gt start_at + period/2
      echo "error: no strobe in the period from $&start_at s"
      quit 1
    end
    let decided = rise_at + 15e-9
    let held = start_at + period - 2e-9
    meas tran high_decided find v(dh) at=$&decided
    meas tran high_held    find v(dh) at=$&held
    meas tran low_decided  find v(dl) at=$&decided
    meas tran low_held     find v(dl) at=$&held
    if (high_decided gt half) ne (high_held gt half)
      let flips = flips + 1
      echo "flip of the high comparator between $&decided and $&held s"
    end
    if (low_decided gt half) ne (low_held gt half)
      let flips = flips + 1
      echo "flip of the low comparator between $&decided and $&held s"
    end
  end
  let n = n + 1
  let start_at = tclk + n*period
end
