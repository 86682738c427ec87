.. ------------------------------------------------------------------
.. design_failures.rst  failures met while building the stage
.. ------------------------------------------------------------------

=================================
noasettle-pga design failures
=================================

Each failure below was seen in a simulation of the first cut. The cause
and the fix are given, and the fix is in the design.

1 Gain 2 came out as 8/3
=========================

The first whole-stage run at gain 2 gave 1.064 V for a 0.4 V input. The
decode in the switch generator drove group b from the NAND of gs1 and
gs0 through one inverter too many, so group b was feedback only at
gain 8. The select is now the NAND itself, and the stage bench checks
every gain.

2 Varactor model errors at the operating point
================================================

The kit's cap_var_lvt model evaluates log(cosh(x)) and prints
``out of range for cosh`` when gmin or source stepping drives a line
node far from its answer. The sign-off tool voids a run with any such
line. Transient benches therefore start from a supply ramp with ``uic``
and need no operating point. AC benches set nodes on both kicked lines
so the operating point converges directly.

3 Bias generator with a zero-current state
============================================

Started from a ramp, the stage drew 68 uA and gave no output. The NMOS
reference cascode and the bp1 branch cascode both needed bn1, which came
from the PMOS branch that needed bp1. The reference and its PMOS copies
now hang on iref alone, and the cascode bias follows from them.

4 Bias too slow for the wake budget
====================================

The folding sources (L = 3 um for flicker) put about 38 pF on bp1 once
vctl is held to it, and the sinks and tail put about 14 pF on the lines.
From 10 uA branches bp1 was still 0.3 V off 0.9 us after en. Three
changes fixed it. The lines now have their own reference node nl, fed
80 uA. The bp1 branch runs at 40 uA. A boost of about 150 uA runs for
about 0.2 us after en rises. Note 16 later raised the branch to 80 uA
and the boost to about 0.3 us.

5 Boost error frozen onto the lines
====================================

A boost that ran for as long as byp was closed left bp1 70 mV off its
final level when byp opened. The lines and vctl then kept that error
through their 1 us time constants, and the first sample after ready was
0.6% off. The boost is now a one-shot from a res_high_po and MIM delay,
and it ends well before byp opens.

6 Sinks light against the sources
==================================

The line reference ran with Vds equal to Vgs while the sinks sit at
0.28 V, so the sinks carried about 5% less than their share. The output
common mode then started 0.18 V high after hold. The line reference
now has a low-voltage cascode from bn1, which matches the sinks' Vds.

7 Slow settling at gain 8
==========================

At gain 8 the feedback factor is about 0.1, and with the gain-2 kick the
error 80 ns into amplify was 4.2%. The gain-8 kick capacitors are now
three times larger and the gain-4 ones twice, which gives 1.5%. The
stretch row for gain 8 stays unmet.

8 Settle bench without a sampling phase
========================================

The first clock schedule for the settle bench dropped p1 in its last
cycle, so the stretched amplify phase had nothing sampled before it.
The schedule now keeps the sampling phase and stretches only p2 and p2d.

9 Gain error at the slow corner
================================

At ss, -20 C and 1.62 V the stage gave 0.751 V for 0.8 V, and the OTA
still had 69 dB at that swing. A standard transmission gate at vcm
measured 31 kOhm there, because the PMOS was off and the NMOS barely on,
so the bottom plates never finished sampling. Every analog gate in the
switches and the CMFB now uses lvt devices at twice the width, which
gives about 2 kOhm at the same point.

10 Slow common-mode recovery
=============================

With half the folding sources on vctl, the control node carried about
18 pF against 0.4 pF of sensing capacitance, so the output common mode
took about five cycles to recover after hold. The CMFB now drives four of
the nineteen source units, and its capacitors are split 0.15 pF and
0.15 pF. A first try put that share at L = 1 um, but its current at the
bp1 preset then differed from the L = 3 um reference by about 90 uA at
slow. The share is back at L = 3 um.

11 vcm dragged during hold
===========================

While hold ties the outputs to vcm, any imbalance of the OTA flows into
the vcm divider. At slow the kicked lines reach their level last, and vcm
rose to 1.5 V, so the CMFB capacitors were preset about 0.45 V wrong and
the first sample after ready was 0.37% off. The bn1 branch now runs at
30 uA, and the sequencer holds the bias for four cycles (N_BIAS = 4), not
three. The worst wake is then 1.78 us.

12 Power-down leakage of minimum-length PMOS
=============================================

The first power-down figure at the fast corner was 3.2 uA against 1 uA.
Nearly all of it came from the logic of the switches. A standard PMOS at
L = 0.15 um leaks about 50 nA per um of width at ff and 85 C, against a
few pA/um at L = 0.25 um. Every standard PMOS in the logic, the pulls
and the bypass gates is now 0.25 um long. Power-down current at the fast
corner then fell to a few nA, which left room for the vcm keep-alive
string (about 0.4 uA).

13 Noise above the limit
=========================

The first cut gave 126.9 uV at typical and 136.6 uV at slow 85 C. The OTA
thermal term was 99 uV, not the 56 uV budgeted, because the sinks and
sources have about 3.4 times the gm of an input device (n_f near 3.4),
and the sinks alone gave 49% of the noise. Three attempts were recorded
at slow 85 C, each with the settle bench at every corner:

