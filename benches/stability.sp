* stability.sp  loop gain of the stage in amplify
* ------------------------------------------------------------------
* Each loop is broken at a gate by a series source on the gate side
* and a shunt current source on the driving side, and the loop gain is
* taken from the two runs by Tian's formula. Voltage injection alone
* reads high, because the gates are not light against the capacitors
* that drive them. At vctl it never falls below about 8, and at the
* OTA inputs it is printed for comparison (*_vinj_*).
*
* The settled values come from a short transient in this deck. It
* starts from the DC solution in amplify and closes byp for the first
* phase, so that the kicked lines open in their periodic steady state,
* and op_drift_mv is its change over the last cycle. The DC solution
* then holds each line at its measured amplify level.
* ------------------------------------------------------------------
.include $ROOT/benches/stage_open.inc

.param gain    = 1
.param lbench  = 1e6
.param g1      = {gain == 1 ? 1 : 0}
.param g2      = {gain == 2 ? 1 : 0}
.param g4      = {gain == 4 ? 1 : 0}
.param g8      = {gain == 8 ? 1 : 0}
.csparam vdd_c = {vdd}
.csparam lbench_c = {lbench}

* ---------------------------------------------------------------- stage
* the stage with the loop breaks at the OTA inputs and vctl
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ sump sumn gn gp vctl vctlg vcmi vsum bp1 bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b stage_open

* loop breaks
vbrkn gn    sumn dc 0 ac 0
vbrkp gp    sump dc 0 ac 0
vbrkc vctlg vctl dc 0 ac 0
ibrkn 0     sumn dc 0 ac 0
ibrkp 0     sump dc 0 ac 0
ibrkc 0     vctl dc 0 ac 0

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
* sit at vsum with unity differential feedback.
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
save v(outp) v(outn) v(sump) v(sumn) v(vctl) v(vctlg) v(gp) v(gn) v(tailg) v(sinkg)
+ v(vcm) v(xdut.xbias.nl) v(xdut.xota.fold1) v(xdut.xota.fold2) i(vbrkp) i(vbrkn) i(vbrkc)

* Vectors made here, before any analysis, sit in the const plot and
* stay visible from every plot that follows.
let cycles = 6
let tstop  = cycles * 200n + 98n
let tend   = tstop - 1n
let tprev  = tend - 200n
let tamp1  = tstop - 98n
let tamp2  = tstop - 1n
let tsmp1  = tstop - 198n
let tsmp2  = tstop - 100n

* The line sources start at nl, so that opening their paths moves
* nothing.
op
setplot const
let line_nl = op1.v(xdut.xbias.nl)

