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
| caequad_lobuf (two) | pre-stage pair of five emitters a side (four instances, one of them Nx=2) with rsil loads under a common-mode drop resistor and a 267 ohm rppd tail. The loads' +3100 ppm/K follows the pair's gm, which falls as 1/T, so the pre-stage gain holds over temperature. It drives a cascode output pair with a 350 ohm de-Q resistor across its coils. The output tail runs through a 50 ohm rsil into a mirror with about 0.12 V of rppd source degeneration, like its reference, so that the I and Q tails match. | about 2.0 + 3.0 mA each |
| caequad_pd | two Gilbert multipliers with swapped ports and summed collectors, a 200 ohm rppd in each tail and 330 ohm rppd strips delaying the quad drive | about 1.35 mA |
| caequad_tia | folded common-gate sg13_hv_pmos TIA with an NPN booster. Its 1.5 kohm rppd loads return to a shift node that a PMOS source follower holds a fixed rppd drop below vcc, so the common-gate headroom tracks vcc. 64 npn13G2 emitter followers a side at 300 uA drive pd_p and pd_n. | about 2.3 mA |

The coils sit at the macro's top level, outside the drawn PPF core. Every figure in this datasheet was simulated with them as lumped inductors with a series resistor that gives Q = 10 at 33 GHz.

| Coil | Where | Value |
|---|---|---|
| input tank | each input buffer collector | 250 pH |
| PPF output | each PPF output, returned to vcm | 200 pH |
| LO output | each LO output, returned to vcc | 310 pH |

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc, gnd | supply | 2.38 to 2.63 V | one supply |
| lo_p, lo_n | input | 0 dBm available from 100 ohm differential | 100 ohm on-chip termination, AC-coupled inside |
| ibias | input | 100 uA drawn out of the pin | reference current for every block |
| code4 to code0 | input | 0 or vcc, static | Q trim code, binary, code4 is the MSB, code 15 is the balanced filter |
| i_p, i_n, q_p, q_n | output | at least 250 mV peak differential per phase at 38 GHz | DC level vcc through the output coils, and i_p - i_n leads q_p - q_n by 90 degrees (I = cos, Q = sin) |
| pd_p, pd_n | output | differential DC, 4.2 to 4.7 mV per code near the zero (extracted, mc) | emitters of the TIA's output followers, a Vbe below its loads, to your monitor ADC (simulated with 0.5 pF per pin) |

The outputs sit at vcc, so your switching quads must be AC-coupled and must bias their own bases at least 0.3 V below their collectors at every corner. The testbenches' quads sit 0.7 V below their supply through rppd, with the collectors 0.2 V below it. A quad whose bases sit at vcc runs in soft saturation, which raises its capacitance and its mismatch on the LO nodes and uses up trim range.

Keep the load on pd_p and pd_n close to the 0.5 pF per pin of the testbenches. With that load the TIA output pole sits at 493 to 710 MHz over the corners (schematic, CI run at commit a94c14a), where it sat at 183 to 225 MHz without the output followers (schematic, CI run at commit e7e7d85). The testbenches take a reading 1.5 ns after a code change (see Trim at test), so a heavier load leaves the reading less settled. Your tester can wait longer, and its reading then settles further.

## Conventions

The phase error is the angle by which i_p - i_n leads q_p - q_n, less 90 degrees. The amplitude error is 20 log10 of the I amplitude over the Q amplitude. IRR is the usual image rejection ratio computed from the two. The chain testbench treats a reversed phase order (Q leading I) as an error, not as a large phase error.

Unless a figure is marked otherwise, it comes from the CI run at commit b6ef2be, `.ci/run` in a fresh clone with an empty HOME, which calls `signoff run` on the macro's configuration over the five corners below, with the schematic blocks, the extracted PPF core and 20 fixed-seed mismatch samples at typical. Its spec check ended OPEN after 3793 s, with 14 of 15 items passed. `signoff sim` runs of each bench on the tree of commit 2722515, which holds the same circuits, gave the same figures, and some sections name those runs.

The fault check of that CI run failed, because the model bench with the MSB fault stopped at fast_cold (see Rows not met), and make then stopped before the PPF core's own configuration. After the model bench's fix at commit 25dafe3, `signoff run signoff/caequad.toml --only faults` and `signoff run signoff/ppf.toml` were run in a fresh clone of that commit with an empty HOME (see Rows not met and Area). The TIA's crossed-corner figures come from an earlier run, which that section names. Each figure is marked with its view:

| View | Meaning |
|---|---|
| model | the Verilog-A model, fitted by the model bench at the corner's supply and temperature |
| schematic | every block from its xschem schematic |
| extracted | every block from its schematic, except the PPF core, which is simulated from its layout extraction (capacitance only). The macro is signed off in this view. |

Every testbench of the macro that contains the PPF core uses the extracted core, so these runs give no figure of the schematic core. The TIA testbenches (tia and tia_step) hold only the bias cell, the detector and the TIA, so their figures are marked schematic. `signoff run` skips a testbench that no row reads, so the CI run gives no figure of tia_step or lobuf_match. In every view the coils are lumped models with Q = 10, and the mixer quads and the ADC pins are the loads. Every figure is simulated in ngspice, and no silicon has been measured.

| Corner | MOS | res, cap, HBT | vcc | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.38 V | -40 C |
| slow_hot | ss | wcs | 2.38 V | 85 C |
| fast_hot | ff | bcs | 2.63 V | 85 C |
| fast_cold | ff | bcs | 2.63 V | -40 C |

## Specification rows

The rows below are judged by the `signoff sim` runs of each bench at the five corners on the tree of commit 2722515 (schematic blocks, extracted PPF core). Row tia_phase_margin comes from the CI run at commit a94c14a, because the tia deck holds no LO buffer. A row holds at every corner unless it names one, and the mismatch rows hold for every one of the 20 samples at typical.