.. list-table::
   :header-rows: 1

   * - Gain-2 kick (um per half, tail and sink)
     - Output capacitors
     - Noise, typical / slow 85 C (uV)
     - Result
   * - 8 and 8
     - 1.5 pF
     - 126.9 / 136.6
     - first cut
   * - 48 and 48
     - 2.5 pF
     - 112.8 / 123.1
     - tail at about twice its DC current in amplify, above the folding
       sources, and settling at fast 0.049%
   * - 16 and 12
     - 3.0 pF
     - 112.5 / 119.9
     - noise met, but settling at slow 0.079%
   * - 16 and 12
     - 2.5 pF
     - 115.9 / 124.2
     - kept: settling 0.008%, 0.025% and 0.0065% at typical, slow and fast

The kept design met the typical row and missed the slow 85 C row by
4 uV. Section 17 gives the fourth attempt, which solves noise, settling
and headroom at slow_hot in one budget and meets the row.

14 Benches held for fewer cycles than the sequencer
=====================================================

After the sequencer's bias interval grew to four cycles, the settle bench
still released hold after three. At slow the bias was not yet up, vcm was
dragged to 1.3 V, and settling read 0.03 to 0.08% for reasons the stage
never meets in use. Every bench without the sequencer now holds for four
cycles, as the sequencer does.

15 Gain 8 slowed by the noise capacitance
==========================================

With 2.5 pF on each output the first sample after ready at gain 8 was
5 to 6% short at 80 ns, and the function row failed at typical and slow.
The output capacitance serves only gains 1 and 2 (phase margin and noise
bandwidth). It is now 1.5 pF fixed and 1 pF whose bottom plate an NMOS
switch grounds at gains 1 and 2 only. Function is back near 2 to 3% at
every corner.

16 Lines opened on a bias still settling
=========================================

The THD run printed a line drift over its 64-cycle record of 3% of the
sink line's kick (0.49 mV of 15.6 mV at typical), against the review's
1%. A run at typical that printed bp1, bn1 and the line reference nl
every 50 ns showed the cause: the boost left bp1 about 2 mV below its
level, and with 38 pF on a 40 uA diode bp1 crept back with a time
constant near 150 ns. When byp opened at 1 us, nl was still 0.9 mV
above its final level, and both lines then took that error away through
their 3 to 4 us time constants. The bp1 branch now runs at 80 uA (twice
the gm on the same node) and the boost one-shot lasts about 0.3 us
(450 kOhm with 1 pF), so nl is within 0.05 mV of its final level when
byp opens. In the same run the sink line then moves 0.03 mV over the
record. The active current grows from 0.608 to 0.645 mA.

This closes the drift at typical (0.2% of the kick) and fast (0.6%), but
not at slow, where the CI run gives 2.3% on the tail line and 2.5% on
the sink line, nor over the mismatch samples at typical (up to 1.9%). At
slow bp1 is still 0.4 mV off when byp opens, and the tail line shows a
second, slower component of about 0.75 mV. Under mismatch the a and b
halves of a kick capacitor differ, so the line opens off its periodic
level by a share of the half kick. The check stays on the pending list.

17 Slow and warm: settling, headroom and noise (attempt 4)
===========================================================

At ss, 1.62 V and 85 C (the slow_hot corner) the first whole stage
settled to 0.19% at 80 ns. The weak-inversion pair's gm falls as 1/T from
the fixed reference, and at the 0.41 V low output the NMOS cascode had
Vds 122 mV against Vds,sat 166 mV, while the sink kept 288 mV against
146 mV. Noise at the same corner was 124.4 uV.

The budget was written at slow_hot before sizes changed. The load seen
by the OTA at gain 2 is the 1 pF ADC load, the output capacitors
(1.5 pF fixed and the switched capacitor), about 0.3 pF of CMFB and the
feedback network (about 0.6 pF), with the MIMs 10% high. Each
output-stack device gets Vds,sat of at most 0.17 V, and the 0.41 V
low output leaves about 0.13 V of margin for the two devices of a side
together. OTA noise may take about 96 uV beside 72.6 uV of kT/C.

The changes of attempt 4 are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Tail, 10 um units of the line reference
     - 100 uA
     - 160 uA
   * - Folding sources per side
     - 190 uA
     - 310 uA, 1.2 times the largest amplify tail (fast, gain 2)
   * - Sinks per side
     - 140 uA, Vds,sat 0.146 V
     - 235 uA at a lower width per unit, Vds,sat 0.17 V at slow_hot
   * - PMOS cascodes
     - 120/0.5 um
     - 312/0.6 um
   * - NMOS cascodes
     - 60/1 um
     - 240/1 um
   * - Switched output capacitor (gains 1 and 2)
     - 1 pF
     - 2 pF
   * - Gain-1 kick
     - lowers the tail
     - raises the tail (section 20)

At slow_hot, gain 2, the settle bench now gives 0.033% and the noise
bench 117.5 uV (kT/C 72.8 uV, OTA 92.8 uV). The higher Vds,sat of the
sinks lowers their gm per current, and the second picofarad narrows
the noise bandwidth. The pair's gm in the amplify-phase operating point
of the ota_dc bench is 1.56 mS per device at slow_hot, below the 2 mS of
the review's estimate, and the settle row still holds with the
measured kick. The active current rises from 0.645 to about 0.9 mA.
The figures are from ``signoff sim`` runs of the settle, noise and
ota_dc benches at slow_hot on the schematic netlists of this commit.

18 DC gain lost at Vds,sat + 45 mV
===================================

