# Design failures

Each failure met while building caequad, with its cause and the fix. Figures come from schematic runs at the corner named.

## Input buffer

- **Termination too low at fast_cold.** An rsil termination fell to about 34 ohm at the bcs corner with its +3100 ppm/K. The termination is rppd now.
- **Tail mirror short of headroom.** With 5 um fingers the tail mirror kept less than 0.15 V above Vdsat at slow_cold. The fingers are 14 um now.
- **Mirrors running low.** Mirrors at 0.4 V Vds ran 6 to 7 percent below a reference diode at 1 V. The finger ratio was raised to match.
- **Input pair tail short of headroom after degeneration.** The 50 ohm emitter resistors left the tail 0.13 V over Vdsat at slow_cold. The mirror moved to L = 0.5 um, and the cascode and base bias were raised.
- **Wire loads detuned the tanks.** The 5 fF wire estimates pulled both resonances down. The coils were retuned (input 225 to 215 pH, LO 430 to 390 pH).

## LO buffer

- **Tail capacitance turned limiting into expansion.** The drain capacitance of the tail mirror grounded the common-emitter node at 2f, and the output stage's compression fell from 14 to 4 times. Small series resistors between the tail node and the mirror recover part of it.
- **Pre-stage Vce above 1.5 V at fast_cold.** With its collectors near vcc the pre-stage passed the limit. A common-mode drop resistor now sets the collectors 0.8 to 0.9 V below vcc, which also lets the pre-stage drive the output pair without a follower.
- **Active-inductor load.** An HBT with a base resistor as the pre-stage load added more capacitance than it cancelled, so it was dropped.
- **Compression short of 20 times.** The output pair and the pre-stage collectors put 45 to 50 fF on each interstage node, so 1.5 mA can swing it only about 150 mV differential at 38 GHz and the compression at slow_hot, 38 GHz is 3.7 times. Open: a third stage or a stronger pre-stage costs about 3 mA in all.
- **Pre-stage tail short of headroom at 2 mA.** The series resistor to the mirror left 0.02 to 0.13 V over Vdsat. It was cut from 115 to 77 ohm.
- **Noise estimate over the limit at the low band edge.** The noise testbench ran at 33 GHz only. Evaluated at the chain's band points, with the circuits unchanged, the estimate at fast_cold read -145.75 dBc/Hz at the Q output at 28 GHz and -146.42 at 30 GHz against -146 (-147.49 to -148.59 at the other corners, each at Q and 28 GHz). At 28 GHz 37 percent of the Q output's noise density came from the LO buffer's pre-stage, nine tenths of it from its input pair (base resistance 58 percent of that, collector shot noise 29, emitter resistance 13). That noise reaches the output through the small-signal gain of both stages, which is highest in the cold, where the pair's gm rises as 1/T, and at the low band edge, where the pre-stage's mostly capacitive load gives the most gain, while the output carrier is smallest there (717 against 790 mV peak-to-peak at 33 GHz). Each attempt was run with `signoff sim` (noise at fast_cold, chain at slow_hot, schematic with the extracted core):
  1. Pre-stage loads cut from 205 to 154 ohm of rppd, with the common drop raised from 335 to 361 ohm to hold the collectors' level. The estimate read -146.03 dBc/Hz, but amp_imbalance rose to 0.255 dB and the swing fell to 271 mV at slow_hot, 38 GHz. Left out.
  2. Pre-stage loads of rsil, 205 ohm at 27 C. Its +3100 ppm/K follows the 1/T of the pair's gm, so the pre-stage gain holds over temperature, and its bcs corner lowers the gain at the fast corners. The estimate read -146.05 dBc/Hz, with amp_imbalance 0.224 dB and swing 283 mV at slow_hot, 38 GHz, and vce 1.451 V at fast_cold. It met the row by 0.05 dB, too little to keep alone.
  3. Kept. The rsil loads, and a fifth emitter a side in the input pair (one of its four instances is Nx=2, so the mismatch draws keep their order), which cuts the pair's base and emitter resistance noise by a fifth. The extra emitter adds about 6 fF to each base, so the PPF output coil went from 210 to 200 pH. At the five corners the estimate reads -146.76 dBc/Hz at fast_cold (Q, 28 GHz) and -148.05 to -149.17 elsewhere, amp_imbalance 0.230 dB and swing 279 mV at slow_hot, vce 1.439 V at fast_cold, power 49.33 mW at typical, and the largest trim step 0.323 deg at slow_hot (0.366 deg at the crossing fast_devices_slow_rc_hot, against 0.375 before). A sixth emitter with a 190 pH coil, as a separate instance, read -147.48 dBc/Hz, but amp_imbalance 0.240 dB and swing 273 mV at slow_hot, so five were kept.

