# noasettle-pga

noasettle-pga is a fully differential switched-capacitor programmable-gain
stage for the SKY130 process. It is a hard macro for the multiplexed
electrode front end of a wearable ECG and bio-impedance chip, and it drives
the chip's 12-bit SAR ADC. The stage samples on 2 pF per side, flips a
pin-selected part of that capacitance around a folded-cascode OTA for gains
of 1, 2, 4 and 8, and settles to 0.05% 80 ns into amplify at a 5 MHz clock,
except at slow_hot, and the first samples after a wake or a gain change can
miss that limit (section 2 and the pending list). The OTA's tail and sink
biases are kicked by MOS capacitors from the phase clocks
(clock-feedthrough compensation), which speeds the amplify-phase
response. A SystemVerilog sequencer powers the stage down between bursts
and wakes it in a defined time. The datasheet is doc/datasheet.md, and
the real-number model of the stage is described in doc/model.rst.

## 1 Block diagram

The signal path and the control are shown below. Every analog block is a
transistor-level xschem cell, and the analog top `pga` only wires them.

```
 inp ─1k─┐                                              ┌─► outp ─┬─ 1 pF
 inn ─1k─┤  switches ── cap_array ── ota_core (C_out) ──┤         │
         │  (gates, drivers, (8 x 0.25 pF  ▲  ▲  ▲      └─► outn ─┴─ 1 pF
         │   gain decode)    per side)     │  │  └── cmfb (SC, vctl)
 p1 p1d p2 p2d ─► switches ── kick plates ─┘  │
 iref ─► bias_gen ── bp1 bp2 bn1 vcm vsum ── tailg sinkg (res_high_po, byp gates)
 pd g1 g0 (p1 as clock) ─► seq ── en byp hold clk_en gs1 gs0 ready
```

## 2 Results

<!-- results: typed out by tools/results_table.py, do not edit -->

