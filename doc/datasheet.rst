.. ============================================================================
.. datasheet.rst            cyclic ADC macro datasheet
.. ============================================================================

===========================================
cyclic_adc: 10-bit 25 kS/s cyclic ADC macro
===========================================

1 Description
=============

cyclic_adc is a 10-bit fully differential cyclic analog-to-digital
converter hard macro for sensor interfaces in SKY130, built with 1.8 V
devices. One 1.5-bit MDAC stage is reused for every bit, so a conversion
takes 12 periods of a 300 kHz clock, which gives 25 kS/s. The MDAC's
amplifier is a folded-cascode first stage with a common-source second stage,
compensated through the cascode source nodes, with switched-capacitor
common-mode feedback. Two capacitor sets take turns, so every residue starts
from reset. Two StrongARM comparators at plus and minus a quarter of the
reference form the sub-ADC, and a sequencer corrects the redundant digits.
The macro draws about 134 uW while converting at the typical corner and
under 1 uA in power-down. Nothing is trimmed, and every figure below is
untrimmed.

The figures come from ngspice simulations of the transistor-level circuit,
with the amplifier as extracted from its layout and the other blocks as
schematics with estimated wire loads, and from the real-number model where
section 8 says so. Each figure gives its source and its run. Sign-off means
``signoff run signoff/cyclic_adc.toml`` and ``signoff run
signoff/amp.toml`` as ``.ci/run`` made them in a clean clone of commit
e6a70af, whose run folders feed the curves of section 7.

2 Pins
======

The pins of the macro are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 30 40

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for the analog blocks and the logic
   * - VINP, VINN
     - analog in
     - 1.6 V p-p differential, common mode 0.9 V +/- 50 mV
     - input
   * - VREFP, VREFN
     - analog in
     - 1.3 V and 0.5 V
     - DAC reference (0.8 V differential); VREFN is also the amplifier's
       input common mode
   * - VCM
     - analog in
     - 0.9 V
     - output common mode and DAC zero
   * - CLK
     - in
     - 300 kHz, 50% duty
     - conversion clock
   * - PD
     - in
     - logic, high is power-down
     - asynchronous assertion, release synchronised to CLK; must be held
       high while VDD ramps
   * - DOUT[9:0]
     - out
     - logic, offset binary
     - code, held between VALID pulses
   * - VALID
     - out
     - logic, one CLK period high
     - a new code is on DOUT
   * - RAWH, RAWL, RAWV
     - out
     - logic
     - each raw decision of the two comparators, with its strobe

3 Operating conditions
======================

The macro is specified over the conditions in the following table. The
sign-off corners pair slow devices with cold, low supply and high passives,
and fast devices with hot, high supply and low passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Temperature
     - VDD
     - Resistors and capacitors
   * - tt
     - typical
     - 27 C
     - 1.80 V
     - typical
   * - ss_cold
     - slow
     - -40 C
     - 1.62 V
     - high
   * - ff_hot
     - fast
     - 125 C
     - 1.98 V
     - low

The crossed corners (slow and hot, fast and cold, sf, fs and passives
against devices) are covered by each block's shortest bench in
doc/crossings.rst.

4 Electrical characteristics
============================

The characteristics at the three corners are given in the following table.
Limits are the specification's. Mismatch figures are the worst of four
fixed-seed samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 14 14

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run
   * - Resolution
     -
     - 10 bits
     - 10 bits
     - 10 bits
     -
     -
   * - Conversion rate (300 kHz CLK)
     -
     - 25 kS/s
     - 25 kS/s
     - 25 kS/s
     -
     -
   * - Code error of eight held inputs after an endpoint fit, nominal devices
     - at most 3 LSB
     - 0.00 LSB
     -
     -
     - extracted amplifier
     - sign-off, which runs nominal devices at tt only
   * - Code error of eight held inputs after an endpoint fit, worst of four samples
     - at most 3 LSB
     - 0.83 LSB
     - 1.00 LSB
     - 0.83 LSB
     - extracted amplifier
     - sign-off
   * - Supply power while converting
     - at most 200 uW at tt
     - 133.8 uW
     - 76.4 to 93.2 uW
     - 215.9 to 241.3 uW
     - extracted amplifier
     - sign-off: nominal devices at tt, the four samples at the others
   * - Supply current in power-down, clock running
     - at most 5 uA
     - 0.0030 uA
     - 0.0016 uA
     - 0.115 uA
     - schematic, logic as kit cells behind their header
     - sign-off
   * - Error of the first conversion after a PD release
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted amplifier
     - sign-off
   * - First conversion after PD falls
     -
     - 16.7 to 20.0 us
     - 16.7 to 20.0 us
     - 16.7 to 20.0 us
     - logic
     - bench logic, bench wake
   * - Bias start-up, worst of a supply ramp and a PD release
     - at most 20 us
     - 0.40 us
     - 0.69 us
     - 0.27 us
     - schematic
     - sign-off
   * - Settling to 0.8 mV after a 0.8 V residue
     - at most 1.2 us
     - 0.458 us
     - 0.634 us
     - 0.341 us
     - extracted amplifier
     - sign-off
   * - Amplifier open-loop DC gain
     - at least 70 dB
     - 113.1 dB
     - 114.8 dB
     - 98.4 dB
     - extracted amplifier
     - sign-off
   * - Phase margin, differential loop
     - at least 60 deg
     - 78.9 deg
     - 79.6 deg
     - 77.3 deg
     - extracted amplifier
     - sign-off
   * - Phase margin, differential loop, with wire-load estimates
     - at least 60 deg
     - 79.4 deg
     - 80.0 deg
     - 77.9 deg
     - schematic
     - sign-off
   * - Phase margin, common-mode loop
     - at least 60 deg
     - 77.7 deg
     - 77.4 deg
     - 77.7 deg
     - extracted amplifier
     - sign-off
   * - Model codes against transistor codes, four held inputs
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - model and extracted amplifier
     - sign-off
   * - SNDR, 994.9 Hz sine at -0.1 dBFS
     - at least 58 dB (stretch)
     - 61.10 dB
     - 61.28 dB
     - 60.80 dB
     - model
     - sign-off
   * - DNL, code density
     - at most 0.5 LSB (stretch)
     - 0.145 LSB
     - 0.155 LSB
     - 0.171 LSB
     - model
     - sign-off

