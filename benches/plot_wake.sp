* plot_wake.sp  wake waveforms of the stage, for the datasheet
* ------------------------------------------------------------------
* The wake bench's stage and sequencer, with pd, ready and the
* differential output written to wake_wave.txt in the run folder in the
* form that benches/judge.py reads. Nothing is judged.
.include $ROOT/benches/wake_stage.inc

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(outp) v(outn)
tran 0.5n $&record_end 0 10n uic
let vout = v(outp) - v(outn)
let pd = v(pd)
let ready = v(ready)
wrdata wake_wave.txt pd ready vout
meas tran ready_rise when v(ready)=0.9 rise=1
let ready_us = 1e6 * ready_rise
echo "ready_us = $&ready_us"
rusage time
.endc
.end
