Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was worked as a concrete case by hand. The table gives the failing case, its severity, the
fix taken into the design, and the test or run in this project that covers it. A second reading of the plan
against the specification added R12 and R13. The first cut was then read against its own measured results,
which added R14 to R21.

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
