# caequad

caequad is a Ka-band quadrature LO generator hard macro on IHP SG13G2. It turns one differential LO between 28 and 38 GHz into I and Q drives for the switching quads of a quadrature mixer in a 64-QAM backhaul transceiver. A two-stage RC-CR polyphase filter (PPF) makes the quadrature phases, two-stage limiting LO buffers take out most of the PPF's amplitude error, and a 5-bit trim bank on the Q branch removes the phase error that mismatch leaves. A swapped-port Gilbert phase detector and a folded common-gate TIA turn the residual phase error into a DC voltage, which the tester reads once at production test to choose the trim code. The code is then held on pins.

```
 lo_p/lo_n  +--------+  ppf_in  +----------------+  ppf_i  +-----------+  i_p/i_n  -> mixer I quad
 100 ohm -->| inbuf  |--------->| ppf            |-------->| lobuf I   |---+
 diff       | (coil) |          | 2-stage RC-CR  |  ppf_q  | pre + out |   |   +------+   +-----+  pd_p/pd_n
            +--------+          | 4 x 5-bit bank |-------->| lobuf Q   |---+-->|  pd  |-->| tia |--> monitor ADC
                                +----------------+         +-----------+  q_p/q_n +------+   +-----+
                                     ^ code[4:0] (pins)          -> mixer Q quad
 ibias (bench reference) -> bias -> every block
```

## Results

Every figure below comes from the schematic transistors with the PPF core extracted from its layout (capacitance only), coils as lumped models with Q = 10, and the mixer quads and ADC pins as loads, unless the row says otherwise. The model_agreement row compares the Verilog-A model with those transistors.

The figures come from the CI run at commit b6ef2be, `.ci/run` in a fresh clone with an empty HOME, over the five locked corners (typical, slow_cold, slow_hot, fast_hot, fast_cold) with 20 fixed-seed mismatch samples at typical. Its spec check ended OPEN after 3793 s, with 14 of 15 items passed and detector_zero the one open item, and `signoff sim` runs of each bench on the tree of commit 2722515, which holds the same circuits, gave the same figures. Its fault check failed, because the model bench with the MSB fault stopped at fast_cold (doc/failures.md, "Model fault without a figure at fast_cold"), so make stopped before signoff/ppf.toml. After the fix at commit 25dafe3, `signoff run signoff/ppf.toml` in a fresh clone ended in SIGNOFF PASS, and `signoff run signoff/caequad.toml --only faults` in the same clone was stopped before its verdict (see Planted faults). No full CI run has been made after the fix. Row ppf_trim_step comes from that run of signoff/ppf.toml. The bench named in each row made the figure.

| Row | Limit | Result | Where | Bench | Status |
|---|---|---|---|---|---|
| IRR at 33 GHz after trim, typical (function_typ) | at least 34 dB | 48.0 dB | typical | chain | met |
| IRR at 33 GHz after trim, every corner (function) | at least 34 dB | 46.5 to 56.7 dB | worst at slow_cold | chain | met |
| IRR after trim, 28 to 38 GHz (irr_band) | at least 34 dB | 37.5 dB (44.8 to 47.5 dB elsewhere) | slow_hot, 38 GHz | chain | met |
| IRR after trim, mismatch run (irr_mismatch) | at least 32 dB | 34.8 dB worst (sample 10, 0.32 dB of amplitude error at a phase error of 0.11 deg); the next are 35.9 and 37.8 dB | typical, 20 seeds | mc | met |
| Amplitude imbalance after trim (amp_imbalance) | at most 0.25 dB | 0.230 dB (0.024 to 0.085 dB elsewhere) | slow_hot, 38 GHz | chain | met |
| Detector zero (detector_zero) | at most 0.7 deg | 1.77 deg worst (sample 4), mean +0.35, sigma 0.56, 5 of 20 over the limit; in-situ zero of the nominal die +0.13 deg (chain) | typical, 20 seeds | mc | missed |
| Largest trim step (trim_step) | at most 0.35 deg | 0.323 deg (0.257 to 0.302 elsewhere) | slow_hot | trim | met |
| Largest trim step, core alone (ppf_trim_step, signoff/ppf.toml) | at most 0.35 deg | 0.323 deg (0.257 to 0.302 elsewhere) | slow_hot | ppf | met |
| Code margin (trim_range) | at least 1 code | 15 codes | every corner | chain | met |
| Code margin, mismatch run (trim_range_mismatch) | at least 1 code | 4 codes (sample 9, trimmed at code 4); 5 codes for samples 4 and 14 (code 26) and 7 to 15 codes for the rest | typical, 20 seeds | mc | met |
| Swing at 38 GHz (swing) | at least 250 mV | 279 mV (339 to 373 mV elsewhere) | slow_hot | chain | met |
| Largest HBT Vce with swing (vce) | at most 1.5 V | 1.439 V (1.218 to 1.423 V elsewhere) | fast_cold | chain | met |
| Noise floor estimate over 28 to 38 GHz (noise_floor_est) | at most -146 dBc/Hz | -146.76 dBc/Hz at the Q output, 28 GHz (-148.05 to -149.17 elsewhere, each at Q and 28 GHz) | fast_cold | noise | met (estimate) |
| Power with the LO at 33 GHz (power) | at most 50 mW | 49.3 mW | typical | chain | met |
| TIA phase margin (tia_phase_margin) | at least 45 deg | 73.9 deg (83.7 to 101.5 elsewhere) | slow_cold | tia | met |
| Model against transistors (model_agreement) | at most 0.3 deg | 0.194 deg (0.051 to 0.115 deg elsewhere) | slow_hot | model | met |
| IRR over the band, stretch | at least 40 dB | 37.5 dB | slow_hot | chain | printed only |
| Noise floor, stretch | at most -152 dBc/Hz | -146.76 dBc/Hz | fast_cold | noise | printed only |

