* wake.sp  power-down release to the first sample after ready
* ------------------------------------------------------------------
* Both releases are judged: the time to the first amplify sample after
* ready, that sample's error against the end of its own amplify phase,
* and its output common mode against a sample later in the burst.
* ------------------------------------------------------------------
.include $ROOT/benches/wake_stage.inc
.include $ROOT/benches/wake_judge.inc
.end
