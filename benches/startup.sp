startup
* ==============================================================================
* startup.sp      bias start-up after supply ramp and PD release
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include ../build/kit/models.spice
.include ../build/xschem/bias.spice

* ------------------------------------------------------------------------------
* Options
* ------------------------------------------------------------------------------
.option method=gear reltol=1e-4 abstol=1e-13

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param vdd    = 1.8
.param tramp  = 10u
.param tpdon  = 40u
.param tpdoff = 80u
.param trel   = 20u
.param tmid   = 5u
.param tedge  = 2n

* ------------------------------------------------------------------------------
* Force
* ------------------------------------------------------------------------------
* Three copies, each with its own supply: A ramps with PD low and later gets a
* long PD pulse, B ramps with PD high and is released at trel, C is released
* halfway up the ramp. A PD level that is high during a ramp follows VDD.

.subckt pd_driver PDIN PD PDB VDD VSS
RPD  PDIN PD 1k
XMP  PDB PD VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN  PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
CPD  PDB VSS 5f
.ends

.subckt load_diode IN VSS
XMD  IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

VSUPA vdda 0 pwl(0 0 {tramp} {vdd})
VSUPB vddb 0 pwl(0 0 {tramp} {vdd})
VSUPC vddc 0 pwl(0 0 {tramp} {vdd})

VPDA pdina 0 pwl(0 0 {tpdon} 0 {tpdon+tedge} {vdd} {tpdoff} {vdd} {tpdoff+tedge} 0)
VPDB pdinb 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel+tedge} 0)
VPDC pdinc 0 pwl(0 0 {tmid} {vdd*tmid/tramp} {tmid+tedge} 0)

XDRVA pdina pda pdba vdda 0 pd_driver
XDRVB pdinb pdb pdbb vddb 0 pd_driver
XDRVC pdinc pdc pdbc vddc 0 pd_driver

* ------------------------------------------------------------------------------
* DUT
* ------------------------------------------------------------------------------
VIDDA vdda vbia 0
VIDDB vddb vbib 0
VIDDC vddc vbic 0

XDUTA pda pdba iba vbia 0 bias
XDUTB pdb pdbb ibb vbib 0 bias
XDUTC pdc pdbc ibc vbic 0 bias

VMA iba lda 0
VMB ibb ldb 0
VMC ibc ldc 0
XLDA lda 0 load_diode
XLDB ldb 0 load_diode
XLDC ldc 0 load_diode

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Band checks need vector arithmetic, so every measure runs in the control
* block after the transient.

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------
.save i(vma) i(vmb) i(vmc) i(vidda)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 2n 110u 0 10n

* final values
meas tran ifin_ramp find i(vma)   at=39.5u
meas tran ifin_rel  find i(vma)   at=109.5u
meas tran ifin_relb find i(vmb)   at=109.5u
meas tran ifin_mid  find i(vmc)   at=109.5u
meas tran idd_pd    find i(vidda) at=79.5u
meas tran ib_pd     find i(vma)   at=79.5u

* Event times, repeated from the parameters above because the control
* language can't read them. Keep both in step.
let tramp  = 10e-6
let tpdon  = 40e-6
let tpdoff = 80e-6
let trel   = 20e-6

* settle times: last sample outside the 1% band after the event, in us
let outa = abs(i(vma) - ifin_ramp) gt 0.01*ifin_ramp
let ramp_exit_us = vecmax(time*outa*(time lt tpdon))*1e6
let ramp_us = abs((ramp_exit_us gt tramp*1e6)*(ramp_exit_us - tramp*1e6))

let outr = abs(i(vma) - ifin_rel) gt 0.01*ifin_rel
let release_pd_us = (vecmax(time*outr*(time ge tpdoff)) - tpdoff)*1e6

let outb = abs(i(vmb) - ifin_relb) gt 0.01*ifin_relb
let release_ramp_us = (vecmax(time*outb*(time ge trel)) - trel)*1e6

let outc = abs(i(vmc) - ifin_mid) gt 0.01*ifin_mid
let midramp_exit_us = vecmax(time*outc)*1e6
let midramp_us = abs((midramp_exit_us gt tramp*1e6)*(midramp_exit_us - tramp*1e6))

* worst case
let release_us = (release_pd_us gt release_ramp_us)*release_pd_us + (release_pd_us le release_ramp_us)*release_ramp_us
let time_us = (ramp_us gt release_us)*ramp_us + (ramp_us le release_us)*release_us
let time_us = (time_us gt midramp_us)*time_us + (time_us le midramp_us)*midramp_us

* A copy that never starts would still settle to its own final value, so
* every copy must reach the same current or the time is void.
let ibota_ua = ifin_ramp*1e6
let spread = (abs(ifin_rel - ifin_ramp) + abs(ifin_relb - ifin_ramp) + abs(ifin_mid - ifin_ramp))/ifin_ramp
if (ibota_ua lt 1) or (spread gt 0.01)
  echo "startup: a copy did not reach the common final current"
  let time_us = 1e3
end

let idd_pd_ua = idd_pd*1e6
let ibota_pd_ua = ib_pd*1e6

print time_us
print ibota_ua
print ramp_us
print release_us
print release_pd_us
print release_ramp_us
print midramp_us
print idd_pd_ua
print ibota_pd_ua
.endc

.end
