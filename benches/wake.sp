* wake.sp  power-down release to the first settled sample
* ------------------------------------------------------------------
* Both releases are judged: the time to the first amplify sample after
* ready and that sample's error against the settled output.
* ------------------------------------------------------------------
.include $ROOT/benches/wake_stage.inc
.include $ROOT/benches/wake_judge.inc
.end
