# cyclic_adc

`cyclic_adc` is a 10-bit fully differential cyclic ADC hard macro for sensor
interfaces, built in SKY130 with 1.8 V devices. One 1.5-bit MDAC stage is
reused for every bit. It converts at 25 kS/s from a 300 kHz clock, 12 clock
periods for each conversion, with a full scale of 1.6 V peak-to-peak
differential, from 1.62 to 1.98 V and -40 to 125 C. Reference and clock come
from the chip. Nothing is trimmed.

```
 VINP,VINN --> input switches --> capacitor set A --+                  +--> comparator high --+
                                  capacitor set B --+--> amp --> OUTP,N -+                      +--> sequencer --> DOUT[9:0], VALID
 VREFP,VREFN,VCM --> DAC and reset switches --------+   (ota + cmfb)     +--> comparator low ---+          |
 CLK --> phase generator --> switch drivers <----------- role levels, DAC levels, SCLK <----------------------+
 PD ---> bias (beta multiplier, start-up, clamps) --> amp; PD also resets the sequencer
```

The amplifier is two-stage, a folded-cascode first stage with a
pfet_01v8_lvt input pair and a common-source second stage, compensated
through the cascode source nodes, with a switched-capacitor common-mode
feedback and its own error amplifier. Two capacitor sets take turns, so every
residue starts from reset. Eleven decisions are taken, the eleventh in
period P11, and the sequencer corrects the redundant digits in
SystemVerilog.

## 1 Results

Every figure comes from transistor-level runs unless it is marked as the
model's. Where the whole macro runs, the sequencer RTL runs in d_cosim,
except in the power-down bench, which holds the sequencer as the stock
flow's synthesised kit cells behind their supply header. The amplifier
(amp = ota + cmfb) is drawn (section 1.4), and wherever the sign-off
simulates it, in the settle, gain, loop and model benches and in the whole
macro, it is the netlist extracted from that layout with its capacitances;
the other blocks are schematic netlists. Unless a figure names another run,
it comes from the sign-off run that `.ci/run` made in a clean clone of
commit e6a70af: `signoff run signoff/cyclic_adc.toml`, whose mismatch rows
draw four fixed-seed samples at each corner, and `signoff run
signoff/amp.toml` for the drawn amplifier. The run folders of the first
feed the datasheet's curves. The datasheet, doc/datasheet.rst, gathers
these figures by corner with the main curves.

### 1.1 Amplifier, extracted

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Settling to 0.8 mV after a 0.8 V step | at most 1.2 us | 0.458 us | 0.634 us | 0.341 us | settle |
| Open-loop DC gain | at least 70 dB | 113.1 dB | 114.8 dB | 98.4 dB | gain |
| Phase margin, differential loop | at least 60 deg | 78.9 deg | 79.6 deg | 77.3 deg | loop |
| Phase margin, common-mode loop | at least 60 deg | 77.7 deg | 77.4 deg | 77.7 deg | loop |

The settling times are also the settling row of the drawn amplifier's own
sign-off, `signoff run signoff/amp.toml`, which reads the same 0.458, 0.634
and 0.341 us, with slew rates of 5.63, 2.66 and 8.83 V/us and settling time
constants of 56.7, 74.7 and 44.1 ns at tt, ss_cold and ff_hot (settle
bench, extracted). The row stability_schematic keeps the schematic with its
wire-load estimates (bench loop_schematic): 79.4, 80.0 and 77.9 degrees at
tt, ss_cold and ff_hot.

