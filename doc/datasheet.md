# Nephold datasheet

Nephold is a differential bootstrapped track-and-hold for one lane of the ADC behind the equalizer of an optical-link receiver, on SKY130. You drive it with 0.8 V peak-to-peak differential at a 1.0 V common mode, clock it at 250 MS/s, and read the held value at two source-follower outputs, which drive your ADC's sampling network. It runs from one 1.8 V ±5 % supply over 0 to 85 °C. At power-up it trims its own offset with a 6-bit current DAC and a comparator, under a small block of calibration logic.

Each side samples through a bootstrapped nfet_01v8 switch with switched body floating. The switch sits in a p-well of its own over deep n-well, tied to ground through a res_high_po resistor of 150 kΩ. A small body switch across that resistor grounds the well in hold and lets it float in track, which shunts the drain-body-source path that would otherwise carry the input to the held value ("16.6- and 28-GHz Fully Integrated CMOS RF Switches With Improved Body Floating", Section IV).

Unless a figure names another run, every figure here comes from the datasheet run: one `signoff run` of each configuration on 2026-12-25 (signoff 1.6c, ngspice 45) on the circuits, benches and logic of commit d19199a, which `bash .ci/run` repeats. In that run nephold_core, nephold_output and nephold_clocks were drawn, and the lane simulated them from their extracted layouts (the output stage with its fingers merged). The comparator is drawn too, but its drawn cell decides too slowly at the slow corners, so the lane simulates it from its schematic, with no wire loads. signoff's table labels the lane's rows "schematic" because the lane's configuration is of kind models. `runs/datasheet_values.csv` and `runs/datasheet_rows.md` keep the run's table.

## Block diagram

```
 clk --> clocks --> phi_t, phi_tb, phi_b ------------------------------+ strobe
                                                                        v
 vinp -50R-> sampler_p --holdp--+-- follower_p --> outp --+-- 300 fF --> comparator --> dec --> calibration logic <-- rst_n, hold_cmp
                              1 pF                        |
 vinn -50R-> sampler_n --holdn--+-- follower_n --> outn --+-- 300 fF -->                                |
                              1 pF                        |                                              |
 ibias --> bias --> sinks, DAC reference       trim DAC --+ <-- kit inverters <-- trim[5:0], cmp_en, done
```

The 50 Ω sources and the 300 fF loads belong to the testbench. They stand for the equalizer's output and your ADC's input.

| Block | Contents | Drawn |
|---|---|---|
| nephold_core | both sampling switches with their bootstraps, body switches and well resistors, and the two 1 pF MIM hold capacitors | yes |
| nephold_output | both nfet_01v8_lvt followers in their own wells with the body on the source, their nfet sinks, the trim DAC (PMOS binary sources of 1 to 32 units of 8.8 µA steered into outp or outn, and a half-unit centring cell) and the bias | yes |
| nephold_comparator | PMOS-input StrongARM comparator with its own 6-bit trim and an SR latch, at the follower outputs | yes, not yet used by the lane |
| nephold_clocks | the track, complement, body and strobe phases, at transistor level | yes |
| nephold_cal | the successive-approximation search, synthesisable SystemVerilog | stock OpenROAD flow |

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vinp, vinn | in | 1.0 V ± 0.2 V each | analog inputs, from a 50 Ω source |
| outp, outn | out | about 0.2 to 0.7 V | follower outputs, each loaded by 300 fF and the comparator |
| clk | in | 0 to vdd | 250 MHz sampling clock, high for track, 50 % duty, 40 ps edges in the testbenches |
| ibias | in | 50 µA into the pin | bias current |
| rst_n | in | digital | calibration starts when it is released |
| hold_cmp | in | digital | test input, low in use. High keeps the comparator strobed in reset and after calibration |
| done | out | digital | calibration finished |
| trim[5:0] | out | digital | the lane's code after calibration, 32 at midscale |
| vdd, vss | supply | 1.71 to 1.89 V | one supply |

## Operation

The clock tracks while high and holds while low, so the falling edge is the sampling instant. The clock block drives each bootstrap from phi_t and phi_tb. In track the bootstrap lifts the switch gate to about the supply above the input, and at the falling edge it pulls the gate to ground. phi_b rises after the switch has turned off and falls before it turns on again, at least 257 to 439 ps apart from the switch's edges over the corners (row body_phase_gap of the drawn clock block), so the well is grounded only while the switch is off. The held value appears at outp and outn about one follower Vgs below the hold node, and you should read it late in the hold phase. The testbenches read it 100 ps before the next rising edge.

