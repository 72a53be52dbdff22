Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was worked as a concrete case by hand. The table gives the failing case, its severity, the
fix taken into the design, and the test or run in this project that covers it. A second reading of the plan
against the specification added R12 and R13. The first cut was then read against its own measured results,
which added R14 to R21. The built macro was read against its netlists, benches and recorded results, which
added R22 to R29, and the revision made from those findings was worked once more by hand, which added R30 to
R34. Evaluating the noise estimate over the band added R35. Where a finding is still open, the last column names the run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A 10 pF tester load on the TIA gives a 50 ns time constant, so a 3 ns reading captures 6 percent of the step.
     - pd_p and pd_n drive the monitor ADC (0.5 pF per pin) and the TIA output pole sits above 200 MHz. A reading is the mean over whole LO periods after 3 ns.
     - chain and pdzero print ``settle_lsb``
   * - R2
     - serious
     - An unfolded TIA needs about 2.84 V at slow_cold, and its output resistors would carry the detector's DC.
     - Folded TIA with matched current sources feeding the detector collectors and sg13_hv_pmos common-gate devices carrying only the difference.
     - row tia_phase_margin; chain prints ``vbc_max_v`` at slow_cold
   * - R3
     - serious
     - Detector zero sigma near 0.5 degree from the kit's per-instance HBT area mismatch and DC-path mismatch.
     - Quads and transconductors of at least four instances, DC path matched to 0.15 percent, polarity pin as a fallback.
     - row detector_zero (pdzero, 20 seeds)
   * - R4
     - serious
     - The loaded PPF loses 7.5 to 11 dB, not under 4 dB.
     - LSB of two minimum cap_cmim in series, light LO buffer pre-stage, at least 0.6 V into the PPF and 120 mV at the LO buffer base.
     - chain prints ``base_min_mv``; row swing
   * - R5
     - serious
     - One limiting pair compresses the amplitude error only 2.3 to 3.4 times.
     - Two limiting stages per LO buffer, at least 20 times compression at slow_hot and 38 GHz.
     - row amp_imbalance; chain prints ``amp_err_base_db`` and ``amp_err_db``
   * - R6
     - serious
     - Deterministic phase terms added in RSS hide a 33.6 dB worst case.
     - Deterministic terms added linearly, random terms in RSS, tighter AM-PM and drift budgets.
     - row irr_band; chain prints the phase error per frequency
   * - R7
     - serious
     - Pre-trim sigma of 1.3 to 1.8 degrees clips the trim at code 31.
     - LSB of 0.30 to 0.32 degree, HBTs on LO nodes of at least four instances, detector zero counted in the range.
     - rows trim_range_mismatch and trim_step; mc prints ``pretrim_deg``
   * - R8
     - serious
     - A planted layout fault of one LSB unit a grid step wider stays inside netgen's tolerance.
     - The layout fault is topological: one Q+ bank unit wired to Q-.
     - fault layout_q_unit in signoff/ppf.toml, which LVS must fail
   * - R9
     - serious
     - ``.noise`` at the bias point gives upstream noise the buffers' small-signal gain, so the estimate reads about -141 dBc/Hz.
     - Each contribution is referred to the carrier at its own node.
     - row noise_floor_est; the noise bench prints both terms
   * - R10
     - moderate
     - Trim and evaluation could see different mismatch draws, or trim could run at the wrong temperature after a reset.
     - One ngspice process per sample, the temperature set and checked before every analysis, and the first operating point repeated at the end.
     - chain and mc exit non-zero when the operating point moved or an analysis ran at another temperature
   * - R11
     - moderate
     - The CPU budget left out the model bench and the fault reruns.
     - Every bench prints ``cpu_s``; the CI wall time is recorded in the README.
     - README, section CPU time
   * - R12
     - serious
     - No run simulates the extracted PPF, so the IRR and swing rows would pass on the schematic while 17 fF of extra wiring on the Q phases uses up half the trim range.
     - The drawn PPF core gets a configuration of kind analog with DRC and LVS, and chain reads its extracted netlist for the IRR and swing rows, failing when that netlist is missing.
     - signoff/ppf.toml (DRC, LVS, row ppf_trim_step on the extracted core); chain, mc, pdzero and trim simulate the extracted core
   * - R13
     - serious
     - The phase order of I and Q was never fixed, and a detector zero at either +90 or -90 degrees satisfies every row.
     - i_p - i_n leads q_p - q_n by 90 degrees. The chain and mismatch benches use the signed phase and fail on the reversed order. The model bench must do the same.
     - ``tests/test_measure.py`` and ``tests/test_model.py`` (reversed order fails); chain, mc and model
   * - R14
     - serious
     - In the whole macro the detector's zero sat about 0.7 degree from quadrature, so trim took the typical die from -0.32 to +0.71 degree, while the detector bench, driven by equal-amplitude ideal sources, put the mean zero at -0.09 degree. The swapped-port sum cancels port skew only for equal I and Q amplitudes.
     - The detector zero is measured in the macro's own context: the whole macro at two codes around the zero, with the output phase from the same transients. The mechanism is removed in the detector rather than calibrated.
     - row detector_zero (pdzero in context); chain prints the in-situ zero and the post-trim phase at the trim conditions
   * - R15
     - serious
     - The bench's mixer quads had their bases at vcc and their collectors 0.2 V lower, so they ran in soft saturation, which inflated their capacitance and its mismatch, the largest part of the 2.45 degree pre-trim sigma.
     - The quads are AC-coupled from the LO outputs and bias their own bases 0.7 V below their supply, as a mixer would. They keep their mismatch.
     - chain and mc print the quads' worst Vbc
   * - R16
     - serious
     - The nominal die trimmed four codes off centre, leaving +2.4 and -5.0 degrees of range, so 4 of 20 seeds fell outside.
     - Re-centre the nominal trim (the I banks sit at code 15, the middle of the range) and hold the step near one value at every corner, so that 31 steps span about +-5 degrees. The pre-trim sigma must fall to about 1.5 degrees.
     - rows trim_range and trim_range_mismatch; mc prints ``pretrim_deg`` and the trimmed code
   * - R17
     - serious
     - A coil at each PPF output recovers about 4.5 dB of gain, but with the first-cut bank it more than doubles the trim step and spreads it over corners and over the band.
     - The bank unit shrinks to about 0.45 of the first cut's, no range is credited to the coil, and the step is printed at 28, 33 and 38 GHz at every corner.
     - rows trim_step and ppf_trim_step; trim prints the step at 28 and 38 GHz
   * - R18
     - serious
     - The LO buffer compressed the amplitude error only 1.6 times at slow_hot and 38 GHz, one tanh stage's worth, because the output stage's tail was grounded at 2f by the mirror's capacitance.
     - The output stage gets its tail impedance back at 2f, and the chain prints the compression of each stage.
     - rows amp_imbalance, irr_band and swing; chain prints the compression per stage
   * - R19
     - serious
     - More detector instances, a cascoded transconductor or DC-coupled quads do not fit the supply or the power: 36 instances per device starve every instance, a cascode leaves the tail no headroom at slow_cold, and DC-coupled quads saturate.
     - Act on the mechanism. The quad port sat behind 225 ohm at omega R C of about 2, where its phase moves 0.48 degree per fF, so a capacitive divider on both ports turns area mismatch into amplitude error instead.
     - row detector_zero (20 seeds)
   * - R20
     - moderate
     - A lower output node resistance cuts the mixer's share of the pre-trim spread but costs swing, and 0.6 of the first cut's resistance needs 51 to 53 mW.
     - The quad bias (R15) is fixed first and power is found elsewhere before swing is traded.
     - rows power and swing; mc prints ``pretrim_deg``
   * - R21
     - moderate
     - The noise estimate passed by 0.2 dB at fast_cold, and a coil at the PPF output adds about 0.5 dB to the filter's part. The detector bench's fixed PPF stand-in stops matching once the coil is added.
     - The noise deck is rerun at every corner after the gain change, and the detector bench drives the whole macro, so no stand-in is left.
     - row noise_floor_est
   * - R22
     - serious
     - The detector zero spreads 0.72 degree sigma over the 20 seeds (worst 1.42 against 0.7). Runs of the detector alone with one device perturbed put about 0.47 degree in the detector, mostly the transconductors' base-collector feedthrough, and leave about 0.5 degree from the macro's context unassigned.
     - Split each sample's zero into its mechanisms before a lever is chosen (polarity pin, softer transconductor), and decouple the shared bias nodes qb and tcb.
     - Open: row detector_zero, mc over 20 seeds after the detector work
   * - R23
     - serious
     - The worst irr_mismatch sample (32.1 dB) is set by about 0.39 dB of amplitude error beside its 1.05 degree zero, and mc printed the amplitude error only in its log.
     - mc prints the amplitude error of every sample, and the I/Q output amplitude is matched to about 0.1 dB sigma through the tails, loads and de-Q resistors.
     - Open: row irr_mismatch; mc prints ``amp_err_db``
   * - R24
     - serious
     - The trim range spans about 1.95 sigma of the 2.05 degree pre-trim spread, so about 5 percent of dies cannot be trimmed, while the row passes on the 20 fixed seeds by one code.
     - The pre-trim spread is brought down at the LO output nodes, the datasheet names the mixer quad that the range covers, and the untrimmable fraction stands in signoff/pending until 3 sigma fits.
     - Open: row trim_range_mismatch; a make target for 40 seeds
   * - R25
     - serious
     - CI took 59 to 65 minutes on 8 cores against the 30 aimed at, and 130 minutes from a clean clone on another 8-core machine, past CI's 120-minute limit. ``make run`` failed in a fresh clone, because it did not build the PPF layout, and printed nothing for 23 minutes when it ran.
     - detector_zero reads the in-situ zero of mc, readings follow each other without a re-parse, and budgets are set in simulated ns. ``make run`` builds what it needs and shows the bench's log as it runs.
     - README, section CPU time (CI wall time, ``cpu_s`` and simulated ns per bench); ``make run`` from a fresh clone
   * - R26
     - moderate
     - The model bench fits the LO buffers' phase shift at code 16, one of the five codes it compares, so that code agrees nearly by construction.
     - Take the shift from a code or a block run outside the compared set, and compare only at codes that no fit uses.
     - Open: row model_agreement, compared only at codes that no fit uses
   * - R27
     - moderate
     - The coil's fixed series loss gives Q = 10 only at 33 GHz (8.5 at 28 GHz, 11.5 at 38 GHz), which flatters swing and IRR at 38 GHz.
     - A series and a parallel loss, each giving Q = 20 at 33 GHz, hold Q near 10 over the band. The parallel loss carries no DC.
     - Open: rows swing and irr_band with that coil model
   * - R28
     - moderate
     - The crossed-corner figures came from a configuration that was not committed, and the tia and lobuf_match figures predated the I bank change, so no run in the project could reproduce them.
     - The crossed-corner configuration is committed with a make target, and the crossings are run again on the present circuit.
     - benches/crossed.toml and ``make crossed`` (README, section Crossed corners)
   * - R29
     - minor
     - The README called the LO inputs AC-coupled inside, while each pin has 50 ohm rppd to ground. Each reading started from an operating point without LO, so the LO start-up set its settling. The input pair reaches +0.34 V Vbc at +3 dBm at fast_hot and no bench covered the input level. ``make`` did not check the tools.
     - The port table is written from the netlists, readings follow each other in one transient with the LO running so that only the code step settles, an input-level sweep runs outside CI, and every make target checks the tools first.
     - README, section Ports; readings in one transient and the settle figure of the chain bench; ``make input-level``
   * - R30
     - serious
     - A polarity pin cancels only the detector terms that do not reverse with it (about 0.11 degree), not the 0.5 degree from the macro's context, and the recorded 2f common-mode mechanism sits in the signal path and reverses. At 0.51 degree sigma the worst of 20 seeds has a median of 1.15 degrees.
     - Each sample's zero is split into reversing and non-reversing mechanisms before a lever is committed, a softer transconductor is the second lever, and the target is a sigma of at most 0.21 degree.
     - Open: row detector_zero, mc over 20 seeds after the detector work; mc prints the zero per sample
   * - R31
     - serious
     - The idle transconductor pair of a polarity pin adds 9.5 fF to each quad emitter node (about 7 degrees more port skew, 2.2 dB less drive), and a steering switch above the tail resistor puts 58 fF there, which undoes the tail-resistor fix of the nominal zero.
     - Each emitter node keeps its own tail resistor with the switch beneath it, idle emitters are bled through rppd, and the port skew is nulled again to 3 degrees or less.
     - Open: row detector_zero, mc over 20 seeds after the detector work; the nominal in-situ zero at every corner (chain)
   * - R32
     - serious
     - The plan's range arithmetic was wrong. Three times 1.5 degrees does not fit the usable +3.6 and -3.9 degrees, 1.5 percent of dies then cannot be trimmed, and the 20 fixed seeds fail the row with probability 0.26. Twelve percent more range takes the slow_hot step to 0.37 degree.
     - The pre-trim spread target is 1.15 degrees, and the untrimmable fraction stands in signoff/pending until it is reached.
     - Open: row trim_range_mismatch; a make target for 40 seeds
   * - R33
     - serious
     - The budget of 40 CPU-seconds a reading could not be met. A whole-macro transient costs about 29 CPU-seconds per simulated ns and a reading needs about 3 ns after a code change, and with a polarity pin the spec check would approach 450 CPU-minutes.
     - Budgets are set in simulated ns per bench, readings run in one transient with the LO running, a TIA output follower is added if the code step needs more than 1.5 ns, both polarities are read only at the ends and the final bracket, and pdzero leaves the configuration's benches.
     - Every command bench prints simulated ns and ``cpu_s``; README, section CPU time (CI wall time)
   * - R34
     - serious
     - A tester that takes one polarity less an offset read once at code 0 mis-estimates the offset by half the end reading when one polarity is dead (-37 mV on the tests' bent curve). Both guards still pass and the tester returns code 8 instead of 16 (2.1 degrees, about 33.6 dB over the band). A None in one polarity raises a TypeError before the tester's own check.
     - Both polarities are read at codes 0 and 31, with guards on each span, on their signs and on their ratio, and each value is checked before they are combined.
     - Open: tester unit tests for both polarities, with held-out tester cases
   * - R35
     - moderate
     - The noise testbench ran at 33 GHz only. At fast_cold and 28 GHz the Q output read -145.75 dBc/Hz.
     - Band points in the testbench, rsil pre-stage loads and a fifth emitter a side.
     - row noise_floor_est
