Design review
=============

The plan was reviewed before design work against the specification and its locked limits. The reviewers worked by reading and hand calculation with small Python models, and no circuit was simulated for it. A second review of the plan raised four more cases, entered below as R1 to R4 where they held. Each row names the test or run of this project that covers the case. Where that test comes with later work, the row says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bandpass, code 1, Q = 4. Strays on a, b and c enter the transfer function (10 fF on a lowers f0 by 0.24 %, 10 fF on b raises Q by 2.0 %, on c lowers it by 1.9 %). A bank bit cut only at its bottom plate leaves about 0.18 pF on b.
     - High
     - Stray budget of 15 fF on a and 5 fF for Cb minus Cc. A dummy input device and dummy switch load on c. Bank bits switched at both plates, deselected bits at vcm. The model takes extracted node capacitances.
     - Rows f0_error_typ and q_error on the filter bench with the extracted bank, and rows stray_a and stray_b_minus_c on the strays bench. Cb minus Cc is met (0.5 fF at tt). Ca is 89 fF against 15 and stands in signoff/pending. The model's test of the stray sensitivities (tests/test_charge_model.py) gives -0.24 % in f0 for 10 fF on a, +2.0 % in Q on b and -1.9 % on c.
   * - 2
     - Reset with a, b, c, vA and vB all at vcm runs each OTA open loop and slews the 20 pF vcm node, so the step becomes a ramp of up to 0.9 V.
     - High
     - Follower reset: a and the input at vcm, vA shorted to b, vB shorted to c. No OTA output is ever tied to vcm.
     - Row vcm_release_error on the filter bench (3 mV), and row vcm_phase_margin on the vcm_loop bench, which includes the reset state. The ota_loop bench runs the reset state of each OTA.
   * - 3
     - The output is a staircase that updates every 15.6 us, and crossings timed on the raw record err by 0.4 to 0.8 % in f0.
     - Medium
     - The extractor resamples to one value a half clock period, late in each hold, before it times crossings.
     - Extractor tests on staircase records of known f0 and Q (tests/test_extractor.py).
   * - 4
     - With the test bus on vB, OTA B drives 2 pF and the 10 pF pad, and its output pole falls to about 550 kHz. A loop bench without these loads would pass on the wrong load.
     - High
     - 200 kohm of res_high_po before the pad. OTA current raised to 2.3 uA. The loop bench runs codes 1 and 15 with vout at 2 pF and the bus on the OTA under test.
     - Row ota_phase_margin on the ota_loop bench.
   * - 5
     - About 1.1 % of the f0 error at tt comes from parts that an ideal network fed with OTA parameters leaves out, which can break the 1 % agreement limit.
     - High
     - The model takes extracted strays, plate capacitances, vcm output impedance and OTA settling, and runs through the same extractor. Agreement has its own bench.
     - Row model_agreement on the agreement bench, which runs the code-1 record of the core with held levels and the model through the same extractor at every corner.
   * - 6
     - In notch, highpass and bandpass, OTA B has no feedback at half the phase rate, and plate parasitics turn that mode into a growing one.
     - High
     - Unswitched Cn of 20 fF across Y4 and across Y2 in those topologies.
     - Row halfrate_vb on the filter bench (2 mV over the whole record, every corner). The model's tests reproduce the growth of 3.5 % a clock period without Cn and find every eigenvalue of the one-period map inside the unit circle at every code and topology, and the model bench prints the largest at each corner (map_radius).
   * - 7
     - The kit's MIM edge term on a 12.5 fF Q half against a 200 fF Cr moves Q by 5.4 % at ss_cold and 6.0 % at ff_hot.
     - High
     - One 50 fF unit cell for Cr, Cu and the Q units. A Q unit of U/4 is four cells in series.
     - Row q_error at ss_cold and ff_hot on the filter bench with the extracted bank, and the elements bench, which prints the effective Cr and the Q-half error at every Q code.
   * - 8
     - At Q = 1 the ringing is gone after four periods, so a crossing rule rejects a good part. In lowpass at Q = 8 a 200 mV step drives the nodes beyond the input range.
     - Medium
     - The step falls with Q. A second-order fit for Q up to 2. A record shorter than four periods of f0 fails.
     - Extractor tests at Q = 1 and Q = 8 with known answers, and the tester procedure on the model bench at every topology, f0 code and Q code, with the step falling with Q.
   * - 9
     - CI time. A whole-circuit transient with about 2,000 logic devices was estimated at 6 to 9 minutes a corner, and the plan's 30 minute sum left out the critical path.
     - Medium
     - The model bench has no transient, agreement is a bench of its own, and circuit faults aim at short benches. The whole-circuit run is timed at each landing.
     - The README records the CI wall time of each landing.
   * - R1
     - Bandpass, vin at vcm. With vA at the top rail and vB at the bottom, each OTA holds the other clipped, and no input breaks the state. Every bench starts from the sequencer's reset, so every row passes while the filter would stay dead in use.
     - High
     - A rail detector on vA and vB, and a sequencer that resets the filter when both stay at opposite rails without a break for more than two periods of f0 at the loaded code.
     - Rows latched_recovery and latched_check on the latched bench, a whole-circuit run with the controller's RTL from the latched state in bandpass at every corner and in the other topologies at tt, and the rail detector's rows on the railsense bench. The logic bench checks the count against the code, and the controller bench trips it on transistors. Recovery is met at tt and ss_cold and in every topology at tt. At ff_hot no latch holds, listed in signoff/pending (rows D6).
   * - R2
     - A mismatch bench that varies only the banks leaves out the Cr elements, which dominate the f0 spread (0.51 against 0.11 of the cell sigma).
     - High
     - The mismatch bench must seed every unit cell of the banks, the four Cr elements and the Q elements. Every cell is its own instance in the schematic, since copies made with m= share one mismatch draw.
     - Row f0_mismatch_sigma on the mismatch bench, which reads every MIM cell of the banks, the Cr elements and the Q halves, and the offsets of both OTAs and the vcm buffer, from a seeded run.
   * - R3
     - Lowpass, highpass and notch paths, and the upper Q bits, are never run on transistors, so a wrong routing switch would ship unseen.
     - High
     - A transistor step run at tt in lowpass, highpass and notch at Q code 1 and in bandpass at Q code 7, each checked for f0, Q and the settled level against the topology's gain. The comparison with the model comes with the model.
     - Rows topologies_f0_error, topologies_q_error and topologies_level_error on the topologies bench. These runs caught a dummy connection on c that moved lowpass f0 by 14 % and that no bandpass run showed. Lowpass f0 is met since the lowpass trim of row C3.
   * - R4
     - The bias start-up figure taken against the end of the same ramp run passes when the reference never starts.
     - High
     - The final current comes from a separate operating point in the live state, checked against a window of 70 to 140 nA around the 100 nA of one unit.
     - Row bias_startup on the bias_startup bench.

