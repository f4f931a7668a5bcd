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
.csparam vcmi_level = {vcmi}
.csparam share_level = {share}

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
Vsp    sp      vx    dc 0 ac 0.5
Vsn    sn      vx    dc 0 ac -0.5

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
.save v(outp) v(outn) v(inp) v(inn) i(vdd)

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
  quit 1
end
print idd_ua out_cm

* the CMFB's own offset at rest, taken out of the common modes below
set resting_cm = $&out_cm

* Top of the swing: a full-scale residue, OUTP 0.4 V above and OUTN 0.4 V
* below the output common mode, with that common mode 30 mV under, at and
* 30 mV over VCM (the window that the CMFB keeps). The DC feedback network
* sets the differential output, the CMFB's DC image the common mode.
alter vsp dc = -0.4
alter vsn dc = 0.4
foreach offset -30 0 30
  setplot const
  let target = vcm_level + $offset * 1e-3
  let sense_level = (vcmi_level - share_level * (target - $resting_cm + vcm_level)) / (1 - share_level)
  alter vs dc = $&sense_level
  op
  let out_cm = (v(outp) + v(outn)) / 2
  let out_diff = v(outp) - v(outn)
  if abs(out_diff - 0.8) > 0.005 | abs(out_cm - target) > 0.005
    echo "error: outputs not held at the residue and common mode"
    quit 1
  end
  echo "residue 0.8 V at common mode VCM $offset mV"
  echo "device     vds_mv   vdsat_mv  margin_mv"
  let least = 1e6
  let vds = abs(@m.xdut.xota.xm11.msky130_fd_pr__nfet_01v8[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm11.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M11    $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm12.msky130_fd_pr__nfet_01v8[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm12.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M12    $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm13.msky130_fd_pr__pfet_01v8[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm13.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M13    $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm14.msky130_fd_pr__pfet_01v8[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm14.msky130_fd_pr__pfet_01v8[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M14    $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm5.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M5     $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm6.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M6     $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm9.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M9     $&vds $&vdsat $&margin"
  let vds = abs(@m.xdut.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) * 1000
  let vdsat = abs(@m.xdut.xota.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat]) * 1000
  let margin = vds - vdsat
  let least = (margin lt least) * margin + (margin ge least) * least
  echo "M10    $&vds $&vdsat $&margin"
  if $offset lt 0
    set margin_name = swing_margin_low_mv
    set gain_name = swing_gain_low_db
  end
  if $offset eq 0
    set margin_name = swing_margin_mid_mv
    set gain_name = swing_gain_mid_db
  end
  if $offset gt 0
    set margin_name = swing_margin_high_mv
    set gain_name = swing_gain_high_db
  end
  echo "$margin_name = $&least"
  ac dec 10 0.1 10
  let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let low_gain_db = gain_db[0]
  echo "$gain_name = $&low_gain_db"
end
.endc

.end
