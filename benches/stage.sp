* stage.sp  whole stage with its sequencer, gains 1 to 8
* ------------------------------------------------------------------
* The sequencer is co-simulated through d_cosim. pd is released just
* after a p1 edge at gain 1, then the pins step to gains 2, 4 and 8.
* The step to gain 2 lands 40 ns into an amplify phase. Each gain is
* judged on the first sample after ready rises again.
* ------------------------------------------------------------------
.include $ROOT/build/netlist/pga.spice
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay=1n
.include $ROOT/rtl/seq_cosim.inc

.param vin_diff = 0.1

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* pins
vpd pd 0 pwl(0 {dvdd} 202n {dvdd} 202.2n 0)
vg1 g1 0 pwl(0 0 3650n 0 3650.2n {dvdd})
vg0 g0 0 pwl(0 0 2139.5n 0 2139.7n {dvdd} 3650n {dvdd} 3650.2n 0 5150n 0 5150.2n {dvdd})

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

xseq p1 pd g1 g0 en byp hold clk_en ready gs1 gs0 dvdd 0 seq_bridge
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

.option method=gear reltol=1e-4
.control
save v(outp) v(outn) v(ready) v(gs1) v(gs0)
tran 0.5n 6800n uic
let vout = v(outp) - v(outn)
* the .param is not visible here
let vid = 0.1

* ready rises once after the wake and once after each gain change
meas tran ready1 when v(ready)=0.9 rise=1
meas tran ready2 when v(ready)=0.9 rise=2
meas tran ready3 when v(ready)=0.9 rise=3
meas tran ready4 when v(ready)=0.9 rise=4

* first amplify sample after each rise: 179.5 ns into that cycle
let t1 = floor(ready1 / 200n) * 200n + 179.5n
let t2 = floor(ready2 / 200n) * 200n + 179.5n
let t3 = floor(ready3 / 200n) * 200n + 179.5n
let t4 = floor(ready4 / 200n) * 200n + 179.5n
meas tran v1 find vout at=$&t1
meas tran v2 find vout at=$&t2
meas tran v4 find vout at=$&t3
meas tran v8 find vout at=$&t4
meas tran code2 find v(gs0) at=$&t2

let gain_g1 = v1 / vid
let gain_g2 = v2 / vid
let gain_g4 = v4 / vid
let gain_g8 = v8 / vid
let err1 = 100 * abs(gain_g1 / 1 - 1)
let err2 = 100 * abs(gain_g2 / 2 - 1)
let err4 = 100 * abs(gain_g4 / 4 - 1)
let err8 = 100 * abs(gain_g8 / 8 - 1)
let gain_err_pct = max(max(err1, err2), max(err4, err8))
let ready_us = ready1 * 1e6
echo "gain_g1 = $&gain_g1"
echo "gain_g2 = $&gain_g2"
echo "gain_g4 = $&gain_g4"
echo "gain_g8 = $&gain_g8"
echo "gain_err_pct = $&gain_err_pct"
echo "first_ready_us = $&ready_us"
* CPU time of this run, read by tools/results_table.py
rusage time
.endc
.end
