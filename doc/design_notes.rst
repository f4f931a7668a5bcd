.. ============================================================================
.. design_notes.rst         design failures met, with cause and fix
.. ============================================================================

=======================
Cyclic ADC design notes
=======================

Each note gives a failure that was met while the first cut was built, its
cause and the fix. The figures come from hand runs at tt unless a corner is
named.

1 Amplifier
===========

1.1 Cascode bias collapse
   A current-starved PMOS replica under the cascode-bias diode pushed MB4
   into triode, and VBPC fell to 0.07 V. The bottom device now takes its gate
   from the cascode-bias node with a long channel, so it sits in triode and
   sets about 0.3 V.

1.2 Model errors on narrow fingers
   nfet and pfet devices with a total width of 5 to 7 um and fingers under
   2.5 um stopped ngspice with "Pclm/Vsat is not positive". Fingers are now at
   least 2.5 um wide.

1.3 Mirror ratio off by 15%
   A 2:1 mirror came out 2.3:1, because the kit picks its model bin by total
   width (edges at 3, 5 and 7 um) and length (1, 2 and 4 um), and W = 7 sat on
   an edge. Mirrors now use L = 2.5 um and W of at least 8 um with equal
   fingers.

1.4 Wrong sign of the common-mode loop gain
   A Tian probe at CMC gave a loop gain of -492, because the path from the
   outputs through Cf to the inputs and the tail's channel-length modulation
   is a positive common-mode loop of gain near 500. The loop is now broken at
   the core outputs with in-phase probes, so both common-mode paths lie
   inside the break.

1.5 No DC operating point for the AC benches
   The CMFB sense node and the MDAC top plates float at DC. Helpers of 1 TOhm
   lost to picoampere switch leakage at ff_hot, and the operating point
   latched with CMS at 0.03 V and the outputs at a rail. The benches now use
   1 GOhm helpers, arranged as a divider of the capacitor ratio to a source
   at (VCMI - 0.9 VCM)/0.1.

1.6 Silent measures in ngspice control
   A vector made after ``op`` is not visible after ``ac``, and an ``if`` on a
   missing vector evaluates false without a message. The benches read
   ``op1.*`` explicitly, preset a sentinel before every ``meas`` and print
   figures only after every check has passed.

1.7 Common-mode error after release
   After a PD release at ss_cold the output common mode dips to 0.40 V for
   about 0.6 us, because CMC starts from its clamp, and then sits 38 mV low
   because the error amplifier's gate capacitance moves charge onto CMS.
   With a 65 fF sense and a 33 fF refresh capacitor each refresh keeps 0.66
   of the error. The CMFB first took the amplifier's RUN-gated phases, so it
   did not refresh during the wake count, and the error reached into the
   first conversion. It now has a phase pair of its own that runs every
   period, which gives about seven refreshes before the first amplify
   phase.

1.8 Noise from above the loop's band
   The model's estimate of the noise of each sample was 308, 261 and 360 uV
   at tt, ss_cold and ff_hot against 150 to 200 uV in the plan, from 589,
   497 and 688 uV of closed-loop output noise (``signoff sim
   signoff/cyclic_adc.toml gain --corner C``, extracted, on the layout of
   note 5.7). The gain bench's .noise with each device's share, on the
   schematic at tt, gave 420 uV to each NMOS cascode M5 and M6 out of
   773 uV, from a peak of 111 nV/sqrt(Hz) at 126 MHz. Cc ties the output
   to the cascode's source, so above the closed-loop band a noise current
   at XN or O1 reaches the output as that current over the cascode's gm,
   flat up to the band of the local loop through Cc, the cascode and the
   second stage, which crossed over near the pole at XN and peaked there.
   In the band the fixed sinks (154 uS at a gm/Id of 15.6), the CMC sinks
   (81 uS) and the loads (72 uS) outweighed the input device (83 uS). A
   0.58 pF MIM from each first-stage output to VSS and the second-stage
   drivers at L = 2 slow the local loop, M5 and M6 at 16 um raise the
   cascode's gm, and the NMOS mirrors (MB1, MB2, MB4 and the fixed sinks)
   at L = 15 bring the sinks' gm/Id to about 8. MB9 at L = 7 and MB8 at
   2.2 um keep XN near 0.4 V for the long sinks. The tail rises from 12.6
   to 15 uA into an input pair twice as wide, Cc rises from 1.5 to 2.9 pF,
   and the second stage falls from 12.6 to 11 uA a side, so the supply
   current stays at 63.1 uA. The output noise is 270, 227 and 324 uV, and
   the input-referred density 155, 126 and 197 nV/sqrt(Hz) at 10 kHz and
   43, 39 and 50 nV/sqrt(Hz) at 1 MHz, against 228, 200 and 267 and 66, 58
   and 76 before. On the way, the cascodes at L = 1 raised the noise by
   26%, and the CMC sinks and their diode at L = 6 dropped the common-mode
   phase margin to 36 degrees, from the gate load on CMC; both were taken
   out again. The settling time and margins with these sizes are in note
   4.8.