Review of the first cut
-----------------------

The first whole-circuit landing was reviewed by measurement (CI on a fresh clone, single benches on copies, and an independent fit of the records). Rows C1 to C10 are its findings. Where a row is still open, its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ss_cold, f0 code 1: both OTA loops below 0 deg of margin (-23.6 deg), and the filter oscillates. A minimum regular transmission gate is 662 kohm at mid-rail there.
     - High
     - The static selectors and switches use lvt devices at the same widths (about 31 kohm at ss_cold). The clocked gates stay regular.
     - Row ota_phase_margin at every corner (63.0 deg at worst, ff_hot, in the CI run of commit 15a1f64), and rows f0_error_corners and q_error on the filter bench at ss_cold. The ota_loop bench also ran at eight crossings of process, supply, temperature and passives (benches/crossings.toml, doc/crossings.md), 62.0 deg at worst, at ff, 1.98 V and 0 C.
   * - C2
     - Q is 9 to 12 % low at the corners, an additive damping error of about 0.027 in 1/Q.
     - High
     - The elements bench showed that the Q halves' switched-plate parasitics carry the whole error. Shared clocked gates were tried and made it worse. The fixed part is five cells in series, and a 22 fF dummy on c balances the drawn bank's wire on b.
     - Row q_error at every corner with the extracted bank, and the elements bench.
   * - C3
     - Lowpass f0 is 3.3 % high at tt, because the stray on b raises it by Cb/2C with nothing to cancel it.
     - High
     - Four unit cells join bank 1 from b to vA in lowpass alone, sized on the netlist with the extracted bank. The f0unit cell count is sized against the simulated Cr on the same netlist.
     - Row topologies_f0_error with the extracted bank.
   * - C4
     - The notch is about 12 dB deep at f0.
     - Medium
     - Open. The bilinear conductance from c to vcm in notch is not built.
     - Rows notch_depth (30 dB, met at 30.4 dB at tt) and notch_frequency_error (2 %, missed at 6.9 % and listed in signoff/pending) on the notch bench.
   * - C5
     - The scan word loaded or not with the solver's step, and one step of a few ns could flip flops of the shift chain.
     - High
     - The filter bench forces time points through every scan_clk rise and scan_load edge, and reads the word back through scan_out, failing the run when a bit differs.
     - The filter bench at every corner, which fails on any wrong bit of the read-back, and the controller bench's read-back at every corner at reltol 1e-5. Without the points the whole circuit's word did not load at reltol 1e-3 or 1e-4 at tt (design notes, Solver convergence).
   * - C6
     - A load while the filter runs switches everything at once, a read-back reloads the shift register, the reset test sees X from time 0, and a short start pulse can be missed.
     - Medium
     - A load while running returns the filter to reset until the next start, the shadow loads only on a rising scan_load with scan_clk low so a read-back never reloads, and a flop clocked by start catches a pulse of any length.
     - Rows logic_failures and logic_reset_unknowns on the logic bench, which checks the RTL and the synthesised netlist against a reference model and drives rst_n through X to 0.
   * - C7
     - Power is 10.007 uW against the 10 uW stretch.
     - Low
     - One bias unit, 100 nA, into a diode of one unit in each OTA and the vcm buffer, with the same mirror ratios. The monitor branch is not gated.
     - Row power_stretch, met at 9.68 uW at tt (filter bench, whole circuit, build/runs/filter_tt on 2026-12-24).
   * - C8
     - The OTA's devices carry m=, which share one mismatch draw.
     - Medium
     - Each copy in the OTA is its own device line.
     - Row f0_mismatch_sigma on the mismatch bench.
   * - C9
     - The extractor's crossing rule is sensitive to tester noise and drift.
     - Medium
     - The ringing is fitted over the whole held record with a level, a drift and a settling tail, by scipy's least_squares, and the fit reports its uncertainty.
     - Extractor tests with 50 seeds of 0.3 mV noise at Q = 4 and 8, a 1 mV/ms drift and a 2 mV tail of 300 us.
   * - C10
     - The code-15 margin, the vcm follower's stability, the crossing runs and the node-a stray were on no list, and some covers above named tests that did not hold.
     - Medium
     - The ota_loop bench runs code 15 at every corner, the crossings are a make target, and the rest are listed.
     - Rows vcm_phase_margin, stray_a, stray_b_minus_c, vcm_release_error and halfrate_vb. The crossings in doc/crossings.md were rerun on 2026-12-24 with the drawn bank, the present logic and the rail detector's bench, and the filter bench again in the deck of commit 5ad0138, outside CI.

