* ota_dc.sp  open-loop DC gain of the OTA in amplify
* ------------------------------------------------------------------
* A bench servo sets the differential output of the stage, held
* statically in amplify with bias_gen and the CMFB in place. The gain
* is the ratio of the differential output to the differential summing
* nodes at 1 Hz, far below the open-loop pole, where the feedback
* capacitors carry no current. The output common mode sits where the
* CMFB's charge balance puts it, ocm_mv above vcm.
*
* The settled values come from a short transient in this deck. It
* starts from the DC solution in amplify and closes byp for the first
* phase, so that the kicked lines open in their periodic steady state,
* and op_drift_mv is its change over the last cycle. The DC solution
* then holds each line at its measured amplify level.
* ------------------------------------------------------------------
* gain 2, where THD is judged, sets the kick
.include $ROOT/benches/stage_open.inc

.param gain    = 2
.param lbench  = 1e6
.param g1      = {gain == 1 ? 1 : 0}
.param g2      = {gain == 2 ? 1 : 0}
.param g4      = {gain == 4 ? 1 : 0}
.param g8      = {gain == 8 ? 1 : 0}
.csparam lbench_c = {lbench}

* ---------------------------------------------------------------- stage
* the stage as pga, from the shared open wrapper
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ sump sumn sumn sump vctl vctl vcmi vsum bp1 bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b stage_open

* ---------------------------------------------------------------- bench
* supplies, reference and control lines
vdd   avdd   0 {vdd}
vref  vref   0 {vdd}
iref  vref   iref 10u
ven   en     0 {vdd}
vclk  clk_en 0 {vdd}
vhold hold   0 0
vbyp  byp    0 dc 0 pwl(0 0 3n 0 3.2n {vdd} 100n {vdd} 100.2n 0)
vgs1  gs1    0 {(g4 + g8) * vdd}
vgs0  gs0    0 {(g2 + g8) * vdd}

* phase clocks from the middle of an amplify phase, the DC values
vp1   p1     0 dc 0     pulse(0 {vdd} 100n 0.2n 0.2n 97.6n 200n)
vp1d  p1d    0 dc 0     pulse(0 {vdd} 100n 0.2n 0.2n 98.4n 200n)
vp2   p2     0 dc {vdd} pulse({vdd} 0 98n 0.2n 0.2n 101.2n 200n)
vp2d  p2d    0 dc {vdd} pulse({vdd} 0 98.6n 0.2n 0.2n 100.6n 200n)

* held input at vcm through 1 kOhm, ADC load
rsp   vcm    inp 1k
rsn   vcm    inn 1k
cl1   outp   0 1p
cl2   outn   0 1p

* bench-only DC paths
* Each path is closed for every DC solution and opens 2 ns into the
* transient, which then runs free from the amplify operating point.
* The vctl servo holds outcm - vctl = vcm - bp1, the charge balance of
* the refreshed capacitors at the end of amplify. The summing nodes
* sit at vsum, and unity differential feedback sets the differential
* output to the target.
.subckt dcpath node level
bsw   level mid  i = v(level, mid) * (1e-15 + max(0, min(1, 2 - time / 1n)))
lsw   mid   node lpath
.ends
.model lpath l ind={lbench}
bsrvc nsrvc  0 v = v(bp1) + (v(outp) + v(outn)) / 2 - v(vcm)
bsrvp nsrvp  0 v = v(vsum) + (v(outp) - v(outn) - v(target)) / 2
bsrvn nsrvn  0 v = v(vsum) - (v(outp) - v(outn) - v(target)) / 2
vtgt  target 0 dc 0 ac 0
xsrvc vctl   nsrvc dcpath
xsrvp sump   nsrvp dcpath
xsrvn sumn   nsrvn dcpath

* kicked line levels
vtail ntail  0 {0.37 * vdd}
vsink nsink  0 {0.37 * vdd}
xtail tailg  ntail dcpath
xsink sinkg  nsink dcpath

* kick plates at their amplify levels
* Without these and the line paths the first Newton steps drive the
* varactors' log(cosh) charge out of range, which voids the run.
vkt1  nkt1   0 {(1 - g1) * vdd}
vkt2  nkt2   0 {g2 * vdd}
vkt4  nkt4   0 {g4 * vdd}
vkt8  nkt8   0 {g8 * vdd}
vks1  nks1   0 {g1 * vdd}
vks2  nks2   0 {(1 - g2) * vdd}
vks4  nks4   0 {(1 - g4) * vdd}
vks8  nks8   0 {(1 - g8) * vdd}
xkt1a kt1a   nkt1 dcpath
xkt1b kt1b   nkt1 dcpath
xkt2a kt2a   nkt2 dcpath
xkt2b kt2b   nkt2 dcpath
xkt4a kt4a   nkt4 dcpath
xkt4b kt4b   nkt4 dcpath
xkt8a kt8a   nkt8 dcpath
xkt8b kt8b   nkt8 dcpath
xks1a ks1a   nks1 dcpath
xks1b ks1b   nks1 dcpath
xks2a ks2a   nks2 dcpath
xks2b ks2b   nks2 dcpath
xks4a ks4a   nks4 dcpath
xks4b ks4b   nks4 dcpath
xks8a ks8a   nks8 dcpath
xks8b ks8b   nks8 dcpath

* The direct Newton attempt from an empty guess is skipped, since it
* fails anyway and can drive the varactors' log(cosh) charge out of
* range, which ngspice reports as an error.
*
* The settled transient lets its truncation error reach 50 times the
* estimate (7 by default) and its steps 5 ns, which halves its time with
* the line levels unchanged to a tenth of a millivolt.
.option method=gear reltol=1e-4 noopiter trtol=50
* the wake one-shot's delay node tied for DC solutions (see the file)
.include $ROOT/benches/dc_hint.inc
.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(vctl) v(tailg) v(sinkg) v(vcm) v(xdut.xbias.nl)