2 Bias, ladder and comparator
=============================

2.1 Start-up too slow at ss_cold
   The start-up first took 3.2 us at ss_cold, because the small kick device
   fed NBIAS and could barely discharge PBIAS. Its source now goes to VSS,
   which gives 0.69 us.

2.2 Model errors on long narrow PMOS
   pfet_01v8 and pfet_01v8_hvt at W = 0.42 um with L = 20 um (and the hvt at
   L = 10 um) stop at ss with "Pclm is not positive". The start-up pull-up
   uses pfet_01v8 at W = 0.5 um, L = 20 um.

2.3 Comparator thresholds far from Vref/4
   The thresholds first came out at 348 mV and 186 mV at tt for a common
   mode of 0.85 V and 0.95 V. The decision ended within the strobe edge,
   while the tail node was still high and the overdrive low. A tail of
   W = 16 um, 50 fF of integration capacitance on XL and XR and 10 kOhm of
   source degeneration bring them within 20 mV of 200 mV.

2.4 Hysteresis from the latch load
   A NAND latch on OUTL and OUTR loaded them differently depending on the
   held decision, which gave more than 1 mV of hysteresis. Each output now
   drives one inverter, and a NOR latch follows.

2.5 Thresholds moved by the other comparator
   Both comparators kick the shared ladder taps, so each threshold depends on
   the other's decision. The comparator bench feeds both comparators of a
   pair one signal, as the sub-ADC does.

2.6 Leakage of the latch and clamps at ff_hot
   Plain pfet_01v8 at L = 0.15 um leaks about 150 nA at ff_hot. The latch
   PMOS are hvt, and the clamp MC1 is W = 0.42 um, L = 0.5 um (at L = 0.15 um
   it leaked 44 nA into PBIAS).

2.7 Latch balanced at the operating point
   The DC operating point left the NOR latch balanced, drawing about 55 uA
   at ff_hot until the first strobe. The comparator schematic carries a
   nodeset of its latch nodes.

2.8 Parameter named after a function
   A ``.param ln`` broke the model expressions, because ``ln`` is ngspice's
   logarithm. The parameter was renamed.

3 Conversion control
====================

3.1 Vector order of d_cosim
   The first co-simulation of the sequencer showed every output on the wrong
   node. d_cosim maps the first node of a vector onto the most significant
   bit of the packed port. The wrapper lists every vector most significant
   bit first.

3.2 Digital and analog nodes of one name
   The power-down supply current read 8 mA. SPICE names ignore case, so the
   bridge's digital node ``pd`` and the analog port ``PD`` were one node, and
   the bridge drove the PD pin. Every digital node now carries the prefix
   ``dig_``.

3.3 Measures evaluated twice
   A ``.meas`` with ``param=`` that used the node name ``vdd`` passed once and
   failed when ngspice evaluated it again after the control section. The
   benches compute every figure in the control section.

3.4 Comparator decisions flipped in mid-period
   The first whole conversion at tt gave codes up to 88 LSB off, and four
   mismatch samples up to 172 LSB. Each comparator latch had decided
   correctly and then, tens of nanoseconds later with its inputs unchanged,
   changed state within one time step, always while a slow RC edge of the
   phase generator crossed its inverter. On one flip, a stricter relative
   tolerance (1e-4), a 0.5 ns step limit, gmin of 1e-10 and a charge
   tolerance of 0.1 fC each removed it, and device bypass off did not. A
   gated latch input and a shorter strobe, tried on the theory of a
   precharge glitch, did not help and were taken out again. The decks then
   set chgtol=1e-16, which took a convert run to 19 to 20 CPU-minutes.

   The flip bench holds the comparator pair through the first strobe after
   a PD release. At the default charge tolerance it showed two flips at
   ss_cold in 283 time points and none at tt; with a 10 ps step limit it
   showed none at ss_cold in 70,020 points
   (``signoff sim signoff/cyclic_adc.toml flip --corner ss_cold``, and the
   same with ``--at tmax=10p``). The flip is numerical: the latch's output
   and regeneration nodes held a few fF, so the charge that they move in a
   whole flip stayed under the default tolerance of 10 fC, and the
   truncation-error check never shortened the step across it. Each of OUTL,
   OUTR, D and DB now carries a 20 fF MIM capacitor, which lifts that charge
   above the tolerance. The flip bench then shows none at ss_cold (290
   points) and none at tt (287), and the whole-circuit decks run at the
   default tolerance. The decision time grows from 2.60 to 4.07 ns at tt,
   5.02 to 7.75 ns at ss_cold and 1.41 to 2.29 ns at ff_hot
   (``signoff sim signoff/cyclic_adc.toml comparator --corner C``), far
   inside the strobe. The RC delays of the phase generator were kept: with
   the latch loaded, their slow edges no longer flip a decision.

