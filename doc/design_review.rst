.. ------------------------------------------------------------------
.. design_review.rst  review findings and how each is covered
.. ------------------------------------------------------------------

=============================
noasettle-pga design review
=============================

1 Findings
==========

The plan was reviewed before circuit work by working concrete cases
through it. The table below lists each fault that was shown, its
severity, the fix now in the design, and the bench or test that covers
it. Status is taken from the runs named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Flicker of a small input pair and the real excess noise factor put
       the slow 85 C noise at 122 to 131 uV.
     - serious
     - Input pair W.L of 80 um2 in weak inversion, sources and sinks at
       L = 3 um, 1.5 pF output capacitors and 2 pF more at gains 1 and 2,
       a gain-2 kick that raises the pair's gm in amplify, and sinks at a
       higher Vds,sat (design failures, sections 13 and 17).
     - noise bench: kT/C, .noise total and device-group shares, at
       typical and slow_hot; met at both in the CI run named in the
       README. With the extracted core the OTA device groups are not
       found (see R15).
   * - R2
     - Gain-1 phase margin of 49 to 59 degrees at slow.
     - serious
     - PMOS cascodes at L = 0.6 um, 1.5 pF output capacitors and 2 pF
       more at gain 1. The gain-1 kick now raises the tail, since the
       margin allows it and settling is faster (design failures, section
       20).
     - stability bench at gain 1, every corner, with the folding pole and
       the crossover.
   * - R3
     - Folding sources of 130 uA under a kicked tail starve a cascode in
       the judged sample.
     - serious
     - Sources of 310 uA per side. The gain-2 kick raises the tail to
       262 uA at fast, so the sources are 1.18 times the largest amplify
       tail, just under the plan's 1.2.
     - Device probes run on the schematic only (R15): ``make probes``
       prints the smallest PMOS cascode current of each side in the
       judged settle phase and in the first amplify phase after each
       ready, the largest tail current there and their ratio. At fast,
       gain 2, the ratio is 0.29 against the review's 0.2, and 0.50 at
       slow_hot (``signoff sim ... settle_probes --schematic`` on commit
       7093139).
   * - R4
     - A gain change in mid-amplify or a skewed pin change reaches a
       sample taken with ready high.
     - serious
     - Synchronised pins and a registered code gs1 gs0 that changes only
       while ready is low.
     - logic testbench (skew in both orders, mid-amplify change); stage
       bench steps the gain 40 ns into amplify and judges the first
       sample after ready returns.
   * - R5
     - An inversion-mode MOS kick capacitor gives 0.33 to 1.64 times its
       nominal kick over the corners.
     - serious
     - Accumulation varactors (cap_var_lvt) with the gate on the line.
       Their charge over the plate swing is set by flat band, not by the
       threshold.
     - settle bench prints the step of each line in amplify at every
       corner.
   * - R6
     - The AC benches have no DC path at vctl and the summing nodes.
     - serious
     - Bench-only DC paths behind large inductors.
     - ota_dc, stability and noise print the distance of their operating
       point from the settled transient.
   * - R7
     - A gain that falls from 72 dB to 60 dB at 0.25 V of swing fails THD.
     - serious
     - Flatness budget 1/A(0.25 V) - 1/A(0) at most 4.3e-4.
     - ota_dc prints the gain over the swing and the flatness; thd bench.
   * - R8
     - An input common mode 0.1 V above vcm pushes the tail into triode
       at slow.
     - moderate
     - Summing nodes reset to vsum, 7/12 of avdd (vcm + 0.15 V at 1.8 V).
     - settle_cm at slow and slow_hot with v_in,cm = vcm +- 0.1 V at gains
       1 and 2, in ``make crossings`` (doc/crossings.rst). settle prints
       the tail node voltage at 80 ns and settle_probes its margin.
   * - R9
     - The output stack cannot swing 0.4 V per side at 1.62 V.
     - moderate
     - Vds,sat of the four output-stack devices about 0.13 V at typical.
       Analog gates are lvt, so the sampled input settles at slow.
     - ota_dc prints the gain at +-0.4 V per side; settle prints the Vds
       of the four output-stack devices at 80 ns from node voltages, and
       settle_probes their Vds,sat and margins on the schematic. See R13
       for the slow_hot figures.
   * - R10
     - The kicked lines open half a kick off and take 20 to 37 cycles to
       settle.
     - moderate
     - Each kick capacitor is split in halves. While byp is closed half a
       is held at its amplify level and half b at its sampling level.
     - wake prints the line excursion of the first amplify after ready;
       thd prints the line drift over its record. With the bias settled
       before byp opens the drift is 0.2% of the kick at typical and 0.6%
       at fast, but 2.3 to 2.5% at slow and up to 1.9% over mismatch, so
       this is open and listed as pending (design failures, section 16).
   * - R11
     - A line sized to 1.0 us at the corners gives 0.95 us with low
       resistors at -20 C.
     - moderate
     - Tail line about 1 MOhm and sink line about 0.4 MOhm against the
       gate and varactor capacitance of each line.
     - line_tau bench (each line's decay after a step of its kick
       plates), in ``make crossings`` at res and cap low, -20 C
       (doc/crossings.rst).
   * - R12
     - The lowest gm is at the fast corner, and the CMFB adds 0.3 pF.
     - moderate
     - gm of the pair is judged at fast by settle_g2 at every corner.
     - settle bench at every corner; stability bench prints the gain-2
       crossover.
   * - R13
     - At ss, 1.62 V, 85 C the stage settled to 0.19% and the NMOS and
       PMOS cascodes left saturation at the 0.8 V step, while the sinks
       and sources kept twice their Vds,sat.
     - serious
     - A fourth locked corner, slow_hot. The tail is 160 uA, the sources
       310 uA and the sinks 235 uA per side, the cascodes are wider, and
       the weak diodes give the sources and sinks about 90 mV over
       Vds,sat at slow_hot (design failures, sections 17 and 18).
     - every row at slow_hot in sign-off; settle_probes prints the
       output-stack margins on the schematic. At slow_hot, gain 2, 80 ns
       into amplify, they are 85 mV (source), 63 mV (PMOS cascode),
       11 mV (NMOS cascode) and 90 mV (sink) on commit 7093139.
   * - R14
     - The slow_hot budget cannot close at the plan's gm and C_L,eff.
     - serious
     - The budget was written at slow_hot first (design failures,
       section 17). The measured pair gm in amplify is 1.56 mS at
       slow_hot, not 2 mS, and settle and noise still hold there.
     - settle and noise rows at slow_hot.
   * - R15
     - Device probes void every bench once the core is extracted.
     - serious
     - settle and wake read node voltages only. The layout labels fold1,
       fold2, sink1, sink2 and tail in its top cell. The device figures
       moved to settle_probes and wake_probes, which run with
       --schematic (``make probes``). The noise bench's OTA device groups
       find no device in the extracted netlist, whose devices are
       renumbered, so their shares fall into "other"; the total noise
       is unaffected.
     - settle, wake and noise run on the extracted core in sign-off.
   * - R16
     - Noise is judged only where kT/C is lowest (cap high).
     - moderate
     - Noise is run at ss, 1.62 V, 85 C with res and cap low as a
       crossing.
     - ``make crossings`` (doc/crossings.rst).
   * - R17
     - Planted faults that the named checks cannot catch.
     - serious
     - The layout fault moves one input-pair finger's drain to the
       other folding node, which LVS sees. The circuit fault that moves
       a model figure widens bias_gen's reference diode, which stays
       schematic: at slow_hot the model bench's gm falls from 1.86 to
       1.51 mS and its slew current from 207 to 164 uA, and settling at
       gain 2 reads 0.195% (model bench and settle bench on a patched
       copy of commit 6087aac). model_agreement cannot catch it, since
       the model is fitted to the same transistors.
     - faults of signoff/ota_core.toml and signoff/noasettle.toml.
   * - R18
     - CI time with four corners, the extracted core and the model.
     - moderate
     - Faults aim at short benches; every deck prints its CPU time. The
       THD record and the model's loop transients take a 1 ns step limit,
       which moved their figures by at most 0.05 dB and 1 uV. Open: CI
       took 31 min 25 s (commit b7ff3a7) and 36 min 22 s (commit e93e2e7)
       on a fresh clone, over the 30-minute aim.
     - the CPU-time table of the README and the pending list.
   * - R19
     - The wake bench judged the first sample after ready against the
       80 ns sample five cycles later, which carries the same error, and
       read 0.02 to 0.04% where the sample was 0.060% from its own final
       value at slow_hot.
     - serious
     - The clocks stretch the first amplify phase after each ready to
       500 ns, and benches/judge.py holds its 80 ns sample against the
       end of that phase. The row misses at slow_hot on this bench and is
       on the pending list (R23).
     - wake bench (wake_error) at every corner, and its crossings.
   * - R20
     - Only a positive step after a positive sample was judged. A
       negative step gave 0.053% at slow_hot.
     - serious
     - The settle bench runs two judged phases in one transient, a
       positive step after negative samples and then a negative step, and
       err_pct is the worse. Settling margin at slow_hot is the next piece
       of work.
     - settle_g2, settle_g2_mismatch and settle_g8.
   * - R21
     - The kicked lines were judged 1.3 us after byp opened, while the
       sink line's time constant is 6 to 18 us, so a sample deep in a
       burst saw other line levels.
     - moderate
     - The wake boost is matched to the bp1 diode and ends on bp1 before
       byp opens, and each kick half is drawn as two units, a b b a
       (design failures, sections 39 to 42). In the CI run of 5464836
       the drift over the THD record was within 1% of the kick at
       typical; 1.2 to 1.6% was left at slow_hot, 1.4% on the tail line
       at fast, and 6.4% (tail) and 11.5% (sink) at slow, where the tail
       kick grows while the CMFB corrects the hold preset (open, on the
       pending list). ``make settle-long`` runs the settle bench after
       20 us of running at slow_hot: 0.0462% and 0.0523% for the two
       steps on commit 5464836, against 0.0465% and 0.0531% in the
       sign-off run.
     - the line drift of the THD bench (check_line_drift) and
       ``make settle-long``.
   * - R22
     - The mismatch samples ran at typical, where settling had ten times
       the margin that it has at slow_hot.
     - moderate
     - The settle_g2_mismatch row draws its 8 samples at slow_hot.
     - settle_g2_mismatch.
   * - R23
     - Hold tied the outputs to the vcmi tap, which the OTA's common-mode
       imbalance dragged to 1.2 to 1.7 V, so the first samples after
       ready and after a gain change started from a preset set by three
       mirror ratios.
     - serious
     - Open. Seven attempts at a CMFB clocked through hold, with and
       without hold capacitors, were not kept (design failures, sections
       30 to 37): vctl carries about 5 pF of source gates against 0.37 pF
       of sensing and refresh capacitance. The first sample after each
       gain change is now judged like the wake sample (own row
       gain_change, at the change to gain 2), and both benches print the
       output common mode of that sample against a later one.
     - wake bench (err_pct, cm_shift_mv) and stage bench
       (gain_change_err_pct) at every corner.
   * - R24
     - The vcm pin reached the divider only when byp opened, so a release
       10 us after power-on left it near 0.25 V under the largest load.
     - moderate
     - Open: the pin still reaches the divider when byp opens, and the
       pin table says so. The wake bench releases pd 10 us after the
       supply ramp with the pin uncharged and loaded by 20 pF and 10 nA,
       and that first sample misses at slow_hot against its own amplify
       phase (pending list). A pin on its own divider tap, driven from
       the first bias cycle, is not built.
     - wake bench, first release.
   * - R25
     - .ci/run took 272 CPU-minutes, well over two hours on two cores.
     - serious
     - A truncation allowance of 50, a 5 to 10 ns step limit outside the
       judged windows with 0.5 ns steps inside them, and reltol 1e-3 in
       the settle, wake and stage benches; each change shows the figures
       it moved (design failures, section 38, and the commits named
       there). No row, corner, sample or record cycle was dropped.
     - the CPU time of .ci/run in the README, with each bench's
       simulated and CPU time.
   * - R26
     - The documents printed the own-phase wake figure under the row's
       settled-output words, said ready meant the specification was met
       and gave the OTA gain no bias.
     - moderate
     - Those claims narrowed and the OTA gain's bias stated.
     - documents only.
   * - C1
     - A skewed pin change 01 to 10 passes the code 11, and ready rises
       with gs = 11 for a sample at gain 8.
     - serious
     - While hold is high, gs reloads the synchronised code and the count
       restarts whenever they differ. ready rises only when they agree.
     - logic testbench: one-cycle skew in both orders for 01 to 10, 00 to
       11 and 11 to 00. The planted fault skew_reload_dropped removes the
       reload, and sign-off checks that the logic tests then fail.
   * - C2
     - In power-down the vcm divider carries no current, so the driving
       stage's common mode drifts and recovers too late after release.
     - moderate
     - A 6 MOhm res_high_po string holds the vcm pin at avdd/2 in
       power-down (0.4 uA at fast). While byp is closed the pin is gated
       from the divider, so the CMFB preset cannot move it. The allowed
       load (20 pF, 10 nA) is in the pin table.
     - wake bench with that load on the pin; powerdown bench at fast.
   * - C3
     - After a pin change ready stays high for up to three samples at the
       old gain.
     - moderate
     - The pin table states that samples keep the old gain until ready has
       fallen and risen again, and that the new code must be held until
       then.
     - logic testbench checks that ready is high only when gs equals the
       pins sampled two edges earlier.

2 Runs
======

The results table of the README comes from the CI run named there,
with ota_core simulated from its extracted layout. The crossing figures
come from ``make crossings`` on the same commit (doc/crossings.rst).
The device figures of R3 and R13 come from ``signoff sim
signoff/noasettle.toml settle_probes --schematic`` at the corner named,
and the attempts of R13, R14 and the first sample after wake are in the
design failures, sections 17 to 23.
