* settle_long.sp  settling after 20 us of running
* ------------------------------------------------------------------
* The settle bench with a hundred free cycles before its two judged
* phases, so the kicked lines have run for 20 us. Outside sign-off.
* ------------------------------------------------------------------
.param vin_cm = 0
.include $ROOT/benches/clocks/settle_long.inc
.include $ROOT/benches/settle_stage.inc
.include $ROOT/benches/settle_judge.inc
.end