3.5 Decisions lost to a loose truncation tolerance
   With the latch capacitors in, a convert deck that also set ngspice's
   ``xtrtol=2`` with a 1 us step limit ran a tt conversion in about 5
   CPU-minutes, but nominal codes of 304 and 704 came out where the eight
   inputs sit at code centres, and the samples lay hundreds of LSB off;
   with a 100 ns step limit it ran in 199 s and still read 332 and 959.
   Steps that the looser check allowed let a strobe read a residue that
   had not been computed closely enough. The decks leave the truncation
   tolerance at its default, keep the 1 us step limit, and read the eight
   codes exactly at tt and ss_cold.

3.6 A code reader that cannot take one time
   The residue bench, moved onto the shared fragment benches/read_codes.sp,
   stopped with "indexing a scalar": ngspice holds a one-element vector as a
   scalar, which takes no index. The residue bench reads its one code with
   its own loop, and the fragment serves the decks that read several.

3.7 A decided latch flipped within one long step
   On the amplifier of note 1.8 the convert runs took 250 to 300 s of CPU
   instead of 600 to 1,000 s, and two runs then read a wrong code: the
   model bench's fourth input at ff_hot read 959 for 1019 (``signoff sim
   signoff/cyclic_adc.toml model --corner ff_hot`` on commit b610c6f), and
   sample 2 of the convert bench at tt read 959 for 978 in a clean-clone
   ``.ci/run`` of commit 0c96a9b, a linearity of 15.8 LSB. In the first,
   the high comparator had decided a residue of +0.77 V correctly, and
   47 ns later, with its strobe still high and its inputs unchanged, its
   latch changed state within one step of 1.15 ns, while the phase
   generator's slowest RC edge crossed its inverter; every later residue
   then ran into the rails. The same deck read 1019 when run without the
   sign-off's .spiceinit (which sets ngbehavior=hsa and numdgt=10), with a
   charge tolerance of 1e-16 (163 s of analysis against 71 s) and with
   Gear integration (98 s). The sample read 979 with Gear (349 s against
   263 s). The latch nodes carry the capacitors of note 3.4, so the flip
   is numerical, as there. The convert, wake, model_convert, residue and
   cm decks now run with Gear integration, and the first four count every
   decision that changes between 15 ns after its strobe and the next CLK
   rise (benches/read_flips.sp) and fail the run on any; the fragment
   found the flip of the sample at 310.5 us.

4 Verification
==============

4.1 Compensation fault passes the differential loop
   With both compensation capacitors at a fifth of their area, the
   differential loop keeps 80 degrees at tt, because its non-dominant poles
   lie far above the new unity-gain frequency. The common-mode loop drops to
   34 degrees, so the planted fault is aimed at the row stability_cm.

4.2 Environment restored in the measurement tests
   The tests of the settling post script restored the environment with
   ``array set env``, which had cut the link to the real environment, so
   later runs kept the first SIGNOFF_DIR. Only the two variables are now
   saved and restored.

4.3 Convert runs cut off at 20 minutes
   With the charge tolerance of note 3.4, a convert run took 19 to 20
   minutes of CPU at tt and ss_cold, and the first sign-off runs stopped at
   the bench's 20-minute limit. The limit of the convert and wake benches is
   now 60 minutes. With the latch capacitors and the default tolerances, one
   nominal convert run takes 560 s of analysis at tt and 630 s at ss_cold on
   the extracted amplifier, and 471 s at tt on the schematic (``signoff sim
   signoff/cyclic_adc.toml convert --corner C --samples 0``, with and
   without ``--schematic``, each alone or beside four shorter runs on 8
   cores). That is half the old time, and still over the 6-minute target
   at ss_cold after three recorded attempts: ``xtrtol=2`` with a 1 us and
   with a 100 ns step limit (note 3.5), and the loaded latch at default
   tolerances. The target stays in signoff/pending. The phase generator's
   RC delays and a profile of the run are the next steps; neither has been
   tried yet.

4.4 Slew rate read from clock feedthrough
   The settle bench printed slew rates of 43, 35 and 59 V/us at tt, ss_cold
   and ff_hot, while its own 20 to 80% figure gave 7.1, 4.3 and 10.3 V/us.
   The extractor took the steepest 5% segment of the record, which was a
   40 mV feedthrough jump with a ring of about 4 ns period in the first 5 ns
   of phase A. Each level is now timed at its last crossing, and the slewing
   run grows from an even window of 15% of the step. Tests 6.1 to 6.5 of the
   settling suite put such a jump and ring ahead of the slew. On the
   symmetrically routed extracted amplifier the bench reads 6.25, 3.76 and
   10.64 V/us, against 6.22, 3.77 and 9.71 V/us from 20 to 80% of the step
   (``signoff run signoff/amp.toml``).

