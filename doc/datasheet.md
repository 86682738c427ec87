<!-- written by tools/datasheet.py (make datasheet) on commit 9bc8f44; do not edit -->

# noasettle-pga datasheet

## 1 General description

noasettle-pga is a fully differential switched-capacitor programmable-gain stage, built as a SKY130 hard macro for the multiplexed electrode front end of a wearable ECG and bio-impedance chip, where it drives the chip's 12-bit SAR ADC. Each side samples the input on 2 pF in phase 1. In phase 2 a part of that array, chosen by the gain pins, is flipped around a folded-cascode OTA, which gives gains of 1, 2, 4 and 8. At the start of amplify, MOS capacitors driven from the phase clocks kick the OTA's tail and sink bias lines (clock-feedthrough compensation), which shortens settling. The output settles to 0.05% 80 ns into amplify at a 5 MHz clock, except at slow_hot, and the first samples after a wake or a gain change can miss that limit (section 4.1 and the pending list). A SystemVerilog sequencer clocked by p1 registers the gain code, powers the stage down between bursts and wakes it in a fixed number of cycles, after which it raises ready.

## 2 Pins

The macro's pins are listed in the table below. The sequencer runs on dvdd, and every analog block on avdd.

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

## 3 Operating conditions

The stage is specified under the conditions in the table below.

| Parameter | Value |
|---|---|
| Supply (avdd, dvdd) | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Phase clocks (p1, p1d, p2, p2d) | 5 MHz, non-overlapping, 200 ps edges |
| Source impedance | 1 kOhm in series with each input |
| Load | 1 pF per side (the ADC) |
| Reference current (iref) | 10 uA |
| Input common mode | vcm +- 0.1 V |

Every row of the specification is judged at the corners below, unless the row names fewer.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 | 27 | typical |
| slow | ss | 1.62 | -20 | high |
| slow_hot | ss | 1.62 | 85 | high |
| fast | ff | 1.98 | 85 | low |

## 4 Electrical characteristics

Each row of the specification is given with the worst figure over the points that its sign-off run simulated, the corner and point where it was found, and its margin to the limit, which is positive when the limit is met. The figures are read from each run's values file and from nothing else. The source of each figure is one of those below.

| Source | Meaning |
|---|---|
| extracted ota_core, other cells schematic | Testbench of the whole stage with ota_core simulated from its layout extraction (capacitance only) and the other four cells from their schematics |
| extracted ota_core | ota_core alone, simulated from its layout extraction (capacitance only) |
| model | The real-number model of the stage |
| logic | Logic simulation of the sequencer, or the sequencer through the OpenROAD flow |

### 4.1 Whole stage

The rows of `signoff/noasettle.toml` are given below. They come from `signoff run signoff/noasettle.toml` in build/signoff/noasettle, whose values file is dated 2026-12-27 01:46 UTC. The checkout that holds that folder was at commit 9bc8f44 when this datasheet was generated, and the run's verdict was SIGNOFF OPEN.

