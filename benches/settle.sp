* settle.sp  settling of the whole stage 80 ns into amplify
* ------------------------------------------------------------------
* The error at 80 ns is taken against the end of its own 500 ns amplify
* phase, for a positive and then a negative step, each after a sample of
* the other sign. Only node voltages are read, so the deck runs on an
* extracted core as well.
* ------------------------------------------------------------------
.param vin_cm = 0
.include $ROOT/benches/clocks/settle.inc
.include $ROOT/benches/settle_stage.inc
.include $ROOT/benches/settle_judge.inc
.end
