# Nephold datasheet

Nephold is a differential bootstrapped track-and-hold for one lane of the ADC behind the equalizer of an optical-link receiver, on SKY130. You drive it with 0.8 V peak-to-peak differential at a 1.0 V common mode, clock it at 250 MS/s, and read the held value at two source-follower outputs, which drive your ADC's sampling network. It runs from one 1.8 V ±5 % supply over 0 to 85 °C. At power-up it trims its own offset with a 6-bit current DAC and a comparator, under a small block of calibration logic.

Each side samples through a bootstrapped nfet_01v8 switch with switched body floating. The switch sits in a p-well of its own over deep n-well, tied to ground through a res_high_po resistor of 150 kΩ. A small body switch across that resistor grounds the well in hold and lets it float in track, which shunts the drain-body-source path that would otherwise carry the input to the held value ("16.6- and 28-GHz Fully Integrated CMOS RF Switches With Improved Body Floating", Section IV).

Unless a figure names another run, every figure here comes from one `signoff run signoff/nephold.toml` of 2026-12-24 on commit a3f15e6 (signoff 1.6c, ngspice 45), called the datasheet run below. In that run nephold_core was drawn and extracted by Magic and every other block was simulated from its schematic with estimated wire loads. Its table is kept in `runs/datasheet_values.csv`, where signoff labels the rows "schematic" because every block but the core is simulated from its schematic.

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

The clock tracks while high and holds while low, so the falling edge is the sampling instant. The clock block drives each bootstrap from phi_t and phi_tb. In track the bootstrap lifts the switch gate to about the supply above the input, and at the falling edge it pulls the gate to ground. phi_b rises 150 to 230 ps after the switch gate has fallen and falls with the next rising edge, so the well is grounded only while the switch is off. The held value appears at outp and outn about one follower Vgs below the hold node, and you should read it late in the hold phase. The testbenches read it 100 ps before the next rising edge.

The comparator is idle in normal operation. It is strobed only during calibration, or while hold_cmp is high, and then it decides when phi_b rises early in each hold phase.

## Start-up and calibration

You must bring up the supply and ibias first and keep rst_n low for at least 125 ns, so that nbias and pbias have settled within 0.5 % before the search starts. The startup bench gives 97.5, 102.9, 103.6 and 92.9 ns at tt, ss_cold, ss_hot and ff_cold (row startup_settle, datasheet run, whole circuit with the extracted core).

The block does not short its own inputs. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

| Step | Time |
|---|---|
| supply and ibias up, rst_n low | at least 125 ns |
| release of rst_n synchronised | 2 clocks |
| bits 5 to 0 decided, one a clock | 6 clocks |
| done rises after the release | 8 clocks in every seed at every corner (datasheet run) |

In reset the code is 32. After the release the logic sets each bit on trial, reads the comparator's decision on the next rising edge, and clears the bit if outp lies above outn. The search leaves the residual on one side, between zero and one step, so a half-unit centring cell is steered to outn during the search and to outp once done is high. The residual then lies within half a step. After done the comparator is idle and draws no current unless hold_cmp is high. A new calibration needs rst_n low again.

![Trim transfer](plot_trim_transfer.png)

The trim transfer above is the input that balances the outputs at each of the 64 codes, from the trim bench of the datasheet run at each corner (schematic followers, DAC and comparator). The step at midscale is 1.66, 1.49, 2.00 and 1.52 mV at tt, ss_cold, ss_hot and ff_cold, and the smaller side of the reach is 58.7, 51.3, 70.1 and 54.2 mV.

![Offset over the seeds](plot_offset_seeds.png)

The offset at the comparator's decision over the mismatch seeds (20 at tt and 5 at each other corner) comes from the offset bench of the datasheet run, with the extracted core. Before trim it is read on a 2 mV ramp and lay between −5 and 7 mV. After trim it is read on a 0.2 mV ramp and its magnitude was at most 1.1 mV.

## Performance

