residue: whole macro converting one held input, with its residues
* ==============================================================================
* residue.sp               residues of one conversion of a held input
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* Same tolerances, step limit, solver and bypass as the convert bench, so the
* residues are those that its codes come from (design notes, 6.11)
.option reltol=1e-3 abstol=1e-12 vntol=1e-6
.option klu bypass=1

* Gear integration, because under trapezoidal integration a decided
* comparator latch was seen to change state within one long step, with its
* inputs still (design notes, 3.7); read_flips.sp counts such changes.
.option method=gear

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd     = 1.8
.param period  = 3.33333u
.param lsb     = {1.6/1024}
.param release = 1u
.param first   = 18.8333u
.param spacing = {12*period}
.param vin     = 0
.param stop    = {first + spacing + 1.5u}

.csparam tclk    = {tclk}
.csparam first   = {first}
.csparam spacing = {spacing}
.csparam stop    = {stop}
.csparam period  = {period}
.csparam vin     = {vin}
.csparam lsb     = {lsb}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

* PD is released while CLK is high
vpd   pds  0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

* differential input held for the whole run, common mode at 0.9 V
vinp  inps 0 {0.9 + vin/2}
vinn  inns 0 {0.9 - vin/2}
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)
.save v(xcore.outp) v(xcore.outn) v(xcore.strb) v(dh) v(dl) v(clk)
.save v(vdd) v(vcm) v(run)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 100n $&stop 0 1u

* residue and decisions at the 13 strobes from half a period before the
* conversion; the residue is read 1 ns before the strobe crosses half supply,
* the decisions 100 ns after it. Strobes 0 to 2 come before the first
* amplify phase ends, so residue_mv_3 is the first residue.
let vd = v(xcore.outp) - v(xcore.outn)
let from = first - 0.5*period
let index = 0
while index < 13
  let at = -1
  meas tran at when v(xcore.strb)=0.9 rise=1 from=$&from
  if at < 0
    echo "error: strobe $&index not found"
    break
  end
  let before = at - 1n
  let after = at + 100n
  meas tran residue find vd at=$&before
  meas tran high find v(dh) at=$&after
  meas tran low find v(dl) at=$&after
  let residue_mv = residue*1e3
  let digit = (high gt 0.9) - (low lt 0.9)
  echo "residue_mv_$&index = $&residue_mv"
  echo "digit_$&index = $&digit"
  let from = at + 0.5*period
  let index = index + 1
end

* code 1 us after VALID; read here rather than by read_codes.sp, because
* ngspice can't index the one-element vector that the fragment would take
let at = first + spacing + 1e-6
let code = 0
let weight = 512
foreach bit d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  meas tran level find v($bit) at=$&at
  let code = code + weight*(level gt 0.9)
  let weight = weight/2
end
* vin = 0 lies on the edge between codes 511 and 512, where an ideal
* converter reads an error of plus or minus 0.5
let code_error_lsb = code - (vin/lsb + 511.5)
print code code_error_lsb

* output common mode in each amplify phase
let until = first + spacing
.include read_cm.sp

* comparator decisions held from strobe to strobe
let flips = 0
.include read_flips.sp
echo "latch_flips = $&flips"
if flips gt 0
  echo "error: $&flips comparator decisions changed between strobes"
  quit 1
end
.endc

.end
