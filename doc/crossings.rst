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

The figures below come from one run of the schematic netlists with the
command

::

   make crossings CROSSING_JOBS=2

which calls ``signoff sim crossings/cyclic_adc.toml settle loop gain
comparator switch startup pd`` at the eight crossings. The run was made at
the commit that added this file, before the amplifier was drawn. The tables
were written by ``scripts/crossings_tables.tcl`` from the run's log.

Every block works at every crossing, and every row that these benches serve
is met with margin. The smallest margins are the common-mode phase margin
(67.2 degrees against 60, at ss_cold_rc_low, where low capacitors raise the
unity-gain frequency) and the settling time (0.374 us against 1.2 us, at
ff_hot_rc_high). The multiplexer gate of the comparator reaches 27 kOhm at
ss and -40 C, where it drives only the input pair's gates. No block was
mended and no row was added for a crossing.

3 Figures
=========

Settling to 0.8 mV after a 0.8 V step

.. list-table::
   :header-rows: 1

   * - Crossing
     - time (us)
     - slew 20 to 80% (V/us)
   * - ss_cold_rc_typ
     - 0.3117
     - 5.691
   * - ff_hot_1v62
     - 0.3091
     - 7.199
   * - ss_hot_1v62
     - 0.2826
     - 7.89
   * - ff_cold_1v98
     - 0.3059
     - 6.055
   * - sf_typ
     - 0.2857
     - 7.2
   * - fs_typ
     - 0.3132
     - 6.825
   * - ss_cold_rc_low
     - 0.2306
     - 7.876
   * - ff_hot_rc_high
     - 0.3743
     - 5.898

Open-loop gain

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain (dB)
     - GBW (MHz)
     - supply (uA)
   * - ss_cold_rc_typ
     - 111.5
     - 8.915
     - 50.72
   * - ff_hot_1v62
     - 100.7
     - 8.207
     - 73.12
   * - ss_hot_1v62
     - 102.1
     - 9.039
     - 77.52
   * - ff_cold_1v98
     - 108.5
     - 8.765
     - 52.85
   * - sf_typ
     - 108.7
     - 9.157
     - 63.02
   * - fs_typ
     - 108.9
     - 8.258
     - 63.16
   * - ss_cold_rc_low
     - 111.5
     - 12.07
     - 63.33
   * - ff_hot_rc_high
     - 102.6
     - 6.748
     - 65.47

Loop phase margins at the MDAC feedback factor

.. list-table::
   :header-rows: 1

   * - Crossing
     - differential (deg)
     - unity gain (MHz)
     - common mode (deg)
   * - ss_cold_rc_typ
     - 88.25
     - 4.124
     - 69.63
   * - ff_hot_1v62
     - 88.52
     - 3.719
     - 71.55
   * - ss_hot_1v62
     - 88.08
     - 4.098
     - 68.72
   * - ff_cold_1v98
     - 89.03
     - 4.044
     - 73.42
   * - sf_typ
     - 88.9
     - 4.21
     - 71.39
   * - fs_typ
     - 88.84
     - 3.767
     - 72.22
   * - ss_cold_rc_low
     - 87.84
     - 5.498
     - 67.19
   * - ff_hot_rc_high
     - 88.82
     - 3.095
     - 74.1

Comparator thresholds and decision time

.. list-table::
   :header-rows: 1

   * - Crossing
     - high at 0.85 V (mV)
     - high at 0.95 V (mV)
     - low at 0.85 V (mV)
     - decision (ns)
   * - ss_cold_rc_typ
     - 220.1
     - 185.8
     - -220.1
     - 4.242
   * - ff_hot_1v62
     - 208.4
     - 199.1
     - -208.4
     - 1.932
   * - ss_hot_1v62
     - 215.2
     - 194.9
     - -215.2
     - 3.093
   * - ff_cold_1v98
     - 205.5
     - 196
     - -205.5
     - 2.02
   * - sf_typ
     - 207.5
     - 197.1
     - -207.5
     - 2.177
   * - fs_typ
     - 212.7
     - 194.9
     - -212.7
     - 3.182
   * - ss_cold_rc_low
     - 223
     - 184.4
     - -223.1
     - 3.555
   * - ff_hot_rc_high
     - 204.5
     - 196.4
     - -204.5
     - 2.04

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
     - 0.001528
   * - ff_hot_1v62
     - 0.05939
   * - ss_hot_1v62
     - 0.005479
   * - ff_cold_1v98
     - 0.004703
   * - sf_typ
     - 0.002546
   * - fs_typ
     - 0.002778
   * - ss_cold_rc_low
     - 0.001532
   * - ff_hot_rc_high
     - 0.09647