Each row gives the specification's limit, or the project's own limit where the row is marked as such. Source names what was simulated. "Extracted core" means that nephold_core came from its extracted layout and the other blocks from their schematics.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| SFDR, 121.09 MHz input | ≥ 58 dB | 73.6 (tt), 73.0 (ss_cold), 75.2 (ss_hot), 78.3 (ff_cold) dB | all | extracted core | datasheet run |
| Hold feedthrough at 122 MHz | ≤ −50 dB | −80.7 (tt), −80.8 (ss_cold), −79.9 (ss_hot), −80.7 (ff_cold) dB | all | extracted core | datasheet run |
| Feedthrough with the body switch held open | printed | −55.9 (tt), −55.5 (ss_cold), −55.3 (ss_hot), −57.1 (ff_cold) dB | all | extracted core | datasheet run |
| Output noise, differential (.noise estimate in track mode) | ≤ 280 µV rms | 212.4 µV | ss_hot | extracted core | datasheet run |
| Offset after trim at the decision, 20 seeds | ≤ 3 mV | at most 1.1 mV | tt | extracted core with logic | datasheet run |
| Offset after trim at the decision, 5 seeds each | ≤ 3 mV | at most 1.1 mV | ss_cold, ss_hot, ff_cold | extracted core with logic | datasheet run |
| Offset before trim | printed | −5 to 7 mV | all | extracted core with logic | datasheet run |
| Calibration clocks from release to done | ≤ 64 | 8 | all, every seed | extracted core with logic | datasheet run |
| Power at 250 MS/s | ≤ 6 mW | 3.02 mW | tt | extracted core | datasheet run |
| Model SFDR against the transistors, same record | ≤ 2 dB | 1.85 dB (model 75.45 dB, transistors 73.6 dB) | tt | model and extracted core | datasheet run |
| SNDR over 8192 points (stretch) | ≥ 56 dB | 61.9 dB | tt | model | datasheet run |
| Sink headroom (project row) | ≥ 0.2 V | 0.207 V | ss_cold | extracted core | datasheet run |
| Trim reach (project row) | ≥ 45 mV | 58.7 (tt), 51.3 (ss_cold), 70.1 (ss_hot), 54.2 (ff_cold) mV | all | schematic | datasheet run |
| Trim step (project row) | ≤ 2.2 mV | 1.66 (tt), 1.49 (ss_cold), 2.00 (ss_hot), 1.52 (ff_cold) mV | all | schematic | datasheet run |
| Noise at ff, 85 °C, 1.71 V (project row) | ≤ 280 µV rms | 229.7 µV | crossing | extracted core | datasheet run |
| Start-up settling (project row) | ≤ 125 ns | 92.9 to 103.6 ns | all | extracted core | datasheet run |
| Comparator strobes after done (project row) | 0 | 0 | all | extracted core with logic | datasheet run |
| Device stress (project row) | ≤ 1.95 V | 1.92 (tt), 1.86 (ss_cold), 1.85 (ss_hot), 2.02 (ff_cold) V | all | extracted core | datasheet run, unmet at ff_cold |
| Logic testbench failures, reset unknowns | 0, 0 | 0, 0 | no corner | RTL with the model, Icarus | datasheet run |
| Logic routed, setup and hold slack with 5 % derate | 0 violations, ≥ 0 ns | 0, 0.0717 ns, 0.1943 ns | kit's ss and ff Liberty | stock OpenROAD flow | datasheet run |

![Output spectrum at tt](plot_spectrum_tt.png)

The spectrum is that of the 64 held differential samples of the sfdr bench at tt in the datasheet run, with the fundamental in bin 31. The largest spur sits in bin 29, the image of the third harmonic.

![SFDR against corner](plot_sfdr_corners.png)

## Operating conditions

The rows above hold at the testbench's nominal conditions: ibias of 50 µA, an input common mode of 1.0 V, and a code found and read at the same temperature. A receiver sets looser conditions. The ibias figures below come from `signoff sim` runs of the sfdr bench on commit 14bf5c0 with the extracted core, and the project rows hold_sfdr_low_bias, sfdr_low_bias, sfdr_high_bias and sink_headroom_high_bias hold them. The common-mode runs were made for this datasheet, and the other figures come from the scratch runs on the extracted core of "Design review of the architecture plan", section Review of the third landing. None of them is from the datasheet run.

| Condition | What was measured | Consequence for you |
|---|---|---|
| ibias 10 % and 20 % low at ss_hot | SFDR 73.7 dB at 45 µA and 85.0 dB at 40 µA, against 71.2 dB at 50 µA. The hold nodes alone read 79.0 dB at 45 µA and 73.8 dB at 40 µA | none down to 40 µA. The hold nodes lose about 1 dB for each µA below 45 µA, because the followers settle later |
| ibias 10 % and 20 % high at ss_cold | SFDR 67.4 dB and 0.2055 V of sink headroom at 55 µA, 66.5 dB and 0.2021 V at 60 µA | keep ibias at 60 µA or less. The sink headroom falls by about 3.6 mV for each 5 µA |
| input common mode at ss_cold | sink headroom 0.189 V at 0.98 V and 0.226 V at 1.02 V, against 0.207 V at 1.0 V, and SFDR 69.9 and 76.0 dB (`signoff sim` of the sfdr bench at ss_cold with vcm 0.98 and 1.02 V, 2026-12-24, extracted core) | keep the input common mode at 0.992 V or above, because each 10 mV lower costs about 9 mV of headroom. No run has measured an upper bound |
| output offset after trim | the trim nulls the offset at the comparator's decision, but the differential output keeps the comparator's own offset, −7.54 to +4.98 mV input-referred over the 20 tt seeds | your ADC sees the output offset, not the decision offset. Trim it in the ADC's own calibration until the lane takes the comparator's offset out |
| decisions with noise | each bit is decided once, and no bench adds the lane's or the comparator's noise to the decisions | one wrong late decision leaves up to 1.5 steps, 3.0 mV at ss_hot |
| temperature after calibration | the step grows from 1.49 mV at ss_cold to 2.00 mV at ss_hot (trim bench, datasheet run), so a code found at 0 °C and read at 85 °C keeps about a third of the offset that it cancelled | recalibrate after the die temperature has moved by more than about 40 °C since the last calibration |

