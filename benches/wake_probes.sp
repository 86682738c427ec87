* wake_probes.sp  PMOS cascode current in the first samples after wake
* ------------------------------------------------------------------
* Device probes exist only in a schematic netlist, so this deck runs
* with --schematic (make probes), never in sign-off.
* ------------------------------------------------------------------
.include $ROOT/benches/wake_stage.inc

.control
set num_threads=1
save @m.xdut.xota.xmpc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmpc2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[id]
.endc

.include $ROOT/benches/wake_judge.inc

* each judged amplify phase from its start, 80 ns before the sample
.control
let win1_from = t1 - 80n
let win1_to = t1
let win2_from = t2 - 80n
let win2_to = t2
.endc

.include $ROOT/benches/cascode_probes.inc
.end
