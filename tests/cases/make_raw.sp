make_raw.sp: RC step written as raw files for the reader tests
* ==============================================================================
* make_raw.sp               generates rc_step.raw and rc_step_ascii.raw
* ==============================================================================
*
* rawfile.test runs this deck with ngspice -b in its scratch folder, so the
* raw files are never committed. Each file holds a transient plot (1 V step
* into 1 kOhm and 1 pF from 0 V) and then an AC plot of the same circuit.

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------

vsource  in   0    dc 1 ac 1
rseries  in   out  1k
cload    out  0    1p
.ic v(out)=0

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 20p 5n uic
ac dec 2 1e6 1e9

* Binary
setplot tran1
write rc_step.raw v(in) v(out)
set appendwrite
setplot ac1
write rc_step.raw v(out)
unset appendwrite

* ASCII
set filetype=ascii
setplot tran1
write rc_step_ascii.raw v(in) v(out)
set appendwrite
setplot ac1
write rc_step_ascii.raw v(out)
.endc

.end
