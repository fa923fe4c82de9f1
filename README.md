# Nephold

Nephold is a differential bootstrapped track-and-hold for one lane of the ADC behind the equalizer of an optical-link receiver. It samples 0.8 V peak-to-peak differential at a 1.0 V common mode and 250 MS/s, on SKY130 at 1.8 V ±5 % and 0 to 85 °C. Each side has a bootstrapped nfet_01v8 switch with switched body floating, a 1 pF MIM hold capacitor and an nfet_01v8_lvt source follower. At power-up a successive-approximation search, written in SystemVerilog and run in ngspice through d_cosim and Verilator, trims the offset with a 6-bit current DAC that steers current between the two follower branches.

The switch well is tied to ground through res_high_po, and a small body switch across that resistor grounds the well in hold and lets it float in track. Grounding the well in hold shunts the drain-body-source path that would otherwise carry the input to the hold node ("16.6- and 28-GHz Fully Integrated CMOS RF Switches With Improved Body Floating", Section IV).

```
 clk --> clocks --> phi_t, phi_tb, phi_b ------------------------------+ strobe
                                                                        v
 vinp -50R-> sampler_p --holdp--+-- follower_p --> outp --+-- 300 fF --> comparator --> dec --> calibration logic <-- rst_n, hold_cmp
                              1 pF                        |                                      (SystemVerilog, d_cosim)
 vinn -50R-> sampler_n --holdn--+-- follower_n --> outn --+-- 300 fF -->                                |
                              1 pF                        |                                              |
 ibias --> bias --> sinks, DAC reference       trim DAC --+ <-- kit inverters <-- trim[5:0], cmp_en, done
```

The datasheet (`doc/datasheet.md`) is the user guide: ports, start-up and calibration, every row with its source and run, the operating conditions over which the rows are known to hold, the area and what is not yet met.

## Quick start

These two commands set everything up on a fresh machine of this kind and run the main job, the sfdr bench at tt, which prints SFDR and power:

```
python3 -m pip install -r requirements.txt && make all
make sfdr-tt
```

The tests run with:

```
python3 -m pytest -q tests
```

`signoff` is a required tool. `signoff run signoff/nephold.toml` runs every bench at every locked corner and judges each row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints. `bash .ci/run` installs the Python packages, builds from source, runs the tests and the sign-off, and prints the pending list.

## Results

The figures below come from the datasheet run: one `signoff run` of each configuration on 2026-12-25 (signoff 1.6c, ngspice 45) on the circuits, benches and logic of commit d19199a, which `bash .ci/run` repeats. The lane simulates nephold_core, nephold_output and nephold_clocks from their extracted layouts, the output stage with its fingers merged, and the comparator from its schematic, because its drawn cell decides too slowly at the slow corners. signoff's own table calls the lane's rows "on the schematic", because the lane's configuration is of kind models. `runs/datasheet_rows.md` gives every row at every corner and `signoff/pending` lists every row still unmet or not built.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| sfdr_typical, sfdr | ≥ 58 dB | 72.6 | 68.6 | 77.2 | 78.0 | met |
| hold_sfdr (project row) | ≥ 66 dB | 80.5 | 79.2 | 75.1 | 83.8 | met |
| feedthrough | ≤ −50 dB | −80.9 | −81.0 | −80.1 | −81.0 | met |
| feedthrough_body_open (printed) | | −56.1 | −55.7 | −55.5 | −57.3 | printed |
| noise (.noise estimate in track) | ≤ 280 µV | | | 197.4 | 210.6 at 85 °C, 1.71 V | met |
| power | ≤ 6 mW | 3.61 | | | | met |
| sink_headroom | ≥ 0.2 V | | 0.2094 | | | met |
| device_stress (project row) | ≤ 1.95 V | 1.905 | 1.834 | 1.815 | 2.005 | unmet at ff_cold, listed |
| offset after trim at the decision, with decision noise | ≤ 3 mV | −1.7 to 1.3 | −1.3 to 1.3 | −1.1 to 2.1 | −0.7 to 0.5 | met |
| output offset after trim (project row) | ≤ 3 mV | −1.00 to 2.63 | −1.50 to 0.76 | −1.22 to 1.19 | 0.17 to 1.33 | met |
| calibration | ≤ 64 clocks | 38 | 38 | 38 | 38 | met |
| decision arrival after the sampling edge (project rows) | 0.5 to 2.3 ns | 1.09 to 1.34 | 1.45 to 1.83 | 1.37 to 1.72 | 0.90 to 1.08 | met |
| trim_range, trim_step | ≥ 45 mV, ≤ 2.2 mV | 58.1, 1.65 | 50.8, 1.47 | 69.4, 1.98 | 53.7, 1.51 | met |
| startup_settle | ≤ 125 ns | 106.1 | 113.2 | 113.5 | 101.1 | met |
| model_agreement | ≤ 2 dB | 2.016 | 2.019 | 8.410 | 5.638 | unmet, listed |
| sndr_model (stretch, model) | 56 dB | 62.8 | | | | printed |

