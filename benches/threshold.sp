threshold: sub-ADC thresholds at one common mode
* ==============================================================================
* threshold.sp             both sub-ADC thresholds at one common mode
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../build/kit/models.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/ladder.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd    = 1.8
.param vrefp  = 1.3
.param vrefn  = 0.5
.param vcm    = 0.9
.param cm     = 1.0
.param tper   = 1u
.param tstrb  = 80n
.param tedge  = 2n
.csparam cm_level = {cm}

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------

* The high comparator of the sub-ADC takes input 1 and the low one input 2,
* both on the residue path (AP, AN) at the common mode cm, each with its own
* ladder.
VSUP  vdd   0 {vdd}
VSTRB strbs 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {tstrb-tedge} {tper})
RSTRB1 strbs strb1 200
RSTRB2 strbs strb2 200
VSEL  sels  0 {vdd}
RSEL1 sels  selh 1k
RSEL0 0     sell 1k
VREFP refps 0 {vrefp}
VREFN refns 0 {vrefn}
RREFP refps refp 50
RREFN refns refn 50
VPDB  pdbs  0 {vdd}
RPDB  pdbs  pdb 1k
VCMS  vcms  0 {vcm}
RCMS  vcms  vcmx 1k

VG1P  g1ps  0 {cm + 0.1}
VG1N  g1ns  0 {cm - 0.1}
VG2P  g2ps  0 {cm - 0.1}
VG2N  g2ns  0 {cm + 0.1}
RG1P  g1ps  g1p 1k
RG1N  g1ns  g1n 1k
RG2P  g2ps  g2p 1k
RG2N  g2ns  g2n 1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------

XLAD1 refp refn thp1 thn1 0 pdb 0 ladder
XLAD2 refp refn thp2 thn2 0 pdb 0 ladder
XH  g1p g1n vcmx vcmx sell selh thp1 thn1 strb1 dh dhb vdd 0 comparator
XL  g2p g2n vcmx vcmx sell selh thn2 thp2 strb2 dl dlb vdd 0 comparator
CDH   dh   0 10f
CDHB  dhb  0 10f
CDL   dl   0 10f
CDLB  dlb  0 10f

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

.save v(vdd) v(dh) v(dl)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Bisection on each differential input, 14 steps from a 350 mV bracket on its
* side of zero. A decision is read after the second strobe. Shell variables
* carry the state because each run opens a new plot.
set lo1 = 0.05
set hi1 = 0.4
set lo2 = -0.4
set hi2 = -0.05
repeat 14
  let m = 0.5*($lo1 + $hi1)
  alter vg1p dc = cm_level + 0.5*m
  alter vg1n dc = cm_level - 0.5*m
  set m1 = "$&m"
  let m = 0.5*($lo2 + $hi2)
  alter vg2p dc = cm_level + 0.5*m
  alter vg2n dc = cm_level - 0.5*m
  set m2 = "$&m"
  tran 0.1n 1.7u 0 5n
  let last  = length(time) - 1
  let vhalf = 0.5*v(vdd)[0]
  if v(dh)[last] gt vhalf
    set hi1 = "$m1"
  else
    set lo1 = "$m1"
  end
  if v(dl)[last] gt vhalf
    set hi2 = "$m2"
  else
    set lo2 = "$m2"
  end
  destroy $curplot
end

* a threshold at a bracket's end was never crossed
let high_mv = 500*($lo1 + $hi1)
let low_mv  = 500*($lo2 + $hi2)
if high_mv lt 51 | high_mv gt 399 | low_mv gt -51 | low_mv lt -399
  echo "threshold: a threshold lies outside the bisection bracket"
  quit 1
end
print high_mv low_mv
.endc

.end
