* settle_cm.sp  settling with the input common mode off vcm
* ------------------------------------------------------------------
* The settle bench with vin_cm given by the run (--at vin_cm=0.1), for
* the input common-mode crossings.
* ------------------------------------------------------------------
.include $ROOT/benches/clocks/settle.inc
.include $ROOT/benches/settle_stage.inc
.include $ROOT/benches/settle_judge.inc
.end
