* cffc.sp  settling time with and without the kick
* ------------------------------------------------------------------
* Two copies of the stage run side by side from the same clocks and
* inputs: xdut is the stage as built, xstatic the same cells with the
* OTA's kick plates tied at their sampling levels, so its lines never
* move. Each reports the time from the start of a 500 ns amplify phase
* to the last time its output leaves a 0.05% band around its own final
* value. The figures are reported, not judged.
* ------------------------------------------------------------------
.param vin_cm = 0
.include $ROOT/benches/clocks/settle.inc
.include $ROOT/benches/settle_stage.inc
.include $ROOT/benches/stage_open.inc

* static copy with its own reference and input
iref2 vref siref 10u
vsip ssp svcm pwl(0 {vin_low} {flip1} {vin_low} {flip1 + 0.6n} {vin_high})
vsin ssn svcm pwl(0 {vin_high} {flip1} {vin_high} {flip1 + 0.6n} {vin_low})
rssp ssp sinp 1k
rssn ssn sinn 1k

* plates that fall in amplify sit high, plates that rise sit low
xstatic avdd 0 sinp sinn soutp soutn svcm siref p1 p1d p2 p2d en byp hold clk_en gs1 gs0
+ ssump ssumn ssumn ssump svctl svctl svcmi svsum sbp1 sbp2 sbn1 stailg ssinkg
+ nkt1a nkt1b nkt2a nkt2b nkt4a nkt4b nkt8a nkt8b nks1a nks1b nks2a nks2b nks4a nks4b nks8a nks8b
+ avdd avdd 0 0 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd stage_open
cs1 soutp 0 1p
cs2 soutn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(soutp) v(soutn)
tran 0.5n 2800n uic
let vout = v(outp) - v(outn)
let vstat = v(soutp) - v(soutn)

* judged phase: amplify from 2299.5 ns to 2799.5 ns
meas tran final_kick find vout at=2799n
meas tran final_static find vstat at=2799n
let band_kick = abs(vout - final_kick) / abs(final_kick) - 5e-4
let band_static = abs(vstat - final_static) / abs(final_static) - 5e-4
meas tran last_kick when band_kick=0 fall=LAST from=2299.5n to=2799n
meas tran last_static when band_static=0 fall=LAST from=2299.5n to=2799n
let t_kick_ns = (last_kick - 2299.5n) * 1e9
let t_static_ns = (last_static - 2299.5n) * 1e9
echo "t_kick_ns = $&t_kick_ns"
echo "t_static_ns = $&t_static_ns"
rusage time
.endc
.end