Pre-trim and review figures from the same `signoff sim` run of the chain bench:

| Figure | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| trimmed code (readings taken) | 16 (4) | 16 (4) | 16 (4) | 15 (4) | 15 (4) |
| pre-trim phase error at 33 GHz, code 15 (deg) | -0.03 | -0.10 | -0.10 | +0.14 | +0.14 |
| in-situ detector zero at the trim conditions (deg) | +0.13 | +0.06 | +0.06 | +0.11 | +0.11 |
| phase at the trimmed code, trim conditions (deg) | +0.25 | +0.18 | +0.18 | +0.13 | +0.13 |
| worst phase error over the band after trim (deg) | 0.32 | 0.40 | 0.17 | 0.65 | 0.62 |
| worst amplitude error at the LO buffer bases (dB) | 0.80 | 0.79 | 0.79 | 0.81 | 0.63 |
| least LO buffer base amplitude (mV peak differential) | 114 | 96 | 107 | 130 | 120 |
| compression at 38 GHz, pre-stage x output stage | 1.92 x 3.80 | 1.85 x 3.81 | 1.51 x 2.26 | 1.97 x 4.10 | 2.99 x 6.92 |
| largest HBT Vbc with swing (V) | 0.25 | 0.25 | 0.24 | 0.25 | 0.31 |
| largest mixer quad Vbc with swing (V) | -0.25 | -0.30 | -0.36 | -0.20 | -0.17 |
| detector gain near the zero (mV per degree) | 14.9 | 14.8 | 14.8 | 14.3 | 14.3 |
| largest reading settling, all readings (LSB, deg) | 0.096, 0.029 | 0.31, 0.094 | 0.31, 0.094 | 0.031, 0.009 | 0.031, 0.009 |
| reading settling, two readings nearest the zero (deg) | 0.015 | 0.045 | 0.045 | 0.009 | 0.009 |
| least MOS Vds - Vdsat at the corner's conditions (mV) | 120 | 74 | 105 | 68 | 136 |
| supply power (mW) | 49.3 | 45.3 | 45.3 | 53.8 | 53.4 |

Trim runs at 27 C and 2.5 V at the corner's process, so the slow corners share one trim, as do the fast ones. Power is a row at typical only. A reading's settling is its change against the 0.25 ns before its window, and an LSB is the span from code 0 to code 31 over 31.

