# caequad datasheet

caequad is a Ka-band quadrature LO generator hard macro on IHP SG13G2. You feed it one differential LO between 28 and 38 GHz, and it drives the I and Q switching quads of your quadrature mixer. A two-stage RC-CR polyphase filter (PPF) makes the quadrature phases, and two limiting LO buffers take out most of the filter's amplitude error. The phase error that mismatch leaves is removed once at production test by a 5-bit trim bank on the Q branch. A swapped-port Gilbert phase detector and a common-gate TIA with emitter-follower outputs turn the residual phase error into a DC voltage on pd_p and pd_n, which the tester reads to choose the code.

The macro holds its trim code on pins and contains no on-chip logic. For that reason it has no OpenROAD flow, no logic testbench and no logic fault.

```
 lo_p/lo_n  +--------+  ppf_in  +----------------+  ppf_i  +-----------+  i_p/i_n  -> mixer I quad
 100 ohm -->| inbuf  |--------->| ppf            |-------->| lobuf I   |---+
 diff       | (coil) |          | 2-stage RC-CR  |  ppf_q  | pre + out |   |   +------+   +-----+  pd_p/pd_n
            +--------+          | 4 x 5-bit bank |-------->| lobuf Q   |---+-->|  pd  |-->| tia |--> monitor ADC
                                +----------------+         +-----------+  q_p/q_n +------+   +-----+
                                     ^ code[4:0] (pins)          -> mixer Q quad
 ibias (bench reference) -> bias -> every block
```

## Blocks

| Block | Circuit | Design current |
|---|---|---|
| caequad_bias | sg13_hv_pmos mirror of the 100 uA reference into every block, and the common-mode level vcm (an HBT Vbe plus 0.6 V on rppd, about 1.35 V) for the PPF and the LO buffer bases | about 0.7 mA |
| caequad_inbuf | cascode npn13G2 pair with 50 ohm rppd emitter degeneration and an on-chip 100 ohm rppd termination, AC-coupled in and out | about 6.0 mA |
| caequad_ppf | two-stage RC-CR filter of rsil and cap_cmim with four 5-bit banks, one on each output phase (the I banks are tied to code 15, the middle of the range). Each unit is a 1.15 um cap_cmim in series with a 3.5 kohm rppd that a 9 um sg13_hv_nmos switch bridges. | none |
| caequad_lobuf (two) | pre-stage pair with rppd loads under a common-mode drop resistor and a 267 ohm rppd tail, and a cascode output pair with a 350 ohm de-Q resistor across its coils. The output tail runs through a 50 ohm rsil into a mirror with about 0.12 V of rppd source degeneration, like its reference, so that the I and Q tails match. | about 2.0 + 3.0 mA each |
| caequad_pd | two Gilbert multipliers with swapped ports and summed collectors, a 200 ohm rppd in each tail and 330 ohm rppd strips delaying the quad drive | about 1.35 mA |
| caequad_tia | folded common-gate sg13_hv_pmos TIA with an NPN booster. Its 1.5 kohm rppd loads return to a shift node that a PMOS source follower holds a fixed rppd drop below vcc, so the common-gate headroom tracks vcc. 64 npn13G2 emitter followers a side at 300 uA drive pd_p and pd_n. | about 2.3 mA |

The coils sit at the macro's top level, outside the drawn PPF core. Every figure in this datasheet was simulated with them as lumped inductors with a series resistor that gives Q = 10 at 33 GHz.

| Coil | Where | Value |
|---|---|---|
| input tank | each input buffer collector | 250 pH |
| PPF output | each PPF output, returned to vcm | 210 pH |
| LO output | each LO output, returned to vcc | 310 pH |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc, gnd | supply | 2.38 to 2.63 V | one supply |
| lo_p, lo_n | input | 0 dBm available from 100 ohm differential | 100 ohm on-chip termination, AC-coupled inside |
| ibias | input | 100 uA drawn out of the pin | reference current for every block |
| code4 to code0 | input | 0 or vcc, static | Q trim code, binary, code4 is the MSB, code 15 is the balanced filter |
| i_p, i_n, q_p, q_n | output | at least 250 mV peak differential per phase at 38 GHz | DC level vcc through the output coils, and i_p - i_n leads q_p - q_n by 90 degrees (I = cos, Q = sin) |
| pd_p, pd_n | output | differential DC, gain near the zero pending the CI run at commit a94c14a | emitters of the TIA's output followers, a Vbe below its loads; to your monitor ADC, simulated with 0.5 pF per pin |