### 1.2 Whole macro

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bias start-up | at most 20 us | 0.40 us | 0.69 us | 0.27 us | startup |
| Linearity, worst of 4 mismatch samples after an endpoint fit | at most 3 LSB | 0.83 LSB | 1.00 LSB | 0.83 LSB | convert |
| Conversion, nominal devices | at most 3 LSB | 0.00 LSB | | | convert |
| Supply power while converting | at most 200 uW | 133.8 uW | | | convert |
| Power-down current, logic as kit cells behind their header | at most 5 uA | 0.0030 uA | 0.0016 uA | 0.115 uA | pd |
| Wake-up error of the first conversion | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | wake |
| Phase margin, differential loop, schematic with wire-load estimates | at least 60 deg | 79.4 deg | 80.0 deg | 77.9 deg | loop_schematic |
| Model codes against transistor codes, four held inputs | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | model |
| SNDR of the model, 994.9 Hz sine (stretch) | at least 58 dB | 61.10 dB | 61.28 dB | 60.80 dB | model |
| DNL of the model, code density (stretch) | at most 0.5 LSB | 0.145 LSB | 0.155 LSB | 0.171 LSB | model |

With nominal devices the eight held inputs convert exactly to the codes at
whose centres they sit (40, 170, 300, 430, 560, 690, 820 and 980); the
sign-off runs nominal devices at tt only. The linearity row is the worst of
the four mismatch samples after an endpoint fit; an ideal converter reads
-0.5 LSB of offset in that fit, because it compares code centres with the
line through code edges. The power-down figure holds the analog blocks, the
phase generator and the sequencer as the stock flow's synthesised kit
cells, which run from a rail behind a pfet_01v8_hvt header that PD switches
off, with every output held at its reset level by an always-on kit gate.
The Liberty of ff_100C_1v95 puts the leakage of the sequencer's 243 kit
cells at 3.18 uW, of which the 32 always-on cells, which the header does
not cut off, draw 0.25 uW, 0.13 uA at 1.95 V (OpenSTA with
scripts/leakage.tcl, the Liberty step of `make leakage`, on the gate
netlist that the sign-off run's build synthesised). The first conversion
starts 16.78 to 20.00 us after PD falls (bench wake). The specification
sets the power row at the typical corner only; the four mismatch samples
draw 125.2 to 145.8 uW at tt, 76.4 to 93.2 uW at ss_cold and 215.9 to
241.3 uW at ff_hot.

### 1.3 Output common mode and the comparators

The convert bench prints the amplifier's output common mode, less VCM, 2 ns
before each rising CLK edge while a conversion runs, which is where the
comparators strobe. The model bench's transistor conversions (section 1.7)
print the mean of the same reading over their four conversions with nominal
devices, which gives the nominal figures at ss_cold and ff_hot, where the
sign-off runs the convert bench with mismatch samples only:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean over the eight conversions of bench convert, nominal devices | +2.8 mV | | |
| Lowest and highest, bench convert, nominal devices | +1.9 and +3.4 mV | | |
| Mean over the four conversions of bench model, nominal devices | +2.7 mV | +19.3 mV | -13.9 mV |
| Lowest over the four samples of bench convert | -5.5 mV | +10.0 mV | -22.4 mV |
| Highest over the four samples of bench convert | +29.6 mV | +46.7 mV | +14.2 mV |

The common mode at the strobe stays within 50 mV of VCM in every one of
these conversions. The comparator bench bisects both thresholds at common
modes from 0.85 to 1.15 V (`signoff sim signoff/cyclic_adc.toml comparator
--corner C`, schematic netlists):

| Common mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.85 V | +/-208.7 mV | +/-217.6 mV | +/-204.9 mV |
| 0.95 V | +/-196.8 mV | +/-187.4 mV | +/-196.2 mV |
| 1.00 V | +/-192.9 mV | +/-180.7 mV | +/-192.8 mV |
| 1.05 V | +/-189.0 mV | +/-176.9 mV | +/-190.1 mV |
| 1.10 V | +/-185.0 mV | +/-174.3 mV | +/-187.9 mV |
| 1.15 V | +/-181.0 mV | +/-172.4 mV | +/-186.4 mV |

The low threshold is the high one with the opposite sign to within 0.03 mV.
The model bench also bisects both thresholds at the output common mode of
its own conversions and at the input pins' 0.9 V (section 1.7). Every
threshold stays inside the stage's redundancy, which corrects any threshold within
+/-200 mV of its ideal 200 mV. The decision 1 mV from the threshold takes
4.07, 7.75 and 2.29 ns at tt, ss_cold and ff_hot.

### 1.4 The drawn amplifier

`layout/amp.tcl` draws amp = ota + cmfb in Magic from the kit's device
generators (`make layout` writes build/layout/amp.gds): the input pair in a
common centroid with dummies and a guard ring, the folding sinks, cascodes
and loads interdigitated in matched pairs, the two halves mirrored about one
axis and routed alike, the compensation capacitors as two matched MIM
arrays. The cell takes 33,284 um2. `signoff run signoff/amp.toml` finds no
DRC error, an LVS match, and catches the planted layout fault (the
li-to-M1 contact under each guard ring's tie left out) by LVS; it ends in
SIGNOFF PASS.

![Amplifier layout](doc/amp_layout.png)

### 1.5 Untrimmed offset

The mismatch samples of the convert bench read offsets of +0.5, -2.0, +1.5
and +3.0 LSB at tt, +0.5, -2.5, +1.5 and +2.5 LSB at ss_cold and 0.0, -2.5,
+1.5 and +2.5 LSB at ff_hot in the endpoint fit, where an ideal converter
reads -0.5 LSB (section 1.2), with gain errors of at most 0.11%. The cause
is the amplifier's input-referred offset. The MDAC resets its top plates to
the amplifier's input common mode, so the offset is not stored and enters
every cycle's residue, about twice its value at the converter's input
(design notes, 4.5). With nominal devices no systematic part shows: the
eight held inputs read the ideal converter's -0.50 LSB of offset, and the
model bench's fit to the ten residues of one whole-macro conversion gives an
amplifier offset, referred to the held value, of +0.004, +0.003 and -0.015
mV at tt, ss_cold and ff_hot. The offset is random and of either sign, and
it is not trimmed.

The runs that first separated the offset were made on the amplifier as
first drawn (design review, section 4, finding 4): `signoff sim
signoff/cyclic_adc.toml amp_offset --corner tt --samples 40`, with and
without `--schematic`, gave the amplifier's offset over 40 seeds a mean
within one standard error of zero; bench kit_mismatch showed that the kit's
mismatch draws have zero mean; and bench comparator, with nominal devices,
gave symmetric thresholds. A comparator's own offset is taken by the stage's
redundancy, so it moves no code.

### 1.6 Settling analysis

The settling tool follows "Calculation of settling time and slew rate of
two-stage CMOS amplifiers with cascode compensation" (sections 2 to 4).
Bench settling_tool (`signoff sim signoff/cyclic_adc.toml settling_tool
--corner C`) finds the amplifier's devices in the extracted netlist by their
nets, takes their currents and gm at the end of reset, and reads the
feedback factor and load from a short probe run. From these it predicts the
cut-off step of the input pair, the slew rate, and the time to settle within
0.8 mV, and compares them with settle-bench transients at half and twice
the cut-off step and at the 0.8 V residue. Above the boundary it gives two
predictions: the article's single exponential (Eq. 51), and slewing down to
the boundary followed by the small-signal rate beta gm/Cc (design notes,
6.1). The figures in the following table come from that command on the
extracted amplifier of commit e6a70af, one run at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cut-off step (differential input) | 198.3 mV | 157.5 mV | 265.3 mV |
| Feedback factor, tail current, gm of one input device | 0.424, 15.1 uA, 107.8 uS | 0.444, 10.4 uA, 93.2 uS | 0.404, 23.0 uA, 122.5 uS |
| Cc and load of one side | 3.08 pF, 1.85 pF | 3.45 pF, 2.20 pF | 2.73 pF, 1.68 pF |
| Small-signal time constant Cc/(beta gm): predicted, simulated at half the cut-off step | 67.2 ns, 56.4 ns | 83.3 ns, 72.4 ns | 55.1 ns, 44.6 ns |
| Half the cut-off step: predicted, simulated, ratio | 381.6 ns, 337.3 ns, 1.13 | 449.7 ns, 411.3 ns, 1.09 | 331.3 ns, 283.9 ns, 1.17 |
| Twice the cut-off step, slew then small-signal: predicted, ratio | 525.8 ns, 1.09 | 628.8 ns, 1.04 | 450.2 ns, 1.01 |
| Twice the cut-off step, article's Eq. 51: predicted, ratio | 689.3 ns, 1.43 | 824.3 ns, 1.36 | 597.6 ns, 1.34 |
| Twice the cut-off step, simulated | 483.6 ns | 605.2 ns | 446.7 ns |
| 0.8 V residue, slew then small-signal: predicted, ratio | 497.8 ns, 1.09 | 659.8 ns, 1.04 | 387.2 ns, 1.14 |
| 0.8 V residue, article's Eq. 51: predicted, ratio | 674.4 ns, 1.47 | 838.3 ns, 1.32 | 558.3 ns, 1.64 |
| 0.8 V residue, simulated | 457.9 ns | 634.3 ns | 340.7 ns |
| Slew rate at the 0.8 V residue: predicted, simulated | 4.79, 5.63 V/us | 2.92, 2.66 V/us | 8.12, 8.83 V/us |

Below the boundary the predictions read 9 to 17% long, and with the
slew-then-small-signal model above it 1 to 14% long; the time constant
Cc/(beta gm) that both use is 15 to 24% longer than that of the simulated
tails. The article's single exponential reads 32 to 64% long. The
predicted slew rate is 15% and 8% low at tt and ff_hot and 10% high at
ss_cold. At tt and ff_hot the step of twice the boundary asks for a residue
beyond the converter's 0.8 V range (0.93 and 1.31 V), which the amplifier
still reaches. The bench judges no row and does not run in CI.

### 1.7 Real-number model

model/cyclic_adc_model.sv models the macro in SystemVerilog for the chip's
simulations. It runs the sequencer RTL itself, and models each amplify half
as V' = G (V - d Vref/2 + Vos), reached from reset by slewing at SR until
the remaining step is SR tau and then exponentially with tau, with both
comparator thresholds on the residues, both thresholds of the first
decision on the input pins, and an input-referred noise for each sample.
Bench model (a command bench) takes every parameter from runs at the corner
on the extracted amplifier: G and the amplifier offset Vos from a
least-squares fit to the ten residues of one conversion of the whole macro
(the centre of code 40, bench residue), SR and tau from the settle bench's
record, the residue thresholds from a bisection (benches/threshold.sp) at
the output common mode of its own transistor conversions and the input
thresholds at the input pins' 0.9 V, and the noise from the amplifier's
.noise in phase A above 100 kHz over G with kT/C of 0.97 pF on each side.
The noise is an estimate, because ngspice has no periodic noise analysis
and its devices are silent in a transient; the bench also refers the noise
of the input sample and the ten residues of one conversion to the input.
The bench then converts four held inputs on transistors, in two ngspice
runs of two inputs each that start before the block runs and run beside
them, and in the model, whose noise is turned off for that comparison
because the transient is noiseless. The inputs lie a fifth of an LSB from
code edges, near both ends of the range and both first-stage thresholds
(design notes, 6.16 and 6.17). The bench runs the model on a 994.9 Hz sine
(163 cycles in 4,096 conversions, coherent, so no window) and on a
code-density ramp of 65,536 conversions. The figures of the sign-off run
are given in the following table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Stage gain G, residue fit | 2.000823 | 2.000574 | 2.001007 |
| Stage gain from the differential loop gain alone | 1.999991 | 1.999993 | 1.999940 |
| Amplifier offset Vos, referred to the held value | +0.0038 mV | +0.0030 mV | -0.0152 mV |
| Slew rate SR, differential output | 5.634 V/us | 2.663 V/us | 8.830 V/us |
| Settling time constant tau | 56.67 ns | 74.75 ns | 44.15 ns |
| Residue thresholds | +/-201.49 mV | +/-194.78 mV | +/-201.45 mV |
| Output common mode at the strobe | 0.9027 V | 0.9193 V | 0.8861 V |
| Input thresholds, at 0.9 V | +/-201.79 mV | +/-200.42 mV | +/-200.21 mV |
| Input-referred noise of each sample, estimate | 163.4 uV | 139.6 uV | 193.6 uV |
| Input-referred noise of one conversion, estimate | 188.6 uV | 161.2 uV | 223.5 uV |
| Codes of the four inputs, transistors and model | 5, 387, 644, 1019 | 5, 387, 644, 1019 | 5, 387, 644, 1019 |
| Largest first-residue difference against the transistors | 0.212 mV | 0.140 mV | 0.439 mV |
| SNDR, 994.9 Hz at -0.1 dBFS | 61.10 dB | 61.28 dB | 60.80 dB |
| DNL | 0.145 LSB | 0.155 LSB | 0.171 LSB |

The DNL comes from 64 conversions for each code with the estimated noise,
so its counting spread is about 0.1 LSB; the worst code differs from corner
to corner: 662 at tt with 54 hits, 713 at ss_cold with 73 and 568 at ff_hot
with 74, against a mean of 63.2.

The planted compensation fault (Cc drawn at a fifth of its area) is caught
by stability_cm in the fault run of the sign-off.

### 1.8 Logic and flow

Bench logic runs two Icarus benches. benches/logic_bench.sv drives the model
and the sequencer RTL with an ideal stage and checks a ramp of 2,048 held
inputs from -0.85 to +0.85 V against an ideal quantiser whose edges lie an
eighth of an LSB low (design notes, 6.2), over-range clipping at both ends,
VALID every 12 periods and one period wide, the first conversion 16.7 to 20
us after releases 100 ns before and 20 ns after a CLK fall, PD asserted in
mid-conversion and released, and the code rebuilt from the raw decisions at
their strobes. benches/reset_bench.sv starts the sequencer with every signal
unknown, asserts PD, and counts every output bit that is X or Z with PD high
and the clock unknown or running, and through the wake-up count and the
first conversion. The planted logic fault (the new digit subtracted in the
digit correction, tests/faults/digit_sign.patch) is caught by the logic
bench.

Bench flow (flow/run.sh) runs the sequencer through the stock
OpenROAD-flow-scripts on sky130hd, with CORNERS = slow fast (ss_n40C_1v60 and
ff_n40C_1v95), and times the routed design with OpenSTA at each corner alone,
with a 5% derate and the 300 kHz clock (flow/sequencer.sdc).

| Figure | Result | Limit |
|---|---|---|
| Logic bench failures | 0 | at most 0 |
| Unknown outputs after PD | 0 | at most 0 |
| Detailed-route violations | 0 | at most 0 |
| Worst setup slack, slow and fast corners | 8.30 ns | at least 0 |
| Worst hold slack, slow and fast corners | 0.16 ns | at least 0 |

At the slow corner the worst setup slack is the PD release into a
flip-flop, which the constraints hold to 10 ns, and the next is a role
flip-flop against its output delay (17.1 ns). The worst hold slack, 0.16 ns
at the fast corner, is the synchroniser's second stage. The flow took 107 s
in the sign-off run.

The synthesis step of the same flow gives the gate netlist that
`make rtl` converts into build/rtl/sequencer_gates.spice
(scripts/verilog_spice.tcl), which the pd and power_up benches simulate.
Every one of the fourteen lines that drive MDAC switches comes from a
flip-flop, because a decode of the state in gates put glitches on sample
and DAC lines (design notes, 6.9); the same make rule fails when the gate
netlist drives any of them from other logic (scripts/registered_outputs.tcl).

### 1.9 Power-up

Bench power_up (`make power-up`, outside CI) ramps VDD from 0 through 1.62 V
at 10 us to the corner's supply with PD held at VDD, releases PD 100 ns
before a CLK fall, and compares the first code with the third of an input
at the centre of code 960, with the sequencer as kit cells, the amplifier
extracted and the other blocks as schematics. With the deck of commit
3b45ac6 the first conversion starts 16.78 us after the release at both
corners and reads 960 at both, and VALID and the raw strobe stay under
0.44 V while the supply ramps; the third conversion reads 960 at ff_hot but
840 at ss_cold (2,135 and 2,298 s of CPU). The raw decisions of all three
conversions at ss_cold are the same and give 960; DOUT changed between its
loads, about 117 ns after CLK rises, where none of its flip-flops is
clocked, within one time step of the simulation (design notes, 6.14). With
the sequencer in d_cosim the same ramp reads 960 three times. The case is
listed as pending. The first power-up runs read codes up to 236 LSB off,
from two causes: the synthesised sequencer decoded its control lines in
gates, whose glitches closed MDAC switches (design notes, 6.9), and the
deck, which holds no d_cosim device, ran at ngspice's looser truncation
tolerance, where the kit flip-flops loaded wrong values more often (design
notes, 6.12).

### 1.10 Run times

The CPU times of the long benches in the sign-off run that `.ci/run` made
in a clean clone of commit 22029e2 on a quiet machine, eight runs sharing
eight cores, are taken from the "Total analysis time" lines of each run
folder's logs. Its figures are those of the run of commit aa4306b, which
differs from it in documents only. The convert, wake and model_convert
decks solve with KLU and bypass devices whose terminals have not moved
(design notes, 6.11); in the sign-off run of commit 15f53f9 on the same
host, before both and with two power-up runs beside it, each convert run
took 1,907 to 2,194 s.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert, nominal devices | 773 s | | |
| convert, each of four samples | 713 to 778 s | 780 to 897 s | 754 to 821 s |
| wake | 494 s | 514 s | 494 s |
| model, all its ngspice runs | 351 s | 391 s | 365 s |

That `.ci/run`, tests and both sign-offs, took 31.5 minutes and 224
CPU-minutes on 8 cores, against a target of 30 minutes. The benches start in the order of the locked
rows: eight of the twelve sample runs hold every core for the first 12 to
15 minutes and the last four run until 25 to 27 minutes, the nominal convert
run starts after the wake and start-up rows at 15.6 minutes and ends at
28.6, and the model bench starts when the wake runs end and ends at 31.0
minutes. The run of commit aa4306b, with two power-up runs
beside it, took 38.7 minutes, and that of commit 078c085, on a quiet
machine with the same figures, 33.5 minutes. The landing CI of commit
babc440 passed in 1,780 s (29.7 minutes) on its own machine.

The model bench now runs its four transistor conversions as two ngspice
runs of two held inputs, started before its block runs and running beside
them (commit b36faaa, design notes, 6.15), so that it no longer ends last.
In the run of commit 52ea45c, with four power-up runs beside it on the same
eight cores, `.ci/run` took 39.2 minutes and 231 CPU-minutes; the model
bench ended at 38.1 minutes into the sign-off and the nominal convert run
at 38.4. On a quiet machine the run of commit 653530b took 33.9 minutes
and 254 CPU-minutes with the same figures: each convert run took 774 to
1,048 s of CPU against 713 to 897 s in the run of commit 22029e2 on the
same host, the model bench ended at 32.3 minutes into the sign-off and the
nominal convert run, which now ends last, at 33.0.

On the same eight cores with nothing else running, `.ci/run` in a clean
clone of commit e6a70af took 1,448 s (24.1 minutes), its convert runs 567
to 688 s of analysis time each, and in one of commit 441bff5, which differs
from it in documents only, 1,481 s (24.7 minutes), its convert runs 509 to
757 s. The landing CI that brought commit e6a70af passed in 1,115 s on its
own machine. The 30-minute target is met in each of these runs.

### 1.11 Review runs

Benches that serve no row run by hand with `signoff sim
signoff/cyclic_adc.toml BENCH --corner C`: comparator (thresholds and
decision time), switch (on-resistance), headroom (drain-source margins, with
`--schematic`), amp_offset, residue and kit_mismatch (the offset study),
flip (a comparator decision held through one strobe after a PD release;
none flips at tt or ss_cold since the latch nodes are loaded, design notes,
3.4) and zero_step. The design review gives each run with its result, and
the crossed corners are in doc/crossings.rst (`make crossings`, outside
CI).

## 2 Pins

The pins of the macro are listed in the following table.

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for analog and logic |
| VINP, VINN | analog in | 1.6 V p-p differential, common mode VCM +/- 50 mV | signal |
| VREFP, VREFN | analog in | 1.3 V and 0.5 V | DAC reference (0.8 V differential); VREFN is also the amplifier input common mode |
| VCM | analog in | 0.9 V | output common mode and DAC zero |
| CLK | in | 300 kHz, 50% duty | conversion clock |
| PD | in | high is power-down | asynchronous assert, release synchronised to CLK; must be held high while VDD ramps |
| DOUT[9:0] | out | offset binary | code, held between VALID pulses |
| VALID | out | one CLK period high | new code on DOUT |
| RAWH, RAWL, RAWV | out | logic | each raw decision of the two comparators with its strobe, for later calibration |

PD resets every register of the sequencer asynchronously. The first
conversion starts 16.7 to 20 us after PD falls, whatever the phase of CLK.

## 3 Use

The sign-off is the `signoff` command of this workplace, which the project
needs and does not contain (`signoff help` describes it). Only a run whose
last line reads SIGNOFF PASS is signed off. Rows and parts that are not met
or not built yet are listed in `signoff/pending`, which every run prints.

Two commands do all the set-up on a fresh machine (they install the Debian
packages of any missing tool):

```
make convert   # one whole conversion run of the macro at tt; prints the eight codes
make test      # tcltest suite, then signoff run on every configuration in signoff/
```

`make plots` redraws the datasheet's curves from the run folders of the last
sign-off run, `make leakage` reports the Liberty leakage of the synthesised
sequencer at the fast corners, and `make power-up` runs the supply-ramp
bench at ss_cold and ff_hot (section 1.9).

`make crossings CROSSING_JOBS=4` runs each block's shortest bench at the
eight crossed corners of doc/crossings.rst, outside CI, in about five minutes
on 8 cores; `signoff sim signoff/cyclic_adc.toml BENCH --corner C` runs one
bench at one corner, the review benches of section 1.11 among them.

## 4 Layout of the repository

The repository is organised as shown in the following table.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, each size's reason in a text beside its device |
| spice/ | hand-written levels above the leaves: mdac, subadc, adc_core, and the sequencer as d_cosim or as kit cells |
| rtl/ | sequencer in SystemVerilog |
| model/ | real-number model of the macro and the bench that drives it from a stimulus |
| flow/ | stock-flow settings, constraints and script of the sequencer, and its timing after routing |
| layout/ | Magic Tcl script that draws the amplifier (amp = ota + cmfb) |
| benches/ | ngspice decks, the command benches (loop_schematic, settling_tool, model, logic) and the Icarus benches of the logic |
| tcl/ | measurement package `adcmeas` (raw-file reader, settling, endpoint fit, spectrum, code density, settling analysis, deck builders, flow reports) and bench post scripts |
| tests/ | tcltest suite, its cases and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossed corners, run by `make crossings` outside CI |
| scripts/ | set-up of the tools, the writer of the crossings tables, the gate-netlist converter and the Liberty leakage report |
| doc/ | datasheet with its curves and their generator, design review, design notes, crossed corners and the layout picture with its generator |
