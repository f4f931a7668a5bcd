model_convert: whole macro, two of four held DC inputs for the model
* ==============================================================================
* model_convert.sp         whole macro converting two of four held inputs
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

.option reltol=1e-3 abstol=1e-12 vntol=1e-6

* KLU solves the 3,100 equations of the whole macro faster than the default
* sparse solver, and bypass skips the evaluation of a device whose terminal
* voltages moved less than the tolerances, with the same codes (design
* notes, 6.11).
.option klu bypass=1

* Gear integration, because under trapezoidal integration a decided
* comparator latch was seen to change state within one long step, with its
* inputs still (design notes, 3.7); read_flips.sp counts such changes.
.option method=gear

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd      = 1.8
.param period   = 3.33333u
.param lsb      = {1.6/1024}
.param release  = 1u
.param first    = 18.8333u
.param spacing  = {12*period}

* Inputs a fifth of an LSB from code edges, which lie an eighth of an LSB
* under a plain quantiser's (design notes, 6.2): near both ends of the range
* and near both first-stage thresholds, where d1 changes. The stage gain of
* about 2.0008 moves the edges near the ends by about a fifth of an LSB, down
* at the top and up at the bottom, so each end input sits on the side that
* this leaves clear (design notes, 6.17). A run converts the pair that pair
* selects, 0 for the first two and 1 for the last two, so that the model
* bench can run both pairs at once.
.param pair = 0
.param in0  = {(6    - 512.125 - 0.2)*lsb}
.param in1  = {(388  - 512.125 - 0.2)*lsb}
.param in2  = {(644  - 512.125 + 0.2)*lsb}
.param in3  = {(1019 - 512.125 + 0.2)*lsb}
.param vin0 = {in0 + pair*(in2 - in0)}
.param vin1 = {in1 + pair*(in3 - in1)}
.param stop = {first + 2*spacing + 3u}

.csparam period  = {period}
.csparam tclk    = {tclk}
.csparam first   = {first}
.csparam spacing = {spacing}
.csparam stop    = {stop}
.csparam vin0 = {vin0}
.csparam vin1 = {vin1}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

* PD is released while CLK is high
vpd   pds  0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

* each input is held from 7 us before its conversion starts until the next one
vdiff dif 0 pwl(0 {vin0}
+ {first+1*spacing-7u} {vin0} {first+1*spacing-7u+10n} {vin1})
einp  inps 0 value={0.9 + v(dif)/2}
einn  inns 0 value={0.9 - v(dif)/2}
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.save v(xcore.outp) v(xcore.outn) v(xcore.strb) v(vcm) v(run) v(dh) v(dl)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 100n $&stop 0 1u

* codes, read 1 us after each VALID
let times = first + (vector(2) + 1)*spacing + 1e-6
.include read_codes.sp
let inputs = vector(2)
let inputs[0] = vin0
let inputs[1] = vin1
let k = 0
while k < 2
  let code = codes[k]
  echo "code$&k = $&code"
  let volts = inputs[k]
  echo "vin$&k = $&volts"
  let k = k + 1
end

* first residue of each conversion
let conversions = 2
.include read_residues.sp

* output common mode in each amplify phase
let until = first + 2*spacing
.include read_cm.sp

* comparator decisions held from strobe to strobe
let flips = 0
.include read_flips.sp
echo "latch_flips = $&flips"
if flips gt 0
  echo "error: $&flips comparator decisions changed between strobes"
  quit 1
end

rusage time
.endc

.end
