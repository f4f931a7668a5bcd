kit_mismatch: spread and mean of the kit's mismatch draws
* ==============================================================================
* kit_mismatch.sp          mean and spread of the kit's mismatch draws
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------

.include ../build/kit/models.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------

* One group holds a device of each size on the MDAC's signal path: top-plate
* switch, loop switch, bottom-plate switch, amplifier input and load, Cs and
* a ladder resistor. Eight banks of eight groups give 64 of each.
.subckt group d g r
xtop   d g 0 0 sky130_fd_pr__nfet_01v8     W=1  L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloop  d g 0 0 sky130_fd_pr__nfet_01v8     W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot   d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=4  L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin    0 0 g g sky130_fd_pr__pfet_01v8_lvt W=20 L=1    nf=4 ad=2.9  as=4.35 pd=11.16 ps=16.74
xload  d g 0 0 sky130_fd_pr__nfet_01v8     W=16 L=2.5  nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.74
xcap   r 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xres   r 0 0 sky130_fd_pr__res_high_po W=0.69 L=70
.ends

.subckt bank d g r
x1 d g r group
x2 d g r group
x3 d g r group
x4 d g r group
x5 d g r group
x6 d g r group
x7 d g r group
x8 d g r group
.ends

vd d 0 0.9
vg g 0 0.9
vr r 0 1
x1 d g r bank
x2 d g r bank
x3 d g r bank
x4 d g r bank
x5 d g r bank
x6 d g r bank
x7 d g r bank
x8 d g r bank

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* For each device: NAME_mean and NAME_sd over the 64 copies, threshold in mV,
* capacitance in fF, body resistance in kOhm. The mean of a sample run less
* the nominal value, over sd/8, is the mean draw in standard errors.

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
op

* one pass per device: its name, instance and the value read, scaled
set names = ( top loop bot in load cap res )
set paths = ( xtop.msky130_fd_pr__nfet_01v8 xloop.msky130_fd_pr__nfet_01v8 xbot.msky130_fd_pr__nfet_01v8_lvt xin.msky130_fd_pr__pfet_01v8_lvt xload.msky130_fd_pr__nfet_01v8 xcap.c1 xres.rbody )
set kinds = ( m m m m m c r )
set reads = ( vth vth vth vth vth capacitance resistance )
set scales = ( 1e3 1e3 1e3 1e3 1e3 1e15 1e-3 )
let device = 1
while device le 7
  set slot = "$&device"
  set name = $names[$slot]
  set path = $paths[$slot]
  set kind = $kinds[$slot]
  set read = $reads[$slot]
  set scale = $scales[$slot]
  let values = vector(64)
  let count = 0
  let outer = 1
  while outer le 8
    set bank = "$&outer"
    let inner = 1
    while inner le 8
      set group = "$&inner"
      let values[count] = @{$kind}.x{$bank}.x{$group}.{$path}[{$read}]*{$scale}
      let count = count + 1
      let inner = inner + 1
    end
    let outer = outer + 1
  end
  let mean = mean(values)
  let sd = sqrt(mean((values - mean)^2))
  echo "{$name}_mean = $&mean"
  echo "{$name}_sd = $&sd"
  let device = device + 1
end
.endc

.end