The eleven digits resolve the input to a quarter LSB with rounding, so every
code edge lies an eighth of an LSB below that of an ideal quantiser. The
offset of the mismatch samples is that of the amplifier, which the MDAC does
not store, about twice its value at the input (-2.5 to +3.0 LSB of
endpoint-fit offset over the four samples at the three corners, where an
ideal converter reads -0.5 LSB). The noise of a clocked circuit cannot be
simulated in ngspice, so the model's noise is an estimate from .noise and
kT/C (section 8).

5 Conversion timing
===================

Each CLK period has a reset half (CLK high) and an amplify half (CLK low).
The sequencer's registers change on the falling CLK edge, and the
comparators are strobed at the rising edge, at the end of each amplify half.
The schedule of one conversion is given in the following table.

.. list-table::
   :header-rows: 1

   * - Period
     - Capacitor set A
     - Capacitor set B
     - Amplifier output in the amplify half
     - Decision at the rising edge
   * - P0, P1
     - tracks VINP, VINN
     - idle
     - held in reset
     - d1 on the input pins
   * - P2
     - amplifies, DAC from d1
     - samples r1
     - r1 = 2 Vin - d1 Vref
     - d2 on r1
   * - P3 to P10
     - amplifies in even periods, samples in odd
     - the other role
     - r(k) = 2 r(k-1) - d(k) Vref, k = 2 to 9
     - d3 to d10
   * - P11
     - idle
     - amplifies
     - r10 = 2 r9 - d10 Vref
     - d11

The code of a conversion appears on DOUT with VALID at the falling CLK edge
that ends P11, and stays until the next VALID, 12 periods later.

::

    period     |  P0  |  P1  |  P2  |  P3  |  ...  |  P11  |  P0  |
    CLK        _|‾‾|__|‾‾|__|‾‾|__|‾‾|__| ... |‾‾|__|‾‾|__|
    track A     ‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________|‾‾‾‾‾
    amplify         reset     A      B      ...    B
    strobe        ^      ^      ^      ^             ^
    decision          d1     d2     d3            d11
    RAWV        ____________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾ ... ‾‾‾‾‾‾|______
    VALID       _____________________________________|‾‾‾‾‾‾|__
    DOUT        ====previous code====================X==new===

RAWH and RAWL carry each decision for one period with RAWV high, for a
later digital calibration of the stage gain.

6 Power-down and wake-up
========================

