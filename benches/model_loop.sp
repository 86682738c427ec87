* model_loop.sp  loop, transconductance and slew current of one gain
* ------------------------------------------------------------------
* Run by benches/model.py, which sets gain. The stage sits in amplify
* at its kicked bias, reached as in the stability bench: a settled
* transient from the DC solution, then every kicked line held at its
* measured amplify level. Each figure below is of that bias.
*
* The loop is broken at the OTA inputs as in the stability bench, and
* the same voltage injection run gives the feedback factor, and a servo on the summing nodes sets the output for the gain
* against swing, as in the OTA gain bench. The transconductance is the differential output current into
* an AC short at 1 MHz, and the slew current that into the settled
* output levels with the input pair fully steered.
* ------------------------------------------------------------------
.include $ROOT/benches/stage_open.inc

.param lbench  = 1e6
.param g1      = {gain == 1 ? 1 : 0}
.param g2      = {gain == 2 ? 1 : 0}
.param g4      = {gain == 4 ? 1 : 0}
.param g8      = {gain == 8 ? 1 : 0}
.param overdrive = 0.3
.param line_tail = 0
.param line_sink = 0
.csparam lbench_c    = {lbench}
.csparam overdrive_c = {overdrive}
.csparam line_tail_c = {line_tail}
.csparam line_sink_c = {line_sink}

* ---------------------------------------------------------------- stage
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ sump sumn gn gp vctl vctlg vcmi vsum bp1 bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b stage_open

* loop breaks
vbrkn gn    sumn dc 0 ac 0
vbrkp gp    sump dc 0 ac 0
vbrkc vctlg vctl dc 0
ibrkn 0     sumn dc 0 ac 0
ibrkp 0     sump dc 0 ac 0

* output shorts and holds, open until altered
vshp  outp   nshp 0
vshn  outn   nshn 0
cshp  nshp   0 1e-18
cshn  nshn   0 1e-18
vhldp nhldp  0 {vdd / 2}
vhldn nhldn  0 {vdd / 2}
rhldp outp   nhldp 1e15
rhldn outn   nhldn 1e15

* sampling capacitance of one side, on its own array
xcaps 0 capp capn cbot cbot cbot cbot cbot cbot cbot cbot cap_array
vcbot cbot   0 dc 0 ac 1
vcapp capp   0 0
vcapn capn   0 0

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
* transient, as in the stability bench.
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

* The settled transient lets its truncation error reach 50 times the
* estimate (7 by default) and its steps 5 ns, which halves its time with
* the line levels unchanged to a tenth of a millivolt.
.option method=gear reltol=1e-4 noopiter trtol=50
* the wake one-shot's delay node tied for DC solutions (see the file)
.include $ROOT/benches/dc_hint.inc
.control
set num_threads=1
save v(outp) v(outn) v(sump) v(sumn) v(vctl) v(gp) v(gn) v(tailg) v(sinkg)
+ v(xdut.xbias.nl) i(vbrkp) i(vbrkn) i(vshp) i(vshn) i(vcapp)

let cycles = 6
let tstop  = cycles * 200n + 98n
let tend   = tstop - 1n
let tamp1  = tstop - 98n
let tamp2  = tstop - 1n
let tsmp1  = tstop - 198n
let tsmp2  = tstop - 100n

* ---------------------------------------------------- settled transient
* Given line levels, from the judged phase of a step, stand in for it.
let tail_amp = line_tail_c
let sink_amp = line_sink_c
if line_tail_c = 0
  op
  setplot const
  let line_nl = op1.v(xdut.xbias.nl)
  altermod lpath ind = 1n
  alter vtail dc = $&line_nl
  alter vsink dc = $&line_nl
  tran 1n $&tstop 0 5n
  set tran_plot = $curplot
  meas tran tail_amp_tr avg  v(tailg) from=$&tamp1 to=$&tamp2
  meas tran sink_amp_tr avg  v(sinkg) from=$&tamp1 to=$&tamp2
  setplot const
  let tail_amp = {$tran_plot}.tail_amp_tr
  let sink_amp = {$tran_plot}.sink_amp_tr
end

* ---------------------------------------------------- kicked bias
altermod lpath ind = $&lbench_c
alter vtail dc = $&tail_amp
alter vsink dc = $&sink_amp
op
set op_plot = $curplot
setplot const
let outp_op = {$op_plot}.v(outp)
let outn_op = {$op_plot}.v(outn)

