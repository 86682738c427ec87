* ------------------------------------------------------------------
* settle_judge.inc  judged amplify phase of the settle benches
* ------------------------------------------------------------------
.control
save v(outp) v(outn) v(xdut.tailg) v(xdut.sinkg) v(avdd)
+ v(xdut.xota.fold2) v(xdut.xota.sink1) v(xdut.xota.tail)
tran 0.5n 2800n uic
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2

* judged phase: amplify from 2299.5 ns (benches/clocks/settle.inc), the
* sample 80 ns into it, the final value near its end; the lines are read
* late in amplify and late in the sampling phase before it
let t_amp   = 2299.5n
let t_judge = t_amp + 80n
let t_final = 2799n
let t_line_amp = 2370n
let t_line_smp = 2270n
meas tran v80 find vout at=$&t_judge
meas tran vfinal find vout at=$&t_final
meas tran vcm80 find vocm at=$&t_judge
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

let err_pct = 100 * abs(v80 - vfinal) / abs(vfinal)
let kick_tail_mv = 1000 * (tail_amp - tail_smp)
let kick_sink_mv = 1000 * (sink_amp - sink_smp)
let line_drift_mv = 1000 * (tail_amp - tail_early)
echo "err_pct = $&err_pct"
echo "vout_final = $&vfinal"
echo "vout_cm80 = $&vcm80"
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
* CPU time of this run, read by tools/results_table.py
rusage time
.endc
