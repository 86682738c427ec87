* plot_wake.sp  wake waveforms of the stage, for the datasheet
* ------------------------------------------------------------------
* The wake bench's stage and sequencer, with pd, ready and the
* differential output written to wake_wave.txt in the run folder.
* Nothing is judged.
.include $ROOT/benches/wake_stage.inc

.control
set num_threads=1
set numdgt=12
save v(pd) v(ready) v(outp) v(outn)
tran 0.5n $&record_end 0 10n uic
let vout = v(outp) - v(outn)
wrdata wake_wave.txt v(pd) v(ready) vout
meas tran ready_rise when v(ready)=0.9 rise=1
let ready_us = 1e6 * ready_rise
echo "ready_us = $&ready_us"
rusage time
.endc
.end
