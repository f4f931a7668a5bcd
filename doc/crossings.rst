.. ============================================================================
.. crossings.rst            block benches at the crossed corners
.. ============================================================================

=========================
Cyclic ADC crossed corners
=========================

1 Corners
=========

The sign-off corners pair slow devices with cold, low supply and high
passives, and fast devices with hot, high supply and low passives. Each
block's shortest bench is also run once at the other pairings that the
specification's ranges allow, which are listed in the following table. The
corners are defined in ``crossings/cyclic_adc.toml``, which includes the
sign-off configuration, and none of them runs in CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss_cold_rc_typ
     - ss
     - -40 C
     - 1.62 V
     - typical
   * - ff_hot_1v62
     - ff
     - 125 C
     - 1.62 V
     - typical
   * - ss_hot_1v62
     - ss
     - 125 C
     - 1.62 V
     - typical
   * - ff_cold_1v98
     - ff
     - -40 C
     - 1.98 V
     - typical
   * - sf_typ
     - sf
     - 27 C
     - 1.8 V
     - typical
   * - fs_typ
     - fs
     - 27 C
     - 1.8 V
     - typical
   * - ss_cold_rc_low
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ff_hot_rc_high
     - ff
     - 125 C
     - 1.98 V
     - high

2 Run
=====

The figures below come from one run with the command

::

   make crossings CROSSING_JOBS=3

which calls ``signoff sim crossings/cyclic_adc.toml settle loop gain
comparator switch startup pd`` at the eight crossings, then the headroom
bench with ``--schematic`` at ss_cold, ff_hot and ff_hot_1v62, and the
convert bench with nominal devices at ff_hot_1v62 and ss_hot_1v62. The run
was made on the working tree of commit b3849dd, where the settle, gain, loop
and convert benches simulate the amplifier as extracted from its layout
(capacitance only) and the headroom bench its schematic. The tables were
written by ``scripts/crossings_tables.tcl`` from the run's log. The low
thresholds of the comparator bench are the high ones with the opposite sign
to within 0.03 mV, so two of them stand for all.

Every block works at every crossing, and every row that these benches serve
is met with margin. The smallest margins are the differential phase margin
(76.7 degrees against 60, at ss_hot_1v62) and the settling time (0.566 us
against 1.2 us, at ff_hot_rc_high). The comparator thresholds stay between
167.9 and 222.4 mV from 0.85 to 1.15 V common mode and between 193.7 and
209.1 mV at 0.88 and 0.92 V, where the amplifier holds its output common
mode, inside the redundancy of +/-200 mV about the ideal 200 mV, and the
slowest decision is 6.45 ns at ss_cold_rc_typ. The multiplexer gate of the
comparator reaches 27 kOhm at ss and -40 C, where it drives only the input
pair's gates.

With a full-scale residue of 0.8 V, each output 0.4 V from a common mode
30 mV over VCM, the least drain-source margin of the second-stage and
cascode devices is 157 mV at ss_cold and ff_hot and 70 mV at ff_hot_1v62,
where the second-stage load at the top of the swing has 290 mV across it
and needs 219 mV; the open-loop gain there is still 92.9 dB. Both hot
crossings at 1.62 V convert the eight held inputs exactly, with the output
common mode at the strobe 8.0 mV under and 17.3 mV over VCM.

At ff_cold_1v98 the pd bench first read 15.2 uA, from comparator latches
and kit gates that the operating point left balanced; they resolve within
2 us, and the bench now averages from 5.5 us (design notes, 4.9). No block
was mended and no row was added for a crossing.

3 Figures
=========

Settling to 0.8 mV after a 0.8 V step

.. list-table::
   :header-rows: 1

   * - Crossing
     - time (us)
     - slew 20 to 80% (V/us)
   * - ss_cold_rc_typ
     - 0.4883
     - 3.533
   * - ff_hot_1v62
     - 0.4644
     - 4.509
   * - ss_hot_1v62
     - 0.4121
     - 4.791
   * - ff_cold_1v98
     - 0.4869
     - 3.598
   * - sf_typ
     - 0.4459
     - 4.191
   * - fs_typ
     - 0.4778
     - 4.157
   * - ss_cold_rc_low
     - 0.3589
     - 4.909
   * - ff_hot_rc_high
     - 0.5665
     - 3.634

Open-loop gain

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain (dB)
     - GBW (MHz)
     - supply (uA)
   * - ss_cold_rc_typ
     - 114.8
     - 8.002
     - 51.81
   * - ff_hot_1v62
     - 101.4
     - 7.184
     - 72.76
   * - ss_hot_1v62
     - 102.9
     - 8.402
     - 77.09
   * - ff_cold_1v98
     - 113.7
     - 7.66
     - 52.76
   * - sf_typ
     - 112.9
     - 8.25
     - 62.79
   * - fs_typ
     - 112.7
     - 7.048
     - 63.43
   * - ss_cold_rc_low
     - 114.4
     - 11.16
     - 64.55
   * - ff_hot_rc_high
     - 105.5
     - 5.905
     - 64.29

Loop phase margins at the MDAC feedback factor