The 20-sample mc run at typical measured a pre-trim phase error (code 15, 33 GHz, at the outputs) of 1.41 degrees rms, with a sigma of 1.45 degrees (the sample standard deviation), and up to 3.23 degrees. The benches place the mixer quads ahead of the macro (Design failures, section Detector and TIA, "Mismatch samples follow the instance set"), and the LO buffer change keeps the instance count, so a sample number names the same die as in the CI run at commit a94c14a. The range of about -3.9 to +3.9 degrees about code 15 covers the samples with at least 4 codes to spare. After trim the worst sample is set by amplitude error and the next by the detector zero. Sample 10 trims to within 0.11 degree of quadrature and reads 34.8 dB, because its outputs keep 0.32 dB of I/Q amplitude error, while sample 4, whose zero lies 1.77 degrees from quadrature, reads 35.9 dB with 0.05 dB. Over the 20 samples the amplitude error after trim has a sigma of 0.13 dB (mean -0.03 dB), and mc prints it for every sample (amp_err_db).

## Blocks

| Block | Circuit | Current at typical |
|---|---|---|
| caequad_bias | sg13_hv_pmos mirror of the 100 uA reference into every block, and vcm (an HBT Vbe plus 0.6 V on rppd, about 1.35 V) for the PPF and the LO buffer bases | about 0.7 mA |
| caequad_inbuf | cascode npn13G2 pair with 50 ohm rppd emitter degeneration, 100 ohm rppd termination, AC-coupled in and out, tank coil at the top level | about 6.0 mA |
| caequad_ppf | two-stage RC-CR filter of rsil and cap_cmim (first stage fed RC-CR fashion, second stage staggered) and four 5-bit banks of the trim unit caequad_ppf_unit, drawn as one array per bit and bank, the Q banks on the code pins and the I banks tied at code 15, the middle of the range; each unit is a 1.15 um cap_cmim in series with a 3.5 kohm rppd that a 9 um sg13_hv_nmos switch bridges, so a step turns the Q phase at nearly constant amplitude | none |
| caequad_lobuf (x2) | pre-stage pair of five emitters a side (one of its four instances is Nx=2) with rsil loads, whose +3100 ppm/K holds the pre-stage gain over temperature, under a common-mode drop resistor and a 267 ohm rppd tail from vcm less a Vbe; cascode output pair with a 350 ohm de-Q resistor across the coils and a 50 ohm rsil between its tail and a mirror, which carries 0.12 V of rppd source degeneration like its reference so that the I and Q tails match; every HBT on an LO node is four instances | about 2.0 + 3.0 mA each |
| caequad_pd | two Gilbert multipliers with swapped ports and summed collectors, four instances per device; quad drive delayed by 330 ohm wide rppd strips, 200 ohm rppd in each tail and 19 fF at each transconductor base keep the LO outputs' 2f common mode out of the zero | about 1.35 mA |
| caequad_tia | matched sg13_hv_pmos sources feed the detector collectors; sg13_hv_pmos common-gate devices boosted by an NPN pair carry the difference into 1.5 kohm rppd loads, which return to a shift node that a PMOS source follower holds a fixed rppd drop below vcc; 64 npn13G2 emitter followers a side at 300 uA drive the pins, which moves the output pole from about 200 to 590 MHz with the ADC's 0.5 pF | about 2.3 mA |

Every leaf cell is an xschem schematic drawn with wires, the signal path from left to right and the differential halves mirrored, with the reason for each size beside its device. When caequad_bias, caequad_inbuf, caequad_lobuf and caequad_tia were redrawn that way, their netlists were compared line by line before and after, sorted and in order, and matched, apart from the TIA's new output stage, whose devices were appended after the existing ones.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc, gnd | supply | 2.38 to 2.63 V | one supply |
| lo_p, lo_n | input | 0 dBm available from 100 ohm differential | each pin has 50 ohm rppd to gnd (100 ohm differential termination) and a 14 um cap_cmim (about 0.3 pF) to its base of the input pair, so the pins sit at 0 V DC and the source must not force a DC level |
| ibias | input | 100 uA drawn out of the pin by the bench | gate and drain of the bias cell's sg13_hv_pmos diode, which every block's mirror copies |
| code4 to code0 | input | 0 or vcc, static | gates of the Q banks' 9 um sg13_hv_nmos trim switches (2 on code0, 32 on code4), with no DC current; binary, code4 is the MSB, code 15 is the balanced filter |
| i_p, i_n, q_p, q_n | output | at least 250 mV peak differential per phase | collectors of the LO buffer's cascode output devices with a 350 ohm rppd de-Q resistor across each pair, returned to vcc through 310 pH coils at the top level, and tapped by the detector; i_p - i_n leads q_p - q_n by 90 degrees (I = cos, Q = sin) |
| pd_p, pd_n | output | differential DC, about 4.4 mV per code near the zero | emitters of the TIA's output followers, a Vbe below its 1.5 kohm rppd loads; to the transceiver's monitor ADC, 0.5 pF per pin |

