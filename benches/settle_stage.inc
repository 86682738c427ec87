* ------------------------------------------------------------------
* settle_stage.inc  stage, clocks and held input of the settle benches
* ------------------------------------------------------------------
* Whole stage from a cold supply: bias and hold for four cycles, as the
* sequencer gives them, and free cycles with a negative input. Two
* judged cycles follow, each with a 500 ns amplify phase: a positive
* step after the negative samples, then a negative step after it. The
* including deck sets vin_cm and includes the clocks first.
.include $ROOT/build/netlist/pga.spice

.param vout_step = 0.8
.param vin_step  = {vout_step / gain}
.param g1level   = {gain >= 4 ? vdd : 0}
.param g0level   = {(gain == 2 || gain == 8) ? vdd : 0}

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* control lines, as the sequencer drives them after a wake
ven   en     0 pwl(0 0 200n 0 200.2n {vdd})
vbyp  byp    0 pwl(0 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0)
vhold hold   0 pwl(0 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0)
vclk  clk_en 0 pwl(0 0 1000n 0 1000.2n {vdd})
vgs1  gs1    0 {g1level}
vgs0  gs0    0 {g0level}

* input through 1 kOhm, common mode vin_cm from vcm
* The sign flips in the gap before each judged cycle, so no sampled or
* judged phase sees the edge.
.param vin_low  = {vin_cm - vin_step / 2}
.param vin_high = {vin_cm + vin_step / 2}
.param flip1    = {judged_cycle1 - 1n}
.param flip2    = {judged_cycle2 - 1n}
vip sp vcm pwl(0 {vin_low} {flip1} {vin_low} {flip1 + 0.6n} {vin_high} {flip2} {vin_high} {flip2 + 0.6n} {vin_low})
vin sn vcm pwl(0 {vin_high} {flip1} {vin_high} {flip1 + 0.6n} {vin_low} {flip2} {vin_low} {flip2 + 0.6n} {vin_high})
rsp sp inp 1k
rsn sn inn 1k

xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

* A relative tolerance of 1e-3 and a truncation allowance of 50 leave
* the judged errors at slow_hot within 0.0001% of a run at 1e-4 and 7,
* at a third of its CPU time; the judged windows keep 0.5 ns steps.
.option method=gear reltol=1e-3 trtol=50