The table below is the specification's rows as judged by `.ci/run on a fresh clone of commit 71a02ec (2026-12-27), signoff run signoff/noasettle.toml, which ended SIGNOFF OPEN with every failing row on the pending list`. Every transistor-level bench of that run simulates ota_core from its extracted layout (capacitance only) and the other four cells from their schematics. Sign-off's status column reads 'on the schematic' for these rows all the same. The corner named is where the worst value was found.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling error 80 ns into amplify, gain 2, 0.8 V differential step, 1 pF per side | at most 0.05 | 0.053103 | % | slow_hot gain=2 | 0.0072062 | 0.053103 | missed on the schematic |
| Settling error at gain 2 over mismatch samples | at most 0.05 | 0.058902 | % | slow_hot gain=2 sample 3 | 0.048183 | 0.058902 | missed on the schematic |
| OTA open-loop DC gain | at least 66 | 66.616 | dB | slow_hot | 66.616 | 69.564 | met on the schematic |
| THD at 1.0 Vpp differential output, gain 2, coherent 64-cycle record | at most -66 | -71.613 | dBc | slow gain=2 | -99.044 | -71.613 | met on the schematic |
| THD at gain 2 over mismatch samples | at most -66 | -88.487 | dBc | typical gain=2 sample 3 | -89.292 | -88.487 | met on the schematic |
| Input-referred noise, differential, gain 2: sampled kT/C plus OTA .noise (an estimate) | at most 120 | 109.56 | uV | typical gain=2 | 109.56 | 109.56 | met on the schematic |
| Input-referred noise at the slow corner, 85 C: an estimate | at most 120 | 116.15 | uV | slow_hot gain=2 | 116.15 | 116.15 | met on the schematic |
| From power-down release to the sampling instant of the first amplify phase after ready | at most 2 | 1.9774 | us | typical gain=2 | 1.9774 | 1.9774 | met on the schematic |
| Error of that first sample against the settled output, held input | at most 0.05 | 0.059509 | % | slow_hot gain=2 | 0.0048559 | 0.059509 | missed on the schematic |
| Average supply current while amplifying, worst gain | at most 1.2 | 0.96304 | mA | typical | 0.96304 | 0.96304 | met on the schematic |
| Analog supply current in power-down, sequencer in reset, bench reference excluded | at most 1 | 0.36766 | uA | fast | 0.36766 | 0.36766 | met on the schematic |
| Whole stage with its sequencer: worst gain error over gains 1, 2, 4 and 8 (a function check) | at most 5 | 1.5655 | % | typical | 1.5655 | 1.5655 | met on the schematic |
| The same function check at every corner | at most 5 | 4.2276 | % | slow_hot | 1.5655 | 4.2276 | met on the schematic |
| Differential loop phase margin, amplify configuration, gain 1 | at least 60 | 77.368 | deg | slow gain=1 | 77.368 | 81.222 | met on the schematic |
| Common-mode feedback loop phase margin, amplify configuration, gain 1 | at least 45 | 109.42 | deg | typical gain=1 | 109.42 | 112.51 | met on the schematic |
| Model against transistors: settling error 80 ns into amplify, gain 2 | at most 0.02 | 0.010995 | % of step | slow_hot | 0.0012301 | 0.010995 | met on the schematic |
| Self-checking sequencer bench around the model: failed checks | at most 0 | 0 |  | typical | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| Sequencer through the stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 19.179 | ns | typical | 19.179 | 19.179 | met |
| Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.218 | ns | typical | 0.218 | 0.218 | met |
| Settling error at gain 8, 0.8 V differential step | at most 0.05 | 3.7724 | % | slow_hot gain=8 | 1.2037 | 3.7724 | missed on the schematic (stretch) |
| Model SNDR at gain 2, 1.0 Vpp output, kT/C included | at least 62 | 67.586 | dB | fast | 67.586 | 70.245 | met on the schematic (stretch) |
| First sample after the change to gain 2, against the end of its own amplify phase | at most 0.05 | 0.070551 | % | slow | 0.0037194 | 0.070551 | missed on the schematic |

The simulated and CPU time of each bench, from the same run, is given in the next table (one ngspice thread a run, ngspice time only; the model bench's Icarus runs and the logic and flow benches are not counted, and a command bench's simulated time is the sum over its ngspice runs).

| Bench | Runs | Simulated a run (us) | Longest run (s) | All runs (s) |
|---|---|---|---|---|
| active | 1 | 8.8 | 74 | 74 |
| model | 4 | 7.3 | 292 | 1108 |
| noise | 2 | 1.3 | 37 | 72 |
| ota_dc | 4 | 1.3 | 42 | 139 |
| powerdown | 1 | 20 | 116 | 116 |
| settle | 16 | 3.4 | 61 | 588 |
| stability | 4 | 2.6 | 85 | 263 |
| stage | 4 | 9.21 | 272 | 1044 |
| thd | 8 | 14.6 | 191 | 1319 |
| wake | 4 | 17.2 | 261 | 829 |

<!-- results end -->

The benches judge each sample against the end of its own amplify phase,
which the clocks stretch to 500 ns, and the settle bench judges a
positive step after negative samples and a negative step after it
(benches/judge.py). On these benches settling at gain 2 misses at
slow_hot (0.053% for the negative step), the mismatch samples there
give 0.048 to 0.059%, the first sample after a wake misses against the
end of its own amplify phase at slow_hot (0.060%), and the first sample
after the change to gain 2 misses at slow (0.071%). Those rows are on
the pending list with their runs.

`make settle-long` runs the same two judged steps after 20 us of
running at slow_hot, a hundred more cycles than the sign-off bench: on
commit 5464836 it read 0.0462% for the positive step and
0.0523% for the negative one, against 0.0465% and 0.0531% in the
sign-off run above.

