* ==============================================================================
* macro_supply.sp          supply, references and clock of the macro
* ==============================================================================

* tclk, the first CLK rise, is set here for the decks that time their reads
* from it.

vdd   vdd   0 {vdd}
vrefp refp  0 1.3
vrefn refn  0 0.5
vcm   cms   0 0.9
rrefp refp  vrefp 10
rrefn refn  vrefn 10
rcm   cms   vcm   10
crefp vrefp 0 100p
crefn vrefn 0 100p
ccm   vcm   0 100p

* CLK rises first at tclk
.param tclk = 0.5u
vclk  clks 0 pulse(0 {vdd} {tclk} 2n 2n {period/2-2n} {period})
rclk  clks clk 100