## PPF and trim bank

- **Series-pair LSB too small or not binary.** With the hv switch and its hold resistor in series with 1.07 fF, a pair per LSB cell stepped only 0.047 degree, and one shared switch per bit gave steps from 0.018 to 0.435 degree. Each LSB cell is now one minimum cap_cmim with its own switch and hold resistor, so bit k is exactly 2^k cells.
- **One switch per bit went non-monotonic at slow_hot.** The upper bits lost more to switch on-resistance. A switch and hold per cell keep the weights at every corner.
- **Hold resistor parasitic.** One 20 kohm rppd strip puts 1.84 fF on the drain (the kit places a strip's substrate capacitance at its ends), which cut the LSB to a third. The hold is split into four strips in series.
- **Switch drain junction.** A single-finger switch has twice the drain junction and lost 20 percent of the LSB. The switch has two fingers with the drain in the middle.
- **Floating nodes.** The middle nodes of series MIM pairs had no DC path, the operating point was singular and ngspice fell back to a transient one. They are gone with single-MIM cells.
- **Output redirection in a deck.** A `>` inside a `.control` let wrote a file named `0` and the monotonic flag read wrong. The deck uses gt, lt and or.
- **Trim range far too small.** The first bank reached only -1.5 to +1.2 degrees, while the whole macro showed -1.9 degrees of systematic error at code 16 and a pre-trim sigma of about 2 degrees, so the first chain run could not trim (both ends of the code range read the same sign).
- **A larger switched MIM gave no more range.** With a 2 um unit and a 16 um switch the range was still -1.76 to +1.23 degrees and the loss rose 4 dB, because the off bank's own capacitance loads the Q node. A pure capacitance trim over +-4.8 degrees also gives steps that vary 1.5 times or more, because it changes the node's magnitude rather than turning its phase. The unit is now a 1.45 um MIM in series with a 1.1 kohm rppd that the switch bridges, so switching a unit on adds capacitance and removes conductance at nearly constant amplitude. The steps vary 1.2 times, the Q amplitude moves 0.07 to 0.14 dB per degree, and the cell has three devices instead of six.
- **LSB held below 0.30 degree.** The slow_cold steps run 1.27 times the typical mean (the switch resistance drops in the cold while rppd and MIM are high at wcs), so the 0.35 degree limit there caps the typical LSB at about 0.26 degree and the range at about -4.0 to +3.4 degrees.
- **The bank costs loss.** The bypassed units raise the filter loss by 1.8 dB at typical, to about 13.6 dB.
- **The wire estimates blocked LVS.** LVS refuses ideal elements, so the four 4 fF wire loads left the PPF schematic when the core was drawn. The drawn core's extraction now carries the wiring.
- **Netlist cut off after a subcircuit.** xschem writes a blank line after a child subcircuit, which the netlist check took for a cut-off file. Blank lines are dropped.
- **Smallest MIM under the area rule.** A 1.14 um square cap_cmim has 1.2996 um2, under the 1.30 um2 of rule MIM.f. The unit is 1.15 um square in the schematic and the layout now.
- **Output coupling broke quadrature.** With each bank's output spine on TopMetal1 2 um from the other side's across the vertical axis, i_p coupled to q_n and i_n to q_p by 4.82 fF each, and the extracted core sat 2.8 to 3.4 degrees from quadrature at code 16. A grounded TopMetal1 shield between the spines cuts the coupling to 0.015 fF and the error to at most 0.2 degree. Magic extracts sidewall coupling only within 8 um, so more spacing alone would have hidden the coupling rather than removed it.
- **Stale cells in a fault build.** Magic loaded the clean build's .mag files from the output folder, so the faulted layout held an extra unit. The script deletes its own .mag files first.

## Detector and TIA

- **Booster at the edge of saturation.** An NMOS booster driving the common-gate gate directly had no headroom. A follower now shifts its level.
- **Low phase margin and peaking.** A PMOS-diode level shifter with a weak booster gave about 55 degrees of margin and 2.7 kohm of peaking. It is replaced by an NPN pair and a follower.
- **Slow input node.** The 0.36 pF drain junction of W=1920u current sources slowed the TIA input. The sources are W=1120u.
- **Port delay cut the gain.** At 33 GHz the transconductor-to-quad delay was 82 degrees and the gain fell to 2 uA/deg. A 230 ohm resistor in each quad drive delays it to match.
- **Zero spread from full drive on the transconductors.** Full LO drive gave a zero sigma of about 0.9 degree; an 18 fF coupling capacitor brought it to 0.43 degree with ideal sources.
- **Detector zero over the limit.** The 20-seed pdzero run gives a sigma of 0.79 degree and a worst sample of 1.60 degrees against 0.7. HBT area mismatch dominates: 1 fF of base-collector capacitance on one transconductor moves the zero 0.54 degree. A polarity-select prototype cut the sigma only to 0.63 degree because the dominant errors flip sign with polarity. Open.
- **The detector bench missed the zero in context.** Driven from equal ideal sources, the detector zeroed at -0.09 degree, while in the macro the nominal die zeroed at +0.62 degree (code 19.65 instead of 16). The LO outputs carry 2f common mode that differs between I and Q (19 mV on I, 22 mV on Q), and the 600 um tail MOS grounds the tail at 2f, so that common mode modulates the transconductor gain. A 200 ohm rppd in each tail and 19 fF MIM shunts at the transconductor bases bring the nominal zero to +0.19 degree. pdzero now drives the whole macro.
- **Narrow quad delay resistors.** The 1 um by 0.6 um rppd strips (224 ohm) in the quad drive were the largest passive share of the zero's spread; in one seed that resistor's mismatch alone gave +0.62 degree. They are 8 um by 10 um (about 330 ohm) now, which also cuts the port skew, so the zero moves 0.07 degree per 2 percent of Q amplitude instead of 0.17.
- **Emitter degeneration per unit.** Degeneration of 0.8 to 1.6 kohm per transconductor unit removed the systematic zero (0.02 to 0.17 degree) but raised the sigma to 0.75 to 1.0 degree over 6 seeds, because omega RE Cpi is about 1 and the phase follows RE and Cpi mismatch. Dropped.
- **MIM shunt on the quad bases.** It gave no better spread and raised the conductance on each LO pin from 3.1 to 5.6 mS. Dropped.
- **Early reading window.** Reading at 2.0 to 2.5 ns matched the nominal zero within 0.001 degree and saved 32 percent of the CPU time, but mismatch samples carry an offset that settles with the detector's coupling in about 1 ns and moved one sample by 0.2 degree. Readings stay at 3.0 to 3.5 ns. A 2 ps step saved no CPU time.
- **TIA deck kept the other side's margin.** A failed meas inside the side loop left pm_deg at the first side's value. Every measure is cleared and checked now, and a missing crossing prints an error and no figure.
- **Detector zero still over the limit in context.** Three recorded attempts on the row: the first cut (worst 1.73 degree, sigma 0.90, detector driven from ideal sources), the polarity-select prototype (sigma 0.63), and the in-context run with tail resistors, wide delay strips and transconductor shunts (worst 1.71 degree, mean +0.21, sigma 0.82, 20 seeds; 1.40 degree, mean +0.32, sigma 0.66 in a CI run with the drawn core; 1.41 degree, mean +0.11, sigma 0.70, 5 of 20 over, in the final CI run with the matched LO buffer tails). The detector alone, replayed from recorded LO waveforms, spreads 0.55 degree (HBT 0.34, MOS 0.1, passives about 0.45 before the wide strips). The rest is probably the quads' Vbe offset turning into a duty-cycle DC current at only about 131 mV of quad drive. Open: null the port skew (about 420 ohm by trend), more quad drive, or polarity select on the quad side.

- **Readings not settled on mismatch samples.** Between 2.25 and 3.25 ns the interpolated zero still moved 0.06 to 0.21 degree on mismatch samples 1 to 5 (0.006 degree on the nominal die). Most of it is the 200 MHz TIA output pole carrying an offset transient of about 9 mV from the first nanosecond after the LO starts. An NPN emitter follower between each load and its pin (16 instances a side at 320 uA) brought a 1.5 to 2.0 ns window within 0.009 degree of the 3.0 to 3.5 ns one on the nominal die and samples 1 to 5, and the TIA margin to 82 degrees. It is not in the schematic, because its level shift on rppd follows process and left the common-gate PMOS 27 mV over Vdsat at slow_cold and the follower at 1.445 V Vce at fast_cold. A shorter window also saves less than its length, because the operating point, parse and LO start-up cost about 45 CPU-seconds a reading. The loads now return to a shift node that a PMOS source follower (MSHIFT) holds at vcc less the drop of 25 uA on a 152 um rppd (RSHIFT), with a replica PMOS cancelling its Vgs. The common-gate headroom is then the difference of two rppd drops from vcc and keeps 123 to 183 mV over Vdsat across the span at every corner. Each side has 64 separate npn13G2 followers at 300 uA, so the stage adds 0.40 mV sigma of differential offset (40 seeds, typical, schematic), about 0.023 degree. The stage costs 1.57 mW at typical.
- **A PMOS source follower rang with the ADC pin.** Against the 1.5 kohm load and 0.5 pF pin it overshot 6 to 13 percent, and a narrow one drifted 5 percent between windows at 2 mS. Dropped for the NPN follower above.
- **Follower collector resistor rang with the pins.** A 1.4 kohm rppd from each follower collector to vcc, meant to keep Vce under 1.45 V, made each follower a common-emitter stage into its own Cbc. The load node overshot about 20 mV on a 150 mV step and settled with a 2.8 ns period (tia_step deck, typical). Both collectors now share one node (col) with a 25 um MIM to vcc, and the differential step currents cancel there.
- **Loop ringing unmasked at the load node.** Without the 0.5 pF on the load node the booster loop's current overshoot reached the pins, 15 mV on a 150 mV step even with an ideal buffer. A 5 um MIM on each load node filters it. A larger one settles too slowly at slow_hot, a smaller one rings at typical.
- **Replica sink short of headroom.** With a 10 um replica PMOS the replica sink had 26 to 46 mV below Vdsat at the slow corners. The replica is 40 um and the shift node 70 mV higher.
- **Readings still settle 0.33 to 1.14 mV off.** With the followers, a full-span step is within 0.80 mV of its final value 1.5 ns later at typical, 0.38 at slow_cold, 1.14 at slow_hot, 0.56 at fast_hot and 0.33 at fast_cold (tia_step deck, schematic), against 0.3 mV. The error is overshoot. Two parts stay with an ideal buffer in place of the followers. The detector's self-heating leaves about 0.27 mV that decays over several nanoseconds (0.1 mV with its self-heating off), and the booster loop rings near 1 GHz, most at slow_hot. Open: damp the booster loop, or read the detector where its self-heating has settled. In the macro, with 1.5 ns of settling and a 0.5 ns window, the reading drifted by up to 2.8 mV between its window and the 0.5 ns before it after the full-span step (sample 5), and by up to 1.0 mV at the two readings nearest the zero after the secant's large step (typical), about 0.07 degree. The followers were checked against the same bench with 4 ns of settling on the same draw (mixer quads placed ahead of the macro in both, `mc --samples 5` and chain at typical and slow_hot). Every sample kept its code (16, 22, 14, 24 and 9), and the zeros moved from +0.346, +0.528, -0.477, +1.739 and -0.067 degrees to +0.315, +0.589, -0.487, +1.723 and -0.063, at most 0.061 degree. At typical the code stayed 16 and the zero went from +0.099 to +0.123 degree. At slow_hot the code went from 15 back to 16, its other side of the code 15.5 zero (+0.030 to +0.054 degree). The power at typical rose from 47.73 to 49.23 mW. A mismatch sample costs 9 to 11 simulated ns instead of 14 to 28.
- **Mismatch samples follow the instance set.** Adding MOS devices to the TIA changed the mismatch draw of other blocks and moved sample 2's phase at code 16 by 4 degrees. Early and late windows are compared within one transient, never against an older run of the same sample. The benches now place the mixer quads and the ADC load ahead of the macro, so a device added to the macro no longer moves the quads' draws, and the samples from then on are new draws of the same seeds.

## LO gain path

- **Loss of the loaded filter.** The LO buffer bases saw only 66 to 82 mV, so the buffers compressed the amplitude error 1.6 times at slow_hot and 38 GHz, and irr_band (31.8 dB), amp_imbalance (0.44 dB) and swing (228 mV) missed there. A coil from each PPF output to vcm tunes out the buffer base, a bank and the wiring, and brings the filter loss at 33 GHz from 14.2 dB to 7 to 9 dB.
- **Coil doubled the trim step.** With the first-cut unit (1.45 um MIM, 1.1 kohm) and the coil, the minimum MIM stepped 0.205 to 0.294 degree over corners and only 0.09 degree at 28 GHz. The unit is now a 1.15 um MIM with a 3.5 kohm rppd (omega R C about 1.5, past the loss peak) and a 9 um switch, which sets the step and holds the corner spread near 1.2 times.
- **Coil detuned by the wiring.** Taking the 4 fF wire estimates out of the schematic pushed the slow_hot step to 0.371 degree with a 220 pH coil, and the drawn core's 34 fF per output then pulled the resonance down again. With the extracted core, 210 pH gives steps of 0.27 to 0.33 degree over the five corners; 160 to 180 pH would recover about 1 dB more gain but steps up to 0.43 degree.
- **Raised pre-stage load.** A shorter common-mode drop resistor, to give the output tail headroom, lifted the interstage node by 0.14 V, took the pre-stage Vce to 1.548 V (fast_hot) and 1.565 V (fast_cold) and the output pair's Vbc to 0.43 V, for little compression. It was reverted. The half-length tail mirrors, which halve their drain capacitance at 2f, were kept.
- **Compression short of the target.** The compression at slow_hot and 38 GHz is 4.1 times (1.54 from the pre-stage, 2.67 from the output stage) on the schematic core, against the 5 aimed at. The pre-stage load rolls off at 38 GHz. A run with ideal tails reached only 4.6 at the old 106 mV base, so more tail impedance alone cannot close it. amp_imbalance still passes there.

- **Reference diode set the I/Q swing match.** In a block testbench of both LO buffers over 20 seeds, the I and Q output tails differed by 3.0 percent (one sigma), mostly from each buffer's 14 um by 0.5 um reference diode, and the buffers alone spread the I/Q amplitude by 0.31 dB sigma. About 0.12 V of rppd source degeneration on the reference and the output mirror, with the reference twice as wide, brings the tails to 1.5 percent and the spread to 0.15 dB sigma. On mc samples 1 to 5 the amplitude error at the outputs fell to 0.06 to 0.20 dB and the IRR to 38.0 dB or better.
- **Pre-stage mirror could not share a degenerated gate line.** The pre-stage mirror would have lost 0.12 V of drain headroom where fast_hot had 123 mV. The pre-stage tail is a 267 ohm rppd from vcm less a Vbe now, which tracks the bias cell's rppd, holds 2 mA at every corner and puts no mirror capacitance at 2f.
- **Output tail impedance at 2f was the series resistor.** The mirror's drain capacitance added little. A mirror twice as wide, with its lower Vdsat, pays for 50 ohm instead of 37 ohm in the same headroom. The compression at slow_hot, 38 GHz went from 3.04 to 3.29 times and amp_imbalance from 0.259 to 0.239 dB.
- **Degenerated cascode bias broke the ppf testbench's operating point.** With the cascode reference degenerated like the mirror, gmin and source stepping both failed at slow_hot in the ppf deck, though chain and trim converged. The cascode reference stays undegenerated at 8 um.
- **A looser tolerance moved the band edge.** A relative tolerance of 3e-4 cut a reading's CPU time by a third and moved it only 0.02 degree at typical, 33 GHz, but at slow_hot, 38 GHz it moved the amplitude error from 0.239 to 0.268 dB and the phase by 0.08 degree (3e-5 gives 0.230 dB). The whole-macro benches stay at 1e-4. On mc sample 5 at code 28 a reading gave -1.75 mV at 1e-4 with a 1 ps step, -2.98 mV at 3e-4, -1.09 mV at 3e-5 and -0.89 mV at 1e-4 with a 0.5 ps step, and the output phase 1.296, 1.229, 1.335 and 1.347 degrees. At the benches' settings a reading therefore carries about 1 mV (0.07 degree) of numerical error, and a phase about 0.05 degree. The tighter settings cost 1.2 (0.5 ps step) to 1.9 times (3e-5) the CPU time of a reading, which CI cannot afford, so the figures hold to that accuracy.

- **Model fault without a figure at fast_cold.** In the CI run at commit b6ef2be the model bench with the MSB fault stopped at fast_cold, because the LO buffers, driven at 183 mV by the faulted filter, turned the amplitude error over by -0.0065 dB per dB, and the fit took any slope under -0.002 as an inverted buffer. The other four corners read 1.40 to 1.48 deg against 0.3, but signoff could not count the fault as caught with one run giving no value. The clean macro reads a slope of about 0.000 there (169 mV at the bases). An inversion under 0.02 dB per dB moves the outputs by less than the amplitude rows resolve, so the fit now counts it as full limiting and fails only on a larger one. After the fix the faulted model read 1.23 to 1.48 deg at all five corners in `signoff run signoff/caequad.toml --only faults` at commit 25dafe3, which was stopped before its verdict.
- **Model off at the cold corners after the LO buffer change.** The model met model_agreement at all five corners with the earlier LO buffers (0.074 to 0.268 degree, the least margin at slow_cold). With the degenerated output tails the final CI run reads 0.446 degree at fast_cold and 0.441 degree at slow_cold, both at code 0 (slow_cold: model -5.47, transistors -5.03 degrees), with offsets of 0.39 and 0.33 degree at code 16, while fast_hot agrees within 0.052 degree. The buffer bench that sets the model's compression, AM-PM and pull drives pure sines at 33 GHz, while in the macro the bases also carry the input buffer's harmonics, which is the likely source of the offset that the bench does not see. Second attempt, which met the row: the model bench reads the LO buffers' own phase shift in the macro at the balanced code (output phase less base phase, less the bench's AM-PM and pull terms) and the model adds it as lobuf_shift. It reads +0.39 degree at fast_cold, +0.30 at slow_cold and +0.19 at typical. With it the model agrees within 0.057 (typical), 0.145 (slow_cold), 0.138 (slow_hot), 0.129 (fast_hot) and 0.074 degree (fast_cold), from `signoff sim signoff/caequad.toml model` at each corner at commit 31601d6. With the MSB fault it reads 1.46 degrees at typical.

