# caequad datasheet

caequad is a Ka-band quadrature LO generator hard macro on IHP SG13G2. You feed it one differential LO between 28 and 38 GHz, and it drives the I and Q switching quads of your quadrature mixer. A two-stage RC-CR polyphase filter (PPF) makes the quadrature phases, and two limiting LO buffers take out most of the filter's amplitude error. The phase error that mismatch leaves is removed once at production test by a 5-bit trim bank on the Q branch. A swapped-port Gilbert phase detector and a common-gate TIA turn the residual phase error into a DC voltage on pd_p and pd_n, which the tester reads to choose the code.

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
| caequad_tia | folded common-gate sg13_hv_pmos TIA with an NPN booster, 1.5 kohm rppd loads | about 1.7 mA |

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
| pd_p, pd_n | output | differential DC, 4.1 to 4.6 mV per code near the zero (extracted, CI run at commit e7e7d85) | to your monitor ADC, simulated with 0.5 pF per pin |

The outputs sit at vcc, so your switching quads must be AC-coupled and must bias their own bases at least 0.3 V below their collectors at every corner. The testbenches' quads sit 0.7 V below their supply through rppd, with the collectors 0.2 V below it. A quad whose bases sit at vcc runs in soft saturation, which raises its capacitance and its mismatch on the LO nodes and uses up trim range.

Keep the load on pd_p and pd_n close to the 0.5 pF per pin of the testbenches. The TIA output pole sits at 183 to 225 MHz over the corners with that load (schematic, CI run at commit e7e7d85), and a reading is taken 3 ns after a code change, so a heavier load leaves the reading unsettled.

## Conventions

The phase error is the angle by which i_p - i_n leads q_p - q_n, less 90 degrees. The amplitude error is 20 log10 of the I amplitude over the Q amplitude. IRR is the usual image rejection ratio computed from the two. The chain testbench treats a reversed phase order (Q leading I) as an error, not as a large phase error.

Every figure in this datasheet comes from the CI run at commit e7e7d85 unless it is marked otherwise. That run is `.ci/run` in a fresh clone of the tree with an empty HOME, which calls `signoff run` on the macro's configuration over the five corners below, with 20 fixed-seed mismatch samples at typical. The model figures come from the model bench of that run, and the model's figures at other codes and frequencies are evaluated from the fits it wrote. Each figure is marked with its view:

| View | Meaning |
|---|---|
| model | the Verilog-A model, fitted by the model bench at the corner's supply and temperature |
| schematic | every block from its xschem schematic |
| extracted | every block from its schematic, except the PPF core, which is simulated from its layout extraction (capacitance only). The macro is signed off in this view. |

Every testbench of the macro that contains the PPF core uses the extracted core, so the CI run gives no figure of the schematic core. The TIA testbench holds only the bias cell, the detector and the TIA, so its figures are marked schematic. In every view the coils are lumped models with Q = 10, and the mixer quads and the ADC pins are the loads. Every figure is simulated in ngspice, and no silicon has been measured.

| Corner | MOS | res, cap, HBT | vcc | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.38 V | -40 C |
| slow_hot | ss | wcs | 2.38 V | 85 C |
| fast_hot | ff | bcs | 2.63 V | 85 C |
| fast_cold | ff | bcs | 2.63 V | -40 C |

## Specification rows

The rows below are judged by `signoff run` in the CI run at commit e7e7d85. A row holds at every corner unless it names one, and the mismatch rows hold for every one of the 20 samples at typical.

| Row | Limit | Result | Where | Bench | View | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_typ | at least 34 dB | 49.0 dB | typical | chain | extracted | met |
| function | at least 34 dB | 46.4 dB (46.8 to 54.5 elsewhere) | fast_cold | chain | extracted | met |
| irr_band | at least 34 dB | 37.3 dB (44.6 to 48.2 elsewhere) | slow_hot | chain | extracted | met |
| irr_mismatch | at least 32 dB | 32.1 dB | typical sample 18 | mc | extracted | met |
| amp_imbalance | at most 0.25 dB | 0.237 dB (0.022 to 0.079 elsewhere) | slow_hot | chain | extracted | met |
| detector_zero | at most 0.7 deg | 1.42 deg | typical sample 5 | pdzero | extracted | missed |
| trim_step | at most 0.35 deg | 0.331 deg (0.267 to 0.316 elsewhere) | slow_hot | trim | extracted | met |
| trim_range | at least 1 code | 15 codes | every corner | chain | extracted | met |
| trim_range_mismatch | at least 1 code | 1 code | typical sample 14 | mc | extracted | met |
| swing | at least 250 mV | 280 mV (344 to 383 elsewhere) | slow_hot | chain | extracted | met |
| vce | at most 1.5 V | 1.454 V (1.218 to 1.442 elsewhere) | fast_hot | chain | extracted | met |
| noise_floor_est | at most -146 dBc/Hz | -147.0 dBc/Hz (-149.2 to -148.2 elsewhere) | fast_cold | noise | extracted | met |
| power | at most 50 mW | 47.7 mW | typical | chain | extracted | met |
| tia_phase_margin | at least 45 deg | 64.9 deg (74.6 to 97.4 elsewhere) | slow_cold | tia | schematic | met |
| model_agreement | at most 0.3 deg | 0.146 deg (0.023 to 0.137 elsewhere) | slow_hot | model | model against extracted | met |
| irr_band_stretch | at least 40 dB | 37.3 dB (44.6 to 48.2 elsewhere) | slow_hot | chain | extracted | printed only |
| noise_floor_stretch | at most -152 dBc/Hz | -147.0 dBc/Hz (-149.2 to -148.2 elsewhere) | fast_cold | noise | extracted | printed only |

The spec check ended OPEN, with 14 of its 15 items passed. The one that failed, detector_zero, stands on the project's list of open items, and the stretch rows are printed only. The macro's configuration ended in SIGNOFF OPEN, with every planted fault caught, and the PPF core's own configuration ended in SIGNOFF PASS (see Area).

