* ------------------------------------------------------------------
* settle_stage.inc  stage, clocks and held input of the settle benches
* ------------------------------------------------------------------
* Whole stage from a cold supply: bias and hold for four cycles, as the
* sequencer gives them, six free cycles, then a sampling phase and a
* 500 ns amplify phase from 2299.5 ns. The including deck sets vin_cm.
.include $ROOT/build/netlist/pga.spice
.include $ROOT/benches/clocks/settle.inc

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

* held input through 1 kOhm, common mode vin_cm from vcm
vip sp vcm {vin_cm + vin_step / 2}
vin sn vcm {vin_cm - vin_step / 2}
rsp sp inp 1k
rsn sn inn 1k

xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

.option method=gear reltol=1e-4
