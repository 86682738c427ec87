* ota_core_dc.sp  open-loop DC gain of the OTA core alone
* ------------------------------------------------------------------
* The core is biased by bias_gen as in the stage, with the kick plates
* at their amplify levels for gain 2 and the lines at their static
* level. Bench servos set the output common mode where the CMFB's
* charge balance puts it and the differential output to the target.
* The gain is the ratio of the differential output to the
* differential input at 1 Hz.
*
* The lines carry no DC current, so each sits at bias_gen's node nl.
* Bench paths hold them there, first at a guess and then at the nl
* of that first solution.
* ------------------------------------------------------------------
.include $ROOT/build/netlist/bias_gen.spice

.param lbench = 1e6

* ---------------------------------------------------------------- core
XBIAS avdd 0 iref en byp bp1 bp2 bn1 tailg sinkg vcm vcmi vsum bias_gen
XOTA  avdd 0 inp inn outp outn bp1 vctl bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b cx ota_core

* ---------------------------------------------------------------- bench
vdd   avdd   0 {vdd}
vref  vref   0 {vdd}
iref  vref   iref 10u
ven   en     0 {vdd}
vbyp  byp    0 0
vcx   cx     0 {vdd}
cl1   outp   0 1p
cl2   outn   0 1p

* kick plates at the amplify levels of gain 2
vkt1a kt1a 0 {vdd}
vkt1b kt1b 0 {vdd}
vkt2a kt2a 0 {vdd}
vkt2b kt2b 0 {vdd}
vkt4a kt4a 0 0
vkt4b kt4b 0 0
vkt8a kt8a 0 0
vkt8b kt8b 0 0
vks1a ks1a 0 0
vks1b ks1b 0 0
vks2a ks2a 0 0
vks2b ks2b 0 0
vks4a ks4a 0 {vdd}
vks4b ks4b 0 {vdd}
vks8a ks8a 0 {vdd}
vks8b ks8b 0 {vdd}

* servos, closed for DC through large inductors
* The vctl servo holds outcm - vctl = vcm - bp1, the charge balance of
* the CMFB's refreshed capacitors at the end of amplify.
bsrvc nsrvc  0 v = v(bp1) + (v(outp) + v(outn)) / 2 - v(vcm)
bsrvp nsrvp  0 v = v(vsum) - (v(outp) - v(outn) - v(target)) / 2
bsrvn nsrvn  0 v = v(vsum) + (v(outp) - v(outn) - v(target)) / 2
vtgt  target 0 dc 0 ac 1
lsrvc nsrvc  vctl {lbench}
lsrvp nsrvp  inp  {lbench}
lsrvn nsrvn  inn  {lbench}

* line holds
vtail ntail  0 {0.37 * vdd}
vsink nsink  0 {0.37 * vdd}
ltail ntail  tailg {lbench}
lsink nsink  sinkg {lbench}

* The direct Newton attempt is skipped and the lines are held, since
* free lines let the first steps drive the varactors' log(cosh) charge
* out of range, which ngspice reports as an error.
.option method=gear reltol=1e-4 noopiter
.control
set num_threads=1
op
let line_nl = v(xbias.nl)
alter vtail dc = $&line_nl
alter vsink dc = $&line_nl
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