The comparator is idle in normal operation. It is strobed only during calibration, or while hold_cmp is high, and then it decides when phi_b rises early in each hold phase.

## Start-up and calibration

You must bring up the supply and ibias first and keep rst_n low for at least 125 ns, so that nbias and pbias have settled within 0.5 % before the search starts. The startup bench gives 106.1, 113.2, 113.5 and 101.1 ns at tt, ss_cold, ss_hot and ff_cold (row startup_settle).

The block does not short its own inputs. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

| Step | Time |
|---|---|
| supply and ibias up, rst_n low | at least 125 ns |
| release of rst_n synchronised | 2 clocks |
| comparator's own code, bits 5 to 3 one decision each, bits 2 to 0 the majority of three, with its inputs shorted inside the block | 18 clocks |
| lane's code, the same with the comparator trimmed | 18 clocks |
| done rises after the release | 38 clocks |

In reset both codes are 32. The logic first searches the comparator's own 6-bit code while both comparator gates are switched to outp, so that the lane's offset is out of the loop, and then the lane's code with the comparator trimmed. The search runs on the falling edge. Each decision is read on the sampling edge after the one that launched it, and each bit waits one clock for its first decision and then reads one a clock. A decision of 1 clears the bit under trial. A half-unit centring cell in each DAC, steered one way during its search and the other way after it, centres each residual within half a step. After done the comparator is idle and draws no current unless hold_cmp is high. A new calibration needs rst_n low again.

The comparator's decision must reach the logic's flops within the constraint of its routed timing. The offset bench prints the latest and the earliest arrival of dec after the sampling edge over every search, and rows hold them at 2.0 and 0.5 ns, the SDC's input delays: 

| Corner | Latest arrival | Earliest arrival |
|---|---|---|
| tt, 20 seeds | 1.34 ns | 1.09 ns |
| ss_cold, 5 seeds | 1.83 ns | 1.45 ns |
| ss_hot, 5 seeds | 1.72 ns | 1.37 ns |
| ff_cold, 5 seeds | 1.08 ns | 0.90 ns |

The routed logic has 0.53 ns of setup slack on the decision path at its slow corner with dec at 2.3 ns, and the cosimulation delays dec by the 1.22 ns that the routed flops need before the edge, so a decision that came later would be read stale in every bench, as on silicon.

![Trim transfer](plot_trim_transfer.png)

The trim transfer above is the input that balances the outputs at each of the 64 codes, from the trim bench at each corner, on the drawn output stage. The step at midscale is 1.65, 1.47, 1.98 and 1.51 mV at tt, ss_cold, ss_hot and ff_cold, positive in every corner, and the smaller side of the reach is 58.1, 50.8, 69.4 and 53.7 mV.

![Offset over the seeds](plot_offset_seeds.png)

The offset at the comparator's decision over the mismatch seeds (20 at tt and 5 at each other corner) comes from the offset bench with seeded decision noise. Before trim it is read on a 2 mV ramp, and after trim on a 0.2 mV ramp.

## Performance

