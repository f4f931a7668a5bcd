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

Every figure comes from transistor-level runs, with the sequencer RTL in
d_cosim where the whole macro runs. The amplifier (amp = ota + cmfb) is drawn
(section 1.4), and wherever the sign-off simulates it, in the settle, gain
and loop benches and in the whole macro, it is the netlist extracted from
that layout with its capacitances; the other blocks are schematic netlists.
A figure marked "extracted" comes from `signoff sim signoff/cyclic_adc.toml
BENCH --corner C`, one marked "schematic" from the same command with
`--schematic`. The rows of the whole macro come from the sign-off run
`signoff run signoff/cyclic_adc.toml` that `.ci/run` made in a clean clone
of commit 0b7e74f, whose mismatch rows draw four fixed-seed samples at
each corner.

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
| Linearity, worst of 4 mismatch samples after an endpoint fit | at most 3 LSB | 0.86 LSB | 0.83 LSB | 0.00 LSB | convert |
| Conversion, nominal devices | at most 3 LSB | 0.00 LSB | | | convert |
| Supply power while converting | at most 200 uW | 133.6 uW | | | convert |
| Power-down current | at most 5 uA | 0.0028 uA | 0.0015 uA | 0.095 uA | pd |
| Wake-up error of the first conversion | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | wake |
| Phase margin, differential loop, schematic with wire-load estimates | at least 60 deg | 88.9 deg | 88.5 deg | 88.3 deg | loop_schematic |

With nominal devices the eight held inputs convert exactly to the codes at
whose centres they sit (40, 170, 300, 430, 560, 690, 820 and 980), at tt in
the sign-off run and at ss_cold and ff_hot in `signoff sim
signoff/cyclic_adc.toml convert --corner C --samples 0`. The linearity row
is the worst of the four mismatch samples after an endpoint fit; an ideal converter reads -0.5 LSB of offset in that
fit, because it compares code centres with the line through code edges. The
power-down figure holds the analog blocks, the phase generator and the kit
buffers of the sequencer outputs; the sequencer itself runs in d_cosim, so
its leakage is not included yet. The first conversion starts 16.78 to 20.00
us after PD falls (bench wake). The specification sets the power row at the
typical corner only; at ff_hot the macro draws 226.5 uW with nominal
devices and 215 to 243 uW in the four samples, and 81.8 uW at ss_cold.

### 1.3 Output common mode and the comparators

The convert bench prints the amplifier's output common mode, less VCM, 2 ns
before each rising CLK edge while a conversion runs, which is where the
comparators strobe. The samples and the nominal figures at tt come from the
sign-off run; the nominal figures at ss_cold and ff_hot from `signoff sim
signoff/cyclic_adc.toml convert --corner C --samples 0`, because the sign-off
runs nominal devices only at tt:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Mean over the eight conversions, nominal devices | +122.3 mV | +101.8 mV | +148.6 mV |
| Lowest, nominal devices | +52.9 mV | +43.7 mV | +66.2 mV |
| Highest, nominal devices | +135.4 mV | +112.6 mV | +164.9 mV |
| Lowest over the four samples | +44.5 mV | +34.9 mV | +57.3 mV |
| Highest over the four samples | +169.4 mV | +146.5 mV | +199.5 mV |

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

The mismatch samples of the convert bench read offsets of -5.5, +1.5, +10
and -7.5 LSB at tt and at ss_cold and -5.5, +1.5, +10.5 and -7.5 LSB at
ff_hot, with gain errors of at most 0.11%. The cause is the amplifier's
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

### 1.6 Run times

One nominal convert run takes 560 s of CPU at tt and 630 s at ss_cold on the
extracted amplifier, against a target of 6 minutes at ss_cold; that
target is listed as unmet in signoff/pending (design notes, 4.3). The CPU
times of the long benches in the sign-off run above, where eight runs share
eight cores, are taken from the "Total analysis time" line of each run
folder's log:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| convert, nominal devices | 726 s | | |
| convert, each of four samples | 571 to 711 s | 648 to 768 s | 700 to 727 s |
| wake | 433 s | 519 s | 487 s |

The whole `.ci/run`, tests and both sign-offs, took 25.7 minutes and 176
CPU-minutes on 8 cores.

### 1.7 Review runs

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

`make crossings CROSSING_JOBS=4` runs each block's shortest bench at the
eight crossed corners of doc/crossings.rst, outside CI, in about five minutes
on 8 cores; `signoff sim signoff/cyclic_adc.toml BENCH --corner C` runs one
bench at one corner, the review benches of section 1.7 among them.

## 4 Layout of the repository

The repository is organised as shown in the following table.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, each size's reason in a text beside its device |
| spice/ | hand-written levels above the leaves: mdac, subadc, adc_core, and the d_cosim wrapper of the sequencer |
| rtl/ | sequencer in SystemVerilog |
| layout/ | Magic Tcl script that draws the amplifier (amp = ota + cmfb) |
| benches/ | ngspice decks and the loop command bench |
| tcl/ | measurement package `adcmeas` (raw-file reader, settling, endpoint fit) and bench post scripts |
| tests/ | tcltest suite, its cases and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | configuration of the crossed corners, run by `make crossings` outside CI |
| scripts/ | set-up of the tools and the writer of the crossings tables |
| doc/ | design review, design notes, crossed corners and the layout picture with its generator |
