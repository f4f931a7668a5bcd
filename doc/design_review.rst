.. ============================================================================
.. design_review.rst        review findings of the plan and their runs
.. ============================================================================

=============================
Cyclic ADC design review
=============================

1 Plan review
=============

The plan was reviewed before any circuit was drawn by reviewers who were
given only the requirements and the plan. They worked concrete cases through
it at the worst corner and reported only faults that they could show. The
plan was then fixed as the table below states, and no limit was changed.

The findings, their severity, the fix and the run that covers each are given
in the following table. A run that has not been made yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 28 31

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and its result now
   * - 1
     - The switched-capacitor CMFB is a passive divider and both amplifier
       stages invert, so an output common-mode error grows to a rail.
     - high
     - An error amplifier between the sense node and the split folding
       sinks supplies the missing inversion.
     - Bench loop prints ``cm_negative`` and ``cm_pm_deg``. The loop is
       negative (``cm_negative = 1``) with 77.7, 77.4 and 77.7 degrees and
       a DC loop gain of 104.7, 105.3 and 98.4 dB at tt, ss_cold and ff_hot
       (sign-off run of commit e6a70af, extracted).
   * - 2
     - A plain pfet_01v8 input pair at ss_cold and 1.62 V needs 1.17 V of
       gate drive, which puts its source above the supply.
     - high
     - The input pair is pfet_01v8_lvt, leaving about 0.4 V for the tail.
     - Bench gain prints the drain-source margin over saturation of every
       stacked device. At ss_cold with the input common mode at 0.45 V and
       0.55 V every margin is positive, the smallest 128 mV (M7, M8).
   * - 3
     - Transmission gates of plain devices reach 139 kOhm near 0.9 V at
       ss_cold, so sampling and reset stall.
     - high
     - Every switch passing 0.5 to 1.3 V is an lvt transmission gate, and
       the switches at VCMI are plain NMOS.
     - Run switch (on-resistance over 0.4 to 1.4 V at ss_cold), see
       section 5.
   * - 4
     - With the input common mode 0.1 V from the taps, the gm ratio of the
       two StrongARM pairs moves the threshold out of the redundancy range.
     - high
     - Input common mode is specified as VCM +/- 50 mV, and the comparator
       pairs are nfet_01v8_lvt. With their source degeneration the pairs run
       below the planned 0.25 V of overdrive at ss_cold, so the thresholds
       themselves are checked instead.
     - Run comparator (both thresholds at 0.85 V and 0.95 V common mode at
       ss_cold), see section 5.
   * - 5
     - Power-down at ff_hot: a leakage budget from 100 C Liberty and too
       few cells.
     - medium
     - Budget at 125 C from the kit's SPICE models; the clock is gated by PD
       at the input of the phase generator, which also stops SCLK; a header
       for drivers if the margin falls under 1 uA.
     - Bench pd on the whole macro, with the sequencer as kit cells behind
       a header that PD switches off: 0.115 uA at ff_hot (sign-off run of
       commit e6a70af).
   * - 6
     - A wake count of 6 periods starts the first conversion 23 to 27 us
       after release.
     - medium
     - Count 4 periods after the two-flop synchroniser, so the first
       conversion starts 16.7 to 20 us after release.
     - Bench wake releases PD at both extreme clock phases. The first
       conversion starts 16.78 and 19.99 us after release at tt.
   * - 7
     - A 340 us convert run ends before the eighth VALID.
     - medium
     - The run lasts 8 conversions after an 18.8 us wake-up, 342 us.
     - Bench convert prints eight codes; at tt they are exactly the codes at
       whose centres the inputs sit.
   * - 8
     - Settling at ss_cold with a 2.6 MHz gain-bandwidth floor takes up to
       1.27 us.
     - medium
     - GBW of at least 3.5 MHz at ss_cold and 70 degrees designed at tt.
     - Bench settle at every corner; at ss_cold 0.634 us (sign-off run of
       commit e6a70af, extracted).
   * - 9
     - About 22 whole-conversion runs of up to 5 minutes exceed the CI time
       on 2 cores.
     - medium
     - One ss_cold convert run at most 4 minutes, timed and recorded.
     - Not met: one ss_cold convert run takes 19 to 20 minutes of CPU
       (section 5), and it is listed as pending.

