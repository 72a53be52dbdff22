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
| pd_p, pd_n | output | differential DC, 4.1 to 4.9 mV per code near the zero (extracted, mc, CI run at commit a94c14a) | emitters of the TIA's output followers, a Vbe below its loads, to your monitor ADC (simulated with 0.5 pF per pin) |

The outputs sit at vcc, so your switching quads must be AC-coupled and must bias their own bases at least 0.3 V below their collectors at every corner. The testbenches' quads sit 0.7 V below their supply through rppd, with the collectors 0.2 V below it. A quad whose bases sit at vcc runs in soft saturation, which raises its capacitance and its mismatch on the LO nodes and uses up trim range.

Keep the load on pd_p and pd_n close to the 0.5 pF per pin of the testbenches. With that load the TIA output pole sits at 493 to 710 MHz over the corners (schematic, CI run at commit a94c14a), where it sat at 183 to 225 MHz without the output followers (schematic, CI run at commit e7e7d85). The testbenches take a reading 1.5 ns after a code change (see Trim at test), so a heavier load leaves the reading less settled. Your tester can wait longer, and its reading then settles further.

## Conventions

The phase error is the angle by which i_p - i_n leads q_p - q_n, less 90 degrees. The amplitude error is 20 log10 of the I amplitude over the Q amplitude. IRR is the usual image rejection ratio computed from the two. The chain testbench treats a reversed phase order (Q leading I) as an error, not as a large phase error.

Every figure in this datasheet comes from the CI run at commit a94c14a unless it is marked otherwise. That run is `.ci/run` in a fresh clone of the tree with an empty HOME, which calls `signoff run` on the macro's configuration over the five corners below, with 20 fixed-seed mismatch samples at typical. It ended with exit status 2 after 3983 s. The macro's configuration ended in SIGNOFF FAIL, because signoff did not count one planted fault as caught (see Rows not met), and the PPF core's own configuration was therefore not run (see Area). The model figures come from the model bench of that run, and the model's figures at other frequencies come from `make evm` on the fits it wrote (see EVM estimate). Each figure is marked with its view:

| View | Meaning |
|---|---|
| model | the Verilog-A model, fitted by the model bench at the corner's supply and temperature |
| schematic | every block from its xschem schematic |
| extracted | every block from its schematic, except the PPF core, which is simulated from its layout extraction (capacitance only). The macro is signed off in this view. |

Every testbench of the macro that contains the PPF core uses the extracted core, so the CI run gives no figure of the schematic core. The TIA testbenches (tia and tia_step) hold only the bias cell, the detector and the TIA, so their figures are marked schematic. `signoff run` skips a testbench that no row reads, so the CI run gives no figure of tia_step or lobuf_match. In every view the coils are lumped models with Q = 10, and the mixer quads and the ADC pins are the loads. Every figure is simulated in ngspice, and no silicon has been measured.

| Corner | MOS | res, cap, HBT | vcc | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.38 V | -40 C |
| slow_hot | ss | wcs | 2.38 V | 85 C |
| fast_hot | ff | bcs | 2.63 V | 85 C |
| fast_cold | ff | bcs | 2.63 V | -40 C |

## Specification rows

The rows below are judged by `signoff run` in the CI run at commit a94c14a. A row holds at every corner unless it names one, and the mismatch rows hold for every one of the 20 samples at typical.

| Row | Limit | Result | Where | Bench | View | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typ | at least 34 dB | 49.0 dB | typical | chain | extracted | met |
| function | at least 34 dB | 46.5 dB (46.8 to 54.6 elsewhere) | fast_cold | chain | extracted | met |
| irr_band | at least 34 dB | 37.3 dB (44.6 to 48.2 elsewhere) | slow_hot | chain | extracted | met |
| irr_mismatch | at least 32 dB | 34.8 dB | typical sample 10 | mc | extracted | met |
| amp_imbalance | at most 0.25 dB | 0.237 dB (0.022 to 0.079 elsewhere) | slow_hot | chain | extracted | met |
| detector_zero | at most 0.7 deg | 1.72 deg | typical sample 4 | mc | extracted | missed |
| trim_step | at most 0.35 deg | 0.331 deg (0.267 to 0.316 elsewhere) | slow_hot | trim | extracted | met |
| trim_range | at least 1 code | 15 codes | every corner | chain | extracted | met |
| trim_range_mismatch | at least 1 code | 3 codes | typical samples 9 and 14 | mc | extracted | met |
| swing | at least 250 mV | 280 mV (344 to 383 elsewhere) | slow_hot | chain | extracted | met |
| vce | at most 1.5 V | 1.454 V (1.218 to 1.442 elsewhere) | fast_hot | chain | extracted | met |
| noise_floor_est | at most -146 dBc/Hz | -146.76 dBc/Hz, Q output at 28 GHz (-149.17 to -148.05 elsewhere) | fast_cold | noise | extracted | met |
| power | at most 50 mW | 49.2 mW | typical | chain | extracted | met |
| tia_phase_margin | at least 45 deg | 73.9 deg (83.7 to 101.5 elsewhere) | slow_cold | tia | schematic | met |
| model_agreement | at most 0.3 deg | 0.134 deg (0.025 to 0.126 elsewhere) | slow_cold | model | model against extracted | met |
| irr_band_stretch | at least 40 dB | 37.3 dB (44.6 to 48.2 elsewhere) | slow_hot | chain | extracted | printed only |
| noise_floor_stretch | at most -152 dBc/Hz | -146.76 dBc/Hz, Q output at 28 GHz (-149.17 to -148.05 elsewhere) | fast_cold | noise | extracted | printed only |

The spec check ended OPEN after 2912 s, with 14 of its 15 items passed. The one that failed, detector_zero, stands on the project's list of open items, and the stretch rows are printed only. Row detector_zero reads the in-situ zero of each mismatch sample from mc (see Mismatch), and no separate detector testbench judges it.