The outputs sit at vcc, so your switching quads must be AC-coupled and must bias their own bases at least 0.3 V below their collectors at every corner. The testbenches' quads sit 0.7 V below their supply through rppd, with the collectors 0.2 V below it. A quad whose bases sit at vcc runs in soft saturation, which raises its capacitance and its mismatch on the LO nodes and uses up trim range.

Keep the load on pd_p and pd_n close to the 0.5 pF per pin of the testbenches. With that load the followers put the TIA output pole near 590 MHz, where it sat near 200 MHz without them. The testbenches take a reading 1.5 ns after a code change (see Trim at test), so a heavier load leaves the reading less settled. Your tester can wait longer, and its reading then settles further.

## Conventions

The phase error is the angle by which i_p - i_n leads q_p - q_n, less 90 degrees. The amplitude error is 20 log10 of the I amplitude over the Q amplitude. IRR is the usual image rejection ratio computed from the two. The chain testbench treats a reversed phase order (Q leading I) as an error, not as a large phase error.

The figures of this datasheet are being moved to the CI run at commit a94c14a, which has the TIA's output followers and the readings in one transient. That run is `.ci/run` in a fresh clone of the tree with an empty HOME, which calls `signoff run` on the macro's configuration over the five corners below, with 20 fixed-seed mismatch samples at typical. A table marked pending waits for that run. The figures that remain are marked with their run. The model figures come from the model bench of the run, and the model's figures at other codes and frequencies are evaluated from the fits it wrote. Each figure is marked with its view:

| View | Meaning |
|---|---|
| model | the Verilog-A model, fitted by the model bench at the corner's supply and temperature |
| schematic | every block from its xschem schematic |
| extracted | every block from its schematic, except the PPF core, which is simulated from its layout extraction (capacitance only). The macro is signed off in this view. |

Every testbench of the macro that contains the PPF core uses the extracted core, so the CI run gives no figure of the schematic core. The TIA testbenches (tia and tia_step) hold only the bias cell, the detector and the TIA, so their figures are marked schematic. In every view the coils are lumped models with Q = 10, and the mixer quads and the ADC pins are the loads. Every figure is simulated in ngspice, and no silicon has been measured.

| Corner | MOS | res, cap, HBT | vcc | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.38 V | -40 C |
| slow_hot | ss | wcs | 2.38 V | 85 C |
| fast_hot | ff | bcs | 2.63 V | 85 C |
| fast_cold | ff | bcs | 2.63 V | -40 C |

## Specification rows

The rows below are judged by `signoff run` on the macro's configuration. A row holds at every corner unless it names one, and the mismatch rows hold for every one of the 20 samples at typical. The results are pending the CI run at commit a94c14a.

| Row | Limit | Result | Where | Bench | View | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typ | at least 34 dB | pending | typical | chain | extracted | pending |
| function | at least 34 dB | pending | pending | chain | extracted | pending |
| irr_band | at least 34 dB | pending | pending | chain | extracted | pending |
| irr_mismatch | at least 32 dB | pending | pending | mc | extracted | pending |
| amp_imbalance | at most 0.25 dB | pending | pending | chain | extracted | pending |
| detector_zero | at most 0.7 deg | pending | pending | mc | extracted | pending |
| trim_step | at most 0.35 deg | pending | pending | trim | extracted | pending |
| trim_range | at least 1 code | pending | pending | chain | extracted | pending |
| trim_range_mismatch | at least 1 code | pending | pending | mc | extracted | pending |
| swing | at least 250 mV | pending | pending | chain | extracted | pending |
| vce | at most 1.5 V | pending | pending | chain | extracted | pending |
| noise_floor_est | at most -146 dBc/Hz | pending | pending | noise | extracted | pending |
| power | at most 50 mW | pending | typical | chain | extracted | pending |
| tia_phase_margin | at least 45 deg | pending | pending | tia | schematic | pending |
| model_agreement | at most 0.3 deg | pending | pending | model | model against extracted | pending |
| irr_band_stretch | at least 40 dB | pending | pending | chain | extracted | printed only |
| noise_floor_stretch | at most -152 dBc/Hz | pending | pending | noise | extracted | printed only |

Row detector_zero reads the in-situ zero of each mismatch sample from mc (see Mismatch). The separate detector testbench that judged it before is gone.

## Trim at test

