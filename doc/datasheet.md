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

| Block | Circuit | Current at typical |
|---|---|---|
| caequad_bias | sg13_hv_pmos mirror of the 100 uA reference into every block, and the common-mode level vcm (about 1.35 V) for the PPF and the LO buffer bases | about 0.7 mA |
| caequad_inbuf | cascode npn13G2 pair with 50 ohm emitter degeneration and an on-chip 100 ohm termination, AC-coupled in and out | about 6.0 mA |
| caequad_ppf | two-stage RC-CR filter of rsil and cap_cmim with four 5-bit banks, one on each output phase (the I banks are tied to code 16) | none |
| caequad_lobuf (two) | pre-stage pair and cascode output pair with a de-Q'd coil load | about 5.0 mA each |
| caequad_pd | two Gilbert multipliers with swapped ports and summed collectors | about 1.35 mA |
| caequad_tia | folded common-gate sg13_hv_pmos TIA with an NPN booster, 1.5 kohm loads | about 1.7 mA |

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
| code4 to code0 | input | 0 or vcc, static | Q trim code, binary, code4 is the MSB, code 16 is the balanced filter |
| i_p, i_n, q_p, q_n | output | at least 250 mV peak differential per phase at 38 GHz | DC level vcc through the output coils, and i_p - i_n leads q_p - q_n by 90 degrees (I = cos, Q = sin) |
| pd_p, pd_n | output | differential DC, about 5 mV per code near the zero | to your monitor ADC, simulated with 0.5 pF per pin |

The outputs sit at vcc, so your switching quads must be AC-coupled and must bias their own bases at least 0.3 V below their collectors at every corner. The testbenches' quads sit 0.7 V below their supply through rppd, with the collectors 0.2 V below it. A quad whose bases sit at vcc runs in soft saturation, which raises its capacitance and its mismatch on the LO nodes and uses up trim range.

Keep the load on pd_p and pd_n close to the 0.5 pF per pin of the testbenches. The TIA output pole is near 200 MHz with that load, and a reading is taken 3 ns after a code change, so a heavier load leaves the reading unsettled.

## Conventions

The phase error is the angle by which i_p - i_n leads q_p - q_n, less 90 degrees. The amplitude error is 20 log10 of the I amplitude over the Q amplitude. IRR is the usual image rejection ratio computed from the two. The chain testbench treats a reversed phase order (Q leading I) as an error, not as a large phase error.

Each figure is marked with its view:

| View | Meaning |
|---|---|
| model | the Verilog-A model |
| schematic | every block from its xschem schematic, the PPF core included |
| extracted | every block from its schematic, except the PPF core, which is simulated from its layout extraction (capacitance only). The macro is signed off in this view. |

In every view the coils are lumped models with Q = 10, and the mixer quads and the ADC pins are the loads. Every figure is simulated in ngspice, and no silicon has been measured.

Each figure also names the run that made it:

| Run | What it is |
|---|---|
| CI | the final CI run of the tree at commit 2593800 (`.ci/run` in a fresh clone), `signoff run signoff/caequad.toml` over the five corners below and 20 fixed-seed mismatch samples at typical |
| PPF | the last whole `signoff run signoff/ppf.toml` on the PPF core alone, which passed with the trim unit at 1.14 by 1.145 um. It was not repeated after the unit became 1.15 um square, because the final CI run stopped before that configuration. |
| sim | `signoff sim signoff/caequad.toml trim` and `signoff sim signoff/caequad.toml tia` at typical, on the circuit of commit 2593800, run on 2026-12-20 for this datasheet. These are not sign-off runs. |
| earlier | a run from before the macro simulated the drawn PPF core, of which only the figure quoted is recorded |

| Corner | MOS | res, cap, HBT | vcc | Temperature |
|---|---|---|---|---|
| typical | tt | typical | 2.5 V | 27 C |
| slow_cold | ss | wcs | 2.38 V | -40 C |
| slow_hot | ss | wcs | 2.38 V | 85 C |
| fast_hot | ff | bcs | 2.63 V | 85 C |
| fast_cold | ff | bcs | 2.63 V | -40 C |

The Verilog-A model is not built yet, so every model column reads "not yet run".

## Trim at test

You trim each die once, at 27 C and 2.5 V, and then hold the code on the code pins across supply and temperature. The tester procedure is the function `trim(read, threshold)` of the Python module caequad.tester. Your tester supplies `read(code)`, which applies the code, waits, and returns the detector voltage in volts. The procedure works as follows:

1. It reads codes 0 and 31.
2. It fails when the two readings have the same sign (the die's zero lies beyond the code range), when they differ by less than the threshold (no LO or a dead detector), or when a reading is not a finite real number.
3. It closes in on the sign change by secant steps, each held close enough to the middle of the bracket that a bisection could still finish.
4. It returns the code whose reading has the least magnitude, with every reading it took.

The procedure never takes more than 8 readings, and a die whose zero lies near the middle of the range trims in 4 or 5. The testbenches use a threshold of 20 mV. The procedure does not depend on the detector's sign, so a detector wired with the opposite polarity still trims.

A reading is the mean of pd_p - pd_n over whole LO periods, starting 3 ns after the code is applied. In the testbenches that window is 3.0 to 3.5 ns. The reading then differs from the mean over 2.5 to 3.0 ns by 0.27 to 0.44 LSB (extracted, CI), where an LSB is the difference between the readings at codes 0 and 31 over 31. Near the zero the detector gives about 5 mV per code (extracted, rounded, from a run that is not recorded), which is about 16 mV per degree at the typical step. A failed trim raises `OutOfRange` when the zero lies beyond the range and `TrimError` otherwise, and such a die is rejected.

The detector zero is not exactly at quadrature, so the trimmed die keeps a small phase error. The detector's own figures are these:

| Figure | Limit | Model | Schematic | Extracted | Where | Run |
|---|---|---|---|---|---|---|
| detector zero, nominal die, in the macro at the trim conditions | | not yet run | not run | +0.16 deg | typical | CI |
| detector zero, worst of 20 mismatch samples | at most 0.7 deg | not yet run | not run | 1.40 deg (missed) | typical, sample 20 | CI |
| TIA transimpedance | | not yet run | not run | 1.50 kohm | typical | sim |
| TIA output pole with 0.5 pF per pin | | not yet run | not run | 202 MHz | typical | sim |
| TIA phase margin of its local loop | at least 45 deg | not yet run | not run | 64.9 deg worst (74.6 to 97.4 deg at the other corners), 79.1 deg at typical | slow_cold | CI, typical from sim |

## Trim bank

The code turns the Q phase at nearly constant amplitude. Phase error rises with the code, and code 16 is the balanced filter. The trim testbench takes its figures at the LO buffer bases by AC analysis at the bias point, over codes 0 to 31. The code margin comes from the chain testbench.

| Figure | Limit | Model | Schematic | Extracted | Where | Run |
|---|---|---|---|---|---|---|
| largest step at 33 GHz | at most 0.35 deg | not yet run | not run | 0.327 deg (0.269 to 0.317 deg at the other corners) | slow_hot | CI |
| largest step at 33 GHz | at most 0.35 deg | not yet run | not run | 0.310 deg | typical | sim |
| smallest step at 33 GHz | | not yet run | not run | 0.248 deg | typical | sim |
| largest step at 28 GHz and at 38 GHz | | not yet run | not run | 0.350 and 0.241 deg | typical | sim |
| steps monotonic over codes 0 to 31 | | not yet run | not run | yes | typical | sim |
| span from code 16 to codes 1 and 30 | | not yet run | not run | -4.34 to +3.70 deg | typical | sim |
| phase at code 16 | | not yet run | not run | +0.04 deg | typical | sim |
| change of Q amplitude per degree of trim | | not yet run | not run | -0.10 dB per degree | typical | sim |
| PPF loss, input to I output, at 33 GHz | | not yet run | not run | 9.16 dB | typical | sim |
| largest step at 33 GHz, PPF core alone | at most 0.35 deg | not yet run | not run | 0.268 deg (0.233 to 0.261 deg at the other corners), unit 1.14 by 1.145 um | slow_cold | PPF |
| code margin of the trimmed die | at least 1 code | not yet run | not run | 14 codes (15 at the fast corners) | typical and slow corners | CI |

The trim step also missed once outside the five corners, at 0.374 degree with ff MOS, bcs HBT, wcs res and cap, 85 C and 2.63 V (extracted, trim deck, one run at crossed corners outside CI). There fast switches meet the highest filter RC. The other five crossed corners gave 0.25 to 0.34 degree.

## Before trim

The chain testbench measures the die before trim only at 33 GHz and code 16. Figures before trim at the other frequencies and codes will come from the model.

| Figure | Model | Schematic | typical | slow_cold | slow_hot | fast_hot | fast_cold | Run |
|---|---|---|---|---|---|---|---|---|
| phase error at 33 GHz, code 16, outputs (deg, magnitude) | not yet run | not run | 0.09 | 0.16 | 0.16 | 0.06 | 0.06 | CI, extracted |
| phase error at 33 GHz, code 16, 20 mismatch samples | not yet run | not run | 2.1 deg rms, 4.6 deg worst | | | | | CI, extracted |

| Frequency (GHz) | Phase error, model | Amplitude error, model | IRR, model |
|---|---|---|---|
| 28, 30, 32, 33, 34, 36, 38 | not yet run | not yet run | not yet run |

## After trim

The chain testbench trims the die through the tester procedure at 27 C and 2.5 V at the corner's process, then holds the code and evaluates 28, 30, 32, 33, 34, 36 and 38 GHz at the corner's supply and temperature. It prints the phase and amplitude error at every one of those frequencies, but only after trim. For the CI run only the worst figure of each corner is recorded, and the tables give those. The IRR plot below is drawn from the per-frequency figures of a run whose folder is kept.

| Figure | Limit | Model | Schematic | Extracted | Where | Run |
|---|---|---|---|---|---|---|
| IRR at 33 GHz | at least 34 dB | not yet run | not run | 45.8 dB | typical | CI |
| IRR at 33 GHz, every corner | at least 34 dB | not yet run | not run | 44.5 to 56.6 dB | worst at slow_cold | CI |
| IRR, worst over 28 to 38 GHz | at least 34 dB | not yet run | not run | 36.5 dB (44.3 to 48.5 dB at the other corners) | slow_hot, 38 GHz | CI |
| amplitude error, worst over the band | at most 0.25 dB | not yet run | 0.183 dB (earlier) | 0.259 dB, missed (0.04 to 0.09 dB at the other corners) | slow_hot, 38 GHz | CI |
| IRR, worst of 20 mismatch samples at 33 GHz | at least 32 dB | not yet run | not run | 28.9 dB, missed | typical, sample 12 | CI |
| swing per phase at 38 GHz | at least 250 mV peak | not yet run | not run | 296 mV (357 to 422 mV at the other corners) | slow_hot | CI |
| largest HBT Vce with swing | at most 1.5 V | not yet run | not run | 1.483 V | fast_cold | CI |
| supply power, LO at 33 GHz | at most 50 mW | not yet run | not run | 47.9 mW | typical | CI |
| additive noise floor at each output, estimate | at most -146 dBc/Hz | not yet run | not run | -147.6 dBc/Hz (-148.4 to -149.3 at the other corners) | fast_cold | CI |

The noise floor is an estimate from .noise at the bias point, because ngspice has no periodic noise analysis. Each contribution is referred to the carrier at its own node, so the limiting buffers' small-signal gain does not inflate the upstream part.

Per corner, all extracted and from the CI run:

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| trimmed code (readings taken) | 17 (5) | 17 (5) | 17 (5) | 16 (4) | 16 (4) |
| detector zero in the macro at the trim conditions (deg) | +0.17 | +0.10 | +0.10 | +0.19 | +0.19 |
| phase error at the trimmed code, trim conditions (deg) | +0.21 | +0.15 | +0.15 | +0.06 | +0.06 |
| worst phase error over the band (deg, magnitude) | 0.21 | 0.38 | 0.14 | 0.48 | 0.41 |
| worst amplitude error at the LO buffer bases (dB) | 0.79 | 0.78 | 0.79 | 0.80 | 0.63 |
| least LO buffer base amplitude (mV peak differential) | 117 | 99 | 108 | 133 | 122 |
| compression of the amplitude error at 38 GHz, pre-stage x output stage | 2.07 x 3.52 | 1.86 x 3.69 | 1.41 x 2.15 | 2.21 x 3.34 | 4.02 x 3.48 |
| largest HBT Vbc with swing (V) | 0.25 | 0.27 | 0.24 | 0.25 | 0.35 |
| largest mixer quad Vbc with swing (V) | -0.23 | -0.29 | -0.35 | -0.18 | -0.13 |
| least MOS Vds - Vdsat (mV) | 123 | 74 | 113 | 71 | 138 |
| supply power (mW) | 47.9 | 43.1 | 44.2 | 52.7 | 52.0 |

The slow corners share one trim, as do the fast ones, because trim runs at 27 C and 2.5 V at the corner's process. The power limit applies at typical only. On the schematic PPF core the compression at slow_hot and 38 GHz was 4.1 times, 1.54 x 2.67 (earlier). The drawn core's 34 fF of wiring per output costs about 1.3 dB of base drive there, and the extracted figure is 3.0 times, 1.41 x 2.15 (CI).

| Frequency (GHz) | After trim, model | After trim, extracted |
|---|---|---|
| 28, 30, 32, 34, 36 | not yet run | printed per corner by the chain (phase_err_NNg_deg, amp_err_NNg_db), not recorded for the CI run |
| 33 | not yet run | IRR 44.5 to 56.6 dB, 45.8 dB at typical (CI) |
| 38 | not yet run | IRR 36.5 dB and amplitude error 0.259 dB at slow_hot, swing 296 mV at slow_hot (CI) |

## Mismatch

The mismatch run holds 20 fixed-seed samples at typical, each trimmed by the tester procedure in the whole macro and evaluated at 33 GHz (extracted, CI).

| Figure | Result |
|---|---|
| phase error before trim, code 16, outputs | 2.1 deg rms, 4.6 deg worst |
| IRR after trim | 28.9 dB worst (sample 12, 0.60 dB of amplitude error at code 30), 30.8 and 30.6 dB (samples 4 and 5, 0.49 dB of amplitude error), 16 samples at 36.9 dB or better |
| code margin | 0 codes for samples 7, 8 and 20, whose zero lies beyond the code range, and 1 to 15 codes for the rest |
| detector zero referred to phase | mean +0.32 deg, sigma 0.66 deg, 1.40 deg worst (sample 20), 7 of 20 samples over 0.7 deg |

The trim range of about -4.3 to +3.7 degrees covers a pre-trim spread of about 1.5 degrees rms, not the 2.1 degrees measured, so the three samples whose zero lies beyond it fail at test. The samples that miss the IRR limit trim well in phase but keep 0.5 to 0.6 dB of amplitude error at the outputs. A limiting pair's swing follows its own tail current, so a mismatch between the I and Q output-stage tails passes straight to the outputs, and no limiting removes it.

## Rows not met

These rows of the specification are missed in the CI run. They stay on the project's list of open items, and no release is cut while they stand.

| Row | Limit | Best figure | Where |
|---|---|---|---|
| amp_imbalance | at most 0.25 dB | 0.259 dB (extracted, CI), 0.183 dB on the schematic PPF core (earlier) | slow_hot, 38 GHz |
| irr_mismatch | at least 32 dB | 28.9 dB (extracted, CI) | typical, sample 12 |
| detector_zero | at most 0.7 deg | 1.40 deg worst, sigma 0.66 deg, 7 of 20 over (extracted, CI) | typical, sample 20 |
| trim_range_mismatch | at least 1 code | 0 codes for samples 7, 8 and 20 (extracted, CI) | typical |
| model_agreement | at most 0.3 deg | not run, the model is not built | |

The stretch rows are printed only. IRR over the band reached 36.5 dB against 40 dB, and the noise floor estimate -147.6 dBc/Hz against -152 dBc/Hz (extracted, CI).

## Area

Only the PPF core with its four trim banks is drawn. It is 96 by 179.1 um (17,194 um2) as drawn by the layout script of the tree at commit 2593800, and it passes DRC (KLayout) and LVS (netgen) in `signoff run signoff/ppf.toml --only drawn` on that tree. Each of its four outputs carries 34.3 fF of extracted wiring, equal on all four, and the largest coupling between two phases is 0.015 fF. The other blocks and the coils have no layout, so the area of the whole macro is not known yet. The core's floorplan is mirror-symmetric with a dummy crossing, which is reported and not credited, because extraction gives capacitance only.

## Plots

The plots are written into doc/ by `make plots RUN=folder`, where the folder holds a finished run's spec/values.csv (the default is build/signoff/caequad, where `signoff run signoff/caequad.toml` leaves it). `make run` leaves a typical-only run in build/signoff/caequad.sim.chain. `LABEL="..."` names the run in each plot. The script reads the chain's per-frequency figures from the run's command logs and checks them against the IRR and amplitude rows of values.csv before it plots, and it fails with a message on a missing or garbled input.

| Plot | Content | View | Status |
|---|---|---|---|
| caequad_irr.png | IRR against frequency after trim at every corner, with the model's curve before trim at code 16 | extracted, model | not made yet, because no folder of a chain run is kept |
| caequad_phase_code.png | phase error at 33 GHz against code at every corner | model | not made yet, the model is not built |
| caequad_detector.png | pd_p - pd_n against phase error at 33 GHz over codes 0 to 31 | model | not made yet, the model is not built |