## Trim at test

You trim each die once, at 27 C and 2.5 V, and then hold the code on the code pins across supply and temperature. The tester procedure is the function `trim(read, threshold)` of the Python module caequad.tester. Your tester supplies `read(code)`, which applies the code, waits, and returns the detector voltage in volts. The procedure works as follows:

1. It reads codes 0 and 31.
2. It fails when the two readings have the same sign (the die's zero lies beyond the code range), when they differ by less than the threshold (no LO or a dead detector), or when a reading is not a finite real number.
3. It closes in on the sign change by secant steps, each held close enough to the middle of the bracket that a bisection could still finish. A step rounds the estimated zero toward the wider part of the bracket, and goes half a code further where that part spans more than 20 codes. The reading bends over the code, so the chord between the two ends of the bracket overshoots the zero by up to a code.
4. It returns the code whose reading has the least magnitude, with every reading it took.

The procedure never takes more than 8 readings. In the CI run at commit a94c14a every corner trimmed in 4 readings, and the 20 mismatch samples in 4 or 5 (4.45 on average). The testbenches use a threshold of 20 mV. The procedure does not depend on the detector's sign, so a detector wired with the opposite polarity still trims. A failed trim raises `OutOfRange` when the zero lies beyond the range and `TrimError` otherwise, and such a die is rejected.

The testbenches take every reading of a die in one transient with the LO running. The LO starts at code 15, and the phase error before trim is read 0.6 to 1.0 ns after the start. For each reading the code pins then change through the tester's 100 ohm drivers, and the reading is the mean of pd_p - pd_n over whole LO periods from 1.5 to 1.75 ns after the change. Near the zero the detector gives 4.1 to 4.9 mV per code, or 13.4 to 15.5 mV per degree, over the 20 mismatch samples at typical, from the two readings on either side of each sample's zero (extracted, mc).

The settling of a reading is its change against the mean over the 0.25 ns before its window. The chain testbench gives it three ways. settle_lsb is the largest change over all readings of the trim in LSB, where an LSB is the difference between the readings at codes 0 and 31 over 31. settle_deg is the same change in degrees, through the detector gain between codes 0 and 31. settle_zero_deg is the larger change of the two readings nearest the zero, in degrees, which is the part that can move the trimmed code. The nominal die settles least well at the slow process, 0.31 LSB or 0.097 deg over all readings and 0.046 deg near the zero (extracted). Over the 20 mismatch samples settle_lsb reaches 0.19 LSB, settle_deg 0.057 deg and settle_zero_deg 0.027 deg (extracted, mc).

The readings are not fully settled 1.5 ns after a code change. The CI run gives no figure of the TIA's step response, because tia_step is not run there. In runs of tia_step outside CI, reported in Design failures, section Detector and TIA, the TIA with its followers and the ADC load was still 0.80 mV from its final value 1.5 ns after a full-span step at typical, 0.38 mV at slow_cold, 1.14 mV at slow_hot, 0.56 mV at fast_hot and 0.33 mV at fast_cold (schematic). The error is overshoot, partly the detector's self-heating, which decays over several nanoseconds, and partly the booster loop ringing near 1 GHz, most at slow_hot. A tester that waits longer than 1.5 ns reads a more settled value. In a check of five mismatch samples with the mc testbench outside CI, reported in the same section, 4 ns of settling on the same draw moved the in-situ zeros by at most 0.061 deg, and every sample kept its code (extracted).

The detector zero is not exactly at quadrature, so the trimmed die keeps a small phase error. The chain testbench finds the zero in situ, at the trim conditions, by interpolating the output phase between the two readings of the trim on either side of the zero. The model bench fits its own zero and gain from two readings at codes 16 and 24, at 33 GHz and the corner's own supply and temperature (see Model). The detector's and the TIA's figures from the CI run at commit a94c14a are these:

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| in-situ detector zero, nominal die, trim conditions (deg) | extracted | +0.12 | +0.05 | +0.05 | +0.12 | +0.12 |
| code where it lies | extracted | 15.73 | 15.56 | 15.56 | 14.96 | 14.96 |
| fitted detector zero, 33 GHz, corner's own conditions (deg) | model | +0.15 | +0.19 | +0.02 | +0.14 | +0.04 |
| fitted detector gain (mV per degree) | model | 15.0 | 16.8 | 11.7 | 13.0 | 15.0 |
| detector gain between codes 0 and 31 (mV per degree) | extracted | 14.9 | 14.9 | 14.9 | 14.3 | 14.3 |
| settle_lsb, largest over the readings (LSB) | extracted | 0.085 | 0.308 | 0.308 | 0.026 | 0.026 |
| settle_deg, largest over the readings (deg) | extracted | 0.026 | 0.097 | 0.097 | 0.008 | 0.008 |
| settle_zero_deg, two readings nearest the zero (deg) | extracted | 0.015 | 0.046 | 0.046 | 0.008 | 0.008 |
| TIA transimpedance (kohm) | schematic | 1.50 | 1.64 | 1.66 | 1.35 | 1.35 |
| TIA output pole with 0.5 pF per pin (MHz) | schematic | 590 | 574 | 493 | 533 | 710 |
| TIA phase margin (deg), at least 45 | schematic | 87.1 | 73.9 | 89.7 | 101.5 | 83.7 |
| TIA loop unity-gain frequency (MHz) | schematic | 778 | 1033 | 574 | 509 | 1109 |

The chain reads the zero at 27 C and 2.5 V, so the slow corners share one extracted figure, as do the fast ones, while the model is fitted at each corner's own supply and temperature. Over the 20 mismatch samples the zero spreads far more than over the corners (see Mismatch).

## Trim bank

The code turns the Q phase at nearly constant amplitude. Phase error rises with the code, and code 15 is the balanced filter. The nominal die trims at code 16 at typical and at the slow corners, and at code 15 at the fast ones. The trim testbench takes its figures at the LO buffer bases by AC analysis at the bias point over codes 0 to 31. The code margin comes from the chain testbench. The model's phase error against code at 33 GHz, at the outputs, is drawn under Plots. All figures are from the CI run at commit a94c14a.

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| largest step at 33 GHz (deg), at most 0.35 | extracted, bases | 0.310 | 0.316 | 0.331 | 0.299 | 0.267 |
| smallest step at 33 GHz (deg) | extracted, bases | 0.248 | 0.248 | 0.248 | 0.246 | 0.226 |
| largest step at 28 GHz (deg) | extracted, bases | 0.350 | 0.362 | 0.407 | 0.322 | 0.283 |
| largest step at 38 GHz (deg) | extracted, bases | 0.240 | 0.252 | 0.230 | 0.231 | 0.225 |
| steps monotonic over codes 0 to 31 | extracted, bases | yes | yes | yes | yes | yes |
| span from code 15 to codes 1 and 30 (deg) | extracted, bases | -4.08 to +3.97 | -4.14 to +3.99 | -4.28 to +4.04 | -3.95 to +3.90 | -3.56 to +3.57 |
| phase at code 15 (deg) | extracted, bases | +0.04 | +0.05 | -0.20 | +0.07 | +0.14 |
| change of Q amplitude per degree of trim (dB) | extracted, bases | -0.102 | -0.109 | -0.130 | -0.088 | -0.078 |
| PPF loss, input to I base, 33 GHz, code 15 (dB) | extracted | 9.13 | 9.33 | 9.07 | 8.81 | 8.28 |
| code margin of the trimmed die (codes), at least 1 | extracted | 15 | 15 | 15 | 15 | 15 |

The trim step also exceeds its limit at one crossed corner outside the five, fast_devices_slow_rc_hot, where fast switches meet the highest filter RC (see Crossed corners).

## Model

The Verilog-A model (`make model` compiles it for ngspice) gives the phase error, the amplitude error and the detector voltage of the macro at one trim code and one LO frequency, as three node voltages at the operating point. It does not produce LO waveforms. Its PPF part solves the filter's nodal equations with the four banks and the output coils. The LO buffers appear as a compression of the amplitude error, an AM-PM term, a pull on the phase error and a fixed phase shift, and the detector as a gain, a zero and a port skew.

The model bench fits the model at each corner's supply and temperature. It takes the PPF from an AC analysis of the whole macro at nine codes from 28 to 38 GHz, and the LO buffers' compression, AM-PM and pull from a testbench of the two buffers with their loads, driven with pure sines at the macro's base amplitude at code 16. In the macro the PPF returns the buffers' harmonics to their bases, which that testbench lacks. The phase that the buffers add for that reason (lobuf_shift) is read from the whole-macro transient at code 16, as the output phase less the base phase less the testbench's AM-PM and pull terms.

The whole-macro points come from one transient (extracted) whose code pins change with the LO running, at codes 0, 8, 16, 24 and 31 in turn. Each code is held for 1.0 ns, and the phase is read over its last 0.4 ns. Codes 16 and 24 are held for 1.75 ns instead and also give the detector readings, from the same window as the trim's, and the detector's gain and zero are fitted from those two readings. The bench then compares the model's phase error at 33 GHz with these points. Row model_agreement takes the largest difference. The comparison below is from the CI run at commit a94c14a, with model and transistor figures given as model / extracted.

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| agreement, largest difference over the five codes (deg), at most 0.3 | 0.025 at code 31 | 0.134 at code 0 | 0.126 at code 31 | 0.123 at code 0 | 0.075 at code 31 |
| phase error at code 0, model / extracted (deg) | -4.88 / -4.91 | -4.88 / -4.75 | -5.08 / -5.03 | -4.70 / -4.82 | -3.83 / -3.79 |
| phase error at code 8, model / extracted (deg) | -2.27 / -2.29 | -2.21 / -2.12 | -2.34 / -2.32 | -2.19 / -2.31 | -1.46 / -1.44 |
| phase error at code 16, model / extracted (deg) | +0.22 / +0.21 | +0.31 / +0.34 | +0.21 / +0.18 | +0.23 / +0.16 | +0.82 / +0.81 |
| phase error at code 24, model / extracted (deg) | +2.57 / +2.55 | +2.70 / +2.63 | +2.60 / +2.52 | +2.53 / +2.46 | +3.02 / +2.98 |
| phase error at code 31, model / extracted (deg) | +4.53 / +4.51 | +4.67 / +4.56 | +4.56 / +4.43 | +4.46 / +4.47 | +4.86 / +4.79 |
| amplitude error, largest difference over the five codes (dB) | 0.023 | 0.033 | 0.016 | 0.016 | 0.006 |
| PPF fit residual, phase (deg) and amplitude (dB) | 0.067, 0.006 | 0.053, 0.005 | 0.122, 0.014 | 0.070, 0.004 | 0.016, 0.001 |

The fits of the same run give the LO buffer and detector parameters below, by their names in the model. The detector's port skew (det_skew) is held at 7 deg at every corner, because two readings cannot separate it from the zero.

| Parameter | Meaning | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| compression | LO buffer compression of the amplitude error | 18.9 | 19.0 | 6.7 | 19.9 | 127.3 |
| ampm | LO buffer AM-PM (deg per dB) | +0.383 | +0.449 | +0.445 | +0.284 | +0.132 |
| pull | LO buffer pull on the phase error | +0.007 | +0.014 | +0.003 | +0.007 | +0.041 |
| lobuf_shift | phase that the LO buffers add in the macro beyond their testbench, read at code 16 (deg) | +0.165 | +0.298 | +0.077 | +0.082 | +0.403 |
| det_gain | detector gain (mV per degree) | 14.96 | 16.83 | 11.67 | 13.04 | 15.04 |
| det_zero | detector zero (deg) | +0.145 | +0.188 | +0.017 | +0.136 | +0.036 |

The model meets model_agreement at every corner, with differences from 0.025 deg (typical, code 31) to 0.134 deg (slow_cold, code 0). The shift lobuf_shift is largest at fast_cold and slow_cold. In the earlier CI run at commit 0870001, whose model did not have it, the row missed at those same two corners (0.446 and 0.441 deg at code 0). The shift is read at one code and 33 GHz and applied unchanged at every code and frequency, and the model bench compares the model with the transistors only at 33 GHz. At typical, where the model's detector and the chain choose the same code, the model's phase error after trim differs from the chain's by up to 0.62 deg (28 GHz) and its amplitude error by up to 0.041 dB (38 GHz), and at slow_cold by up to 0.49 deg and 0.050 dB (model from `make evm`, extracted from the chain). The model's figures away from 33 GHz are therefore estimates.

## Before trim

The chain testbench measures the die before trim only at 33 GHz and code 15, 0.6 to 1.0 ns after the LO starts, in the extracted view and at the trim conditions, so the slow corners share one figure, as do the fast ones. The model's IRR before trim over the band, at each corner's own supply and temperature, is drawn dashed in the IRR plot under Plots. The figures are from the CI run at commit a94c14a (extracted).

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| phase error at 33 GHz, code 15, outputs (deg) | -0.07 | -0.12 | -0.12 | +0.15 | +0.15 |
| amplitude error at 33 GHz, code 15, outputs (dB) | -0.054 | -0.054 | -0.054 | -0.020 | -0.020 |
| IRR at 33 GHz, code 15 (dB) | 50.0 | 49.8 | 49.8 | 55.3 | 55.3 |

## After trim

The chain testbench trims the die through the tester procedure at 27 C and 2.5 V at the corner's process, then holds the code and evaluates 28, 30, 32, 33, 34, 36 and 38 GHz at the corner's supply and temperature, each frequency from its own operating point. The slow corners share one trim, as do the fast ones, because trim runs at 27 C and 2.5 V at the corner's process. The supply power is vcc times the mean current drawn from vcc over whole LO periods from 0.6 to 1.0 ns of the 33 GHz evaluation, with the code held. It includes the TIA's output followers and level shift, about 1.5 mW at typical (see Design failures, section Detector and TIA), and leaves out the mixer quads, which have their own supply. The power limit applies at typical only. Per corner, all extracted and from the CI run at commit a94c14a:

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| trimmed code (readings taken) | 16 (4) | 16 (4) | 16 (4) | 15 (4) | 15 (4) |
| phase error at the trimmed code, trim conditions (deg) | +0.20 | +0.18 | +0.18 | +0.14 | +0.14 |
| worst phase error over the band (deg, magnitude) | 0.29 | 0.39 | 0.20 | 0.67 | 0.58 |
| worst amplitude error at the outputs over the band (dB) | 0.067 | 0.078 | 0.237 | 0.079 | 0.022 |
| worst amplitude error between the LO buffer stages (dB) | 0.28 | 0.32 | 0.52 | 0.34 | 0.18 |
| worst amplitude error at the LO buffer bases (dB) | 0.78 | 0.78 | 0.79 | 0.79 | 0.63 |
| least LO buffer base amplitude (mV peak differential) | 117 | 99 | 110 | 134 | 122 |
| compression at 38 GHz, pre-stage x output stage | 1.87 x 4.15 | 1.75 x 4.12 | 1.50 x 2.21 | 1.96 x 4.35 | 2.83 x 8.13 |
| swing per phase at 38 GHz (mV peak) | 346 | 344 | 280 | 346 | 383 |
| largest HBT Vce with swing (V) | 1.218 | 1.371 | 1.261 | 1.454 | 1.442 |
| largest HBT Vbc with swing (V) | 0.25 | 0.29 | 0.24 | 0.25 | 0.31 |
| largest mixer quad Vbc with swing (V) | -0.25 | -0.30 | -0.36 | -0.20 | -0.16 |
| least MOS Vds - Vdsat (mV) | 120 | 74 | 111 | 68 | 136 |
| supply power, LO at 33 GHz (mW) | 49.2 | 45.1 | 45.3 | 53.7 | 53.3 |
| noise floor estimate, worst output and frequency over the band (dBc/Hz) | -148.33 (Q, 28 GHz) | -148.52 (Q, 28 GHz) | -149.17 (Q, 28 GHz) | -148.05 (Q, 28 GHz) | -146.76 (Q, 28 GHz) |

The noise floor is an estimate from .noise at the bias point, because ngspice has no periodic noise analysis. Each contribution is referred to the carrier at its own node, so the limiting buffers' small-signal gain does not inflate the upstream part. The figure is the noise density over the carrier power, with no credit for the AM half, over 28 to 38 GHz. The noise figures come from `signoff sim signoff/caequad.toml noise` at the five corners (extracted). The estimate is worst at the Q output at the low band edge at every corner, where the pre-stage's capacitive load gives the most gain and the output carrier is smallest.

The least MOS Vds - Vdsat belongs to the TIA's PMOS current sources at every corner except slow_cold, where it belongs to a detector tail source. The power at typical, 49.2 mW, leaves 0.8 mW to the limit. It was 47.7 mW in the CI run at commit e7e7d85, before the TIA's output stage.

The tables below give each frequency after trim, as printed by the chain testbench (extracted, CI run at commit a94c14a). The model's figures after trim over the band, at the code its own detector chooses, are in the EVM table (see EVM estimate).

Phase error after trim (deg):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.29 | -0.06 | -0.08 | -0.67 | -0.23 |
| 30 | +0.01 | +0.35 | +0.12 | -0.45 | +0.02 |
| 32 | +0.23 | +0.39 | +0.20 | -0.19 | +0.39 |
| 33 | +0.22 | +0.34 | +0.18 | -0.12 | +0.55 |
| 34 | +0.20 | +0.27 | +0.15 | -0.08 | +0.58 |
| 36 | +0.05 | +0.04 | +0.04 | -0.15 | +0.56 |
| 38 | -0.05 | -0.08 | -0.09 | -0.23 | +0.35 |

Amplitude error after trim at the outputs (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.014 | -0.009 | -0.036 | -0.013 | +0.021 |
| 30 | -0.026 | -0.030 | -0.026 | -0.019 | +0.011 |
| 32 | -0.040 | -0.056 | -0.003 | -0.025 | +0.003 |
| 33 | -0.052 | -0.061 | +0.016 | -0.044 | +0.000 |
| 34 | -0.056 | -0.068 | +0.043 | -0.051 | +0.002 |
| 36 | -0.063 | -0.069 | +0.119 | -0.072 | -0.010 |
| 38 | -0.067 | -0.078 | +0.237 | -0.079 | -0.022 |

IRR after trim (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | 51.4 | 63.0 | 53.2 | 44.6 | 52.6 |
| 30 | 56.4 | 49.0 | 54.6 | 47.8 | 63.4 |
| 32 | 50.2 | 46.5 | 55.1 | 53.2 | 49.3 |
| 33 | 49.0 | 46.8 | 54.6 | 51.2 | 46.5 |
| 34 | 48.8 | 46.7 | 51.1 | 50.4 | 45.9 |
| 36 | 48.7 | 47.9 | 43.3 | 47.3 | 46.2 |
| 38 | 48.2 | 46.9 | 37.3 | 46.0 | 49.5 |

Amplitude error at the LO buffer bases after trim (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.75 | -0.74 | -0.39 | -0.67 | +0.62 |
| 30 | -0.78 | -0.78 | -0.17 | -0.76 | +0.30 |
| 32 | -0.76 | -0.77 | +0.06 | -0.79 | +0.03 |
| 33 | -0.74 | -0.75 | +0.18 | -0.79 | -0.08 |
| 34 | -0.71 | -0.72 | +0.30 | -0.79 | -0.18 |
| 36 | -0.62 | -0.65 | +0.55 | -0.74 | -0.36 |
| 38 | -0.52 | -0.56 | +0.79 | -0.68 | -0.50 |

The amplitude error at the outputs is largest at slow_hot and 38 GHz, where the bases carry +0.79 dB and the two LO buffer stages compress it 3.32 times in all (1.50 x 2.21), which leaves +0.237 dB against the 0.25 dB limit (extracted). The largest phase error after trim is -0.67 deg at fast_hot and 28 GHz (extracted).

## Mismatch

The mismatch run holds 20 fixed-seed samples at typical. Each sample is trimmed by the tester procedure in the whole macro (mc), with the readings in one transient as in the chain testbench. The trimmed code's own reading window gives the sample's IRR, amplitude error (amp_err_db) and phase error at 33 GHz at the trim conditions. Its detector zero is the in-situ zero, interpolated in phase between the two readings of its trim on either side of the zero, and row detector_zero takes the largest.

The testbenches place the mixer quads ahead of the macro in the netlist, because ngspice draws mismatch in parse order, and a device added to the macro would otherwise change the quads' draw of every sample. The samples of the CI run at commit a94c14a are therefore new draws of the same 20 seeds, and a sample number does not name the same die as in earlier runs. Every figure below is extracted and from that run.

| Figure | Result |
|---|---|
| phase error before trim, code 15, outputs | 1.41 deg rms, mean -0.04 deg, +3.34 deg worst (sample 9) |
| IRR after trim | 34.8 dB worst (sample 10), 37.0 dB next (sample 4), 19 of 20 samples at 36 dB or better |
| amplitude error after trim (amp_err_db) | 0.13 dB rms, 0.32 dB worst (sample 10) |
| code margin | 3 codes for samples 9 and 14, and 7 to 15 codes for the rest |
| readings per trim | 4 for 11 samples and 5 for 9 |
| detector zero referred to phase | mean +0.34 deg, sigma 0.56 deg, +1.72 deg worst (sample 4), 5 of 20 samples over 0.7 deg |

This draw spreads less before trim than the earlier draw of the same seeds (1.41 against 2.05 deg rms), and 20 samples do not fix the spread closely. Sample 9 carries +3.34 deg before trim and trims at code 3, and sample 14 carries -2.80 deg and trims at code 28, each with 3 codes to spare. The bank spans about -4.1 to +4.0 deg about code 15 at typical (trim testbench), which is 2.8 sigma of the 1.44 deg sigma of this draw, and 3.5 sigma would need a spread of about 1.15 deg. A 5-bit bank whose largest step stays under 0.35 deg cannot span more than 31 x 0.35 = 10.9 deg in any case. Row trim_range_mismatch is therefore met on these 20 seeds, but not for 3.5 sigma of the spread.

After trim the phase error of each sample follows its own detector zero within 0.15 deg, so the detector zero sets most of the residual phase error. The worst IRR, 34.8 dB at sample 10, is set by its -0.32 dB of amplitude error alone, because that sample trims to within 0.01 deg of quadrature.

Per sample (extracted, CI run at commit a94c14a). Every figure is read at 33 GHz and the trim conditions, and the phase error, amplitude error and IRR after trim come from the trimmed code's own reading window.

| Sample | Phase error before trim, code 15 (deg) | Trimmed code (readings) | Code margin | Phase error at the trimmed code (deg) | Amplitude error at the trimmed code (dB) | IRR at the trimmed code (dB) | In-situ detector zero (deg) | Zero at code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | +0.02 | 16 (4) | 15 | +0.28 | -0.11 | 43.5 | +0.32 | 16.1 |
| 2 | -1.44 | 22 (4) | 9 | +0.64 | -0.11 | 41.3 | +0.59 | 21.8 |
| 3 | -0.06 | 14 (5) | 14 | -0.37 | -0.18 | 39.2 | -0.49 | 13.6 |
| 4 | -1.05 | 24 (4) | 7 | +1.60 | -0.04 | 37.0 | +1.72 | 24.4 |
| 5 | +1.71 | 9 (5) | 9 | -0.20 | +0.04 | 51.4 | -0.07 | 9.4 |
| 6 | +1.77 | 9 (5) | 9 | -0.11 | +0.17 | 40.2 | -0.17 | 8.8 |
| 7 | -0.71 | 20 (5) | 11 | +0.78 | -0.01 | 43.4 | +0.72 | 19.8 |
| 8 | -0.77 | 18 (5) | 13 | +0.15 | -0.09 | 45.7 | +0.27 | 18.4 |
| 9 | +3.34 | 3 (5) | 3 | -0.47 | +0.16 | 40.0 | -0.32 | 3.5 |
| 10 | -0.28 | 16 (4) | 15 | 0.00 | -0.32 | 34.8 | -0.01 | 16.0 |
| 11 | -1.57 | 24 (4) | 7 | +1.01 | +0.01 | 41.1 | +0.95 | 23.8 |
| 12 | +1.43 | 12 (4) | 12 | +0.49 | -0.19 | 38.4 | +0.51 | 12.1 |
| 13 | -0.06 | 16 (4) | 15 | +0.23 | 0.00 | 54.0 | +0.26 | 16.1 |
| 14 | -2.80 | 28 (4) | 3 | +1.01 | -0.09 | 39.8 | +0.93 | 27.7 |
| 15 | -1.52 | 18 (4) | 13 | -0.61 | +0.09 | 42.4 | -0.60 | 18.0 |
| 16 | +1.11 | 11 (5) | 11 | -0.16 | +0.19 | 39.3 | -0.06 | 11.3 |
| 17 | -0.02 | 16 (4) | 15 | +0.27 | -0.04 | 49.2 | +0.38 | 16.4 |
| 18 | +1.05 | 13 (5) | 13 | +0.43 | +0.06 | 46.1 | +0.45 | 13.1 |
| 19 | -1.03 | 20 (4) | 11 | +0.47 | +0.02 | 47.3 | +0.52 | 20.2 |
| 20 | +0.04 | 18 (5) | 13 | +0.98 | -0.14 | 38.6 | +0.85 | 17.6 |

mc took 365 to 548 CPU-seconds per sample in that run, 440 on average and 147 CPU-minutes for the 20 samples.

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

The trim step misses at fast_devices_slow_rc_hot, where fast switches meet the highest filter RC, and that case stays on the project's list of open items. The noise estimate keeps only 0.6 dB of margin at fast_devices_slow_rc_cold. The LO buffer figures come from lobuf_match, which drives the two buffers from equal sources of about 120 mV, so they cannot be compared with the swing row. The chain testbench does not run at the crossings, because one run took 876 to 965 CPU-seconds per corner in the CI run at commit a94c14a, so no figure after trim is given for them.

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

`make evm` turns the model fits of the CI run at commit a94c14a and the spread of its mismatch run into the image-limited EVM of a 64-QAM link, EVM = 10^(-IRR/20). Before trim the die sits at code 15, and the spread column adds the pre-trim phase spread of the 20 mismatch samples at typical to every corner. After trim the die sits at the code where the model's detector reads nearest zero at 33 GHz, and the quantization column adds a uniform error of one step. Every figure in the table is model.

The pre-trim phase spread that `make evm` takes from the mismatch run is 1.44 deg (1 sigma, extracted), with a mean of -0.04 deg over the 20 samples. The trimmed code comes from the model's own detector at the corner's own supply and temperature, while the chain trims at 27 C and 2.5 V. The two codes agree at typical and slow_cold, and differ by one at slow_hot (15 against 16) and fast_hot (16 against 15) and by two at fast_cold (13 against 15).

| Corner | GHz | Code | EVM before trim, nominal (%) | EVM before trim, with spread (%) | EVM after trim, nominal (%) | EVM after trim, with quantization (%) | Phase after trim (deg) | Amplitude after trim (dB) |
|---|---|---|---|---|---|---|---|---|
| fast_cold | 28 | 13 | 0.51 | 1.36 | 0.05 | 0.09 | -0.050 | +0.005 |
| fast_cold | 29 | 13 | 0.51 | 1.36 | 0.05 | 0.09 | -0.057 | +0.003 |
| fast_cold | 30 | 13 | 0.50 | 1.35 | 0.05 | 0.09 | -0.056 | +0.002 |
| fast_cold | 31 | 13 | 0.49 | 1.35 | 0.04 | 0.08 | -0.048 | +0.001 |
| fast_cold | 32 | 13 | 0.48 | 1.35 | 0.03 | 0.08 | -0.037 | +0.000 |
| fast_cold | 33 | 13 | 0.47 | 1.35 | 0.02 | 0.07 | -0.023 | -0.001 |
| fast_cold | 34 | 13 | 0.46 | 1.34 | 0.01 | 0.07 | -0.009 | -0.001 |
| fast_cold | 35 | 13 | 0.46 | 1.34 | 0.01 | 0.07 | +0.004 | -0.002 |
| fast_cold | 36 | 13 | 0.45 | 1.34 | 0.02 | 0.08 | +0.018 | -0.003 |
| fast_cold | 37 | 13 | 0.44 | 1.34 | 0.03 | 0.08 | +0.031 | -0.003 |
| fast_cold | 38 | 13 | 0.44 | 1.33 | 0.04 | 0.08 | +0.043 | -0.004 |
| fast_hot | 28 | 16 | 0.17 | 1.27 | 0.34 | 0.35 | +0.341 | -0.030 |
| fast_hot | 29 | 16 | 0.19 | 1.27 | 0.33 | 0.34 | +0.318 | -0.032 |
| fast_hot | 30 | 16 | 0.20 | 1.28 | 0.32 | 0.33 | +0.294 | -0.034 |
| fast_hot | 31 | 16 | 0.21 | 1.28 | 0.31 | 0.32 | +0.270 | -0.034 |
| fast_hot | 32 | 16 | 0.22 | 1.28 | 0.29 | 0.30 | +0.247 | -0.035 |
| fast_hot | 33 | 16 | 0.22 | 1.28 | 0.28 | 0.29 | +0.226 | -0.035 |
| fast_hot | 34 | 16 | 0.22 | 1.28 | 0.27 | 0.28 | +0.207 | -0.035 |
| fast_hot | 35 | 16 | 0.22 | 1.28 | 0.26 | 0.27 | +0.191 | -0.034 |
| fast_hot | 36 | 16 | 0.21 | 1.28 | 0.25 | 0.26 | +0.177 | -0.033 |
| fast_hot | 37 | 16 | 0.20 | 1.28 | 0.23 | 0.25 | +0.165 | -0.032 |
| fast_hot | 38 | 16 | 0.19 | 1.28 | 0.22 | 0.23 | +0.156 | -0.030 |
| slow_cold | 28 | 16 | 0.21 | 1.28 | 0.43 | 0.43 | +0.436 | -0.034 |
| slow_cold | 29 | 16 | 0.21 | 1.28 | 0.41 | 0.41 | +0.404 | -0.035 |
| slow_cold | 30 | 16 | 0.22 | 1.28 | 0.39 | 0.40 | +0.376 | -0.036 |
| slow_cold | 31 | 16 | 0.22 | 1.28 | 0.37 | 0.38 | +0.351 | -0.037 |
| slow_cold | 32 | 16 | 0.22 | 1.28 | 0.36 | 0.37 | +0.331 | -0.037 |
| slow_cold | 33 | 16 | 0.22 | 1.28 | 0.34 | 0.35 | +0.314 | -0.036 |
| slow_cold | 34 | 16 | 0.21 | 1.28 | 0.33 | 0.34 | +0.300 | -0.035 |
| slow_cold | 35 | 16 | 0.21 | 1.28 | 0.32 | 0.33 | +0.290 | -0.034 |
| slow_cold | 36 | 16 | 0.20 | 1.28 | 0.31 | 0.32 | +0.283 | -0.032 |
| slow_cold | 37 | 16 | 0.19 | 1.27 | 0.30 | 0.31 | +0.278 | -0.030 |
| slow_cold | 38 | 16 | 0.18 | 1.27 | 0.29 | 0.30 | +0.275 | -0.028 |
| slow_hot | 28 | 15 | 0.39 | 1.32 | 0.39 | 0.40 | -0.223 | -0.058 |
| slow_hot | 29 | 15 | 0.32 | 1.30 | 0.32 | 0.33 | -0.205 | -0.045 |
| slow_hot | 30 | 15 | 0.24 | 1.28 | 0.24 | 0.25 | -0.182 | -0.031 |
| slow_hot | 31 | 15 | 0.17 | 1.27 | 0.17 | 0.18 | -0.155 | -0.017 |
| slow_hot | 32 | 15 | 0.11 | 1.27 | 0.11 | 0.14 | -0.126 | -0.001 |
| slow_hot | 33 | 15 | 0.12 | 1.27 | 0.12 | 0.14 | -0.096 | +0.015 |
| slow_hot | 34 | 15 | 0.19 | 1.27 | 0.19 | 0.21 | -0.065 | +0.031 |
| slow_hot | 35 | 15 | 0.28 | 1.29 | 0.28 | 0.29 | -0.034 | +0.048 |
| slow_hot | 36 | 15 | 0.38 | 1.32 | 0.38 | 0.39 | -0.003 | +0.066 |
| slow_hot | 37 | 15 | 0.48 | 1.35 | 0.48 | 0.49 | +0.027 | +0.084 |
| slow_hot | 38 | 15 | 0.59 | 1.39 | 0.59 | 0.59 | +0.058 | +0.102 |
| typical | 28 | 16 | 0.21 | 1.28 | 0.35 | 0.36 | +0.325 | -0.036 |
| typical | 29 | 16 | 0.22 | 1.28 | 0.33 | 0.34 | +0.298 | -0.037 |
| typical | 30 | 16 | 0.23 | 1.28 | 0.32 | 0.33 | +0.273 | -0.037 |
| typical | 31 | 16 | 0.23 | 1.28 | 0.31 | 0.32 | +0.252 | -0.037 |
| typical | 32 | 16 | 0.23 | 1.28 | 0.29 | 0.30 | +0.233 | -0.037 |
| typical | 33 | 16 | 0.23 | 1.28 | 0.28 | 0.29 | +0.217 | -0.036 |
| typical | 34 | 16 | 0.22 | 1.28 | 0.27 | 0.28 | +0.203 | -0.035 |
| typical | 35 | 16 | 0.21 | 1.28 | 0.25 | 0.26 | +0.193 | -0.033 |
| typical | 36 | 16 | 0.20 | 1.28 | 0.24 | 0.25 | +0.185 | -0.031 |
| typical | 37 | 16 | 0.19 | 1.27 | 0.23 | 0.24 | +0.179 | -0.029 |
| typical | 38 | 16 | 0.17 | 1.27 | 0.22 | 0.23 | +0.175 | -0.026 |

Worst over the band, model, from the fits of the CI run at commit a94c14a:

| Corner | Before trim (%) | Before trim, with spread (%) | After trim (%) | Code | After trim, with quantization (%) |
| --- | --- | --- | --- | --- | --- |
| typical | 0.23 | 1.28 | 0.35 | 16 | 0.36 |
| slow_cold | 0.22 | 1.28 | 0.43 | 16 | 0.43 |
| slow_hot | 0.59 | 1.39 | 0.59 | 15 | 0.59 |
| fast_hot | 0.22 | 1.28 | 0.34 | 16 | 0.35 |
| fast_cold | 0.51 | 1.36 | 0.05 | 13 | 0.09 |

The spread before trim dominates at every corner. After trim the EVM is largest at slow_hot and 38 GHz, where the model's amplitude error rises to +0.10 dB. At typical, slow_cold and fast_hot the model's nominal die sits closer to quadrature at code 15 than at code 16, where its detector reads zero, so its EVM after trim is higher than before. At fast_cold the model's die trims to code 13, which takes its worst EVM from 0.51 to 0.05 percent.

## Rows not met

The CI run at commit a94c14a ended in SIGNOFF FAIL on the macro's configuration, because its fault check could not count the model fault as caught (below), and `make signoff` then stopped before the PPF core's own configuration. The model bench was fixed, and the final CI run, at commit e7097d2, repeated the spec figures of this datasheet exactly (model_agreement read 0.022 to 0.138 deg), judged every planted fault and ran the PPF core's configuration. Its spec check ended OPEN, because the one row that it missed stands on the project's list of open items. No release is cut while that row stands.

This row of the specification is missed in the CI run at commit a94c14a:

| Row | Limit | Figure | View | Where |
|---|---|---|---|---|
| detector_zero | at most 0.7 deg | 1.72 deg worst, mean +0.34 deg, sigma 0.56 deg, 5 of 20 samples over the limit (samples 4, 7, 11, 14 and 20) | extracted | typical, sample 4 |

Three attempts on this row are recorded in Design failures, section Detector and TIA. The stretch rows are printed only. IRR over the band reached 37.3 dB at slow_hot against 40 dB, and the noise floor estimate -146.76 dBc/Hz at fast_cold and 28 GHz against -152 dBc/Hz (extracted).

The planted faults are checked in the same run, each on its own faulted build, with these results:

| Fault | Check | Result in the final CI run at commit e7097d2 |
|---|---|---|
| ppf_msb_count (MSB of every bank built to the bit-3 count, schematic and layout) | row trim_step | caught, 1.95 to 2.50 deg against 0.35 deg (extracted) |
| ppf_msb_count_model (the same patch, judged by the model) | row model_agreement at every corner | caught, 1.23 to 1.53 deg against 0.3 deg at every corner (model against extracted). In the run at commit a94c14a the faulted macro's operating point did not converge at fast_hot and the bench stopped, so that run did not count the fault; the model bench now places the loads after the macro (Design failures, section Whole macro). |
| pd_unswapped (detector multiplier B wired like multiplier A) | row function_typ | caught, 11.9 dB against 34 dB at typical (extracted) |

With multiplier B unswapped the detector zero moves about 16 deg, far outside the trim range. In the faulted run the chain testbench read -192.8 mV at code 0 and -47.8 mV at code 31. Both ends have the same sign, so the tester failed, and the chain held code 31, whose reading is nearer zero, and read 11.9 dB at 33 GHz. Its in-situ zero extrapolates to +16.1 deg, near code 41. The unswapped detector also loads I with two quads and Q with two transconductors, which leaves 4.0 dB of amplitude error at 33 GHz. The layout fault layout_q_unit is checked by LVS in the PPF core's own configuration (see Area).

The trim step at the crossed corner fast_devices_slow_rc_hot also stays on the list (see Crossed corners). Because the macro contains no on-chip logic, no logic row, flow or fault is open.

## Area

Only the PPF core with its four trim banks is drawn. In the final CI run at commit e7097d2 the PPF core's own configuration passed DRC (KLayout), LVS (netgen) and the extraction, and ppf_trim_step read 0.310 deg at typical, 0.316 at slow_cold, 0.299 at fast_hot and 0.267 at fast_cold (extracted, at most 0.35 deg). Its slow_hot run and the layout fault layout_q_unit had not finished when this section was written, so for those this section gives the CI run at commit e7e7d85, with the same layout script and PPF schematic: 0.331 deg at slow_hot, and LVS caught the layout fault. The core is 96 by 179.1 um (17,194 um2). In the e7e7d85 run's extraction (capacitance only) each of its four outputs carries 34.3 fF of wiring, equal on all four, the largest coupling between two phases is 0.015 fF, and the first-stage nodes carry 13.1 fF (first_0, first_180) and 12.0 fF (first_90, first_270). The other blocks and the coils have no layout, so the area of the whole macro is not known yet. The core's floorplan is mirror-symmetric with a dummy crossing, which is reported and not credited, because extraction gives capacitance only.

## Plots

`make plots RUN=folder LABEL="..."` draws the plots into doc/ from a finished run of the macro's configuration, and names the run in each plot. The script reads the chain's per-frequency figures from the run's command logs and checks them against the IRR and amplitude rows of values.csv before it plots, and it evaluates the model from the run's fits. The plots below are drawn from the CI run at commit a94c14a.

Image rejection against frequency at every corner, after trim (extracted, solid) and before trim at code 15 (model, dashed):

![IRR against frequency](caequad_irr.png)

Phase error at 33 GHz against trim code at every corner (model):

![Phase error against code](caequad_phase_code.png)

Detector voltage against phase error at 33 GHz over codes 0 to 31 at every corner (model):

![Detector transfer](caequad_detector.png)