2 Second review
===============

A second reading of the plan found three cases. Each is given with its
outcome in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 31 31

   * - No.
     - Failing case
     - Fix
     - Covering run and its result now
   * - 1
     - Powering up with PD low leaves the sequencer registers in any state
       and the CMFB capacitors uncharged, so the first VALID codes are wrong.
     - PD must be held high while VDD ramps (pin table), and PD resets every
       sequencer register asynchronously.
     - Bench logic (reset test in Icarus): no output is X or Z after PD.
       Bench power_up (``make power-up`` with the deck of commit
       3b45ac6): after a supply ramp the first code is 960 at ss_cold and
       ff_hot for an input at the centre of code 960; the third reads 960
       at ff_hot but 840 at ss_cold, where the output register changed
       between loads within one time step; listed as pending (design
       notes, 6.14).
   * - 2
     - The wake bench compared the first conversion with the second, which
       may itself be unsettled, and held the input at zero, where every
       residue is small.
     - The reference is the third conversion after the second release, and
       the input sits at the centre of code 960 (0.70 V differential).
     - Bench wake.
   * - 3
     - Ten decisions resolve only 11 bits, and the raw decisions never leave
       the macro, so later digital calibration cannot reach 12 bits.
     - The MDAC amplifies in P11 as well, and an eleventh decision is taken
       at its end. The sequencer brings out each raw decision with a strobe.
       DOUT stays at 10 bits.
     - Bench convert (codes from eleven decisions).

3 Review of the changes
=======================

The first cut departs from the plan in five ways: eleven decisions with
amplification in P11, raw decision outputs, role levels and DAC levels
registered by the sequencer on a delayed sequencer clock (SCLK), switch
drivers inside each capacitor set, and a wake bench with a settled
reference. These changes were reviewed by reading only, by a reviewer who
had no part in them. The schedule, the digit arithmetic at -0.8 V, 0 V and
+0.8 V, the order of edges at 0.7 and 1.4 times the typical delays, the
races between SCLK and the phases, and PD asserted in mid-conversion were
worked through and held. The findings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and its result now
   * - 1
     - The CMFB took its phases from the amplifier's PHR and PHA, and PHA was
       gated by RUN, so the common-mode loop did not refresh for about seven
       periods after a PD release. With a 38 mV common-mode error after
       release at ss_cold and 0.66 of the error kept by each refresh, the
       error lasts into the first conversion.
     - medium
     - The CMFB takes its own phase pair (PCR and PHA), which RUN never
       gates, so it refreshes every period through the wake count.
     - Bench wake: the first conversion after either release equals the
       settled one (0 LSB) at tt, ss_cold and ff_hot.
   * - 2
     - For a held input the raw decisions of the first stages repeat on every
       conversion, so RAWH and RAWL alone give a background calibration
       nothing from which to estimate the stage gain.
     - medium
     - A known perturbation must enter the residue, for example a dither
       capacitor switched between the references from a pseudo-random bit,
       which is brought out beside RAWH and RAWL.
     - None yet; listed as pending with the calibration work.
   * - 3
     - A release 20 ns before a CLK fall may or may not clock the
       synchroniser, depending on the corner, and the wake bench read its
       codes at computed times, so a missed edge read a cleared DOUT.
     - low
     - The releases are 100 ns before and 20 ns after a CLK fall, and every
       code is read 1 us after a measured VALID edge. The latest start, for a
       release inside the first delay stage, is 20.03 us after release.
     - Bench wake at every corner.

4 Review of the first cut
=========================

