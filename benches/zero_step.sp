zero_step.sp
*==============================================================================
* zero_step.sp   MDAC residue at zero input, one sample and amplify phase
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
.option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

*------------------------------------------------------------------------------
* Parameters
*------------------------------------------------------------------------------
.param vdd    = 1.8
.param vcm    = 0.9
.param vcmi   = 0.5
.param edge   = 2n

* same timing as the settle bench
.param t_wake = 50n
.param t_top  = 2.05u
.param t_bot  = {t_top + 10n}
.param t_amp  = {t_bot + 10n}
.param t_end  = {t_amp + 1.65u}
.csparam t_end = {t_end}
.csparam vdd_level = {vdd}

*------------------------------------------------------------------------------
* Force
*------------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Vddb   vddb    0  {vdd}
Vss    vss     0  0

* references, and both inputs at VCM
Vcm    vcm_s   0  {vcm}
Rcm    vcm_s   vcm   100
Vcmi   vcmi_s  0  {vcmi}
Rcmi   vcmi_s  vcmi  100
Vin    vin_s   0  {vcm}
Rinp   vin_s   vinp  1k
Rinn   vin_s   vinn  1k

* power-down, reset, sampling and amplify phases, each with its complement
Vpd    pd_s    0  pwl(0 {vdd} {t_wake} {vdd} {t_wake + edge} 0)
Vpdb   pdb_s   0  pwl(0 0 {t_wake} 0 {t_wake + edge} {vdd})
Vphr   phr_s   0  pwl(0 {vdd} {t_top} {vdd} {t_top + edge} 0)
Vphrb  phrb_s  0  pwl(0 0 {t_top} 0 {t_top + edge} {vdd})
Vtop   top_s   0  pwl(0 {vdd} {t_top} {vdd} {t_top + edge} 0)
Vbot   bot_s   0  pwl(0 {vdd} {t_bot} {vdd} {t_bot + edge} 0)
Vbotb  botb_s  0  pwl(0 0 {t_bot} 0 {t_bot + edge} {vdd})
Vpha   pha_s   0  pwl(0 0 {t_amp} 0 {t_amp + edge} {vdd})
Vphab  phab_s  0  pwl(0 {vdd} {t_amp} {vdd} {t_amp + edge} 0)
Rpd    pd_s    pd    1k
Rpdb   pdb_s   pdb   1k
Rphr   phr_s   phr   1k
Rphrb  phrb_s  phrb  1k
Rtop   top_s   top   1k
Rbot   bot_s   bot   1k
Rbotb  botb_s  botb  1k
Rpha   pha_s   pha   1k
Rphab  phab_s  phab  1k

* the macro's own bias block
xbias  pd pdb ibota vddb 0 bias

* DUT
*------------------------------------------------------------------------------
* one side of the flip-around MDAC: Cs and Cf sample the input on their
* bottom plates against VCMI, then Cf closes the loop and Cs goes to VCM
* (DAC zero); the other capacitor set samples the output as a 1 pF load
.subckt mdac_side in out vin vcm vcmi top bot botb pha phab vdd vss
XCf   tp   fb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCs   tp   sb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XSr   tp   top  vcmi vss  sky130_fd_pr__nfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSbfn fb   bot  vin  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSbfp fb   botb vin  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSbsn sb   bot  vin  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSbsp sb   botb vin  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSt   in   pha  tp   vss  sky130_fd_pr__nfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XSfn  fb   pha  out  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSfp  fb   phab out  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSsn  sb   pha  vcm  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSsp  sb   phab vcm  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XCq1  qt   qb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCq2  qt   qb   sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XSqn  qb   vdd  out  vss  sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSqp  qb   vss  out  vdd  sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XSqt  qt   vdd  vcmi vss  sky130_fd_pr__nfet_01v8     W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Ccmp  out  vss  30f
Cwo   out  vss  10f
Cwt   tp   vss  5f
Cpf   fb   vss  46f
Cps   sb   vss  46f
Cpq   qb   vss  92f
.ends

xdut inp inn outp outn outp outn vcmi vcm phr phrb pha phab phr phrb pd pdb ibota vdd vss amp
Xsp  inp  outp  vinp  vcm vcmi top bot botb pha phab vdd vss mdac_side
Xsn  inn  outn  vinn  vcm vcmi top bot botb pha phab vdd vss mdac_side

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* residue_mv: differential output 1.6 us into phase A, ideally zero;
* input_mv: the same referred to the input through the stage gain of 2

*------------------------------------------------------------------------------
* Probe
*------------------------------------------------------------------------------
.save v(outp) v(outn) v(inp) v(inn) v(pha)

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
set noaskquit

tran 0.5n $&t_end 0 1n

let t_start = -1
let end_v = -1000
meas tran t_start when v(pha)=vdd_level/2 rise=1
let vd = v(outp) - v(outn)
let t_final = t_start + 1.6u
meas tran end_v find vd at=t_final

if t_start < 0 | end_v < -999
  echo "error: phase A edge or final residue not found"
else
  let residue_mv = end_v * 1e3
  let input_mv = residue_mv / 2
  print residue_mv input_mv
end
.endc

.end
