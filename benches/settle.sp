* settle.sp  settling of the whole stage 80 ns into amplify
* ------------------------------------------------------------------
* The error at 80 ns is taken against the end of a 500 ns amplify
* phase. Only node voltages are read, so the deck runs on an extracted
* core as well.
* ------------------------------------------------------------------
.param vin_cm = 0
.include $ROOT/benches/settle_stage.inc
.include $ROOT/benches/settle_judge.inc
.end
