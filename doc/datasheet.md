# Nephold datasheet

Nephold is a differential bootstrapped track-and-hold for one lane of the ADC behind the equalizer of an optical-link receiver, on SKY130. You drive it with 0.8 V peak-to-peak differential at a 1.0 V common mode, clock it at 250 MS/s, and read the held value at two source-follower outputs, which drive your ADC's sampling network. It runs from one 1.8 V ±5 % supply over 0 to 85 °C. At power-up it trims its own offset with a 6-bit current DAC and a comparator, under a small block of calibration logic.

Each side samples through a bootstrapped nfet_01v8 switch with switched body floating. The switch sits in a p-well of its own over deep n-well, tied to ground through a res_high_po resistor of 150 kΩ. A small body switch across that resistor grounds the well in hold and lets it float in track, which shunts the drain-body-source path that would otherwise carry the input to the held value ("16.6- and 28-GHz Fully Integrated CMOS RF Switches With Improved Body Floating", Section IV).

Unless a figure names another run, every figure here comes from one `signoff run signoff/nephold.toml` of 2026-12-24 on commit a3f15e6 (signoff 1.6c, ngspice 45), called the datasheet run below. In that run nephold_core was drawn and extracted by Magic and every other block was simulated from its schematic with estimated wire loads. Its table is kept in `runs/datasheet_values.csv`, where signoff labels the rows "schematic" because every block but the core is simulated from its schematic. The datasheet run predates the wider follower, the faster bootstrap, the controlled clock edges and the comparator's own trim, so the figures that those change are given from later runs, each named where it is used.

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

| Block | Contents |
|---|---|
| nephold_core | both sampling switches with their bootstraps, body switches and well resistors, and the two 1 pF MIM hold capacitors (drawn) |
| nephold_follower | an nfet_01v8_lvt source follower in its own well with the body on the source, and an nfet sink, one for each side |
| nephold_trimdac | PMOS binary current sources of 1 to 32 units (8.8 µA unit) steered into outp or outn, and a half-unit centring cell |
| nephold_comparator | PMOS-input StrongARM comparator with an SR latch, at the follower outputs |
| nephold_bias | the diode for ibias, the sink mirrors and the DAC's PMOS reference |
| nephold_clocks | the track, complement, body and strobe phases, at transistor level |
| nephold_cal | the successive-approximation search, synthesisable SystemVerilog |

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
| vdd, vss | supply | 1.71 to 1.89 V | one supply |

## Operation

The clock tracks while high and holds while low, so the falling edge is the sampling instant. The clock block drives each bootstrap from phi_t and phi_tb. In track the bootstrap lifts the switch gate to about the supply above the input, and at the falling edge it pulls the gate to ground. phi_b rises 220 to 330 ps after the switch gate has fallen and falls with the next rising edge, so the well is grounded only while the switch is off. The held value appears at outp and outn about one follower Vgs below the hold node, and you should read it late in the hold phase. The testbenches read it 100 ps before the next rising edge.

The comparator is idle in normal operation. It is strobed only during calibration, or while hold_cmp is high, and then it decides when phi_b rises early in each hold phase.

## Start-up and calibration

You must bring up the supply and ibias first and keep rst_n low for at least 125 ns, so that nbias and pbias have settled within 0.5 % before the search starts. The startup bench gives 97.5, 102.9, 103.6 and 92.9 ns at tt, ss_cold, ss_hot and ff_cold (row startup_settle, datasheet run, whole circuit with the extracted core; a `signoff sim` of 14bf5c0 gave 97.6, 104.7, 105.5 and 92.3 ns).

The block does not short its own inputs. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

| Step | Time |
|---|---|
| supply and ibias up, rst_n low | at least 125 ns |
| release of rst_n synchronised | 2 clocks |
| comparator's own code, bits 5 to 0 with its inputs shorted inside the block, bit 0 voted | 8 clocks |
| lane's code, bits 5 to 0 with the comparator trimmed, bit 0 voted | 8 clocks |
| done rises after the release | 18 clocks (stopped run of 7862d35, 12 tt seeds) |

