* noise.sp  noise of the stage in amplify, an estimate
* ------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the input-referred noise
* is estimated from the sampled kT/C of the array and the .noise of the
* stage held statically in amplify, from 0.5 Hz to 1 GHz.
* benches/noise_estimate.py combines the two from noise.txt.
*
* C_total comes from an AC run on a spare cap_array. C_p comes from
* the differential divider between bottom plates and summing nodes at
* the sampling instant, with p1 open and p1d still closed. vota at one
* OTA input only names an input for .noise.
*
* The settled values come from a short transient in this deck, as in
* the ota_dc bench, and the DC solution holds each kicked line at its
* measured level.
* ------------------------------------------------------------------
.include $ROOT/benches/stage_open.inc

.param gain    = 2
.param lbench  = 1e6
.param lnoise  = 1e15
.param g1      = {gain == 1 ? 1 : 0}
.param g2      = {gain == 2 ? 1 : 0}
.param g4      = {gain == 4 ? 1 : 0}
.param g8      = {gain == 8 ? 1 : 0}
.csparam vdd_c    = {vdd}
.csparam lbench_c = {lbench}
.csparam lnoise_c = {lnoise}
.csparam gain_c   = {gain}
.csparam kt1_amp  = {(1 - g1) * vdd}
.csparam kt2_amp  = {g2 * vdd}
.csparam kt4_amp  = {g4 * vdd}
.csparam kt8_amp  = {g8 * vdd}
.csparam ks1_amp  = {g1 * vdd}
.csparam ks2_amp  = {(1 - g2) * vdd}
.csparam ks4_amp  = {(1 - g4) * vdd}
.csparam ks8_amp  = {(1 - g8) * vdd}

* ---------------------------------------------------------------- stage
* the stage as pga, with vota at one OTA input
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ sump sumn gn sump vctl vctl vcmi vsum bp1 bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b stage_open
vota  gn     sumn dc 0 ac 0

* spare array for C_total, positive side driven
XCAPM 0 captop 0 capbot capbot capbot capbot 0 0 0 0 cap_array
vcapt captop 0 0
vcapb capbot 0 dc 0 ac 1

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
vinp  sp     vcm dc 0 ac 0
vinn  sn     vcm dc 0 ac 0
rsp   sp     inp 1k
rsn   sn     inn 1k
cl1   outp   0 1p
cl2   outn   0 1p

* bench-only DC paths
* Each path is closed for every DC solution and opens 2 ns into the
* transient, which then runs free from the amplify operating point.
* The vctl servo holds outcm - vctl = vcm - bp1, the charge balance of
* the refreshed capacitors at the end of amplify. The summing nodes
* sit at vsum with unity differential feedback. For .noise the paths
* carry an inductor so large that they resonate with the summing
* nodes below 0.01 Hz.
.subckt dcpath node level
bsw   level mid  i = v(level, mid) * (1e-15 + max(0, min(1, 2 - time / 1n)))
lsw   mid   node lpath
.ends
.model lpath l ind={lbench}
bsrvc nsrvc  0 v = v(bp1) + (v(outp) + v(outn)) / 2 - v(vcm)
bsrvp nsrvp  0 v = v(vsum) + (v(outp) - v(outn)) / 2
bsrvn nsrvn  0 v = v(vsum) - (v(outp) - v(outn)) / 2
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
+ v(xdut.bota_p) v(xdut.bota_n) i(vcapt)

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
let tail_smp     = {$tran_plot}.tail_smp
let sink_smp     = {$tran_plot}.sink_smp

* ---------------------------------------------------- sampling instant
* p1 open, p1d closed, lines and plates at their sampling levels
altermod lpath ind = $&lnoise_c
alter vp1d dc = $&vdd_c
alter vp2 dc = 0
alter vp2d dc = 0
alter vtail dc = $&tail_smp
alter vsink dc = $&sink_smp
alter vkt1 dc = $&vdd_c
alter vkt2 dc = 0
alter vkt4 dc = 0
alter vkt8 dc = 0
alter vks1 dc = 0
alter vks2 dc = $&vdd_c
alter vks4 dc = $&vdd_c
alter vks8 dc = $&vdd_c
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 180
ac lin 1 1meg 1meg
let c_total = mag(i(vcapt)) / (2 * pi * 1meg)
let divider = real((v(xdut.bota_p) - v(xdut.bota_n)) / (v(sump) - v(sumn)))
set cap_plot = $curplot
setplot const
let c_total = {$cap_plot}.c_total
let c_p     = c_total * ({$cap_plot}.divider - 1)

* ---------------------------------------------------- amplify
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter vp1d dc = 0
alter vp2 dc = $&vdd_c
alter vp2d dc = $&vdd_c
alter vtail dc = $&tail_amp
alter vsink dc = $&sink_amp
alter vkt1 dc = $&kt1_amp
alter vkt2 dc = $&kt2_amp
alter vkt4 dc = $&kt4_amp
alter vkt8 dc = $&kt8_amp
alter vks1 dc = $&ks1_amp
alter vks2 dc = $&ks2_amp
alter vks4 dc = $&ks4_amp
alter vks8 dc = $&ks8_amp
op
let offsets = vector(5)
let offsets[0] = v(outp) - {$tran_plot}.tr_outp
let offsets[1] = v(outn) - {$tran_plot}.tr_outn
let offsets[2] = v(sump) - {$tran_plot}.tr_sump
let offsets[3] = v(sumn) - {$tran_plot}.tr_sumn
let offsets[4] = v(vctl) - {$tran_plot}.tr_vctl
set op_plot = $curplot
setplot const
let offset_mv      = 1000 * vecmax(abs({$op_plot}.offsets))
let offset_out_mv  = 1000 * max(abs({$op_plot}.offsets[0]), abs({$op_plot}.offsets[1]))
let offset_sum_mv  = 1000 * max(abs({$op_plot}.offsets[2]), abs({$op_plot}.offsets[3]))
let offset_vctl_mv = 1000 * abs({$op_plot}.offsets[4])

* ---------------------------------------------------- noise
* The last argument keeps each device's integrated noise in the plot
* that noise leaves current.
save all
noise v(outp,outn) vota dec 20 0.5 1g 1
print all > noise.txt
echo "c_total = $&c_total" >> noise.txt
echo "c_p = $&c_p" >> noise.txt
echo "gain = $&gain_c" >> noise.txt
echo "temp_c = $temp" >> noise.txt
let onoise_uv = 1e6 * onoise_total

let c_total_pf = 1e12 * c_total
let c_p_pf     = 1e12 * c_p
echo "onoise_uvrms = $&onoise_uv"
echo "c_total_pf = $&c_total_pf"
echo "c_p_pf = $&c_p_pf"
echo "op_offset_mv = $&offset_mv"
echo "op_offset_out_mv = $&offset_out_mv"
echo "op_offset_sum_mv = $&offset_sum_mv"
echo "op_offset_vctl_mv = $&offset_vctl_mv"
echo "op_drift_mv = $&drift_mv"
echo "line_nl_v = $&line_nl"
echo "tail_amp_v = $&tail_amp"
echo "sink_amp_v = $&sink_amp"
* simulated and CPU time of this run, read by tools/results_table.py
setplot const
let sim_us = 1e6 * tstop
echo "sim_us = $&sim_us"
rusage time
.endc
.end
