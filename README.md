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
flow's synthesised kit cells. The amplifier (amp = ota + cmfb) is drawn
(section 1.4), and wherever the sign-off simulates it, in the settle, gain,
loop and model benches and in the whole macro, it is the netlist extracted
from that layout with its capacitances; the other blocks are schematic
netlists. A figure marked "extracted" comes from `signoff sim
signoff/cyclic_adc.toml BENCH --corner C`, one marked "schematic" from the
same command with `--schematic`. The rows of the whole macro come from the
sign-off run `signoff run signoff/cyclic_adc.toml` that `.ci/run` made in a
clean clone of commit 52ea45c, whose mismatch rows draw four fixed-seed
samples at each corner. Every figure of that run other than the model
bench's output common mode, thresholds and SNDR at ss_cold is the same as
in the sign-off run of commit aa4306b, before the model bench's transistor
conversion was split in two (section 1.10). The datasheet, doc/datasheet.rst, gathers these
figures by corner with the main curves.

### 1.1 Amplifier, schematic and extracted

| Row | Limit | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted | Bench |
|---|---|---|---|---|---|---|---|---|
| Settling to 0.8 mV after a 0.8 V step | at most 1.2 us | 0.298 us | 0.318 us | 0.408 us | 0.424 us | 0.225 us | 0.247 us | settle |
| Open-loop DC gain | at least 70 dB | 108.9 dB | 108.9 dB | 111.3 dB | 111.3 dB | 98.7 dB | 98.7 dB | gain |
| Phase margin, differential loop | at least 60 deg | 89.0 deg | 88.4 deg | 88.6 deg | 88.0 deg | 88.4 deg | 87.8 deg | loop |
| Phase margin, common-mode loop | at least 60 deg | 71.3 deg | 73.8 deg | 71.8 deg | 73.6 deg | 70.6 deg | 73.4 deg | loop |

The extracted settling times are also the settling row of the drawn
amplifier's own sign-off, `signoff run signoff/amp.toml`, which reads 0.318,
0.424 and 0.247 us with slew rates of 6.25, 3.76 and 10.64 V/us and settling
time constants of 42.8, 57.8 and 34.2 ns at tt, ss_cold and ff_hot. The
schematic slews at 7.66, 4.60 and 12.35 V/us. The row stability_schematic
keeps the schematic with its wire-load estimates (bench loop_schematic):
88.9, 88.5 and 88.3 degrees at tt, ss_cold and ff_hot.

### 1.2 Whole macro

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bias start-up | at most 20 us | 0.40 us | 0.69 us | 0.27 us | startup |
| Linearity, worst of 4 mismatch samples after an endpoint fit | at most 3 LSB | 1.00 LSB | 0.83 LSB | 0.83 LSB | convert |
| Conversion, nominal devices | at most 3 LSB | 0.00 LSB | | | convert |
| Supply power while converting | at most 200 uW | 133.6 uW | | | convert |
| Power-down current, logic as kit cells | at most 5 uA | 0.0045 uA | 0.0035 uA | 0.366 uA | pd |
| Wake-up error of the first conversion | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | wake |
| Phase margin, differential loop, schematic with wire-load estimates | at least 60 deg | 88.9 deg | 88.5 deg | 88.3 deg | loop_schematic |
| Model codes against transistor codes, four held inputs | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | model |
| SNDR of the model, 994.9 Hz sine (stretch) | at least 58 dB | 59.72 dB | 60.28 dB | 59.16 dB | model |
| DNL of the model, code density (stretch) | at most 0.5 LSB | 0.209 LSB | 0.209 LSB | 0.209 LSB | model |

With nominal devices the eight held inputs convert exactly to the codes at
whose centres they sit (40, 170, 300, 430, 560, 690, 820 and 980), at tt in
the sign-off run and at ss_cold and ff_hot in `signoff sim
signoff/cyclic_adc.toml convert --corner C --samples 0`. The linearity row
is the worst of the four mismatch samples after an endpoint fit; an ideal converter reads -0.5 LSB of offset in that
fit, because it compares code centres with the line through code edges. The
power-down figure holds the analog blocks, the phase generator and the kit
buffers of the sequencer outputs, and the sequencer as the stock flow's
synthesised kit cells. The kit's SPICE models leak far less than its
Liberty, which puts the leakage of the same 225 cells at 3.1 uW, 1.6 uA at
1.95 V, at ff_100C_1v95 (`make leakage` on commit aa4306b, from the kit's
Liberty files for the synthesised netlist). The first conversion starts 16.78
to 20.00 us after PD falls (bench wake). The specification sets the power row at the
typical corner only; at ff_hot the macro draws 226.6 uW with nominal
devices and 215 to 243 uW in the four samples, and 81.8 uW at ss_cold
(nominal devices from `signoff sim signoff/cyclic_adc.toml convert --corner C
--samples 0` on commit 7025f83, samples from the sign-off run).

### 1.3 Output common mode and the comparators