## Trim at test

You trim each die once, at 27 C and 2.5 V, and then hold the code on the code pins across supply and temperature. The tester procedure is the function `trim(read, threshold)` of the Python module caequad.tester. Your tester supplies `read(code)`, which applies the code, waits, and returns the detector voltage in volts. The procedure works as follows:

1. It reads codes 0 and 31.
2. It fails when the two readings have the same sign (the die's zero lies beyond the code range), when they differ by less than the threshold (no LO or a dead detector), or when a reading is not a finite real number.
3. It closes in on the sign change by secant steps, each held close enough to the middle of the bracket that a bisection could still finish. A step rounds the estimated zero toward the wider part of the bracket, and goes half a code further where that part spans more than 20 codes. The reading bends over the code, so the chord between the two ends of the bracket overshoots the zero by up to a code.
4. It returns the code whose reading has the least magnitude, with every reading it took.

The procedure never takes more than 8 readings. In the CI run at commit e7e7d85 every corner trimmed in 4 readings, and the 20 mismatch samples in 4 or 5 (4.45 on average). The testbenches use a threshold of 20 mV. The procedure does not depend on the detector's sign, so a detector wired with the opposite polarity still trims.

A reading is the mean of pd_p - pd_n over whole LO periods, starting 3 ns after the code is applied. In the testbenches that window is 3.0 to 3.5 ns. The settling error in the table below is the difference from the mean over 2.5 to 3.0 ns, in LSB, where an LSB is the difference between the readings at codes 0 and 31 over 31. Near the zero the detector gives 14.2 to 14.9 mV per degree, or 4.1 to 4.6 mV per code, over the 20 mismatch samples at typical (extracted, pdzero). A failed trim raises `OutOfRange` when the zero lies beyond the range and `TrimError` otherwise, and such a die is rejected.

The detector zero is not exactly at quadrature, so the trimmed die keeps a small phase error. On the nominal die at typical, pdzero puts the zero at +0.12 deg (code 15.7), read in the clean run of the detector check (extracted). The detector's own figures from the CI run at commit e7e7d85 are these. The extracted zero comes from the chain testbench at the trim conditions, and the model's zero is where the model's detector voltage crosses zero over the codes, at 33 GHz and the corner's own supply and temperature.

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| detector zero, nominal die, in the macro at the trim conditions (deg) | extracted | +0.12 | +0.06 | +0.06 | +0.11 | +0.11 |
| detector zero, nominal die, 33 GHz, at the corner's own conditions (deg) | model | +0.13 | +0.16 | +0.03 | +0.12 | 0.00 |
| detector gain (mV per degree) | model | 13.8 | 15.4 | 10.4 | 12.2 | 14.3 |
| reading's settling error (LSB) | extracted | 0.34 | 0.41 | 0.41 | 0.26 | 0.26 |
| TIA transimpedance (kohm) | schematic | 1.50 | 1.64 | 1.66 | 1.35 | 1.35 |
| TIA output pole with 0.5 pF per pin (MHz) | schematic | 202 | 189 | 183 | 211 | 225 |
| TIA phase margin (deg), at least 45 | schematic | 79.1 | 64.9 | 83.2 | 97.4 | 74.6 |

The chain reads the zero at 27 C and 2.5 V, so the slow corners share one extracted figure, as do the fast ones, while the model is fitted at each corner's own supply and temperature. Over the 20 mismatch samples the zero spreads far more than over the corners (see Mismatch).

## Trim bank

The code turns the Q phase at nearly constant amplitude. Phase error rises with the code, and code 15 is the balanced filter. The nominal die trims at code 16 at typical and at the slow corners, and at code 15 at the fast ones. The trim testbench takes its figures at the LO buffer bases by AC analysis at the bias point over codes 0 to 31. The model gives its figures at the outputs, after the LO buffers, so its steps include the buffers' pull on the phase. The code margin comes from the chain testbench. All figures are from the CI run at commit e7e7d85.

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| largest step at 33 GHz (deg), at most 0.35 | extracted, bases | 0.310 | 0.316 | 0.331 | 0.299 | 0.267 |
| largest step at 33 GHz (deg) | model, outputs | 0.335 | 0.342 | 0.352 | 0.320 | 0.300 |
| smallest step at 33 GHz (deg) | extracted, bases | 0.248 | 0.248 | 0.248 | 0.246 | 0.226 |
| smallest step at 33 GHz (deg) | model, outputs | 0.274 | 0.276 | 0.273 | 0.270 | 0.259 |
| largest step at 28 GHz (deg) | extracted, bases | 0.350 | 0.362 | 0.407 | 0.322 | 0.283 |
| largest step at 28 GHz (deg) | model, outputs | 0.371 | 0.388 | 0.420 | 0.338 | 0.321 |
| largest step at 38 GHz (deg) | extracted, bases | 0.240 | 0.252 | 0.230 | 0.231 | 0.225 |
| largest step at 38 GHz (deg) | model, outputs | 0.262 | 0.275 | 0.252 | 0.250 | 0.248 |
| steps monotonic over codes 0 to 31 | extracted, bases | yes | yes | yes | yes | yes |
| steps monotonic over codes 0 to 31 | model, outputs | yes | yes | yes | yes | yes |
| span from code 15 to codes 1 and 30 (deg) | extracted, bases | -4.08 to +3.97 | -4.14 to +3.99 | -4.28 to +4.04 | -3.95 to +3.90 | -3.56 to +3.57 |
| span from code 15 to codes 1 and 30 (deg) | model, outputs | -4.47 to +4.35 | -4.55 to +4.39 | -4.63 to +4.38 | -4.31 to +4.26 | -4.06 to +4.06 |
| phase at code 15 (deg) | extracted, bases | +0.04 | +0.05 | -0.20 | +0.07 | +0.14 |
| phase at code 15 (deg) | model, outputs | -0.08 | 0.00 | -0.08 | -0.07 | +0.54 |
| change of Q amplitude per degree of trim (dB) | extracted, bases | -0.102 | -0.109 | -0.130 | -0.088 | -0.078 |
| PPF loss, input to I base, 33 GHz, code 15 (dB) | extracted | 9.13 | 9.33 | 9.07 | 8.81 | 8.28 |
| code margin of the trimmed die (codes), at least 1 | extracted | 15 | 15 | 15 | 15 | 15 |

The trim step also exceeds its limit at one crossed corner outside the five, with ff MOS, bcs HBT, wcs res and cap at 85 C and 2.63 V, where fast switches meet the highest filter RC (see Crossed corners).

## Model

The Verilog-A model (`make model` compiles it for ngspice) gives the phase error, the amplitude error and the detector voltage of the macro at one trim code and one LO frequency, as three node voltages at the operating point. It does not produce LO waveforms. Its PPF part solves the filter's nodal equations with the four banks and the output coils. The LO buffers appear as a compression of the amplitude error, an AM-PM term, a pull on the phase error and a fixed phase shift, and the detector as a gain, a zero and a port skew.

The model bench fits the model at each corner's supply and temperature. It takes the PPF from an AC analysis of the whole macro at nine codes from 28 to 38 GHz, and the LO buffers' compression, AM-PM and pull from a testbench of the two buffers with their loads, driven with pure sines at the macro's base amplitude at code 16. In the macro the PPF returns the buffers' harmonics to their bases, which that testbench lacks. The phase that the buffers add for that reason (lobuf_shift) is read from the whole-macro transient at code 16, as the output phase less the base phase less the testbench's AM-PM and pull terms. The detector comes from two in-context readings at codes 16 and 24. It then compares the model's phase error at 33 GHz with whole-macro transients (extracted) at codes 0, 8, 16, 24 and 31. Row model_agreement takes the largest difference. The comparison below is from the CI run at commit e7e7d85, with model and transistor figures given as model / extracted.

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| agreement, largest difference over the five codes (deg), at most 0.3 | 0.023 at code 8 | 0.137 at code 0 | 0.146 at code 31 | 0.124 at code 0 | 0.075 at code 31 |
| phase error at code 0, model against transistors (deg) | -4.88 / -4.91 | -4.88 / -4.75 | -5.06 / -5.04 | -4.70 / -4.82 | -3.82 / -3.79 |
| phase error at code 8, model against transistors (deg) | -2.27 / -2.29 | -2.21 / -2.10 | -2.32 / -2.32 | -2.18 / -2.30 | -1.46 / -1.45 |
| phase error at code 16, model against transistors (deg) | +0.22 / +0.21 | +0.31 / +0.34 | +0.23 / +0.19 | +0.23 / +0.16 | +0.82 / +0.81 |
| phase error at code 24, model against transistors (deg) | +2.58 / +2.56 | +2.69 / +2.63 | +2.62 / +2.52 | +2.53 / +2.46 | +3.01 / +2.99 |
| phase error at code 31, model against transistors (deg) | +4.54 / +4.52 | +4.67 / +4.56 | +4.58 / +4.43 | +4.46 / +4.47 | +4.86 / +4.78 |
| amplitude error, largest difference over the five codes (dB) | 0.020 | 0.027 | 0.016 | 0.015 | 0.008 |
| PPF fit residual, phase (deg) and amplitude (dB) | 0.067, 0.006 | 0.053, 0.005 | 0.122, 0.014 | 0.070, 0.004 | 0.016, 0.001 |

The fits of the same run give the LO buffer and detector parameters below, by their names in the model. The detector's port skew (det_skew) is held at 7 deg at every corner, because two readings cannot separate it from the zero.

| Parameter | Meaning | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| compression | LO buffer compression of the amplitude error | 18.9 | 19.0 | 6.7 | 20.1 | 129.0 |
| ampm | LO buffer AM-PM (deg per dB) | +0.383 | +0.448 | +0.445 | +0.282 | +0.132 |
| pull | LO buffer pull on the phase error | +0.008 | +0.014 | +0.003 | +0.007 | +0.040 |
| lobuf_shift | phase that the LO buffers add in the macro beyond their testbench, read at code 16 (deg) | +0.171 | +0.294 | +0.097 | +0.081 | +0.404 |
| det_gain | detector gain (mV per degree) | 13.85 | 15.42 | 10.39 | 12.15 | 14.26 |
| det_zero | detector zero (deg) | +0.146 | +0.177 | +0.027 | +0.129 | 0.000 |

The model meets model_agreement at every corner, with differences from 0.023 deg (typical) to 0.146 deg (slow_hot, code 31). The shift lobuf_shift is largest at fast_cold and slow_cold. In the earlier CI run at commit 0870001, whose model did not have it, the row missed at those same two corners (0.446 and 0.441 deg at code 0). The shift is read at one code and 33 GHz and applied unchanged at every code and frequency. The model bench compares the model with the transistors only at 33 GHz. Over the band after trim the model's phase error differs from the chain's by up to 0.82 deg (fast_cold, 28 GHz) and its amplitude error by up to 0.129 dB (slow_hot, 38 GHz), so the model's figures away from 33 GHz are estimates.

## Before trim

The chain testbench measures the die before trim only at 33 GHz and code 15, in the extracted view, and at the trim conditions, so the slow corners share one figure, as do the fast ones. The model is evaluated at each corner's own supply and temperature, and it gives the other frequencies. The figures are from the CI run at commit e7e7d85, the model's from the fits of that run.

| Figure | View | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| phase error at 33 GHz, code 15, outputs (deg) | extracted | -0.07 | -0.11 | -0.11 | +0.15 | +0.15 |
| phase error at 33 GHz, code 15, outputs (deg) | model | -0.08 | 0.00 | -0.08 | -0.07 | +0.54 |
| amplitude error at 33 GHz, code 15, outputs (dB) | extracted | -0.053 | -0.053 | -0.053 | -0.019 | -0.019 |
| amplitude error at 33 GHz, code 15, outputs (dB) | model | -0.038 | -0.038 | +0.015 | -0.036 | 0.000 |
| IRR at 33 GHz, code 15 (dB) | extracted | 50.1 | 49.8 | 49.8 | 55.5 | 55.5 |
| IRR at 33 GHz, code 15 (dB) | model | 52.9 | 53.2 | 59.3 | 53.3 | 46.5 |

At fast_cold the model, fitted at -40 C and 2.63 V, puts code 15 at +0.54 deg, while the chain reads +0.15 deg for the fast process at 27 C and 2.5 V. The model bench's whole-macro transients at -40 C agree with the model there (transistors +0.81 deg, model +0.82 deg at code 16, see Model), so the difference comes from the corner's temperature and supply, not from the model.

Before trim, over the band at code 15 (model, from the fits of the CI run at commit e7e7d85). Each cell gives the IRR in dB, then the phase error in degrees and the amplitude error in dB at the outputs.

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | 53.6 (-0.03, -0.036) | 53.6 (+0.06, -0.035) | 48.4 (-0.20, -0.058) | 55.2 (0.00, -0.030) | 45.8 (+0.59, +0.005) |
| 30 | 52.8 (-0.07, -0.038) | 53.2 (+0.02, -0.038) | 52.8 (-0.16, -0.031) | 54.0 (-0.04, -0.034) | 46.1 (+0.57, +0.002) |
| 32 | 52.7 (-0.08, -0.038) | 53.1 (+0.01, -0.038) | 60.6 (-0.11, -0.001) | 53.4 (-0.06, -0.036) | 46.4 (+0.55, 0.000) |
| 33 | 52.9 (-0.08, -0.038) | 53.2 (0.00, -0.038) | 59.3 (-0.08, +0.015) | 53.3 (-0.07, -0.036) | 46.5 (+0.54, 0.000) |
| 34 | 53.1 (-0.08, -0.036) | 53.4 (0.00, -0.037) | 54.7 (-0.05, +0.031) | 53.3 (-0.07, -0.036) | 46.6 (+0.53, -0.001) |
| 36 | 54.0 (-0.07, -0.033) | 54.1 (+0.01, -0.034) | 48.4 (+0.02, +0.066) | 53.6 (-0.07, -0.035) | 46.9 (+0.52, -0.002) |
| 38 | 55.4 (-0.05, -0.029) | 55.1 (+0.03, -0.030) | 44.6 (+0.08, +0.101) | 54.3 (-0.07, -0.032) | 47.2 (+0.50, -0.003) |

## After trim

The chain testbench trims the die through the tester procedure at 27 C and 2.5 V at the corner's process, then holds the code and evaluates 28, 30, 32, 33, 34, 36 and 38 GHz at the corner's supply and temperature. The slow corners share one trim, as do the fast ones, because trim runs at 27 C and 2.5 V at the corner's process. The power limit applies at typical only. Per corner, all extracted and from the CI run at commit e7e7d85:

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| trimmed code (readings taken) | 16 (4) | 16 (4) | 16 (4) | 15 (4) | 15 (4) |
| phase error at the trimmed code, trim conditions (deg) | +0.21 | +0.18 | +0.18 | +0.13 | +0.13 |
| worst phase error over the band (deg, magnitude) | 0.30 | 0.39 | 0.20 | 0.67 | 0.58 |
| worst amplitude error at the outputs over the band (dB) | 0.067 | 0.078 | 0.237 | 0.079 | 0.022 |
| worst amplitude error between the LO buffer stages (dB) | 0.28 | 0.32 | 0.52 | 0.35 | 0.18 |
| worst amplitude error at the LO buffer bases (dB) | 0.78 | 0.78 | 0.79 | 0.79 | 0.63 |
| least LO buffer base amplitude (mV peak differential) | 117 | 99 | 110 | 134 | 122 |
| compression at 38 GHz, pre-stage x output stage | 1.87 x 4.15 | 1.75 x 4.10 | 1.50 x 2.21 | 1.96 x 4.38 | 2.83 x 8.15 |
| swing per phase at 38 GHz (mV peak) | 346 | 344 | 280 | 346 | 383 |
| largest HBT Vce with swing (V) | 1.218 | 1.370 | 1.257 | 1.454 | 1.442 |
| largest HBT Vbc with swing (V) | 0.25 | 0.29 | 0.24 | 0.25 | 0.31 |
| largest mixer quad Vbc with swing (V) | -0.25 | -0.30 | -0.36 | -0.20 | -0.16 |
| least MOS Vds - Vdsat (mV) | 123 | 74 | 113 | 71 | 138 |
| supply power, LO at 33 GHz (mW) | 47.7 | 43.8 | 43.8 | 52.1 | 51.8 |
| noise floor estimate at each output (dBc/Hz) | -148.5 | -148.2 | -149.2 | -148.5 | -147.0 |

The noise floor is an estimate from .noise at the bias point, because ngspice has no periodic noise analysis. Each contribution is referred to the carrier at its own node, so the limiting buffers' small-signal gain does not inflate the upstream part.

The tables below give each frequency after trim, as extracted / model. The extracted figures are printed by the chain testbench, and the model's are evaluated at the code that the chain's trim chose at that corner, from the fits of the CI run at commit e7e7d85.

Phase error after trim (deg):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.30 / +0.33 | -0.06 / +0.43 | -0.08 / +0.20 | -0.67 / 0.00 | -0.23 / +0.59 |
| 30 | +0.01 / +0.28 | +0.35 / +0.37 | +0.13 / +0.21 | -0.45 / -0.04 | +0.01 / +0.57 |
| 32 | +0.23 / +0.24 | +0.39 / +0.33 | +0.20 / +0.23 | -0.18 / -0.06 | +0.39 / +0.55 |
| 33 | +0.22 / +0.22 | +0.34 / +0.31 | +0.19 / +0.23 | -0.12 / -0.07 | +0.55 / +0.54 |
| 34 | +0.20 / +0.21 | +0.28 / +0.30 | +0.15 / +0.24 | -0.08 / -0.07 | +0.58 / +0.53 |
| 36 | +0.05 / +0.19 | +0.04 / +0.28 | +0.04 / +0.27 | -0.16 / -0.07 | +0.56 / +0.52 |
| 38 | -0.05 / +0.18 | -0.08 / +0.27 | -0.09 / +0.29 | -0.23 / -0.07 | +0.35 / +0.50 |

Amplitude error after trim at the outputs (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.013 / -0.036 | -0.008 / -0.034 | -0.036 / -0.055 | -0.013 / -0.030 | +0.021 / +0.005 |
| 30 | -0.026 / -0.037 | -0.030 / -0.036 | -0.026 / -0.027 | -0.019 / -0.034 | +0.011 / +0.002 |
| 32 | -0.042 / -0.037 | -0.056 / -0.037 | -0.003 / +0.004 | -0.023 / -0.036 | +0.002 / 0.000 |
| 33 | -0.052 / -0.036 | -0.060 / -0.036 | +0.017 / +0.021 | -0.044 / -0.036 | +0.001 / 0.000 |
| 34 | -0.055 / -0.035 | -0.068 / -0.035 | +0.043 / +0.038 | -0.051 / -0.036 | +0.002 / -0.001 |
| 36 | -0.063 / -0.031 | -0.070 / -0.032 | +0.119 / +0.072 | -0.072 / -0.035 | -0.009 / -0.002 |
| 38 | -0.067 / -0.027 | -0.078 / -0.028 | +0.237 / +0.108 | -0.079 / -0.032 | -0.022 / -0.003 |

IRR after trim (dB):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | 51.4 / 49.0 | 63.1 / 47.4 | 53.2 / 48.8 | 44.6 / 55.2 | 52.7 / 45.8 |
| 30 | 56.5 / 49.8 | 49.0 / 48.2 | 54.6 / 52.3 | 47.8 / 54.0 | 63.7 / 46.1 |
| 32 | 50.1 / 50.5 | 46.6 / 49.0 | 55.1 / 54.1 | 53.7 / 53.4 | 49.4 / 46.4 |
| 33 | 49.0 / 50.9 | 46.9 / 49.3 | 54.5 / 52.5 | 51.2 / 53.3 | 46.4 / 46.5 |
| 34 | 48.8 / 51.3 | 46.7 / 49.6 | 51.1 / 50.4 | 50.5 / 53.3 | 45.9 / 46.6 |
| 36 | 48.7 / 52.2 | 47.9 / 50.3 | 43.3 / 46.4 | 47.2 / 53.6 | 46.2 / 46.9 |
| 38 | 48.2 / 53.1 | 46.9 / 50.8 | 37.3 / 43.4 | 46.1 / 54.3 | 49.7 / 47.2 |

Amplitude error at the LO buffer bases after trim (dB, extracted only, because the model gives only the outputs):

| GHz | typical | slow_cold | slow_hot | fast_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| 28 | -0.75 | -0.74 | -0.39 | -0.67 | +0.63 |
| 30 | -0.78 | -0.78 | -0.17 | -0.76 | +0.30 |
| 32 | -0.76 | -0.77 | +0.06 | -0.80 | +0.03 |
| 33 | -0.74 | -0.75 | +0.18 | -0.79 | -0.08 |
| 34 | -0.71 | -0.72 | +0.30 | -0.79 | -0.18 |
| 36 | -0.62 | -0.65 | +0.55 | -0.74 | -0.36 |
| 38 | -0.52 | -0.56 | +0.79 | -0.68 | -0.50 |

The amplitude error at the outputs is largest at slow_hot and 38 GHz, where the bases carry +0.79 dB and the two LO buffer stages compress it 3.32 times in all (1.50 x 2.21), which leaves +0.237 dB against the 0.25 dB limit (extracted). The largest phase error after trim is -0.67 deg at fast_hot and 28 GHz (extracted).

## Mismatch

The mismatch run holds 20 fixed-seed samples at typical. Each sample is trimmed by the tester procedure in the whole macro and evaluated at 33 GHz (mc), and its detector zero is found in the macro at the trim conditions (pdzero). Every figure is extracted and from the CI run at commit e7e7d85.

| Figure | Result |
|---|---|
| phase error before trim, code 15, outputs | 2.05 deg rms, mean -0.92 deg, -3.62 deg worst (sample 1) |
| IRR after trim | 32.1 dB worst (sample 18), 35.7 dB next (sample 7), 18 of 20 samples at 36 dB or better |
| amplitude error after trim | 0.15 dB rms, 0.39 dB worst |
| code margin | 1 code for sample 14, and 4 to 15 codes for the rest |
| readings per trim | 4 for 11 samples and 5 for 9 |
| detector zero referred to phase | mean +0.11 deg, sigma 0.72 deg, +1.42 deg worst (sample 5), 5 of 20 samples over 0.7 deg |

Sample 14 carries -3.55 deg before trim, and its zero lies at code 30.1, so it trims at code 30 with one code to spare. Row trim_range_mismatch is therefore met on these 20 seeds, but a die whose zero lies slightly further out would miss it. A 5-bit bank whose largest step stays under 0.35 degree spans at most 31 x 0.35 = 10.9 degrees, so it covers 3.5 sigma of the pre-trim spread only when that spread falls to about 1.5 degrees rms, against the 2.05 degrees of this run. After trim the phase error of each sample follows its own detector zero within 0.14 deg, so the detector zero sets most of the residual phase error. The worst IRR, 32.1 dB at sample 18, comes from +1.17 deg of phase error and -0.39 dB of amplitude error, and the amplitude error alone would hold it to 32.9 dB.

Per sample (extracted, CI run at commit e7e7d85). The trimmed phase error is read at the trim conditions, and the amplitude error and IRR at 33 GHz with the code held.

| Sample | Phase error before trim, code 15 (deg) | Trimmed code (readings) | Code margin | Phase error at the trimmed code (deg) | Amplitude error after trim (dB) | IRR after trim (dB) | Detector zero, pdzero (deg) | Zero at code |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | -3.62 | 26 (4) | 5 | -0.35 | -0.13 | 41.8 | -0.38 | 26.0 |
| 2 | -1.22 | 21 (5) | 10 | +0.60 | -0.05 | 44.6 | +0.53 | 20.8 |
| 3 | -3.54 | 25 (4) | 6 | -0.48 | -0.21 | 37.9 | -0.48 | 25.1 |
| 4 | +1.14 | 13 (5) | 13 | +0.53 | -0.11 | 42.3 | +0.41 | 12.7 |
| 5 | -2.25 | 27 (4) | 4 | +1.31 | +0.18 | 36.2 | +1.42 | 27.5 |
| 6 | +0.08 | 17 (4) | 14 | +0.69 | -0.07 | 43.0 | +0.67 | 16.9 |
| 7 | -0.02 | 13 (5) | 13 | -0.63 | -0.27 | 35.7 | -0.64 | 13.0 |
| 8 | +2.58 | 7 (5) | 7 | +0.06 | -0.12 | 42.8 | -0.04 | 6.7 |
| 9 | +0.68 | 11 (5) | 11 | -0.56 | -0.17 | 39.2 | -0.70 | 10.6 |
| 10 | -2.94 | 21 (5) | 10 | -1.17 | -0.01 | 39.9 | -1.19 | 21.0 |
| 11 | -1.06 | 19 (4) | 12 | +0.16 | -0.05 | 49.4 | +0.21 | 19.2 |
| 12 | +0.41 | 15 (4) | 15 | +0.42 | +0.11 | 42.6 | +0.37 | 14.9 |
| 13 | +0.98 | 10 (5) | 10 | -0.55 | -0.14 | 40.6 | -0.47 | 10.3 |
| 14 | -3.55 | 30 (4) | 1 | +0.79 | -0.05 | 42.6 | +0.80 | 30.1 |
| 15 | -0.44 | 15 (4) | 15 | -0.44 | +0.05 | 46.6 | -0.55 | 14.7 |
| 16 | -1.99 | 23 (4) | 8 | +0.34 | +0.04 | 48.6 | +0.34 | 23.1 |
| 17 | +2.08 | 8 (5) | 8 | -0.09 | -0.05 | 50.1 | +0.02 | 8.4 |
| 18 | -2.42 | 27 (4) | 4 | +1.17 | -0.39 | 32.1 | +1.05 | 26.7 |
| 19 | -1.58 | 19 (5) | 12 | -0.40 | +0.09 | 44.3 | -0.51 | 18.6 |
| 20 | -1.79 | 25 (4) | 6 | +1.13 | -0.01 | 39.9 | +1.24 | 25.4 |

## Crossed corners

Six crossings outside the five corners were run once with the short testbenches, outside CI, through `signoff sim` on a configuration that adds them to the macro's own. The trim and noise testbenches and pdzero (nominal die) ran on the circuit with the I banks at code 15 and the extracted PPF core. The TIA and lobuf_match testbenches ran on the same LO buffers, detector and TIA before the I banks moved to code 15, a change that their circuits do not contain. The chain testbench was not run at the crossings, because one run costs 8 to 15 CPU-minutes, so no figure after trim is given for them.

| Crossing | Trim step (deg), at most 0.35, extracted | Noise estimate (dBc/Hz), at most -146, extracted | TIA phase margin (deg), at least 45, schematic | Nominal detector zero (deg), extracted | LO buffer swing at equal drive (mV), schematic |
|---|---|---|---|---|---|
| ss, wcs, -40 C, 2.63 V | 0.323 | -148.2 | 66.8 | 0.057 | 391 |
| ff, bcs, 85 C, 2.38 V | 0.291 | -148.5 | 97.4 | 0.113 | 334 |
| ss MOS, wcs HBT, bcs res and cap, -40 C, 2.38 V | 0.252 | -148.5 | 79.5 | 0.102 | 352 |
| ss MOS, wcs HBT, bcs res and cap, 85 C, 2.38 V | 0.267 | -149.2 | 108.0 | 0.102 | 309 |
| ff MOS, bcs HBT, wcs res and cap, -40 C, 2.63 V | 0.336 | -146.6 | 63.1 | 0.084 | 391 |
| ff MOS, bcs HBT, wcs res and cap, 85 C, 2.63 V | 0.375 (missed) | -148.3 | 78.6 | 0.084 | 364 |

pdzero works at the trim conditions (27 C, 2.5 V), so only the process crossing moves its figure, and the hot and cold runs of one process share it. The trim step misses at one crossing, where fast switches meet the highest filter RC, and that case stays on the project's list of open items. The swing comes from lobuf_match, which drives the two buffers from equal sources of about 120 mV, so it cannot be compared with the swing row.

## EVM estimate

`make evm` turns the model fits of the CI run at commit e7e7d85 and the spread of its mismatch run into the image-limited EVM of a 64-QAM link, EVM = 10^(-IRR/20). Before trim the die sits at code 15, and the spread column adds the pre-trim phase spread of the 20 mismatch samples at typical to every corner. After trim the die sits at the code where the model's detector reads nearest zero at 33 GHz, and the quantization column adds a uniform error of one step. Every figure in the table is model.

The pre-trim phase spread that `make evm` takes from the mismatch run is 1.88 deg (1 sigma, extracted), with a mean of -0.92 deg over the 20 samples. The trimmed code comes from the model's own detector at the corner's own supply and temperature, while the chain trims at 27 C and 2.5 V. The two codes differ by one at slow_hot (15 against 16) and by two at fast_cold (13 against 15).

| Corner | GHz | Code | EVM before trim, nominal (%) | EVM before trim, with spread (%) | EVM after trim, nominal (%) | EVM after trim, with quantization (%) | Phase after trim (deg) | Amplitude after trim (dB) |
|---|---|---|---|---|---|---|---|---|
| fast_cold | 28 | 13 | 0.52 | 1.72 | 0.05 | 0.09 | -0.048 | +0.005 |
| fast_cold | 29 | 13 | 0.51 | 1.72 | 0.05 | 0.09 | -0.056 | +0.003 |
| fast_cold | 30 | 13 | 0.50 | 1.71 | 0.05 | 0.09 | -0.054 | +0.002 |
| fast_cold | 31 | 13 | 0.49 | 1.71 | 0.04 | 0.08 | -0.046 | +0.001 |
| fast_cold | 32 | 13 | 0.48 | 1.71 | 0.03 | 0.08 | -0.035 | +0.000 |
| fast_cold | 33 | 13 | 0.47 | 1.71 | 0.02 | 0.07 | -0.022 | -0.001 |
| fast_cold | 34 | 13 | 0.47 | 1.70 | 0.01 | 0.07 | -0.008 | -0.001 |
| fast_cold | 35 | 13 | 0.46 | 1.70 | 0.01 | 0.07 | +0.006 | -0.002 |
| fast_cold | 36 | 13 | 0.45 | 1.70 | 0.02 | 0.08 | +0.019 | -0.003 |
| fast_cold | 37 | 13 | 0.44 | 1.70 | 0.03 | 0.08 | +0.032 | -0.003 |
| fast_cold | 38 | 13 | 0.44 | 1.70 | 0.04 | 0.08 | +0.044 | -0.004 |
| fast_hot | 28 | 16 | 0.17 | 1.65 | 0.34 | 0.35 | +0.341 | -0.030 |
| fast_hot | 29 | 16 | 0.19 | 1.65 | 0.33 | 0.34 | +0.318 | -0.032 |
| fast_hot | 30 | 16 | 0.20 | 1.65 | 0.32 | 0.33 | +0.294 | -0.033 |
| fast_hot | 31 | 16 | 0.21 | 1.65 | 0.31 | 0.32 | +0.270 | -0.034 |
| fast_hot | 32 | 16 | 0.21 | 1.65 | 0.29 | 0.30 | +0.247 | -0.035 |
| fast_hot | 33 | 16 | 0.22 | 1.65 | 0.28 | 0.29 | +0.226 | -0.035 |
| fast_hot | 34 | 16 | 0.22 | 1.65 | 0.27 | 0.28 | +0.207 | -0.035 |
| fast_hot | 35 | 16 | 0.21 | 1.65 | 0.26 | 0.27 | +0.191 | -0.034 |
| fast_hot | 36 | 16 | 0.21 | 1.65 | 0.24 | 0.26 | +0.177 | -0.033 |
| fast_hot | 37 | 16 | 0.20 | 1.65 | 0.23 | 0.24 | +0.165 | -0.032 |
| fast_hot | 38 | 16 | 0.19 | 1.65 | 0.22 | 0.23 | +0.156 | -0.030 |
| slow_cold | 28 | 16 | 0.21 | 1.65 | 0.43 | 0.43 | +0.433 | -0.034 |
| slow_cold | 29 | 16 | 0.21 | 1.65 | 0.41 | 0.41 | +0.401 | -0.036 |
| slow_cold | 30 | 16 | 0.22 | 1.65 | 0.39 | 0.39 | +0.373 | -0.036 |
| slow_cold | 31 | 16 | 0.22 | 1.65 | 0.37 | 0.38 | +0.348 | -0.037 |
| slow_cold | 32 | 16 | 0.22 | 1.65 | 0.36 | 0.36 | +0.328 | -0.037 |
| slow_cold | 33 | 16 | 0.22 | 1.65 | 0.34 | 0.35 | +0.311 | -0.036 |
| slow_cold | 34 | 16 | 0.21 | 1.65 | 0.33 | 0.34 | +0.298 | -0.035 |
| slow_cold | 35 | 16 | 0.21 | 1.65 | 0.32 | 0.33 | +0.287 | -0.034 |
| slow_cold | 36 | 16 | 0.20 | 1.65 | 0.31 | 0.32 | +0.280 | -0.032 |
| slow_cold | 37 | 16 | 0.19 | 1.65 | 0.30 | 0.31 | +0.275 | -0.030 |
| slow_cold | 38 | 16 | 0.18 | 1.65 | 0.29 | 0.30 | +0.272 | -0.028 |
| slow_hot | 28 | 15 | 0.38 | 1.68 | 0.38 | 0.39 | -0.204 | -0.058 |
| slow_hot | 29 | 15 | 0.31 | 1.67 | 0.31 | 0.32 | -0.186 | -0.045 |
| slow_hot | 30 | 15 | 0.23 | 1.66 | 0.23 | 0.24 | -0.163 | -0.031 |
| slow_hot | 31 | 15 | 0.15 | 1.65 | 0.15 | 0.17 | -0.136 | -0.017 |
| slow_hot | 32 | 15 | 0.09 | 1.64 | 0.09 | 0.12 | -0.107 | -0.001 |
| slow_hot | 33 | 15 | 0.11 | 1.64 | 0.11 | 0.13 | -0.077 | +0.015 |
| slow_hot | 34 | 15 | 0.18 | 1.65 | 0.18 | 0.20 | -0.046 | +0.031 |
| slow_hot | 35 | 15 | 0.28 | 1.66 | 0.28 | 0.29 | -0.015 | +0.048 |
| slow_hot | 36 | 15 | 0.38 | 1.68 | 0.38 | 0.39 | +0.016 | +0.066 |
| slow_hot | 37 | 15 | 0.48 | 1.71 | 0.48 | 0.49 | +0.047 | +0.083 |
| slow_hot | 38 | 15 | 0.59 | 1.74 | 0.59 | 0.59 | +0.077 | +0.101 |
| typical | 28 | 16 | 0.21 | 1.65 | 0.36 | 0.36 | +0.332 | -0.036 |
| typical | 29 | 16 | 0.22 | 1.65 | 0.34 | 0.35 | +0.305 | -0.037 |
| typical | 30 | 16 | 0.23 | 1.66 | 0.33 | 0.33 | +0.280 | -0.037 |
| typical | 31 | 16 | 0.23 | 1.66 | 0.31 | 0.32 | +0.258 | -0.037 |
| typical | 32 | 16 | 0.23 | 1.66 | 0.30 | 0.31 | +0.240 | -0.037 |
| typical | 33 | 16 | 0.23 | 1.66 | 0.28 | 0.29 | +0.223 | -0.036 |
| typical | 34 | 16 | 0.22 | 1.65 | 0.27 | 0.28 | +0.210 | -0.035 |
| typical | 35 | 16 | 0.21 | 1.65 | 0.26 | 0.27 | +0.199 | -0.033 |
| typical | 36 | 16 | 0.20 | 1.65 | 0.25 | 0.26 | +0.191 | -0.031 |
| typical | 37 | 16 | 0.19 | 1.65 | 0.23 | 0.24 | +0.185 | -0.029 |
| typical | 38 | 16 | 0.17 | 1.65 | 0.22 | 0.23 | +0.182 | -0.027 |

Worst over the band, model, from the fits of the CI run at commit e7e7d85:

| Corner | Before trim (%) | Before trim, with spread (%) | After trim (%) | Code | After trim, with quantization (%) |
| --- | --- | --- | --- | --- | --- |
| typical | 0.23 | 1.66 | 0.36 | 16 | 0.36 |
| slow_cold | 0.22 | 1.65 | 0.43 | 16 | 0.43 |
| slow_hot | 0.59 | 1.74 | 0.59 | 15 | 0.59 |
| fast_hot | 0.22 | 1.65 | 0.34 | 16 | 0.35 |
| fast_cold | 0.52 | 1.72 | 0.05 | 13 | 0.09 |

The spread before trim dominates at every corner. After trim the EVM is largest at slow_hot and 38 GHz, where the model's amplitude error rises to +0.10 dB. At typical, slow_cold and fast_hot the model's nominal die sits closer to quadrature at code 15 than at code 16, where its detector reads zero, so its EVM after trim is higher than before. At fast_cold the model's die sits +0.54 deg from quadrature at code 15 and trims to code 13, which takes its worst EVM from 0.52 to 0.05 percent.

## Rows not met

The CI run at commit e7e7d85 ended in SIGNOFF OPEN on the macro's configuration, because the one row that it missed stands on the project's list of open items, and every planted fault was caught. No release is cut while these items stand.

This row of the specification is missed in the CI run at commit e7e7d85:

| Row | Limit | Figure | View | Where |
|---|---|---|---|---|
| detector_zero | at most 0.7 deg | 1.42 deg worst, mean +0.11 deg, sigma 0.72 deg, 5 of 20 samples over the limit (samples 5, 10, 14, 18 and 20) | extracted | typical, sample 5 |

The stretch rows are printed only. IRR over the band reached 37.3 dB at slow_hot against 40 dB, and the noise floor estimate -147.0 dBc/Hz at fast_cold against -152 dBc/Hz (extracted).

The planted faults are checked in the same run, and each was caught as the configuration expects:

| Fault | Check | Result in the CI run at commit e7e7d85 |
|---|---|---|
| ppf_msb_count (MSB of every bank built to the bit-3 count, schematic and layout) | row trim_step on the faulted build | caught, 1.95 to 2.50 deg against 0.35 deg (extracted) |
| ppf_msb_count_model (the same patch, judged by the model) | row model_agreement at every corner | caught, 1.24 to 1.53 deg against 0.3 deg (model against extracted) |
| pd_unswapped (detector multiplier B wired like multiplier A) | the nominal die's in-context zero, `make check-detector` | caught, +16.18 deg against 0.7 deg (extracted), while the clean design reads +0.12 deg |

The nominal check of pd_unswapped stands in for row detector_zero, because that row already misses on the clean design, and the fault moves to the row once the row passes. The layout fault layout_q_unit is checked by LVS in the PPF core's own configuration (see Area).

The trim step at the crossed corner with ff MOS, bcs HBT, wcs res and cap, 85 C and 2.63 V also stays on the list (see Crossed corners). Because the macro contains no on-chip logic, no logic row, flow or fault is open.

## Area

Only the PPF core with its four trim banks is drawn. It is 96 by 179.1 um (17,194 um2) as drawn in the CI run at commit e7e7d85. In that run's extraction (capacitance only) each of its four outputs carries 34.3 fF of wiring, equal on all four, the largest coupling between two phases is 0.015 fF, and the first-stage nodes carry 13.1 fF (first_0, first_180) and 12.0 fF (first_90, first_270). The PPF core's own configuration runs DRC (KLayout), LVS (netgen), the trim step of the core alone (ppf_trim_step) and the layout fault layout_q_unit. In the CI run at commit e7e7d85 DRC and LVS passed, ppf_trim_step read 0.331 deg at slow_hot and 0.267 to 0.316 deg at the other corners (extracted, at most 0.35 deg), and LVS caught the layout fault. The other blocks and the coils have no layout, so the area of the whole macro is not known yet. The core's floorplan is mirror-symmetric with a dummy crossing, which is reported and not credited, because extraction gives capacitance only.

## Plots

`make plots RUN=folder LABEL="..."` draws the plots into doc/ from a finished run of the macro's configuration, and names the run in each plot. The script reads the chain's per-frequency figures from the run's command logs and checks them against the IRR and amplitude rows of values.csv before it plots, and it evaluates the model from the run's fits. The plots below are drawn from the CI run at commit e7e7d85.

Image rejection against frequency at every corner, after trim (extracted, solid) and before trim at code 15 (model, dashed):

![IRR against frequency](caequad_irr.png)

Phase error at 33 GHz against trim code at every corner (model):

![Phase error against code](caequad_phase_code.png)

Detector voltage against phase error at 33 GHz over codes 0 to 31 at every corner (model):

![Detector transfer](caequad_detector.png)
