comparator
* ==============================================================================
* comparator.sp      sub-ADC thresholds and decision time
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
.param cmlow  = 0.85
.param cmhigh = 0.95
.param tper   = 1u
.param tstrb  = 80n
.param tedge  = 2n

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Both comparators of a group take one DC input, which the control block
* moves in a bisection, and share one ladder, as in the sub-ADC. Group 1 sits
* at cmlow through the AP, AN path, group 2 at cmhigh through the XP, XN
* path. The high comparator of group 1 then takes the decision-time strobes.
* The strobe period is long enough for the taps to recover from kickback, as
* in conversion.

VSUP vdd 0 {vdd}

VSTRB strbs 0 pulse(0 {vdd} {0.5*tper} {tedge} {tedge} {tstrb-tedge} {tper})
RSTRB1 strbs strb1 200
RSTRB2 strbs strb2 200

VSEL  sels 0 {vdd}
RSEL1 sels selh 1k
RSEL0 0 sell 1k

VREFP refps 0 {vrefp}
VREFN refns 0 {vrefn}
RREFP refps refp 50
RREFN refns refn 50
VPDB  pdbs 0 {vdd}
RPDB  pdbs pdb 1k

VCMS vcms 0 {vcm}
RCMS vcms vcmx 1k

VG1P g1ps 0 pulse({cmlow+0.1} {cmlow+0.1} {tper} {tedge} {tedge} {tper-tedge} {2*tper})
VG1N g1ns 0 {cmlow-0.1}
VG2P g2ps 0 {cmhigh+0.1}
VG2N g2ns 0 {cmhigh-0.1}
RG1P g1ps g1p 1k
RG1N g1ns g1n 1k
RG2P g2ps g2p 1k
RG2N g2ns g2n 1k

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
XLAD1 refp refn thp1 thn1 0 pdb 0 ladder
XLAD2 refp refn thp2 thn2 0 pdb 0 ladder

XH1 g1p g1n vcmx vcmx sell selh thp1 thn1 strb1 dh1 dhb1 vdd 0 comparator
XL1 g1p g1n vcmx vcmx sell selh thn1 thp1 strb1 dl1 dlb1 vdd 0 comparator
XH2 vcmx vcmx g2p g2n selh sell thp2 thn2 strb2 dh2 dhb2 vdd 0 comparator
XL2 vcmx vcmx g2p g2n selh sell thn2 thp2 strb2 dl2 dlb2 vdd 0 comparator

CDH1  dh1  0 10f
CDHB1 dhb1 0 10f
CDL1  dl1  0 10f
CDLB1 dlb1 0 10f
CDH2  dh2  0 10f
CDHB2 dhb2 0 10f
CDL2  dl2  0 10f
CDLB2 dlb2 0 10f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The bisection needs a run per step, so the measures are in the control
* block.

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
.save v(vdd) v(dh1) v(dl1) v(dh2) v(dl2) v(strb1) v(thp1) v(thn1)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Common modes of the four passes, group 1 then group 2. The first pass
* brackets VCM by 50 mV, the input pins' range; the fourth brackets it by
* 20 mV, the amplifier's output common mode at the strobe across the
* corners. The other two reach 250 mV over VCM, where an earlier amplifier
* held it.
set cmlows  = ( 0.85 1.00 1.10 0.88 )
set cmhighs = ( 0.95 1.05 1.15 0.92 )

foreach pass 1 2 3 4
  set cml = $cmlows[$pass]
  set cmh = $cmhighs[$pass]

  * Bisection on the differential input of each group, 14 steps from a
  * 350 mV bracket, first for the high thresholds on the high comparators,
  * then for the low ones on the low comparators. A decision is read after
  * the second strobe, sign 1 for the high thresholds and -1 for the low.
  * Shell variables carry the state because each run opens a new plot.
  foreach sign 1 -1
    if $sign gt 0
      set lo1 = 0.05
      set hi1 = 0.4
      set out1 = dh1
      set out2 = dh2
    else
      set lo1 = -0.4
      set hi1 = -0.05
      set out1 = dl1
      set out2 = dl2
    end
    set lo2 = $lo1
    set hi2 = $hi1
    repeat 14
      let m = 0.5*($lo1 + $hi1)
      let v = $cml + 0.5*m
      alter @vg1p[pulse] = [ $&v $&v 1e-6 2e-9 2e-9 998e-9 2e-6 ]
      alter vg1n dc = $cml - 0.5*$&m
      set m1 = "$&m"
      let m = 0.5*($lo2 + $hi2)
      alter vg2p dc = $cmh + 0.5*$&m
      alter vg2n dc = $cmh - 0.5*$&m
      set m2 = "$&m"
      tran 0.1n 1.7u 0 5n
      let last  = length(time) - 1
      let vhalf = 0.5*v(vdd)[0]
      if v($out1)[last] gt vhalf
        set hi1 = "$m1"
      else
        set lo1 = "$m1"
      end
      if v($out2)[last] gt vhalf
        set hi2 = "$m2"
      else
        set lo2 = "$m2"
      end
      if $sign gt 0
        let tap_diff_mv = (v(thp1)[last] - v(thn1)[last])*1e3
        set tapdiff = "$&tap_diff_mv"
      end
      destroy $curplot
    end
    let thr1 = 500*($lo1 + $hi1)
    let thr2 = 500*($lo2 + $hi2)
    if $sign gt 0
      set thh1_$pass = "$&thr1"
      set thh2_$pass = "$&thr2"
    else
      set thl1_$pass = "$&thr1"
      set thl2_$pass = "$&thr2"
    end

    * decision time 1 mV either side of the high threshold at 0.85 V, input
    * moved in precharge
    if $pass eq 1
      if $sign gt 0
        let vpl = $cml + 0.25*($lo1 + $hi1) - 1e-3
        let vph = $cml + 0.25*($lo1 + $hi1) + 1e-3
        alter @vg1p[pulse] = [ $&vpl $&vph 1e-6 2e-9 2e-9 998e-9 2e-6 ]
        alter vg1n dc = $cml - 0.25*($lo1 + $hi1)
        tran 0.1n 3u 0 5n
        let vhalf = 0.5*v(vdd)[0]
        meas tran tdec_rise trig v(strb1) val=$&vhalf rise=2 targ v(dh1) val=$&vhalf rise=1 td=1.2u
        meas tran tdec_fall trig v(strb1) val=$&vhalf rise=3 targ v(dh1) val=$&vhalf fall=1 td=2.2u
        let tdec = 1e9*((tdec_rise gt tdec_fall)*tdec_rise + (tdec_rise le tdec_fall)*tdec_fall)
        set tdec = "$&tdec"
        destroy $curplot
      end
    end
  end