4.5 An offset that looked systematic
   All four mismatch samples of the convert bench read their codes 2.5 to
   3.5 LSB low at tt and ss_cold, with nominal devices exact. The review
   benches amp_offset, kit_mismatch and residue separated the cause. The
   MDAC's top plates are reset to VCMI, so the amplifier's input offset is
   not stored, and it enters every cycle's residue, about twice its value
   at the converter's input. Over 40 seeds at tt the offset of the amplifier
   alone has a mean of -0.43 mV (standard error 0.49 mV) and a spread of
   3.13 mV on the schematic, and -0.35 mV (0.53 mV) and 3.36 mV as
   extracted. The kit's mismatch draws have zero mean, so four samples of one
   sign are chance. The circuit is unchanged, and the spread is given in the
   README. Once the latch capacitors of note 3.4 and the layout of note 5.6
   were in, the same four seeds drew other values (note 4.6), and the
   samples read offsets of -5.5, +1.5, +10 and -7.5 LSB at both tt and
   ss_cold (``signoff sim signoff/cyclic_adc.toml convert --corner tt``),
   of both signs as random offsets are.

4.6 Seeds that differ between benches
   One seed draws different values in two benches whose netlists differ,
   so the offset that amp_offset prints for a seed is not the offset of the
   convert bench's sample of that seed. Per-seed comparisons were made only
   within one bench, and residue runs the whole macro for that reason.

4.7 Phase margin of 448 degrees
   On the symmetrically routed layout the loop bench printed a
   differential phase margin of 448 degrees at every corner, which the
   row passed. The bench read the margin from the unwrapped phase, and
   below 10 kHz the differential loop gain turns through a whole extra
   turn, where the old layout showed a peaked pole pair instead. That part
   of the curve is set by the bench's 1 GOhm DC helpers on the floating
   top plates and sense node: at 100 GOhm it moves, while everything above
   30 kHz stays the same. The bench now takes each margin at unity gain
   into -180 to 180 degrees, 88.4 degrees at tt
   (``signoff sim signoff/cyclic_adc.toml loop --corner tt``).

4.8 A settle bench started one refresh after power-down
   The settle bench released PD 2 us before its amplify phase, so the CMFB
   never refreshed before the step, and the output common mode started
   from whatever the release left on the sense capacitors. On the
   amplifier of note 1.8 that was 231 mV under VCM at tt, where the macro
   holds it within 20 mV, and at ss_cold the rising output then slewed at
   the second stage's rate, left its first-stage output 0.4 V low, and
   overshot by 48 mV, so the fit read a settling constant of 4.2 ns. The
   bench now runs the CMFB's refresh and share phases for six periods from
   the release while the core stays in reset, as the phase generator does
   through the wake-up count, and its share phase rises with phase A. The
   step then starts within 45 mV of VCM, overshoots by under 1 mV, and
   settles in 0.458, 0.634 and 0.341 us at tt, ss_cold and ff_hot, with
   settling constants of 56.7, 74.8 and 44.1 ns (``signoff sim
   signoff/cyclic_adc.toml settle --corner C``, extracted). A run at
   ss_cold takes 26 s of analysis instead of 4.

4.9 Power-down current from a balanced operating point
   At the crossing ff_cold_1v98 the pd bench read 15.2 uA with the
   amplifier of note 1.8, against 0.011 uA before
   (``signoff sim crossings/cyclic_adc.toml pd --corner ff_cold_1v98``).
   A rerun that saved every device current showed 89 uA at the operating
   point, drawn by both comparators' NOR latches, balanced as in note 2.7,
   and by a few kit gates of the sequencer left between their levels. All
   of them resolved within 2 us, after which the macro drew 0.13 uA, and
   the same deck with more nodes saved read 7.5 uA, so the figure depended
   on where the operating point happened to land. The bench averaged from
   0.5 us. It now averages the 20 us from 5.5 us, and reads 0.0066 uA at
   ff_cold_1v98, 0.366 uA at ff_hot, 0.0045 uA at tt and 0.0035 uA at
   ss_cold, the same as before at the sign-off corners.

5 Layout
========

5.1 Width of one finger
   The kit's device generators take w as the width of one finger, while the
   schematic symbols give a device's total width. The rows of the layout
   script give the finger width, and LVS compares totals.

5.2 Devices split for interdigitation
   M3 and M4 (16 um, four fingers, in the schematic) are each drawn as two
   units of two fingers, so that the pair interleaves. The kit picks a model
   bin by width, so each unit was kept in the bin of the schematic device.

5.3 Off-grid origins
   Instance origins computed from half widths fell between points of the
   5 nm grid and gave off-grid errors. Every rectangle and placement is
   snapped to 5 nm.

5.4 Minimum area of M3 pads
   The M3 landing pads of the via stacks are smaller than the M3 minimum
   area. Each pad is drawn 0.66 um long in y.

5.5 MIM arrays against one capacitor
   Each Cc is a 2 x 2 array of 13.5 um squares and the schematic holds one
   capacitor of the same total area. Netgen merges the parallel units, and
   the match compares their summed area.

