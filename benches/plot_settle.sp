* plot_settle.sp  settling waveform of the stage, for the datasheet
* ------------------------------------------------------------------
* The settle bench's stage and timing, with the differential output
* written to settle_wave.txt in the run folder. Nothing is judged.
.param vin_cm = 0
.include $ROOT/benches/settle_stage.inc

.control
set num_threads=1
set numdgt=12
save v(outp) v(outn)
tran 0.5n 2800n uic
let vout = v(outp) - v(outn)
wrdata settle_wave.txt vout
meas tran vfinal find vout at=2799n
echo "vout_final = $&vfinal"
rusage time
.endc
.end
