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

The figures below come from `signoff sim` and `signoff run` runs of commit 7862d35 on 2026-12-24 (signoff 1.6c, ngspice 45), with nephold_core drawn and extracted by Magic and every other block simulated from its schematic, unless the row names another run. "Stopped run" is a `signoff run signoff/nephold.toml` of 7862d35 that was stopped after the sfdr and feedthrough benches and 12 of the offset bench's tt seeds, to leave the machine to CI. signoff's own table calls such runs "on the schematic", because only the core is extracted. Every `bash .ci/run` repeats every row. `signoff/pending` lists every row still unmet or not built.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| sfdr_typical, sfdr | ≥ 58 dB | 73.2 (tt), 68.3 (ss_cold), 74.1 (ss_hot), 78.2 (ff_cold) dB (stopped run) | all | met |
| hold_sfdr (project row) | ≥ 66 dB | 82.1 (tt), 78.8 (ss_cold), 78.1 (ss_hot), 83.8 (ff_cold) dB (stopped run) | all | met |
| hold_sfdr_low_bias, sfdr_low_bias (project rows) | ≥ 66 dB, ≥ 58 dB | hold nodes 64.8 dB at 40 µA, outputs 69.1 dB at 40 µA and 84.7 dB at 45 µA (CI run of 1da2e93) | ss_hot | hold nodes unmet at 40 µA, listed |
| sfdr_high_bias, sink_headroom_high_bias (project rows) | ≥ 58 dB, ≥ 0.2 V | 67.4 dB and 0.2056 V at 55 µA, 66.4 dB at 60 µA (CI run of 1da2e93) | ss_cold | met |
| power | ≤ 6 mW | 3.52 mW (stopped run) | tt | met |
| sink_headroom | ≥ 0.2 V | 0.209 V (stopped run) | ss_cold | met |
| feedthrough | ≤ −50 dB | −80.9 (tt), −81.0 (ss_cold), −80.1 (ss_hot), −80.9 (ff_cold) dB (stopped run) | all | met |
| feedthrough_body_open | printed | −56.1 (tt), −55.6 (ss_cold), −55.5 (ss_hot), −57.3 (ff_cold) dB (stopped run) | all | printed |
| offset_typical, offset_corners (decision, with decision noise) | ≤ 3 mV | −2.1 to +2.9 mV over the 35 seeds (`signoff sim` on 78b727b); at most 1.9 mV over the first 12 tt seeds (stopped run) | all | met |
| output_offset_typical, output_offset_corners (project rows) | ≤ 3 mV | −1.48 to +2.59 mV over the 35 seeds (`signoff sim` on 78b727b); at most 2.07 mV over the first 12 tt seeds (stopped run) | all | met |
| calibration_typical, calibration_corners | ≤ 64 clocks | 18 clocks (stopped run) | all | met |
| output_offset_after_temperature (project row) | ≤ 3 mV | 3.29 mV in ss_cold seed 5, the other nine 0.01 to 1.80 mV (CI run of 1da2e93); 3.87 mV in seed 2 on 203a509 | ss_cold, ss_hot | unmet, listed |
| model_agreement | ≤ 2 dB | 1.373 dB (model 74.61 dB, transistors 73.24 dB), `signoff sim` of the model bench | tt | met |
| model_agreement_corners (project row) | ≤ 2 dB | 1.722 (ss_cold), 5.349 (ss_hot), 5.426 (ff_cold) dB, `signoff sim` of the model bench | other corners | unmet at ss_hot and ff_cold, listed |
| sndr_model (model) | printed, 56 dB stretch | 62.4 dB, `signoff sim` of the model bench | tt | printed |
| device_stress (project row) | ≤ 1.95 V | 1.89 (tt), 1.81 (ss_cold), 1.80 (ss_hot), 2.01 (ff_cold) V (stopped run) | all | unmet at ff_cold, listed |
| logic_bench, logic_reset | 0 | 0, 0 (`signoff sim` of the logic bench) | no corner | met |

The rows trim_range, trim_step, noise, noise_fast_hot_low_supply, startup_settle, idle_strobes, comparator_trim_range, comparator_noise and the flow rows are judged by every run of `bash .ci/run`, and were not rerun for this table.

The drawn core is signed off alone by `signoff run signoff/nephold_core.toml`, which gave SIGNOFF PASS on 2026-12-24 on commit 7149a56, its two planted faults caught: no DRC error in Magic or in the kit's KLayout deck, an LVS match, and core_feedthrough of −80.8 (tt), −80.9 (ss_cold), −80.0 (ss_hot) and −80.9 (ff_cold) dB on the extracted core, against −50 dB. The same run prints the hold nodes' SFDR under the followers (stretch row core_hold_sfdr): 83.3 (tt), 79.2 (ss_cold), 79.9 (ss_hot) and 85.7 (ff_cold) dB. Its area is 3608 µm² (49.0 × 73.6 µm). The layout is drawn by `layout/nephold_core.py`, and `make layout-picture` draws the picture below.

![nephold_core layout](doc/nephold_core_layout.png)

The whole-circuit decks use reltol 1e-4, vntol 1e-7, chgtol 1e-14, gear and a 10 ps maximum step. `make convergence` reran the sfdr and offset decks at tt with every setting ten times tighter (reltol 1e-5, vntol 1e-8, abstol 1e-13, chgtol 1e-15, 1 ps), and SFDR moved by 0.05 dB while the offset after trim stayed on the same 0.2 mV ramp step (`runs/convergence.txt`, made with the schematic core before it was drawn).

