.. ------------------------------------------------------------------
.. crossings.rst  shortest benches between the locked corners
.. ------------------------------------------------------------------

==============================
noasettle-pga crossing results
==============================

1 Points and benches
====================

The four locked corners are typical, slow (ss, 1.62 V, -20 C), slow_hot
(ss, 1.62 V, 85 C) and fast (ff, 1.98 V, 85 C). ``make crossings`` runs
each block's shortest bench at the points between them, which
crossings/crossings.toml adds as corners. The points are listed below.

.. list-table::
   :header-rows: 1

   * - Point
     - Process, supply, temperature, passives
     - Reason
   * - tt_1v62_85
     - tt, 1.62 V, 85 C, typical
     - low supply when warm (R13)
   * - ss_1v62_27
     - ss, 1.62 V, 27 C, high
     - between slow and slow_hot
   * - ss_1v62_85_low
     - ss, 1.62 V, 85 C, low
     - kT/C and settling with low capacitors (R16)
   * - ff_1v62_85
     - ff, 1.62 V, 85 C, low
     - fast and hot at low supply
   * - ff_1v62_m20
     - ff, 1.62 V, -20 C, low
     - fast and cold at low supply
   * - ff_1v98_m20
     - ff, 1.98 V, -20 C, low
     - fast and cold, and passives low when cold (R11)

The blocks are judged by these benches: settle (switches and cap_array,
gains 2 and 8), ota_dc (ota_core), stability (ota_core and cmfb), wake
(bias_gen with the sequencer) and line_tau (the two kicked lines of
bias_gen and ota_core). noise runs at tt_1v62_85 and ss_1v62_85_low, and
settle_cm runs at slow and slow_hot with the input common mode at
vcm - 0.1 V and vcm + 0.1 V, at gains 1 and 2 (R8).

2 Results
=========

Every figure below comes from one run of ``make crossings`` on commit
7093139 (2026-12-25), with ota_core extracted and the other cells as
schematics. Failures are marked.

.. list-table::
   :header-rows: 1

   * - Point
     - Settle, gain 2 (%)
     - OTA gain (dB)
     - Phase margin DM / CM (deg)
     - Wake error (%)
     - Line time constants, tail / sink (us)
   * - tt_1v62_85
     - 0.024
     - 66.9
     - 81.2 / 113.3
     - 0.066, fails
     - 3.8 / 12.7
   * - ss_1v62_27
     - 0.012
     - 67.0
     - 79.6 / 111.8
     - 0.011
     - 3.8 / 18.0
   * - ss_1v62_85_low
     - 0.026
     - 66.8
     - 80.1 / 118.5
     - 0.052, fails
     - 2.9 / 8.1
   * - ff_1v62_85
     - 0.026
     - 67.3
     - 80.9 / 115.8
     - 0.117, fails
     - 3.5 / 8.6
   * - ff_1v62_m20
     - 0.002
     - 67.6
     - 78.7 / 118.1
     - 0.044
     - 3.3 / 7.0
   * - ff_1v98_m20
     - 0.009
     - 69.9
     - 78.6 / 111.4
     - 0.039
     - 3.3 / 6.3

The wake time is 1.977 us at every point. Settling at gain 8 (a stretch
row) is 0.28 to 2.6%.

The noise estimate at the two noise points is given below.

.. list-table::
   :header-rows: 1

   * - Point
     - kT/C (uV)
     - OTA (uV)
     - Total (uV)
   * - tt_1v62_85
     - 78.8
     - 92.9
     - 121.8, fails
   * - ss_1v62_85_low
     - 85.6
     - 99.2
     - 131.0, fails

The input common-mode runs are given below (settling error at 80 ns and
the tail's Vds at that instant).

.. list-table::
   :header-rows: 1

   * - Corner, gain
     - vcm - 0.1 V
     - vcm + 0.1 V
   * - slow, 1
     - 0.0008%, 408 mV
     - 0.0007%, 263 mV
   * - slow, 2
     - 0.0039%, 384 mV
     - 0.0011%, 259 mV
   * - slow_hot, 1
     - 0.0017%, 459 mV
     - 0.0079%, 311 mV
   * - slow_hot, 2
     - 0.043%, 437 mV
     - 0.056%, fails, 310 mV

3 Failures
==========

Each failure is on the pending list with its figure.

The first sample after a wake fails at low supply when warm for every
process (tt, ff and ss with low passives). It is the same mechanism as
in design failures, section 23: hold drags vcmi with the OTA's
imbalance, and the output common mode relaxes over the first cycles
after ready. The structural fix is a common-mode feedback that runs
during hold.

Noise fails where kT/C is high. At ss_1v62_85_low the 10% lower
sampling capacitance gives 85.6 uV of kT/C, which leaves 81 uV for the
OTA against its 99 uV. At tt_1v62_85 the OTA gives 92.9 uV against the
86 uV that remains. The OTA noise would have to fall by about 20%
with the same settling, which the attempts of design failures, sections
13 and 17, did not reach.

At slow_hot, gain 2, an input common mode 0.1 V above vcm settles to
0.056%. Raising vsum to 2/3 of avdd (design failures, section 22) moved
it from 0.076%, and the remaining miss follows the nominal row's
0.049% there.
