* settle_probes.sp  output-stack devices in the judged settle phase
* ------------------------------------------------------------------
* Device probes exist only in a schematic netlist, so this deck runs
* with --schematic (make probes), never in sign-off.
* ------------------------------------------------------------------
.param vin_cm = 0
.include $ROOT/benches/clocks/settle.inc
.include $ROOT/benches/settle_stage.inc

.control
set num_threads=1
save @m.xdut.xota.xmpc1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota.xmpc2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xota.xms2a.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xota.xmpc2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xota.xmnc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xota.xmk1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.endc

.include $ROOT/benches/settle_judge.inc

.control
let win1_from = t_amp
let win1_to = t_judge
let win2_from = t_amp
let win2_to = t_judge
.endc

.include $ROOT/benches/cascode_probes.inc

.control
* Vds,sat of the tight stack devices and the tail at t_judge (BSIM4 vdsat, magnitude)
meas tran vdsat_source find @m.xdut.xota.xms2a.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_judge
meas tran vdsat_pcascode find @m.xdut.xota.xmpc2.msky130_fd_pr__pfet_01v8[vdsat] at=$&t_judge
meas tran vdsat_ncascode find @m.xdut.xota.xmnc1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_judge
meas tran vdsat_sink find @m.xdut.xota.xmk1.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_judge
meas tran vdsat_tail find @m.xdut.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=$&t_judge
let margin_source_mv = vds_source_mv - 1000 * abs(vdsat_source)
let margin_pcascode_mv = vds_pcascode_mv - 1000 * abs(vdsat_pcascode)
let margin_ncascode_mv = vds_ncascode_mv - 1000 * abs(vdsat_ncascode)
let margin_sink_mv = vds_sink_mv - 1000 * abs(vdsat_sink)
let margin_tail_mv = vds_tail_mv - 1000 * abs(vdsat_tail)
let vdsat_source_mv = 1000 * abs(vdsat_source)
let vdsat_pcascode_mv = 1000 * abs(vdsat_pcascode)
let vdsat_ncascode_mv = 1000 * abs(vdsat_ncascode)
let vdsat_sink_mv = 1000 * abs(vdsat_sink)
echo "vdsat_source_mv = $&vdsat_source_mv"
echo "vdsat_pcascode_mv = $&vdsat_pcascode_mv"
echo "vdsat_ncascode_mv = $&vdsat_ncascode_mv"
echo "vdsat_sink_mv = $&vdsat_sink_mv"
echo "margin_source_mv = $&margin_source_mv"
echo "margin_pcascode_mv = $&margin_pcascode_mv"
echo "margin_ncascode_mv = $&margin_ncascode_mv"
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_tail_mv = $&margin_tail_mv"
.endc
.end