A whole-circuit run with the extracted core costs 1.15 s of CPU a clock for the sfdr deck and 1.19 s for the offset deck at tt, each rerun alone by `make cpu` (`runs/cpu_per_clock.txt`), against a budget of 1.5 s. The whole `signoff run signoff/nephold.toml` took 17 min 17 s on 8 cores. `bash .ci/run` on a clean clone, which repeated every figure above and added the row noise_fast_hot_low_supply, took 897 s on 8 cores.

Longer runs are make targets, each recorded in runs/ with its failures:

| Target | Record | What it runs |
|---|---|---|
| `make convergence` | runs/convergence.txt | sfdr and offset at tt with ten times tighter solver settings |
| `make cpu` | runs/cpu_per_clock.txt | CPU per clock of the sfdr and offset decks at tt |
| `make keeper-check` | runs/keeper_check.txt | the feedthrough and noise decks without their keepers, which must be voided |
| `make crossings` | runs/crossings.txt | sfdr, feedthrough, noise and trim at ff 85 °C 1.71 V, at ss 0 °C and ss 85 °C with res and cap low, and at ff 0 °C 1.89 V with res and cap high, and every bench at the four locked corners with ibias 40 and 60 µA (the record predates the bias part and this circuit, and has not been remade) |
| `make hold-linearity` | runs/hold_linearity.txt | the drawn core's hold nodes under the followers at ss_hot with 40 and 50 µA, then with the followers on ideal copies of the hold nodes, on the core's schematic, and at the other corners |

At the crossings (`make crossings` on 2026-12-24, extracted core) every row held except device_stress at ff 0 °C with res and cap high (2.018 V, the same edge overshoot as at ff_cold). SFDR was at least 69.2 dB, sink headroom at least 0.204 V and noise at most 229.7 µV. The first crossing run voided the noise deck at ff 85 °C 1.71 V, where a single keeper correction left the boosted gates 36 mV from the transient. The deck now repeats the correction, and that crossing is kept as the row noise_fast_hot_low_supply (229.7 µV in `signoff sim` of the noise bench).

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
| vdd, vss | supply | 1.71 to 1.89 V | one supply |

After the supply and ibias come up, rst_n must stay low for at least 125 ns, so that nbias and pbias have settled within 0.5 % before the search starts (startup bench, 103.6 ns at ss_hot). Every bench releases reset at 125 ns.

The block does not short its inputs during calibration. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

## Operation

The clock tracks while high and holds while low, so the falling edge is the sampling instant. phi_b rises 220 to 330 ps after the switch gate falls and falls with the next rising edge, so the well is grounded only while the switch is off. After rst_n is released, the logic synchronises the release in two clocks and then runs two searches of bits 5 to 0, one comparator decision per clock. The first trims the comparator's own offset with a 6-bit current DAC inside the comparator, while both of its gates are switched to outp, so the lane's offset is out of the loop. The second trims the lane with the comparator trimmed. In each search a decision of 1 (outp above outn, or with the inputs shorted, a comparator leaning to 1) clears the bit under trial, and bit 0 takes the majority of three decisions. Done rises 18 clocks after the release. A half-unit centring cell in each DAC, steered one way during its search and the other way after it, centres each residual within half a step. In reset both codes are 32. While rst_n is low and after done, the comparator is strobed only if hold_cmp is high.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; nephold_top, nephold_core and nephold_cal_io are included by the benches |
| layout/ | the gdstk script that draws nephold_core |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and their Python measurements |
| scripts/ | gm/ID sweep, d_cosim build, derived well-diode cards, layout picture, datasheet plots, device area, convergence, CPU, keeper and crossing runs |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | records of runs made outside CI |
| doc/ | datasheet and its plots, design review table, design notes and the layout picture |
| tests/ | pytest tests of the measurements and scripts, test cases, and the planted faults that signoff applies |

Sizes come from the gm/ID tables that `make gmid` writes to build/gmid at each locked corner. Estimated wire loads are capacitors whose names start with `Cwire_`. The drawn core has none, because its wiring comes from extraction.

## Model, logic and flow

The real-number model (model/nephold_model.sv) is run by the command bench `model` (benches/model.py), which simulates the sampler, the output stage and the whole sfdr record at the corner and writes the model's parameter file. In the `bash .ci/run` of 2026-12-24 on a clean clone of commit 96511b2 (extracted core, other blocks schematic), the model bench at tt gave the model's own SFDR as 75.45 dB on the 64-point record, against 73.605 dB from the transistors on the same record, so model_agreement read 1.845 dB (at most 2 dB). The model's SNDR over 8192 points was 61.9 dB (sndr_model, a stretch row). model/nephold_params.svh is the typical corner's parameter file, generated by that bench and used by the logic testbenches. `make logic` runs the self-checking testbench and the reset test in Icarus (failures 0 and reset_unknowns 0 in the same CI run, whose planted polarity fault was caught), and `make flow` takes the calibration logic through the stock OpenROAD flow (0 route violations, setup slack 0.0717 ns and hold slack 0.1943 ns in the same CI run).

A planted circuit fault, `tests/faults/bootstrap_capacitor_tenth.patch`, types the bootstrap capacitor's length as 1.58 µm where 15.8 µm is meant, in the schematic and the layout alike. In a `signoff sim` of the model bench at tt on a patched copy, the on-resistance at 1.0 V read 881 Ω, the model's SFDR 38.7 dB, under the goal's 58 dB, and the transistors' 14.8 dB, so model_agreement read 23.9 dB. signoff 1.6c refuses a [[goal]] as the check that a fault fails, so the goal can't judge this fault: it is judged on the locked row model_agreement, from the same model bench, and `signoff/pending` keeps the goal's part as a tool row.
