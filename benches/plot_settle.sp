* plot_settle.sp  settling waveform of the stage, for the datasheet
* ------------------------------------------------------------------
* The settle bench's stage and timing up to the end of its positive
* judged phase, written to settle_wave.txt in the run folder in the
* form that benches/judge.py reads. Nothing is judged.
.param vin_cm = 0
.include $ROOT/benches/clocks/settle.inc
.include $ROOT/benches/settle_stage.inc

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(p2)
tran 0.5n 2800n uic
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let p2 = v(p2)
wrdata settle_wave.txt vout vocm p2
meas tran vfinal find vout at=2799n
echo "vout_final = $&vfinal"
rusage time
.endc
.end