PD high resets every register of the sequencer asynchronously, stops the
phase generator at its input, opens the threshold ladder and clamps the
bias. The sequencer's kit cells run from a rail behind a pfet_01v8_hvt
header that PD switches off, always-on kit gates hold every output at its
reset level, and the sequencer's reset is held until the rail is back. The
macro then draws 0.115 uA at ff_hot with the clock running (sign-off, logic
as its synthesised kit cells). The Liberty of ff_100C_1v95 puts the leakage
of the sequencer's 243 kit cells at 3.18 uW, of which the 32 always-on
cells, which the header does not cut off, draw 0.25 uW, 0.13 uA at 1.95 V
(OpenSTA with scripts/leakage.tcl, the Liberty step of ``make leakage``, on
the gate netlist that the sign-off run's build synthesised). Both figures
are under the 5 uA limit.

A release of PD is synchronised to CLK by two registers, after which the
sequencer counts four periods and starts the first conversion 16.7 to 20 us
after PD falls, whatever the phase of CLK. The bias starts within
0.69 us at ss_cold, and the first code is within 0 LSB of a settled
conversion of the same input at every corner (bench wake, figure 5). PD must
be held high while VDD ramps. After a supply ramp (VDD from 0, reaching
1.62 V at 10 us, PD held high and then released) the first code reads 960
for an input at the centre of code 960 at ss_cold and at ff_hot, and the
third reads 960 at ff_hot but 840 at ss_cold (``make power-up`` with the
deck of commit 3b45ac6, schematic with the extracted amplifier and the
logic as kit cells). The raw decisions of that third conversion give 960;
its output register changed between loads within one time step of the
simulation, and the case is open (design notes, 6.14).

7 Typical characteristics
=========================

The curves are drawn by ``make plots`` (doc/plots.py) from the run folders of
the sign-off run.

.. figure:: settling.png

   Figure 1. Differential MDAC output from reset to a 0.8 V residue, and its
   error against the 0.8 mV band, extracted amplifier at the three corners
   (bench settle).

.. figure:: loop_gain.png

   Figure 2. Differential loop gain and phase at the MDAC feedback factor,
   extracted amplifier at the three corners (bench loop).

.. figure:: linearity.png

   Figure 3. DNL and INL of the model at tt from a code-density ramp of
   65,536 conversions, 64 for each code, with the estimated noise (bench
   model).

.. figure:: spectrum.png

   Figure 4. Spectrum of the model at tt, 4,096 conversions of a 994.9 Hz
   sine (163 cycles, rectangular window) at -0.1 dBFS (bench model).

.. figure:: wake.png

   Figure 5. Bias line IBOTA, the amplifier outputs, TRKA and VALID after
   two PD releases at tt, one 100 ns before a CLK fall and one just after
   (bench wake).

8 Real-number model
===================

model/cyclic_adc_model.sv is a real-number SystemVerilog model of the macro
for the chip's simulations. It runs the sequencer RTL itself and models each
amplify half as V' = G (V - d Vref/2 + Vos), reached by slewing at SR until
the remaining step is SR tau and then exponentially with tau, from reset.
Both comparator thresholds on the residues, both thresholds of the first
decision on the input pins, and an input-referred noise for each sample are
parameters. Bench model takes every parameter from runs at the same corner
on the extracted amplifier: G and the amplifier offset Vos from a
least-squares fit to the ten residues of one conversion of the whole macro,
SR and tau from the settle bench, the residue thresholds from a bisection
at the output common mode of its transistor conversions and the input
thresholds at the input pins' 0.9 V, and the noise from the amplifier's
.noise in phase A above 100 kHz over G with kT/C of 0.97 pF on each side,
as an estimate. The parameters of the sign-off run are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Stage gain G, residue fit
     - 2.000823
     - 2.000574
     - 2.001007
   * - Stage gain from the differential loop gain alone
     - 1.999991
     - 1.999993
     - 1.999940
   * - Amplifier offset Vos, referred to the held value
     - +0.0038 mV
     - +0.0030 mV
     - -0.0152 mV
   * - Slew rate SR (differential output)
     - 5.634 V/us
     - 2.663 V/us
     - 8.830 V/us
   * - Settling time constant tau
     - 56.67 ns
     - 74.75 ns
     - 44.15 ns
   * - Residue thresholds
     - +/-201.49 mV
     - +/-194.78 mV
     - +/-201.45 mV
   * - Output common mode at the strobe
     - 0.9027 V
     - 0.9193 V
     - 0.8861 V
   * - Input thresholds, at 0.9 V
     - +/-201.79 mV
     - +/-200.42 mV
     - +/-200.21 mV
   * - Input-referred noise of each sample, estimate
     - 163.4 uV
     - 139.6 uV
     - 193.6 uV
   * - Input-referred noise of one conversion, estimate
     - 188.6 uV
     - 161.2 uV
     - 223.5 uV

With these parameters and its noise turned off, the model converts the four
held inputs of the bench (codes 5, 387, 644 and 1019 at every corner) to the
same codes as the transistors, with first residues within 0.44 mV of theirs.
The planted compensation fault (Cc drawn at a fifth of its area) is caught
by stability_cm in the fault run of the sign-off.

9 Layout
========

The amplifier with its common-mode feedback is drawn in Magic by
layout/amp.tcl and takes 33,284 um2. The input pair is a common centroid
with dummies and a guard ring, the matched pairs are interdigitated, the two
halves are mirrored about one axis, and each compensation capacitor is a MIM
array. DRC finds no error and LVS matches (``signoff run signoff/amp.toml``).

.. figure:: amp_layout.png

   Figure 6. Layout of amp (ota + cmfb).

10 Logic
========

The sequencer is synthesised and routed by the stock OpenROAD flow on
sky130hd (bench flow) and timed after routing at ss_n40C_1v60 and
ff_n40C_1v95 with a 5% derate and the 300 kHz clock. The route has
0 violations, the worst setup slack is 8.30 ns and the worst
hold slack 0.16 ns. The self-checking logic bench finds 0
failures and the reset test 0 unknown outputs after PD. Every line that
drives an MDAC switch comes straight from a flip-flop, so no decode glitch
reaches a switch.