* pass 1 at the row's gain, pass 2 at gain 2 for its crossover
let pass = 1
while pass <= 2
  if pass = 2
    alter vgs1 dc = 0
    alter vgs0 dc = $&vdd_c
    alter vkt1 dc = $&vdd_c
    alter vkt2 dc = $&vdd_c
    alter vkt4 dc = 0
    alter vkt8 dc = 0
    alter vks1 dc = 0
    alter vks2 dc = 0
    alter vks4 dc = $&vdd_c
    alter vks8 dc = $&vdd_c
  end

  * ------------------------------------------------ settled transient
  * A large inductor stalls the time step at the clock edges, so the
  * open paths carry a small one while the transient runs.
  altermod lpath ind = 1n
  alter vtail dc = $&line_nl
  alter vsink dc = $&line_nl
  tran 0.5n $&tstop 0 5n
  set tran_plot = $curplot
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
  let drift_mv = 1000 * vecmax(abs(moves))
  let kick_tail_mv = 1000 * (tail_amp - tail_smp)
  let kick_sink_mv = 1000 * (sink_amp - sink_smp)

  * ------------------------------------------------ kicked bias
  altermod lpath ind = $&lbench_c
  alter vtail dc = $&tail_amp
  alter vsink dc = $&sink_amp
  op
  set op_plot = $curplot
  let offsets = vector(5)
  let offsets[0] = v(outp) - {$tran_plot}.tr_outp
  let offsets[1] = v(outn) - {$tran_plot}.tr_outn
  let offsets[2] = v(sump) - {$tran_plot}.tr_sump
  let offsets[3] = v(sumn) - {$tran_plot}.tr_sumn
  let offsets[4] = v(vctl) - {$tran_plot}.tr_vctl
  let offset_mv = 1000 * vecmax(abs(offsets))
  let offset_out_mv = 1000 * max(abs(offsets[0]), abs(offsets[1]))
  let offset_sum_mv = 1000 * max(abs(offsets[2]), abs(offsets[3]))
  let offset_vctl_mv = 1000 * abs(offsets[4])
  let ocm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))

  * ------------------------------------------------ differential loop
  alter @vbrkp[acmag] = 1
  alter @vbrkn[acmag] = 1
  alter @vbrkn[acphase] = 180
  ac dec 40 10k 10g
  set v_plot = $curplot
  let tv = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
  let tv_mag = mag(tv)
  let tv_deg = 180 / pi * ph(tv)
  * folding pole where the folding node lags its gate by a further 45 deg
  let fold_deg = 180 / pi * ph(-(v(xdut.xota.fold1) - v(xdut.xota.fold2)) / (v(gn) - v(gp)))
  meas ac fc_vinj when tv_mag=1 fall=1
  meas ac ph_vinj find tv_deg at=fc_vinj
  meas ac fold_pole when fold_deg=-45 fall=last
  alter @vbrkp[acmag] = 0
  alter @vbrkn[acmag] = 0
  alter @ibrkp[acmag] = 1
  alter @ibrkn[acmag] = 1
  alter @ibrkn[acphase] = 180
  ac dec 40 10k 10g
  set i_plot = $curplot
  alter @ibrkp[acmag] = 0
  alter @ibrkn[acmag] = 0
  let iload = -(i(vbrkp) - i(vbrkn))
  let ti = -(iload - 2) / iload
  let tv = {$v_plot}.tv
  let tdm = (tv * ti - 1) / (tv + ti + 2)
  let tdm_mag = mag(tdm)
  let tdm_deg = 180 / pi * ph(tdm)
  meas ac fc_dm when tdm_mag=1 fall=1
  meas ac ph_dm find tdm_deg at=fc_dm

  setplot const
  let pm_dm       = 180 + {$i_plot}.ph_dm
  let fc_dm_mhz   = {$i_plot}.fc_dm / 1e6
  let pm_vinj     = 180 + {$v_plot}.ph_vinj
  let fc_vinj_mhz = {$v_plot}.fc_vinj / 1e6
  let fold_mhz    = {$v_plot}.fold_pole / 1e6
  let offset_mv   = {$op_plot}.offset_mv
  let offset_out  = {$op_plot}.offset_out_mv
  let offset_sum  = {$op_plot}.offset_sum_mv
  let offset_vctl = {$op_plot}.offset_vctl_mv
  let ocm_mv      = {$op_plot}.ocm_mv
  let drift_mv    = {$tran_plot}.drift_mv
  let tail_amp    = {$tran_plot}.tail_amp
  let sink_amp    = {$tran_plot}.sink_amp
  let kick_tail   = {$tran_plot}.kick_tail_mv
  let kick_sink   = {$tran_plot}.kick_sink_mv

  if pass = 1
    echo "pm_dm_deg = $&pm_dm"
    echo "fc_dm_mhz = $&fc_dm_mhz"
    echo "fold_pole_mhz = $&fold_mhz"
    echo "pm_dm_vinj_deg = $&pm_vinj"
    echo "fc_dm_vinj_mhz = $&fc_vinj_mhz"
    echo "op_offset_mv = $&offset_mv"
    echo "op_offset_out_mv = $&offset_out"
    echo "op_offset_sum_mv = $&offset_sum"
    echo "op_offset_vctl_mv = $&offset_vctl"
    echo "op_drift_mv = $&drift_mv"
    echo "ocm_mv = $&ocm_mv"
    echo "line_nl_v = $&line_nl"
    echo "tail_amp_v = $&tail_amp"
    echo "sink_amp_v = $&sink_amp"
    echo "kick_tail_mv = $&kick_tail"
    echo "kick_sink_mv = $&kick_sink"

    * ---------------------------------------------- common-mode loop
    * Current injection alone (*_iinj_*) is close here, since the
    * driving side is light against the gates, and serves as a check.
    alter @vbrkc[acmag] = 1
    ac dec 40 10k 10g
    set v_plot = $curplot
    let tv = -v(vctl) / v(vctlg)
    alter @vbrkc[acmag] = 0
    alter @ibrkc[acmag] = 1
    ac dec 40 10k 10g
    set i_plot = $curplot
    alter @ibrkc[acmag] = 0
    let iload = -i(vbrkc)
    let ti = -(iload - 1) / iload
    let ti_mag = mag(ti)
    let ti_deg = 180 / pi * ph(ti)
    let tv = {$v_plot}.tv
    let tcm = (tv * ti - 1) / (tv + ti + 2)
    let tcm_mag = mag(tcm)
    let tcm_deg = 180 / pi * ph(tcm)
    meas ac fc_cm when tcm_mag=1 fall=1
    meas ac ph_cm find tcm_deg at=fc_cm
    meas ac fc_iinj when ti_mag=1 fall=1
    meas ac ph_iinj find ti_deg at=fc_iinj
    setplot const
    let pm_cm       = 180 + {$i_plot}.ph_cm
    let fc_cm_mhz   = {$i_plot}.fc_cm / 1e6
    let pm_ciinj    = 180 + {$i_plot}.ph_iinj
    echo "pm_cm_deg = $&pm_cm"
    echo "fc_cm_mhz = $&fc_cm_mhz"
    echo "pm_cm_iinj_deg = $&pm_ciinj"
  else
    echo "fc_g2_mhz = $&fc_dm_mhz"
    echo "pm_g2_deg = $&pm_dm"
    echo "op_offset_g2_mv = $&offset_mv"
    echo "op_drift_g2_mv = $&drift_mv"
    echo "tail_amp_g2_v = $&tail_amp"
    echo "sink_amp_g2_v = $&sink_amp"
  end
  setplot const
  let pass = pass + 1
end
* simulated and CPU time of this run, read by tools/results_table.py
setplot const
let sim_us = 2e6 * tstop
echo "sim_us = $&sim_us"
rusage time
.endc
.end
