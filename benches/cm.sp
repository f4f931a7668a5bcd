cm: output common mode and the CMFB's nodes after a PD release
* ==============================================================================
* cm.sp                    common-mode loop after a PD release
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

.option reltol=1e-3 abstol=1e-12 vntol=1e-6
.option klu bypass=1

* Gear integration, because under trapezoidal integration a decided
* comparator latch was seen to change state within one long step, with its
* inputs still (design notes, 3.7).
.option method=gear

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd     = 1.8
.param period  = 3.33333u
.param lsb     = {1.6/1024}
.param release = 1u
.param stop    = 100u

* a held input at the centre of code 960, which leaves large residues
.param vin = {(960 - 511.5)*lsb}

.csparam period  = {period}
.csparam tclk    = {tclk}
.csparam release = {release}
.csparam stop    = {stop}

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

.save v(vdd) v(xcore.outp) v(xcore.outn) v(vcm) v(vrefn) v(run) v(clk)
.save v(xcore.xmdac.xamp.cms) v(xcore.xmdac.xamp.cmc)
.save v(xcore.pha) v(xcore.pcr) v(xcore.phr)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 100n $&stop 0 1u

* common mode at the strobes of the two conversions after the release
let first = release
let until = stop
.include read_cm.sp

* error amplifier input and output at the last strobe
let at = tclk + 29*period - 2e-9
meas tran sense  find v(xcore.xmdac.xamp.cms) at=$&at
meas tran refer  find v(vrefn) at=$&at
meas tran cmc_v  find v(xcore.xmdac.xamp.cmc) at=$&at
let cms_mv = 1e3*(sense - refer)
echo "cms_mv = $&cms_mv"
echo "cmc_v = $&cmc_v"

write cm.raw
rusage time
.endc

.end