The wake_error figure is the first sample after ready against the end
of its own amplify phase. Against the settled output of the held input,
which the row names, the first sample after ready misses 0.05% at every
corner when pd is released soon after power-on with the vcm pin
uncharged, and at slow when it is released 0.4 us after the supply comes
up with the pin's load already at avdd/2. No bench of the project makes
that comparison. The misses come from runs on commit cdfcb1e that held
the first sample against an amplify phase nine cycles later with the
same input.

The OTA's DC gain is taken in amplify, with the tail and sink lines held
at their amplify-phase levels and the output common mode at the CMFB's
balance.

`.ci/run` on a fresh clone of commit 71a02ec, the run of the tables
above, took 25 min 41 s of wall time and 111.5 CPU-minutes (user time
of the whole run, with an empty HOME on this 8-core machine), against
the 170 that it may take. Its ngspice runs took 6,327 s of CPU time:
5,552 s in the rows of the table above and 775 s in the planted faults.
The run on commit 5464836 gave the same figures in 37 min 55 s and 153.8
CPU-minutes, and the run on commit 13f094f spent 22,800 s in its
ngspice runs. Three causes were removed after that run (design failures,
section 44): the stage's benches simulate the core's extraction with
its identical fingers folded into one instance each, the decks that
solve DC points tie the wake one-shot's delay node to avdd so that the
solution no longer falls through gmin stepping, and every deck runs
one ngspice thread. The THD bench also runs at a relative tolerance of
1e-3, which moved THD by at most 0.12 dB.

### Model, logic and flow

The model bench fits the real-number model to the transistors at each
corner (loop gain, transconductance, slew current and gain against swing
at the kicked bias of each gain) and runs the settle bench's positive
step on both. In the CI run named above the model agreed with the
transistors to within 0.0012 to 0.0110% of the step (slow_hot worst)
against the specification's 0.02%, and its SNDR was 67.6 to 70.2 dB.
The model has no output common-mode state, which is most of the
disagreement at slow_hot (doc/model.rst). In the CI run named above the
sequencer's testbench around the model (Verilator) and the reset test
(Icarus) found no failure and no unknown output, and the sequencer went
through the stock OpenROAD flow on sky130hd with no violation, 19.2 ns
of setup slack and 0.22 ns of hold slack at the slow and fast corners
with a 5% derate.

### Crossings

`make crossings` runs each block's shortest bench at six points between
the locked corners (low supply when warm, the fast process at low supply
and when cold, low passives when cold and when warm) and the settle
bench with the input common mode at vcm +- 0.1 V. In its run on commit
5464836 every point met settling at gain 2 for both signs (0.020% at
worst), the OTA gain (66.8 dB), both phase margins, the wake time and
the first sample after wake against the end of its own amplify phase
(0.023% at worst, not judged against the settled output), and both
kicked lines kept a time constant of at least 3.0 us. Three cases fail
and are on the pending list: the noise at tt, 1.62 V, 85 C (121.8 uV)
and at ss, 1.62 V, 85 C with low passives (130.9 uV), settling at
slow_hot with the input common mode 0.1 V above vcm (0.059%), and the
run at slow, gain 1, with the input common mode 0.1 V below vcm, whose
transient stopped at 0.64 us. doc/crossings.rst has every figure.

### Effect of the clock-feedthrough compensation

`make cffc` runs the stage as built beside a copy whose kick plates are
tied at their sampling levels, from the same clocks and input, and prints
the time from the start of a 500 ns amplify phase until each output stays
within 0.05% of its own final value. These are reported figures, not rows
of the specification. They come from `make cffc` at tt, 1.8 V and 27 C on
commit 7093139, with ota_core extracted.

| Gain | With the kick (ns) | Plates static (ns) |
|---|---|---|
| 1 | 43.3 | 47.6 |
| 2 | 53.7 | 79.7 |
| 4 | 76.3 | 91.7 |
| 8 | 130.9 | 171.8 |

The kick raises the tail in amplify at every gain and shortens settling
by 9% at gain 1 and by 17 to 33% at gains 2 to 8.

