* active.sp  supply current while amplifying, gains 1 to 8
* ------------------------------------------------------------------
.include $ROOT/build/netlist/pga.spice

.param vout_step = 0.8
.csparam supply    = {vdd}
.csparam vout_step = {vout_step}

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* control lines, as the sequencer drives them after a wake
ven   en     0 pwl(0 0 200n 0 200.2n {vdd})
vbyp  byp    0 pwl(0 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0)
vhold hold   0 pwl(0 0 200n 0 200.2n {vdd} 1000n {vdd} 1000.2n 0)
vclk  clk_en 0 pwl(0 0 1000n 0 1000.2n {vdd})
vgs1  gs1    0 0
vgs0  gs0    0 0

* phase clocks, edges as in clocks.py
vp1   p1  0 pulse(0 {vdd} 0     0.2n 0.2n 97.6n 200n)
vp1d  p1d 0 pulse(0 {vdd} 0     0.2n 0.2n 98.4n 200n)
vp2   p2  0 pulse(0 {vdd} 99.4n 0.2n 0.2n 98.4n 200n)
vp2d  p2d 0 pulse(0 {vdd} 99.4n 0.2n 0.2n 99.0n 200n)

* held input through 1 kOhm around vcm, set for each gain below
vip sp vcm 0
vin sn vcm 0
rsp sp inp 1k
rsn sn inn 1k

xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

* Averages with the default reltol agree with 1e-4 to 0.01%, in two
* thirds of the time. The truncation error may reach 50 times its
* estimate (7 by default) and the steps 5 ns, to avoid ps steps at each
* clock edge.
.option method=gear trtol=50
.control
set num_threads=1
* Average over the four whole cycles from 1.2 us, two cycles after
* the clocks start. The bench reference has its own source, so vdd
* carries the stage alone.

* Vectors made in the const plot stay in reach after each tran.
setplot const
let currents = vector(4)
let spans = vector(4)
let index = 0
save i(vdd)

* Gain code and input are altered in place, because reset would clear
* the run statistics that rusage prints at the end.
foreach level 1 2 4 8
  let gain  = $level
  let code1 = supply * (gain ge 4)
  let code0 = supply * ((gain eq 2) + (gain eq 8))
  let half  = vout_step / (2 * gain)
  let minus = -half
  alter vgs1 dc = $&code1
  alter vgs0 dc = $&code0
  alter vip dc = $&half
  alter vin dc = $&minus
  tran 1n 2200n 0 5n uic
  meas tran i_avg avg i(vdd) from=1400n to=2200n
  let currents[index] = -1000 * i_avg
  let spans[index] = time[length(time) - 1]
  let index = index + 1
end

let i_g1_ma = currents[0]
let i_g2_ma = currents[1]
let i_g4_ma = currents[2]
let i_g8_ma = currents[3]
let i_ma = vecmax(currents)
echo "i_g1_ma = $&i_g1_ma"
echo "i_g2_ma = $&i_g2_ma"
echo "i_g4_ma = $&i_g4_ma"
echo "i_g8_ma = $&i_g8_ma"
echo "i_ma = $&i_ma"

* simulated and CPU time of the four runs, read by tools/results_table.py
let sim_us = 1e6 * mean(spans) * length(spans)
echo "sim_us = $&sim_us"
rusage time
.endc
.end