* ---------------------------------------------------- gain against swing
* As in the OTA gain bench: the servo sets the differential output to
* each target, and the gain is taken at 1 Hz. Targets are differential.
setplot const
let gains = vector(5)
let k = 0
alter @vtgt[acmag] = 1
foreach level 0 0.5 -0.5 0.8 -0.8
  alter vtgt dc = $level
  ac lin 1 1 1
  let gain_here = mag((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  set swing_plot = $curplot
  setplot const
  let gains[k] = {$swing_plot}.gain_here
  let k = k + 1
end
alter vtgt dc = 0
alter @vtgt[acmag] = 0
let gain_db      = db(gains[0])
let gain_p250_db = db(gains[1])
let gain_m250_db = db(gains[2])
let gain_p400_db = db(gains[3])
let gain_m400_db = db(gains[4])

* ---------------------------------------------------- loop gain
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac dec 20 100k 3g
set v_plot = $curplot
let tv = -(v(sump) - v(sumn)) / (v(gp) - v(gn))
let beta_f = mag((v(sump) - v(sumn)) / (v(outp) - v(outn)))
let tv_mag = mag(tv)
let tv_deg = 180 / pi * ph(tv)
meas ac fc_vinj when tv_mag=1 fall=1
meas ac beta find beta_f at=300k
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter @ibrkp[acmag] = 1
alter @ibrkn[acmag] = 1
alter @ibrkn[acphase] = 180
ac dec 20 100k 3g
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

* ---------------------------------------------------- transconductance
alter cshp = 1e-6
alter cshn = 1e-6
alter @vbrkp[acmag] = 1
alter @vbrkn[acmag] = 1
alter @vbrkn[acphase] = 180
ac lin 1 1meg 1meg
set gm_plot = $curplot
let gm_here = mag((i(vshp) - i(vshn)) / (v(gp) - v(gn)))
alter @vbrkp[acmag] = 0
alter @vbrkn[acmag] = 0
alter cshp = 1e-18
alter cshn = 1e-18

* ---------------------------------------------------- slew current
* The outputs are held at their settled levels and the pair is
* steered both ways, each side by the overdrive.
setplot const
let od = overdrive_c
alter vhldp dc = $&outp_op
alter vhldn dc = $&outn_op
alter rhldp = 1
alter rhldn = 1
alter vbrkp dc = $&od
let odn = -od
alter vbrkn dc = $&odn
op
set up_plot = $curplot
let slew_up = ((v(outp) - outp_op) - (v(outn) - outn_op)) / 1
alter vbrkp dc = $&odn
alter vbrkn dc = $&od
op
set down_plot = $curplot
let slew_down = ((v(outp) - outp_op) - (v(outn) - outn_op)) / 1

* ---------------------------------------------------- sampling capacitance
ac lin 1 1meg 1meg
set cap_plot = $curplot
let c_here = mag(i(vcapp)) / (2 * pi * 1meg)

* ---------------------------------------------------- figures
setplot const
let pm_deg      = 180 + {$i_plot}.ph_dm
let fc_mhz      = {$i_plot}.fc_dm / 1e6
let fc_vinj_mhz = {$v_plot}.fc_vinj / 1e6
let beta_v      = {$v_plot}.beta
let gm_ms       = 1000 * {$gm_plot}.gm_here
let slew_up_ua  = 1e6 * {$up_plot}.slew_up
let slew_dn_ua  = 1e6 * {$down_plot}.slew_down
let c_sample_pf = 1e12 * {$cap_plot}.c_here
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"
echo "fc_vinj_mhz = $&fc_vinj_mhz"
echo "beta = $&beta_v"
echo "gm_ms = $&gm_ms"
echo "slew_up_ua = $&slew_up_ua"
echo "slew_down_ua = $&slew_dn_ua"
echo "c_sample_pf = $&c_sample_pf"
echo "gain_db = $&gain_db"
echo "gain_p250_db = $&gain_p250_db"
echo "gain_m250_db = $&gain_m250_db"
echo "gain_p400_db = $&gain_p400_db"
echo "gain_m400_db = $&gain_m400_db"
echo "tail_amp_v = $&tail_amp"
echo "sink_amp_v = $&sink_amp"
* simulated time of the settled transient, read by tools/results_table.py
setplot const
if line_tail_c = 0
  let sim_us = 1e6 * tstop
else
  let sim_us = 0
end
echo "sim_us = $&sim_us"
rusage time
.endc
.end
