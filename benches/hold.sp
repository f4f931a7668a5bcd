hold: kit flip-flops of the sequencer held between their clock edges
* ==============================================================================
* hold.sp                  held kit flip-flops beside the phase generator
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../build/kit/models.spice
.include ../build/kit/cells.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ladder.spice
.include ../build/xschem/clockgen.spice
.include ../spice/subadc.sp
.include ../spice/sequencer_cells.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The tolerances of the power-up deck. The charge tolerance is set in the
* control section from the parameter chgtol: 1e-16, as in every deck that
* holds kit flip-flops, or 1e-14, ngspice's default, under which the held
* flip-flops flip at the phase generator's edges (design notes, 6.16).
.option reltol=1e-3 abstol=1e-12 vntol=1e-6
.option trtol=1 klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd         = 1.8
.param period      = 3.33333u
.param tclk        = 0.5u
.param spacing     = {12*period}
.param conversions = 3

* Release comes 100 ns before a CLK fall, as in the power-up deck. The edge
* after the fall starts the synchroniser, and the sixth one the first
* conversion, at start.
.param release = {tclk + period/2 + 5*period - 100n}
.param start   = {release + 100n + 5*period}
.param stop    = {start + conversions*spacing + 2u}

.csparam release     = {release}
.csparam stop        = {stop}
.csparam period      = {period}
.csparam tclk        = {tclk}
.csparam conversions = {conversions}
.csparam half        = {vdd/2}

* charge tolerance and step limit, which a run can set (--at chgtol=1e-14)
.param chgtol = 1e-16
.param tmax   = 1u
.csparam chgtol = {chgtol}
.csparam tmax   = {tmax}

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------

* The supply and references rise in the first microsecond with PD high, which
* gives the flip-flops a plain operating point to start from. They stay
* still from then on.
vdd   vdd   0 pwl(0 0 1u {vdd})
vrefp refp  0 pwl(0 0 1u 1.3)
vrefn refn  0 pwl(0 0 1u 0.5)
rrefp refp  vrefp 10
rrefn refn  vrefn 10
crefp vrefp 0 100p
crefn vrefn 0 100p

