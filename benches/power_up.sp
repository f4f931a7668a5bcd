power_up: first conversion after a supply ramp with PD held high
* ==============================================================================
* power_up.sp              first conversion after a supply ramp in power-down
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include macro_blocks.sp
.include ../spice/sequencer_cells.sp

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

* The kit's standard cells carry no junction areas, so a held flip-flop that
* flips within one step moves less charge than the default charge tolerance
* of 10 fC, and the truncation check passes the step. At 1e-16 it rejects
* it (design notes, 6.16). The comparator latches need no more than the
* default, because every latch node carries 20 fF (design notes, 3.4).
.option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16

* With no XSPICE device in the deck ngspice keeps its truncation tolerance
* of 7, and the kit flip-flops then load wrong values now and then; the
* decks with the sequencer in d_cosim run at 1 (design notes, 6.12). KLU
* solves the same equations faster.
.option trtol=1 klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd     = 1.8
.param period  = 3.33333u
.param lsb     = {1.6/1024}
.param tclk    = 0.5u
.param spacing = {12*period}

* VDD passes 1.62 V at 10 us and goes on at the same rate to the corner's
* supply, which it reaches at ramped
.param slope  = {1.62/10u}
.param ramped = {vdd/slope}

* Release comes 100 ns before a CLK fall, more than 6 us after the ramp at
* every corner. The settled reference is the third conversion after it, as
* in the wake bench (design review, section 2, case 2).
.param release = {tclk + period/2 + 5*period - 100n}
.param stop    = {release + 20u + 3*spacing + 2u}

* a held input at the centre of code 960, which leaves large residues
.param vin = {(960 - 511.5)*lsb}

.csparam release = {release}
.csparam stop    = {stop}

* ------------------------------------------------------------------------------
* Supply, references and clock
* ------------------------------------------------------------------------------

vdd   vdd  0 pwl(0 0 {ramped} {vdd})

* The references, the input and CLK come from circuits on the chip's own
* supply, so they rise with VDD and never exceed it. A level held above VDD
* would forward-bias the switches' n-wells.
vrefp refp 0 pwl(0 0 10u 1.3)
vrefn refn 0 pwl(0 0 10u 0.5)
vcm   cms  0 pwl(0 0 10u 0.9)
rrefp refp vrefp 10
rrefn refn vrefn 10
rcm   cms  vcm   10
crefp vrefp 0 100p
crefn vrefn 0 100p
ccm   vcm   0 100p

vclku clku 0 pulse(0 1 {tclk} 2n 2n {period/2-2n} {period})
bclk  clks 0 v = v(vdd)*v(clku)
rclk  clks clk 100

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

* PD is held at VDD through the ramp
vpd   pds  0 pwl(0 0 {ramped} {vdd} {release} {vdd} {release+2n} 0)
rpd   pds  pd 1k

vinp  inps 0 pwl(0 0 10u {0.9 + vin/2})
vinn  inns 0 pwl(0 0 10u {0.9 - vin/2})
rinp  inps vinp 1k
rinn  inns vinn 1k

* ------------------------------------------------------------------------------
* Step grid
* ------------------------------------------------------------------------------

* The truncation-error check lets a kit flip-flop change state inside one
* step of a few ns, and the flip-flop can then settle in the wrong state, so
* the sequencer miscounts. These sources drive only their own resistors and
* put a breakpoint every 0.5 ns where SCLK switches at every corner: from 5
* to 26 ns after each CLK edge from the release on, and from 2 to 23 ns
* after the release.
.param grid_start = {tclk + period/2 + 5*period + 5n}
vgrid0  grid0  0 pulse(0 1 {grid_start + 0n} 0.5n 0.5n 0.5n {period/2})
rgrid0  grid0  0 1meg
vgrid1  grid1  0 pulse(0 1 {grid_start + 2n} 0.5n 0.5n 0.5n {period/2})
rgrid1  grid1  0 1meg
vgrid2  grid2  0 pulse(0 1 {grid_start + 4n} 0.5n 0.5n 0.5n {period/2})
rgrid2  grid2  0 1meg
vgrid3  grid3  0 pulse(0 1 {grid_start + 6n} 0.5n 0.5n 0.5n {period/2})
rgrid3  grid3  0 1meg
vgrid4  grid4  0 pulse(0 1 {grid_start + 8n} 0.5n 0.5n 0.5n {period/2})
rgrid4  grid4  0 1meg
vgrid5  grid5  0 pulse(0 1 {grid_start + 10n} 0.5n 0.5n 0.5n {period/2})
rgrid5  grid5  0 1meg
vgrid6  grid6  0 pulse(0 1 {grid_start + 12n} 0.5n 0.5n 0.5n {period/2})
rgrid6  grid6  0 1meg
vgrid7  grid7  0 pulse(0 1 {grid_start + 14n} 0.5n 0.5n 0.5n {period/2})
rgrid7  grid7  0 1meg
vgrid8  grid8  0 pulse(0 1 {grid_start + 16n} 0.5n 0.5n 0.5n {period/2})
rgrid8  grid8  0 1meg
vgrid9  grid9  0 pulse(0 1 {grid_start + 18n} 0.5n 0.5n 0.5n {period/2})
rgrid9  grid9  0 1meg
vgrid10 grid10 0 pulse(0 1 {grid_start + 20n} 0.5n 0.5n 0.5n {period/2})
rgrid10 grid10 0 1meg
vgridr gridr 0 pwl(0 0 0.5n 1 1n 0 1.5n 1 2n 0 2.5n 1 3n 0 3.5n 1 4n 0
+      4.5n 1 5n 0 5.5n 1 6n 0 6.5n 1 7n 0 7.5n 1 8n 0
+      8.5n 1 9n 0 9.5n 1 10n 0 10.5n 1 11n 0 11.5n 1 12n 0
+      12.5n 1 13n 0 13.5n 1 14n 0 14.5n 1 15n 0 15.5n 1 16n 0
+      16.5n 1 17n 0 17.5n 1 18n 0 18.5n 1 19n 0 19.5n 1 20n 0
+      20.5n 1 21n 0
+      td={release + 2n})
rgridr gridr 0 1meg

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------

xlogic sclk pd dh dl
+      run trka smpa ampa dpa dza dma smpb ampb dpb dzb dmb selx selxb
+      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid rawh rawl rawv vdd 0 sequencer_cells

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vdd) v(pd) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(trka) v(valid) v(rawv) v(xcore.ibota)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
* steps of up to 1 us between clock edges
tran 100n $&stop 0 1u

* no VALID or raw strobe may pulse while the supply ramps in power-down
meas tran valid_early max v(valid) from=0 to=$&release
meas tran raw_early max v(rawv) from=0 to=$&release
echo "valid_early_v = $&valid_early"
echo "raw_early_v = $&raw_early"

* codes 1 us after the first VALID from release and after the third; a
* missing VALID fails the measure and the run
meas tran valid_first when v(valid)=0.9 rise=1 from=$&release
meas tran valid_ref when v(valid)=0.9 rise=3 from=$&release
let times = vector(2)
let times[0] = valid_first + 1u
let times[1] = valid_ref + 1u
.include read_codes.sp
let code_first = codes[0]
let code_ref = codes[1]
echo "code_first = $&code_first"
echo "code_ref = $&code_ref"

* start of the first conversion after release
meas tran track_first when v(trka)=0.9 rise=1 from=$&release
let start_us = (track_first - release)*1e6
echo "start_us = $&start_us"

let error_lsb = abs(code_first - code_ref)
echo "error_lsb = $&error_lsb"

rusage time
.endc

.end
