wake: first conversion after a PD release against a settled one
* ==============================================================================
* wake.sp                  first conversions after release at both CLK phases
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
.param fall     = {tclk + period/2}
.param spacing  = {12*period}

* Release A comes 100 ns before a CLK fall, so the edge that follows it
* clocks the synchroniser; release B comes 20 ns after a CLK fall, so the
* synchroniser waits a whole period. A release within the first delay stage
* of a fall is left out, because whether that runt edge counts depends on
* the corner.
.param release_a = {fall + period - 100n}
.param assert    = {release_a + 20u + spacing + 2u}
.param release_b = {fall + 22*period + 20n}

* first conversion 16.7 to 20 us after release, its VALID one conversion
* later; the settled reference is the third conversion after release B
.param stop     = {release_b + 20u + 3*spacing + 2u}

* a held input at the centre of code 960, which leaves large residues
.param vin = {(960 - 511.5)*lsb}

.csparam release_a = {release_a}
.csparam release_b = {release_b}
.csparam assert    = {assert}
.csparam stop      = {stop}
.csparam tclk      = {tclk}
.csparam period    = {period}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vpd   pds  0 pwl(0 {vdd} {release_a} {vdd} {release_a+2n} 0
+                {assert} 0 {assert+2n} {vdd} {release_b} {vdd} {release_b+2n} 0)
rpd   pds  pd 1k

vinp  inps 0 {0.9 + vin/2}
vinn  inns 0 {0.9 - vin/2}
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(trka) v(valid)
.save v(xcore.ibota) v(xcore.outp) v(xcore.outn)
.save v(vdd) v(xcore.strb) v(dh) v(dl)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
* steps of up to 1 us between clock edges
tran 100n $&stop 0 1u

* codes 1 us after the first VALID from each release, and after the third
* from release B; a missing VALID fails the measure and the run
meas tran valid_a when v(valid)=0.9 rise=1 from=$&release_a
meas tran valid_b when v(valid)=0.9 rise=1 from=$&release_b
meas tran valid_ref when v(valid)=0.9 rise=3 from=$&release_b
let times = vector(3)
let times[0] = valid_a + 1u
let times[1] = valid_b + 1u
let times[2] = valid_ref + 1u
.include read_codes.sp
let code_a = codes[0]
let code_b = codes[1]
let code_ref = codes[2]
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "code_ref = $&code_ref"

* start of the first conversion after each release
meas tran track_a when v(trka)=0.9 rise=1 from=$&release_a
meas tran track_b when v(trka)=0.9 rise=1 from=$&release_b
let start_a_us = (track_a - release_a)*1e6
let start_b_us = (track_b - release_b)*1e6
echo "start_a_us = $&start_a_us"
echo "start_b_us = $&start_b_us"

* bias line within 1% of its settled level, from each release
let bias_end = release_a + 16u
meas tran bias_final find v(xcore.ibota) at=$&bias_end
let bias_low  = 0.99*bias_final
meas tran bias_a when v(xcore.ibota)=$&bias_low rise=1 from=$&release_a
meas tran bias_b when v(xcore.ibota)=$&bias_low rise=1 from=$&release_b
let bias_a_us = (bias_a - release_a)*1e6
let bias_b_us = (bias_b - release_b)*1e6
echo "bias_a_us = $&bias_a_us"
echo "bias_b_us = $&bias_b_us"

let error_lsb = abs(code_a - code_ref)
if abs(code_b - code_ref) gt error_lsb
  let error_lsb = abs(code_b - code_ref)
end
echo "error_lsb = $&error_lsb"

* comparator decisions held from strobe to strobe, from 1 us after each
* release until PD is asserted or the run ends
let flips = 0
let first = release_a + 1e-6
let until = assert
.include read_flips.sp
let first = release_b + 1e-6
let until = stop
.include read_flips.sp
echo "latch_flips = $&flips"
if flips gt 0
  echo "error: $&flips comparator decisions changed between strobes"
  quit 1
end

* waveforms for the datasheet
write wake.raw v(trka) v(valid) v(xcore.ibota) v(xcore.outp) v(xcore.outn)

rusage time
.endc

.end