5.6 Offset from asymmetric routing
   The first drawn amplifier left a residue of 4.85, 4.23 and 5.59 mV at
   zero input after one amplify phase at tt, ss_cold and ff_hot, 2.1 to
   2.8 mV at the input, where the schematic leaves none. Mirrored nets ran
   on unmirrored tracks, XN and O1N carried 16 and 9 fF of crossings with
   the shared spines, and the outputs took 13 fF to RBN and
   RBP, which join CMS in phase A. Mirrored
   pairs now share a channel track or nest around the axis, each shared
   net has a spine on both sides, and the output spines keep off the
   refresh nodes. The residue is now -0.09, -0.06 and -0.14 mV
   (``signoff sim signoff/cyclic_adc.toml zero_step --corner C``, extracted,
   before and after the routing change).

5.7 Phase lines beside the CMFB's floating nodes
   The output common mode at the comparator strobe sat 122 mV (tt), 102 mV
   (ss_cold) and 149 mV (ff_hot) above VCM in the sign-off of commit
   52ea45c, while the schematic of the same amplifier held it 8 mV under
   VCM (``signoff sim signoff/cyclic_adc.toml cm --corner tt``, with and
   without ``--schematic``). In the extracted run the error amplifier held
   CMS 11 mV under VCMI in both halves of the period, so the error lay in
   the charge of the sense capacitors: their voltage rose by 124 mV at the
   start of every reset half and each refresh took back only a third of
   it. The channel above the switch row ran the CMS track between the PCR
   and PHA tracks and the RBN and RBP tracks beside PHR, which gave 12.0 fF
   from PHA to CMS and 4.4 fF from PHR to each of RBN and RBP in the
   extraction. A 1.8 V edge on those lines moved the sense capacitors'
   charge by up to 22 fC while CMS or the refresh nodes floated. With the
   refresh nodes unmoved, the loop only converged while RUN was low and
   drifted to +147 mV once the converter ran. The channels now lay CMS
   next to its refresh pair with the quiet shared nets after it, and the
   phase lines last with one quiet net between them and the pairs that
   cross the axis; their spines lie outermost. The couplings fall to 0.49
   and 0.11 fF, and the common mode at the strobes of the two conversions
   after a release is -12.3, -7.2 and -13.3 mV at tt, ss_cold and ff_hot
   (``signoff sim signoff/cyclic_adc.toml cm --corner C``, extracted), set
   by the error amplifier's own imbalance (CMS 11.0, 6.7 and 12.6 mV under
   VCMI). Four mismatch samples at each corner read -21 to +27 mV. The
   residue at zero input stays at -0.08, -0.05 and -0.12 mV (bench
   zero_step).

6 Model and logic
=================

6.1 Large steps predicted long by the settling tool
   Above the cut-off boundary the settling tool first predicted 439, 555
   and 353 ns for the 0.8 V residue at tt, ss_cold and ff_hot, where the
   transients settle in 318, 424 and 248 ns, 31 to 43% long against the
   10% aim. The single exponential of the article's Eq. 51 (section 4)
   settles the tail at the slew rate over the boundary's linear span, the
   device's mean transconductance over that span, which is about 1.4 times
   slower than the rate beta gm/Cc at the balanced point that the simulated
   tails follow. The tool now also predicts slewing down to the linear span
   followed by that small-signal rate, the rate that it already uses below
   the boundary. That gives 319, 431 and 243 ns for the residue (ratios
   1.00, 1.02 and 0.98) and ratios of 1.05, 1.00 and 0.95 at twice the
   boundary. The bench prints both predictions
   (``signoff sim signoff/cyclic_adc.toml settling_tool --corner C``).

6.2 Code edges an eighth of an LSB low
   The logic bench first held 241 of 2048 ramp codes one above an ideal
   quantiser. The eleven digits resolve the input to a quarter LSB with
   rounding, so every code edge lies an eighth of an LSB below that of a
   plain quantiser. The bench's reference quantiser now has those edges.

6.3 Raw decisions counted after VALID
   The first logic bench compared each code with its raw decisions at the
   VALID edge, before the eleventh decision had been counted, and reported
   4095 failures. The comparison now runs at the CLK edge after that
   decision is counted.

6.4 No noise data under .save
   The .noise analysis of the gain bench stopped with "no data saved for
   Noise analysis", because the deck's .save lines limit the vectors to
   the probed nodes. ``save all`` ahead of the noise analysis restores
   them.

6.5 Thresholds at the wrong common mode
   The first model bench bisected the thresholds at the settle bench's
   final output common mode, 123 mV under VCM at tt, and read +/-225.6 mV,
   where the converting macro sits 122 mV over VCM. The thresholds are now
   bisected at the mean common mode of the model bench's own transistor
   conversion.

6.6 A noisy model against a noiseless transient
   The first model run differed by one code from the transistors at an
   input an eighth of an LSB from a code edge, because the model added its
   estimated noise of 308 uV rms while an ngspice transient is noiseless.
   The model that is held against the transistors now runs without noise,
   and the sine and the ramp keep it.