The first re-balance put the sources and sinks 45 mV above Vds,sat at
slow_hot, as the plan asked. Settling at slow_hot improved to 0.004%,
but the OTA gain fell to 59.5 dB at slow and 62 dB at typical. An
operating-point run showed a source gds of 112 uS and a sink gds of
120 uS at 260 and 210 uA, so the output resistance of each side was
set by devices at the edge of saturation. The weak diodes that set bp2
and bn1 now give the sources and sinks about 90 mV above Vds,sat at
slow_hot, the cascodes are wider so that they keep about 35 mV at the
0.41 V and 1.21 V outputs, and the PMOS cascodes are 0.6 um long. The
gain is 67.4 dB at slow_hot and 69.3 dB at typical, and settling at
slow_hot is 0.033%. Gain and settling at slow_hot now share the 0.13 V
of margin, and neither has much left.

19 First sample after wake pulled by the hold
==============================================

With the new currents the first sample after ready at slow was 0.05 to
0.3% off, while the settle bench at the same corner gave 0.001%. Node
prints every 50 ns showed the cause. While hold ties the outputs to
vcmi, any imbalance between the sources and the sinks plus the tail
flows into the divider tap, whose Thevenin resistance is 7.5 kOhm.
vcmi sat at 1.2 to 1.5 V instead of 0.81 V when hold fell, and the
output common mode was still 150 mV high in the first amplify phase,
which put the PMOS cascodes into triode. The sinks carried about 4%
less than their share in hold at slow and about 4% more at slow_hot.
The sinks are now 23.5 units, which balances hold at both slow
corners, and the bp2 and bn1 branches carry 20 and 90 uA so the cascode
gates settle first. The wake error is 0.034% at slow and 0.020% at
slow_hot. The hold preset still depends on the ratio of three mirrors,
so the mismatch samples and the crossings must show it.

20 Gain 1 slower with the kick than without
============================================

At typical the stage at gain 1 settled in 59.6 ns with the kick and in
55.1 ns with static kick plates, because the gain-1 kick lowered the
tail for phase margin. The phase margin at gain 1 is 75 degrees or
more, so the kick now raises the tail at gain 1 as at the other gains.
The gain-1 varactors are cross-wired inside ota_core: the tail line's
halves take their plates from the gain-1 drivers that rise in amplify,
and the sink line's from those that fall. ``make cffc`` at typical then
gives 39.3 ns with the kick against 43.5 ns without, and the phase
margin at slow is 77 degrees.


21 Settling slower on the extracted core
=========================================

With the OTA core drawn, the settle bench at slow_hot gave 0.059%
against 0.030% on the schematic. The extraction adds about 450 fF to each
folding node and about 420 fF to each output, where the schematic had
estimated 30 and 40 fF. On the folding nodes most of it was metal2 over
the four source rows, and on the outputs most of it comes from the MIMs
over those rows, whose bottom plates face the outputs. The folding
sources now drain on the middle contact column of each unit and the
folding-node tracks are at minimum width, which takes the folding nodes
to about 345 fF and the folding pole at slow from 168 to 187 MHz. The
gain-2 kick is 24 and 18 um per half, which raises the amplify tail to
about 260 uA at fast, and settling on the extracted core at slow_hot is then
0.048%. Section 22 brought it to 0.041%. Turning the MIMs so that their
bottom plates face avss, or moving them off the source rows, is the next
step, and has not been tried.

22 Input common mode 0.1 V above vcm at slow_hot
=================================================

The crossing run of the settle bench with the input common mode at
vcm + 0.1 V gave 0.076% at slow_hot, gain 2, on the extracted core,
against 0.041% at vcm - 0.1 V. Charge conservation in amplify lowers the
summing nodes by about 68 mV for that input, and the tail kept 216 mV of
Vds against a Vds,sat near 178 mV. vsum now sits at 2/3 of avdd (one
divider unit higher), and the same run gives 0.047% with the tail at
310 mV.

23 First sample after wake against the CMFB speed
==================================================

With ready one cycle after hold, the first sample after a wake was up to
0.3% off at slow, and the cycle-by-cycle error followed the output common
mode. While hold ties the outputs to vcmi, the OTA's imbalance between the
sources and the sinks plus the tail drags vcmi (1.2 to 1.7 V at slow and
fast), and the CMFB capacitors are preset to that level. After hold the
output common mode then relaxes by about half its error per cycle, and
the differential gain moves with it, because the stack has little margin
at 1.62 V. Three changes were kept. Ready now rises two cycles after hold
drops, so the wake takes 1.98 us. The CMFB's refreshed capacitors are
0.22 pF (0.15 pF before), which takes 0.6 of the error each cycle. The
sinks are 23.5 units, which balances hold at both slow corners. The
attempts that were measured, on the extracted core, are listed below.

.. list-table::
   :header-rows: 1

   * - Refreshed capacitor, hold
     - Settle, slow_hot (%)
     - Wake error, worst corner (%)
   * - 0.15 pF
     - 0.041
     - 0.061 (fast)
   * - 0.29 pF
     - 0.061
     - 0.029 (fast)
   * - 0.22 pF
     - 0.049
     - 0.041 (fast)
   * - 0.22 pF, and a 10 kOhm divider on vcmi while byp is closed
     - 0.049
     - 0.053 (slow_hot)
   * - 0.15 pF, and the same divider
     - 0.038
     - 0.071 (slow_hot)

