* ------------------------------------------------------------------
* wake_stage.inc  stage and sequencer of the wake benches
* ------------------------------------------------------------------
* The supply ramps with pd high and the vcm pin uncharged, under the
* largest load allowed on it. pd is released 10 us later, 2 ns after a
* p1 edge (the longest wait for the synchroniser), then asserted again
* and released a second time. The sequencer is co-simulated. The clocks
* stretch the first amplify phase after each ready to 500 ns.
.include $ROOT/build/netlist/pga.spice
.include $ROOT/benches/clocks/wake.inc
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay=1n
.include $ROOT/rtl/seq_cosim.inc

.param vin_diff = {0.8 / gain}
.param g1level  = {gain >= 4 ? dvdd : 0}
.param g0level  = {(gain == 2 || gain == 8) ? dvdd : 0}

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* pins: release in cycle 50, power down in cycle 65, release in cycle 67
vpd pd 0 pwl(0 {dvdd} 10002n {dvdd} 10002.2n 0 13401.5n 0 13401.7n {dvdd} 13803.5n {dvdd} 13803.7n 0)
vg1 g1 0 {g1level}
vg0 g0 0 {g0level}

* input through 1 kOhm around vcm, positive for the first release and
* negative for the second, flipped while the stage is powered down
vip sp vcm pwl(0 {vin_diff / 2} 13601.5n {vin_diff / 2} 13602.5n {-vin_diff / 2})
vin sn vcm pwl(0 {-vin_diff / 2} 13601.5n {-vin_diff / 2} 13602.5n {vin_diff / 2})
rsp sp inp 1k
rsn sn inn 1k

* the largest load allowed on the vcm pin: 20 pF and 10 nA
cvcm vcm 0 20p
ivcm vcm 0 10n

xseq p1 pd g1 g0 en byp hold clk_en ready gs1 gs0 dvdd 0 seq_bridge
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

.option method=gear reltol=1e-3 trtol=50