Each row gives the specification's limit, or the project's own limit where the row is marked as such. "Drawn" means that the core, the output stage and the clock block came from their extracted layouts and the comparator and the logic's buffers from their schematics.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| SFDR, 121.09 MHz input | ≥ 58 dB | 72.6 | 68.6 | 77.2 | 78.0 | drawn |
| SFDR of the hold nodes at the same instants (project row) | ≥ 66 dB | 80.5 | 79.2 | 75.1 | 83.8 | drawn |
| Hold feedthrough at 122 MHz | ≤ −50 dB | −80.9 | −81.0 | −80.1 | −81.0 | drawn |
| Feedthrough with the body switch held open | printed | −56.1 | −55.7 | −55.5 | −57.3 | drawn |
| Output noise, .noise estimate in track | ≤ 280 µV | | | 197.4 | 210.6 at 85 °C and 1.71 V | drawn |
| Power at 250 MS/s | ≤ 6 mW | 3.61 | | | | drawn |
| Sink headroom (project row) | ≥ 0.2 V | | 0.2094 | | | drawn |
| Device stress (project row) | ≤ 1.95 V | 1.905 | 1.834 | 1.815 | 2.005 | drawn, unmet at ff_cold |
| Offset after trim at the decision, with decision noise | ≤ 3 mV | −1.7 to 1.3 | −1.3 to 1.3 | −1.1 to 2.1 | −0.7 to 0.5 | drawn with logic |
| Output offset after trim, input-referred (project row) | ≤ 3 mV | −1.00 to 2.63 | −1.50 to 0.76 | −1.22 to 1.19 | 0.17 to 1.33 | drawn with logic |
| Calibration clocks from release to done | ≤ 64 | 38 | 38 | 38 | 38 | drawn with logic |
| Trim reach, smaller side | ≥ 45 mV | 58.1 | 50.8 | 69.4 | 53.7 | drawn output stage |
| Trim step at midscale (project row) | ≤ 2.2 mV | 1.65 | 1.47 | 1.98 | 1.51 | drawn output stage |
| Comparator trim reach at the hold nodes (project row) | ≥ 10 mV | 17.7 | 19.1 | 24.1 | 13.5 | schematic comparator, drawn output stage |
| Model SFDR against the transistors, same record | ≤ 2 dB | 2.016 | 2.019 | 8.410 | 5.638 | model and drawn lane, unmet |
| SNDR over 8192 points (stretch) | ≥ 56 dB | 62.8 | | | | model |
| Logic testbench failures, reset unknowns | 0, 0 | 0, 0 | | | | RTL with the model, Icarus |
| Flow: route violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 0.094 ns, 0.204 ns | | | | stock OpenROAD flow at its own slow and fast corners |

Offsets are over 20 mismatch seeds at tt and 5 at each other corner. `runs/datasheet_rows.md` gives every row of the run at every corner and seed range.

![Output spectrum at tt](plot_spectrum_tt.png)

The spectrum is that of the 64 held differential samples of the sfdr bench at tt, with the fundamental in bin 31.

![SFDR against corner](plot_sfdr_corners.png)

## Operating conditions

The rows above hold at the testbench's nominal conditions: ibias of 50 µA, an input common mode of 1.0 V, a lane at midscale, and a code found and read at the same temperature. A receiver sets looser conditions, and project rows hold each of them in every run.

| Condition | What was measured (outputs / hold nodes) | Consequence for you |
|---|---|---|
| ibias 20 % and 10 % low at ss_hot | 64.7 / 61.8 dB at 40 µA and 79.8 / 68.8 dB at 45 µA, against 77.2 / 75.1 dB at 50 µA | the outputs hold 58 dB down to 40 µA, but the hold nodes miss 66 dB at 40 µA (listed). Keep ibias at 45 µA or above |
| ibias 10 % and 20 % high at ss_cold | 67.5 dB with 0.2056 V of sink headroom at 55 µA, 66.5 dB with 0.2022 V at 60 µA | keep ibias at 60 µA or less |
| lane trimmed about 8 codes from midscale (codes 39 and 24), ss_hot, 45 µA | 66.3 / 62.5 dB and 67.0 / 63.1 dB | the outputs hold, the hold nodes miss 66 dB (listed) |
| input common mode 0.95 V | 69.5, 62.1, 69.2 and 75.9 dB at tt, ss_cold, ss_hot and ff_cold, sink headroom 0.164 V at ss_cold | SFDR holds over 1.0 ± 0.05 V. Below about 0.99 V the sinks at ss_cold have less than 0.2 V, which costs SFDR first at ss_cold |
| input common mode 1.05 V | 75.0, 72.8, 83.1 and 80.2 dB, sink headroom 0.255 V at ss_cold | none |
| decisions with noise | seeded noise at every decision while calibrating, from the lane's .noise estimate and the comparator bench's channel-noise estimate (0.39 to 0.45 mV at the hold nodes), with bits 2 to 0 voted | the offset rows are judged with that noise |
| the comparator's trim units when cmp_en falls at done | pbias moves by 6.8 to 7.6 mV and is still 0.9 to 1.5 mV apart over the three idle reads that give the output offset | the output offset is read while pbias settles; near midscale the DAC's outputs share that move |

### Recalibration after a temperature change

The lane's step is the DAC unit over the follower's gm, and it grows with temperature, so a code found at one temperature and read at another keeps part of the offset that it cancelled. The drift is about proportional to the code's distance from midscale, which you can read at trim[5:0]. `make drift-reach` (`runs/drift_reach.txt`, drift bench with the lane trimmed by −40 to +40 mV, no mismatch) gives 0.66 mV for each code from midscale over a change from 0 to 85 °C at ss_cold and 0.47 mV from 85 to 0 °C at ss_hot. Keeping 1.5 mV of the 3 mV for the offset that a lane keeps after trim, recalibrate when the die temperature has moved since the last calibration by more than:

| Code's distance from midscale, trim − 32 in magnitude | Recalibrate within |
|---|---|
| 2 or less | no limit over 0 to 85 °C |
| 4 | 46 °C |
| 8 | 24 °C |
| 16 | 12 °C |
| 24 | 8 °C |
| 31 | 6 °C |

A lane trimmed by −40 mV at ss_cold was read beyond the drift bench's ±16 mV ramp after the move, which that record lists as a failure. A step that tracks the follower's gm over temperature is the fix, and three attempts at it failed (design notes).

## Area

Each cell is drawn by its script under `layout/`, is clean in Magic's and the kit's KLayout DRC, and matches its schematic in netgen LVS in its own configuration of the datasheet run.

| Cell | Area (µm²) | Locked row on the cell alone |
|---|---|---|
| nephold_core | 3608 | core_feedthrough, −80.0 to −80.9 dB (at most −50), both planted faults caught |
| nephold_output | 9157 | output_sink_headroom, 0.2306 V at ss_cold (at least 0.2) |
| nephold_comparator | 5517 | comparator_offset_after_trim, 0.12 to 0.39 mV at tt in the `signoff run` of its configuration on commit 2a83c26, whose runs timed out in the datasheet run on a machine shared with the lane's (at most 3); its own search misreads at ss_hot and ss_cold (listed) |
| nephold_clocks | 921 | body_phase_gap, 257 to 439 ps (at least 0) |
| nephold_cal | 3600 (60 µm die, 117 cells) | flow rows of the lane |

The whole lane as drawn cells is about 22800 µm² before the cells are placed together. The 300 fF loads are your ADC's and are not counted.

![nephold_core layout](nephold_core_layout.png)

## Design review

The plan was reviewed before design work, and each landing since has been reread and rerun. `doc/design_review.rst` keeps every finding with its fix and the run that covers it. Of R1 to R8, C1 and C2 and L1 to L8, every finding is fixed except device stress at ff_cold (L2) and the margin on sink headroom (L3). Of T1 to T6, T1, T2 and T6 are fixed, T3's flat step is out of reach after three attempts, and T4 and T5 stay listed. Of U1 to U8 of the review of the fourth landing, U1, U4, U6, U7 and U8 are built and covered by rows or records, U2 gives the rule below with its far lanes listed, U3's hold nodes are listed, and U5's votes are built with its record of noise draws listed.

## Not yet met

| Item | Best figure | Where it stands |
|---|---|---|
| device stress at ff_cold (project row) | 2.005 V against 1.95 V | recorded attempts, listed in `signoff/pending` |
| model agreement (locked row, and the project row at the other corners) | 2.016 dB at tt, 2.019 dB at ss_cold, 8.41 and 5.64 dB at ss_hot and ff_cold, against 2 dB | the model's output stage is its DC transfer alone (review finding T4), listed; the planted bootstrap fault, judged on that row, is listed with it |
| hold nodes at ss_hot with ibias 40 µA (project row) | 61.8 dB against 66 dB | attempts recorded, listed |
| hold nodes with the lane trimmed 8 codes away (project row) | 62.5 dB against 66 dB | one attempt, listed |
| offset after a temperature change for lanes trimmed ±30 mV (project row) | 6.8 to 10.0 mV against 3 mV | flat step out of reach, recalibration rule above, listed |
| the drawn comparator's own search at ss_hot and ss_cold (project row) | misread decisions | its floorplan's wiring slows its decisions, listed; the lane uses its schematic until then |
| sink headroom margin (review finding L3) | 0.2094 V, row met, 0.232 V aimed at | three recorded attempts, listed |
| noise-draw record, crossings record, phase order at sf | not built or failing | listed |

The kit's pw2dn and ps2dn diode cards write their series resistance so that ngspice leaves picohms in series with the junction, which gives false microamps. The wells use cards that `make wells` derives from the kit's file with only that resistance rescaled, and `signoff/pending` keeps this as a tool row.

## Plots

`make datasheet-plots` draws the four plots above from the folder of a `signoff run signoff/nephold.toml` (build/signoff/nephold by default), writes every row's figures to `runs/datasheet_rows.md` and copies the run's table to `runs/datasheet_values.csv`. `make layout-picture` draws the core's layout.
