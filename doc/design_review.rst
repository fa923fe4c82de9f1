Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases came from a later reading of the plan. The rows L1 to L8 come from the review of the first landing, which reran it on a scratch copy. The rows T1 to T6 come from the review of the third landing, and U1 to U8 from the review of the fourth landing ("Design review of the architecture plan", sections Review of the third landing and Review of the fourth landing). T1, T2 and T6 are fixed, T3 is measured and misses in one seed with its flat step out of reach, and T3, T4 and T5 stay listed in ``signoff/pending``. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A run marked *run* was made on the schematic, or on the extracted core where the row says so, at the corner named; *not yet run* means the covering part is not built, and it is then listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The .ac and .noise analyses solve their own operating point, so nodes with no DC path (hold nodes in hold, boosted gates in track) settle by gmin. Feedthrough then reads far too good and the switch is off in "track" during noise.
     - serious
     - Each such node is tied through 10 MΩ to a bench source that alter sets from a short transient. The deck prints an Error line and stops, voiding the run, when the operating point misses the transient by more than 5 mV or a sink current by more than 5 %.
     - feedthrough bench (run at tt) and noise bench (run at ss_hot); ``make keeper-check`` (run, recorded in ``runs/keeper_check.txt``) shows both decks voided when the keepers are removed. A first correction of each keeper for junction leakage was needed at ss_hot, where the gate missed its transient value by 5.4 mV.
   * - R2
     - A plain successive-approximation search leaves a one-sided residual of up to one step, which with a step of 2.0 to 2.2 mV at ss_hot breaks the 3 mV offset limit.
     - serious
     - A half-unit centring cell, never searched, is steered to outn while done is low and to outp once done is high, so the residual lies within half a step. The unit is set so that the step stays under 2.2 mV at ss_hot while the reach stays over 45 mV at every corner.
     - trim bench, rows trim_range and trim_step (run at every corner); offset rows (run at every corner on the extracted core); the logic's self-checking bench, row logic_bench (run: 0 failures in the signoff run of 2026-12-24 that the datasheet cites)
   * - R3
     - Well diodes inside the drawn core would fail LVS and lose their nonlinear cost after extraction.
     - serious
     - A separate leaf, nephold_wells, holds every pw2dn and ps2dn diode at drawn areas and is never drawn. The core brings its well nets out as ports.
     - LVS of the core in its analog configuration (run: ``signoff run signoff/nephold_core.toml``, SIGNOFF PASS on 2026-12-24); feedthrough_body_open printed on the extracted core (run at every corner)
   * - R4
     - A blanket 1.95 V rule on every terminal pair fails by construction, because the switch gate sits about 2.8 V above its well in track while the inverted channel screens the oxide.
     - moderate
     - |Vgs|, |Vgd| and |Vds| at most 1.95 V at every instant, |Vgb| only while the channel is off, junction reverse bias printed, gate pull-down cascoded. The sfdr bench computes it over every MOS of the netlist from power-up.
     - row device_stress at ff_cold, from the sfdr bench
   * - R5
     - With the comparator enabled only during calibration, the offset bisection in reset takes no decision.
     - moderate
     - cmp_en follows hold_cmp while rst_n is low and after done. offset_before is defined at the reset state (code 32, centring cell on outn).
     - offset bench, offset_before_mv printed for every seed (run at every corner); logic bench, row logic_bench (run: 0 failures, the same signoff run)
   * - R6
     - At the default reltol the solver accepts about 1 mV of error on the hold nodes, against a 0.5 mV spur at 58 dB and a 0.2 mV ramp step.
     - moderate
     - Whole-circuit decks use reltol 1e-4, vntol 1e-7, chgtol 1e-14, gear and a 10 ps maximum step. ``make convergence`` reruns sfdr and offset at tt ten times tighter and records the change. Looser runs made before L1 was found (trtol 7, or chgtol 1e-14 with the kit's well-diode cards) read 36 to 60 dB, an error of the kit's cards and not of the truncation settings.
     - ``make convergence`` (run at tt, recorded in ``runs/convergence.txt``): SFDR moved by 0.05 dB and the offset after trim stayed on the same 0.2 mV ramp step
   * - R7
     - Slow transistors with low MIM drop the boost below budget, and no planned run combined them.
     - moderate
     - The crossings (ff at 85 °C and 1.71 V, ss_cold and ss_hot with res and cap low, ff_cold with res and cap high) are run outside CI for each block's shortest bench.
     - ``make crossings`` (run, recorded in ``runs/crossings.txt``: every row of its four benches met at the four crossings but device_stress, 2.018 V at ff_cold with res and cap high)
   * - R8
     - The headroom budget left out the hold pedestal, so the sink keeps about 0.23 V rather than 0.25 V.
     - minor
     - Budget corrected. The follower runs in moderate inversion at minimum length so that its Vgs stays near 0.57 V at ss_cold.
     - row sink_headroom at ss_cold, from the sfdr bench
   * - C1
     - Calibration on live data: if the equalizer already sends data when rst_n is released, every decision follows the signal and the part is mistrimmed while every bench, all with quiet inputs, passes.
     - serious
     - The block does not short its inputs. The port table of the README states that vinp and vinn must be held equal at 1.0 V from before rst_n is released until done rises.
     - documentation rule in the README's port table; no bench can judge a user's sequence
   * - C2
     - idle_strobes and stress_v were printed with no limit, so a strobe gate that ignores cmp_en, or an overstressed bootstrap device, would pass.
     - moderate
     - Project rows idle_strobes (at most 0, every corner) and device_stress (at most 1.95 V, every corner since L2) in the sign-off configuration.
     - rows idle_strobes and device_stress
   * - L1
     - The kit's pw2dn and ps2dn cards divide an rs of 900e-12 by the area in um2, which leaves picohms in series with an internal node of about 4e11 S. The well diodes then carry false microamps, the switch well has no operating point through its 150 kΩ resistor, and the whole-circuit transient stops or gives held samples that move 6 to 9 mV rms with the time step.
     - serious
     - The wells use cards that ``scripts/well_cards.py`` derives at build time from the kit's file, with rs alone changed to 900 Ω·µm² and the cells renamed. Each derived card is a cell of the sign-off configuration, and a project row in ``signoff/pending`` whose reason starts with 'tool:' records the kit's defect.
     - ``tests/test_well_cards.py`` (run: 8.7 µA of false current through 10 kΩ with the kit's card, 1.3 pA of leakage through 10 kΩ and 150 kΩ with the derived card); sfdr at tt completes (run, 72.9 dB on the schematic)
   * - L2
     - Device stress misses 1.95 V at every corner: the comparator's stacked set-reset pull-downs, the clock block's stacked strobe and body-phase gates, and the sampler's gate cascode.
     - serious
     - Each middle node of the stacked set-reset, NAND and NOR gates has a small tie device gated by the same input as the device at the rail, the set-reset latch is slower and its outputs carry about 8 fF of gate, the second delay inverter is doubled, and the sampler's gate cascode is a low-threshold device of the same size. The row now holds at every corner but ff_cold, where 60 to 130 mV of edge overshoot on fast logic nodes at 1.89 V is left (185 terminal pairs above 1.95 V, worst 2.020 V at the kit inverters behind the logic's 20 ps bridges). That needs slower edges through the clock block and is listed.
     - row device_stress at every corner (run on the extracted core: 1.923, 1.857, 1.846 and 2.020 V at tt, ss_cold, ss_hot and ff_cold; unmet at ff_cold, listed)
   * - L3
     - Sink headroom (0.207 V at ss_cold) and noise (264 µV at ss_hot) have thin margins before the core's parasitics.
     - moderate
     - The noise asymmetry came from the deck. Its operating point restarted the cosimulated logic at code 0 with done low, so the whole DAC went to outn. The noise and feedthrough decks now tie the code and done to their transient levels for the operating point and check both outputs within 5 mV. The sinks then read 113.5 and 113.1 µV at ss_hot, and noise is 212.4 µV, 2.4 dB under the review's figure. Headroom was not won: three follower and sink sizings reached 0.237 to 0.241 V at ss_cold but each lost SFDR (0.9 dB at tt, or 12 dB at ss_hot), so the follower is unchanged and the margin is listed.
     - rows sink_headroom and noise on the extracted core (run: 0.2074 V at ss_cold, 212.4 µV at ss_hot)
   * - L4
     - Power is the mean of the supply current resampled on a fixed grid, so narrow solver spikes can decide it.
     - moderate
     - The sfdr deck mirrors the supply current into 1 nF (``benches/charge.inc``), so the solver integrates the charge on its own points, and power is the charge drawn over the record times the supply over its length.
     - ``tests/test_power.py`` (run: 6 ps spikes of 100 mA every 2.13 ns on 1 mA, read on the 10 ps output grid, give 1.2817 mA from the charge against 1.2817 mA exactly, and 1.4694 mA from the resampled current); sfdr at tt (run, 2.743 mW on the schematic)
   * - L5
     - The bias node settles with a time constant of about 12 ns and is about 12 mV from its final value at the reset release, and it carries the sinks' drain coupling.
     - moderate
     - The DAC reference runs at 117 µA into sixteen units, because pbias starts at vdd from a dead supply and the 29 µA reference took 200 ns to pull it down. The startup bench ramps the supply and ibias from zero and prints when nbias and pbias stay within 0.5 %, and every bench releases reset at 125 ns, mid-track of clock 31. With the sampled 121 MHz record on the hold nodes, the real bias and ideal bias sources gave outputs within 12 µV differential at ss_cold (SFDR 72.19 against 72.40 dB in that scratch deck), so nbias has no bypass.
     - startup bench and row startup_settle (run: 97.5, 102.9, 103.6 and 92.9 ns at tt, ss_cold, ss_hot and ff_cold); offset rows with reset released at 125 ns (run)
   * - L6
     - The operating-point checks of R1 do not cover the switch wells.
     - moderate
     - The feedthrough and noise decks check both well voltages against the end of the transient (5 mV). In track the wells float at about 0.16 V on their resistors, so the noise deck lifts them there with noiseless current sources, corrected once for the diodes. Noise at tt moved from 241.04 to 240.98 µV.
     - ``make keeper-check`` (run, ``runs/keeper_check.txt``: feedthrough and noise are voided without their keepers, and noise is voided by the well check when the wells are not lifted, case ``tests/cases/no_well_keepers.patch``)
   * - L7
     - BSIM4 has no drain-to-source fringe, so the schematic's feedthrough omits the path that the layout adds (about 3 fF, near -50 dB).
     - moderate
     - The switch's source and drain strips are 0.63 µm wide with a grounded li and first-metal strip over every gate, the input enters from the top and the hold leaves from the bottom. Magic extracts 0.106 fF from inp to holdp. The extracted figure is more than 6 dB inside the limit, so no cancelling copy of the switch is drawn.
     - rows feedthrough and core_feedthrough on the extracted core (run: feedthrough −79.9 dB at worst, ss_hot)
   * - L8
     - The convergence record of R6 was never run, because no run completed.
     - minor
     - Run now that runs complete.
     - ``make convergence`` (run, recorded in ``runs/convergence.txt``)
   * - T1
     - SFDR at ss_hot rests on the followers' third harmonic cancelling the sampler's: the hold nodes read 67.0 dB, the outputs 75.2 dB at 50 µA, 64.3 dB at 45 µA and 57.2 dB at 40 µA.
     - serious
     - The follower's output, about 1.2 pF, slews at the follower's own current on a falling step, and what it has not recovered when the switch opens flows as gate current through the switch and the source into the hold node. The drawn pass and gate nets of the bootstrap delayed the switch by 0.23 ns, which left the follower less of the track phase. A 2 µm start device and an 8 µm pass device remove the delay, and the follower's current and width rose by a fifth, which keeps Vgs and the sink headroom.
     - rows hold_sfdr, hold_sfdr_low_bias, sfdr_low_bias, sfdr_high_bias and sink_headroom_high_bias (run with ``signoff sim`` of the sfdr bench at every corner from 40 to 60 µA, extracted core: hold nodes at least 73.8 dB, outputs at least 66.5 dB, on 14bf5c0; the CI run of 1da2e93, with the comparator's input switches, read 64.8 dB at the hold nodes at ss_hot with 40 µA, listed in ``signoff/pending``); ``make hold-linearity`` (run, recorded in ``runs/hold_linearity.txt``)
   * - T2
     - The trim nulls the decision offset, but the idle comparator's own offset stays in the differential output that the ADC sees: −7.54 to +4.98 mV over the 20 tt seeds.
     - serious
     - The comparator has a 6-bit trim of its own, current steered into its first-stage drains while strobed, and its gates can both be switched to outp. After the release the logic searches the comparator's code with the inputs shorted inside the block, then the lane's code with the comparator trimmed, so the lane's code cancels only the lane's offset. Done rises 18 clocks after the release.
     - rows output_offset_typical and output_offset_corners, offset at the outputs in the idle clocks referred to the input (run: at most 2.07 mV over the first 12 tt seeds of a signoff run of 7862d35, decision offset at most 1.9 mV there); calibration rows (18 clocks); logic_bench, logic_reset and the flow rows
   * - T3
     - The trim step grows with temperature (1.49 mV at ss_cold, 2.00 mV at ss_hot), so a code found cold and read hot keeps about a third of the offset that it cancelled.
     - moderate
     - The drift bench calibrates in one transient, holds both codes, and reads both offsets at the other end of the range in a second transient with the run's mismatch draw. Three attempts at a step flat over temperature failed (a gate-source reference across res_high_po, each recorded in the design notes), so the datasheet states when to recalibrate.
     - row output_offset_after_temperature and the printed row offset_after_temperature (run: drift bench at ss_cold and ss_hot, 5 seeds each, 3.87 mV in ss_cold seed 2 and at most 2.82 mV in the other nine); listed in ``signoff/pending`` with the three attempts at a flat step
   * - T4
     - model_agreement holds at tt only: 5.45 dB at ss_hot and 5.89 dB at ff_cold.
     - moderate
     - Open. The model's parameters now include the comparator's trim step, but the output stage is still its DC transfer alone, and it agrees with the transistors at tt and ss_cold only.
     - row model_agreement_corners (run: 1.722 dB at ss_cold, 5.349 dB at ss_hot and 5.426 dB at ff_cold, `signoff sim` of the model bench on 7862d35; tt 1.373 dB); listed in ``signoff/pending``
   * - T5
     - device_stress reads 2.020 V at ff_cold from edge overshoot on fast logic nodes.
     - moderate
     - The bridges give 200 ps edges, phi_t and phi_tb are ordered at both edges by unequal pull-up and pull-down strengths in the clock block's first two stages, and the weak nodes of the clock block and the comparator's latch carry 10 to 25 fF of gate capacitance. The clock block, the bridges and the core now hold the rule at ff_cold. The comparator's new input-select drive and a few kicks of 1.95 to 1.98 V remain.
     - row device_stress (run: 2.009 V at ff_cold from 2.020 V, sfdr bench in a signoff run of 7862d35; met at the other corners); listed in ``signoff/pending``
   * - T6
     - Each bit is decided once on a noiseless transient; one wrong late decision leaves 1.5 steps, 3.0 mV at ss_hot.
     - moderate
     - The offset bench adds seeded noise at each decision while calibrating: the lane's output noise at the comparator's inputs and the comparator's own noise as a current into its first-stage drains, sized from the comparator bench, which takes each device's channel noise at its gm over the decision (0.34 to 0.44 mV at the hold nodes over the corners). Bit 0 of each search takes the majority of three decisions.
     - rows offset_typical, offset_corners, output_offset_typical and output_offset_corners, run with the noise; printed row comparator_noise
   * - U1
     - The logic's constraint put the comparator's decision 2.8 ns after the rising edge, while dec crossed vdd/2 up to 3.13 ns after it at tt and 3.50 ns at ss_cold, and the cosimulation read dec at the edge with no setup.
     - serious
     - The search runs on the falling edge and reads each decision on the next sampling edge, a full cycle after the one that launched it. Each bit waits one clock for its first decision. The offset bench prints the latest and earliest arrival of dec after the sampling edge, the SDC takes 2.0 and 0.5 ns from those figures with about 0.5 ns of margin, and the cosimulation delays dec by the routed logic's input path and setup at its slow corner (1.22 ns), so a late decision is read stale as it would be on silicon.
     - rows decision_arrival_typical, decision_arrival_corners, decision_earliest_typical and decision_earliest_corners (run: datasheet run, latest 1.34, 1.83, 1.72 and 1.08 ns at tt, ss_cold, ss_hot and ff_cold, earliest 0.90 ns at ff_cold); flow rows on the new constraint (run: datasheet run, 0 route violations, setup slack 0.094 ns, hold slack 0.204 ns, and 0.53 ns of setup slack on the decision path itself)
   * - U2
     - The recalibration rule (15 °C) came from the largest drift over five seeds near midscale, while the drift grows with the offset that the code cancels.
     - serious
     - The drift bench trims the lane away from midscale with an input offset held through both transients, and ``make drift-reach`` gives the drift against the code's distance from midscale over the trim's reach. The datasheet states the rule against that distance, and the lane's code is at the ports trim[5:0]. A step that tracks the follower's gm over temperature remains the real fix (T3).
     - row output_offset_after_temperature_far at ±30 mV (run: datasheet run, 6.78 to 9.99 mV), listed; ``make drift-reach`` (run, recorded in ``runs/drift_reach.txt``: 0.66 mV a code from midscale over 0 to 85 °C at ss_cold and 0.47 mV from 85 to 0 °C at ss_hot)
   * - U3
     - Every SFDR row ran at midscale. Lanes trimmed about 8 codes away read 65.0 and 64.6 dB at the hold nodes at ss_hot with 45 µA.
     - serious
     - Open. The sfdr bench offsets the inputs during calibration only, which trims the lane away from midscale, and prints the code found. The drawn output stage then moved the hold nodes further (T1's mechanism with about a fifth more output load), and its redraw with shorter output runs recovered part of it. A sink stronger at the start of track, or less load on the outputs after calibration, is still to be tried.
     - rows hold_sfdr_trimmed, sfdr_trimmed and the printed trim_code_trimmed (run: datasheet run, hold nodes 62.5 and 63.1 dB at codes 39 and 24, outputs 66.3 and 67.0 dB; the hold nodes are listed in ``signoff/pending``)
   * - U4
     - The model bench wrote the comparator's trim step from a typed-in table.
     - moderate
     - The model bench simulates the comparator's trim at codes 0 and 63 by bisection at each corner (``benches/model_comparator.sp``) and writes the mean step times the follower gain that it measures.
     - model bench (run: datasheet run, comparator step 0.570, 0.611, 0.776 and 0.447 mV at the hold nodes at tt, ss_cold, ss_hot and ff_cold)
   * - U5
     - Bits 1 and 2 of each search were decided once, with the comparator's step about one rms of its noise.
     - moderate
     - Bits 2, 1 and 0 of both searches take the majority of three decisions, and done rises 38 clocks after the release. The sfdr bench's sine starts at clock 70. The record of 20 noise draws on each of the three worst parts is not made yet.
     - offset rows with seeded decision noise (run: datasheet run, decision −1.7 to 2.1 mV and outputs −1.50 to 2.63 mV over the 35 seeds); the noise-draw record is listed in ``signoff/pending``
   * - U6
     - SFDR was shown only at a 1.0 V input common mode.
     - moderate
     - Rows at 0.95 and 1.05 V at every corner, with the sink headroom and the hold nodes printed there.
     - rows sfdr_common_mode, sink_headroom_common_mode and hold_sfdr_common_mode (run: datasheet run, SFDR at least 62.1 dB at every corner at both ends, sink headroom 0.164 V at ss_cold and 0.95 V)
   * - U7
     - The datasheet and README gave figures from six runs on five commits.
     - moderate
     - Every figure and plot now comes from the datasheet run, one ``signoff run`` of each configuration on one commit, or from a make target's record.
     - ``make datasheet-plots`` on that run, ``runs/datasheet_rows.md``
   * - U8
     - CI took far longer than aimed at, and on a shared machine runs passed their time-outs.
     - moderate
     - The comparator bench's noise envelopes are zero outside the decision, its stairs are 24 clocks, and it costs about 7 min of CPU at tt against 19 min before. The offset bench's fine ramp spans ±4 mV, which pays for the longer calibration. ``.ci/run`` prints each configuration's time.
     - ``.ci/run``'s printed times (run: the datasheet run of the lane took 77 min on a machine shared with other simulations; see the CI log for times on a machine of its own)
