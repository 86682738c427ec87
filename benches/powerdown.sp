* powerdown.sp  supply current in power-down, clocks running
* ------------------------------------------------------------------
.include $ROOT/build/netlist/pga.spice

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* sequencer held in reset, every output low
ven   en     0 0
vbyp  byp    0 0
vhold hold   0 0
vclk  clk_en 0 0
vgs1  gs1    0 0
vgs0  gs0    0 0

* phase clocks, edges as in clocks.py
vp1   p1  0 pulse(0 {vdd} 0     0.2n 0.2n 97.6n 200n)
vp1d  p1d 0 pulse(0 {vdd} 0     0.2n 0.2n 98.4n 200n)
vp2   p2  0 pulse(0 {vdd} 99.4n 0.2n 0.2n 98.4n 200n)
vp2d  p2d 0 pulse(0 {vdd} 99.4n 0.2n 0.2n 99.0n 200n)

* inputs at vcm through 1 kOhm
rsp vcm inp 1k
rsn vcm inn 1k

xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

* The truncation error may reach 50 times its estimate (7 by default),
* to avoid ps steps at each clock edge.
.option method=gear reltol=1e-4 trtol=50
.control
set num_threads=1
* ngspice saves a device vector that does not exist as zeros and says
* nothing, so the top unit of each string is looked up first to stop
* the run.
let keepalive_unit = @r.xdut.xbias.xrk1.x0.rbody[resistance]
let divider_unit   = @r.xdut.xbias.xrd1.x0.rbody[resistance]
save i(vdd) @r.xdut.xbias.xrk1.x0.rbody[i] @r.xdut.xbias.xrd1.x0.rbody[i]
tran 1n 20u 0 10n uic

* vcm and the divider taps charge through the keep-alive string and
* settle in a few microseconds. Nodes charged by leakage alone drift
* for tens of microseconds but draw under 2 nA. At ff, 85 C the
* average over the 25 cycles from 15 us is within 2 nA of that from
* 35 us.
meas tran i_avdd avg i(vdd) from=15u to=20u
meas tran i_keepalive avg @r.xdut.xbias.xrk1.x0.rbody[i] from=15u to=20u
meas tran i_divider avg @r.xdut.xbias.xrd1.x0.rbody[i] from=15u to=20u
let i_ua           = -1e6 * i_avdd
let i_keepalive_ua = 1e6 * i_keepalive
let i_divider_ua   = 1e6 * i_divider
let i_rest_ua      = i_ua - i_keepalive_ua - i_divider_ua
echo "i_ua = $&i_ua"
echo "i_keepalive_ua = $&i_keepalive_ua"
echo "i_divider_ua = $&i_divider_ua"
echo "i_rest_ua = $&i_rest_ua"

* simulated and CPU time of this run, read by tools/results_table.py
let sim_us = 1e6 * time[length(time) - 1]
echo "sim_us = $&sim_us"
rusage time
.endc
.end