6.7 Wrong first code after a supply ramp
   With VDD ramped from 0 to the corner's supply and PD held at VDD, the
   first code after the release was 0 against a settled 545 at ff_hot and
   336 against 138 at ss_cold in the first power-up runs, and the first
   conversion started 13.4 us after the release at ff_hot, under the 16.7 us
   that the wake-up count gives. The kit flip-flops of the synthesised
   sequencer can change state inside one long time step and settle in the
   wrong state, so the bench puts a breakpoint every 0.5 ns where SCLK
   switches. The first conversion then starts 16.78 us after the release at
   both corners, but its code is still 2 LSB from the settled one at
   ss_cold and 33 LSB at ff_hot (``make power-up``). The causes were found
   later: glitches on the sequencer's control lines (note 6.9) and the
   deck's truncation tolerance (note 6.12).

6.8 Sign-off time on a slower host
   The sign-off run of commit 15f53f9 took 75.1 minutes on 8 cores, where
   the same convert deck took 1,907 to 2,194 s of CPU for each run against
   571 to 768 s in the earlier run of commit 0b7e74f on another host, with
   two power-up runs beside it. The model bench adds 756 to 912 s at each
   corner and the flow 226 s. The 30-minute target is listed as unmet.

6.9 Glitches on the sequencer's control lines
   The power-up runs of note 6.7 were repeated with the MDAC lines saved:
   the first and third codes were 961 and 959 at ff_hot, 895 and 1023 at
   ss_cold, and 962 and 895 at ff_hot with VDD at its final value from the
   start, while the same ramp with the sequencer in d_cosim gave 960 for
   every conversion at ff_hot. The synthesised sequencer decoded its
   outputs from the state registers in gates (the track, sample, amplify
   and DAC lines as ANDs of the period count and the decision register),
   and when two state bits changed at one edge the decode put full-swing
   pulses on sample, amplify and DAC lines that should have stayed low, so
   an MDAC switch closed for a moment and spoiled a held residue. A
   d_cosim sequencer changes all its outputs at once, so the convert and
   wake benches never showed it. Every control output now comes from a
   flip-flop that loads the roles of the next state, so each changes at
   the same edge as before: the old and the new RTL gave the same outputs
   at every one of 5,000 cycles of random decisions with a PD pulse, in
   Icarus. The make rule of the gate netlist fails when any of the
   fourteen control outputs is driven by anything but a kit flip-flop or a
   buffer or inverter of one (scripts/registered_outputs.tcl).

6.10 Unannotated sums of half adders
   With the registered outputs, the flow bench first failed on two
   unannotated connected drivers: the synthesised period counter leaves
   the sum outputs of two half adders on nets with no load, which the
   router leaves out of the extraction. The timing script now counts an
   unannotated driver only when its net reaches a load pin or a port, since
   no timing path runs through the others, and the flow gives 0 route
   violations, 8.303 ns of setup slack and 0.16 ns of hold slack
   (``signoff sim signoff/cyclic_adc.toml flow``).

6.11 Sign-off time: the linear solver
   A run profile of the first 62 us of the convert deck at tt (one
   conversion, ``rusage all``) gave 3,146 equations, 9,187 time points of
   which 2,513 were rejected for truncation error, five Newton iterations
   for each point, and 71% of the time in device evaluation, 18% in
   factoring and 6% in solving; nine in ten accepted time points fall in
   the 100 ns after a CLK edge. Raising the iteration limit changed nothing,
   and Gear integration took 62% more time points. ngspice's KLU solver in
   place of its default sparse solver took 13% less CPU on the same
   stretch beside the same load, with the same code and the same point
   counts. With ``.option klu`` in the convert, wake and model_convert
   decks, one nominal convert run at tt took 894 s of CPU against 1,375 s
   before (beside four to six other runs in both cases), wake 669 s and
   the whole model bench 613 s at tt, with the same codes, power and
   wake-up figures; the model's thresholds moved from 191.51 to 191.45 mV
   with the transistor conversion's common mode. The noise analyses keep
   the default solver, because KLU breaks .noise. Device bypass, which
   reuses a device's last evaluation while its terminal voltages move less
   than the tolerances, then cut the same tt run to 609 s with the same
   eight codes and 133.66 against 133.63 uW. With ``.option klu bypass=1``
   one nominal convert run at ss_cold took 714 s (the eight codes exact,
   81.79 uW, the mean output common mode 101.78 mV over VCM), wake at
   ff_hot 413 s (0 LSB, first conversions 16.779 and 19.992 us after the
   releases) and the model bench at ff_hot 437 s (0 LSB, thresholds
   +/-190.49 mV against 190.34 before, 59.16 dB, 0.209 LSB), each beside
   four to five other runs. A clean clone's ``.ci/run`` then took 38.7
   minutes and 230 CPU-minutes with two power-up runs beside it (commit
   aa4306b), and 31.5 minutes and 224 CPU-minutes on a quiet machine
   (commit 22029e2), with the same figures in both, against 75.1 minutes
   before. The benches start in the order of the locked rows, so the
   nominal convert run starts only after the wake and start-up runs and
   the model bench only when the wake runs end; those two end last, at 28.6
   and 31.0 minutes into the sign-off. The 30-minute target stays unmet
   after three attempts.

