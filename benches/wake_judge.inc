* ------------------------------------------------------------------
* wake_judge.inc  wake time and first-sample error
* ------------------------------------------------------------------
.control
save v(outp) v(outn) v(ready) v(xdut.tailg)
tran 0.5n 5800n uic
let vout = v(outp) - v(outn)

* release instants, as the pd source gives them
let release1 = 202.1n
let release2 = 3602.1n
meas tran ready1 when v(ready)=0.9 rise=1
meas tran ready2 when v(ready)=0.9 rise=2
let t1 = floor(ready1 / 200n) * 200n + 179.5n
let t2 = floor(ready2 / 200n) * 200n + 179.5n
let tsettled = t1 + 1000n
meas tran v1 find vout at=$&t1
meas tran v2 find vout at=$&t2
meas tran vsettled find vout at=$&tsettled
meas tran tail1 find v(xdut.tailg) at=$&t1
meas tran tail_settled find v(xdut.tailg) at=$&tsettled

let wake1_us = (t1 - release1) * 1e6
let wake2_us = (t2 - release2) * 1e6
let t_us = max(wake1_us, wake2_us)
let err1 = 100 * abs(v1 - vsettled) / abs(vsettled)
let err2 = 100 * abs(v2 - vsettled) / abs(vsettled)
let err_pct = max(err1, err2)
let line_first_mv = 1000 * (tail1 - tail_settled)

echo "t_us = $&t_us"
echo "err_pct = $&err_pct"
echo "wake1_us = $&wake1_us"
echo "wake2_us = $&wake2_us"
echo "err1_pct = $&err1"
echo "err2_pct = $&err2"
echo "vout_settled = $&vsettled"
echo "line_first_mv = $&line_first_mv"
* CPU time of this run, read by tools/results_table.py
rusage time
.endc
