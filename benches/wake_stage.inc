* ------------------------------------------------------------------
* wake_stage.inc  stage and sequencer of the wake benches
* ------------------------------------------------------------------
* The supply ramps with pd high. pd is released 2 ns after a p1 edge,
* the longest wait for the synchroniser, then asserted again and
* released a second time. The sequencer is co-simulated.
.include $ROOT/build/netlist/pga.spice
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

* pins: release, power down, release again
vpd pd 0 pwl(0 {dvdd} 202n {dvdd} 202.2n 0 3200n 0 3200.2n {dvdd} 3602n {dvdd} 3602.2n 0)
vg1 g1 0 {g1level}
vg0 g0 0 {g0level}

* phase clocks
vp1  p1  0 pulse(0 {vdd} 0 0.2n 0.2n 97.6n 200n)
vp1d p1d 0 pulse(0 {vdd} 0 0.2n 0.2n 98.4n 200n)
vp2  p2  0 pulse(0 {vdd} 99.4n 0.2n 0.2n 98.4n 200n)
vp2d p2d 0 pulse(0 {vdd} 99.4n 0.2n 0.2n 99.0n 200n)

* held input through 1 kOhm around vcm
vip sp vcm {vin_diff / 2}
vin sn vcm {-vin_diff / 2}
rsp sp inp 1k
rsn sn inn 1k

* the largest load allowed on the vcm pin: 20 pF and 10 nA
cvcm vcm 0 20p
ivcm vcm 0 10n

* The keep-alive string charges that load with a 30 us time constant, so
* the pin starts at avdd/2 as after a long power-down. A release straight
* after power-on, with the pin still charging, is not judged here.
.ic v(vcm)={vdd / 2}

xseq p1 pd g1 g0 en byp hold clk_en ready gs1 gs0 dvdd 0 seq_bridge
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

.option method=gear reltol=1e-4