6.12 Kit flip-flops at the default truncation tolerance
   With the registered outputs the power-up runs still went wrong, and not
   the same way twice: at ff_hot the first and third codes were 959 and
   960 in one run and 959 and 992 in a second run of the same deck with
   more nodes saved, where the raw decisions of that third conversion give
   961 and one output bit came out wrong; at ss_cold the wake-up count
   ended after 13.45 us and the codes were 467 and 703. The convert and
   wake decks hold a d_cosim device, for which ngspice lowers the
   truncation tolerance from 7 to 1, but the power-up deck holds only kit
   cells and ran at 7, where a flip-flop that flips inside a long step can
   settle wrong. The power-up deck now sets ``trtol=1``, and its settled
   reference is the second conversion after the release, which starts
   more than 50 us after the bias has settled, to keep the run short. The
   first conversion then starts 16.78 us after the release and reads 960
   against a settled 960 at ss_cold and at ff_hot (``make power-up`` on
   commit aa4306b, 2,588 and 2,440 s of CPU).

6.13 The settled reference after a release
   To shorten the sign-off, the wake bench's settled reference was moved
   from the third to the second conversion after release B (commit
   3587d37), which ends each wake run 40 us earlier. A copy of commit
   babc440 that read both (``signoff sim signoff/cyclic_adc.toml wake
   --corner C``) gave 960 for the first conversion after each release and
   for the second and third after release B at tt, ss_cold and ff_hot, and
   at ss_cold the shorter deck took 231 s of CPU against 329 s. The change
   was undone (commit 2087855): the second conversion is the reference
   that the design review (section 2, case 2) found may itself be
   unsettled, and three corners of one input do not show that it settles
   for every input and sample. For the same reason the power-up deck, which
   had taken the second conversion to keep its run short (note 6.12), now
   takes the third. With the third, ``make power-up`` gave 960 for the first
   conversion and 960 for the third at ff_hot, but 840 for the third at
   ss_cold (note 6.14).

6.14 Held flip-flops flipping under trapezoidal integration
   The power-up run at ss_cold that read 840 for the third conversion was
   repeated with the control lines, the decisions, SCLK and the amplifier
   outputs saved. The raw decisions of all three conversions were the
   same, [1 1 1 0 0 0 0 0 1 -1 1], whose sum gives 960, yet DOUT, which
   loads only at the end of a conversion, changed in between: bit 6 fell
   at 130.618 us and bit 9 at 153.950 us, and in the first conversion bit 9
   rose at 73.947 us, each about 117 ns after a CLK rise, where no
   flip-flop is clocked. Before each change the steps grew from 1.2 to 8.4
   ns while SCLK and PD alternated in sign from point to point, and the
   output held at 1.62 V read 1.603, 1.636, 1.604 and 1.634 V on successive
   points; the bit then changed within one step of 1.6 to 2.8 ns. That is
   the point-to-point ringing of trapezoidal integration on the
   flip-flops' storage nodes, a fault of the simulation, not of the
   circuit. The same ramp with the sequencer in d_cosim read 960 three
   times at ss_cold. With the kit cells and VDD stepped in 1 ns instead of
   ramped, the second conversion read 976 and DOUT bit 0 rose at 120.617
   us, again about 117 ns after a CLK rise, so the ramp is not the cause. A
   run at reltol 1e-4 did not finish within its 60 minutes. With Gear
   integration, which damps that ringing, the deck read 960 for the first
   and third conversions at ff_hot (3,307 s of CPU), but 964 for the first
   and 968 for the third at ss_cold (a run with a 150-minute time-out; the
   first Gear run at ss_cold did not finish within 60 minutes), so Gear
   does not cure it either. The deck stays on trapezoidal integration at
   trtol 1, and the power-up case is listed as pending. Not yet tried: a
   step limit of a few ns between clock edges, which would cost several
   times the CPU of a run.

6.15 Sign-off time: the model bench's transistor conversion
   In the quiet sign-off run of commit 22029e2 the model bench started when
   the wake runs ended and ended last, at 31.0 minutes, while three to four
   cores stood idle for its last five minutes. Its transistor conversion of
   four held inputs needs none of its block runs, so it now runs as two
   ngspice runs of two inputs each (model_convert.sp with pair 0 or 1),
   started before the settle, loop and gain runs and running beside them,
   each run with its own wake-up (commit b36faaa). In a ``signoff sim`` at
   tt beside six other ngspice runs the bench took 4 minutes 14 s and 463 s
   of CPU, where in the quiet sign-off run of commit 22029e2, beside seven
   other runs, it took 6.8 minutes and 351 s of ngspice CPU. The codes are
   the same at the three corners (0 LSB against the model). The output
   common mode that the thresholds are taken at moved from 1.0216, 1.0011
   and 1.0481 V to 1.0199, 0.9996 and 1.0464 V at tt, ss_cold and ff_hot,
   with two of the four conversions now the first and second after a
   release instead of the third and fourth; the thresholds moved by up to
   0.13 mV and the model's SNDR at ss_cold from 60.27 to 60.28 dB. In the
   sign-off run of commit 52ea45c, with four power-up runs beside it, the
   model bench ended at 38.1 minutes and the nominal convert run at 38.4.
   In the quiet run of commit 653530b the model bench ended at 32.3 and the
   nominal convert run, which starts at 18.8 minutes, last at 33.0; the
   whole ``.ci/run`` took 33.9 minutes and 254 CPU-minutes, as each convert
   run took 774 to 1,048 s of CPU against 713 to 897 s in the run of
   commit 22029e2 on the same host.