The kept design (0.22 pF, no hold divider) meets both rows with little
margin. A common-mode feedback that keeps running while hold is high,
so that the preset does not depend on the balance of three mirrors, is
the structural fix and has not been built.

24 Model slewing a third slower than the transistors
=====================================================

The first fit of the real-number model took the gain-2 loop at the kicked
bias of the loop bench's own settled transient. Run on the settle step at
typical on the schematic (model bench on commit c7676bd), the model lagged
from the first nanoseconds and read 0.0113% at 80 ns where the transistors
read 0.0010%. The settle bench judges its amplify phase 1.3 us after byp
opens, when both kicked lines still sit about 23 mV above their periodic
level, so the tail carries 247 uA in amplify against 188 uA at the
settled bias. The settle judge now prints the line levels of its judged
phase (tail_amp_v, sink_amp_v), and the model bench takes the gain-2 loop,
its transconductance and slew current at those levels. The model then
read 0.00036% against 0.00099%.

25 Static gain error four times too large at slow_hot
======================================================

The OTA gain bench gives the incremental gain dv/dvx at each output
level, and the first model divided the output by it as if it were the
large-signal ratio. At slow_hot the incremental gain falls to 474 at
0.8 V differential, so the model settled at 0.7966 V where the
transistors settle at 0.7986 V. The model now holds the OTA input at the
integral of 1/A from zero to the output, and settles at 0.798645 V
against 0.798643 V (schematic, slow_hot).

26 Model outputs NaN under Verilator
=====================================

The logic bench, built with Verilator 5.046, read NaN at every sample
with ready high (83 failures), while the model bench under Icarus ran.
Verilator filled only the first element of the assignment pattern that
loaded the five swing gains from function calls, so 1/A of the other
four was infinite. Each element is now set alone.

27 Runge-Kutta unstable with a far folding pole
================================================

A table with a phase margin of 89.9 degrees puts the folding pole at
570 times the crossover, 7 per 0.1 ns step, where the fixed-step
Runge-Kutta integration diverges. The model now takes as many substeps
as keep the pole below 0.5 per substep. The fitted tables of the four
corners need none.

28 Gain against swing astray at the slow corner
================================================

The model's loop bench first measured the gain against swing after its
slew-current points. At slow on the extracted core the servo point at
+0.8 V converged with the output stage off and gave a gain of -132 dB,
and the model settled at 0.447 V. The swing points now run straight
after the kicked-bias point, as in the OTA gain bench, and the model
bench refuses a swing gain more than 40 dB below the gain at zero swing.

29 The output common mode is outside the model
===============================================

At slow_hot the output common mode falls by about 45 mV through each
amplify phase with a time constant near 60 ns, from the reset level
toward the CMFB's balance (schematic, gain 2). Through the swing
dependence of the OTA gain this leaves a slow differential tail, about
0.018% of the step at 80 ns, which the model does not have. It is most
of the disagreement at slow_hot. The model has no common-mode state, and
a sink kick that balances the tail kick, so that the common mode stays
at its reset level, has not been built.

30 Common-mode feedback clocked through hold
=============================================

Revision 2 asks for a hold that only shorts the outputs to each other
and resets the summing nodes to vsum, as phase 1 does, with the CMFB's
clocks running whenever en is high and the vcm pin on vcmi from the
first bias cycle. The first attempt did exactly that. The CMFB's clocks
were taken from p1 and p2 gated by hold or clk_en in switches (the two
together are high exactly while en is), the output tie to vcmi and the
vctl preset were removed from cmfb, and the pin gate in bias_gen closed
on en instead of when byp opens.

Each attempt was judged on a scratch copy of the wake deck in which the
first amplify phase after ready is stretched to 500 ns and the sample
80 ns into it is compared with the end of the phase. The deck also
prints the output common mode at 80 ns against the same instant of the
amplify phase ten cycles later. The attempts were netlists built on
commit c7a0334 and were not committed. All runs used the extracted core
with the other cells as schematics, at gain 2. The design as it stands
gave the figures below in that deck, for the first and the second
release.

.. list-table::
   :header-rows: 1

   * - Corner
     - First sample after ready (%)
     - Common mode against the burst (mV)
   * - slow_hot
     - 0.060, 0.055
     - -33, -21
   * - fast
     - 0.0089, 0.0058
     - -111, -82

Without the preset the first sample at slow_hot was 6.8% off and its
common mode 186 mV low. vctl carries about 5 pF of source gates against
0.37 pF of sensing and refreshed capacitance, so one refresh moves it by
a few tens of millivolts at most. It starts the wake near avdd (1.42 V
at slow_hot). While the sinks and the kicked lines come up after bp1
the outputs sit at the top rail and push it to 1.5 V, and at the judged
sample it was still 0.73 V against its level of 0.50 V. Not kept.

31 Hold capacitors on the refresh
==================================

A second pair of refreshed capacitors (CHP and CHN, 1 pF each) was
joined in parallel with CSP and CSN through gates on hold, so that a
refresh in hold moves about five times the charge. At slow_hot vctl was
then 0.60 V when hold fell, but the first sample was still 0.58% off
with its common mode 201 mV low, and at fast 0.15% off and 377 mV low.
vctl's balance in hold differs from its balance in amplify, and after
hold CSP and CSN alone move the difference at about 10 mV of vctl a
cycle. Not kept.

32 Hold capacitors stretched past hold
=======================================