The convert bench prints the amplifier's output common mode, less VCM, 2 ns
before each rising CLK edge while a conversion runs, which is where the
comparators strobe. The samples and the nominal figures at tt come from the
sign-off run; the nominal figures at ss_cold and ff_hot from `signoff sim
signoff/cyclic_adc.toml convert --corner C --samples 0` on commit 7025f83,
because the sign-off runs nominal devices only at tt:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean over the eight conversions, nominal devices | +122.4 mV | +101.8 mV | +149.3 mV |
| Lowest, nominal devices | +52.9 mV | +43.8 mV | +66.2 mV |
| Highest, nominal devices | +135.5 mV | +112.6 mV | +165.9 mV |
| Lowest over the four samples | +44.8 mV | +34.9 mV | +58.4 mV |
| Highest over the four samples | +169.8 mV | +146.6 mV | +199.9 mV |

The common mode is not held within 50 mV of VCM, so the comparator bench
bisects both thresholds at the common modes that the macro really has, from
0.85 to 1.15 V (`signoff sim signoff/cyclic_adc.toml comparator --corner C`,
schematic netlists):

| Common mode | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.85 V | +/-208.7 mV | +/-217.6 mV | +/-204.9 mV |
| 0.95 V | +/-196.8 mV | +/-187.4 mV | +/-196.2 mV |
| 1.00 V | +/-192.9 mV | +/-180.7 mV | +/-192.8 mV |
| 1.05 V | +/-189.0 mV | +/-176.9 mV | +/-190.1 mV |
| 1.10 V | +/-185.0 mV | +/-174.3 mV | +/-187.9 mV |
| 1.15 V | +/-181.0 mV | +/-172.4 mV | +/-186.4 mV |

The low threshold is the high one with the opposite sign to within 0.03 mV.
Every threshold stays inside the stage's redundancy, which corrects any
threshold within +/-200 mV of its ideal 200 mV. The decision 1 mV from the
threshold takes 4.07, 7.75 and 2.29 ns at tt, ss_cold and ff_hot.

### 1.4 The drawn amplifier

