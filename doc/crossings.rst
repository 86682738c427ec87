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
5464836 (2026-12-26), with ota_core extracted (its parallel fingers
folded, design failures, section 44) and the other cells as schematics.
The settle and wake benches judge each sample against the end of its
own amplify phase, the settle bench for both signs of the step, and the
wake column gives the worse of the wake bench's two releases. Failures
are marked.

.. list-table::
   :header-rows: 1

   * - Point
     - Settle, gain 2 (%)
     - OTA gain (dB)
     - Phase margin DM / CM (deg)
     - Wake error (%)
     - Line time constants, tail / sink (us)
   * - tt_1v62_85
     - 0.020
     - 66.9
     - 81.2 / 113.3
     - 0.023
     - 3.9 / 13.7
   * - ss_1v62_27
     - 0.016
     - 67.0
     - 79.6 / 111.8
     - 0.019
     - 4.0 / 21.5
   * - ss_1v62_85_low
     - 0.019
     - 66.8
     - 80.0 / 118.5
     - 0.023
     - 3.0 / 9.0
   * - ff_1v62_85
     - 0.019
     - 67.3
     - 80.9 / 115.8
     - 0.018
     - 3.6 / 9.1
   * - ff_1v62_m20
     - 0.002
     - 67.7
     - 78.7 / 118.1
     - 0.010
     - 3.6 / 7.5
   * - ff_1v98_m20
     - 0.012
     - 70.0
     - 78.6 / 111.4
     - 0.007
     - 3.5 / 6.6

The wake time is 1.977 us at every point. Settling at gain 8 (a stretch
row) is 0.29 to 2.9%.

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
     - 85.5
     - 99.1
     - 130.9, fails

The input common-mode runs are given below (settling error at 80 ns,
the worse of the two signs, and the tail's Vds at that instant).

.. list-table::
   :header-rows: 1

   * - Corner, gain
     - vcm - 0.1 V
     - vcm + 0.1 V
   * - slow, 1
     - no figure, fails: the transient stopped at 0.64 us
     - 0.0076%, 263 mV
   * - slow, 2
     - 0.0089%, 384 mV
     - 0.0061%, 260 mV
   * - slow_hot, 1
     - 0.011%, 460 mV
     - 0.021%, 313 mV
   * - slow_hot, 2
     - 0.049%, 439 mV
     - 0.059%, fails, 312 mV

3 Failures
==========

Each failure is on the pending list with its figure.

Against the end of its own amplify phase, the first sample after a wake
now meets 0.05% at every point, with 0.023% at worst (tt_1v62_85 and
ss_1v62_85_low). It is not judged against the settled output that the
wake_error row names. On the run of commit 7093139 it failed at 1.62 V
and 85 C for every process, on a bench that held the first sample
against a later sample. Since then the bench judges it against the end
of its own amplify phase, and the wake boost of design failures,
section 42, was added; which of the two closed the case was not run
apart.

Noise fails where kT/C is high. At ss_1v62_85_low the 10% lower
sampling capacitance gives 85.5 uV of kT/C, which leaves 81 uV for the
OTA against its 99 uV. At tt_1v62_85 the OTA gives 92.9 uV against the
86 uV that remains. The OTA noise would have to fall by about 20%
with the same settling, which the attempts of design failures, sections
13 and 17, did not reach.

At slow_hot, gain 2, an input common mode 0.1 V above vcm settles to
0.059% for the worse sign, against 0.053% for the nominal row there,
which misses too (settling margin at slow_hot is the next piece of
work).

At slow, gain 1, with the input common mode 0.1 V below vcm, the
transient stopped at 0.64 us: a Newton guess drove the log(cosh) charge
of a kick varactor out of range, and the time step fell below ngspice's
least. The run gives no figure, so that case is open on the pending
list with the input common-mode row.