### OTA core layout

The OTA core is drawn by one Magic script, layout/ota_core.tcl, from the
kit's device generators: the input pair as an ABBA common centroid with
dummies, the tail, sources, sinks and cascodes as interleaved arrays each
in its own tap ring, the kick varactors in one row by line with each
half drawn as two units in the order a b b a, and the four output MIMs
over the source rows. The block is 168 x 262 um.
Sign-off simulates its capacitance extraction in every bench of the
stage, with the other cells as schematics. Magic extracts each finger
as its own transistor; `make layout-folded` folds the fingers that have
the same model, size, nets and areas into one instance with m (and
mult, which scales the kit's mismatch draw), 366 transistors into 30
instances, which simulate as the fingers do in about half the time
(design failures, section 44). signoff/noasettle.toml names the folded
netlist as the core's extraction, and signoff matches it against the
schematic and Magic's capacitance; signoff/ota_core.toml simulates
Magic's netlist as it stands. The picture below is made by
`make layout-png`.

![ota_core layout](doc/ota_core_layout.png)

`make layout` runs `signoff run signoff/ota_core.toml` on it: KLayout DRC
is clean, LVS matches, and the core alone had 68.6 to 71.7 dB of DC gain
over the four corners in the CI run of 5464836, which ended SIGNOFF OPEN
with only the licon.16 row below open. Magic's full rules flag
the gate of each of the 32 cap_var_lvt varactor units under licon.16
("all taps must be contacted"). A lone varactor drawn by the kit's own
generator gave the same marker in a run made while the core was drawn,
so that item stays open on the pending list as a tool row.

## 3 Use

The main job runs the whole stage at one corner, supply, temperature and
gain (defaults: tt, 1.8 V, 27 C, gain 2) and prints its settling figures.
It runs the settle bench through `signoff sim` with the sign-off
configuration, so it reads the same models and the same drawn core as
sign-off. CORNER=tt maps to the typical corner, ff to fast, and ss to
slow, or to slow_hot above 27 C.

```
make sim                                   # tt, 1.8 V, 27 C, gain 2
make sim CORNER=ss VDD=1.62 TEMP=-20 GAIN=2
make wake CORNER=ff TEMP=85                # power-down and wake with the sequencer
make probes CORNER=ss VDD=1.62 TEMP=85     # output-stack device figures, schematic only
make settle-long                           # the settle bench after 20 us of running, slow_hot
make cffc                                  # settling with and without the kick, gains 1 to 8
make layout                                # draws ota_core, runs its DRC, LVS and extraction
make layout-folded                         # the core's extraction with its parallel fingers folded
make crossings                             # shortest benches between the corners, outside CI
make logic                                 # sequencer around the stage model, and the reset test
make model-check CORNER=ss VDD=1.62 TEMP=85 # model against the transistors at one corner
make model-table                           # the model's committed typical table, from model-check
make flow                                  # sequencer through the OpenROAD flow on sky130hd
make datasheet                             # doc/datasheet.md from the last sign-off run, with plots
make test                                  # builds everything, runs the tests and sign-off
```

`make test` is the project's test command and the one that CI runs. It
builds the netlists from the schematics with xschem, draws the OTA core
with Magic, builds the co-simulated sequencer, runs the logic and Python
tests, and then runs `signoff run` on each configuration in signoff/.

## 4 Pins

The macro's pins are listed in the table below. The sequencer runs on dvdd
and every analog block on avdd.

| Pin | Direction | Function |
|---|---|---|
| avdd, avss | supply | Analog supply, 1.62 to 1.98 V |
| dvdd, dvss | supply | Sequencer supply, same voltage as avdd |
| inp, inn | input | Differential input, common mode within vcm +- 0.1 V |
| outp, outn | output | Differential output to the ADC |
| vcm | output | Common-mode level for the driving stage, held at avdd/2 in power-down too; load at most 20 pF and 10 nA |
| iref | input | 10 uA reference current |
| p1, p1d, p2, p2d | input | Non-overlapping phase clocks, 5 MHz; p1 also clocks the sequencer |
| g1, g0 | input | Gain 1, 2, 4, 8 for codes 00, 01, 10, 11 |
| pd | input | Power-down, active high; resets the sequencer |
| ready | output | Raised a fixed number of p1 cycles after a wake or a gain change; the first samples after it can miss the settling limit (see the pending list) |

A gain change is a handshake. Samples keep the old gain until ready has
fallen and risen again, and the new code must be held on g1 and g0 until
then. Ready falls on the third p1 edge after the pins change, so up to three
amplify phases after a change still run at the old gain with ready high.
The first sample at the new gain is the first one after ready rises.
Ready rises two p1 cycles after the bias hold ends, on a wake and after a
gain change, so the common-mode feedback has two refreshes to correct the
output common mode that the hold preset leaves. It does not remove all of
it: the wake and stage benches print what is left at the first sample
(cm_shift_mv, against a sample later in the burst). The wake takes
1.98 us from the release of pd when the release just misses a p1 edge.

In power-down the vcm pin stays at avdd/2 through a 6 MOhm string
(1.5 MOhm seen from the pin), so a driving stage referenced to it keeps
its common mode. The pin is gated from the divider while byp is closed,
so the divider takes it over only when byp opens, on the seventh p1 edge
after the release. With the largest allowed load the string charges the
pin with a time constant of about 30 us, so a release 10 us after the
supply comes up finds the pin far below avdd/2. The wake bench runs that
case. Its first sample after ready misses the settling limit at every
corner against the settled output, and at slow_hot against the end of
its own amplify phase, which the bench judges (see the pending list).

## 5 Tools

The flow needs the tools below on the PATH and the SKY130 PDK under
`$PDK_ROOT`. `.ci/run` checks for each of them and installs the Python
packages (pytest, NumPy, matplotlib) and the Debian packages (make,
patch, rsync) that it uses.

| Tool | Use |
|---|---|
| signoff | Sign-off of every row of the specification. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list. |
| ngspice 45 | Every analog bench, with d_cosim for the sequencer |
| xschem | Schematics, the source of every cell, and the netlists that sign-off simulates |
| Magic | The OTA core's layout, drawn by layout/ota_core.tcl, and its extraction in sign-off (`signoff extract`, folded by tools/fold_parallel.py for the stage's benches) |
| netgen, KLayout | LVS and DRC of the OTA core, run by sign-off |
| Verilator | The sequencer's co-simulation library (ngspice's vlnggen) and lint |
| Icarus Verilog | The sequencer's self-checking testbench |
| Yosys | Synthesis check of the sequencer |
| OpenROAD-flow-scripts | The sequencer through synthesis, placement, routing and KLayout DRC on sky130hd (`make flow`) |
| Python 3, pytest, NumPy | Measurement scripts and their tests |
| matplotlib | Plots of the datasheet |

## 6 Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One xschem schematic and symbol a block, drawn by hand; the schematic is the source |
| layout/ | The Magic script that draws ota_core, and the script of its picture |
| rtl/ | Sequencer and its co-simulation wrapper |
| flow/ | The sequencer's OpenROAD flow: configuration, constraints and the script of its figures |
| benches/ | ngspice testbenches, the clock generator and the measurement scripts |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| crossings/ | The configuration of the points between the locked corners, run by `make crossings` |
| tests/ | pytest tests, logic testbench, co-simulation smoke test, test inputs (tests/cases/) and planted faults (tests/faults/) |
| doc/ | Datasheet and its plots, design review table, notes on design failures, the schematic redraw check, the crossing results and the layout picture |
| tools/ | README results table, the datasheet generator and the folding of the core's extraction |
| model/ | Real-number model of the stage, its testbenches and its committed typical table |