In reset both codes are 32. The logic first searches the comparator's own 6-bit code while both comparator gates are switched to outp, so that the lane's offset is out of the loop, and then the lane's code with the comparator trimmed. In each search the logic sets each bit on trial, reads the comparator's decision on the next rising edge, and clears the bit if the decision is 1. Bit 0 takes the majority of three decisions, so that one noisy decision near balance does not move the code. A half-unit centring cell in each DAC, steered one way during its search and the other way after it, centres each residual within half a step. After done the comparator is idle and draws no current unless hold_cmp is high. A new calibration needs rst_n low again.

![Trim transfer](plot_trim_transfer.png)

The trim transfer above is the input that balances the outputs at each of the 64 codes, from the trim bench of the datasheet run at each corner. That run was made on commit a3f15e6, before the follower was widened and the comparator got its own trim, and the plot has not been redrawn since (schematic followers, DAC and comparator). The step at midscale is 1.66, 1.49, 2.00 and 1.52 mV at tt, ss_cold, ss_hot and ff_cold, and the smaller side of the reach is 58.7, 51.3, 70.1 and 54.2 mV.

![Offset over the seeds](plot_offset_seeds.png)

The offset at the comparator's decision over the mismatch seeds (20 at tt and 5 at each other corner) comes from the offset bench of the same datasheet run of a3f15e6, with one search and no decision noise. Before trim it is read on a 2 mV ramp and lay between −5 and 7 mV. After trim it is read on a 0.2 mV ramp and its magnitude was at most 1.1 mV. With both searches and seeded decision noise, the first 12 tt seeds of a stopped `signoff run` of commit 7862d35 read at most 1.9 mV at the decision and at most 2.07 mV at the outputs, the offset that your ADC sees.

## Performance

Each row gives the specification's limit, or the project's own limit where the row is marked as such. Source names what was simulated. "Extracted core" means that nephold_core came from its extracted layout and the other blocks from their schematics.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| SFDR, 121.09 MHz input | ≥ 58 dB | 73.2 (tt), 68.3 (ss_cold), 74.1 (ss_hot), 78.2 (ff_cold) dB | all | extracted core | stopped run |
| SFDR of the hold nodes at the same instants (project row) | ≥ 66 dB | 82.1 (tt), 78.8 (ss_cold), 78.1 (ss_hot), 83.8 (ff_cold) dB | all | extracted core | stopped run |
| Hold feedthrough at 122 MHz | ≤ −50 dB | −80.9 (tt), −81.0 (ss_cold), −80.1 (ss_hot), −80.9 (ff_cold) dB | all | extracted core | stopped run |
| Feedthrough with the body switch held open | printed | −56.1 (tt), −55.6 (ss_cold), −55.5 (ss_hot), −57.3 (ff_cold) dB | all | extracted core | stopped run |
| Offset after trim at the decision, with decision noise | ≤ 3 mV | at most 1.9 mV over 12 seeds | tt | extracted core with logic | stopped run |
| Output offset after trim, input-referred (project row) | ≤ 3 mV | at most 2.07 mV over 12 seeds | tt | extracted core with logic | stopped run |
| Calibration clocks from release to done | ≤ 64 | 18 | tt, 12 seeds | extracted core with logic | stopped run |
| Power at 250 MS/s | ≤ 6 mW | 3.52 mW | tt | extracted core | stopped run |
| Sink headroom (project row) | ≥ 0.2 V | 0.209 V | ss_cold | extracted core | stopped run |
| Device stress (project row) | ≤ 1.95 V | 1.89 (tt), 1.81 (ss_cold), 1.80 (ss_hot), 2.01 (ff_cold) V | all | extracted core | stopped run, unmet at ff_cold |
| Model SFDR against the transistors, same record | ≤ 2 dB | 1.37 dB (model 74.61 dB, transistors 73.24 dB) | tt | model and extracted core | `signoff sim` of the model bench |
| The same at the other corners (project row) | ≤ 2 dB | 1.72 (ss_cold), 5.35 (ss_hot), 5.43 (ff_cold) dB | other corners | model and extracted core | `signoff sim` of the model bench, unmet at ss_hot and ff_cold |
| SNDR over 8192 points (stretch) | ≥ 56 dB | 62.4 dB | tt | model | `signoff sim` of the model bench |
| Logic testbench failures, reset unknowns | 0, 0 | 0, 0 | no corner | RTL with the model, Icarus | `signoff sim` of the logic bench |