vclku clku 0 pulse(0 1 {tclk} 2n 2n {period/2-2n} {period})
bclk  clks 0 v = v(vdd)*v(clku)
rclk  clks clk 100

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vpd   pds  0 pwl(0 0 1u {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

* 0.7 V, half an LSB under the centre of code 960, leaves the residues 0.6
* and 0.4 V and then 0, each at least 0.18 V from a threshold, so the
* decisions do not hang on the comparators' offsets
vinp  inps 0 pwl(0 0 1u 1.25)
vinn  inns 0 pwl(0 0 1u 0.55)
rinp  inps vinp 1k
rinn  inns vinn 1k

* Ideal residues in place of the MDAC, at the macro's output common mode
* of about 1 V. Each period's residue is set 200 ns after the SCLK edge that
* starts it and read at the strobe in its middle.
vres  res   0 pwl(0 0 {2*period+200n} 0 {2*period+202n} 0.6
+                 {3*period+200n} 0.6 {3*period+202n} 0.4
+                 {4*period+200n} 0.4 {4*period+202n} 0 {spacing} 0)
+                 r=0 td={start}
vcmo  cmo   0 pwl(0 0 1u 1.0)
boutp outps 0 v = v(cmo) + v(res)/2
boutn outns 0 v = v(cmo) - v(res)/2
routp outps outp 100
routn outns outn 100

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xclock clk pd run sclk pa pae pr strb phr phrb pha phab pcr pcrb pdo pdb vdd 0 clockgen
xsub   outp outn vinp vinn vrefp vrefn selx selxb strb dh dl pdo pdb vdd 0 subadc

xlogic sclk pd dh dl
+      run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv vdd 0 sequencer_cells

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

* the output of every flip-flop of today's gate netlist
.save v(sclk) v(valid) v(trka) v(strb)
.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(rawh) v(rawl) v(rawv)
.save v(xlogic.run_i) v(xlogic.ampa_i) v(xlogic.ampb_i) v(xlogic.smpa_i)
.save v(xlogic.dpa_i) v(xlogic.dza_i) v(xlogic.dma_i)
.save v(xlogic.dpb_i) v(xlogic.dzb_i) v(xlogic.dmb_i)
.save v(xlogic.selx_i) v(xlogic.selxb_i)
.save v(xlogic.xgates.converting) v(xlogic.xgates.sync_0_) v(xlogic.xgates.sync_1_)
.save v(xlogic.xgates.wake_count_0_) v(xlogic.xgates.wake_count_1_)
.save v(xlogic.xgates.wake_count_2_)
.save v(xlogic.xgates.period_0_) v(xlogic.xgates.period_1_)
.save v(xlogic.xgates.period_2_) v(xlogic.xgates.period_3_)
.save v(xlogic.xgates.sum_0_) v(xlogic.xgates.sum_1_) v(xlogic.xgates.sum_2_)
.save v(xlogic.xgates.sum_3_) v(xlogic.xgates.sum_4_) v(xlogic.xgates.sum_5_)
.save v(xlogic.xgates.sum_6_) v(xlogic.xgates.sum_7_) v(xlogic.xgates.sum_8_)
.save v(xlogic.xgates.sum_9_) v(xlogic.xgates.sum_10_) v(xlogic.xgates.sum_11_)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
option chgtol=$&chgtol
tran 100n $&stop 0 $&tmax
rusage time tranpoints accept rejected traniter
let points = length(time)
echo "points = $&points"

* A flip-flop output may change only in the 10 ns after SCLK rose, at a
* point where SCLK is past a quarter of the supply. Every change elsewhere
* after the release is a flip of a held flip-flop; so is one that comes
* before SCLK has started to rise.
let sclk_at = -1
meas tran sclk_at when v(sclk)=$&half rise=1 from=$&release
if sclk_at < 0
  echo "hold: no SCLK edge after the release"
  quit 1
end
let later = time[1,points-1]
let phase = later - sclk_at - period*floor((later - sclk_at)/period)
let clocked = ((phase lt 10n) + (phase gt period - 1n))*(v(sclk)[1,points-1] gt half/2)
let free = (1 - clocked)*(later gt release)

set nodes = ( d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv )
set nodes = ( $nodes xlogic.run_i xlogic.ampa_i xlogic.ampb_i xlogic.smpa_i )
set nodes = ( $nodes xlogic.dpa_i xlogic.dza_i xlogic.dma_i )
set nodes = ( $nodes xlogic.dpb_i xlogic.dzb_i xlogic.dmb_i )
set nodes = ( $nodes xlogic.selx_i xlogic.selxb_i )
set nodes = ( $nodes xlogic.xgates.converting xlogic.xgates.sync_0_ xlogic.xgates.sync_1_ )
set nodes = ( $nodes xlogic.xgates.wake_count_0_ xlogic.xgates.wake_count_1_ )
set nodes = ( $nodes xlogic.xgates.wake_count_2_ )
set nodes = ( $nodes xlogic.xgates.period_0_ xlogic.xgates.period_1_ )
set nodes = ( $nodes xlogic.xgates.period_2_ xlogic.xgates.period_3_ )
set nodes = ( $nodes xlogic.xgates.sum_0_ xlogic.xgates.sum_1_ xlogic.xgates.sum_2_ )
set nodes = ( $nodes xlogic.xgates.sum_3_ xlogic.xgates.sum_4_ xlogic.xgates.sum_5_ )
set nodes = ( $nodes xlogic.xgates.sum_6_ xlogic.xgates.sum_7_ xlogic.xgates.sum_8_ )
set nodes = ( $nodes xlogic.xgates.sum_9_ xlogic.xgates.sum_10_ xlogic.xgates.sum_11_ )

let flips = 0
let watched = 0
foreach node $nodes
  let level = v($node) gt half
  let moved = abs(level[1,points-1] - level[0,points-2])*free
  let changes = floor(mean(moved)*(points - 1) + 0.5)
  if changes > 0
    let first = vecmin(later + (1 - moved))
    let offset = first - tclk - period*floor((first - tclk)/period)
    echo "hold: $node changed $&changes times between its edges, first at $&first s, $&offset s after a CLK rise"
  end
  let flips = flips + changes
  let watched = watched + 1
end
if watched < 48
  echo "hold: $&watched flip-flop outputs watched, not 48"
  quit 1
end
echo "flips = $&flips"

* first conversion where the residues expect it
let track_first = -1
meas tran track_first when v(trka)=$&half rise=1 from=$&release
let late = abs(track_first - (release + 100n + 5*period))
if track_first < 0 or late > 100n
  echo "hold: the first conversion does not start where the residues expect it"
  quit 1
end

* codes 1 us after each VALID
let times = vector(conversions)
let k = 0
while k < conversions
  let valid_at = -1
  let edge = k + 1
  meas tran valid_at when v(valid)=$&half rise=$&edge from=$&release
  if valid_at < 0
    echo "hold: VALID $&edge is missing"
    quit 1
  end
  let times[k] = valid_at + 1u
  let k = k + 1
end
.include read_codes.sp
let k = 0
while k < conversions
  let code = codes[k]
  echo "code$&k = $&code"
  let k = k + 1
end
.endc

.end