| Row | Parameter | Limit | Worst | Unit | Where | Margin | Points | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| `settle_g2` | Settling error 80 ns into amplify, gain 2, 0.8 V differential step, 1 pF per side | at most 0.05 | 0.053103 | % | slow_hot gain=2 | -0.003103 | 4 | extracted ota_core, other cells schematic | missed |
| `settle_g2_mismatch` | Settling error at gain 2 over mismatch samples | at most 0.05 | 0.058902 | % | slow_hot gain=2 sample 3 | -0.008902 | 8 | extracted ota_core, other cells schematic | missed |
| `ota_gain` | OTA open-loop DC gain | at least 66 | 66.616 | dB | slow_hot | +0.6156 | 4 | extracted ota_core, other cells schematic | met |
| `thd_g2` | THD at 1.0 Vpp differential output, gain 2, coherent 64-cycle record | at most -66 | -71.613 | dBc | slow gain=2 | +5.613 | 4 | extracted ota_core, other cells schematic | met |
| `thd_g2_mismatch` | THD at gain 2 over mismatch samples | at most -66 | -88.487 | dBc | typical gain=2 sample 3 | +22.49 | 4 | extracted ota_core, other cells schematic | met |
| `noise_g2_typical` | Input-referred noise, differential, gain 2: sampled kT/C plus OTA .noise (an estimate) | at most 120 | 109.56 | uV | typical gain=2 | +10.44 | 1 | extracted ota_core, other cells schematic | met |
| `noise_g2_slow_hot` | Input-referred noise at the slow corner, 85 C: an estimate | at most 120 | 116.15 | uV | slow_hot gain=2 | +3.852 | 1 | extracted ota_core, other cells schematic | met |
| `wake_time` | From power-down release to the sampling instant of the first amplify phase after ready | at most 2 | 1.9774 | us | typical gain=2 | +0.0226 | 4 | extracted ota_core, other cells schematic | met |
| `wake_error` | Error of that first sample against the settled output, held input | at most 0.05 | 0.059509 | % | slow_hot gain=2 | -0.009509 | 4 | extracted ota_core, other cells schematic | missed |
| `active_current` | Average supply current while amplifying, worst gain | at most 1.2 | 0.96304 | mA | typical | +0.237 | 1 | extracted ota_core, other cells schematic | met |
| `powerdown_current` | Analog supply current in power-down, sequencer in reset, bench reference excluded | at most 1 | 0.36766 | uA | fast | +0.6323 | 1 | extracted ota_core, other cells schematic | met |
| `function_typical` | Whole stage with its sequencer: worst gain error over gains 1, 2, 4 and 8 (a function check) | at most 5 | 1.5655 | % | typical | +3.435 | 1 | extracted ota_core, other cells schematic | met |
| `function` | The same function check at every corner | at most 5 | 4.2276 | % | slow_hot | +0.7724 | 4 | extracted ota_core, other cells schematic | met |
| `stability_differential` | Differential loop phase margin, amplify configuration, gain 1 | at least 60 | 77.368 | deg | slow gain=1 | +17.37 | 4 | extracted ota_core, other cells schematic | met |
| `stability_common_mode` | Common-mode feedback loop phase margin, amplify configuration, gain 1 | at least 45 | 109.42 | deg | typical gain=1 | +64.42 | 4 | extracted ota_core, other cells schematic | met |
| `model_agreement` | Model against transistors: settling error 80 ns into amplify, gain 2 | at most 0.02 | 0.010995 | % of step | slow_hot | +0.009005 | 4 | model | met |
| `logic_bench` | Self-checking sequencer bench around the model: failed checks | at most 0 | 0 |  | typical | +0 | 1 | logic | met |
| `logic_reset` | Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | typical | +0 | 1 | logic | met |
| `flow_violations` | Sequencer through the stock OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | typical | +0 | 1 | logic | met |
| `flow_setup_slack` | Worst setup slack at the slow and fast corners with a 5% derate | at least 0 | 19.179 | ns | typical | +19.18 | 1 | logic | met |
| `flow_hold_slack` | Worst hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.218 | ns | typical | +0.218 | 1 | logic | met |
| `settle_g8` | Settling error at gain 8, 0.8 V differential step | at most 0.05 | 3.7724 | % | slow_hot gain=8 | -3.722 | 4 | extracted ota_core, other cells schematic | missed (stretch) |
| `model_sndr` | Model SNDR at gain 2, 1.0 Vpp output, kT/C included | at least 62 | 67.586 | dB | fast | +5.586 | 4 | model | met (stretch) |
| `gain_change` | First sample after the change to gain 2, against the end of its own amplify phase | at most 0.05 | 0.070551 | % | slow | -0.02055 | 4 | extracted ota_core, other cells schematic | missed |