The outputs sit at vcc, so the mixer's switching quad must be AC-coupled and bias its own bases at least 0.3 V below its collectors at every corner, as the benches' quad does (0.7 V below its supply through rppd, collectors 0.2 V below). A quad whose bases sit at vcc runs in soft saturation, which inflates its capacitance and its mismatch on the LO nodes.

The coils (spice/coil.spice) sit at the top level, outside the drawn core: one on each input buffer collector (250 pH), one on each PPF output returned to vcm (200 pH, which tunes out the LO buffer base, a bank and the core's extracted wiring) and one on each LO output (310 pH). Each is an inductor with a series resistor that gives Q = 10 at 33 GHz.

## Trim at test

The tester procedure is `caequad/tester.py`. It reads the detector voltage (in the benches, the mean of pd_p - pd_n over whole LO periods from 1.5 to 1.75 ns after the code pins change, with the LO running) at codes 0 and 31 first, and fails when both readings have the same sign, when they differ by less than 20 mV (no LO or a dead detector), or when a reading is not a finite real number (NaN, an infinity or no number at all; numpy scalars of any width are accepted). It then closes in on the sign change by secant steps, each held close enough to the middle of the bracket that a bisection could still finish, so it never takes more than 8 readings in all. A step rounds the estimated zero toward the wider part of the bracket, and goes half a code further where that part spans more than 20 codes, because the reading bends over the code and the chord between the ends overshoots the zero by up to a code. A typical die trims in 4 or 5 readings. It returns the code whose reading has the least magnitude. Trim runs once at 27 C and 2.5 V, and the code is held afterwards across supply and temperature.

## Using it

You need the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45, xschem, Magic, OpenVAF, a Python in `$PYTHON_EXE` with the klayout module (for the kit's PCells), Python 3.11 with numpy, scipy, pytest and matplotlib, and the sign-off command `signoff`, which the project needs and does not contain. Every target that builds or simulates first checks these tools and names any that is missing, and installs numpy, scipy, pytest and matplotlib from PyPI when they are absent.

You will mostly use two commands. `make run` is the main job. It builds what it needs, trims the typical die through the tester procedure and evaluates it over the band, with the chain bench's progress on the terminal (one line per reading and per frequency), and ends with signoff's summary of the run. It exits non-zero when the bench fails or a row is missed. With the present chain bench it takes about 20 CPU-minutes on one core (1,216 CPU-seconds for the bench and 21 minutes of wall time in a fresh clone at commit 48de023 with an empty HOME, on a shared machine, before the LO buffer change). The `signoff sim` run of the chain bench at typical on the tree of commit 2722515 took 973 CPU-seconds. `make test` runs the tests as CI does, and `.ci/run` calls it. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make run` | builds the netlists, the layout and the model, then runs the chain bench at typical into build/run and follows its log |
| `make test` | the unit tests, then `signoff run` on every configuration in signoff/ |
| `make` | checks the tools, netlists the xschem leaf cells into build/xschem, draws the PPF core into build/layout/caequad_ppf.gds and compiles the model into build/model/caequad.osdi |
| `make deps` | checks the tools and installs the Python packages |
| `make netlists`, `make layout`, `make model` | one of the three builds that `make` does |
| `make unit` | the unit tests alone |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make crossed` | the trim, noise, tia, tia_step and lobuf_match benches at the six crossed corners of benches/crossed.toml into build/crossed (see Crossed corners) |
| `make input-level` | the input-level deck at fast_hot and slow_cold at -3, 0, +3 and +6 dBm into build/input_level (see Input level) |
| `make evm` | prints the image-limited EVM of a 64-QAM link over 28 to 38 GHz at every corner from the model fits and the mismatch run of a finished `signoff run` (too long for CI) |
| `make plots RUN=folder` | draws the datasheet's plots into doc/ from a finished `signoff run` of signoff/caequad.toml |
| `make clean` | removes build/ |

`make crossed` and `make input-level` run two simulations at a time, and `signoff sim` prints each run's figures and writes its table to spec/table.md in the run folder. Set `JOBS=1` for one at a time, and `LO_DBM=...` for other input levels. Both stay out of CI. `.ci/run` checks the tools, installs the Python packages, prints the open items and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: caequad_bias, caequad_inbuf, caequad_ppf (with its trim unit caequad_ppf_unit), caequad_lobuf, caequad_pd, caequad_tia |
| spice/ | the hand-written top level (caequad) and the coil model |
| benches/ | plain ngspice decks (trim, ppf, noise, tia, lobuf_match, input_level), the bench loads (mixer quad) and the configuration of the crossed corners and the input-level sweep, which CI does not run |
| caequad/ | tester procedure, LO measurements, the ngspice pipe-mode driver, the command benches chain, mc (chain --mc) and model, the EVM estimate and the datasheet plots |
| model/ | the Verilog-A model of the macro |
| layout/ | the Magic script of the PPF core, the kit PCells it reads, and the script that draws its picture |
| signoff/ | the sign-off configurations (caequad, ppf), the locked limits and the pending list |
| tests/ | unit tests of the tester procedure, the measurements and the noise testbench's arithmetic (run on linear stand-ins), own cases and the planted faults |
| doc/ | datasheet, design review table, design failures and the plots |

## Benches

| Bench | Kind | What it does |
|---|---|---|
| chain | command | Whole macro with its coils, two mixer quads and the ADC load, the PPF core extracted from its layout. The LO starts at code 15 at 27 C and 2.5 V at the corner's process, and the pre-trim error is read 0.6 to 1.0 ns later. The tester procedure then trims the die in the same transient: for each reading the code pins change through the tester's 100 ohm drivers with the LO running, and pd_p - pd_n is averaged over whole LO periods from 1.5 to 1.75 ns after the change. The band (28, 30, 32, 33, 34, 36 and 38 GHz) is then evaluated at the corner's supply and temperature with the code held, each frequency from its own operating point. Trim and evaluation share one ngspice process and one mismatch draw, the temperature is set and checked before every analysis, and the first operating point is repeated at the end. It also prints the in-situ detector zero and the trimmed phase at the trim conditions, the settling of each reading (its change against the 0.25 ns before its window, in LSB and in degrees, the largest of all readings and of the two nearest the zero), the compression of each LO buffer stage and the mixer quads' worst Vbc. |
| mc | command | The same trim for the 20 mismatch samples. The trimmed code's own reading window gives the IRR, the amplitude error (amp_err_db) and the phase at 33 GHz, and the in-situ zero between the trim's last two readings is the detector_zero figure. |
| trim | deck | AC at the bias point over codes 0 to 31, phase at the LO buffer bases; prints the largest step at 33 GHz (the row) and at 28 and 38 GHz. |
| ppf | deck (signoff/ppf.toml) | The PPF core alone between the real input buffer with its coils and the two LO buffers with the PPF output coils and mixer quads; the largest Q trim step at 33 GHz over codes 0 to 31, on the extracted core. |
| noise | deck | .noise at the bias point at the chain's seven band points, each carrier from its own 1 ns transient. Each contribution is referred to the carrier at its own node (input buffer and PPF at the LO buffer base, the LO buffer at its output), so the limiting buffers' small-signal gain does not inflate the upstream part. It prints each output at each point and, as the row's figure, the worst of both outputs over the band with its frequency (floor_est_ghz). The figure is an estimate. |
| tia | deck | Loop gain of the TIA's local feedback by Middlebrook's double injection. |
| tia_step | deck | The bias cell, the detector with its LO pins at DC and the TIA with the ADC load, driven by a differential current step of 25 uA a side (about 150 mV at the pins, the full trim span). It prints the largest error from 1.5 ns after each step on (settle_mv) and the overshoot. No row reads it, so `signoff run` leaves it out; `signoff sim signoff/caequad.toml tia_step` and `make crossed` run it. |
| lobuf_match | deck | The two LO buffers alone, driven from equal sources on vcm behind 200 ohm with the PPF output coils, loaded by their coils and mixer quads. It prints the I/Q amplitude error at the outputs, the interstage node and the bases, the compression, and the mismatch of the two output tails, for mismatch runs of the buffers alone (`signoff sim ... lobuf_match --samples 20`). No row reads it. |
| model | command | Fits the Verilog-A model at the corner's supply and temperature from block runs of the same corner (AC of the whole macro at nine codes from 28 to 38 GHz for the filter, a bench of the two LO buffers with their loads for compression, AM-PM and pull, the buffers' own phase shift in the macro at code 16, and two in-context detector readings for gain and zero), runs the compiled model in ngspice, and compares its phase error with the whole macro at codes 0, 8, 16, 24 and 31 at 33 GHz. The whole-macro points come from one transient whose code pins change with the LO running, 1.0 ns a code and 1.75 ns for the two detector codes. It prints the largest difference as agree_deg and fails on a reversed phase order. |
| input_level | deck (benches/crossed.toml) | The input buffer with its tank coils, the extracted PPF core with its output coils and the two LO buffers with their coils and mixer quads, driven at 33 GHz from 100 ohm differential with the available LO power as parameter lo_dbm, at code 15. After 1 ns it prints the largest base-collector voltage of the input pair and the differential amplitude at the PPF input over the last 16 periods. No row reads it. |

## Layout

The PPF core with its four banks is the one drawn block, written by `layout/caequad_ppf.tcl` in Magic from the kit's KLayout PCells (`make layout`). The four quadrants are mirrored about both axes (I+ upper left, Q- upper right, I- lower right, Q+ lower left). Every quadrant carries the same link box, crossed in the Q quadrants and straight (the dummy) in the I quadrants, so that every phase sees the same wiring, and the MSB rows sit in the same place in every bank. A grounded TopMetal1 shield runs on the vertical axis between the output spines. Without it the extracted core sat 2.8 to 3.4 degrees from quadrature at code 16. Extraction gives capacitance only, so the symmetry and the dummy crossing are reported here, not credited.

![PPF core](doc/caequad_ppf_layout.png)

The core is 96 by 179.1 um (17,194 um2). Each of the four outputs carries 34.3 fF of extracted wiring, equal on all four, and the largest coupling between two phases is 0.015 fF. The first-stage nodes carry 13.1 fF (first_0, first_180) and 12.0 fF (first_90, first_270). DRC (KLayout, one thread) and LVS (netgen) pass, and LVS catches the layout fault, in `signoff run signoff/ppf.toml` at commit 25dafe3 in a fresh clone with an empty HOME, which ended in SIGNOFF PASS. The wiring figures above come from the extraction of the CI run at commit e7e7d85, with the same layout script.

## Open items

`signoff/pending` lists every row not met and every part not built yet, with the best figure so far, and CI prints it. One row is missed, detector_zero (see Results and doc/failures.md), with three recorded attempts in doc/failures.md. Its planted fault is judged by row function_typ instead (see Planted faults), and the trim step at one crossed corner is listed too (see Crossed corners). trim_range_mismatch is met on the 20 seeds, with 4 codes to spare at the worst sample, and the range still covers less than 3.5 sigma of the pre-trim spread. The macro has no on-chip logic, so it has no OpenROAD flow, no logic bench and no logic fault.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

| Fault | Patch | Where | Caught by |
|---|---|---|---|
| ppf_msb_count | the MSB of every trim bank built to the bit-3 count (8 units, not 16), in the schematic and the layout script alike | circuit and layout | row trim_step, on the extracted core |
| ppf_msb_count_model | the same patch, judged by the model | circuit and layout | row model_agreement, whose fit cannot give the MSB eight units with binary weights |
| pd_unswapped | detector multiplier B wired like multiplier A (ports not swapped) | circuit | row function_typ, because the zero moves out of the trim range (see below) |
| layout_q_unit | the LSB unit of the Q+ bank placed in the Q- bank | layout (signoff/ppf.toml) | LVS |

In the CI run at commit b6ef2be, signoff caught ppf_msb_count (trim_step 1.88 to 2.42 deg at the five corners) and pd_unswapped. With pd_unswapped the chain bench at typical read -189.9 mV at code 0 and -48.8 mV at code 31. Both ends have the same sign, so the tester failed, the chain bench held code 31 and read 11.9 dB at 33 GHz against 34 (function_typ missed, 739 CPU-seconds). The in-situ zero extrapolates to +16.1 degrees, near code 41. The unswapped detector also loads I with two quads and Q with two transconductors, which leaves 4.0 dB of amplitude error at 33 GHz. The same run read model_agreement 1.40 to 1.48 deg with ppf_msb_count_model at four corners, but the model bench stopped at fast_cold, so the fault was not counted (doc/failures.md, "Model fault without a figure at fast_cold"). After the fix at commit 25dafe3 the faulted model runs of `signoff run signoff/caequad.toml --only faults` read 1.23 to 1.48 deg at all five corners, against 0.3 deg. That run was stopped while it re-ran the clean spec check (the mismatch run) for its comparison, so signoff's verdict on the fault was not seen.

## Crossed corners

Six crossings outside the locked five are defined in benches/crossed.toml, which includes signoff/caequad.toml and adds them as corners. It sits outside signoff/, so CI does not run it. `make crossed` runs the trim, noise, tia, tia_step and lobuf_match benches at each crossing in one `signoff sim benches/crossed.toml` with the PPF core extracted. `signoff sim` exits non-zero when a row is missed at a crossing, so today the target ends with an error, because trim_step is missed at fast_devices_slow_rc_hot.

| Crossing | MOS | HBT | res, cap | vdd (V) | temp (C) |
|---|---|---|---|---|---|
| slow_cold_high_vdd | ss | wcs | wcs | 2.63 | -40 |
| fast_hot_low_vdd | ff | bcs | bcs | 2.38 | 85 |
| slow_devices_fast_rc_cold | ss | wcs | bcs | 2.38 | -40 |
| slow_devices_fast_rc_hot | ss | wcs | bcs | 2.38 | 85 |
| fast_devices_slow_rc_cold | ff | bcs | wcs | 2.63 | -40 |
| fast_devices_slow_rc_hot | ff | bcs | wcs | 2.63 | 85 |

The trim, noise and lobuf_match figures below come from `signoff sim benches/crossed.toml trim noise lobuf_match` at the six crossings on the tree of commit 6451777, whose circuits are those of the final CI run, on the extracted PPF core. The noise estimate is the worst of both outputs over the band, which is the Q output at 28 GHz at every crossing. The TIA figures come from `make crossed` at commit df0a98b. The tia and tia_step decks hold no LO buffer, so the LO buffer change at commit 2722515 leaves them as they were.

| Crossing | trim step (deg), at most 0.35 | noise estimate (dBc/Hz), at most -146 | TIA phase margin (deg), at least 45 | TIA full-span step, error 1.5 ns later (mV) | LO buffer swing (mV), equal drive | LO buffer amplitude error (dB), equal drive |
|---|---|---|---|---|---|---|
| slow_cold_high_vdd | 0.309 | -148.55 | 75.1 | 0.32 | 384 | 0.017 |
| fast_hot_low_vdd | 0.281 | -148.03 | 101.7 | 0.57 | 331 | 0.020 |
| slow_devices_fast_rc_cold | 0.241 | -148.25 | 88.1 | 0.40 | 344 | 0.013 |
| slow_devices_fast_rc_hot | 0.258 | -148.93 | 109.0 | 3.03 | 306 | 0.004 |
| fast_devices_slow_rc_cold | 0.322 | -146.96 | 71.7 | 0.32 | 384 | 0.034 |
| fast_devices_slow_rc_hot | 0.366 (missed) | -148.29 | 86.2 | 1.04 | 360 | 0.023 |

The trim step misses once, at fast_devices_slow_rc_hot, where fast switches meet the highest filter RC. It read 0.375 deg there before the LO buffer change. That case stays listed in signoff/pending. The noise estimate keeps 0.96 dB of margin at fast_devices_slow_rc_cold, its worst crossing. The TIA step (tia_step deck, 150 mV differential from the detector's current) settles within 0.32 to 1.04 mV at five crossings, but at slow_devices_fast_rc_hot it is still 3.0 mV (about 0.2 degree) off 1.5 ns later with only 0.25 mV of overshoot, so there the reading creeps toward its final value. Readings are taken only at the trim conditions (27 C and 2.5 V), so a trimmed die never reads its detector there, and no row reads that deck. The LO buffer figures come from lobuf_match, which drives the buffers from equal sources of about 120 mV and is not the swing row's bench. chain does not run at the crossings, because one chain run costs 15 to 18 CPU-minutes (886 to 1057 CPU-seconds in the `signoff sim` run at commit 2722515), so no figure after trim is given for them.

## Input level

The input_level deck (see Benches) sweeps the available LO power at 33 GHz and code 15. It sits in benches/crossed.toml, because `signoff sim` runs only the benches that a configuration lists, and no row reads it. These figures come from `signoff sim benches/crossed.toml input_level --corner fast_hot,slow_cold --at lo_dbm=-3,0,3,6`, the sweep that `make input-level` runs, on the tree of commit f04b277 with the extracted PPF core. The sweep at commit 48de023, before the LO buffer change, gave the same figures within 1 mV.

| LO power (dBm) | fast_hot: input pair Vbc (V) | fast_hot: PPF input (mV) | slow_cold: input pair Vbc (V) | slow_cold: PPF input (mV) |
|---|---|---|---|---|
| -3 | 0.180 | 319 | 0.173 | 263 |
| 0 | 0.247 | 436 | 0.248 | 356 |
| +3 | 0.340 | 564 | 0.351 | 441 |
| +6 | 0.465 | 669 | 0.492 | 511 |

Vbc is the largest base-collector voltage of either input pair device over the last 16 periods of 1 ns, and the PPF input is the peak differential amplitude of the fundamental there. At 0 dBm both corners reach 0.25 V, and each 3 dB step above that adds about 0.1 V (0.34 to 0.35 V at +3 dBm, 0.47 to 0.49 V at +6 dBm). Between +3 and +6 dBm the PPF input grows by only 1.5 dB at fast_hot and 1.3 dB at slow_cold, so the input buffer compresses there. Each point took 143 to 183 CPU-seconds in the sweep at commit 48de023, 22.1 CPU-minutes for the eight.

## CPU time

The budget is set in simulated time: a reading settled 1.5 ns after a code change, chain at most 25 ns a corner, mc at most 15 ns a sample and model at most 12 ns a corner. Every command bench prints its CPU time (`cpu_s`, with the ngspice processes) and its simulated time (`sim_ns`), and chain and mc split the CPU time of their ngspice process into steps. The whole-macro benches solve with KLU, which runs the extracted core 2.5 times faster than ngspice's default solver, at a relative tolerance of 1e-4. The figures below come from the `signoff sim` runs of chain, mc and model on the tree of commit 2722515 on this 8-core machine, which the runs of the other benches shared:

| Bench | Simulated time per run | CPU time per run | CPU time in all |
|---|---|---|---|
| chain | 15.0 ns (1.0 start-up, 4 readings of 1.75 ns, 7 band points of 1.0 ns) | 886 to 1057 s | 80 CPU-minutes for 5 corners |
| mc | 8.0 to 9.75 ns, 9.05 on average (4.6 readings) | 432 to 602 s, 528 on average | 176 CPU-minutes for 20 samples |
| model | 9.5 ns (6.5 ns of the whole macro in one transient, 3 ns of the LO buffer bench) | 449 to 636 s | 48 CPU-minutes for 5 corners |

| Step of the chain and mc runs (ngspice CPU time) | chain, mean | mc, mean |
|---|---|---|
| parse | 2.5 s | 3.0 s |
| operating point | 7.1 s | 13.0 s |
| LO start-up to the pre-trim window, 1.0 ns | 53.3 s | 55.6 s |
| one reading, 1.75 ns | 94.8 s | 96.0 s |
| band, 7 points of 1.0 ns, each with its own operating point | 509 s | none |
| repeated operating point | 7.8 s | 12.8 s |

The noise testbench runs seven 1 ns transients of the whole macro a corner, and each of its five runs took 7 to 9.5 minutes of wall time on one core in the CI run at commit b6ef2be, which took 87 minutes of wall time and 439 CPU-minutes in all. A simulated nanosecond of the whole macro cost 49 to 63 CPU-seconds in these runs. It cost 47 to 52 in the CI run at commit a94c14a, with the machine fully loaded, and about 29 in the earlier CI runs. A reading that re-parsed the circuit and restarted the LO used 3.5 ns and a fresh operating point. It now uses 1.75 ns with neither, and a mismatch sample takes 9.05 ns where the old flow would take about 18.1 ns in mc (4.6 readings of 3.5 ns and two transients of 1.0 ns) and a pdzero run on top.