| Row | Limit | Result | Where | Bench | View | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typ | at least 34 dB | 48.0 dB | typical | chain | extracted | met |
| function | at least 34 dB | 46.5 dB (47.3 to 56.7 elsewhere) | slow_cold | chain | extracted | met |
| irr_band | at least 34 dB | 37.5 dB (44.8 to 47.5 elsewhere) | slow_hot | chain | extracted | met |
| irr_mismatch | at least 32 dB | 34.8 dB | typical sample 10 | mc | extracted | met |
| amp_imbalance | at most 0.25 dB | 0.230 dB (0.024 to 0.085 elsewhere) | slow_hot | chain | extracted | met |
| detector_zero | at most 0.7 deg | 1.77 deg | typical sample 4 | mc | extracted | missed |
| trim_step | at most 0.35 deg | 0.323 deg (0.257 to 0.302 elsewhere) | slow_hot | trim | extracted | met |
| trim_range | at least 1 code | 15 codes | every corner | chain | extracted | met |
| trim_range_mismatch | at least 1 code | 4 codes | typical sample 9 | mc | extracted | met |
| swing | at least 250 mV | 279 mV (339 to 373 elsewhere) | slow_hot | chain | extracted | met |
| vce | at most 1.5 V | 1.439 V (1.218 to 1.423 elsewhere) | fast_cold | chain | extracted | met |
| noise_floor_est | at most -146 dBc/Hz | -146.76 dBc/Hz, Q output at 28 GHz (-149.17 to -148.05 elsewhere) | fast_cold | noise | extracted | met |
| power | at most 50 mW | 49.3 mW | typical | chain | extracted | met |
| tia_phase_margin | at least 45 deg | 73.9 deg (83.7 to 101.5 elsewhere) | slow_cold | tia | schematic | met |
| model_agreement | at most 0.3 deg | 0.194 deg (0.051 to 0.115 elsewhere) | slow_hot | model | model against extracted | met |
| irr_band_stretch | at least 40 dB | 37.5 dB (44.8 to 47.5 elsewhere) | slow_hot | chain | extracted | printed only |
| noise_floor_stretch | at most -152 dBc/Hz | -146.76 dBc/Hz, Q output at 28 GHz (-149.17 to -148.05 elsewhere) | fast_cold | noise | extracted | printed only |

In the CI run at commit b6ef2be the spec check ended OPEN after 3793 s, with 14 of its 15 items passed. The one row missed is detector_zero, which stands on the project's list of open items, and the stretch rows are printed only. Row detector_zero reads the in-situ zero of each mismatch sample from mc (see Mismatch), and no separate detector testbench judges it.

## Trim at test

You trim each die once, at 27 C and 2.5 V, and then hold the code on the code pins across supply and temperature. The tester procedure is the function `trim(read, threshold)` of the Python module caequad.tester. Your tester supplies `read(code)`, which applies the code, waits, and returns the detector voltage in volts. The procedure works as follows:

