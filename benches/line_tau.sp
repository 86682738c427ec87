* line_tau.sp  time constant of the two kicked lines
* ------------------------------------------------------------------
* The stage wakes as the sequencer wakes it and then idles with its
* clocks gated, so the lines sit at their DC level. The kick plates of
* each line then step up, the tail line's at 1.5 us and the sink line's
* at 7 us, and each time constant is read from the decay of its step.
* ------------------------------------------------------------------
.include $ROOT/benches/stage_open.inc

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* wake as the sequencer drives it, clocks gated after
ven   en     0 pwl(0 0 200n 0 200.2n {vdd})
vbyp  byp    0 pwl(0 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0)
vhold hold   0 pwl(0 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0)
vclk  clk_en 0 0
vgs1  gs1    0 0
vgs0  gs0    0 {vdd}
vp1   p1     0 {vdd}
vp1d  p1d    0 {vdd}
vp2   p2     0 0
vp2d  p2d    0 0

* input at vcm through 1 kOhm, ADC load
rsp   vcm    inp 1k
rsn   vcm    inn 1k
cl1   outp   0 1p
cl2   outn   0 1p

* kick plates of the OTA by line, each line stepped by a fifth of the
* supply in turn; the gain-1 plates are crossed inside ota_core
vtplate tplate 0 pwl(0 0 1500n 0 1500.2n {0.2 * vdd})
vsplate splate 0 pwl(0 0 7000n 0 7000.2n {0.2 * vdd})

xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ sump sumn sumn sump vctl vctl vcmi vsum bp1 bp2 bn1 tailg sinkg
+ kt1a kt1b kt2a kt2b kt4a kt4b kt8a kt8b ks1a ks1b ks2a ks2b ks4a ks4b ks8a ks8b
+ splate splate tplate tplate tplate tplate tplate tplate tplate tplate splate splate splate splate splate splate stage_open

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(tailg) v(sinkg)
tran 5n 12.5u uic

* level before each step, then the decay between 0.1 us and 1.1 us after
* it; the first 0.1 us holds a fast share through the devices' Miller
* capacitance, which the lines' own RC does not set
meas tran tail0 find v(tailg) at=1490n
meas tran tail1 find v(tailg) at=1600n
meas tran tail2 find v(tailg) at=2600n
meas tran sink0 find v(sinkg) at=6990n
meas tran sink1 find v(sinkg) at=7100n
meas tran sink2 find v(sinkg) at=8100n
let tau_tail_us = 1 / ln((tail1 - tail0) / (tail2 - tail0))
let tau_sink_us = 1 / ln((sink1 - sink0) / (sink2 - sink0))
let step_tail_mv = 1000 * (tail1 - tail0)
let step_sink_mv = 1000 * (sink1 - sink0)
echo "tau_tail_us = $&tau_tail_us"
echo "tau_sink_us = $&tau_sink_us"
echo "step_tail_mv = $&step_tail_mv"
echo "step_sink_mv = $&step_sink_mv"
rusage time
.endc
.end
