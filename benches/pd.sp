pd: whole macro held in power-down with the clock running
* ==============================================================================
* pd.sp                    supply current of the macro in power-down
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro_cells.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The charge tolerance of every deck that holds kit flip-flops, which keeps
* a held one from flipping within one time step (design notes, 6.16)
.option reltol=1e-3 abstol=1e-13 vntol=1e-6 chgtol=1e-16

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param period = 3.33333u

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vpd   pds  0 {vdd}
rpd   pds  pd 1k

* a large held input, so an input path left on would show
vinp  inps 0 1.25
vinn  inns 0 0.55
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vdd) i(vdd)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

* Idle current comes from a transient over whole clock periods, because a
* failed operating point would silently fall back to a transient one. The
* average starts 5.5 us in, because the operating point can leave a
* comparator latch or a kit gate balanced, drawing tens of uA until it
* resolves within about 2 us.
.control
set num_threads=1
tran 100n 25.5u 0 1u
meas tran idd_avg avg i(vdd) from=5.5u to=25.5u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
rusage time
.endc

.end
