* ota_core_dc.sp  open-loop DC gain of the OTA core alone
* ------------------------------------------------------------------
* The core is biased by bias_gen as in the stage, at gain 2. Bench
* servos set the output common mode where the CMFB's charge balance
* puts it and the differential output to the target. The gain is the
* ratio of the differential output to the differential input at 1 Hz.
*
* The kicked line levels come from a short transient in this deck. The
* gain-2 plates toggle with the phases after the byp preset of the
* stage, and the lines run free through bias_gen. The DC solution then
* holds each line at its average over the last amplify phase.
* ------------------------------------------------------------------
.include $ROOT/build/netlist/bias_gen.spice

.param lbench = 1e6
.csparam lbench_c = {lbench}

* ---------------------------------------------------------------- core
XBIAS avdd 0 iref en byp bp1 bp2 bn1 tailg sinkg vcm vcmi vsum bias_gen
XOTA  avdd 0 inp inn outp outn bp1 vctl bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b cx ota_core

* ---------------------------------------------------------------- bench
vdd   avdd   0 {vdd}
vref  vref   0 {vdd}
iref  vref   iref 10u
ven   en     0 {vdd}
vbyp  byp    0 dc 0 pwl(0 0 3n 0 3.2n {vdd} 100n {vdd} 100.2n 0)
vcx   cx     0 {vdd}
cl1   outp   0 1p
cl2   outn   0 1p

* kick plates at the amplify levels of gain 2
* Amplify runs from 199.6 ns to 298 ns of every 200 ns period, as in
* the stage's OTA bench. While byp is closed, half a holds its amplify
* level and half b its sample level.
vkt1a kt1a 0 {vdd}
vkt1b kt1b 0 {vdd}
vkt2a kt2a 0 dc {vdd} pwl(0 {vdd} 100.2n {vdd} 100.4n 0 199.4n 0 199.6n {vdd} 298n {vdd} 298.2n 0 399.4n 0 r=199.4n)
vkt2b kt2b 0 dc {vdd} pwl(0 {vdd} 3.2n {vdd} 3.4n 0 199.4n 0 199.6n {vdd} 298n {vdd} 298.2n 0 399.4n 0 r=199.4n)
vkt4a kt4a 0 0
vkt4b kt4b 0 0
vkt8a kt8a 0 0
vkt8b kt8b 0 0
vks1a ks1a 0 0
vks1b ks1b 0 0
vks2a ks2a 0 dc 0 pwl(0 0 100.2n 0 100.4n {vdd} 199.4n {vdd} 199.6n 0 298n 0 298.2n {vdd} 399.4n {vdd} r=199.4n)
vks2b ks2b 0 dc 0 pwl(0 0 3.2n 0 3.4n {vdd} 199.4n {vdd} 199.6n 0 298n 0 298.2n {vdd} 399.4n {vdd} r=199.4n)
vks4a ks4a 0 {vdd}
vks4b ks4b 0 {vdd}
vks8a ks8a 0 {vdd}
vks8b ks8b 0 {vdd}

* servos
* The vctl servo holds outcm - vctl = vcm - bp1, the charge balance of
* the CMFB's refreshed capacitors at the end of amplify. The paths
* carry 100 nH and 1 kOhm while the transient runs. With 1 nH the
* extracted core at the fast corner stalled the time step at a plate
* edge.
.model lpath l ind={lbench}
bsrvc nsrvc  0 v = v(bp1) + (v(outp) + v(outn)) / 2 - v(vcm)
bsrvp nsrvp  0 v = v(vsum) - (v(outp) - v(outn) - v(target)) / 2
bsrvn nsrvn  0 v = v(vsum) + (v(outp) - v(outn) - v(target)) / 2
vtgt  target 0 dc 0 ac 1
lsrvc nsrvc  msrvc lpath
lsrvp nsrvp  msrvp lpath
lsrvn nsrvn  msrvn lpath
rsrvc msrvc  vctl 1k
rsrvp msrvp  inp  1k
rsrvn msrvn  inn  1k

* line holds, closed for every DC solution and open 2 ns into the
* transient
.subckt dcpath node level
bsw   level mid  i = v(level, mid) * (1e-15 + max(0, min(1, 2 - time / 1n)))
lsw   mid   node lpath
.ends
vtail ntail  0 {0.37 * vdd}
vsink nsink  0 {0.37 * vdd}
xtail tailg  ntail dcpath
xsink sinkg  nsink dcpath

* The direct Newton attempt is skipped and the lines are held, since
* free lines let the first steps drive the varactors' log(cosh) charge
* out of range, which ngspice reports as an error.
*
* The transient lets its truncation error reach 50 times the estimate
* (7 by default) and its steps 5 ns, as the stage's OTA gain bench does.
* With the default the extracted core with a b b a kick halves stalled
* at the byp edge at the fast corner: a Newton guess drove the charge of
* a sinkg varactor out of range (the CI run of d7983f5).
.option method=gear reltol=1e-4 noopiter trtol=50
.control
set num_threads=1
save v(outp) v(outn) v(tailg) v(sinkg) v(inp) v(inn) v(vcm) v(xbias.nl)
+ v(xota.tail) v(xota.fold1) v(xota.sink1)

* ---------------------------------------------------- kicked lines
op
let line_nl = v(xbias.nl)
alter vtail dc = $&line_nl
alter vsink dc = $&line_nl
altermod lpath ind = 100n
tran 0.5n 1298n 0 5n
meas tran tail_amp avg v(tailg) from=1200n to=1297n
meas tran tail_smp avg v(tailg) from=1100n to=1198n
meas tran sink_amp avg v(sinkg) from=1200n to=1297n
meas tran sink_smp avg v(sinkg) from=1100n to=1198n
let kick_tail_mv = 1000 * (tail_amp - tail_smp)
let kick_sink_mv = 1000 * (sink_amp - sink_smp)
echo "tail_amp_v = $&tail_amp"
echo "sink_amp_v = $&sink_amp"
echo "kick_tail_mv = $&kick_tail_mv"
echo "kick_sink_mv = $&kick_sink_mv"

* ---------------------------------------------------- gain
altermod lpath ind = $&lbench_c
alter vtail dc = $&tail_amp
alter vsink dc = $&sink_amp
op
let ocm_mv  = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let tail_v  = v(xota.tail)
let fold1_v = v(xota.fold1)
let sink1_v = v(xota.sink1)
echo "ocm_mv = $&ocm_mv"
echo "tail_v = $&tail_v"
echo "fold1_v = $&fold1_v"
echo "sink1_v = $&sink1_v"
ac lin 1 1 1
let gain_db = db(mag((v(outp) - v(outn)) / (v(inp) - v(inn))))
echo "gain_db = $&gain_db"
.endc
.end