The offsets run over 20 mismatch seeds at tt and 5 at each other corner. The receiver's conditions are held by project rows at ss_hot and ss_cold:

| Condition | Figures (outputs / hold nodes) | Status |
|---|---|---|
| ibias 40 and 45 µA at ss_hot | 64.7 / 61.8 dB and 79.8 / 68.8 dB | hold nodes at 40 µA unmet, listed |
| ibias 55 and 60 µA at ss_cold | 67.5 dB with 0.2056 V of headroom, 66.5 dB with 0.2022 V | met |
| lane trimmed to codes 39 and 24, ss_hot, 45 µA | 66.3 / 62.5 dB and 67.0 / 63.1 dB | hold nodes unmet, listed |
| input common mode 0.95 V | 69.5, 62.1, 69.2 and 75.9 dB at tt, ss_cold, ss_hot and ff_cold, sink headroom 0.164 V at ss_cold | met |
| input common mode 1.05 V | 75.0, 72.8, 83.1 and 80.2 dB | met |
| code found at 0 °C and read at 85 °C, and the reverse | at most 2.24 mV over the ten ss seeds, 6.8 to 10.0 mV for lanes trimmed by ±30 mV | far lanes unmet, listed, recalibration rule in the datasheet |

Each drawn cell is signed off alone by its own configuration in the same run:

| Cell | Area | Locked row on the cell alone | Verdict |
|---|---|---|---|
| nephold_core | 3608 µm² | core_feedthrough ≤ −50 dB | SIGNOFF PASS, both planted faults caught |
| nephold_output | 9157 µm² | output_sink_headroom 0.2306 V at ss_cold (≥ 0.2 V) | SIGNOFF PASS |
| nephold_clocks | 921 µm² | body_phase_gap 257 to 439 ps (≥ 0 ps) | SIGNOFF PASS |
| nephold_comparator | 5517 µm² | comparator_offset_after_trim 0.12 to 0.39 mV at tt (≤ 3 mV, `signoff run` of its configuration on commit 2a83c26; its runs timed out in the datasheet run on a machine shared with the lane's) | its project row at the other corners unmet, listed |

Each is clean in Magic's and the kit's KLayout DRC and matches in netgen LVS. The whole lane as drawn cells is about 22800 µm² with the logic's 60 µm die, before the cells are placed together.

![nephold_core layout](doc/nephold_core_layout.png)

The whole-circuit decks use reltol 1e-4, vntol 1e-7, chgtol 1e-14, gear and a 10 ps maximum step. `make convergence` reran the sfdr and offset decks at tt with every setting ten times tighter and SFDR moved by 0.05 dB (`runs/convergence.txt`, made with the schematic core before it was drawn, not rerun since).

Longer runs are make targets, each recorded in runs/ with its failures:

| Target | Record | What it runs |
|---|---|---|
| `make convergence` | runs/convergence.txt | sfdr and offset at tt with ten times tighter solver settings |
| `make cpu` | runs/cpu_per_clock.txt | CPU per clock of the sfdr and offset decks at tt |
| `make keeper-check` | runs/keeper_check.txt | the feedthrough and noise decks without their keepers, which must be voided |
| `make crossings` | none kept | sfdr, feedthrough, noise and trim at ff 85 °C 1.71 V, at ss 0 °C and ss 85 °C with res and cap low, and at ff 0 °C 1.89 V with res and cap high, and every bench at the four locked corners with ibias 40 and 60 µA. It has not been run on the drawn lane, and its earlier record, which predated the bias work, was removed |
| `make drift-reach` | runs/drift_reach.txt | the drift bench at ss_cold and ss_hot with the lane trimmed by −40 to +40 mV, and the recalibration rule against the code's distance from midscale |
| `make phase-order` | runs/phase_order.txt | the order and spacing of phi_t, phi_tb and phi_b at the kit's sf and fs corners on the drawn clock block |
| `make hold-linearity` | runs/hold_linearity.txt | the drawn core's hold nodes under the followers at ss_hot with 40 and 50 µA, then with the followers on ideal copies of the hold nodes, on the core's schematic, and at the other corners |

The noise deck repeats its keeper correction four times, because at ff 85 °C 1.71 V (a crossing of the ranges) a single correction left the boosted gates 36 mV from the transient. That crossing is kept as the row noise_fast_hot_low_supply.

The kit's pw2dn and ps2dn cards cannot be used as they are in ngspice, because they scale their series resistance by 1e-12 and ngspice then divides it by the area in um2 as well, which leaves picohms in series with the junction. The wells use cards that `make wells` derives from the kit's file with rs alone scaled, so the kit's text is not copied into this repository. `signoff/pending` keeps this as a row whose reason starts with 'tool:'.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vinp, vinn | in | 1.0 V ± 0.2 V each | analog inputs |
| outp, outn | out | about 0.2 to 0.7 V | follower outputs, each loaded by 300 fF and the comparator |
| clk | in | 0 to vdd | 250 MHz sampling clock, high for track, 50 % duty |
| ibias | in | 50 µA into the pin | bias current |
| rst_n | in | digital | calibration starts when it is released |
| hold_cmp | in | digital | test input, low in use; high keeps the comparator strobed in reset and after calibration |
| done | out | digital | calibration finished |
| trim[5:0] | out | digital | the lane's trim code, 32 at midscale, for the recalibration rule of the datasheet |
| vdd, vss | supply | 1.71 to 1.89 V | one supply |

After the supply and ibias come up, rst_n must stay low for at least 125 ns, so that nbias and pbias have settled within 0.5 % before the search starts (startup bench, 113.5 ns at ss_hot in the datasheet run). Every bench releases reset at 125 ns.

The block does not short its inputs during calibration. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

## Operation

The clock tracks while high and holds while low, so the falling edge is the sampling instant. phi_b rises after the switch gate has fallen and falls with the next rising edge, so the well is grounded only while the switch is off (row body_phase_gap of the drawn clock block). After rst_n is released, the logic synchronises the release in two clocks and then runs two searches of bits 5 to 0. The first trims the comparator's own offset with a 6-bit current DAC inside the comparator, while both of its gates are switched to outp, so the lane's offset is out of the loop. The second trims the lane with the comparator trimmed. In each search a decision of 1 (outp above outn, or with the inputs shorted, a comparator leaning to 1) clears the bit under trial.

The search runs on the falling edge. A decision is taken early in hold and arrives up to about 1.5 ns after the sampling edge, so the logic reads it on the next sampling edge, where the synthesised flops have a full cycle for it. A new code is first sampled one edge after it is set, so each bit waits one clock and then reads one decision a clock. Bits 5 to 3 take one decision and bits 2 to 0 the majority of three, and done rises 38 clocks after the release. A half-unit centring cell in each DAC, steered one way during its search and the other way after it, centres each residual within half a step. In reset both codes are 32. While rst_n is low and after done, the comparator is strobed only if hold_cmp is high.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; nephold_top, nephold_core, nephold_output and nephold_cal_io are included by the benches |
| layout/ | one gdstk script a drawn cell: nephold_core, nephold_output, nephold_comparator and nephold_clocks |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and their Python measurements |
| scripts/ | gm/ID sweep, d_cosim build, derived well-diode cards, the extraction's finger merge, layout picture, datasheet plots, device area, and the runs recorded in runs/ |
| signoff/ | one sign-off configuration for the lane and one for each drawn cell, the locked limits and the pending list |
| runs/ | records of runs made outside CI |
| doc/ | datasheet and its plots, design review table, design notes and the layout picture |
| tests/ | pytest tests of the measurements and scripts, test cases, and the planted faults that signoff applies |

Sizes come from the gm/ID tables that `make gmid` writes to build/gmid at each locked corner. Estimated wire loads are capacitors whose names start with `Cwire_`. The drawn cells have none, because their wiring comes from extraction, and only the calibration logic's buffers in nephold_cal_io keep them.

Magic extracts every finger as a transistor of its own, which more than doubled the lane's CPU for the output stage alone. `make extracted` runs `signoff extract` on the output stage and `scripts/reduce_extraction.py`, which merges the fingers of each device back into one transistor with their summed areas and keeps every capacitor, and the lane simulates that netlist through the cell's `extracted` key.

## Model, logic and flow

The real-number model (model/nephold_model.sv) is run by the command bench `model` (benches/model.py), which simulates the sampler, the drawn output stage, the comparator's trim and the whole sfdr record at the corner and writes the model's parameter file. In the datasheet run the model's own SFDR at tt read 74.615 dB on the 64-point record, against 72.598 dB from the transistors on the same record, so model_agreement read 2.016 dB, just over its 2 dB. The drawn output stage took the transistors down by 0.6 dB, which the model, whose output stage is its DC transfer alone, does not see, and the row is listed. The model's SNDR over 8192 points was 62.8 dB (sndr_model, a stretch row). model/nephold_params.svh is the typical corner's parameter file from that run, copied as `make model-params` does, and the logic testbenches read it. `make logic` runs the self-checking testbench and the reset test in Icarus (failures 0 and reset_unknowns 0), and `make flow` takes the calibration logic through the stock OpenROAD flow (0 route violations, setup slack 0.094 ns and hold slack 0.204 ns in the datasheet run). The decision path itself has 0.53 ns of setup slack at the slow corner with dec constrained to 2.3 ns after the falling edge (OpenSTA on the routed netlist of that run).

A planted circuit fault, `tests/faults/bootstrap_capacitor_tenth.patch`, types the bootstrap capacitor's length as 1.58 µm where 15.8 µm is meant, in the schematic and the layout alike. In a `signoff sim` of the model bench at tt on a patched copy, the on-resistance at 1.0 V read 881 Ω, the model's SFDR 38.7 dB, under the goal's 58 dB, and the transistors' 14.8 dB, so model_agreement read 23.9 dB. signoff 1.6c refuses a [[goal]] as the check that a fault fails, so the goal can't judge this fault: it is judged on the locked row model_agreement, from the same model bench, and `signoff/pending` keeps the goal's part as a tool row.
