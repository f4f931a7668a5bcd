header_off: supply header and its block in power-down
* ==============================================================================
* header_off.sp            off current of the logic supply header
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../build/kit/models.spice
.include ../build/kit/cells.spice
.include ../spice/logic_supply.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

.option reltol=1e-3 abstol=1e-15 vntol=1e-6

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vddh  vddh 0 {vdd}
vdds  vdds 0 {vdd}
vpd   pd   0 {vdd}

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

* the header with its bleeder alone, and the whole supply block
xheader pd vddlh vddh 0 logic_header
xsupply pd vddls hold holdn vdds 0 logic_supply

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save i(vddh) i(vdds) v(vddlh) v(vddls)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

* Idle current comes from a transient, because a failed operating point
* would silently fall back to a transient one.
.control
set num_threads=1
tran 10n 2u 0 100n
meas tran header_avg avg i(vddh) from=1u to=2u
meas tran supply_avg avg i(vdds) from=1u to=2u
meas tran rail_max   max v(vddls) from=1u to=2u
let header_na = -header_avg*1e9
let supply_na = -supply_avg*1e9
let rail_mv   = rail_max*1e3
echo "header_na = $&header_na"
echo "supply_na = $&supply_na"
echo "rail_mv = $&rail_mv"
rusage time
.endc

.end
