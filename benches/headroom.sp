headroom.sp
*==============================================================================
* headroom.sp   drain-source margin of the amplifier devices
*==============================================================================

*------------------------------------------------------------------------------
* Include
*------------------------------------------------------------------------------
.include ../build/xschem/amp.spice
.include ../build/xschem/bias.spice
.include ../build/kit/models.spice

*------------------------------------------------------------------------------
* Options
*------------------------------------------------------------------------------
.option gmin=1e-15 reltol=1e-5 abstol=1e-15

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param vdd    = 1.8
.param vcm    = 0.9
.param vcmi   = 0.5
.param vicm   = {vcmi}
.param rfb    = 1G
.param rhelp  = 1G
.param share  = 0.9
.csparam vcm_level = {vcm}

*------------------------------------------------------------------------------
* Force
*------------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vddb   vddb    0  {vdd}
Vss    vss     0  0

* references through their source impedance
Vcm    vcm_s   0  {vcm}
Rcm    vcm_s   vcm   100
Vcmi   vcmi_s  0  {vcmi}
Rcmi   vcmi_s  vcmi  100

* DC images of the stored charge: with the outputs at VCM, vx puts the top
* plates at vicm through equal resistors, and vs puts the CMFB sense node at
* VCMI through a divider of the same ratio as its capacitors
Vx     vx      0  {2*vicm - vcm}
Vs     vs      0  {(vcmi - share*vcm) / (1 - share)}

* phase A held, power-down released
Vphr   phr_s   0  0
Vphrb  phrb_s  0  {vdd}
Vpha   pha_s   0  {vdd}
Vphab  phab_s  0  0
Vpd    pd_s    0  0
Vpdb   pdb_s   0  {vdd}
Rphr   phr_s   phr   1k
Rphrb  phrb_s  phrb  1k
Rpha   pha_s   pha   1k
Rphab  phab_s  phab  1k
Rpd    pd_s    pd    1k
Rpdb   pdb_s   pdb   1k

* the macro's own bias block
xbias  pd pdb ibota vddb 0 bias

* DC feedback network at its resting point
Vsp    sp      vx    0
Vsn    sn      vx    0

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xdut inp inn outp outn outp outn vcmi vcm phr phrb pha phab phr phrb pd pdb ibota vdd vss amp

* MDAC load in phase A: Cf, Cs, sampling set and comparator
XCfp  inp   outp  sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCfn  inn   outn  sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCsp  inp   vcm   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCsn  inn   vcm   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCqp  vcmi  outp  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XCqn  vcmi  outn  sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Ccp   outp  vss   30f
Ccn   outn  vss   30f

* DC feedback, far below the band of interest
Rfp   outp  inp   {rfb}
Rfn   outn  inn   {rfb}
Rsp   sp    inp   {rfb}
Rsn   sn    inn   {rfb}

* DC image of the CMFB charge on the sense node; CMS is the net named in
* amp.sch, so an extracted view must keep that label
Rhp   outp  xdut.cms  {2*rhelp*(1 - share)/share}
Rhn   outn  xdut.cms  {2*rhelp*(1 - share)/share}
Rhs   vs    xdut.cms  {rhelp}

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* a table of |vds|, |vdsat| and their difference for every stacked device;
* the devices are read by their schematic names, so the deck runs with
* --schematic only

*------------------------------------------------------------------------------
* Probe
*------------------------------------------------------------------------------
.save v(outp) v(outn) i(vdd)

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
set noaskquit

op
let idd_ua = -i(vdd) * 1e6
let out_cm = (v(outp) + v(outn)) / 2
echo "output common mode: $&out_cm V"

* headroom of every stacked device: |vds| - |vdsat| in mV
echo "device     vds_mv   vdsat_mv  margin_mv"
let vds = abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "Mt     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin = vds - vdsat
echo "M1     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin = vds - vdsat
echo "M2     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M3     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm4.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M4     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm3c.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm3c.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M3C    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm4c.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm4c.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M4C    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M5     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M6     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm7.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M7     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm8.msky130_fd_pr__pfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm8.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M8     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin = vds - vdsat
echo "M9     $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin = vds - vdsat
echo "M10    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M11    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm12.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm12.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M12    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm13.msky130_fd_pr__pfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm13.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M13    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xota.xm14.msky130_fd_pr__pfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xota.xm14.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "M14    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xcmfb.xme0.msky130_fd_pr__pfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xcmfb.xme0.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "ME0    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xcmfb.xme1.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
let vdsat = abs(@m.xdut.xcmfb.xme1.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin = vds - vdsat
echo "ME1    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xcmfb.xme2.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
let vdsat = abs(@m.xdut.xcmfb.xme2.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
let margin = vds - vdsat
echo "ME2    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xcmfb.xme3.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xcmfb.xme3.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "ME3    $&vds $&vdsat $&margin"
let vds = abs(@m.xdut.xcmfb.xme4.msky130_fd_pr__nfet_01v8[vds]) * 1000
let vdsat = abs(@m.xdut.xcmfb.xme4.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
let margin = vds - vdsat
echo "ME4    $&vds $&vdsat $&margin"

if abs(out_cm - vcm_level) > 0.1
  echo "error: output common mode more than 0.1 V from VCM"
else
  print idd_ua out_cm
end
.endc

.end