.. list-table::
   :header-rows: 1

   * - Crossing
     - differential (deg)
     - unity gain (MHz)
     - common mode (deg)
   * - ss_cold_rc_typ
     - 78.78
     - 2.473
     - 76.47
   * - ff_hot_1v62
     - 78.18
     - 2.217
     - 78.13
   * - ss_hot_1v62
     - 76.67
     - 2.474
     - 75.81
   * - ff_cold_1v98
     - 79.87
     - 2.422
     - 78.67
   * - sf_typ
     - 78.58
     - 2.515
     - 77.28
   * - fs_typ
     - 79.46
     - 2.292
     - 78.58
   * - ss_cold_rc_low
     - 77.63
     - 3.286
     - 75.33
   * - ff_hot_rc_high
     - 78.82
     - 1.855
     - 79

Comparator thresholds and decision time

.. list-table::
   :header-rows: 1

   * - Crossing
     - high at 0.85 V (mV)
     - high at 0.95 V (mV)
     - high at 1.05 V (mV)
     - high at 1.15 V (mV)
     - low at 0.85 V (mV)
     - low at 1.15 V (mV)
     - decision (ns)
   * - ss_cold_rc_typ
     - 219.6
     - 186.3
     - 175.1
     - 170.5
     - -219.6
     - -170.5
     - 6.451
   * - ff_hot_1v62
     - 207
     - 199.9
     - 194.8
     - 192.1
     - -207
     - -192.1
     - 3.168
   * - ss_hot_1v62
     - 213.9
     - 195.4
     - 183.2
     - 178.4
     - -213.9
     - -178.4
     - 4.863
   * - ff_cold_1v98
     - 205.2
     - 196
     - 189.9
     - 186.3
     - -205.2
     - -186.3
     - 3.266
   * - sf_typ
     - 206.7
     - 197.3
     - 192.7
     - 187.6
     - -206.7
     - -187.6
     - 3.614
   * - fs_typ
     - 212.5
     - 194.6
     - 182.8
     - 174.2
     - -212.5
     - -174.2
     - 4.771
   * - ss_cold_rc_low
     - 222.4
     - 184.8
     - 172.8
     - 167.9
     - -222.4
     - -167.9
     - 5.302
   * - ff_hot_rc_high
     - 204.2
     - 196.6
     - 191.3
     - 187.9
     - -204.2
     - -187.9
     - 3.429

Switch on-resistance over 0.4 to 1.4 V

.. list-table::
   :header-rows: 1

   * - Crossing
     - multiplexer (kOhm)
     - capacitor set (kOhm)
   * - ss_cold_rc_typ
     - 27.28
     - 3.313
   * - ff_hot_1v62
     - 7.808
     - 0.9899
   * - ss_hot_1v62
     - 13.41
     - 1.554
   * - ff_cold_1v98
     - 4.95
     - 0.578
   * - sf_typ
     - 9.069
     - 1.07
   * - fs_typ
     - 8.098
     - 0.9014
   * - ss_cold_rc_low
     - 27.28
     - 3.313
   * - ff_hot_rc_high
     - 5.379
     - 0.6817

Bias start-up

.. list-table::
   :header-rows: 1

   * - Crossing
     - time (us)
     - IBOTA (uA)
   * - ss_cold_rc_typ
     - 0.6546
     - 4.242
   * - ff_hot_1v62
     - 0.4115
     - 5.896
   * - ss_hot_1v62
     - 0.5065
     - 6.281
   * - ff_cold_1v98
     - 0.2863
     - 4.227
   * - sf_typ
     - 0.4186
     - 5.077
   * - fs_typ
     - 0.3811
     - 5.104
   * - ss_cold_rc_low
     - 0.6202
     - 5.305
   * - ff_hot_rc_high
     - 0.2035
     - 5.146

Power-down supply current

.. list-table::
   :header-rows: 1

   * - Crossing
     - current (uA)
   * - ss_cold_rc_typ
     - 0.003457
   * - ff_hot_1v62
     - 0.2392
   * - ss_hot_1v62
     - 0.009103
   * - ff_cold_1v98
     - 0.006646
   * - sf_typ
     - 0.004993
   * - fs_typ
     - 0.004674
   * - ss_cold_rc_low
     - 0.003457
   * - ff_hot_rc_high
     - 0.3663

Least drain-source margin of the second-stage and cascode devices, and the open-loop gain, with a 0.8 V residue at VCM - 30 mV, VCM and VCM + 30 mV (schematic)

.. list-table::
   :header-rows: 1

   * - Crossing
     - margin at -30 mV (mV)
     - margin at VCM (mV)
     - margin at +30 mV (mV)
     - gain at -30 mV (dB)
     - gain at VCM (dB)
     - gain at +30 mV (dB)
   * - ss_cold
     - 217.1
     - 187
     - 156.9
     - 112.9
     - 112.7
     - 112.2
   * - ff_hot
     - 157.4
     - 157.2
     - 156.9
     - 93.33
     - 95.28
     - 96.89
   * - ff_hot_1v62
     - 102.7
     - 100.2
     - 70.1
     - 95.16
     - 94.6
     - 92.91

Codes of eight held inputs at the centres of codes 40 to 980, nominal devices

.. list-table::
   :header-rows: 1

   * - Crossing
     - at 40
     - at 170
     - at 300
     - at 430
     - at 560
     - at 690
     - at 820
     - at 980
     - common mode at the strobe (mV)
   * - ff_hot_1v62
     - 40
     - 170
     - 300
     - 430
     - 560
     - 690
     - 820
     - 980
     - -7.962
   * - ss_hot_1v62
     - 40
     - 170
     - 300
     - 430
     - 560
     - 690
     - 820
     - 980
     - 17.3