"Stopped run" is a `signoff run signoff/nephold.toml` of commit 7862d35 that was stopped after the sfdr and feedthrough benches and 12 of the offset bench's tt seeds. The `signoff sim` runs are of the same commit with the model bench writing the comparator's trim step. The other rows (noise, trim reach and step, start-up, idle strobes, the comparator's trim reach and noise, the offset after a temperature change and the flow) are judged by every run of `bash .ci/run` and are not in this table.

![Output spectrum at tt](plot_spectrum_tt.png)

The spectrum is that of the 64 held differential samples of the sfdr bench at tt in the datasheet run of a3f15e6 (not redrawn), with the fundamental in bin 31. The largest spur sits in bin 29, the image of the third harmonic.

![SFDR against corner](plot_sfdr_corners.png)

## Operating conditions

The rows above hold at the testbench's nominal conditions: ibias of 50 µA, an input common mode of 1.0 V, and a code found and read at the same temperature. A receiver sets looser conditions. The ibias figures below come from `signoff sim` runs of the sfdr bench on commit 14bf5c0 with the extracted core, before the clock block's edges were slowed and the comparator's input switches were added, and the project rows hold_sfdr_low_bias, sfdr_low_bias, sfdr_high_bias and sink_headroom_high_bias hold them in every run of `bash .ci/run`. One later run on the merged clock block (commit bc531db) read 76.2 dB at the outputs and 68.4 dB at the hold nodes at ss_hot with 40 µA, and 66.5 dB with 0.2022 V of headroom at ss_cold with 60 µA. With the comparator's input switches added (CI run of commit 1da2e93), the hold nodes read 64.8 dB at ss_hot with 40 µA, under the 66 dB of row hold_sfdr_low_bias, which is listed, and 72.4 dB at 45 µA, with the outputs at 69.1 and 84.7 dB. Keep ibias at 45 µA or above until that row is met. The common-mode runs were made with the circuit of commit a3f15e6.

| Condition | What was measured | Consequence for you |
|---|---|---|
| ibias 10 % and 20 % low at ss_hot | SFDR 73.7 dB at 45 µA and 85.0 dB at 40 µA, against 71.2 dB at 50 µA. The hold nodes alone read 79.0 dB at 45 µA and 73.8 dB at 40 µA | none down to 40 µA. The hold nodes lose about 1 dB for each µA below 45 µA, because the followers settle later |
| ibias 10 % and 20 % high at ss_cold | SFDR 67.4 dB and 0.2055 V of sink headroom at 55 µA, 66.5 dB and 0.2021 V at 60 µA | keep ibias at 60 µA or less. The sink headroom falls by about 3.6 mV for each 5 µA |
| input common mode at ss_cold | sink headroom 0.189 V at 0.98 V and 0.226 V at 1.02 V, against 0.207 V at 1.0 V, and SFDR 69.9 and 76.0 dB (`signoff sim` of the sfdr bench at ss_cold with vcm 0.98 and 1.02 V, 2026-12-24, extracted core) | keep the input common mode at 0.992 V or above, because each 10 mV lower costs about 9 mV of headroom. No run has measured an upper bound |
| output offset after trim | the comparator's own offset is trimmed first with its inputs shorted inside the block. With decision noise the outputs after trim read −1.48 to +1.87 mV input-referred over the 20 tt seeds, 0.87 to 2.08, 1.28 to 2.59 and −0.88 to 1.68 mV over the 5 seeds of ss_cold, ss_hot and ff_cold, and the decision offset −2.1 to +2.9 mV (`signoff sim` of the offset bench on 78b727b) | your ADC sees the output offset, which the rows output_offset_typical and output_offset_corners hold within 3 mV |
| decisions with noise | the offset bench adds seeded noise at every decision while calibrating, sized from the lane's .noise estimate (225 µV) and the comparator bench's channel-noise estimate (0.34 to 0.44 mV at the hold nodes over the corners), and bit 0 of each search is voted | the offset rows are judged with that noise |
| temperature after calibration | the lane's step grows from 1.47 mV at ss_cold to 1.98 mV at ss_hot (trim bench, `signoff sim` of 14bf5c0). The drift bench calibrates at one end of the range and reads both offsets at the other. Calibrated at 0 °C and read at 85 °C, the outputs read 1.37, 3.87, 2.82, 1.59 and 1.38 mV over the five ss_cold seeds, and calibrated at 85 °C and read at 0 °C at most 1.88 mV (`signoff sim` of the drift bench on 203a509), so row output_offset_after_temperature misses in one seed and is listed. Three attempts at a step that stays flat over temperature failed | recalibrate after the die temperature has moved by more than 15 °C since the last calibration |

The recalibration rule follows from the drift bench. The output offset moved by at most about 0.021 mV for each °C of change, and the worst output offset right after calibration (2.59 mV, offset bench at ss_hot with decision noise, `signoff sim` on 78b727b) leaves 0.41 mV to the 3 mV limit, which about 20 °C uses up. The rule keeps a margin below that.

## Area

The core is drawn by `layout/nephold_core.py`. It is clean in Magic's and the kit's KLayout DRC and matches its schematic in netgen LVS (`signoff run signoff/nephold_core.toml` of 2026-12-24 on the tree that added this datasheet: SIGNOFF PASS, with nephold_core.area_um2 = 3608.4 and both of its planted faults caught). Its two halves mirror about the centre line, and each switch sits in its own p-well ring inside a deep n-well.

![nephold_core layout](nephold_core_layout.png)

| Block | Area (µm²) | Source |
|---|---|---|
| nephold_core | 3608 (49.0 × 73.6 µm) | drawn |
| nephold_cal | 2500 (50 × 50 µm die, 669 µm² of cells at 44 % utilization) | stock OpenROAD flow in the datasheet run, before the logic's second search |
| followers, trim DAC, bias, comparator, clocks | 2026 of devices (900, 767, 295, 35 and 29) | device area from the schematics of a3f15e6, `python3 scripts/device_area.py`, not remade for the wider follower and the comparator's trim |
| whole lane | about 10600 | estimate: the blocks not yet drawn at the core's ratio of drawn to device area (2.2) |

The device area is W × L of every MOS and w × l of every resistor and MIM capacitor, with no spacing, wells or wiring. The core's 1630 µm² of devices took 3608 µm² once drawn, and the estimate for the whole lane applies the same ratio to the undrawn blocks. The 300 fF loads are your ADC's and are not counted.

## Design review

The plan was reviewed before design work, and each landing since has been reread and rerun. `doc/design_review.rst` keeps every finding with its fix and the run that covers it. Of R1 to R8, C1 and C2 and L1 to L8, every finding is fixed and covered by a row or a recorded run, except two that stay listed in `signoff/pending`: device stress at ff_cold (L2, 2.020 V against the 1.95 V rule, from edge overshoot on fast logic nodes at 1.89 V) and the margin on sink headroom (L3, 0.207 V against 0.2 V at ss_cold, with 0.232 V aimed at). Of the six findings of the review of the third landing, T1, T2 and T6 are fixed and covered by rows (T1's hold nodes at 40 µA and ss_hot, 64.8 dB, slipped under 66 dB again when the comparator's input switches were added, and are listed), and T3 is measured by the drift bench, with a flat step out of reach after three attempts. T4 (the model's agreement at ss_hot and ff_cold, 5.35 and 5.43 dB against 2 dB), the offset after a temperature change (3.87 mV in one seed) and T5 (device stress at ff_cold, now 2.009 V from 2.020 V) stay listed.

## Not yet met

| Item | Best figure | Where it stands |
|---|---|---|
| device stress at ff_cold (project row) | 2.009 V against 1.95 V | recorded attempts, listed in `signoff/pending` |
| sink headroom margin (review finding L3) | 0.209 V, row met, 0.232 V aimed at | three recorded attempts, listed |
| model agreement at ss_hot and ff_cold (project row) | 5.35 and 5.43 dB against 2 dB | review finding T4, the output stage's dynamics not yet in the model, listed |
| hold nodes at ss_hot with ibias 40 µA (project row) | 64.8 dB against 66 dB | attempts recorded, listed |
| offset after a temperature change (project row) | 3.87 mV against 3 mV in one of ten seeds | three recorded attempts at a flat step, listed, recalibration rule above |

The kit's pw2dn and ps2dn diode cards write their series resistance so that ngspice leaves picohms in series with the junction, which gives false microamps. The wells use cards that `make wells` derives from the kit's file with only that resistance rescaled, and `signoff/pending` keeps this as a tool row.

## Plots

`make datasheet-plots` draws the four plots above from the folder of a `signoff run signoff/nephold.toml` (build/signoff/nephold by default) and copies that run's table to `runs/datasheet_values.csv`. `make layout-picture` draws the layout.