1. It reads codes 0 and 31.
2. It fails when the two readings have the same sign (the die's zero lies beyond the code range), when they differ by less than the threshold (no LO or a dead detector), or when a reading is not a finite real number.
3. It closes in on the sign change by secant steps, each held close enough to the middle of the bracket that a bisection could still finish. A step rounds the estimated zero toward the wider part of the bracket, and goes half a code further where that part spans more than 20 codes. The reading bends over the code, so the chord between the two ends of the bracket overshoots the zero by up to a code.
4. It returns the code whose reading has the least magnitude, with every reading it took.

The procedure never takes more than 8 readings. In the `signoff sim` runs at commit 2722515 every corner trimmed in 4 readings, and the 20 mismatch samples in 4 or 5 (4.6 on average). The testbenches use a threshold of 20 mV. The procedure does not depend on the detector's sign, so a detector wired with the opposite polarity still trims. A failed trim raises `OutOfRange` when the zero lies beyond the range and `TrimError` otherwise, and such a die is rejected.

The testbenches take every reading of a die in one transient with the LO running. The LO starts at code 15, and the phase error before trim is read 0.6 to 1.0 ns after the start. For each reading the code pins then change through the tester's 100 ohm drivers, and the reading is the mean of pd_p - pd_n over whole LO periods from 1.5 to 1.75 ns after the change. Near the zero the detector gives 4.2 to 4.7 mV per code, or 13.8 to 16.4 mV per degree, over the 20 mismatch samples at typical, from the two readings on either side of each sample's zero (extracted, mc).

The settling of a reading is its change against the mean over the 0.25 ns before its window. The chain testbench gives it three ways. settle_lsb is the largest change over all readings of the trim in LSB, where an LSB is the difference between the readings at codes 0 and 31 over 31. settle_deg is the same change in degrees, through the detector gain between codes 0 and 31. settle_zero_deg is the larger change of the two readings nearest the zero, in degrees, which is the part that can move the trimmed code. The nominal die settles least well at the slow process, 0.31 LSB or 0.094 deg over all readings and 0.045 deg near the zero (extracted). Over the 20 mismatch samples settle_lsb reaches 0.18 LSB, settle_deg 0.054 deg and settle_zero_deg 0.022 deg (extracted, mc).

The readings are not fully settled 1.5 ns after a code change. The CI run gives no figure of the TIA's step response, because tia_step is not run there. In runs of tia_step outside CI, reported in Design failures, section Detector and TIA, the TIA with its followers and the ADC load was still 0.80 mV from its final value 1.5 ns after a full-span step at typical, 0.38 mV at slow_cold, 1.14 mV at slow_hot, 0.56 mV at fast_hot and 0.33 mV at fast_cold (schematic). The error is overshoot, partly the detector's self-heating, which decays over several nanoseconds, and partly the booster loop ringing near 1 GHz, most at slow_hot. A tester that waits longer than 1.5 ns reads a more settled value. In a check of five mismatch samples with the mc testbench outside CI, reported in the same section, 4 ns of settling on the same draw moved the in-situ zeros by at most 0.061 deg, and every sample kept its code (extracted). That check predates the LO buffer change at commit 2722515 and has not been repeated since.

The detector zero is not exactly at quadrature, so the trimmed die keeps a small phase error. The chain testbench finds the zero in situ, at the trim conditions, by interpolating the output phase between the two readings of the trim on either side of the zero. The model bench fits its own zero and gain from two readings at codes 16 and 24, at 33 GHz and the corner's own supply and temperature (see Model). The detector's figures below come from the `signoff sim` runs of the chain and model benches at commit 2722515. The TIA's figures come from the CI run at commit a94c14a, because the TIA testbenches hold no LO buffer.

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| in-situ detector zero, nominal die, trim conditions (deg) | extracted | +0.13 | +0.06 | +0.06 | +0.11 | +0.11 |
| code where it lies | extracted | 15.57 | 15.59 | 15.59 | 14.93 | 14.93 |
| fitted detector zero, 33 GHz, corner's own conditions (deg) | model | +0.14 | +0.17 | +0.00 | +0.14 | -0.01 |
| fitted detector gain (mV per degree) | model | 14.9 | 16.7 | 11.5 | 13.0 | 14.9 |
| detector gain between codes 0 and 31 (mV per degree) | extracted | 14.9 | 14.8 | 14.8 | 14.3 | 14.3 |
| settle_lsb, largest over the readings (LSB) | extracted | 0.096 | 0.306 | 0.306 | 0.031 | 0.031 |
| settle_deg, largest over the readings (deg) | extracted | 0.029 | 0.094 | 0.094 | 0.009 | 0.009 |
| settle_zero_deg, two readings nearest the zero (deg) | extracted | 0.015 | 0.045 | 0.045 | 0.009 | 0.009 |
| TIA transimpedance (kohm) | schematic | 1.50 | 1.64 | 1.66 | 1.35 | 1.35 |
| TIA output pole with 0.5 pF per pin (MHz) | schematic | 590 | 574 | 493 | 533 | 710 |
| TIA phase margin (deg), at least 45 | schematic | 87.1 | 73.9 | 89.7 | 101.5 | 83.7 |
| TIA loop unity-gain frequency (MHz) | schematic | 778 | 1033 | 574 | 509 | 1109 |

The chain reads the zero at 27 C and 2.5 V, so the slow corners share one extracted figure, as do the fast ones, while the model is fitted at each corner's own supply and temperature. Over the 20 mismatch samples the zero spreads far more than over the corners (see Mismatch).

## Trim bank

The code turns the Q phase at nearly constant amplitude. Phase error rises with the code, and code 15 is the balanced filter. The nominal die trims at code 16 at typical and at the slow corners, and at code 15 at the fast ones. The trim testbench takes its figures at the LO buffer bases by AC analysis at the bias point over codes 0 to 31. The code margin comes from the chain testbench. The model's phase error against code at 33 GHz, at the outputs, is drawn under Plots. All figures in the table come from the `signoff sim` runs of the trim and chain benches at commit 2722515.

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| largest step at 33 GHz (deg), at most 0.35 | extracted, bases | 0.299 | 0.302 | 0.323 | 0.289 | 0.257 |
| smallest step at 33 GHz (deg) | extracted, bases | 0.243 | 0.240 | 0.248 | 0.242 | 0.219 |
| largest step at 28 GHz (deg) | extracted, bases | 0.331 | 0.344 | 0.382 | 0.302 | 0.276 |
| largest step at 38 GHz (deg) | extracted, bases | 0.235 | 0.242 | 0.229 | 0.228 | 0.216 |
| steps monotonic over codes 0 to 31 | extracted, bases | yes | yes | yes | yes | yes |
| span from code 15 to codes 1 and 30 (deg) | extracted, bases | -3.94 to +3.86 | -3.96 to +3.85 | -4.20 to +4.00 | -3.83 to +3.82 | -3.43 to +3.45 |
| phase at code 15 (deg) | extracted, bases | +0.04 | +0.05 | -0.21 | +0.07 | +0.14 |
| change of Q amplitude per degree of trim (dB) | extracted, bases | -0.096 | -0.107 | -0.121 | -0.081 | -0.079 |
| PPF loss, input to I base, 33 GHz, code 15 (dB) | extracted | 9.53 | 9.75 | 9.46 | 9.20 | 8.58 |
| code margin of the trimmed die (codes), at least 1 | extracted | 15 | 15 | 15 | 15 | 15 |

The trim step also exceeds its limit at one crossed corner outside the five, fast_devices_slow_rc_hot, where fast switches meet the highest filter RC. It reads 0.366 deg there (see Crossed corners).

## Model

The Verilog-A model (`make model` compiles it for ngspice) gives the phase error, the amplitude error and the detector voltage of the macro at one trim code and one LO frequency, as three node voltages at the operating point. It does not produce LO waveforms. Its PPF part solves the filter's nodal equations with the four banks and the output coils. The LO buffers appear as a compression of the amplitude error, an AM-PM term, a pull on the phase error and a fixed phase shift, and the detector as a gain, a zero and a port skew.

The model bench fits the model at each corner's supply and temperature. It takes the PPF from an AC analysis of the whole macro at nine codes from 28 to 38 GHz, and the LO buffers' compression, AM-PM and pull from a testbench of the two buffers with their loads, driven with pure sines at the macro's base amplitude at code 16. In the macro the PPF returns the buffers' harmonics to their bases, which that testbench lacks. The phase that the buffers add for that reason (lobuf_shift) is read from the whole-macro transient at code 16, as the output phase less the base phase less the testbench's AM-PM and pull terms.

The whole-macro points come from one transient (extracted) whose code pins change with the LO running, at codes 0, 8, 16, 24 and 31 in turn. Each code is held for 1.0 ns, and the phase is read over its last 0.4 ns. Codes 16 and 24 are held for 1.75 ns instead and also give the detector readings, from the same window as the trim's, and the detector's gain and zero are fitted from those two readings. The bench then compares the model's phase error at 33 GHz with these points. Row model_agreement takes the largest difference. The comparison below comes from the `signoff sim` run of the model bench at commit 2722515, with model and transistor figures given as model / extracted.

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| agreement, largest difference over the five codes (deg), at most 0.3 | 0.055 at code 31 | 0.071 at code 0 | 0.194 at code 31 | 0.051 at code 24 | 0.115 at code 31 |
| phase error at code 0, model / extracted (deg) | -4.76 / -4.77 | -4.73 / -4.65 | -4.97 / -4.93 | -4.65 / -4.68 | -3.73 / -3.77 |
| phase error at code 8, model / extracted (deg) | -2.19 / -2.21 | -2.14 / -2.08 | -2.30 / -2.29 | -2.17 / -2.16 | -1.44 / -1.44 |
| phase error at code 16, model / extracted (deg) | +0.26 / +0.25 | +0.30 / +0.33 | +0.20 / +0.14 | +0.21 / +0.18 | +0.76 / +0.76 |
| phase error at code 24, model / extracted (deg) | +2.58 / +2.55 | +2.62 / +2.61 | +2.55 / +2.42 | +2.49 / +2.44 | +2.89 / +2.99 |
| phase error at code 31, model / extracted (deg) | +4.52 / +4.47 | +4.55 / +4.48 | +4.48 / +4.29 | +4.41 / +4.39 | +4.67 / +4.79 |
| amplitude error, largest difference over the five codes (dB) | 0.025 | 0.039 | 0.016 | 0.020 | 0.007 |
| PPF fit residual, phase (deg) and amplitude (dB) | 0.063, 0.005 | 0.047, 0.004 | 0.114, 0.013 | 0.068, 0.004 | 0.012, 0.001 |

The fits of the same run give the LO buffer and detector parameters below, by their names in the model. The detector's port skew (det_skew) is held at 7 deg at every corner, because two readings cannot separate it from the zero.

| Parameter | Meaning | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| compression | LO buffer compression of the amplitude error | 18.5 | 20.9 | 7.0 | 17.7 | 500.0 |
| ampm | LO buffer AM-PM (deg per dB) | +0.398 | +0.491 | +0.405 | +0.289 | +0.155 |
| pull | LO buffer pull on the phase error | +0.012 | +0.005 | +0.004 | +0.016 | +0.014 |
| lobuf_shift | phase that the LO buffers add in the macro beyond their testbench, read at code 16 (deg) | +0.222 | +0.332 | +0.078 | +0.072 | +0.358 |
| det_gain | detector gain (mV per degree) | 14.88 | 16.74 | 11.48 | 12.98 | 14.93 |
| det_zero | detector zero (deg) | +0.142 | +0.173 | +0.000 | +0.143 | -0.007 |

At fast_cold the compression reads 500, the largest value that the fit gives. There a change of 1 dB at the bases moved the outputs' amplitude error by less than 0.001 dB in the LO buffers' testbench, which is below the least slope that the fit resolves.

The model meets model_agreement at every corner, with differences from 0.051 deg (fast_hot, code 24) to 0.194 deg (slow_hot, code 31). The shift lobuf_shift is largest at fast_cold and slow_cold. In the earlier CI run at commit 0870001, whose model did not have it, the row missed at those same two corners (0.446 and 0.441 deg at code 0). The shift is read at one code and 33 GHz and applied unchanged at every code and frequency, and the model bench compares the model with the transistors only at 33 GHz. At typical, where the model's detector and the chain chose the same code, the model's phase error after trim differs from the chain's by up to 0.67 deg (28 GHz) and its amplitude error by up to 0.046 dB (38 GHz), and at slow_cold by up to 0.54 deg and 0.055 dB (model from `make evm` on the fits of the `signoff sim` runs at commit 2722515, extracted from the chain run on the same tree). The model's figures away from 33 GHz are therefore estimates.

## Before trim

The chain testbench measures the die before trim only at 33 GHz and code 15, 0.6 to 1.0 ns after the LO starts, in the extracted view and at the trim conditions, so the slow corners share one figure, as do the fast ones. The model's IRR before trim over the band, at each corner's own supply and temperature, is drawn dashed in the IRR plot under Plots. The figures come from the `signoff sim` run of the chain bench at commit 2722515 (extracted).

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| phase error at 33 GHz, code 15, outputs (deg) | -0.03 | -0.10 | -0.10 | +0.14 | +0.14 |
| amplitude error at 33 GHz, code 15, outputs (dB) | -0.059 | -0.055 | -0.055 | -0.023 | -0.023 |
| IRR at 33 GHz, code 15 (dB) | 49.4 | 49.7 | 49.7 | 55.0 | 55.0 |

## After trim

The chain testbench trims the die through the tester procedure at 27 C and 2.5 V at the corner's process, then holds the code and evaluates 28, 30, 32, 33, 34, 36 and 38 GHz at the corner's supply and temperature, each frequency from its own operating point. The slow corners share one trim, as do the fast ones, because trim runs at 27 C and 2.5 V at the corner's process. The supply power is vcc times the mean current drawn from vcc over whole LO periods from 0.6 to 1.0 ns of the 33 GHz evaluation, with the code held. It includes the TIA's output followers and level shift, about 1.5 mW at typical (see Design failures, section Detector and TIA), and leaves out the mixer quads, which have their own supply. The power limit applies at typical only. Per corner, all extracted and from the `signoff sim` runs of the chain and noise benches at commit 2722515:

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| trimmed code (readings taken) | 16 (4) | 16 (4) | 16 (4) | 15 (4) | 15 (4) |
| phase error at the trimmed code, trim conditions (deg) | +0.25 | +0.18 | +0.18 | +0.13 | +0.13 |
| worst phase error over the band (deg, magnitude) | 0.32 | 0.40 | 0.17 | 0.65 | 0.62 |
| worst amplitude error at the outputs over the band (dB) | 0.073 | 0.081 | 0.230 | 0.085 | 0.024 |
| worst amplitude error between the LO buffer stages (dB) | 0.29 | 0.31 | 0.52 | 0.35 | 0.17 |
| worst amplitude error at the LO buffer bases (dB) | 0.80 | 0.79 | 0.79 | 0.81 | 0.63 |
| least LO buffer base amplitude (mV peak differential) | 114 | 96 | 107 | 130 | 120 |
| compression at 38 GHz, pre-stage x output stage | 1.92 x 3.80 | 1.85 x 3.81 | 1.51 x 2.26 | 1.97 x 4.10 | 2.99 x 6.92 |
| swing per phase at 38 GHz (mV peak) | 343 | 339 | 279 | 346 | 373 |
| largest HBT Vce with swing (V) | 1.218 | 1.371 | 1.261 | 1.423 | 1.439 |
| largest HBT Vbc with swing (V) | 0.25 | 0.25 | 0.24 | 0.25 | 0.31 |
| largest mixer quad Vbc with swing (V) | -0.25 | -0.30 | -0.36 | -0.20 | -0.17 |
| least MOS Vds - Vdsat (mV) | 120 | 74 | 105 | 68 | 136 |
| supply power, LO at 33 GHz (mW) | 49.3 | 45.3 | 45.3 | 53.8 | 53.4 |
| noise floor estimate, worst output and frequency over the band (dBc/Hz) | -148.33 (Q, 28 GHz) | -148.52 (Q, 28 GHz) | -149.17 (Q, 28 GHz) | -148.05 (Q, 28 GHz) | -146.76 (Q, 28 GHz) |

The noise floor is an estimate from .noise at the bias point, because ngspice has no periodic noise analysis. Each contribution is referred to the carrier at its own node, so the limiting buffers' small-signal gain does not inflate the upstream part. The figure is the noise density over the carrier power, with no credit for the AM half, over 28 to 38 GHz. The noise figures come from `signoff sim signoff/caequad.toml noise` at the five corners (extracted). The estimate is worst at the Q output at the low band edge at every corner, where the pre-stage's capacitive load gives the most gain and the output carrier is smallest.

The least MOS Vds - Vdsat belongs to the TIA's PMOS current sources at typical and at the fast corners. At slow_cold it belongs to a detector tail source, and at slow_hot to the mirror under the Q LO buffer's output tail. The power at typical, 49.3 mW, leaves 0.7 mW to the limit. It was 49.2 mW in the CI run at commit a94c14a, before the LO buffer change, and 47.7 mW in the CI run at commit e7e7d85, before the TIA's output stage.

The tables below give each frequency after trim, as printed by the chain testbench (extracted, `signoff sim` run at commit 2722515). The model's figures after trim over the band, at the code its own detector chooses, are in the EVM table (see EVM estimate).

Phase error after trim (deg):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.32 | -0.12 | -0.03 | -0.65 | -0.21 |
| 30 | +0.02 | +0.32 | +0.14 | -0.41 | +0.04 |
| 32 | +0.22 | +0.40 | +0.17 | -0.16 | +0.40 |
| 33 | +0.26 | +0.33 | +0.14 | -0.10 | +0.49 |
| 34 | +0.23 | +0.24 | +0.09 | -0.06 | +0.55 |
| 36 | +0.08 | +0.03 | -0.03 | -0.09 | +0.62 |
| 38 | -0.03 | -0.10 | -0.17 | -0.19 | +0.33 |

Amplitude error after trim at the outputs (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.012 | -0.006 | -0.039 | -0.016 | +0.014 |
| 30 | -0.029 | -0.030 | -0.028 | -0.022 | +0.019 |
| 32 | -0.050 | -0.054 | -0.007 | -0.039 | +0.004 |
| 33 | -0.057 | -0.065 | +0.013 | -0.051 | -0.005 |
| 34 | -0.061 | -0.070 | +0.039 | -0.058 | -0.003 |
| 36 | -0.069 | -0.072 | +0.114 | -0.073 | +0.000 |
| 38 | -0.073 | -0.081 | +0.230 | -0.085 | -0.024 |

IRR after trim (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | 50.9 | 59.2 | 53.0 | 44.8 | 53.8 |
| 30 | 55.6 | 49.6 | 53.7 | 48.5 | 58.7 |
| 32 | 49.2 | 46.6 | 56.2 | 51.5 | 49.2 |
| 33 | 48.0 | 46.5 | 56.7 | 50.3 | 47.3 |
| 34 | 47.8 | 46.9 | 52.4 | 49.4 | 46.3 |
| 36 | 47.9 | 47.6 | 43.6 | 47.4 | 45.3 |
| 38 | 47.5 | 46.5 | 37.5 | 45.7 | 49.9 |

Amplitude error at the LO buffer bases after trim (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.77 | -0.75 | -0.40 | -0.68 | +0.63 |
| 30 | -0.80 | -0.79 | -0.18 | -0.78 | +0.30 |
| 32 | -0.78 | -0.78 | +0.05 | -0.81 | +0.03 |
| 33 | -0.75 | -0.76 | +0.18 | -0.81 | -0.08 |
| 34 | -0.72 | -0.74 | +0.30 | -0.80 | -0.18 |
| 36 | -0.64 | -0.66 | +0.54 | -0.76 | -0.36 |
| 38 | -0.53 | -0.57 | +0.79 | -0.69 | -0.50 |

The amplitude error at the outputs is largest at slow_hot and 38 GHz, where the bases carry +0.79 dB and the two LO buffer stages compress it 3.42 times in all (1.51 x 2.26), which leaves +0.230 dB against the 0.25 dB limit (extracted). The largest phase error after trim is -0.65 deg at fast_hot and 28 GHz (extracted).

## Mismatch

The mismatch run holds 20 fixed-seed samples at typical. Each sample is trimmed by the tester procedure in the whole macro (mc), with the readings in one transient as in the chain testbench. The trimmed code's own reading window gives the sample's IRR, amplitude error (amp_err_db) and phase error at 33 GHz at the trim conditions. Its detector zero is the in-situ zero, interpolated in phase between the two readings of its trim on either side of the zero, and row detector_zero takes the largest.

The testbenches place the mixer quads ahead of the macro in the netlist, because ngspice draws mismatch in parse order, and a device added to the macro would otherwise change the quads' draw of every sample. The LO buffer change at commit 2722515 keeps the instance count and makes one input-pair instance a side Nx=2, so the draws keep their order, and a sample number names the same die as in the CI run at commit a94c14a. Every figure below is extracted and comes from the `signoff sim` run of mc at commit 2722515. Here rms is the root mean square over the 20 samples, and sigma is their sample standard deviation (with n - 1).

| Figure | Result |
|---|---|
| phase error before trim, code 15, outputs | 1.41 deg rms, mean -0.02 deg, sigma 1.45 deg, +3.23 deg worst (sample 9) |
| IRR after trim | 34.8 dB worst (sample 10), 35.9 dB next (sample 4), 18 of 20 samples at 37 dB or better |
| amplitude error after trim (amp_err_db) | 0.13 dB rms, mean -0.03 dB, 0.32 dB worst (sample 10) |
| code margin | 4 codes for sample 9, 5 for samples 4 and 14, and 7 to 15 codes for the rest |
| readings per trim | 4 for 8 samples and 5 for 12, 4.6 on average |
| detector zero referred to phase | mean +0.35 deg, sigma 0.56 deg, +1.77 deg worst (sample 4), 5 of 20 samples over 0.7 deg |

The spread before trim is close to that of the same draws in the CI run at commit a94c14a (1.41 deg rms in both runs), and 20 samples do not fix the spread closely. Sample 9 carries +3.23 deg before trim and trims at code 4 with 4 codes to spare. Sample 14 carries -2.34 deg and trims at code 26 with 5 codes to spare, and so does sample 4 at -1.37 deg, because its detector zero lies 1.77 deg from quadrature. The bank spans about -3.9 to +3.9 deg about code 15 at typical (trim testbench), which is 2.7 sigma of the 1.45 deg sigma of this draw, and 3.5 sigma would need a spread of about 1.1 deg. A 5-bit bank whose largest step stays under 0.35 deg cannot span more than 31 x 0.35 = 10.9 deg in any case. Row trim_range_mismatch is therefore met on these 20 seeds, but not for 3.5 sigma of the spread.

After trim the phase error of each sample follows its own detector zero within 0.15 deg, so the detector zero sets most of the residual phase error. The worst IRR, 34.8 dB at sample 10, is set by its -0.32 dB of amplitude error, which alone would give 34.8 dB, because that sample trims to within 0.11 deg of quadrature. The next, 35.9 dB at sample 4, is set by its phase error of +1.81 deg, which follows its detector zero.

Per sample (extracted, `signoff sim` run of mc at commit 2722515). Every figure is read at 33 GHz and the trim conditions, and the phase error, amplitude error and IRR after trim come from the trimmed code's own reading window.

| Sample | Phase error before trim, code 15 (deg) | Trimmed code (readings) | Code margin | Phase error at the trimmed code (deg) | Amplitude error at the trimmed code (dB) | IRR at the trimmed code (dB) | In-situ detector zero (deg) | Zero at code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | -0.10 | 17 (4) | 14 | +0.47 | -0.11 | 42.2 | +0.34 | 16.6 |
| 2 | -1.71 | 23 (5) | 8 | +0.62 | -0.13 | 40.7 | +0.61 | 22.9 |
| 3 | -0.28 | 14 (5) | 14 | -0.58 | -0.20 | 38.1 | -0.49 | 14.3 |
| 4 | -1.37 | 26 (4) | 5 | +1.81 | -0.05 | 35.9 | +1.77 | 25.8 |
| 5 | +1.70 | 9 (5) | 9 | -0.16 | +0.03 | 52.5 | -0.05 | 9.3 |
| 6 | +2.35 | 7 (5) | 7 | -0.13 | +0.17 | 39.9 | -0.17 | 6.8 |
| 7 | -1.09 | 21 (4) | 10 | +0.67 | -0.01 | 44.5 | +0.78 | 21.4 |
| 8 | -0.52 | 18 (5) | 13 | +0.39 | -0.08 | 44.7 | +0.28 | 17.6 |
| 9 | +3.23 | 4 (5) | 4 | -0.18 | +0.15 | 41.1 | -0.29 | 3.6 |
| 10 | -0.38 | 16 (4) | 15 | -0.11 | -0.32 | 34.8 | -0.04 | 16.2 |
| 11 | -1.11 | 22 (4) | 9 | +0.86 | +0.01 | 42.5 | +0.95 | 22.3 |
| 12 | +1.25 | 13 (5) | 13 | +0.63 | -0.20 | 37.8 | +0.50 | 12.6 |
| 13 | +0.19 | 15 (4) | 15 | +0.18 | -0.01 | 55.1 | +0.29 | 15.4 |
| 14 | -2.34 | 26 (4) | 5 | +0.87 | -0.09 | 40.8 | +0.93 | 26.2 |
| 15 | -1.46 | 18 (5) | 13 | -0.57 | +0.08 | 43.1 | -0.58 | 18.0 |
| 16 | +1.04 | 11 (5) | 11 | -0.20 | +0.19 | 39.1 | -0.06 | 11.5 |
| 17 | -0.05 | 17 (4) | 14 | +0.53 | -0.05 | 45.4 | +0.40 | 16.6 |
| 18 | +1.26 | 12 (5) | 12 | +0.35 | +0.06 | 46.7 | +0.43 | 12.3 |
| 19 | -1.18 | 21 (5) | 10 | +0.60 | +0.02 | 45.5 | +0.56 | 20.9 |
| 20 | +0.14 | 17 (5) | 14 | +0.74 | -0.15 | 39.3 | +0.85 | 17.3 |

mc took 432 to 602 CPU-seconds per sample in this run, 528 on average and 176 CPU-minutes for the 20 samples.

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

The trim, noise and LO buffer figures below come from `signoff sim benches/crossed.toml trim noise lobuf_match` at the six crossings on the tree of commit 6451777, the circuits of the final CI run. The noise estimate is the worst of both outputs over 28 to 38 GHz, which is the Q output at 28 GHz at every crossing. The TIA phase margins come from `make crossed` at commit df0a98b, with the TIA's output followers. The tia deck holds no LO buffer, so the LO buffer change at commit 2722515 leaves them as they were.

| Crossing | Trim step (deg), at most 0.35, extracted | Noise estimate (dBc/Hz), at most -146, extracted | TIA phase margin (deg), at least 45, schematic | LO buffer swing at equal drive (mV), schematic | LO buffer amplitude error at equal drive (dB), schematic |
|---|---|---|---|---|---|
| slow_cold_high_vdd | 0.309 | -148.55 | 75.1 | 384 | 0.017 |
| fast_hot_low_vdd | 0.281 | -148.03 | 101.7 | 331 | 0.020 |
| slow_devices_fast_rc_cold | 0.241 | -148.25 | 88.1 | 344 | 0.013 |
| slow_devices_fast_rc_hot | 0.258 | -148.93 | 109.0 | 306 | 0.004 |
| fast_devices_slow_rc_cold | 0.322 | -146.96 | 71.7 | 384 | 0.034 |
| fast_devices_slow_rc_hot | 0.366 (missed) | -148.29 | 86.2 | 360 | 0.023 |

The trim step misses at fast_devices_slow_rc_hot, where fast switches meet the highest filter RC, and that case stays on the project's list of open items. It read 0.375 deg there before the LO buffer change. The noise estimate keeps 0.96 dB of margin at fast_devices_slow_rc_cold, its worst crossing. The LO buffer figures come from lobuf_match, which drives the two buffers from equal sources of about 120 mV, so they cannot be compared with the swing row. The chain testbench does not run at the crossings, because one run took 886 to 1057 CPU-seconds per corner in the `signoff sim` run at commit 2722515, so no figure after trim is given for them.

## Input level

The LO input is specified at 0 dBm available. `make input-level` sweeps the available power at 33 GHz and code 15 at fast_hot and slow_cold, outside CI, on the input buffer with its tank coils, the extracted PPF core with its output coils and the two LO buffers with their coils and mixer quads. The figures below come from the same sweep by `signoff sim benches/crossed.toml input_level` on the tree of commit f04b277 (extracted). The sweep at commit 48de023, before the LO buffer change, gave the same figures within 1 mV. The input pair's Vbc is the largest base-collector voltage of either device over the last 16 periods of 1 ns, and the PPF input is the peak differential amplitude of the fundamental there.

| LO power (dBm) | fast_hot: input pair Vbc (V) | fast_hot: PPF input (mV) | slow_cold: input pair Vbc (V) | slow_cold: PPF input (mV) |
|---|---|---|---|---|
| -3 | 0.180 | 319 | 0.173 | 263 |
| 0 | 0.247 | 436 | 0.248 | 356 |
| +3 | 0.340 | 564 | 0.351 | 441 |
| +6 | 0.465 | 669 | 0.492 | 511 |

At 0 dBm both corners reach 0.25 V of Vbc, and each 3 dB above that adds about 0.1 V. Between +3 and +6 dBm the PPF input grows by only 1.5 dB at fast_hot and 1.3 dB at slow_cold, so the input buffer compresses there. No figure after trim is given away from 0 dBm.

## EVM estimate

`make evm` turns the model fits of the `signoff sim` runs of the model bench at the five corners on the tree of commit 2722515, and the spread of the `signoff sim` run of mc on the same tree, into the image-limited EVM of a 64-QAM link, EVM = 10^(-IRR/20). These runs include the LO buffer change at commit 2722515. Before trim the die sits at code 15, and the spread column adds the pre-trim phase spread of the 20 mismatch samples at typical to every corner. After trim the die sits at the code where the model's detector reads nearest zero at 33 GHz, and the quantization column adds a uniform error of one step. Every figure in the tables is model.

The pre-trim phase spread that `make evm` takes from the mismatch run is 1.447 deg (1 sigma, extracted), with a mean of -0.022 deg over the 20 samples. The trimmed code comes from the model's own detector at the corner's own supply and temperature, while the chain trims at 27 C and 2.5 V. Against the codes of the `signoff sim` run of the chain bench on the same tree, the two codes agree at typical and slow_cold, and differ by one at slow_hot (15 against 16) and fast_hot (16 against 15) and by two at fast_cold (13 against 15).

| Corner | GHz | Code | EVM before trim, nominal (%) | EVM before trim, with spread (%) | EVM after trim, nominal (%) | EVM after trim, with quantization (%) | Phase after trim (deg) | Amplitude after trim (dB) |
|---|---|---|---|---|---|---|---|---|
| fast_cold | 28 | 13 | 0.48 | 1.35 | 0.06 | 0.09 | -0.068 | +0.001 |
| fast_cold | 29 | 13 | 0.47 | 1.35 | 0.07 | 0.10 | -0.079 | +0.001 |
| fast_cold | 30 | 13 | 0.46 | 1.34 | 0.07 | 0.10 | -0.080 | +0.001 |
| fast_cold | 31 | 13 | 0.45 | 1.34 | 0.07 | 0.10 | -0.075 | +0.000 |
| fast_cold | 32 | 13 | 0.44 | 1.34 | 0.06 | 0.09 | -0.066 | +0.000 |
| fast_cold | 33 | 13 | 0.43 | 1.33 | 0.05 | 0.08 | -0.055 | -0.000 |
| fast_cold | 34 | 13 | 0.42 | 1.33 | 0.04 | 0.08 | -0.043 | -0.000 |
| fast_cold | 35 | 13 | 0.41 | 1.33 | 0.03 | 0.07 | -0.031 | -0.001 |
| fast_cold | 36 | 13 | 0.40 | 1.32 | 0.02 | 0.07 | -0.020 | -0.001 |
| fast_cold | 37 | 13 | 0.39 | 1.32 | 0.01 | 0.07 | -0.009 | -0.001 |
| fast_cold | 38 | 13 | 0.38 | 1.32 | 0.01 | 0.07 | +0.001 | -0.001 |
| fast_hot | 28 | 16 | 0.20 | 1.28 | 0.34 | 0.34 | +0.313 | -0.034 |
| fast_hot | 29 | 16 | 0.21 | 1.28 | 0.33 | 0.34 | +0.291 | -0.036 |
| fast_hot | 30 | 16 | 0.23 | 1.28 | 0.32 | 0.33 | +0.269 | -0.038 |
| fast_hot | 31 | 16 | 0.24 | 1.28 | 0.31 | 0.32 | +0.247 | -0.039 |
| fast_hot | 32 | 16 | 0.24 | 1.29 | 0.30 | 0.31 | +0.226 | -0.040 |
| fast_hot | 33 | 16 | 0.25 | 1.29 | 0.29 | 0.30 | +0.207 | -0.040 |
| fast_hot | 34 | 16 | 0.25 | 1.29 | 0.28 | 0.29 | +0.189 | -0.039 |
| fast_hot | 35 | 16 | 0.24 | 1.29 | 0.27 | 0.28 | +0.174 | -0.039 |
| fast_hot | 36 | 16 | 0.24 | 1.29 | 0.26 | 0.27 | +0.160 | -0.038 |
| fast_hot | 37 | 16 | 0.23 | 1.28 | 0.25 | 0.26 | +0.149 | -0.036 |
| fast_hot | 38 | 16 | 0.22 | 1.28 | 0.23 | 0.24 | +0.140 | -0.034 |
| slow_cold | 28 | 16 | 0.19 | 1.28 | 0.41 | 0.42 | +0.423 | -0.031 |
| slow_cold | 29 | 16 | 0.19 | 1.28 | 0.39 | 0.40 | +0.391 | -0.032 |
| slow_cold | 30 | 16 | 0.20 | 1.28 | 0.37 | 0.38 | +0.363 | -0.033 |
| slow_cold | 31 | 16 | 0.20 | 1.28 | 0.35 | 0.36 | +0.340 | -0.033 |
| slow_cold | 32 | 16 | 0.20 | 1.28 | 0.34 | 0.35 | +0.320 | -0.033 |
| slow_cold | 33 | 16 | 0.20 | 1.28 | 0.33 | 0.33 | +0.305 | -0.033 |
| slow_cold | 34 | 16 | 0.19 | 1.28 | 0.31 | 0.32 | +0.292 | -0.032 |
| slow_cold | 35 | 16 | 0.19 | 1.28 | 0.30 | 0.31 | +0.284 | -0.031 |
| slow_cold | 36 | 16 | 0.18 | 1.28 | 0.30 | 0.31 | +0.278 | -0.029 |
| slow_cold | 37 | 16 | 0.17 | 1.27 | 0.29 | 0.30 | +0.275 | -0.028 |
| slow_cold | 38 | 16 | 0.16 | 1.27 | 0.28 | 0.29 | +0.275 | -0.026 |
| slow_hot | 28 | 15 | 0.37 | 1.32 | 0.37 | 0.38 | -0.206 | -0.056 |
| slow_hot | 29 | 15 | 0.30 | 1.30 | 0.30 | 0.31 | -0.193 | -0.043 |
| slow_hot | 30 | 15 | 0.23 | 1.28 | 0.23 | 0.24 | -0.174 | -0.030 |
| slow_hot | 31 | 15 | 0.16 | 1.27 | 0.16 | 0.18 | -0.152 | -0.016 |
| slow_hot | 32 | 15 | 0.11 | 1.27 | 0.11 | 0.14 | -0.127 | -0.001 |
| slow_hot | 33 | 15 | 0.12 | 1.27 | 0.12 | 0.14 | -0.102 | +0.014 |
| slow_hot | 34 | 15 | 0.19 | 1.28 | 0.19 | 0.20 | -0.075 | +0.030 |
| slow_hot | 35 | 15 | 0.27 | 1.29 | 0.27 | 0.28 | -0.049 | +0.046 |
| slow_hot | 36 | 15 | 0.36 | 1.31 | 0.36 | 0.37 | -0.022 | +0.063 |
| slow_hot | 37 | 15 | 0.46 | 1.34 | 0.46 | 0.47 | +0.004 | +0.080 |
| slow_hot | 38 | 15 | 0.56 | 1.38 | 0.56 | 0.57 | +0.030 | +0.097 |
| typical | 28 | 16 | 0.21 | 1.28 | 0.38 | 0.38 | +0.357 | -0.036 |
| typical | 29 | 16 | 0.22 | 1.28 | 0.36 | 0.37 | +0.331 | -0.038 |
| typical | 30 | 16 | 0.23 | 1.28 | 0.35 | 0.36 | +0.308 | -0.038 |
| typical | 31 | 16 | 0.23 | 1.28 | 0.33 | 0.34 | +0.288 | -0.038 |
| typical | 32 | 16 | 0.23 | 1.28 | 0.32 | 0.33 | +0.270 | -0.038 |
| typical | 33 | 16 | 0.22 | 1.28 | 0.31 | 0.32 | +0.255 | -0.037 |
| typical | 34 | 16 | 0.22 | 1.28 | 0.29 | 0.30 | +0.243 | -0.036 |
| typical | 35 | 16 | 0.21 | 1.28 | 0.28 | 0.29 | +0.233 | -0.034 |
| typical | 36 | 16 | 0.20 | 1.28 | 0.27 | 0.28 | +0.226 | -0.032 |
| typical | 37 | 16 | 0.18 | 1.28 | 0.26 | 0.27 | +0.221 | -0.030 |
| typical | 38 | 16 | 0.17 | 1.27 | 0.25 | 0.26 | +0.218 | -0.027 |

Worst over the band, model, from the fits of the `signoff sim` runs on the tree of commit 2722515:

| Corner | Before trim (%) | Before trim, with spread (%) | After trim (%) | Code | After trim, with quantization (%) |
| --- | --- | --- | --- | --- | --- |
| typical | 0.23 | 1.28 | 0.38 | 16 | 0.38 |
| slow_cold | 0.20 | 1.28 | 0.41 | 16 | 0.42 |
| slow_hot | 0.56 | 1.38 | 0.56 | 15 | 0.57 |
| fast_hot | 0.25 | 1.29 | 0.34 | 16 | 0.34 |
| fast_cold | 0.48 | 1.35 | 0.07 | 13 | 0.10 |

The spread before trim dominates at every corner, and with it the worst EVM before trim reaches 1.28 to 1.38 percent. After trim the EVM is largest at slow_hot and 38 GHz, 0.56 percent, where the model's amplitude error rises to +0.097 dB. At typical, slow_cold and fast_hot the model's nominal die sits closer to quadrature at code 15 than at code 16, where its detector reads nearest zero, so its EVM after trim is higher than before at every frequency. At slow_hot the model's die trims to code 15, so its EVM after trim equals that before trim. At fast_cold the model's die trims to code 13, which takes its worst EVM over the band from 0.48 to 0.07 percent.

## Rows not met

The CI run at commit b6ef2be ended in SIGNOFF FAIL on the macro's configuration, because its fault check could not count the model fault as caught (below), and `make signoff` then stopped before the PPF core's own configuration. The model bench was fixed at commit 25dafe3, and in a fresh clone of that commit `signoff run signoff/ppf.toml` ended in SIGNOFF PASS. `signoff run signoff/caequad.toml --only faults` was started in the same clone, and its faulted model runs read 1.23 to 1.48 deg at all five corners. It was stopped while it re-ran the clean spec check for its comparison (the mismatch run), so its verdict was not seen, and no full CI run has been made after the fix. The spec check of the macro ended OPEN, because the one row that it missed stands on the project's list of open items. No release is cut while that row stands.

This row of the specification is missed in the CI run at commit b6ef2be, as it was before the LO buffer change (1.72 deg at sample 4 in the CI run at commit a94c14a):

| Row | Limit | Figure | View | Where |
|---|---|---|---|---|
| detector_zero | at most 0.7 deg | 1.77 deg worst, mean +0.35 deg, sigma 0.56 deg, 5 of 20 samples over the limit (samples 4, 7, 11, 14 and 20) | extracted | typical, sample 4 |

Three attempts on this row are recorded in Design failures, section Detector and TIA. The stretch rows are printed only. IRR over the band reached 37.5 dB at slow_hot against 40 dB, and the noise floor estimate -146.76 dBc/Hz at fast_cold and 28 GHz against -152 dBc/Hz (extracted).

The planted faults are checked in the CI runs, each on its own faulted build.

| Fault | Check | Result |
|---|---|---|
| ppf_msb_count (MSB of every bank built to the bit-3 count, schematic and layout) | row trim_step | caught, 1.88 to 2.42 deg against 0.35 deg (extracted), CI run at commit b6ef2be |
| ppf_msb_count_model (the same patch, judged by the model) | row model_agreement at every corner | 1.23 to 1.48 deg against 0.3 deg at all five corners (model against extracted) in the faults run at commit 25dafe3, whose verdict was not seen. In the CI run at commit b6ef2be the model bench stopped at fast_cold, so signoff did not count the fault (Design failures, section LO gain path). |
| pd_unswapped (detector multiplier B wired like multiplier A) | row function_typ | caught, 11.9 dB against 34 dB at typical (extracted), CI run at commit b6ef2be |
| layout_q_unit (LSB unit of the Q+ bank placed in the Q- bank) | LVS of the PPF core | caught, `signoff run signoff/ppf.toml` at commit 25dafe3 |

With multiplier B unswapped the detector zero moves about 16 deg, far outside the trim range. In the faulted run the chain testbench read -189.9 mV at code 0 and -48.8 mV at code 31. Both ends have the same sign, so the tester failed, and the chain held code 31, whose reading is nearer zero, and read 11.9 dB at 33 GHz. Its in-situ zero extrapolates to +16.1 deg, near code 41. The unswapped detector also loads I with two quads and Q with two transconductors, which leaves 4.0 dB of amplitude error at 33 GHz.

The trim step at the crossed corner fast_devices_slow_rc_hot also stays on the list (see Crossed corners). Because the macro contains no on-chip logic, no logic row, flow or fault is open.

## Area

Only the PPF core with its four trim banks is drawn. In `signoff run signoff/ppf.toml` at commit 25dafe3, in a fresh clone with an empty HOME, the PPF core's own configuration passed DRC (KLayout), LVS (netgen) and the extraction, LVS caught the layout fault layout_q_unit, and ppf_trim_step read 0.299 deg at typical, 0.302 at slow_cold, 0.323 at slow_hot, 0.288 at fast_hot and 0.257 at fast_cold (extracted, at most 0.35 deg). It ended in SIGNOFF PASS. The core is 96 by 179.1 um (17,194 um2). In the e7e7d85 run's extraction (capacitance only) each of its four outputs carries 34.3 fF of wiring, equal on all four, the largest coupling between two phases is 0.015 fF, and the first-stage nodes carry 13.1 fF (first_0, first_180) and 12.0 fF (first_90, first_270). The other blocks and the coils have no layout, so the area of the whole macro is not known yet. The core's floorplan is mirror-symmetric with a dummy crossing, which is reported and not credited, because extraction gives capacitance only.

## Plots

`make plots RUN=folder LABEL="..."` draws the plots into doc/ from a finished run of the macro's configuration, and names the run in each plot. The script reads the chain's per-frequency figures from the run's command logs and checks them against the IRR and amplitude rows of values.csv before it plots, and it evaluates the model from the run's fits. The plots below are drawn from the CI run at commit b6ef2be, which holds the present circuits.

Image rejection against frequency at every corner, after trim (extracted, solid) and before trim at code 15 (model, dashed):

![IRR against frequency](caequad_irr.png)

Phase error at 33 GHz against trim code at every corner (model):

![Phase error against code](caequad_phase_code.png)

Detector voltage against phase error at 33 GHz over codes 0 to 31 at every corner (model):

![Detector transfer](caequad_detector.png)
