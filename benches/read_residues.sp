* ==============================================================================
* read_residues.sp         first residue of each conversion
* ==============================================================================

* Control lines, included inside the .control section of a whole-macro deck
* after its transient, with conversions set and v(xcore.strb) saved. Each
* first residue is read 1 ns before the strobe that ends the conversion's
* first amplify phase, half a period after period 2 starts, and printed as
* residue_mvK.

let vd = v(xcore.outp) - v(xcore.outn)
let half = 0.5*v(vdd)[0]
let k = 0
while k < conversions
  let from = first + k*spacing + 2*period
  let at = -1
  meas tran at when v(xcore.strb)=$&half rise=1 from=$&from
  if at < 0
    echo "error: no strobe after the first amplify phase of conversion $&k"
    quit 1
  end
  let before = at - 1n
  meas tran residue find vd at=$&before
  let residue_mv = residue*1e3
  echo "residue_mv$&k = $&residue_mv"
  let k = k + 1
end
