loop.sp
*==============================================================================
* loop.sp   MDAC amplifier loop gains in phase A (Tian probe)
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
* plates at VCMI through equal resistors, and vs does the same for the CMFB
* sense node through a divider of the same ratio as its capacitors
Vx     vx      0  {2*vcmi - vcm}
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
xbias2 pd pdb ibotc vddb 0 bias

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
* MDAC side in phase A: top plate to the amplifier input, Cf across, Cs to
* VCM, the sampling set of the other capacitor set on the output, the
* comparator and the wiring
.subckt phase_a_side in tp out vcm vcmi vx pha phab vdd vss
XSt   in   pha  tp   vss  sky130_fd_pr__nfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XCf   tp   fb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCs   tp   sb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XSfn  fb   pha  out  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSfp  fb   phab out  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSsn  sb   pha  vcm  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSsp  sb   phab vcm  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCq1  qt   qb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCq2  qt   qb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XSqn  qb   pha  out  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSqp  qb   phab out  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSqt  qt   pha  vcmi vss  sky130_fd_pr__nfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Ccmp  out  vss  30f
Cwo   out  vss  10f
Cwt   tp   vss  5f
Cpf   fb   vss  46f
Cps   sb   vss  46f
Cpq   qb   vss  92f
Rdf   tp   out  {rhelp}
Rdx   tp   vx   {rhelp}
.ends

* differential loop: both outputs broken by Tian probes driven in antiphase,
* the probed side feeding the CMFB sense inputs and the feedback network
xdut inp inn outp_a outn_a outp outn vcmi vcm phr phrb pha phab phr phrb pd pdb ibota vdd vss amp
Vtp    outp  outp_a  dc 0 ac 0
Vtn    outn  outn_a  dc 0 ac 0 180
Itp    0     outp    dc 0 ac 0
Itn    0     outn    dc 0 ac 0 180
Xsp    inp  tpp  outp  vcm vcmi vx pha phab vdd vss phase_a_side
Xsn    inn  tpn  outn  vcm vcmi vx pha phab vdd vss phase_a_side

* DC image of the CMFB charge on the sense node; CMS is the net named in
* amp.sch, so an extracted view must keep that label
Rhp    outp  xdut.cms  {2*rhelp*(1 - share)/share}
Rhn    outn  xdut.cms  {2*rhelp*(1 - share)/share}
Rhs    vs    xdut.cms  {rhelp}

* common-mode loop: a second amplifier with both outputs broken by probes
* driven in phase, so that the break holds the CMFB sense path and the
* common-mode path through Cf to the inputs
xcm    cinp cinn coutp_a coutn_a coutp coutn vcmi vcm phr phrb pha phab phr phrb pd pdb ibotc vdd vss amp
Vcp    coutp  coutp_a  dc 0 ac 0
Vcn    coutn  coutn_a  dc 0 ac 0
Icp    0      coutp    dc 0 ac 0
Icn    0      coutn    dc 0 ac 0
Xcp    cinp  ctpp  coutp  vcm vcmi vx pha phab vdd vss phase_a_side
Xcn    cinn  ctpn  coutn  vcm vcmi vx pha phab vdd vss phase_a_side
Rcp    coutp  xcm.cms  {2*rhelp*(1 - share)/share}
Rcn    coutn  xcm.cms  {2*rhelp*(1 - share)/share}
Rcs    vs     xcm.cms  {rhelp}

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* pm_deg, ugf_mhz: differential loop; cm_pm_deg, cm_dc_gain_db, cm_negative:
* common-mode loop; the loop gain is positive at DC for negative feedback

*------------------------------------------------------------------------------
* Probe
*------------------------------------------------------------------------------
.save v(outp) v(outn) i(vtp) v(coutp) v(coutn) i(vcp)

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
set noaskquit

op
let out_cm = (v(outp) + v(outn)) / 2
let cm_out_cm = (v(coutp) + v(coutn)) / 2
echo "output common mode: $&out_cm V and $&cm_out_cm V"

* differential: voltage run, then current run
alter vtp acmag=1
alter vtn acmag=1
ac dec 40 1 1G
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
ac dec 40 1 1G
alter itp acmag=0
alter itn acmag=0

* common mode: voltage run, then current run
alter vcp acmag=1
alter vcn acmag=1
ac dec 40 1 1G
alter vcp acmag=0
alter vcn acmag=0
alter icp acmag=1
alter icn acmag=1
ac dec 40 1 1G

let b = -ac1.i(vtp)
let d = ac1.v(outp)
let a = -ac2.i(vtp)
let c = ac2.v(outp)
let tdm = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)
let b = -ac3.i(vcp)
let d = ac3.v(coutp)
let a = -ac4.i(vcp)
let c = ac4.v(coutp)
let tcm = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)

let dm_db = db(tdm)
let dm_ph = 180 + 180*cph(tdm)/pi
let cm_db = db(tcm)
let cm_ph = 180 + 180*cph(tcm)/pi

let dm_low_db = -1000
let dm_unity_hz = -1
let dm_margin = -1000
let cm_low_db = -1000
let cm_unity_hz = -1
let cm_margin = -1000
meas ac dm_low_db find dm_db at=1
meas ac dm_unity_hz when dm_db=0 fall=1
meas ac dm_margin find dm_ph when dm_db=0 fall=1
meas ac cm_low_db find cm_db at=1
meas ac cm_unity_hz when cm_db=0 fall=1
meas ac cm_margin find cm_ph when cm_db=0 fall=1

* The unwrapped phase can gain a whole turn below 10 kHz, where the bench's
* 1 GOhm DC helpers shape the extracted amplifier's differential loop gain
* (design notes, 4.7), so each margin is the phase at unity gain taken into
* -180 to 180 degrees.
if dm_margin > -999
  let dm_margin = dm_margin - 360*floor((dm_margin + 180)/360)
end
if cm_margin > -999
  let cm_margin = cm_margin - 360*floor((cm_margin + 180)/360)
end

* loop gains for the datasheet
wrdata loop_gain.txt dm_db dm_ph cm_db cm_ph

* figures only from a sound operating point and complete measures
if abs(op1.out_cm - vcm_level) > 0.1 | abs(op1.cm_out_cm - vcm_level) > 0.1
  echo "error: output common mode more than 0.1 V from VCM"
else
  if dm_low_db < -999 | dm_unity_hz < 0 | dm_margin < -999 | cm_low_db < -999 | cm_unity_hz < 0 | cm_margin < -999
    echo "error: a loop gain did not cross 0 dB"
  else
    let pm_deg = dm_margin
    let ugf_mhz = dm_unity_hz / 1e6
    let dm_dc_gain_db = dm_low_db
    let cm_pm_deg = cm_margin
    let cm_ugf_mhz = cm_unity_hz / 1e6
    let cm_dc_gain_db = cm_low_db
    let cm_negative = real(tcm[0]) gt 0
    print pm_deg ugf_mhz dm_dc_gain_db cm_pm_deg cm_ugf_mhz cm_dc_gain_db cm_negative
  end
end
.endc

.end
