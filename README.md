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

Every figure below is from the schematic (transistors and the kit's passives, with estimated wire loads, coils as lumped models with Q = 10). Nothing is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built yet. RESULTS_TABLE

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vcc, gnd | supply | 2.38 to 2.63 V | one supply |
| lo_p, lo_n | input | 0 dBm available from 100 ohm differential | 100 ohm on-chip termination, AC-coupled inside |
| ibias | input | 100 uA drawn out of the pin by the bench | reference current for every block |
| code4 to code0 | input | 0 or vcc, static | Q trim, binary, code4 is the MSB, code 16 is the balanced filter |
| i_p, i_n, q_p, q_n | output | at least 250 mV peak differential per phase | DC-coupled to a mixer switching quad; i_p - i_n leads q_p - q_n by 90 degrees (I = cos, Q = sin) |
| pd_p, pd_n | output | differential DC, about 5 mV per code near the zero | to the transceiver's monitor ADC, 0.5 pF per pin |

The coils (spice/coil.spice) sit at the top level, outside the core: one on each input buffer collector and one on each LO output, each an inductor with a series resistor that gives Q = 10 at 33 GHz.

## Trim at test

The tester procedure is `caequad/tester.py`. It reads the detector voltage (the mean of pd_p - pd_n over whole LO periods after 3 ns) at codes 0 and 31 first, and fails when both readings have the same sign, when they differ by less than 20 mV (no LO or a dead detector), or when a reading is not a finite number. It then bisects on the sign of the reading, with at most 8 readings in all, and returns the code whose reading has the least magnitude. Trim runs once at 27 C and 2.5 V, and the code is held afterwards across supply and temperature.

## Using it

You need the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`, ngspice 45, xschem, Python 3.11 with numpy and scipy (scipy comes from PyPI), and the sign-off command `signoff`, which the project needs and does not contain. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells into build/xschem |
| `make run` | trims the typical die through the tester procedure and prints its table (the chain bench at the typical corner) |
| `make test` | runs the unit tests, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Python packages, prints the open items and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: caequad_bias, caequad_inbuf, caequad_ppf, caequad_lobuf, caequad_pd, caequad_tia |
| spice/ | the hand-written top level (caequad) and the coil model |
| benches/ | plain ngspice decks (trim, noise, tia) and the bench loads (mixer quad) |
| caequad/ | tester procedure, LO measurements, ngspice session, and the command benches chain, mc (chain --mc) and pdzero |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the tester procedure and the measurements |
| doc/ | design review table and design failures |

## Benches

| Bench | Kind | What it does |
|---|---|---|
| chain | command | Whole macro with its coils, two mixer quads and the ADC load. Trims at 27 C and 2.5 V at the corner's process, then evaluates 28, 30, 32, 33, 34, 36 and 38 GHz at the corner's supply and temperature with the code held. Trim and evaluation share one ngspice process and one mismatch draw; the temperature is set and checked before every analysis, and the first operating point is repeated at the end. |
| mc | command | The same flow at 33 GHz for the 20 mismatch samples. |
| pdzero | command | LO buffers driven in quadrature at 90 +- 2 degrees through the PPF's output impedance, detector and TIA; the zero is interpolated in the phase measured at the detector pins. |
| trim | deck | AC at the bias point over codes 0 to 31, phase at the LO buffer bases. |
| noise | deck | .noise at the bias point at 33 GHz. Each contribution is referred to the carrier at its own node (input buffer and PPF at the LO buffer base, the LO buffer at its output), so the limiting buffers' small-signal gain does not inflate the upstream part. The figure is an estimate. |
| tia | deck | Loop gain of the TIA's local feedback by Middlebrook's double injection. |

## Open items

`signoff/pending` lists every row not met and every part not built yet, with the best figure so far. CI prints it. OPEN_ITEMS

## CPU time

CPU_TIME
