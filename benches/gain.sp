gain.sp
*==============================================================================
* gain.sp   open-loop gain of the MDAC amplifier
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

* differential drive of the DC feedback network
Vsp    sp      vx    dc 0 ac 0.5
Vsn    sn      vx    dc 0 ac -0.5

*------------------------------------------------------------------------------
* DUT
*------------------------------------------------------------------------------
xdut inpa inn outp outn outp outn vcmi vcm phr phrb pha phab phr phrb pd pdb ibota vdd vss amp

* the reference of the input-referred noise, in series with one input
Ven    inp     inpa  dc 0 ac 0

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
* dc_gain_db at 0.1 Hz, gbw_mhz where the open-loop gain crosses 0 dB

*------------------------------------------------------------------------------
* Probe
*------------------------------------------------------------------------------
.save v(inp) v(inn) v(outp) v(outn) i(vdd)

*------------------------------------------------------------------------------
* Control
*------------------------------------------------------------------------------
.control
set num_threads=1
set noaskquit

* operating point
op
let idd_ua = -i(vdd) * 1e6
let out_cm = (v(outp) + v(outn)) / 2
let in_cm = (v(inp) + v(inn)) / 2
echo "common mode: outputs $&out_cm V, inputs $&in_cm V"

* open-loop response
ac dec 20 0.1 1G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let low_gain_db = -1000
let unity_hz = -1
meas ac low_gain_db find gain_db at=0.1
meas ac unity_hz when gain_db=0 fall=1

* figures only from a sound operating point and complete measures
if abs(op1.out_cm - vcm_level) > 0.1
  echo "error: output common mode more than 0.1 V from VCM"
else
  if low_gain_db < -999 | unity_hz < 0
    echo "error: open-loop gain not measured"
  else
    let dc_gain_db = low_gain_db
    let gbw_mhz = unity_hz / 1e6
    let idd_ua = op1.idd_ua
    let inverting = real(gain[0]) lt 0
    print dc_gain_db gbw_mhz idd_ua inverting
  end
end

* Closed-loop output noise of phase A from the reset rate up, an estimate,
* because ngspice has no periodic noise analysis. The 1 GOhm DC helpers make
* the noise below that.
save all
noise v(outp,outn) vsp dec 20 100k 1G
setplot noise2
let out_noise_uv = onoise_total * 1e6
print out_noise_uv

* Input-referred noise density of the amplifier in the same loop, the output
* noise over the gain from a source in series with its input; also an estimate
noise v(outp,outn) ven dec 10 1k 10Meg
setplot previous
let at_10k = abs(frequency - 1e4) lt 1
let at_1m  = abs(frequency - 1e6) lt 1
if vecmax(at_10k) lt 1 | vecmax(at_1m) lt 1
  echo "error: the noise sweep has no point at 10 kHz or 1 MHz"
else
  let en_10k_nv = 1e9 * vecmax(at_10k * inoise_spectrum)
  let en_1m_nv  = 1e9 * vecmax(at_1m * inoise_spectrum)
  print en_10k_nv en_1m_nv
end
.endc

.end