Review of the corners, the drawn bank and the model
---------------------------------------------------

This review reran CI on a fresh clone and single benches on copies of the project, and read the circuits, decks, RTL, model and documents. Rows D1 to D12 are its findings, each with the test or run that covers it now or the reason it is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ngspice's default reltol (1e-3) the core record's f0 and Q moved with the step and the method, f0 from -0.12 to +0.57 % and Q from -2.2 to +5.6 % at tt, so every transient figure was the solver's.
     - High
     - Every bench whose figure is a frequency, a Q, a level or a depth runs at trap, reltol 1e-4, vntol 1e-6, with the step it had. The whole circuit with its logic stays at the default, and gives only the release, the read-back, the ringing and the power.
     - Rows solver_f0_difference and solver_q_difference of the convergence bench (make convergence, outside CI), the ladder of eighteen settings at tt and ss_cold in the design notes (Solver convergence), and runs of the topologies, notch and elements benches at reltol 1e-5 beside 1e-4.
   * - D2
     - f0 grows with the code, since the f0unit cell count centres code 1 by absorbing the stray on a, which is a far smaller share of the higher codes' banks.
     - High
     - Open. The stray on a is to be cut to its budget first, then f0unit and the lowpass trim sized to the true ratio.
     - Item model_tester_codes in signoff/pending, with the codes that miss 2 % on the model. No f0 row above code 1 runs on transistors yet.
   * - D3
     - Node a carries 89 fF at code 1 against the 15 fF budget, and about 42 fF more acts on it in the notch than the strays bench finds. The notch zero sits above the poles.
     - High
     - Open. Bank 2's top-net wire is to be shortened and shielded, and the Q bit selectors taken off a.
     - Rows stray_a, notch_frequency_error and notch_depth, each listed in signoff/pending with its figure.
   * - D4
     - No netlist carries the p-well to deep n-well junction of the isolated wells under the OTA input pairs and the dummy input on c, about 20 fF on c.
     - High
     - Open. The junction is to be added with each well's area and edge, and an equal one on b.
     - Not covered yet. Rows stray_b_minus_c, q_error and notch_depth do not carry the junction.
   * - D5
     - Both whole-circuit benches released the filter four clock periods late at ss_cold, and the notch latched run at tt was reset four periods late. A deck of the buffers and the controller alone at ss_cold never released.
     - High
     - The controller bench runs the input buffers and the controller on transistors at every corner at trap, reltol 1e-5. The cause was the solver, which at reltol 1e-4 and looser flipped flops with their clock and data steady (design notes, Controller). The logic, the netlister and the buffers are unchanged.
     - Rows controller_release, controller_load_reset, controller_trip and controller_readback at every corner, row filter_release on the whole circuit, and the logic bench, which trips the latch count at f0 codes 1, 8 and 15 on the routed netlist. The filter bench forces time points at the clk rises up to the release, and in the CI runs of commits 82ad7a2 and ba5c869 the whole circuit released on time at every corner.
   * - D6
     - At ff_hot vA and vB sat at opposite rails only while the upset held b, and the filter then rang back, so no latch was made. At ss_cold the upset came before the late release.
     - High
     - The upset is timed from run rising and holds b at vdd for four clock periods. A latch counts only if it holds two periods after the upset ends, and a run with none fails. The controller in this bench is its RTL in d_cosim, driving the switch gates through bridges with 1 ns edges, so every event falls on the RTL's clock edge, and the controller bench holds the transistors to that timing. At ff_hot the off pfets of b's reset switch and the lowpass trim selector leak about 0.53 uA into b, and no latch holds with either polarity (design notes, Latched bench).
     - Rows latched_recovery and latched_check at every corner, latched_recovery_topologies and latched_check_topologies at tt. Met at tt and ss_cold and in every topology at tt, open at ff_hot with no latch, listed in signoff/pending.
   * - D7
     - The model's distortion comes from the OTAs' dc transfer alone. On transistors THD is -59.4 dB at tt in lowpass at Q code 7 and 500 mVpp, against the model's -106 dB.
     - High
     - Open. A transistor THD bench and the mechanism in the model are not built.
     - Not covered yet. Row thd_stretch reads met from the model alone.
   * - D8
     - The model's plate parasitics were taken from an ac run after the switched run gave 1.64 % against the transistor record, so model_agreement is partly a fit.
     - Medium
     - Open. Every element is to be measured as the filter drives it, with independent settings printed beside the code-1 row.
     - Row model_agreement at code 1 only (0.24 % at tt at reltol 1e-4, agreement bench run at tt in build/check).
   * - D9
     - The extractor's fit has no alternating term below Q = 2, so notch records at Q codes 3 to 7 are refused or read high, and a record whose ringing stops is accepted.
     - Medium
     - Open.
     - Item model_tester_codes in signoff/pending counts the refused notch records. The extractor tests do not hold these cases yet.
   * - D10
     - The model's tester table gives Q 11.7 to 12.8 % high at Q code 0 in bandpass and notch, close to the 15 % limit.
     - Medium
     - Open. The table was remade from the model bench at tt in the CI run of commit 82ad7a2, with every block simulation at the converged setting. Q code 0 then reads 6.8 to 7.7 % high in bandpass, highpass and notch, and lowpass reads down to -11.5 % at Q code 1. The old figure came with the elements taken at the default tolerance. The elements deck's averaging window reads every Q half about 1.5 % high (design notes, Open design issues), which moves the model's Q by about as much and is not yet corrected. The cause of the rest is not found.
     - Not covered yet. No Q row runs at Q code 0 on transistors.
   * - D11
     - CI took 2332 s on 8 cores and 6201 s confined to two, with the scan preamble's forced points holding about half of each whole-circuit run.
     - Medium
     - The latched runs start from the power-on word or load without read-back, the rows of the longest benches come first among the configuration's own, each whole-circuit bench has its own time-out, and scripts/ci_estimate.py gives the two-core estimate from the job times. The latched runs with forced points at every clk edge took 1905 to 2170 s each. With the controller's RTL in d_cosim they took 268 to 412 CPU seconds in signoff sim runs on 2026-12-24. In the CI run of commit 82ad7a2 they took 259 to 330 s each, and at the default tolerance 119 to 185 s in the CI run of commit ba5c869. The filter bench forces its scan points every 200 ps in place of 50 ps. The whole-circuit record of the filter bench lets its step grow to 1 us between clock edges, the latched bench runs at the default tolerance, and the model and agreement benches run their decks side by side (design notes, CI time).
     - Closed. The CI run of commit ba5c869 took 1462 s on 8 cores, and its job times give 5073 s (85 minutes) on two cores (scripts/ci_estimate.py), both within their aims and given in the README.
   * - D12
     - The fault table, pending rows, review rows C1, C7 and C10, the rail_power reason and the crossings note quoted stale or false figures, the logic model restarted a second start that the RTL merges, no table gave the read-back rule, and the flow times its own resynthesis.
     - Medium
     - Each statement is corrected against the present records. The logic bench's model merges a second start as the RTL does, the README gives the start window and the read-back rule, and the logic bench simulates the flow's routed netlist.
     - Rows logic_failures and logic_reset_unknowns on the RTL, the synthesised netlist and the routed netlist, with second starts at 2.5, 3.5 and 4.5 periods and the latch trip at f0 codes 1, 8 and 15. This table and the README.