The first cut met every binding row on the schematic. Its review found
items 1 to 11 of the following table, items 12 and 13 came up on the drawn
amplifier, and item 14 on the documents. Each is given with its fix and the
run that covers it; item 1's CPU target of 6 minutes at ss_cold is still
missed and listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Finding
     - Fix
     - Covering run and its result now
   * - 1
     - A convert run took 19 to 20 CPU-minutes at tt and ss_cold, because
       the whole-circuit decks set a charge tolerance of 0.1 fC against
       comparator latches that flipped in mid-period.
     - Each latch node carries 20 fF, so a flip moves more charge than the
       default tolerance, and the decks run at ngspice's default tolerances
       (design notes, 3.4 and 3.5).
     - Bench flip at ss_cold: two flips at the old latch, none with the
       capacitors. ``signoff run signoff/cyclic_adc.toml``: CPU times of
       the run folders (section 5, README section 1).
   * - 2
     - The blocks were run only at the sign-off corners, not at the
       crossings that the specification's ranges allow.
     - ``make crossings`` runs each block's shortest bench at eight crossed
       corners.
     - Tables of the crossings document.
   * - 3
     - The amplifier's output common mode ends up to 64 mV from VCM in phase
       A, where the comparators were checked only at VCM +/- 50 mV.
     - The convert bench prints the output common mode before each strobe,
       and the comparator bench bisects both thresholds at six common modes
       from 0.85 to 1.15 V, which span it.
     - ``signoff run signoff/cyclic_adc.toml``, bench convert: the common
       mode lies -22.4 to +46.7 mV about VCM across the corners and samples
       (sign-off run of commit e6a70af).
       ``signoff sim signoff/cyclic_adc.toml comparator --corner C``: at
       1.15 V the thresholds are +/-181.0 mV at tt, +/-172.4 mV at ss_cold
       and +/-186.4 mV at ff_hot, inside the redundancy of +/-200 mV.
   * - 4
     - Every mismatch sample read its codes 2 to 3 LSB low, which looked
       systematic.
     - None needed. The amplifier's offset is random with zero mean, and it
       reaches the converter's input about doubled (design notes, 4.5). In
       the sign-off run of commit e6a70af the same seeds read +0.5, -2.0,
       +1.5 and +3.0 LSB at tt.
     - On the amplifier as first drawn, ``signoff sim
       signoff/cyclic_adc.toml amp_offset --corner tt --samples 40
       --schematic``: mean -0.43 mV, standard error 0.49 mV, spread
       3.13 mV; without ``--schematic`` (extracted) -0.35 mV, 0.53 mV and
       3.36 mV. Bench kit_mismatch: the kit's draws have zero mean.
   * - 5
     - The schematics of ota, cmfb, amp and capset were typed out by Python
       and Tcl scripts.
     - The committed .sch files are the sources, each size's reason in a
       text beside its device, and the scripts are removed. The Cc fault's
       patch is aimed at ota.sch and the layout script.
     - ``make netlists``; the fault run of item 10.
   * - 6
     - Decks named the kit by absolute paths, and loop_schematic kept the kit
       fragment in its deck, so stability_schematic at ss_cold and ff_hot
       would be judged on tt devices.
     - make writes the kit fragments into build/kit from PDK_ROOT, and
       loop_schematic drops them as it drops .lib lines.
     - Tests deck-1 to deck-7 of the tcltest suite (``make unit``).
   * - 7
     - convert.sp and wake.sp carried the same code-reading control loop.
     - One fragment, benches/read_codes.sp, reads the codes for both decks.
     - ``signoff sim signoff/cyclic_adc.toml convert --corner tt``: codes
       40, 170, 300, 430, 560, 690, 820 and 980 as before; bench wake at tt
       and ss_cold: error 0 LSB.
   * - 8
     - The settle bench read its slew rate from a 40 mV feedthrough jump,
       43 V/us at tt against 7.1 V/us of the real slew.
     - Each level is timed at its last crossing, and the slewing run grows
       from an even window of 15% of the step (design notes, 4.4).
     - Tests 6.1 to 6.5 of the settling suite. The bench reads 5.63, 2.66
       and 8.83 V/us on the extracted amplifier at tt, ss_cold and ff_hot
       (``signoff run signoff/amp.toml`` in the sign-off run of commit
       e6a70af).
   * - 9
     - The common-mode loop bench built its own copy of ota and cmfb, so it
       would never see the layout.
     - The CMFB sense inputs are pins of amp (SENP, SENN), which the MDAC
       joins to the outputs, and the loop bench breaks both loops on the
       amplifier itself.
     - ``signoff sim signoff/cyclic_adc.toml loop --corner C`` on the
       extracted amplifier (README, section 1).
   * - 10
     - Once amp is simulated as extracted, a patch to the schematic alone no
       longer changes stability_cm, so the Cc fault would pass.
     - The fault sets both compensation capacitors to a fifth of their area
       in the schematic and in the layout script, and its build remakes
       netlists and layout.
     - The fault run of ``signoff run signoff/cyclic_adc.toml`` fails
       stability_cm.
   * - 11
     - The drawn cell had no planted layout fault.
     - A patch to the layout script leaves out the li-to-M1 contact under
       the tie of each guard ring, so the taps no longer reach their body
       nets.
     - The fault run of ``signoff run signoff/amp.toml`` fails LVS.
   * - 12
     - The first drawn amplifier left a residue of 4.85, 4.23 and 5.59 mV at
       zero input at tt, ss_cold and ff_hot, where the schematic left none:
       its mirrored nets were routed unlike each other.
     - The mirrored nets are routed symmetrically, and the spines kept off
       the CMFB refresh nodes (design notes, 5.6).
     - ``signoff sim signoff/cyclic_adc.toml zero_step --corner C`` on the
       extracted amplifier: -0.094, -0.055 and -0.145 mV.
   * - 13
     - On the symmetrically routed layout the loop bench printed a
       differential phase margin of 448 degrees, which the row passed.
     - The bench takes each margin at unity gain into -180 to 180 degrees
       (design notes, 4.7).
     - Bench loop: 78.9, 79.6 and 77.3 degrees at tt, ss_cold and ff_hot
       on the extracted amplifier (sign-off run of commit e6a70af).
   * - 14
     - The README and datasheet gave settling, power-down, model and
       common-mode figures from before the amplifier's noise redesign and
       the sequencer's header.
     - Each restated from a run of the current design, or withdrawn.
     - The sign-off run of commit e6a70af.