CHP and CHN then stayed on after hold fell, until an RC stretch in cmfb
ran out (a PMOS charges 1 pF while hold is high, 0.36 MOhm of
res_high_po empties it, and an inverter trips near 0.7 RC). The stretch
ended 343 ns after hold at slow_hot and 236 ns at fast. The first
sample was 0.043% off at slow_hot with its common mode 22 mV high, and
0.027% at fast with it 248 mV low. Not kept, since fast missed both
goals.

33 Larger hold capacitors and a longer stretch
===============================================

With 2 pF in CHP and CHN and 0.47 MOhm in the stretch, the stretch
ended 450 ns after hold at slow_hot and 309 ns at fast. The first
sample was 0.066% off at slow_hot (common mode 51 mV low) and 0.010% at
fast (70 mV high). At fast the capacitors left 9 ns into the second
open amplify phase, in the middle of a transfer. The settle bench on
this design gave 0.0477% at slow_hot and 0.0110% at fast. Not kept.

34 Stretch released in phase 1 only
====================================

A transmission gate on p1 was added between the stretch and the gates
of CHP and CHN, so that the capacitors can only leave in a refresh
phase, and the stretch was set to 0.49 MOhm. The figures are given in
the next table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stretch after hold (ns)
     - First sample (%)
     - Common mode against the burst (mV)
   * - slow_hot
     - 472
     - 0.070
     - -54
   * - slow
     - 492
     - 0.028
     - -134
   * - fast
     - 399
     - 0.0070
     - +8

Fast met the error goal, and its common mode was 8 mV from the burst's
against the goal of 5 mV. The two slow corners met neither goal. At slow_hot vcmi was
19 mV and at slow 25 mV below its level in the burst. Each refresh of
2.2 pF across a large error takes its charge from vcmi, and the 20 pF
on the vcm pin, now on vcmi through the wake, holds that error with a
time constant of about 0.16 us. At slow the stretch also ended 7 ns
before the judged amplify phase. On the rewritten wake bench (release
10 us after power-on with the vcm pin uncharged, then a second release
with the input negative) the first samples were 0.087% and 0.050% off
at slow_hot, with their common mode 77 and 21 mV low, and 0.0055% and
0.0064% at fast, within 7 mV. Not kept.

35 Smaller hold capacitors with the latch
==========================================

The same design with 1 pF in CHP and CHN gave 0.137% at slow_hot
(common mode 115 mV low) and 0.020% at fast (100 mV low). Not kept.

36 Stiffer divider
===================

Section 34's design with the divider's units halved to 1.25 kOhm
(120 uA instead of 60 uA at 1.8 V) brought vcmi at slow_hot within
6 mV of its level in the burst. The first sample was 0.061% off there
and its common mode 29 mV low, no better than the design as it stands.
Not kept.

37 First sample after a cold wake
=================================

The cells keep the hold preset of sections 11 and 23. On the rewritten
wake bench (merged from commit 3dcb973) the design as it stands gave
the figures below, on commit 6813eae.

.. list-table::
   :header-rows: 1

   * - Corner
     - First sample, release 1 and 2 (%)
     - Common mode against the burst (mV)
   * - typical
     - 0.0078, 0.00023
     - -153, -47
   * - slow
     - 0.0028, 0.012
     - -34, +44
   * - slow_hot
     - 0.070, 0.054
     - -99, -18
   * - fast
     - 0.0095, 0.0091
     - -192, -78
   * - ff, 1.62 V, 85 C
     - 0.011, 0.013
     - -106, -63
   * - tt, 1.62 V, 85 C
     - 0.0064, 0.023
     - -104, -42

At slow_hot both releases miss the specification's 0.05%, the first
(10 us after power-on) by more. Typical, slow and fast meet the goal of
0.025%, the two crossings meet 0.05%, and no release meets the
common-mode goal at any corner. The crossing of ss with low passives
was not run. The hold capacitors of sections 31 to 34 move vctl
through the bias cycles, but the common mode reaches the first sample
within a few millivolts only where vctl's balance in the open cycles is
close to the one in hold, which was the case at fast alone. Two steps
have not been tried. A vctl share of fewer source units, or a separate
CMFB input pair in ota_core, would shrink the 5 pF that each refresh
has to move, and a vcm pin on its own divider tap would keep the pin's
charge out of vcmi. The runs of sections 30 to 37 took 14,400 s of
ngspice time.

38 CI time spent at the clock edges
====================================

CI took 272 CPU-minutes (design review, finding R25), against the 170
that it may take, and the THD record was a third of its ngspice time. A cut
of that record to its first six samples (slow, extracted ota_core) spent
69% of its time loading the device models and 6% solving the matrix.
Of the 540 time steps in each clock cycle, about 360 were under 30 ps
long, at the six clock edges, and the other 180 were held to 1 ns by the
step limit that tran takes from its step when no limit is given.

KLU could therefore save little, and its run of the cut was stopped
unfinished. A 10 ns step limit alone saved 16% of the Newton iterations,
but moved the samples by up to 118 uV, because the input is tracked
through 1 kOhm in the sampling phase. A truncation error allowance of 50
(trtol, 7 by default) with a 5 ns limit halved the time of the cut and
moved its samples by at most 19 uV, nearly all of it at the input
frequency. The same allowance, and the 5 ns limit where a transient only
finds line levels, went into the THD, model loop, OTA gain, stability,
noise, active-current and power-down benches. In the bench of the OTA
core alone, the first steps then drove a varactor's log(cosh) charge out
of range at fast and slow_hot, so that bench is unchanged. The figures that
each change moved are in the table below, from runs on the loaded shared
machine, before and after each made together (CPU times there are about
twice those of CI and vary by a third between runs of one deck).