let cycles = 6
let tstop  = cycles * 200n + 98n
let tend   = tstop - 1n
let tprev  = tend - 200n
let tamp1  = tstop - 98n
let tamp2  = tstop - 1n
let tsmp1  = tstop - 198n
let tsmp2  = tstop - 100n

* ---------------------------------------------------- settled transient
* The line sources start at nl, so that opening their paths moves
* nothing. A large inductor stalls the time step at the clock edges,
* so the open paths carry a small one while the transient runs.
op
setplot const
let line_nl = op1.v(xdut.xbias.nl)
alter vtail dc = $&line_nl
alter vsink dc = $&line_nl
altermod lpath ind = 1n
tran 0.5n $&tstop 0 5n
meas tran tr_outp  find v(outp)  at=$&tend
meas tran tr_outn  find v(outn)  at=$&tend
meas tran tr_sump  find v(sump)  at=$&tend
meas tran tr_sumn  find v(sumn)  at=$&tend
meas tran tr_vctl  find v(vctl)  at=$&tend
meas tran pr_outp  find v(outp)  at=$&tprev
meas tran pr_outn  find v(outn)  at=$&tprev
meas tran pr_sump  find v(sump)  at=$&tprev
meas tran pr_sumn  find v(sumn)  at=$&tprev
meas tran pr_vctl  find v(vctl)  at=$&tprev
meas tran tail_amp avg  v(tailg) from=$&tamp1 to=$&tamp2
meas tran tail_smp avg  v(tailg) from=$&tsmp1 to=$&tsmp2
meas tran sink_amp avg  v(sinkg) from=$&tamp1 to=$&tamp2
meas tran sink_smp avg  v(sinkg) from=$&tsmp1 to=$&tsmp2
let moves = vector(5)
let moves[0] = tr_outp - pr_outp
let moves[1] = tr_outn - pr_outn
let moves[2] = tr_sump - pr_sump
let moves[3] = tr_sumn - pr_sumn
let moves[4] = tr_vctl - pr_vctl
set tran_plot = $curplot
setplot const
let drift_mv     = 1000 * vecmax(abs({$tran_plot}.moves))
let tail_amp     = {$tran_plot}.tail_amp
let sink_amp     = {$tran_plot}.sink_amp
let kick_tail_mv = 1000 * (tail_amp - {$tran_plot}.tail_smp)
let kick_sink_mv = 1000 * (sink_amp - {$tran_plot}.sink_smp)

* ---------------------------------------------------- kicked bias
altermod lpath ind = $&lbench_c
alter vtail dc = $&tail_amp
alter vsink dc = $&sink_amp
op
let offsets = vector(5)
let offsets[0] = v(outp) - {$tran_plot}.tr_outp
let offsets[1] = v(outn) - {$tran_plot}.tr_outn
let offsets[2] = v(sump) - {$tran_plot}.tr_sump
let offsets[3] = v(sumn) - {$tran_plot}.tr_sumn
let offsets[4] = v(vctl) - {$tran_plot}.tr_vctl
let ocm = (v(outp) + v(outn)) / 2 - v(vcm)
set op_plot = $curplot
setplot const
let offset_mv      = 1000 * vecmax(abs({$op_plot}.offsets))
let offset_out_mv  = 1000 * max(abs({$op_plot}.offsets[0]), abs({$op_plot}.offsets[1]))
let offset_sum_mv  = 1000 * max(abs({$op_plot}.offsets[2]), abs({$op_plot}.offsets[3]))
let offset_vctl_mv = 1000 * abs({$op_plot}.offsets[4])
let ocm_mv         = 1000 * {$op_plot}.ocm

* ---------------------------------------------------- gain against swing
* targets are differential, twice the swing per side
let gains = vector(5)
let k = 0
alter @vtgt[acmag] = 1
foreach target 0 0.5 -0.5 0.8 -0.8
  alter vtgt dc = $target
  ac lin 1 1 1
  let gain_here = mag((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  set ac_plot = $curplot
  setplot const
  let gains[k] = {$ac_plot}.gain_here
  let k = k + 1
end

let gain_db      = db(gains[0])
let gain_p250_db = db(gains[1])
let gain_m250_db = db(gains[2])
let gain_p400_db = db(gains[3])
let gain_m400_db = db(gains[4])
let flat_250     = max(1 / gains[1], 1 / gains[2]) - 1 / gains[0]
let flat_400     = max(1 / gains[3], 1 / gains[4]) - 1 / gains[0]

echo "gain_db = $&gain_db"
echo "gain_p250_db = $&gain_p250_db"
echo "gain_m250_db = $&gain_m250_db"
echo "gain_p400_db = $&gain_p400_db"
echo "gain_m400_db = $&gain_m400_db"
echo "flat_250 = $&flat_250"
echo "flat_400 = $&flat_400"
echo "op_offset_mv = $&offset_mv"
echo "op_offset_out_mv = $&offset_out_mv"
echo "op_offset_sum_mv = $&offset_sum_mv"
echo "op_offset_vctl_mv = $&offset_vctl_mv"
echo "op_drift_mv = $&drift_mv"
echo "ocm_mv = $&ocm_mv"
echo "line_nl_v = $&line_nl"
echo "tail_amp_v = $&tail_amp"
echo "sink_amp_v = $&sink_amp"
echo "kick_tail_mv = $&kick_tail_mv"
echo "kick_sink_mv = $&kick_sink_mv"
* simulated and CPU time of this run, read by tools/results_table.py
setplot const
let sim_us = 1e6 * tstop
echo "sim_us = $&sim_us"
rusage time
.endc
.end