end

let thr_high_mv_cm085 = $thh1_1
let thr_high_mv_cm095 = $thh2_1
let thr_low_mv_cm085  = $thl1_1
let thr_low_mv_cm095  = $thl2_1
let thr_high_mv_cm100 = $thh1_2
let thr_high_mv_cm105 = $thh2_2
let thr_low_mv_cm100  = $thl1_2
let thr_low_mv_cm105  = $thl2_2
let thr_high_mv_cm110 = $thh1_3
let thr_high_mv_cm115 = $thh2_3
let thr_low_mv_cm110  = $thl1_3
let thr_low_mv_cm115  = $thl2_3
let thr_high_mv_cm088 = $thh1_4
let thr_high_mv_cm092 = $thh2_4
let thr_low_mv_cm088  = $thl1_4
let thr_low_mv_cm092  = $thl2_4
let tap_diff_mv = $tapdiff
let tdec_ns = $tdec

* a result stuck at the bracket means the threshold lies outside it
let valid = (thr_high_mv_cm085 gt 51) * (thr_high_mv_cm085 lt 399)
let valid = valid * (thr_high_mv_cm095 gt 51) * (thr_high_mv_cm095 lt 399)
let valid = valid * (thr_high_mv_cm100 gt 51) * (thr_high_mv_cm100 lt 399)
let valid = valid * (thr_high_mv_cm105 gt 51) * (thr_high_mv_cm105 lt 399)
let valid = valid * (thr_low_mv_cm085 lt -51) * (thr_low_mv_cm085 gt -399)
let valid = valid * (thr_low_mv_cm095 lt -51) * (thr_low_mv_cm095 gt -399)
let valid = valid * (thr_low_mv_cm100 lt -51) * (thr_low_mv_cm100 gt -399)
let valid = valid * (thr_low_mv_cm105 lt -51) * (thr_low_mv_cm105 gt -399)
let valid = valid * (thr_high_mv_cm110 gt 51) * (thr_high_mv_cm110 lt 399)
let valid = valid * (thr_high_mv_cm115 gt 51) * (thr_high_mv_cm115 lt 399)
let valid = valid * (thr_low_mv_cm110 lt -51) * (thr_low_mv_cm110 gt -399)
let valid = valid * (thr_low_mv_cm115 lt -51) * (thr_low_mv_cm115 gt -399)
let valid = valid * (thr_high_mv_cm088 gt 51) * (thr_high_mv_cm088 lt 399)
let valid = valid * (thr_high_mv_cm092 gt 51) * (thr_high_mv_cm092 lt 399)
let valid = valid * (thr_low_mv_cm088 lt -51) * (thr_low_mv_cm088 gt -399)
let valid = valid * (thr_low_mv_cm092 lt -51) * (thr_low_mv_cm092 gt -399)
if valid eq 0
  echo "comparator: a threshold lies outside the bisection bracket"
end

print valid
print thr_high_mv_cm085
print thr_high_mv_cm095
print thr_high_mv_cm100
print thr_high_mv_cm105
print thr_low_mv_cm085
print thr_low_mv_cm095
print thr_low_mv_cm100
print thr_low_mv_cm105
print thr_high_mv_cm110
print thr_high_mv_cm115
print thr_low_mv_cm110
print thr_low_mv_cm115
print thr_high_mv_cm088
print thr_high_mv_cm092
print thr_low_mv_cm088
print thr_low_mv_cm092
print tap_diff_mv
print tdec_ns
.endc

.end