=====================  ==========  =======================  ====================  ========
Bench, corner          Figure      Before                   After                 CPU (s)
=====================  ==========  =======================  ====================  ========
thd, slow              thd_dbc     -71.529 (CI, e93e2e7)    -71.566 (472f2ff)     1003+ to 525
thd, typical           thd_dbc     -89.05 (e93e2e7)         -89.101 (472f2ff)     1003+ to 539
ota_dc, slow_hot       gain_db     66.6027                  66.6056 (9b3c0a7)     161 to 86
stability, slow        pm_dm_deg   77.3866                  77.3877 (8c2fdc3)     294 to 141
noise, slow_hot        vin_uvrms   116.170                  116.169 (6011c4f)     163 to 76
active, typical        i_ma        0.972402                 0.972307 (ab1f833)    363 to 178
powerdown, fast        i_ua        0.367523                 0.367177 (b241881)    333 to 231
model, slow_hot        agree_pct   0.0152354                0.0152354 (293abb9)   546 to 261 (loops)
=====================  ==========  =======================  ====================  ========

The before runs are on commit c7a0334 unless named. The THD runs on the
old deck were stopped by sign-off's 20 minutes after 1003 s of CPU time.
The changed decks also ran without an error at the other corners of
their rows, on commit 293abb9: THD at fast and slow_hot (-97.54 and
-92.38 dBc), the OTA gain bench at typical, slow and fast (68.45, 66.75
and 69.54 dB), the stability bench at typical, fast and slow_hot (80.25,
80.83 and 81.23 degrees, common mode 109.45 degrees at typical), noise
at typical (109.59 uV), and the model loops of gains 1, 4 and 8 at
typical, slow and fast, each deck alone. The THD mismatch samples and
the whole model bench at those three corners were not run.

39 Wake bias still settling when byp opens (attempts 1 to 3)
=============================================================

A scratch deck with the THD bench's stimulus, cut to 6 us and printing
the cycle average of each line against the line reference nl, was run
on the extracted core at commit c7a0334 (typical and slow, gain 2). When
byp opened at 1 us, nl was 1.82 mV (typical) and 2.65 mV (slow) above
the level that it holds in the running stage, and it reached that level
about 0.8 us later. The lines, which open on nl, then sat 1.7 mV
(typical) above it at the start of the THD record, 2.6% of the 65 mV
tail kick and 6.3% of the 19.7 mV sink kick. This was most of the drift
at typical and at slow.

Node prints every 50 ns showed the order of events. nd is charged by
iref alone and reached its level about 0.15 us after en. The one-shot
ended the boost 0.28 us after en, while bp1 was still 0.17 V high, and
bp1 then slewed on the 80 uA of MN1. When nl and bn1 came up, the sinks
pulled the folding nodes down, and the gate-drain capacitance of the
sources and cascodes took bp1 8 mV and bp2 45 mV below their levels at
0.8 us. bp1 recovered with a time constant of about 150 ns. A run with
the one-shot stretched to about 0.5 us showed the other fault of the
old boost: its L = 1 um diode held bp1 40 to 57 mV above the level of
the L = 3 um reference diode.

The boost was rebuilt so that it holds bp1 at its own level and can run
until the bias has settled. The changes are listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Boost diode
     - MPB1, 200/1 um, no cascode
     - MPB1 and MPB1C, two copies of MPR and MPRC (640/3 and 232/0.6 um)
   * - Boost sink
     - MB1, 70/1 um, about 150 uA
     - MB1, two copies of MN1 (224/3 um), 160 uA
   * - Boost switches
     - both on bp1, PMOS driven by boostb and NMOS by boost
     - PMOS MPBS1 (40/0.15 um) between MPB1 and its cascode, NMOS MBS1
       at bp1, and the gates of both copies taken off nd and bp1 (MBG,
       MBZ, MPG, MPU)
   * - nd at wake
     - iref alone
     - CK, 1 pF from en, lifts nd by about 0.5 V
   * - One-shot
     - 450 um of res_high_po, about 0.28 us
     - 900 um, about 0.5 us, two more inverters on the delay output and
       a stronger NAND and inverter, so boostb and boost switch together

Each step was run with the scratch deck to 1.5 us at typical and slow.
The first three rows ran on the drawn core of c7a0334 and the rest on
the core of section 40. The next table gives nl at 1 us, when byp
opens, against the level that it settles to in hold.

