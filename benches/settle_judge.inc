* ------------------------------------------------------------------
* settle_judge.inc  judged amplify phases of the settle benches
* ------------------------------------------------------------------
* benches/judge.py reads settle.txt and judges the sample 80 ns into
* each 500 ns amplify phase against the end of that phase. The lines
* and the output stack are read here, in the positive judged phase.
* The step limit is 10 ns, and the tick source of the clocks keeps the
* step at 0.5 ns from the start of each judged phase to its sample.
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(p2) v(xdut.tailg) v(xdut.sinkg) v(avdd)
+ v(xdut.xota.fold2) v(xdut.xota.sink1) v(xdut.xota.tail)
tran 0.5n $&record_end 0 10n uic
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let p2 = v(p2)
wrdata settle.txt vout vocm p2

* positive judged phase; the lines are read late in amplify and late in
* the sampling phase before it
let t_amp   = judged_amp1
let t_judge = t_amp + 80n
let t_line_amp = t_amp + 70.5n
let t_line_smp = t_amp - 29.5n
meas tran tail_amp find v(xdut.tailg) at=$&t_line_amp
meas tran tail_smp find v(xdut.tailg) at=$&t_line_smp
meas tran sink_amp find v(xdut.sinkg) at=$&t_line_amp
meas tran sink_smp find v(xdut.sinkg) at=$&t_line_smp
meas tran tail_early find v(xdut.tailg) at=1170n

* output stack and tail at 80 ns: outp is high, so its PMOS side is
* tight, and outn is low, so its NMOS side is tight
meas tran vdd80 find v(avdd) at=$&t_judge
meas tran fold80 find v(xdut.xota.fold2) at=$&t_judge
meas tran outp80 find v(outp) at=$&t_judge
meas tran outn80 find v(outn) at=$&t_judge
meas tran sink80 find v(xdut.xota.sink1) at=$&t_judge
meas tran tail80 find v(xdut.xota.tail) at=$&t_judge
let vds_source_mv = 1000 * (vdd80 - fold80)
let vds_pcascode_mv = 1000 * (fold80 - outp80)
let vds_ncascode_mv = 1000 * (outn80 - sink80)
let vds_sink_mv = 1000 * sink80
let vds_tail_mv = 1000 * tail80

let kick_tail_mv = 1000 * (tail_amp - tail_smp)
let kick_sink_mv = 1000 * (sink_amp - sink_smp)
let line_drift_mv = 1000 * (tail_amp - tail_early)
echo "kick_tail_mv = $&kick_tail_mv"
echo "kick_sink_mv = $&kick_sink_mv"
echo "line_drift_mv = $&line_drift_mv"
echo "tail_amp_v = $&tail_amp"
echo "sink_amp_v = $&sink_amp"
echo "vds_source_mv = $&vds_source_mv"
echo "vds_pcascode_mv = $&vds_pcascode_mv"
echo "vds_ncascode_mv = $&vds_ncascode_mv"
echo "vds_sink_mv = $&vds_sink_mv"
echo "vds_tail_mv = $&vds_tail_mv"
* simulated and CPU time of this run, read by tools/results_table.py
let sim_us = 1e6 * time[length(time) - 1]
echo "sim_us = $&sim_us"
rusage time
.endc
