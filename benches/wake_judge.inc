* ------------------------------------------------------------------
* wake_judge.inc  record of the wake benches for benches/judge.py
* ------------------------------------------------------------------
* judge.py finds each release, each rise of ready and the amplify
* phase after it in wake.txt. The first samples after ready are 80 ns
* into the stretched phases of benches/clocks/wake.inc.
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(p2) v(ready) v(pd)
tran 0.5n $&record_end 0 10n uic
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let p2 = v(p2)
let ready = v(ready)
let pd = v(pd)
wrdata wake.txt vout vocm p2 ready pd
let t1 = 11979.5n
let t2 = 15781n
* simulated and CPU time of this run, read by tools/results_table.py
let sim_us = 1e6 * time[length(time) - 1]
echo "sim_us = $&sim_us"
rusage time
.endc
