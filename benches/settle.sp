settle.sp
*==============================================================================
* settle.sp   MDAC amplify phase from reset to a 0.8 V residue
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
.param vstep  = 0.2
.param edge   = 2n

* timing: PD released, reset, top plates open, bottom plates open, phase A;
* the run starts in power-down because only the precharge there gives the
* CMFB sense node a defined operating point
.param t_wake = 50n
.param period = 3.33333u
.param cycles = 6
.param t_clk  = 1u
.param t_top  = {t_clk + cycles*period + period/2}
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

* references and residue input through their source impedance
Vcm    vcm_s   0  {vcm}
Rcm    vcm_s   vcm   100
Vcmi   vcmi_s  0  {vcmi}
Rcmi   vcmi_s  vcmi  100
Vinp   vinp_s  0  {vcm + vstep}
Rinp   vinp_s  vinp  1k
Vinn   vinn_s  0  {vcm - vstep}
Rinn   vinn_s  vinn  1k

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

* The CMFB refreshes in every reset half and shares in every amplify half
* from the release on, while the core stays in reset, as in the macro's
* wake-up count; its share phase rises with phase A. With a single reset
* after power-down the output common mode started up to 230 mV from VCM.
Vpcr   pcr_s   0  pulse(0 {vdd} {t_clk + 60n} {edge} {edge} {period/2 - 60n - edge} {period})
Vpcrb  pcrb_s  0  pulse({vdd} 0 {t_clk + 60n} {edge} {edge} {period/2 - 60n - edge} {period})
Vsha   sha_s   0  pulse(0 {vdd} {t_clk + period/2 + 20n} {edge} {edge} {period/2 - 60n - edge} {period})
Vshab  shab_s  0  pulse({vdd} 0 {t_clk + period/2 + 20n} {edge} {edge} {period/2 - 60n - edge} {period})
Rpcr   pcr_s   pcr   1k
Rpcrb  pcrb_s  pcrb  1k
Rsha   sha_s   sha   1k
Rshab  shab_s  shab  1k

* the macro's own bias block
xbias  pd pdb ibota vddb 0 bias

*------------------------------------------------------------------------------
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

xdut inp inn outp outn outp outn vcmi vcm phr phrb sha shab pcr pcrb pd pdb ibota vdd vss amp
Xsp  inp  outp  vinp  vcm vcmi top bot botb pha phab vdd vss mdac_side
Xsn  inn  outn  vinn  vcm vcmi top bot botb pha phab vdd vss mdac_side

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* time_us: last exit from a 0.8 mV band around the value 1.6 us into phase A
* final_v: that value; slew_v_per_us: 20 to 80 % of it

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

* phase A starts at the half-supply crossing of its edge
let t_start = -1
let end_v = -1
let t20 = -1
let t80 = -1
meas tran t_start when v(pha)=vdd_level/2 rise=1
let vd = v(outp) - v(outn)
let t_final = t_start + 1.6u
meas tran end_v find vd at=t_final

* last sample outside the band; the phase has to end inside it
let err = abs(vd - end_v)
let window = (time ge t_start) * (time le t_final)
let t_last = vecmax((err gt 0.8m) * window * time)

meas tran t20 when vd=0.2*end_v rise=1 from=t_start
meas tran t80 when vd=0.8*end_v rise=1 from=t_start

* figures only from complete measures and a settled residue
if t_start < 0 | t20 < 0 | t80 < 0
  echo "error: phase A edge or output transition not found"
else
  if abs(end_v - 0.8) > 0.05
    echo "error: residue of $&end_v V is not near 0.8 V"
  else
    if t_last > t_final - 50n
      echo "error: the output never stays within 0.8 mV"
    else
      let meas_time_us = (t_last - t_start) * 1e6
      let final_v = end_v
      let slew_20_80_v_per_us = 0.6 * end_v / (t80 - t20) / 1e6
      print meas_time_us final_v slew_20_80_v_per_us
      write settle.raw v(outp) v(outn)
      echo "$&t_start" > settle.t0
    end
  end
end
.endc

.end