`settle_g2` misses its limit by 0.003103 % at slow_hot gain=2 (a binding row). `settle_g2_mismatch` misses its limit by 0.008902 % at slow_hot gain=2 sample 3 (a binding row). `wake_error` misses its limit by 0.009509 % at slow_hot gain=2 (a binding row). `settle_g8` misses its limit by 3.722 % at slow_hot gain=8 (a stretch row, which gates nothing). `gain_change` misses its limit by 0.02055 % at slow (a binding row). The values file labels the simulated figures 'schematic', as sign-off does for a configuration of kind models. The run's cell folder holds the extraction of ota_core that its benches simulated.

The OTA's DC gain is taken in amplify, with the tail and sink lines held at their amplify-phase levels and the output common mode at the CMFB's balance.

The `wake_error` figure is the first sample after ready against the end of its own amplify phase. Against the settled output of the held input, which the row names, the first sample after ready misses 0.05% at every corner when pd is released soon after power-on with the vcm pin uncharged, and at slow when it is released 0.4 us after the supply comes up with the pin's load already at avdd/2. No bench of the project makes that comparison. The misses come from runs on commit cdfcb1e that held the first sample against an amplify phase nine cycles later with the same input.

### 4.2 OTA core alone

The rows of `signoff/ota_core.toml` are given below. They come from `signoff run signoff/ota_core.toml` in build/signoff/ota_core, whose values file is dated 2026-12-27 01:57 UTC. The checkout that holds that folder was at commit 9bc8f44 when this datasheet was generated, and the run's verdict was SIGNOFF OPEN.

| Row | Parameter | Limit | Worst | Unit | Where | Margin | Points | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| `core_gain` | Open-loop DC gain of the drawn OTA core, extracted | at least 66 | 68.595 | dB | slow_hot | +2.595 | 4 | extracted ota_core | met |

Every row is measured and meets its limit.

## 5 Clock-feedthrough compensation

The next table gives the time from the start of a 500 ns amplify phase until each output stays within 0.05% of its own final value, for the stage as built and for a copy whose kick plates are held at their sampling levels. These are reported figures, not rows of the specification. They come from `make cffc` at tt, 1.8 V and 27 C on commit 7093139, with ota_core extracted, as the noasettle-pga README gives them in section 2 (Effect of the clock-feedthrough compensation).

| Gain | With the kick (ns) | Plates static (ns) | Shorter by (%) |
|---|---|---|---|
| 1 | 43.3 | 47.6 | 9 |
| 2 | 53.7 | 79.7 | 33 |
| 4 | 76.3 | 91.7 | 17 |
| 8 | 130.9 | 171.8 | 24 |

## 6 Crossing points

`make crossings` runs each block's shortest bench at points between the locked corners, outside CI. The points are listed below, from the noasettle-pga crossing results, section 1.

| Point | Process, supply, temperature, passives | Reason |
|---|---|---|
| tt_1v62_85 | tt, 1.62 V, 85 C, typical | low supply when warm (R13) |
| ss_1v62_27 | ss, 1.62 V, 27 C, high | between slow and slow_hot |
| ss_1v62_85_low | ss, 1.62 V, 85 C, low | kT/C and settling with low capacitors (R16) |
| ff_1v62_85 | ff, 1.62 V, 85 C, low | fast and hot at low supply |
| ff_1v62_m20 | ff, 1.62 V, -20 C, low | fast and cold at low supply |
| ff_1v98_m20 | ff, 1.98 V, -20 C, low | fast and cold, and passives low when cold (R11) |

The results below are taken from section 2 of the same document.

Every figure below comes from one run of `make crossings` on commit 5464836 (2026-12-26), with ota_core extracted (its parallel fingers folded, design failures, section 44) and the other cells as schematics. The settle and wake benches judge each sample against the end of its own amplify phase, the settle bench for both signs of the step, and the wake column gives the worse of the wake bench's two releases. Failures are marked.