The recalibration rule follows from the step's change of about 0.4 % per °C between the two ss corners. The offsets before trim in the datasheet run have a sigma of 3.0 mV over the 35 seeds, so a lane at three sigma cancels about 9 mV and gains about 0.036 mV for each °C of change. The 1.9 mV left between the worst residual of 1.1 mV and the 3 mV limit is then used up after about 50 °C, and the rule keeps a margin below that. This is an estimate from the trim bench's steps, and no bench has yet calibrated at one temperature and read at the other.

## Area

The core is drawn by `layout/nephold_core.py`. It is clean in Magic's and the kit's KLayout DRC and matches its schematic in netgen LVS (`signoff run signoff/nephold_core.toml` of 2026-12-24 on the tree that added this datasheet: SIGNOFF PASS, with nephold_core.area_um2 = 3608.4 and both of its planted faults caught). Its two halves mirror about the centre line, and each switch sits in its own p-well ring inside a deep n-well.

![nephold_core layout](nephold_core_layout.png)

| Block | Area (µm²) | Source |
|---|---|---|
| nephold_core | 3608 (49.0 × 73.6 µm) | drawn |
| nephold_cal | 2500 (50 × 50 µm die, 669 µm² of cells at 44 % utilization) | stock OpenROAD flow in the datasheet run |
| followers, trim DAC, bias, comparator, clocks | 2026 of devices (900, 767, 295, 35 and 29) | device area from the schematics, `python3 scripts/device_area.py` |
| whole lane | about 10600 | estimate: the blocks not yet drawn at the core's ratio of drawn to device area (2.2) |

The device area is W × L of every MOS and w × l of every resistor and MIM capacitor, with no spacing, wells or wiring. The core's 1630 µm² of devices took 3608 µm² once drawn, and the estimate for the whole lane applies the same ratio to the undrawn blocks. The 300 fF loads are your ADC's and are not counted.

## Design review

The plan was reviewed before design work, and each landing since has been reread and rerun. `doc/design_review.rst` keeps every finding with its fix and the run that covers it. Of R1 to R8, C1 and C2 and L1 to L8, every finding is fixed and covered by a row or a recorded run, except two that stay listed in `signoff/pending`: device stress at ff_cold (L2, 2.020 V against the 1.95 V rule, from edge overshoot on fast logic nodes at 1.89 V) and the margin on sink headroom (L3, 0.207 V against 0.2 V at ss_cold, with 0.232 V aimed at). Of the six findings of the review of the third landing, T1 is fixed, with the hold nodes at 73.8 dB or more at every corner from 40 to 60 µA, and T2 to T6 are open. They are the conditions in the table of the previous section, the model's agreement at the other corners (5.45 dB at ss_hot and 5.89 dB at ff_cold in the review's scratch runs, against 1.85 dB at tt) and device stress at ff_cold.

## Not yet met

| Item | Best figure | Where it stands |
|---|---|---|
| device stress at ff_cold (project row) | 2.020 V against 1.95 V | three recorded attempts, listed in `signoff/pending` |
| sink headroom margin (review finding L3) | 0.207 V, row met, 0.232 V aimed at | three recorded attempts, listed |
| output offset after trim | −7.54 to +4.98 mV at tt | review finding T2, not yet built, listed |
| offset with noisy decisions, offset after a temperature change | not measured | review findings T6 and T3, not yet built, listed |
| model agreement at the corners other than tt | 5.89 dB at ff_cold | review finding T4, not yet built, listed |

The kit's pw2dn and ps2dn diode cards write their series resistance so that ngspice leaves picohms in series with the junction, which gives false microamps. The wells use cards that `make wells` derives from the kit's file with only that resistance rescaled, and `signoff/pending` keeps this as a tool row.

## Plots

`make datasheet-plots` draws the four plots above from the folder of a `signoff run signoff/nephold.toml` (build/signoff/nephold by default) and copies that run's table to `runs/datasheet_values.csv`. `make layout-picture` draws the layout.
