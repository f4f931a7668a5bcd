header: sequencer behind its supply header, as kit cells and in d_cosim
* ==============================================================================
* header.sp                release delay and rail droop of the sequencer
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../build/kit/models.spice
.include ../build/kit/cells.spice
.include ../spice/sequencer_cells.sp
.include ../spice/sequencer_cosim.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The kit flip-flops carry no junction areas, so a held one can flip within
* one step at the default charge tolerance (design notes, 6.14).
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param period = 3.33333u
.param tclk   = 0.5u

* The phase generator holds SCLK high in power-down and raises it no sooner
* than one delay stage, about 10 ns, after a release, so PD falls 10 ns
* before an SCLK rise. That edge must count, or the first conversion starts
* a period late.
.param release = {tclk + 2*period - 10n}
.param stop    = {release + 20u + 12*period + 1.5u}

.csparam release = {release}
.csparam period  = {period}
.csparam stop    = {stop}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

vddk  vddk 0 {vdd}
vddc  vddc 0 {vdd}

vpd   pd   0 pwl(0 {vdd} {release} {vdd} {release+2n} 0)

* SCLK rises at tclk and every period after it, held high by PD and driven
* through a kit gate as from the phase generator
vsclk sclks 0 pulse(0 {vdd} {tclk} 1n 1n {period/2-1n} {period})
xsclk sclks pd 0 0 vddc vddc sclk sky130_fd_sc_hd__or2_2

* decisions change a quarter period after SCLK rises, in a pattern that
* repeats every six periods
vdh   dh   0 pulse(0 {vdd} {tclk + period/4} 1n 1n {period-1n} {2*period})
vdl   dl   0 pulse(0 {vdd} {tclk + period/4} 1n 1n {2*period-1n} {3*period})

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

xcells sclk pd dh dl
+      runk trkak smpak ampak dpak dzak dmak smpbk ampbk dpbk dzbk dmbk selxk selxbk
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 validk rawhk rawlk rawvk vddk 0 sequencer_cells

xcosim sclk pd dh dl
+      runc trkac smpac ampac dpac dzac dmac smpbc ampbc dpbc dzbc dmbc selxc selxbc
+      d9c d8c d7c d6c d5c d4c d3c d2c d1c d0c validc rawhc rawlc rawvc vddc 0 sequencer_cosim

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vddk) v(pd) v(sclk) v(trkak) v(trkac) v(validk) v(validc)
.save v(xcells.vddl) v(xcosim.vddl) v(xcells.hold) v(xcosim.hold)
.save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(d9c) v(d8c) v(d7c) v(d6c) v(d5c) v(d4c) v(d3c) v(d2c) v(d1c) v(d0c)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
* steps of up to 1 us between clock edges
tran 100n $&stop 0 1u
let supply = v(vddk)[0]
let half   = supply/2

* hold release after PD falls, kit cells and co-simulation
meas tran hold_k when v(xcells.hold)=$&half fall=1 from=$&release
meas tran hold_c when v(xcosim.hold)=$&half fall=1 from=$&release
let release_ns       = (hold_k - release)*1e9
let release_cosim_ns = (hold_c - release)*1e9
echo "release_ns = $&release_ns"
echo "release_cosim_ns = $&release_cosim_ns"

* first conversion, 5 periods after the edge 10 ns past the release
meas tran track_k when v(trkak)=$&half rise=1 from=$&release
meas tran track_c when v(trkac)=$&half rise=1 from=$&release
let start_us       = (track_k - release)*1e6
let start_cosim_us = (track_c - release)*1e6
echo "start_us = $&start_us"
echo "start_cosim_us = $&start_cosim_us"

* Rail droop within 30 ns of each SCLK edge, from the wake-up count to the
* end of the first conversion, and the mean drop over the same time
let edge = release + 10n - 2n
let last = track_k + 12*period
let rise_droop = 0
let fall_droop = 0
while edge lt last
  let from = edge
  let to   = edge + 30n
  meas tran low min v(xcells.vddl) from=$&from to=$&to
  let rise_droop = (rise_droop gt (supply - low))*rise_droop + (rise_droop le (supply - low))*(supply - low)
  let from = edge + period/2
  let to   = from + 30n
  meas tran low min v(xcells.vddl) from=$&from to=$&to
  let fall_droop = (fall_droop gt (supply - low))*fall_droop + (fall_droop le (supply - low))*(supply - low)
  let edge = edge + period
end
let from = release + 10n
meas tran rail_avg avg v(xcells.vddl) from=$&from to=$&last
let drop_mv       = (supply - rail_avg)*1e3
let rise_droop_mv = rise_droop*1e3
let fall_droop_mv = fall_droop*1e3
echo "drop_mv = $&drop_mv"
echo "rise_droop_mv = $&rise_droop_mv"
echo "fall_droop_mv = $&fall_droop_mv"

* first code from both sequencers, which must agree
meas tran valid_k when v(validk)=$&half rise=1 from=$&release
meas tran valid_c when v(validc)=$&half rise=1 from=$&release
let times = vector(2)
let times[0] = valid_k + 1u
let times[1] = valid_k + 1u
.include read_codes.sp
let code = codes[0]
let code_cosim = 0
let weight = 512
let at = valid_c + 1u
foreach bit d9c d8c d7c d6c d5c d4c d3c d2c d1c d0c
  meas tran level find v($bit) at=$&at
  let code_cosim = code_cosim + weight*(level gt half)
  let weight = weight/2
end
echo "code = $&code"
echo "code_cosim = $&code_cosim"

rusage time
.endc

.end