| Point | Settle, gain 2 (%) | OTA gain (dB) | Phase margin DM / CM (deg) | Wake error (%) | Line time constants, tail / sink (us) |
|---|---|---|---|---|---|
| tt_1v62_85 | 0.020 | 66.9 | 81.2 / 113.3 | 0.023 | 3.9 / 13.7 |
| ss_1v62_27 | 0.016 | 67.0 | 79.6 / 111.8 | 0.019 | 4.0 / 21.5 |
| ss_1v62_85_low | 0.019 | 66.8 | 80.0 / 118.5 | 0.023 | 3.0 / 9.0 |
| ff_1v62_85 | 0.019 | 67.3 | 80.9 / 115.8 | 0.018 | 3.6 / 9.1 |
| ff_1v62_m20 | 0.002 | 67.7 | 78.7 / 118.1 | 0.010 | 3.6 / 7.5 |
| ff_1v98_m20 | 0.012 | 70.0 | 78.6 / 111.4 | 0.007 | 3.5 / 6.6 |

The noise estimate at the two noise points is given below.

| Point | kT/C (uV) | OTA (uV) | Total (uV) |
|---|---|---|---|
| tt_1v62_85 | 78.8 | 92.9 | 121.8, fails |
| ss_1v62_85_low | 85.5 | 99.1 | 130.9, fails |

The input common-mode runs are given below (settling error at 80 ns, the worse of the two signs, and the tail's Vds at that instant).

| Corner, gain | vcm - 0.1 V | vcm + 0.1 V |
|---|---|---|
| slow, 1 | no figure, fails: the transient stopped at 0.64 us | 0.0076%, 263 mV |
| slow, 2 | 0.0089%, 384 mV | 0.0061%, 260 mV |
| slow_hot, 1 | 0.011%, 460 mV | 0.021%, 313 mV |
| slow_hot, 2 | 0.049%, 439 mV | 0.059%, fails, 312 mV |

## 7 Typical performance

The plots below come from runs of `signoff sim` that `make datasheet` makes at the typical corner (tt, 1.8 V, 27 C) on commit 9bc8f44, one run folder each under build/datasheet. They are not rows of the specification.

### 7.1 Settling

![settling](datasheet/settle.png)

*Figure 1. Differential output (left) and its error against the final value (right) in the judged amplify phase, for a 0.8 V differential step at each gain. Bench plot_settle (the settle bench's stage and timing), typical corner, ota_core extracted, other cells schematic, run folder build/datasheet/settle. The dotted line is 80 ns into amplify.*

The error at that instant, read from the same waveforms, is given below.

| Gain | Final value (V) | Error 80 ns into amplify (%) |
|---|---|---|
| 1 | 0.7994 | 0.00189 |
| 2 | 0.7988 | 0.00721 |
| 4 | 0.7978 | 0.0329 |
| 8 | 0.7959 | 1.13 |

### 7.2 Distortion

![spectrum](datasheet/thd.png)

*Figure 2. Spectrum of the 64-sample record at gain 2, 1.0 Vpp differential output, THD -89.1 dBc and SFDR 89.2 dB. Bench thd, typical corner, ota_core extracted, other cells schematic, run folder build/datasheet/thd.*

### 7.3 Noise

![noise shares](datasheet/noise.png)

*Figure 3. Shares of the output noise power that .noise gives in amplify, by device group, at gain 2. The estimate is 111.2 uV input-referred, from 71.7 uV of sampled kT/C and 85.0 uV from the OTA. Bench noise, typical corner, every cell schematic, run folder build/datasheet/noise.*

The noise run uses the schematics, because the extraction renumbers the OTA's devices and the groups would then match none of them.

### 7.4 Wake

![wake](datasheet/wake.png)

*Figure 4. Power-down release, ready and the differential output with a held input at gain 2, for both releases of the wake bench's pd pattern. Bench plot_wake (the wake bench's stage and sequencer), typical corner, ota_core extracted, other cells schematic, run folder build/datasheet/wake.*

### 7.5 Layout

![ota_core layout](ota_core_layout.png)

*Figure 5. The drawn OTA core, 168.44 x 262.45 um, as `make layout-png` pictures the GDS that layout/ota_core.tcl draws.*
