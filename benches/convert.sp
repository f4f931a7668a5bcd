convert: whole macro, eight held DC inputs
* ==============================================================================
* convert.sp               whole macro converting eight held inputs
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The default charge tolerance holds, because every comparator latch node
* carries 20 fF (design notes, 3.4).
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

* inputs at the centres of codes 40, 170, 300, 430, 560, 690, 820 and 980
.param vin0 = {(40  - 511.5)*lsb}
.param vin1 = {(170 - 511.5)*lsb}
.param vin2 = {(300 - 511.5)*lsb}
.param vin3 = {(430 - 511.5)*lsb}
.param vin4 = {(560 - 511.5)*lsb}
.param vin5 = {(690 - 511.5)*lsb}
.param vin6 = {(820 - 511.5)*lsb}
.param vin7 = {(980 - 511.5)*lsb}
.param stop = {first + 8*spacing + 3u}

.csparam period  = {period}
.csparam tclk    = {tclk}
.csparam first   = {first}
.csparam spacing = {spacing}
.csparam stop    = {stop}
.csparam vin0 = {vin0}
.csparam vin1 = {vin1}
.csparam vin2 = {vin2}
.csparam vin3 = {vin3}
.csparam vin4 = {vin4}
.csparam vin5 = {vin5}
.csparam vin6 = {vin6}
.csparam vin7 = {vin7}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

* PD is released while CLK is high
vpd   pds  0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

* each input is held from 7 us before its conversion starts until the next one
* differential source, common mode at 0.9 V
vdiff dif 0 pwl(0 {vin0}
+ {first+1*spacing-7u} {vin0} {first+1*spacing-7u+10n} {vin1}
+ {first+2*spacing-7u} {vin1} {first+2*spacing-7u+10n} {vin2}
+ {first+3*spacing-7u} {vin2} {first+3*spacing-7u+10n} {vin3}
+ {first+4*spacing-7u} {vin3} {first+4*spacing-7u+10n} {vin4}
+ {first+5*spacing-7u} {vin4} {first+5*spacing-7u+10n} {vin5}
+ {first+6*spacing-7u} {vin5} {first+6*spacing-7u+10n} {vin6}
+ {first+7*spacing-7u} {vin6} {first+7*spacing-7u+10n} {vin7})
einp  inps 0 value={0.9 + v(dif)/2}
einn  inns 0 value={0.9 - v(dif)/2}
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vdd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) i(vdd)
.save v(xcore.outp) v(xcore.outn) v(xcore.strb) v(vcm) v(run) v(dh) v(dl)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1

* steps of up to 1 us between clock edges
tran 100n $&stop 0 1u

* supply power over the eight conversions
let supply = -v(vdd)*i(vdd)
let until = first + 8*spacing
meas tran supply_avg avg supply from=$&first to=$&until
let power_uw = supply_avg*1e6
echo "power_uw = $&power_uw"

* codes, read 1 us after each VALID
let times = first + (vector(8) + 1)*spacing + 1e-6
.include read_codes.sp

let inputs = vector(8)
let inputs[0] = vin0
let inputs[1] = vin1
let inputs[2] = vin2
let inputs[3] = vin3
let inputs[4] = vin4
let inputs[5] = vin5
let inputs[6] = vin6
let inputs[7] = vin7
let k = 0
while k < 8
  let code = codes[k]
  echo "code$&k = $&code"
  let volts = inputs[k]
  echo "vin$&k = $&volts"
  let k = k + 1
end

* first residue of each conversion
let conversions = 8
.include read_residues.sp

* output common mode in each amplify phase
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
