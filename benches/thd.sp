* thd.sp  distortion at 1.0 Vpp differential output
* ------------------------------------------------------------------
.include $ROOT/build/netlist/pga.spice

.param vin_peak  = {0.5 / gain}
.param f_in      = {7 / 64 * 5e6}
.param g1level   = {gain >= 4 ? vdd : 0}
.param g0level   = {(gain == 2 || gain == 8) ? vdd : 0}
.csparam vin_peak = {vin_peak}
.csparam f_in     = {f_in}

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

* phase clocks, edges as in clocks.py
vp1   p1  0 pulse(0 {vdd} 0     0.2n 0.2n 97.6n 200n)
vp1d  p1d 0 pulse(0 {vdd} 0     0.2n 0.2n 98.4n 200n)
vp2   p2  0 pulse(0 {vdd} 99.4n 0.2n 0.2n 98.4n 200n)
vp2d  p2d 0 pulse(0 {vdd} 99.4n 0.2n 0.2n 99.0n 200n)

* sine around vcm through 1 kOhm, 7 periods in 64 clock cycles
vip sp vcm sin(0 {vin_peak / 2} {f_in})
vin sn vcm sin(0 {-vin_peak / 2} {f_in})
rsp sp inp 1k
rsn sn inn 1k

xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

* sampling instants as time points, 80 ns into amplify
* The marker's other corners fall on the p1 fall.
vmark thdmark 0 pulse(0 1 1979.5n 18.3n 0.2n 0.2n 200n)

* A truncation error allowance of 50 (7 by default) and a 5 ns step limit
* halve the time steps, most of which were under 30 ps long at the clock
* edges. Each sample moved by at most 19 uV, nearly all of it at the input
* frequency, and THD by 0.04 dB at slow. A relative tolerance of 1e-3
* (1e-4 before) halves the time again and moved THD by 0.016 dB at slow
* (-71.629 to -71.613 dBc) and by 0.12 dB at typical (-89.18 to -89.06
* dBc), a tenth of a decibel against 5.6 dB of margin at slow.
.option method=gear reltol=1e-3 trtol=50
.control
set num_threads=1
* Record from the cycle that starts at 1.8 us, after four free cycles.
* Its first sample is 80 ns into amplify (1.9795 us), as thd.py is told.
let first  = 1800n
let count  = 64
let period = 200n
let last   = first + (count - 1) * period

* Time points print with 12 digits, or close ones come out alike.
set numdgt=12
save v(outp) v(outn) v(xdut.tailg) v(xdut.sinkg)
tran 1n 14600n 0 5n uic
let vout = v(outp) - v(outn)
wrdata thd.txt vout

* line drift over the record
let at_amp = first + 170n
let at_smp = first + 70n
let at_end = last + 170n
meas tran tail_amp find v(xdut.tailg) at=$&at_amp
meas tran tail_smp find v(xdut.tailg) at=$&at_smp
meas tran tail_end find v(xdut.tailg) at=$&at_end
meas tran sink_amp find v(xdut.sinkg) at=$&at_amp
meas tran sink_smp find v(xdut.sinkg) at=$&at_smp
meas tran sink_end find v(xdut.sinkg) at=$&at_end
let kick_tail_mv = 1000 * (tail_amp - tail_smp)
let kick_sink_mv = 1000 * (sink_amp - sink_smp)
let line_drift_tail_mv = 1000 * (tail_end - tail_amp)
let line_drift_sink_mv = 1000 * (sink_end - sink_amp)
echo "kick_tail_mv = $&kick_tail_mv"
echo "kick_sink_mv = $&kick_sink_mv"
echo "line_drift_tail_mv = $&line_drift_tail_mv"
echo "line_drift_sink_mv = $&line_drift_sink_mv"

* incremental gain from the sampled record
* The record is fitted by a cubic through its second and third
* harmonics, taken against the input at each p1 falling edge. The
* crests are where each output is 0.25 V from vcm.
linearize vout
let step    = time[1] - time[0]
let omega   = 2 * pi * f_in
let sine1   = 0
let cosine2 = 0
let sine3   = 0
let k = 0
while k < count
  let start = first + k * period
  let theta = omega * (start + 98n)
  let y = vout[floor((start + 179.5n) / step + 0.5)]
  let sine1   = sine1 + y * sin(theta)
  let cosine2 = cosine2 + y * cos(2 * theta)
  let sine3   = sine3 + y * sin(3 * theta)
  let k = k + 1
end
let sine1   = 2 * sine1 / count
let cosine2 = 2 * cosine2 / count
let sine3   = 2 * sine3 / count
let gain_at_vcm   = (sine1 + 3 * sine3) / vin_peak
let gain_at_plus  = (sine1 - 9 * sine3 - 4 * cosine2) / vin_peak
let gain_at_minus = (sine1 - 9 * sine3 + 4 * cosine2) / vin_peak
echo "gain_at_vcm = $&gain_at_vcm"
echo "gain_at_plus = $&gain_at_plus"
echo "gain_at_minus = $&gain_at_minus"

* simulated and CPU time of this run, read by tools/results_table.py
let sim_us = 1e6 * tran1.time[length(tran1.time) - 1]
echo "sim_us = $&sim_us"
rusage time
.endc
.end
