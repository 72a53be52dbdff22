Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each
finding below was worked as a concrete case by hand. The table gives the failing case, its severity, the
fix taken into the design, and the test or run in this project that covers it. A second reading of the plan
against the specification added R12 and R13.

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
     - the layout fault's entry (not planted yet, listed in signoff/pending)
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
     - not built yet; listed in signoff/pending under ppf-extracted
   * - R13
     - serious
     - The phase order of I and Q was never fixed, and a detector zero at either +90 or -90 degrees satisfies every row.
     - i_p - i_n leads q_p - q_n by 90 degrees. The chain and mismatch benches use the signed phase and fail on the reversed order. The model bench must do the same.
     - ``tests/test_measure.py`` (reversed order fails); chain and mc