6.16 Input decisions at the residue thresholds
   With the model bench's inputs moved to a fifth of an LSB from code
   edges, the model's first residue at -0.1943 V read +411.5 mV against
   -388.6 mV on the transistors at tt. The model took its first digit from
   the thresholds bisected at the amplifier's output common mode (+/-191.54
   mV at 1.0199 V), but the first decision compares the input pins, which
   sit at 0.9 V, where the same comparators switch at +/-201.79 mV. The
   code was the same, because the redundancy takes the other digit. The
   model now has thresholds of its own for the input pins, bisected at
   0.9 V by the model bench: +/-201.79, +/-200.42 and +/-200.21 mV at tt,
   ss_cold and ff_hot. The two inputs near the first-stage thresholds lie
   4.5 mV or more from them at every corner.

6.17 A stage gain that the loop gain leaves out
   With the same inputs the model read 1018 where the transistors read
   1019, at 0.2 LSB under the edge of code 1019 at tt. The model's stage
   gain came from the amplifier's loop gain alone (1.999986), which leaves
   out the capacitor sets and their switches. A least-squares fit to the
   ten residues of one conversion of the whole macro gives 2.00084 at tt,
   2.00121 at ss_cold and 2.00065 at ff_hot, with offsets under 0.07 mV.
   A gain of 2.0008 moves the code edges near the ends of the range by
   about a fifth of an LSB, up at the bottom and down at the top, and those
   near +/-Vref/4 by 0.06 LSB, so the top input sat on its edge. There the
   transistors' own code depends on the solver: the residue deck at that
   input, run by hand on the netlists of a model bench run at tt, read
   1018 at reltol 1e-3 with the default solver and 1019 at reltol 1e-5,
   and the model bench, with KLU and bypass, read 1019. The
   model bench now fits the stage gain and offset to a residue run of the
   whole macro (the centre of code 40, started beside the two transistor
   runs), and each end input lies on the side of its edge that the gain
   leaves clear: 0.2 LSB under the edge of code 6 and 0.2 LSB over that
   of code 1019. The residue deck now solves with KLU and bypass, as the
   convert deck does, so its residues are those that the codes come from.

6.18 Rail droop behind the first header
   The first header on the sequencer's rail, W = 40 um at L = 0.5 um with
   no decoupling, let the rail droop by 145 mV at ss_cold within a
   nanosecond of each SCLK edge in a hand deck of the kit-cell sequencer,
   while its mean drop over a conversion was 0.06 mV. The flip-flops'
   clock inverters draw about 0.6 mA for a fraction of a nanosecond at each
   edge, and the kit cells' SPICE gives the rail no junction capacitance to
   supply it. With SCLK from a kit gate, W = 200 um drooped 68 mV and
   W = 400 um 39 mV. The header is now W = 400 um with 6 pF of MIM on the
   rail, which droops 18.4 mV at rising and 19.1 mV at falling SCLK edges
   at ss_cold, within the 20 mV between the corner's 1.62 V and the 1.60 V
   of the flow's slow Liberty, and releases the reset 6.4 ns after PD
   falls (``signoff sim signoff/cyclic_adc.toml header --corner
   ss_cold``). At ff_hot the rail droops 39.9 mV, which only slows the
   launching gates and so adds to the hold margin.

6.19 A kit cell missing from the model bench's netlist
   The first supply block drove its hold lines from a nor2_2. A command
   bench's netlist carries only the kit cells of the blocks that it lists,
   and none of the model bench's blocks uses nor2_2, so its transistor
   conversion, which holds the co-simulated sequencer behind the same
   block, would have stopped on an unknown subcircuit. The block now uses
   nor2_1, buf_4 and inv_2, which the phase generator uses too.

6.20 Comparators balanced after gmin stepping
   With the sequencer behind the header, the pd bench read 18.6 uA at
   ff_hot and 1.8 uA at tt. Kit cells on an empty rail leave the
   operating point without a direct solution, even alone with every node
   at 0 V, so ngspice falls back to gmin stepping, which drops the
   comparators' nodeset (note 2.7). Both latches then started balanced at
   0.84 V and drew 111 uA until the first CLK rise at 3.8 us. The deck that
   holds the macro with the kit-cell sequencer now holds DH and DL at 0 V
   through the operating point only, with ``.ic``, and the pd bench reads
   0.0020, 0.0016 and 0.108 uA at tt, ss_cold and ff_hot.