.. list-table::
   :header-rows: 1

   * - Run
     - nl at byp, typical (mV)
     - nl at byp, slow (mV)
     - Result
   * - Commit c7a0334
     - +1.82
     - +2.65
     -
   * - Attempt 1: old boost, one-shot about 0.5 us
     - +1.38
     - +2.04
     - not kept
   * - Attempt 2: matched copies with drain switches only
     - +0.62
     - -1.30
     - not kept, nd rose 0.1 us later under the L = 3 um sink, and the
       sink's drain swing pulled nd 30 to 37 mV down when the boost ended
   * - Attempt 2 with CK and the gate switch of MB1
     - +0.78
     - +1.38
     - not kept, bp1 moved 2 to 5 mV at the end of the boost
   * - Attempt 2 with the PMOS copy cut at its gate only
     - -0.92
     - -5.72
     - not kept, the copy kept sourcing until its gate had risen, and
       bp1 rose 19 mV (typical)
   * - Attempt 3: PMOS copy switched above its cascode by boostb
     - +0.02
     - +1.57
     - not kept, at slow the PMOS switch opened first on the slow
       boostb edge, and its drop left the copy near triode
   * - Attempt 3 with an NMOS switch below the cascode
     - +0.94
     - +2.18
     - not kept, the cascode's drain swing took bp2 up 80 mV
   * - Attempt 3 with the PMOS switch one inverter after boost
     - +0.16
     - +0.07
     - not kept, the PMOS copy outlasted the sink and bp1 rose 6.9 mV
       (typical)
   * - Attempt 3 with the squared one-shot edge
     - +0.19
     - +0.26
     - run in the THD bench, section 42

Under the kept boost bp1 is within 0.7 mV of its level from 0.7 us at
slow. At typical the boost ends at about 0.72 us with bp1 still 2.4 mV
low, and the end of the boost moves bp1 by about 6 mV (typical) and
1.3 mV (slow) for 0.1 us. nl is within 0.3 mV of its level when byp
opens, but at slow it is still moving by about 0.3 mV in 25 ns. The boost draws no current once it has ended, and
CK takes a 1 pF load onto en.

40 Kick halves drawn as a common centroid
==========================================

The extraction of c7a0334 already matched the two halves of each kick:
the coupling from each plate to its line differed by less than 0.1%
between a and b. The halves sat side by side (a b), so a gradient
across the kick row still reached them as an offset of the opening
level. Each half is now two units of half the width in the order a b b
a, in the schematic and in the layout, and the two units of a half meet
on a metal3 track below the row. ``make layout`` gives SIGNOFF OPEN with
only the licon.16 tool row (32 markers, one a varactor), LVS passes and
the planted drain swap of the input pair is caught. The core is 5 um
shorter (168.44 x 262.45 um). Two units add one more edge term of the
varactor model each, which makes each kick about 0.6% larger.

41 Tail kick growing after hold
================================

With the bias settled before byp opened (the scratch deck with byp and
hold released at 3 us, commit c7a0334), the sink line opened within
0.05 mV of its periodic level at typical and slow, while the tail line
rose to 1.18 mV (typical) and 0.71 mV (slow) above nl within 0.6 us and
then decayed with its own time constant. That is 1.8% and 1.4% of the
tail kick, and it adds to the drift of the THD record. In the same run
the tail kick grew from 63.6 to 65.3 mV (typical) and from 49.7 to
51.2 mV (slow) over the first four cycles after hold, while the output
common mode settled under the CMFB. In the first amplify phase the tail
node sat at 0.378 V and the output common mode 0.772 V (typical,
attempt 2 above), so the tail device starts near the edge of saturation
and its gate takes more of the kick. Because the line's average must
return to nl, a kick that grows after opening leaves the line high by
half the growth.

The cause is the common-mode preset of hold, which the kick drivers and
the bias cannot correct. A hold that leaves the output common mode at
its running level (design review, finding R23) removes it. Unequal kick
halves could offset it at one corner, but the growth depends on the
corner and on the hold preset, so none were tried.

42 Boost ending after its time at slow_hot (attempt 4)
=======================================================

The THD bench on commit a152805 (boost of section 39, kick row of
section 40, extracted core) gave the drifts below. At slow_hot the
resistor and the MIM of the one-shot are both high, the boost ran about
0.69 us and ended 0.11 us before byp opened, and the end of the boost
left nl 3.8 mV low when byp opened (scratch deck, slow_hot).

CDLY is now charged by MPD, a 14/3 um copy of the sources on bp1, in
place of the resistor from en. The boost then ends about 0.15 us after
bp1 has arrived, at 0.72 us (typical) and 0.74 us (slow_hot), and the
scratch deck gives nl within 0.1 mV of its level when byp opens at both.
The THD bench was run on commit 956e731 at typical, slow_hot and fast.
The slow corner was not run. The table gives each line's drift over the
64-cycle record in percent of its kick.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Tail drift (mV of mV)
     - Tail (%)
     - Sink drift (mV of mV)
     - Sink (%)
     - THD (dBc)
   * - typical
     - a152805
     - -0.745 of 66.50
     - 1.12
     - -0.030 of 20.22
     - 0.15
     - -89.22
   * - slow_hot
     - a152805
     - +3.056 of 50.27
     - 6.08
     - +2.445 of 15.25
     - 16.0
     - -91.64
   * - typical
     - 956e731
     - -0.569 of 66.50
     - 0.86
     - +0.116 of 20.21
     - 0.57
     - -89.26
   * - slow_hot
     - 956e731
     - +0.598 of 50.04
     - 1.20
     - +0.256 of 15.30
     - 1.67
     - -95.65
   * - fast
     - 956e731
     - -1.165 of 81.48
     - 1.43
     - +0.189 of 25.50
     - 0.74
     - -99.52

Against the CI run of 7093139 (tail 2.4% and 1.4%, sink 5.9% and 11% at
typical and slow_hot) both lines drift less, and typical meets the
review's 1% on both lines, and fast on the sink line (tail 2.9% and sink
4.5% at fast in that CI run). The tail line misses at fast (1.43%) and
slow_hot (1.20%), where it carries the growth of section 41, and the
sink line misses at slow_hot, where it opens 0.26 mV off, 1.7% of its
15 mV kick. The THD figures were run through a configuration that includes
the stage's own and triples the time-outs, because on the shared machine
each THD run took 21 to 23 CPU-minutes against the bench's 20-minute
limit.

