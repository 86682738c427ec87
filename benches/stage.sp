* stage.sp  whole stage with its sequencer, gains 1 to 8
* ------------------------------------------------------------------
* The sequencer is co-simulated through d_cosim. pd is released just
* after a p1 edge at gain 1, then the pins step to gains 2, 4 and 8.
* The step to gain 2 lands 40 ns into an amplify phase. The first
* amplify phase after each rise of ready is stretched to 500 ns, and
* benches/judge.py judges its sample against the end of that phase and
* against its nominal gain.
* ------------------------------------------------------------------
.include $ROOT/build/netlist/pga.spice
.include $ROOT/benches/clocks/stage.inc
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay=1n
.include $ROOT/rtl/seq_cosim.inc

.param vin_diff = 0.1

* supplies and reference
vdd   avdd 0 pwl(0 0 50n {vdd})
vdvdd dvdd 0 pwl(0 0 50n {dvdd})
vref  vref 0 {vdd}
iref  vref iref 10u

* pins: gain 2 in cycle 11, gain 4 in cycle 19, gain 8 in cycle 27
vpd pd 0 pwl(0 {dvdd} 202n {dvdd} 202.2n 0)
vg1 g1 0 pwl(0 0 4653n 0 4653.2n {dvdd})
vg0 g0 0 pwl(0 0 2741n 0 2741.2n {dvdd} 4653n {dvdd} 4653.2n 0 6654.5n 0 6654.7n {dvdd})

* input through 1 kOhm around vcm, its sign flipped in the hold after
* each gain change so that the gains are judged on alternate signs
vip sp vcm pwl(0 {vin_diff / 2} 3400.5n {vin_diff / 2} 3401.1n {-vin_diff / 2}
+ 5402n {-vin_diff / 2} 5402.6n {vin_diff / 2} 7403.5n {vin_diff / 2} 7404.1n {-vin_diff / 2})
vin sn vcm pwl(0 {-vin_diff / 2} 3400.5n {-vin_diff / 2} 3401.1n {vin_diff / 2}
+ 5402n {vin_diff / 2} 5402.6n {-vin_diff / 2} 7403.5n {-vin_diff / 2} 7404.1n {vin_diff / 2})
rsp sp inp 1k
rsn sn inn 1k

xseq p1 pd g1 g0 en byp hold clk_en ready gs1 gs0 dvdd 0 seq_bridge
xdut avdd 0 inp inn outp outn vcm iref p1 p1d p2 p2d en byp hold clk_en gs1 gs0 pga
cl1 outp 0 1p
cl2 outn 0 1p

.option method=gear reltol=1e-3 trtol=50
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(p2) v(ready) v(pd)
tran 0.5n $&record_end 0 10n uic
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let p2 = v(p2)
let ready = v(ready)
let pd = v(pd)
wrdata stage.txt vout vocm p2 ready pd
meas tran ready1 when v(ready)=0.9 rise=1
let ready_us = ready1 * 1e6
echo "first_ready_us = $&ready_us"
* simulated and CPU time of this run, read by tools/results_table.py
let sim_us = 1e6 * time[length(time) - 1]
echo "sim_us = $&sim_us"
rusage time
.endc
.end
