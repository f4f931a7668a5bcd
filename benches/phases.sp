phases: delays, edges and gaps of the phase generator in the converting macro
* ==============================================================================
* phases.sp                phase generator timing inside the macro
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* Tighter than the convert deck, and without device bypass, so the points
* resolve each edge
.option reltol=1e-4 abstol=1e-12 vntol=1e-6
.option klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd     = 1.8
.param period  = 3.33333u
.param lsb     = {1.6/1024}

* Release comes 100 ns before a CLK fall. RUN is high from the third period
* of the first conversion, so the phases are timed at the CLK rise in the
* middle of that period and at the fall that ends it, where every output
* switches with its real load.
.param release = {tclk + period/2 + period - 100n}
.param rise    = {release + 100n + 7.5*period}
.param fall    = {rise + period/2}
.param stop    = {fall + 400n}

.param vin = {(960 - 511.5)*lsb}

.csparam rise = {rise}
.csparam fall = {fall}
.csparam stop = {stop}
.csparam half = {vdd/2}
.csparam low  = {0.1*vdd}
.csparam high = {0.9*vdd}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vpd   pds  0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

vinp  inps 0 {0.9 + vin/2}
vinn  inns 0 {0.9 - vin/2}
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(clk) v(sclk) v(run)
.save v(xcore.pa) v(xcore.pae) v(xcore.pr) v(xcore.strb)
.save v(xcore.xclock.clkg) v(xcore.xclock.d1) v(xcore.xclock.d2) v(xcore.xclock.d3)
.save v(xcore.xclock.n1r) v(xcore.xclock.n2r) v(xcore.xclock.n3r)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 100n $&stop 0 1u

let run_level = -1
meas tran run_level find v(run) at=$&rise
if run_level < half
  echo "phases: RUN is not high at the timed edge"
  quit 1
end

* Each crossing is searched from the CLK edge that starts it, and a missing
* one fails the run.
let clk_rise = -1
let clk_fall = -1
meas tran clk_rise when v(clk)=$&half rise=1 from=$&rise
meas tran clk_fall when v(clk)=$&half fall=1 from=$&fall
if clk_rise < 0 or clk_fall < 0
  echo "phases: no CLK edge"
  quit 1
end

* delays after CLKG
set edges = ( clkg d1 d2 d3 )
foreach node $edges
  let up = -1
  let down = -1
  meas tran up when v(xcore.xclock.$node)=$&half rise=1 from=$&clk_rise
  meas tran down when v(xcore.xclock.$node)=$&half fall=1 from=$&clk_fall
  if up < 0 or down < 0
    echo "phases: no edge of $node"
    quit 1
  end
  let up_$node = up
  let down_$node = down
end
foreach node d1 d2 d3
  let delay_up = (up_$node - up_clkg)*1e9
  let delay_down = (down_$node - down_clkg)*1e9
  echo "rise_ns_$node = $&delay_up"
  echo "fall_ns_$node = $&delay_down"
end

* 10 to 90% edges of the delay outputs
foreach node d1 d2 d3
  let start = -1
  let finish = -1
  meas tran start when v(xcore.xclock.$node)=$&low rise=1 from=$&clk_rise
  meas tran finish when v(xcore.xclock.$node)=$&high rise=1 from=$&clk_rise
  let edge_up = (finish - start)*1e9
  let start = -1
  let finish = -1
  meas tran start when v(xcore.xclock.$node)=$&high fall=1 from=$&clk_fall
  meas tran finish when v(xcore.xclock.$node)=$&low fall=1 from=$&clk_fall
  let edge_down = (finish - start)*1e9
  if edge_up < 0 or edge_down < 0
    echo "phases: no whole edge of $node"
    quit 1
  end
  echo "rise_edge_ns_$node = $&edge_up"
  echo "fall_edge_ns_$node = $&edge_down"
end

* phase edges
let pae_off = -1
let strb_on = -1
let strb_off = -1
let pa_off = -1
let pr_on = -1
let pr_off = -1
let sclk_on = -1
let pa_on = -1
meas tran pae_off  when v(xcore.pae)=$&half fall=1 from=$&clk_rise
meas tran strb_on  when v(xcore.strb)=$&half rise=1 from=$&clk_rise
meas tran strb_off when v(xcore.strb)=$&half fall=1 from=$&clk_rise
meas tran pa_off   when v(xcore.pa)=$&half fall=1 from=$&clk_rise
meas tran pr_on    when v(xcore.pr)=$&half rise=1 from=$&clk_rise
meas tran pr_off   when v(xcore.pr)=$&half fall=1 from=$&clk_fall
meas tran sclk_on  when v(sclk)=$&half rise=1 from=$&clk_fall
meas tran pa_on    when v(xcore.pa)=$&half rise=1 from=$&clk_fall
let found = (pae_off gt 0)*(strb_on gt 0)*(strb_off gt 0)*(pa_off gt 0)
let found = found*(pr_on gt 0)*(pr_off gt 0)*(sclk_on gt 0)*(pa_on gt 0)
if found < 1
  echo "phases: a phase edge is missing"
  quit 1
end

let strb_ns = (strb_on - clk_rise)*1e9
let pa_ns = (pa_off - clk_rise)*1e9
let pr_ns = (pr_on - clk_rise)*1e9
let sclk_ns = (sclk_on - clk_fall)*1e9
echo "strb_after_clk_ns = $&strb_ns"
echo "pa_off_after_clk_ns = $&pa_ns"
echo "pr_after_clk_ns = $&pr_ns"
echo "sclk_after_clk_fall_ns = $&sclk_ns"

* non-overlap gaps, and SCLK inside the gap between PR and PA
let gap = (strb_on - pae_off)*1e9
echo "gap_pae_strb_ns = $&gap"
let gap = (pr_on - pa_off)*1e9
echo "gap_pa_pr_ns = $&gap"
let gap = (pa_on - pr_off)*1e9
echo "gap_pr_pa_ns = $&gap"
let gap = (sclk_on - pr_off)*1e9
echo "gap_pr_sclk_ns = $&gap"
let gap = (pa_on - sclk_on)*1e9
echo "gap_sclk_pa_ns = $&gap"
let gap = (pr_on - strb_off)*1e9
echo "strb_off_to_pr_ns = $&gap"

rusage time
.endc

.end
