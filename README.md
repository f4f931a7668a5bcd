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

The results are given in the following table. Every figure comes from
transistor-level runs of the schematic netlists, because no layout has been
drawn yet, with the sequencer RTL in d_cosim where the whole macro runs.
Rows on the amplifier alone come from `signoff sim signoff/cyclic_adc.toml
BENCH --corner C`; rows on the whole macro come from `signoff run
signoff/cyclic_adc.toml`, whose mismatch rows draw four fixed-seed samples at
each corner.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Settling to 0.8 mV after a 0.8 V step | at most 1.2 us | 0.30 us | 0.40 us | 0.22 us | settle |
| Open-loop DC gain | at least 70 dB | 108.9 dB | 111.3 dB | 98.7 dB | gain |
| Phase margin, differential loop | at least 60 deg | 88.9 deg | 88.5 deg | 88.3 deg | loop |
| Phase margin, common-mode loop | at least 60 deg | 71.4 deg | 71.7 deg | 70.8 deg | loop |
| Bias start-up | at most 20 us | 0.40 us | 0.69 us | 0.27 us | startup |
| Linearity, worst of 4 mismatch samples after an endpoint fit | at most 3 LSB | 1.0 LSB | 0.55 LSB | 1.0 LSB | convert |
| Conversion, nominal devices | at most 3 LSB | 0.0 LSB | | | convert |
| Supply power while converting | at most 200 uW | 133.5 uW | | | convert |
| Power-down current | at most 5 uA | 0.0026 uA | 0.0015 uA | 0.096 uA | pd |
| Wake-up error of the first conversion | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | wake |

With nominal devices at tt the eight held inputs convert exactly to the codes
at whose centres they sit (40, 170, 300, 430, 560, 690, 820 and 980). The
untrimmed offset of the mismatch samples lies between -3.5 and -2.5 LSB and
the gain error between 0 and 0.11%, where an ideal converter reads -0.5 LSB
of offset because the fit compares code centres with the line through code
edges. The power-down figure holds the analog blocks, the phase generator
and the kit buffers of the sequencer outputs. The sequencer itself runs in
d_cosim, so its leakage is not included yet. The first conversion starts
16.78 to 19.99 us after PD falls.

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