5 Runs
======

Runs that the review asked for and that no bench of the sign-off holds are
listed in the following table with the command that made each.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Run
     - Command
     - Result
   * - Drain-source margin over saturation at ss_cold (finding 2)
     - ``signoff sim signoff/cyclic_adc.toml gain --corner ss_cold --at vicm=0.45``
       and ``--at vicm=0.55``
     - smallest 128 mV (M7, M8) at both; tail Mt 338 mV and 239 mV
   * - Transmission-gate on-resistance over 0.4 to 1.4 V at ss_cold (finding 3)
     - ``signoff sim signoff/cyclic_adc.toml switch --corner ss_cold``
     - capacitor-set gate (n 4/0.15, p 8/0.35) at most 3.3 kOhm; comparator
       multiplexer gate (1/0.15, 1/0.35) at most 27.3 kOhm, which loads only
       the comparator input
   * - Comparator thresholds at VCM +/- 50 mV and at the amplifier's output
       common mode, at ss_cold (finding 4 of section 1, item 3 of section 4)
     - ``signoff sim signoff/cyclic_adc.toml comparator --corner ss_cold``
     - with the loaded latch: high +217.6, +187.4, +180.7, +176.9, +174.3
       and +172.4 mV at 0.85, 0.95, 1.00, 1.05, 1.10 and 1.15 V common mode,
       low the same with the opposite sign to within 0.02 mV; 7.75 ns
       decision at 1 mV, 5.02 ns before the latch nodes were loaded
   * - CPU time of one convert run at tt and ss_cold (findings 7 and 9)
     - ``signoff run signoff/cyclic_adc.toml`` on 8 cores, times of the run
       folders
     - Before the latch nodes were loaded: 19 to 20 minutes at tt and at
       ss_cold, 14 to 16 at ff_hot, and two whole sign-off runs in a fresh
       clone took 37 and 33 minutes, 264 and 227 CPU-minutes. After: 9.5
       to 12.8 minutes per convert run with eight runs on eight cores, and
       ``.ci/run`` in a clean clone took 25.7 minutes and 176 CPU-minutes
       with the extracted amplifier. Alone, one nominal run takes 560 s at
       tt and 630 s at ss_cold, against the 6-minute target at ss_cold
       (signoff/pending).
   * - The flip
     - ``signoff sim signoff/cyclic_adc.toml flip --corner C``, and with
       ``--at tmax=10p``
     - before the latch nodes were loaded: two flips at ss_cold in 283
       time points, none at tt, none at ss_cold with a 10 ps step limit in
       70,020 points; after: none at ss_cold (290 points) and tt (287)