`layout/amp.tcl` draws amp = ota + cmfb in Magic from the kit's device
generators (`make layout` writes build/layout/amp.gds): the input pair in a
common centroid with dummies and a guard ring, the folding sinks, cascodes
and loads interdigitated in matched pairs, the two halves mirrored about one
axis and routed alike, the compensation capacitors as two matched MIM
arrays. The cell takes 20,881 um2. `signoff run signoff/amp.toml` finds no
DRC error, an LVS match, and catches the planted layout fault (the
li-to-M1 contact under each guard ring's tie left out) by LVS; it ends in
SIGNOFF PASS.

![Amplifier layout](doc/amp_layout.png)

### 1.5 Untrimmed offset

The mismatch samples of the convert bench read offsets of -5.5, +1.5, +10.5
and -7.5 LSB at tt, -5.5, +1.5, +10 and -7.5 LSB at ss_cold and -5.5, +1.5,
+10.5 and -7.0 LSB at ff_hot, with gain errors of at most 0.11%. The cause is the amplifier's
input-referred offset. The MDAC resets its top plates to the
amplifier's input common mode, so the offset is not stored and enters every
cycle's residue, about twice its value at the converter's input (design
notes, 4.5). The runs that separated it:

- `signoff sim signoff/cyclic_adc.toml amp_offset --corner tt --samples 40
  --schematic`: the amplifier's offset over 40 seeds has a mean of -0.43 mV
  (standard error 0.49 mV) and a standard deviation of 3.13 mV. Without
  `--schematic`, on the first drawn layout: -0.35 mV, 0.53 mV and 3.36 mV.
  Twice 3.36 mV is 6.7 mV at the input, about 4.3 LSB of standard deviation.
- Bench kit_mismatch: the kit's mismatch draws have zero mean.
- Bench comparator, nominal devices: both thresholds are symmetric. A
  comparator's own offset is taken by the stage's redundancy, so it moves
  no code.
- Bench zero_step, the MDAC's residue at zero input with nominal devices:
  -0.094, -0.055 and -0.145 mV at tt, ss_cold and ff_hot on the extracted
  amplifier, where the first drawn layout, routed unlike its mirror image,
  left 4.85, 4.23 and 5.59 mV (design notes, 5.6).

The offset is random and of either sign. The nominal residue at zero input
is under 0.15 mV, a tenth of an LSB, and the 40-seed mean is within one
standard error of zero, so no systematic part shows in these runs. The
offset is not trimmed.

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
extracted amplifier.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cut-off step (differential input) | 222.0 mV | 169.7 mV | 300.0 mV |
| Feedback factor, tail current, gm of one input device | 0.448, 12.6 uA, 80.4 uS | 0.450, 8.47 uA, 70.6 uS | 0.435, 19.4 uA, 91.6 uS |
| Cc and load of one side | 1.57 pF, 1.80 pF | 1.76 pF, 2.02 pF | 1.38 pF, 1.63 pF |
| Half the cut-off step: predicted, simulated, ratio | 249.8 ns, 250.1 ns, 1.00 | 302.6 ns, 291.0 ns, 1.04 | 210.6 ns, 211.4 ns, 1.00 |
| Twice the cut-off step, slew then small-signal: predicted, ratio | 343.5 ns, 1.05 | 421.4 ns, 1.00 | 285.7 ns, 0.95 |
| Twice the cut-off step, article's Eq. 51: predicted, ratio | 452.4 ns, 1.38 | 550.8 ns, 1.31 | 380.3 ns, 1.26 |
| Twice the cut-off step, simulated | 326.8 ns | 420.2 ns | 300.9 ns |
| 0.8 V residue, slew then small-signal: predicted, ratio | 318.9 ns, 1.00 | 431.2 ns, 1.02 | 242.8 ns, 0.98 |
| 0.8 V residue, article's Eq. 51: predicted, ratio | 439.1 ns, 1.38 | 555.4 ns, 1.31 | 353.1 ns, 1.43 |
| 0.8 V residue, simulated | 318.2 ns | 424.0 ns | 247.5 ns |
| Slew rate at the 0.8 V residue: predicted, simulated | 7.80, 6.25 V/us | 4.69, 3.76 V/us | 13.49, 10.64 V/us |

Below the boundary and with the slew-then-small-signal model above it,
every prediction lies within 10% of its transient. The article's single
exponential reads 26 to 43% long, and the predicted slew rate is 10 to 27%
high. At tt and ff_hot the step of twice the boundary asks for a residue
beyond the converter's 0.8 V range (0.99 and 1.38 V), which the amplifier
still reaches. The bench judges no row and does not run in CI.

### 1.7 Real-number model

model/cyclic_adc_model.sv models the macro in SystemVerilog for the chip's
simulations. It runs the sequencer RTL itself, and models each amplify half
as V' = G (V - d Vref/2), reached from reset by slewing at SR until the
remaining step is SR tau and then exponentially with tau, with both
comparator thresholds and an input-referred noise for each sample. Bench
model (a command bench) takes every parameter from block runs at the corner
on the extracted amplifier: G from the differential loop gain at DC (bench
loop), SR and tau from the settle bench's record, both thresholds from a
bisection (benches/threshold.sp) at the output common mode of its own
transistor conversion, and the noise from the amplifier's .noise in phase A
above 100 kHz over G with kT/C of 0.97 pF on each side. The noise is an
estimate, because ngspice has no periodic noise analysis and its devices
are silent in a transient. The bench then converts four held inputs (at the
centres of codes 75, 390, 645 and 930) on transistors, in two ngspice runs
of two inputs each that start before the block runs and run beside them,
and in the model,
whose noise is turned off for that comparison because the transient is
noiseless, and runs the model on a 994.9 Hz sine (163 cycles in 4,096
conversions, coherent, so no window) and on a code-density ramp of 65,536
conversions. The figures of the sign-off run are given in the following
table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Stage gain G | 1.999986 | 1.999989 | 1.999952 |
| Slew rate SR, differential output | 6.249 V/us | 3.764 V/us | 10.64 V/us |
| Settling time constant tau | 42.78 ns | 57.82 ns | 34.16 ns |
| Thresholds | +/-191.54 mV | +/-180.88 mV | +/-190.49 mV |
| Output common mode at the strobe | 1.0199 V | 0.9996 V | 1.0464 V |
| Input-referred noise of each sample, estimate | 308.4 uV | 261.3 uV | 360.3 uV |
| Code difference against the transistors | 0 LSB | 0 LSB | 0 LSB |
| SNDR, 994.9 Hz at -0.1 dBFS | 59.72 dB | 60.28 dB | 59.16 dB |
| DNL | 0.209 LSB | 0.209 LSB | 0.209 LSB |

The DNL comes from 64 conversions for each code with the estimated noise,
so its counting spread is about 0.1 LSB; the worst code differs from corner
to corner (119 at tt, 239 at ff_hot), each with 50 hits against a mean of
63.2.

The planted compensation fault (Cc drawn at a fifth of its area, applied to
a copy of commit b36faaa and rebuilt, `signoff sim signoff/cyclic_adc.toml
model --corner tt` on both) moves the model at tt as follows: tau from 42.78
to 17.68 ns, SR from 6.25 to 19.59 V/us, the noise estimate from 308.4 to
460.9 uV, the thresholds from +/-191.54 to +/-194.27 mV at an output common
mode of 0.9834 against 1.0199 V, SNDR from 59.72 to 58.12 dB and DNL from
0.209 to 0.266 LSB, while the code difference against the transistors stays
0 LSB. The same fault is caught by stability_cm.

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
at the fast corner, is the synchroniser's second stage. The flow took 146 s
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
CPU-minutes on 8 cores, against a target of 30 minutes, which is listed as
unmet in signoff/pending. The benches start in the order of the locked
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
nominal convert run, which now ends last, at 33.0. The 30-minute target
stays listed as unmet.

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
