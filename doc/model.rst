.. ------------------------------------------------------------------
.. model.rst  real-number model of the stage
.. ------------------------------------------------------------------

==================================
noasettle-pga real-number model
==================================

1 Design
========

model/pga_model.sv is a real-number SystemVerilog model of the stage for
system and logic simulation. It has the pins of the stage that carry a
signal or a control from the sequencer, and runs under Icarus Verilog and
Verilator. Its figures come from a table of one corner, written by the
model bench from block simulations of the transistors at that corner.

In the sampling phase the differential input is taken on the sampling
capacitance C_s, with the sampled kT/C noise of C_s and the summing-node
capacitance C_p, and the output is reset. In amplify the stage follows
three equations, with the OTA's differential input vx, the differential
current i after the folding pole and the differential output v:

.. code-block:: none

   vx       = beta (G vs - v)
   di/dt    = wp (I_slew tanh(gm vx / I_slew) - i)
   C_L dv/dt = i - gm e(v)

G is 1, 2, 4 or 8 from gs1 and gs0, and beta, gm, I_slew, wp and C_L are
those of that gain at its kicked bias. e(v) is the integral of 1/A(v)
from zero to v, where A(v) is the OTA's incremental gain against the
differential output, so the settled output carries the static gain error
of finite gain. The folding pole wp and the unity-gain frequency wu of
the two-pole loop wu / s / (1 + s / wp) are chosen to meet the measured
crossover wc and phase margin pm:

.. code-block:: none

   wp  = wc / tan(90 deg - pm)
   wu  = wc sqrt(1 + (wc / wp)^2)
   C_L = beta gm / wu

The output is integrated with a fixed 0.1 ns Runge-Kutta step from the
start of each amplify phase. In power-down both outputs are at 0 V, and
while hold is high they sit at the common mode with no difference.

2 Parameter table
=================

The table is a text file of name and value lines. The entries are listed
below, with the block simulation of the model bench (benches/model.py)
that gives each.

.. list-table::
   :header-rows: 1

   * - Entry
     - Meaning
     - Taken from
   * - vcm
     - Output common mode, V
     - the settle step, 80 ns into amplify
   * - temp_c
     - Temperature, C
     - the corner
   * - c_sample, c_parasitic
     - C_s and C_p of one side, F
     - AC current into a copy of the capacitor array, and the gain-2
       feedback factor
   * - fc_gN, pm_gN
     - Loop crossover, Hz, and phase margin, degrees, at gain N
     - loop gain by Tian's method, loop broken at the OTA inputs
   * - beta_gN
     - Feedback factor at gain N
     - summing nodes against outputs in the same AC run
   * - gm_gN
     - OTA transconductance, S (differential current per differential
       input)
     - AC current into shorted outputs at 1 MHz
   * - slew_gN
     - Largest differential output current, A
     - operating point with the pair steered by 0.3 V a side, outputs
       held at their settled levels
   * - gain_m800 to gain_p800
     - OTA incremental gain at -0.8, -0.5, 0, 0.5 and 0.8 V of
       differential output
     - servo points at 1 Hz, as in the OTA gain bench

Every gain is taken at its kicked bias. For gain 2 the kicked lines are
held at the levels that the settle step shows in its judged amplify
phase, and for the other gains at the levels of a settled transient of
their own.

3 Comparison with the transistors
=================================

The model bench runs the settle bench's step at gain 2 on the
transistors (ota_core extracted, the other cells as schematics) and on
the model with its noise off, and prints agree_pct, the difference of
the two errors 80 ns into amplify as a share of the step. The
specification's limit is 0.02%. The same bench runs a coherent record of
1,024 samples of a 1.0 Vpp output sine at gain 2 with kT/C on, and
prints sndr_db. ``make model-check`` runs the bench at one corner.

In the CI run of commit e93e2e7 the two errors agreed within 0.0042%
at typical, 0.00009% at slow, 0.0152% at slow_hot and 0.0060% at fast,
and the model's SNDR was 67.6 to 70.2 dB over the four corners.

The settle step is judged 1.3 us after byp opens, while both kicked lines
still sit above their periodic levels (design failures, section 24), so
the gain-2 entries describe the stage shortly after a wake and the other
gains' entries the stage well into a burst. The model is compared with
the transistors at gain 2 only. At gain 8 it reads about 2.7% low 80 ns
into amplify at typical, where the transistors read 1.09% in the same CI
run (stretch row settle_g8).

The model has no common-mode state. At slow_hot the output common mode
relaxes through the amplify phase, and the slow differential tail that
this leaves through the swing dependence of the gain is not in the
model (design failures, section 29). The model's SNDR holds the sampled
kT/C only, without the OTA's own noise in amplify.
