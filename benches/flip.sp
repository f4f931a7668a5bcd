flip: comparator decisions held through the first strobe after a PD release
* ==============================================================================
* flip.sp                  one strobe of the macro after a PD release
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* the tolerances of the convert and wake decks
.option reltol=1e-3 abstol=1e-12 vntol=1e-6

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd     = 1.8
.param period  = 3.33333u
.param lsb     = {1.6/1024}
.param release = {tclk - 260n}
.param stop    = 700n
.param tmax    = 1u

* the first input of the convert deck
.param vin = {(40 - 511.5)*lsb}

.csparam stop = {stop}
.csparam half = {vdd/2}
.csparam tmax = {tmax}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

* PD falls 260 ns before the first CLK rise, so the amplifier is still in
* reset (OUTP = OUTN) when the comparators are strobed. DH must then hold 0
* and DL must hold 1.
vpd   pds  0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

vinp  inps 0 {0.9 + vin/2}
vinn  inns 0 {0.9 - vin/2}
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(dh) v(dl) v(xcore.strb) v(xcore.xclock.n3r) v(xcore.xclock.d3)
.save v(xcore.xsub.xhigh.outl) v(xcore.xsub.xhigh.outr)
.save v(xcore.xsub.xlow.outl) v(xcore.xsub.xlow.outr)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

* A flip is a decision that crosses mid-rail after it was taken, while the
* inputs stay put. The step limit tmax is that of the whole-circuit decks
* unless the run sets it (--at tmax=10p). Each limit takes a run of its own,
* because the co-simulated sequencer can't be started twice in one session.
.control
set num_threads=1
tran 100n $&stop 0 $&tmax

let strobe_on = -1
let strobe_off = -1
meas tran strobe_on  when v(xcore.strb)=$&half rise=1
meas tran strobe_off when v(xcore.strb)=$&half fall=1
if strobe_on < 0 or strobe_off < 0
  echo "flip: no whole strobe in the run"
  quit 1
end

let taken = strobe_on + 10n
let flips = 0
foreach node dh dl
  let decided = -9
  let lowest  = -9
  let highest = -9
  meas tran decided find v($node) at=$&taken
  meas tran lowest  min  v($node) from=$&taken to=$&stop
  meas tran highest max  v($node) from=$&taken to=$&stop
  if decided < -5 or lowest < -5 or highest < -5
    echo "flip: no level of $node"
    quit 1
  end
  if decided gt half
    let flips = flips + (lowest lt half)
  else
    let flips = flips + (highest gt half)
  end
end

let points = length(time)
echo "points = $&points"
echo "flips = $&flips"
rusage time
.endc

.end