The other figures that the boost could move were run on commit 956e731
with the same configuration, and none got worse. They are listed below
against the CI run of e93e2e7.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - e93e2e7
     - 956e731
   * - settle, slow_hot, gain 2
     - error 80 ns into amplify (%)
     - 0.0491
     - 0.0451
   * - ota_dc, slow_hot
     - OTA gain (dB)
     - 66.60
     - 66.62
   * - active, typical
     - supply current, worst gain (mA)
     - 0.972
     - 0.963

The wake bench was not run. The wake time is set by the sequencer's
cycle count, which this change does not touch, and the first-sample
error after wake was not measured.

43 Settling judged on both signs
================================

The settle bench now runs a positive step after negative samples and
then a negative step, each judged 80 ns into its own 500 ns amplify
phase against the end of that phase. On the stage as landed (commit
b99d055, extracted core, gain 2) it read 0.0511% for the positive step
and 0.0521% for the negative one at slow_hot, against 0.049% for the
positive step after positive samples of the earlier bench. At typical
the two steps read 0.0052% and 0.0007%. The wake bench judges the first
sample after each ready the same way. Its release 10 us after power-on,
with the vcm pin uncharged under its largest load, read 0.070% at
slow_hot with the output common mode 99 mV below a sample later in the
burst, and the second release 0.054% (commit 6813eae, section 37). The
stage bench read 0.022% for the first sample after the change to gain 2
at slow_hot, and 0.19% and 3.6% after the changes to gains 4 and 8,
where settling is not bound (commit b99d055). These rows stay on the
pending list with their figures; settling margin at slow_hot is the
next piece of work.

44 CI time in device models and DC solutions
============================================

After section 38 the CI run on a fresh clone of commit 13f094f still
took 22,800 s of ngspice time, and its four model-bench runs were
stopped by their 15-minute time-outs. Three causes were found.

The first is the number of devices. Magic extracts each finger of the
drawn core as its own transistor: 366 transistors, against the 15
instances of the schematic, and 402 of the stage's 801 devices. Fingers
of one transistor have the same model, size, nets and areas, so they
simulate as one instance with m set to their count. make layout-folded
folds them (tools/fold_parallel.py, from signoff extract) into 30
instances, and the stage's configuration names the folded netlist as
the core's extraction, which signoff matches against the schematic and
Magic's capacitance. Each instance also carries mult, which the kit's
models read only to scale the sigma of their mismatch draw, so a folded
group draws the spread of the mean of its fingers. The settle deck at
typical then took 9,217 Newton iterations and 2,884 time points as
before, its outputs moved by at most 23 nV, and its CPU time fell from
89.5 s to 53.8 s. signoff/ota_core.toml keeps Magic's netlist as it
stands. The first CI run with the folded core (commit ff246f0) had the
folded instances without mult, so its settle mismatch samples drew a
whole group's offset with one finger's spread and read 0.050 to 0.084%;
the runs after commit d8e88bc carry mult.

The second is the wake one-shot of section 42. It holds its delay node
at avdd only through MPD, a current source on bp1. Each DC solution
from scratch passed through iterates where MPD was off, the node fell
and the boost turned on, so gmin stepping failed or fell through to
source stepping: the first DC solution of the OTA gain deck at
slow_hot took 2,896 Newton iterations, against 432 with the boost
drawn out. A model loop deck makes about twelve DC solutions, and at
slow and fast some fell through to source stepping, which printed a
varactor's log(cosh) charge out of range; the model bench stops on such
a line, and did at slow and fast in the CI run of ff246f0. A nodeset of
the one-shot's nodes, a different gmin stepping and source stepping in
50 steps each cured some decks and broke others. In the DC state with en
high the delay node sits at avdd and carries no current, so the decks
that solve DC points (OTA gain, stability, model loops, noise) now tie
it to avdd through 1 kOhm, which moves no solution and defines the node
on the way there: the model loop deck at gain 2, slow, took 12.6 s in
place of 78 s with the same figures. The deck of the core alone keeps
its form, since the tie let its transient stall at a plate edge at fast
and slow_hot. For a user of the stage the DC solution is as hard as it
was for these decks: a keeper on the delay node is left for the next
revision of bias_gen.

A third cause was the thread count. ngspice is built with OpenMP and
runs two threads wherever a deck does not set num_threads, which the
settle, wake, stage, THD, active-current, power-down and probe decks did
not. With one thread the settle deck wrote the same record to the byte
in 40.1 s of user time, against 65.5 s with two, on a machine loaded by
a CI run. Every deck now sets one thread.

The THD bench now runs at a relative tolerance of 1e-3, as the settle,
wake and stage benches do. At slow, the worst corner, THD moved from
-71.629 to -71.613 dBc, and at typical from -89.18 to -89.06 dBc, against
5.6 dB of margin to -66 dBc; the CPU time halved.

The core gain bench of signoff/ota_core.toml stalled at a plate edge at
fast in the CI run of d7983f5, a Newton guess driving a sinkg varactor's
charge out of range. It now takes a truncation allowance of 50 and a
5 ns step limit, as the stage's OTA gain bench does; its gain moved by at
most 0.0014 dB at the other corners.