You trim each die once, at 27 C and 2.5 V, and then hold the code on the code pins across supply and temperature. The tester procedure is the function `trim(read, threshold)` of the Python module caequad.tester. Your tester supplies `read(code)`, which applies the code, waits, and returns the detector voltage in volts. The procedure works as follows:

1. It reads codes 0 and 31.
2. It fails when the two readings have the same sign (the die's zero lies beyond the code range), when they differ by less than the threshold (no LO or a dead detector), or when a reading is not a finite real number.
3. It closes in on the sign change by secant steps, each held close enough to the middle of the bracket that a bisection could still finish. A step rounds the estimated zero toward the wider part of the bracket, and goes half a code further where that part spans more than 20 codes. The reading bends over the code, so the chord between the two ends of the bracket overshoots the zero by up to a code.
4. It returns the code whose reading has the least magnitude, with every reading it took.

The procedure never takes more than 8 readings. The readings taken per corner and per mismatch sample are pending the CI run at commit a94c14a. The testbenches use a threshold of 20 mV. The procedure does not depend on the detector's sign, so a detector wired with the opposite polarity still trims. A failed trim raises `OutOfRange` when the zero lies beyond the range and `TrimError` otherwise, and such a die is rejected.

The testbenches take every reading of a die in one transient with the LO running. The LO starts at code 15, and the phase error before trim is read 0.6 to 1.0 ns after the start. For each reading the code pins then change through the tester's 100 ohm drivers, and the reading is the mean of pd_p - pd_n over whole LO periods from 1.5 to 1.75 ns after the change. The settling of a reading is its change against the mean over the 0.25 ns before its window. The chain testbench gives it three ways. settle_lsb is the largest change over all readings of the trim in LSB, where an LSB is the difference between the readings at codes 0 and 31 over 31. settle_deg is the same change in degrees, through the detector gain between codes 0 and 31. settle_zero_deg is the larger change of the two readings nearest the zero, in degrees, which is the part that can move the trimmed code.

The readings are not fully settled 1.5 ns after a code change. On its own, the TIA with its followers and the ADC load has not reached its final value 1.5 ns after a full-span step (tia_step, figures pending the CI run at commit a94c14a). The error is overshoot, partly the detector's self-heating, which decays over several nanoseconds, and partly the booster loop ringing near 1 GHz, most at slow_hot (see Design failures, section Detector and TIA). A tester that waits longer than 1.5 ns reads a more settled value. In a check of five mismatch samples with the mc testbench outside CI, reported in the same section, 4 ns of settling on the same draw moved the in-situ zeros by at most 0.061 deg, and every sample kept its code (extracted).

The detector zero is not exactly at quadrature, so the trimmed die keeps a small phase error. The chain testbench finds the zero in situ, at the trim conditions, by interpolating the output phase between the two readings of the trim on either side of the zero. The model's zero is where the model's detector voltage crosses zero over the codes, at 33 GHz and the corner's own supply and temperature.

Table pending the CI run at commit a94c14a: per corner, the in-situ detector zero (extracted) and the model's zero (model), the model's detector gain, settle_lsb, settle_deg and settle_zero_deg (extracted), the TIA transimpedance, output pole and phase margin (tia, schematic), and the settling error and overshoot of a full-span step (tia_step, schematic).

The chain reads the zero at 27 C and 2.5 V, so the slow corners share one extracted figure, as do the fast ones, while the model is fitted at each corner's own supply and temperature. Over the 20 mismatch samples the zero spreads far more than over the corners (see Mismatch).

## Trim bank

The code turns the Q phase at nearly constant amplitude. Phase error rises with the code, and code 15 is the balanced filter. The trim testbench takes its figures at the LO buffer bases by AC analysis at the bias point over codes 0 to 31. The model gives its figures at the outputs, after the LO buffers, so its steps include the buffers' pull on the phase. The code margin comes from the chain testbench.

Table pending the CI run at commit a94c14a: per corner, the largest and smallest step at 33 GHz and the largest at 28 and 38 GHz, the monotonicity of the steps, the span from code 15 to codes 1 and 30 and the phase at code 15 (extracted at the bases and model at the outputs), the change of Q amplitude per degree of trim and the PPF loss (extracted), and the code margin of the trimmed die (extracted).

The trim step also exceeds its limit at one crossed corner outside the five, fast_devices_slow_rc_hot, where fast switches meet the highest filter RC (see Crossed corners).

## Model

The Verilog-A model (`make model` compiles it for ngspice) gives the phase error, the amplitude error and the detector voltage of the macro at one trim code and one LO frequency, as three node voltages at the operating point. It does not produce LO waveforms. Its PPF part solves the filter's nodal equations with the four banks and the output coils. The LO buffers appear as a compression of the amplitude error, an AM-PM term, a pull on the phase error and a fixed phase shift, and the detector as a gain, a zero and a port skew.

The model bench fits the model at each corner's supply and temperature. It takes the PPF from an AC analysis of the whole macro at nine codes from 28 to 38 GHz, and the LO buffers' compression, AM-PM and pull from a testbench of the two buffers with their loads, driven with pure sines at the macro's base amplitude at code 16. In the macro the PPF returns the buffers' harmonics to their bases, which that testbench lacks. The phase that the buffers add for that reason (lobuf_shift) is read from the whole-macro transient at code 16, as the output phase less the base phase less the testbench's AM-PM and pull terms.

The whole-macro points come from one transient (extracted) whose code pins change with the LO running, at codes 0, 8, 16, 24 and 31 in turn. Each code is held for 1.0 ns, and the phase is read over its last 0.4 ns. Codes 16 and 24 are held for 1.75 ns instead and also give the detector readings, from the same window as the trim's, and the detector's gain and zero are fitted from those two readings. The bench then compares the model's phase error at 33 GHz with these points. Row model_agreement takes the largest difference.

Tables pending the CI run at commit a94c14a: per corner, the largest difference and its code, the phase error at each of the five codes as model / extracted, the largest amplitude difference and the PPF fit residual, and the fitted parameters compression, ampm, pull, lobuf_shift, det_gain and det_zero. The detector's port skew (det_skew) is held at 7 deg at every corner, because two readings cannot separate it from the zero.

The shift lobuf_shift is read at one code and 33 GHz and applied unchanged at every code and frequency. The model bench compares the model with the transistors only at 33 GHz, so the model's figures away from 33 GHz are estimates.

## Before trim

The chain testbench measures the die before trim only at 33 GHz and code 15, 0.6 to 1.0 ns after the LO starts, in the extracted view and at the trim conditions, so the slow corners share one figure, as do the fast ones. The model is evaluated at each corner's own supply and temperature, and it gives the other frequencies.

Tables pending the CI run at commit a94c14a: per corner, the phase error, amplitude error and IRR at 33 GHz and code 15 (extracted and model), and the model's IRR, phase error and amplitude error at code 15 over the band.

## After trim

The chain testbench trims the die through the tester procedure at 27 C and 2.5 V at the corner's process, then holds the code and evaluates 28, 30, 32, 33, 34, 36 and 38 GHz at the corner's supply and temperature, each frequency from its own operating point. The slow corners share one trim, as do the fast ones, because trim runs at 27 C and 2.5 V at the corner's process. The supply power is vcc times the mean current drawn from vcc over whole LO periods from 0.6 to 1.0 ns of the 33 GHz evaluation, with the code held. It includes the TIA's output followers and level shift, about 1.5 mW at typical, and leaves out the mixer quads, which have their own supply. The power limit applies at typical only.

Tables pending the CI run at commit a94c14a: per corner, the trimmed code and readings, the phase error at the trimmed code, the worst phase and amplitude errors over the band, the amplitude errors between the LO buffer stages and at their bases, the least base amplitude, the compression at 38 GHz, the swing at 38 GHz, the largest HBT Vce and Vbc, the mixer quads' largest Vbc, the least MOS Vds - Vdsat, the supply power and the noise floor estimate (extracted), and per frequency the phase error, amplitude error and IRR after trim (extracted / model) and the amplitude error at the LO buffer bases (extracted).

The noise floor is an estimate from .noise at the bias point, because ngspice has no periodic noise analysis. Each contribution is referred to the carrier at its own node, so the limiting buffers' small-signal gain does not inflate the upstream part.

## Mismatch

The mismatch run holds 20 fixed-seed samples at typical. Each sample is trimmed by the tester procedure in the whole macro (mc), with the readings in one transient as in the chain testbench. The trimmed code's own reading window gives the sample's IRR, amplitude error (amp_err_db) and phase error at 33 GHz at the trim conditions. Its detector zero is the in-situ zero, interpolated in phase between the two readings of its trim on either side of the zero, and row detector_zero takes the largest.

The testbenches place the mixer quads ahead of the macro in the netlist, because ngspice draws mismatch in parse order, and a device added to the macro would otherwise change the quads' draw of every sample. The samples of the CI run at commit a94c14a are therefore new draws of the same 20 seeds, and a sample number does not name the same die as in the earlier runs.

A 5-bit bank whose largest step stays under 0.35 degree spans at most 31 x 0.35 = 10.9 degrees, so it covers 3.5 sigma of the pre-trim spread only when that spread falls to about 1.5 degrees rms.

Tables pending the CI run at commit a94c14a: the phase error before trim, the IRR, amplitude error, code margin, readings and detector zero over the 20 samples, and per sample the phase error before trim, the trimmed code and readings, the code margin, the phase error at the trimmed code, amp_err_db, the IRR, the in-situ zero and the code where it lies.

## Crossed corners

Six crossings outside the five locked corners are run with the short testbenches, outside CI, by `make crossed`. It runs one `signoff sim` on a configuration that adds the crossings to the macro's own, with the trim, noise, tia, tia_step and lobuf_match testbenches and the extracted PPF core.

| Crossing | MOS | HBT | res, cap | vcc (V) | Temperature (C) |
|---|---|---|---|---|---|
| slow_cold_high_vdd | ss | wcs | wcs | 2.63 | -40 |
| fast_hot_low_vdd | ff | bcs | bcs | 2.38 | 85 |
| slow_devices_fast_rc_cold | ss | wcs | bcs | 2.38 | -40 |
| slow_devices_fast_rc_hot | ss | wcs | bcs | 2.38 | 85 |
| fast_devices_slow_rc_cold | ff | bcs | wcs | 2.63 | -40 |
| fast_devices_slow_rc_hot | ff | bcs | wcs | 2.63 | 85 |

The figures below come from `make crossed` at commit 48de023. That run predates the TIA's output followers, so its TIA phase margins are those of the TIA without them, and it did not include tia_step. No crossed-corner figure of the present TIA exists yet.

| Crossing | Trim step (deg), at most 0.35, extracted | Noise estimate (dBc/Hz), at most -146, extracted | TIA phase margin without followers (deg), at least 45, schematic | LO buffer swing at equal drive (mV), schematic | LO buffer amplitude error at equal drive (dB), schematic |
|---|---|---|---|---|---|
| slow_cold_high_vdd | 0.323 | -148.2 | 66.8 | 391 | 0.020 |
| fast_hot_low_vdd | 0.291 | -148.5 | 97.4 | 334 | 0.020 |
| slow_devices_fast_rc_cold | 0.252 | -148.6 | 79.5 | 353 | 0.017 |
| slow_devices_fast_rc_hot | 0.267 | -149.2 | 108.0 | 309 | 0.004 |
| fast_devices_slow_rc_cold | 0.336 | -146.6 | 63.1 | 391 | 0.042 |
| fast_devices_slow_rc_hot | 0.375 (missed) | -148.3 | 78.6 | 364 | 0.022 |

The trim step misses at fast_devices_slow_rc_hot, where fast switches meet the highest filter RC, and that case stays on the project's list of open items. The noise estimate keeps only 0.6 dB of margin at fast_devices_slow_rc_cold. The LO buffer figures come from lobuf_match, which drives the two buffers from equal sources of about 120 mV, so they cannot be compared with the swing row. The chain testbench does not run at the crossings, because of its CPU time, so no figure after trim is given for them.

## Input level

The LO input is specified at 0 dBm available. `make input-level` sweeps the available power at 33 GHz and code 15 at fast_hot and slow_cold, outside CI, on the input buffer with its tank coils, the extracted PPF core with its output coils and the two LO buffers with their coils and mixer quads. The figures below come from `make input-level` at commit 48de023 (extracted). The input pair's Vbc is the largest base-collector voltage of either device over the last 16 periods of 1 ns, and the PPF input is the peak differential amplitude of the fundamental there.

| LO power (dBm) | fast_hot: input pair Vbc (V) | fast_hot: PPF input (mV) | slow_cold: input pair Vbc (V) | slow_cold: PPF input (mV) |
|---|---|---|---|---|
| -3 | 0.180 | 319 | 0.173 | 263 |
| 0 | 0.247 | 437 | 0.248 | 356 |
| +3 | 0.340 | 564 | 0.351 | 441 |
| +6 | 0.465 | 669 | 0.492 | 512 |

At 0 dBm both corners reach 0.25 V of Vbc, and each 3 dB above that adds about 0.1 V. Between +3 and +6 dBm the PPF input grows by only 1.5 dB at fast_hot and 1.3 dB at slow_cold, so the input buffer compresses there. No figure after trim is given away from 0 dBm.

## EVM estimate

`make evm` turns the model fits of a finished run and the spread of its mismatch run into the image-limited EVM of a 64-QAM link, EVM = 10^(-IRR/20). Before trim the die sits at code 15, and the spread column adds the pre-trim phase spread of the 20 mismatch samples at typical to every corner. After trim the die sits at the code where the model's detector reads nearest zero at 33 GHz, and the quantization column adds a uniform error of one step. Every figure in the table is model. The trimmed code comes from the model's own detector at the corner's own supply and temperature, while the chain trims at 27 C and 2.5 V, so the two codes can differ.

Tables pending the CI run at commit a94c14a: the pre-trim phase spread, the EVM per corner and frequency, and the worst over the band per corner.

## Rows not met

Pending the CI run at commit a94c14a. Row detector_zero stands on the project's list of open items with three recorded attempts (see Design failures, section Detector and TIA), as does the trim step at the crossed corner fast_devices_slow_rc_hot (see Crossed corners). No release is cut while these items stand. Because the macro contains no on-chip logic, no logic row, flow or fault is open.

The planted faults are checked in the same run, each against the check below:

| Fault | Check | Result in the CI run at commit a94c14a |
|---|---|---|
| ppf_msb_count (MSB of every bank built to the bit-3 count, schematic and layout) | row trim_step on the faulted build | pending |
| ppf_msb_count_model (the same patch, judged by the model) | row model_agreement on the faulted build | pending |
| pd_unswapped (detector multiplier B wired like multiplier A) | row function_typ on the faulted build | pending |

With multiplier B unswapped the detector zero moves about 16 deg, far outside the trim range. Codes 0 and 31 then read the same sign, the tester fails, and the chain testbench holds the end code whose reading is nearer zero and evaluates the die there. With the fault applied at commit 64bc9a0, before the readings moved into one transient and before the TIA's output followers, `signoff sim` of the chain testbench at typical read -189.5 mV at code 0 and -48.0 mV at code 31, held code 31 and read 11.9 dB at 33 GHz against 34 (extracted). Its in-situ zero extrapolates to +16.2 deg, near code 41. The unswapped detector also loads I with two quads and Q with two transconductors, which leaves 4.0 dB of amplitude error at 33 GHz. The layout fault layout_q_unit is checked by LVS in the PPF core's own configuration (see Area).

## Area

Only the PPF core with its four trim banks is drawn. It is 96 by 179.1 um (17,194 um2) as drawn in the CI run at commit e7e7d85, whose core is the same as at commit a94c14a. In that run's extraction (capacitance only) each of its four outputs carries 34.3 fF of wiring, equal on all four, the largest coupling between two phases is 0.015 fF, and the first-stage nodes carry 13.1 fF (first_0, first_180) and 12.0 fF (first_90, first_270). The PPF core's own configuration runs DRC (KLayout), LVS (netgen), the trim step of the core alone (ppf_trim_step) and the layout fault layout_q_unit. In the CI run at commit e7e7d85 DRC and LVS passed, ppf_trim_step read 0.331 deg at slow_hot and 0.267 to 0.316 deg at the other corners (extracted, at most 0.35 deg), and LVS caught the layout fault. The other blocks and the coils have no layout, so the area of the whole macro is not known yet. The core's floorplan is mirror-symmetric with a dummy crossing, which is reported and not credited, because extraction gives capacitance only.

## Plots

`make plots RUN=folder LABEL="..."` draws the plots into doc/ from a finished run of the macro's configuration, and names the run in each plot. The script reads the chain's per-frequency figures from the run's command logs and checks them against the IRR and amplitude rows of values.csv before it plots, and it evaluates the model from the run's fits. The plots below are still those of the CI run at commit e7e7d85, from the testbenches before the readings moved into one transient and before the TIA's output followers, and are pending a redraw from the CI run at commit a94c14a.

Image rejection against frequency at every corner, after trim (extracted, solid) and before trim at code 15 (model, dashed):

![IRR against frequency](caequad_irr.png)

Phase error at 33 GHz against trim code at every corner (model):

![Phase error against code](caequad_phase_code.png)

Detector voltage against phase error at 33 GHz over codes 0 to 31 at every corner (model):

![Detector transfer](caequad_detector.png)