## Whole macro

- **Third harmonic turned into I/Q phase error.** The input buffer's third harmonic passes the PPF as a negative sequence, so the LO buffer bases carried 15 percent (I) and 9 percent (Q) of 3f, and the limiting buffers turned the difference into about 2.4 degrees of systematic phase error at typical, 33 GHz (-4.6 degrees at 28 GHz). A 50 ohm rppd in each emitter of the input pair, with the tail raised to 6 mA, keeps the pair near linear at 0 dBm. The bases now carry at most 2.7 percent of 3f at every corner, and the systematic error at code 16 is -0.2 to -0.3 degree over the band at typical.
- **Swing and compression short at slow_hot.** The LO buffer compresses only about 1.6 times at slow_hot, 38 GHz, and the swing there is about 220 mV. Its HBTs run at 0.25 to 0.375 mA per minimum instance, where fT is only 110 to 170 GHz at slow_hot, and the interstage node is capacitance-limited. Another 0.5 mA per pre-stage gained 13 percent of swing. Open: more current or a third stage does not fit the 50 mW budget at typical (48.1 mW now).
- **Pre-trim spread dominated by HBT area mismatch.** Twelve seeds give about 2.1 degrees sigma at the outputs. Runs with one mismatch family at a time give about 0.25 degree for MOS and for the passives each. Most of the HBT part is the mixer quad's own area mismatch on the LO output nodes (about 1.3 degrees with it removed, 0.3 degree with both the quad's and the LO buffers' removed). The phase moves as omega R dC with the output node resistance, so a lower de-Q resistor trades the spread for swing, which slow_hot already lacks. Open: the trim range (about -4 to +3.4 degrees) is below the 3.5 sigma that the plan asked for.
- **Trim range short of the mismatch spread.** Three recorded attempts on trim_range_mismatch: the first bank of series MIM pairs (about -1.5 to +1.2 degrees, and the first chain run could not trim), a 2 um switched MIM with a 16 um switch (-1.76 to +1.23 degrees, with 4 dB more loss), and the MIM-plus-rppd unit behind the PPF output coil (about -4.3 to +3.7 degrees, which left samples 7, 8 and 20 at 0 codes in a CI run with 2.1 degrees rms and up to 4.6 degrees of pre-trim error, and sample 14 at 0 codes in the final CI run with 2.05 degrees rms and up to 3.65 degrees). A 5-bit binary bank whose largest step stays under 0.35 degree at every corner spans at most 31 x 0.35 = 10.9 degrees, or +-5.4 degrees with perfectly equal steps, while 3.5 sigma of 2.1 degrees needs +-7.4. The bank cannot close the row for every possible die, so the pre-trim spread must come down to about 1.5 degrees, and most of it is the mixer quads' own HBT area mismatch on the LO output nodes.
- **Nominal trim above the middle of the range.** With the I banks tied at code 16 the nominal die trimmed at code 17 (16 at the fast corners), 1.5 codes above the middle, and sample 14's zero lay about 0.2 code beyond code 31. The I banks are tied at code 15 now, so the nominal die trims at code 16 and the range reads -4.08 to +3.97 degrees about code 15 at typical (trim deck). On the same 20 seeds sample 14 trims at code 30 and the least margin is 1 code, so trim_range_mismatch is met, on those seeds only, with no code to spare (`signoff sim signoff/caequad.toml mc --corner typical` at commit e83ce67). The chain at typical and slow_hot kept its figures within 0.01 dB (amp_imbalance 0.237 dB at slow_hot).
- **Test sources that start at their peak.** Sources starting at their peak charge coupling capacitors away from the operating point and leave a drift of several nanoseconds. Bench sources start at their mean.
- **A repeated operating point failed after a transient.** The transient's save list persists in one ngspice process, so the final operating point lacked its nodes. The benches save those nodes too.
- **Model bench stopped on a buffer that limits completely.** With the MSB fault the LO buffer bases grew to 183 mV at fast_cold, and the buffers left no amplitude error that the bench could resolve (+0.000 and -0.001 dB at the outputs for 1 dB at the bases). The fit read a slope of -0.000, took it for an inverted error and stopped, so the CI run at commit ba9ff3a could not judge the model fault at that corner, though the other four read 1.41 to 1.53 degrees. A slope under the bench's resolution of 0.002 dB per dB is now taken as that resolution (compression 500), and only a clearly negative slope stops the fit.
- **Two fault builds raced in the kit's PCell library.** The two faults that patch the layout script build the core at the same time in signoff's copies, and the kit's PCell library writes its preprocessed modules under one fixed name in the temp folder and deletes them afterwards. One build found its file gone and Magic wrote no GDS, so the CI run at commit 4fe9b0b failed on the model fault's build. layout/devices.py now gives each build its own temp folder. Six builds at once failed 4 times in 30 before and never in 30 after.
- **Breakpoints persist across resume.** A `stop when time > t` stays armed, so a resumed transient stopped at once. Each pause now deletes its own breakpoint by number. A pause set to six digits also fired a fraction of a picosecond before its time after 10 ns, and the slow_hot chain stopped on it. The time is written to twelve digits now.
- **A fresh transient for every reading.** Each reading re-parsed the circuit, solved a new operating point and restarted the LO, so most of its 3.5 ns was LO start-up. The readings now follow each other in one transient: the code pins are set with `alter` at a pause and the transient resumes, so only the code step settles. The bench change was checked alone first, with 4 ns of settling so that the old TIA's 0.8 ns output pole could not show (`signoff sim signoff/caequad.toml chain --corner typical,slow_hot` and `mc --samples 5`, at a386619 and with the new bench). The five mismatch samples kept their codes (26, 21, 25, 13 and 27), and their in-situ zeros moved from -0.379, +0.536, -0.479, +0.410 and +1.417 degrees to -0.327, +0.451, -0.459, +0.444 and +1.303. At typical the code stayed 16, the zero went from +0.124 to +0.099 degree and the IRR at 33 GHz from 48.98 to 48.97 dB. At slow_hot the zero lies at code 15.5, and the code went from 16 to 15 with the zero from +0.057 to +0.030 degree, amp_imbalance from 0.237 to 0.222 dB and irr_band from 37.29 to 37.73 dB. A reading moved by up to 1.8 mV (sample 5, code 27) and a zero by up to 0.11 degree, both ways, which is about twice the benches' numerical accuracy. Part of it is the slow start-up tail that the old window (3.0 to 3.5 ns after the LO started) still carried, while the new readings end 5.5 to 28 ns after the start.
- **Amplitude mismatch that no limiting removes.** In the 20-seed run two samples (4 and 5) trim well in phase but keep 0.49 dB of I/Q amplitude error at the outputs (IRR 30.6 and 30.8 dB against 32), with the output stage expanding rather than compressing the error (0.9 times). A limiting pair's output swing is its tail current times its load, so a mismatch between the I and Q output tails passes straight to the outputs. The tail mirrors were halved in length and width to cut their capacitance at 2f, which doubles their current mismatch. Fixed by matching the output tails (see the reference diode entry under LO gain path). In the final CI run the worst sample reads 32.1 dB, set by its detector zero.
- **Faulted macro without an operating point at fast_hot.** In the CI run at commit a94c14a the model fault's run at fast_hot stopped on its first AC analysis: dynamic and true gmin stepping, source stepping and the transient operating point all failed (node voltages NaN, the HBT self-heating limiter fed a NaN), so signoff could not count the fault as caught although the other four corners read 1.24 to 1.53 degrees. The same deck converged at 27 C, and a DC sweep of temperature from 27 to 85 C reached the same point as the clean macro, so the operating point exists and Newton's start at 85 C is what fails. It converged at once with the mixer quads placed after the macro, the order the benches used before the quads moved ahead for the mismatch draw. The model bench runs only at the corners, where nothing is drawn, so it now builds its deck in that order. A run of the model with the MSB fault at all five corners and operating points of the clean macro at fast_hot, codes 0 and 31, converged in that order.
- **Extracted core doubled the CPU time.** With the drawn core's capacitance the whole-macro transient ran 2.5 times slower with ngspice's default Sparse solver (305 s against 119 s for one reading). The whole-macro benches use KLU now, which gives the same reading to six digits. The noise deck keeps Sparse, because KLU breaks .noise.
- **Bisection took 7 readings.** Every die paid 7 readings of 3.5 ns. The tester now takes secant steps, each held close enough to the middle that a bisection could still finish, so a die near the middle of the range trims in 4 or 5 readings and none takes more than 8.
- **Secant steps that landed on the wide side.** The detector's reading bends over the code (about -0.016 mV per code squared), so the chord between the ends puts the zero up to a code too high. A step that landed just past a zero near one end left a bracket toward the other end wider than the readings left could bisect, and the next step was clamped to the middle and wasted. fast_cold and fast_hot took 8 readings, and the mc samples 5.6 on average. A step now rounds the estimate toward the wider part of the bracket, and goes half a code further where that part spans more than 20 codes. This was replayed offline on curves fitted to the 24 trims of the CI run at commit 94bdd5e. The 19 samples that trimmed take 87 readings instead of 106 (4.6 on average), the five corners take 20 instead of 30, none takes more than 5, and every die ends on the same code.
