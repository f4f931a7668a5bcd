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

   make crossings CROSSING_JOBS=4

which calls ``signoff sim crossings/cyclic_adc.toml settle loop gain
comparator switch startup pd`` at the eight crossings. The run was made at
commit 7218c4c, where the settle, gain and loop benches simulate the
amplifier as extracted from its layout (capacitance only), the comparator
latches carry their 20 fF node capacitors, and the comparator bench bisects
both thresholds at six common modes from 0.85 to 1.15 V. The tables were
written by ``scripts/crossings_tables.tcl`` from the run's log; the low
thresholds are the high ones with the opposite sign to within 0.03 mV, so
two of them stand for all.

Every block works at every crossing, and every row that these benches serve
is met with margin. The smallest margins are the common-mode phase margin
(70.1 degrees against 60, at ss_cold_rc_low, where low capacitors raise the
unity-gain frequency) and the settling time (0.409 us against 1.2 us, at
ff_hot_rc_high). The comparator thresholds stay between 167.9 and 222.4 mV
from 0.85 to 1.15 V common mode, inside the redundancy of +/-200 mV about
the ideal 200 mV, and the slowest decision is 6.45 ns at ss_cold_rc_typ. The
multiplexer gate of the comparator reaches 27 kOhm at ss and -40 C, where it
drives only the input pair's gates. No block was mended and no row was added
for a crossing.

3 Figures
=========

Settling to 0.8 mV after a 0.8 V step

.. list-table::
   :header-rows: 1

   * - Crossing
     - time (us)
     - slew 20 to 80% (V/us)
   * - ss_cold_rc_typ
     - 0.3227
     - 4.936
   * - ff_hot_1v62
     - 0.3372
     - 6.869
   * - ss_hot_1v62
     - 0.3068
     - 7.364
   * - ff_cold_1v98
     - 0.3261
     - 5.364
   * - sf_typ
     - 0.307
     - 6.213
   * - fs_typ
     - 0.3372
     - 6.293
   * - ss_cold_rc_low
     - 0.2357
     - 6.796
   * - ff_hot_rc_high
     - 0.4093
     - 5.617

Open-loop gain

.. list-table::
   :header-rows: 1

   * - Crossing
     - DC gain (dB)
     - GBW (MHz)
     - supply (uA)
   * - ss_cold_rc_typ
     - 111.5
     - 8.488
     - 50.67
   * - ff_hot_1v62
     - 100.8
     - 7.789
     - 73.16
   * - ss_hot_1v62
     - 102.2
     - 8.605
     - 77.47
   * - ff_cold_1v98
     - 108.4
     - 8.334
     - 52.9
   * - sf_typ
     - 108.7
     - 8.681
     - 62.81
   * - fs_typ
     - 108.9
     - 7.838
     - 63.37
   * - ss_cold_rc_low
     - 111.5
     - 11.49
     - 63.28
   * - ff_hot_rc_high
     - 102.6
     - 6.387
     - 65.51

Loop phase margins at the MDAC feedback factor

.. list-table::
   :header-rows: 1

   * - Crossing
     - differential (deg)
     - unity gain (MHz)
     - common mode (deg)
   * - ss_cold_rc_typ
     - 87.63
     - 3.749
     - 71.99
   * - ff_hot_1v62
     - 88.04
     - 3.386
     - 73.69
   * - ss_hot_1v62
     - 87.55
     - 3.731
     - 71.25
   * - ff_cold_1v98
     - 88.55
     - 3.683
     - 75.49
   * - sf_typ
     - 88.38
     - 3.823
     - 73.11
   * - fs_typ
     - 88.41
     - 3.438
     - 75.09
   * - ss_cold_rc_low
     - 87.13
     - 4.98
     - 70.09
   * - ff_hot_rc_high
     - 88.41
     - 2.824
     - 75.67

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
     - 0.001548
   * - ff_hot_1v62
     - 0.05868
   * - ss_hot_1v62
     - 0.005682
   * - ff_cold_1v98
     - 0.01099
   * - sf_typ
     - 0.002544
   * - fs_typ
     - 0.003163
   * - ss_cold_rc_low
     - 0.001548
   * - ff_hot_rc_high
     - 0.09492

