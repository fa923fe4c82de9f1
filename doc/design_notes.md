# Design notes

Each entry is a failure met while building the circuit, with its cause and the fix. Figures come from the schematic at the corner named, unless an entry says the extracted core.

## Devices and sizing

- The first gm/ID tables showed a constant gm. The sweep read device quantities without saving them, so ngspice kept only the last point. `scripts/gmid.py` now saves gm, gds and cgg of every device before the sweep.
- nfet_01v8_lvt at L = 0.15 µm has a threshold near 0.59 V at tt, higher than at long length, so the follower cannot run in strong inversion within the 0.2 V sink headroom. It runs at gm/ID of about 23 at ss_cold, 440 µm wide, with Vgs of 0.57 V at 0.43 mA.
- With the follower in moderate inversion the trim transfer is logarithmic at the ends of the code range, and the first unit of 6.5 µA reached only 46 mV at tt. The unit was raised to 7.3 µA, which gives 59 mV of reach at tt and 54 mV at ff_cold with a 2.0 mV step at ss_hot (trim bench).
- Output noise read 282 µV at tt, with most of it below 100 MHz. Flicker noise of the 192/0.5 sinks dominated. The sinks are now 384/1 with the bias diode at the same length, which brought the noise to 207 µV at tt in the same deck.
- The first comparator took 1.5 ns to resolve 0.5 mV at ss_cold, because |Vt| of pfet_01v8 is about 0.85 V there. Input fingers of 1 µm (lowest |Vt|), lvt cross-coupled NMOS, a wider tail and a stronger output latch bring it to 0.5 ns at 0.3 and 0.55 V common mode. At 0.8 V common mode it still takes 0.9 ns, which is listed.
- A 32 µm comparator pair gave 4.9 mV offset sigma, because the cross-coupled PMOS pass a third of their threshold shift to the input. The pair is 64 µm and the cross PMOS 12 µm, for about 3.5 mV sigma at tt.
- An apparent 2 µA idle current of the comparator was its tail node discharging through the junction after each strobe, not a DC path. A never-strobed run draws 1.8 nA.
- The delay inverters of the clock block had L = 0.5 µm and put phi_b 430 ps after phi_t. Minimum inverters give 150 to 230 ps over the corners.
- w = 6 µm in 2 fingers of nfet_01v8 falls in a model bin whose mobility turns negative at ff. The cascoded pull-down uses fingers of 4 µm.
- The middle nodes of the stacked NAND, NOR and set-reset gates floated once both devices were off. They took the lower device's channel charge and sat 0.23 V past the rail at ff_cold, which put 2.1 V across a device. A small tie device, gated by the same input as the device at the rail, now drives each middle node.
- The fast rise of one set-reset output kicked the other, held only by a small PMOS, 0.3 V above vdd at tt. The latch was made slower, because its decision is read more than 1 ns later, and each output got about 8 fF of gate load.
- phi_t's edge kicked the output of the minimum delay inverter 0.16 V above vdd at tt. Doubling the second stage brought it to 0.12 V.
- The sampler's middle node ran ahead of the boosted gate when Moff turned on, which put 2.01 V across the gate cascode at ss_hot. A wider cascode costs about 2.6 mV of boost for each µm, so a low-threshold cascode of the same size is used.
- At 1.89 V, the 60 to 130 mV by which fast logic edges overshoot the rail already break the 1.95 V stress rule, so device stress at ff_cold is now set by edge rates: phi_b at each rising clock edge (2.016 V), the kit inverters behind the 20 ps bridges of the calibration logic, and phi_tb. A 10 fF load on phi_b took its overshoot only from 0.114 to 0.085 V, and 100 ps bridge edges, tried in a copy, removed the inverters from the list but left the clock block at 2.02 V. This stays listed.
- Lowering the follower's Vgs for more sink headroom needs more width or less current, and both slow its output. At ss_hot the hold node needs about 1 ns of the 2 ns track phase, and what the follower has not settled by the end of track is copied into the hold node through Cgs. Three attempts (an 800 µm follower with 0.75 µm sinks, an 800 µm follower with the old sinks, and a 600 µm follower at 0.8 times the current) reached 0.237 to 0.241 V at ss_cold but lost 0.9 dB of SFDR at tt or 12 dB at ss_hot, so the follower is unchanged.
- From a dead supply, pbias started at vdd, because about 800 µm² of DAC gates held it there, and the 29 µA reference needed 200 ns to pull it down. The reference now runs at 140 µA into sixteen DAC units, and the bias settles in about 100 ns (startup bench).
- At ss_hot the hold nodes read 55.8 dB with ibias at 40 µA and 66.6 dB at 50 µA on the extracted core, against 69.0 dB at 40 µA on the core's schematic and 90.8 dB with the followers driven from ideal copies of the hold nodes (`make hold-linearity` on the circuit of cd649c0, `runs/hold_linearity.txt` of commit 840266b). Two things combine. The drawn pass net carries about 11 fF and the switch gate net about 20 fF that the schematic lacks, and the 0.42 µm start device took 0.3 ns to pull the pass gate down, so the switch began to move the hold node 0.66 ns into track instead of 0.43 ns. A falling step near Nyquist then slews the follower's output, about 1.2 pF, at the follower's own current for most of what is left of the track phase. Whatever the follower has not recovered when the switch opens flows as gate current through the switch and the 50 Ω source, and that error grows steeply as the bias falls. The start device is now 2 µm and the pass device 8 µm, which starts the hold node 0.44 ns into track on the extracted core and gives 68.0 dB at 40 µA (hold_linearity bench, ss_hot, commit b33f96c).
- Placing the follow and start devices beside the PMOS devices, to shorten the pass net, left its extracted capacitance at 11 fF and the hold nodes at 56.9 dB (hold_linearity bench, ss_hot, 40 µA, on the layout of cd649c0 with the row reordered), so the wiring is not where that capacitance comes from. The row was left as drawn.
- A larger hold capacitor, tried by editing the extracted netlist of the reordered row with the start device at 2 µm and the pass device at 8 µm, read 65.4 dB at 1.5 pF and 64.6 dB at 2 pF, against 68.2 dB at 1 pF (ss_hot, 40 µA, hand runs of the hold_linearity deck). The slower track bandwidth costs more than the smaller share of the follower's gate capacitance saves.
- With the faster bootstrap the hold nodes still fell from 79.6 dB at 50 µA to 68.0 dB at 40 µA at ss_hot, because the follower was still recovering from the falling step. More current alone costs sink headroom at ss_cold, where 10 % more current left 0.2005 V at the equivalent of 55 µA, and 10 % more current with a 400 µm follower gave only 72.1 dB at 40 µA (hand runs of the hold_linearity deck on the extracted core of b33f96c, with the follower and ibias edited). The follower's current and width were raised together by a fifth, to 440 µm at 14.3 times the bias diode with the DAC reference scaled alike, which keeps Vgs and the headroom where they were. The hold nodes then read 74.4 dB at ss_hot with 40 µA and at least 78.2 dB at every other corner and current from 40 to 60 µA (hold_linearity bench, commit 14bf5c0).

- The comparator's trim was first weighted by width, 1 to 32 one-micrometre fingers of pfet_01v8 at L = 2 µm in one device a bit. Its step from code 31 to 32 ran the wrong way by 0.5 mV at tt, because the kit's models bin and shift the threshold by total width, which left the 32-finger bit 4 % short of 32 units. Each bit now repeats one unit device.
- A pfet_01v8 of 4 µm in fingers at L = 1 to 4 µm, and an nfet_01v8_lvt of 4 µm in two fingers at ff, fall in model bins whose saturation velocity or channel-length modulation turns negative, and ngspice stops on the parameter check. Bit 2 of the comparator's trim is two devices, and the input-select switches are single fingers or 4 µm fingers.
- The comparator's trim current first flowed into xa and xb between strobes as well, through the reset devices. At full code it held one node 40 mV above the other at each strobe and the transfer was not monotonic (code 31 at +7.4 mV and code 32 at −4.6 mV at tt). The current is now sunk to ground between strobes and passed to xa and xb only while strobed.
- With 4 µm input-select switches (about 300 Ω), the code found with the inputs shorted left up to 1.9 mV at the decision at ss_hot over 8 seeds, because kickback through mismatched switches differs between the shorted and the normal selection. Switches of 16 µm (62 Ω at tt) leave at most 0.42 mV (comparator alone, 8 seeds at tt and at ss_hot).
- The comparator's first trim reference was its own, a mirror of ibias switched on with cmp_en. Its 64 unit gates took over 100 ns to come down from vdd, longer than the comparator's search, so in the whole circuit the search ran without trim current, drove the code to 0 and left the outputs 10.6 mV off (offset bench at tt, seed 2). The units now hang on the trim DAC's pbias, which is settled whenever the comparator is enabled, and their sink opens while it is idle.
- Each unit of the comparator's trim draws 0.7 µA from pbias. Units of 1.3/1.5 µm gave a step of 0.82 mV at tt, coarser than the comparator's own noise, and units of 1/2 µm give 0.50 mV (0.39 mV at ff_cold, 0.68 mV at ss_hot) with a reach of 12 to 21 mV on each side.
- Three attempts to make the trim step flat over temperature fed the DAC's pbias diode from a loop that holds the gate-source voltage of an nfet_01v8_lvt across res_high_po, whose current falls with temperature as the follower's gm does (trim bench at ss, 0 and 85 °C, against 1.49 and 2.00 mV, a ratio of 1.34). With 86 % of the reference from a 100 µm device at 20 µA and a 540 µm output mirror, the step went from 1.66 to 2.00 mV (1.20). With the device at 400 µm, the output mirror's ratio drifted by 11 % between 0 and 85 °C through DIBL, because its drain sat 0.5 V lower than the loop's, and the reference fell to 80 µA (range 34.6 mV at ss_cold). At L = 4 µm the step went from 1.81 to 1.98 mV (1.09), but its output mirror is 1600/4 µm, about 6400 µm² and 55 pF of gate, almost twice the core's area, and cannot start within the 125 ns that the bias is given. The reference must put at least 117 µA into the DAC's diode to pull its 800 µm² of gate down in time, and a gate-source reference that supplies that much in weak inversion needs this area. The DAC keeps its ibias mirror, and the comparator's trim now keeps most of the offset out of the lane's code, so the lane's code cancels only the lane's own offset.
## Layout

- Magic couples first metal at 0.25 µm spacing by 88 aF/µm and li at 0.31 µm by 57 aF/µm, so switch fingers at the standard pitch put about 3.5 fF from input to hold, about −50 dB on 1 pF. The switch strips are 0.63 µm wide, with a grounded li and first-metal strip over each gate, which leaves 0.106 fF from inp to holdp and −80 dB of extracted feedthrough.
- The core's LVS stopped because the core's schematic uses nephold_sampler, whose subcircuit is in its own file. The configurations list the sampler as a cell with no layout.
- The n-tap ring first sat inside the p-well (nsdm.1), the tap-ring corners had overlapping contacts (licon.1, licon.3), poly contacts were 0.19 µm from p-diffusion (licon.9 with psdm.5a), the resistor's implant was 0.315 µm from the row's tap implant (psdm.1), and first metal fell short at strip ends (met1.5, licon.7). Each was moved in the script.
- Magic extracts the p-well to deep n-well junction as a linear 8.4 fF from each well to vdd, which the pw2dn diode counts again, and it counts the top plate's fourth metal over each MIM as extra capacitance (52 fF on each hold node). Both err toward more feedthrough and more load.

## Logic build

- vlnggen names its library after the first `.v` source, so with `.sv` sources it wrote a hidden file called `.so`. The build script links the wrapper under a `.v` name in its work folder.
- vlnggen exits with status 0 when Verilator fails. The build script deletes the old library first and checks that the new one exists and exports `Cosim_setup`.
- A symbol check through `nm | grep -q` failed under `pipefail`, because grep stops early and nm gets SIGPIPE. The output is captured first and then searched.

## Benches and solver

- Vectors made with `let` belong to the plot of the last analysis, so the trim and offset decks lost them at the next `op` or `tran`. They keep results in control variables instead.
- The whole-circuit transient stopped with a time step too small at random points (at 29.05 ns at tt with chgtol 1e-16), and at looser truncation (trtol 7, or chgtol 1e-14) it completed with held samples that moved 6 to 9 mV rms with the maximum step, so SFDR read 36 to 60 dB with spurs in non-harmonic bins. method=trap, a 5 ps step, vntol 1e-6 and wider clock-block fingers each moved the point of failure without removing it, and KLU stopped at a switch-well diode. The cause was the kit's pw2dn and ps2dn cards, which write the series resistance as 900e-12 ohm um2 while ngspice divides it by the area in um2. A 390 um2 well then has 2.3 pOhm in series and an internal node of about 4e11 S, whose roundoff shows as microamps of false current, and the switch well has no operating point through its 150 kohm resistor. The wells now use cards that `scripts/well_cards.py` derives at build time from the kit's file, with rs written as 900 ohm um2 and nothing else changed, and `tests/test_well_cards.py` shows the kit card's false current beside the derived card's leakage. The sfdr deck at tt then completes at chgtol 1e-14 and reads 72.9 dB on the schematic (`signoff sim` of sfdr at tt).
- ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present, and the decks keep it there. With the well cards corrected, chgtol 1e-14 is accurate enough, and the decks use it because the review of the first landing measured about half the CPU time of 1e-16 (0.9 against 2.0 s a clock at tt). `make convergence` records the check at ten times tighter settings.
- The noise deck first started its transient with the clock high and stopped at 0.4 ps with a time step too small. The clock source now has a DC value of vdd for the operating point and starts its pulse low, as in the other benches.
- The SFDR post script failed when the power window ended exactly at the last time point. The record runs 2 ns past the last sample.
- Saving every node of the 96-clock record wrote a raw file of about 1 GB. The deck writes on the 10 ps output grid and the post script removes the raw file once it has read it.
- The first SFDR measurement counted the Nyquist bin at twice its amplitude. The spectrum is now scaled to single-sided amplitudes, which a test checks.
- Power read as the mean of the supply current on the output grid gave one figure per narrow spike that the grid happened to catch. The sfdr deck mirrors the supply current into 1 nF and the post script takes the charge drawn over the record. The integrator first sat in the shared harness, where the feedthrough deck's own `op` found its node with no DC path and gave a singular matrix. Only the sfdr deck includes it now, with a `.ic` that holds the node during the transient's operating point.
- The operating points of the noise and feedthrough decks restarted the cosimulated logic at code 0 with done low, while their transients sat at the reset code 32. The whole DAC went to outn, one follower ran at 145 µA against 590 µA on the other, and the two sinks read 163 and 94 µV at ss_hot. The decks now tie the first buffer of each trim bit and of done to its transient level for the operating point and check both outputs within 5 mV, which gives 212.6 µV at ss_hot on the schematic.
- A deck copied out of signoff and run with plain ngspice read 276.7 µV where signoff read 264.3 µV, because signoff's runs take the kit's spinit (`ngbehavior=hsa`). Copy `$PDK_ROOT/sky130A/libs.tech/ngspice/spinit` beside such a deck as `.spiceinit`.
- At ff, 85 °C and 1.71 V (a crossing of the ranges) the noise deck was voided, because one keeper correction left the boosted gates 36 mV from the transient. Junction leakage from the boosted node grows steeply with voltage when hot, so a single linear step falls short. The deck repeats the correction four times (1.0 mV left), and the case is a row of its own.
- In track the switch wells float at about 0.16 V on their resistors, while the operating point left them at ground. The noise deck lifts them with noiseless current sources and checks them against the transient, and the feedthrough deck checks that they are grounded in hold.

- A seeded trrandom source that changes on the 10 ps grid collided with a strobe edge of the pulse source and stopped the transient with a time step of 1.25e-23 s. The noise sources change 3 ps off the grid.
- In a B-source, `floor(time/{60*period})` stayed at 0 over the whole record, while `floor(time*{1/(60*period)})` steps as meant. The comparator bench writes the division as a product.
- `alter @source_$name[pwl] = [...]` with the source's name built from a control variable left the source unchanged without an error. `alter source_$name pwl = [...]` works.
- The comparator's noise at first held each device's drain noise at its gm averaged over the decision, from the strobe's rise on. It read 0.68 mV at the hold nodes at tt, because the latch devices' noise then entered while they were still off and their nodes most sensitive. The bench now takes each device's gm(t) over one noiseless period and repeats it (0.41 mV at tt).
- A noise run of the comparator alone costs about 13 min of CPU, mostly in the 10 ps noise steps, and the bisections first took as long again with two strobes each. They now read the first strobe (0.14 mV from the second at tt).
- To cut the comparator bench's cost, its noise envelopes are zero outside 2.2 to 3.4 ns of each period, so they set no breakpoints there, and its stairs are 24 clocks instead of 50: 7 min 10 s of CPU at tt against 18 min 44 s, with the trim reach unchanged (17.988 mV) and the noise 410.8 against 392.8 µV, within the fit's standard error of about 60 µV, which the bench now prints. A 20 ps noise grid read 307.9 µV and was dropped, and envelope points placed on the random source's instants stopped the transient with a time step too small (`signoff sim` of the comparator bench at tt).
- `signoff sim` of the offset bench at tt without `--samples` runs all 20 seeds and the nominal deck as well, and takes no `--samples 1`. Take two samples for a single look.
## Model, logic and flow

- The model's first sampling block ran on the clock's falling edge while the stepping loop, at the same instant, had already written the hold value, so every sample took the previous one plus its pedestal and the record lost the sine. The stepping loop now samples itself on the first step after the clock falls.
- A first-order hold of the source within each step makes the track update exact for a linear input, and the 64-point SFDR then moved by 0.02 dB between 2, 10 and 20 ps steps (hand runs of the record testbench with trial parameters).
- A pedestal and a switch-opening delay fitted to the sampler driven by the record's sine left the model 3.39 dB from the transistors (77.0 against 73.6 dB at tt, `signoff sim` of the model bench), worse than the DC pedestal's 1.75 dB, so it was not kept. The whole circuit's hold nodes read 80.9 dB, the sampler alone 84 to 87 dB and the sampler with the trim DAC and idle comparator attached 82.2 dB, so the output stage's loading adds hold-node distortion that neither fit takes in.
- The flow's default port buffers put slow delay buffers on every output and left -0.24 ns of setup slack on cmp_en at the slow corner. The ports are unbuffered, because each output already drives a kit inverter pair.
- The second stage of the release synchroniser showed a falling launch on a clock edge, which cannot happen because it copies a stage whose data is tied high. The SDC removes that edge with a written reason (setup slack -0.068 ns without it, 0.0717 ns with it).
- A reset driven low by an initialised declaration has no falling edge, so the stopped-clock cases of the reset test stayed unknown until the clock started. The testbench drives rst_n low with a nonblocking write at time 0.
- The self-checking testbench took 2 min 5 s at the model's 2 ps step. It steps at 20 ps, which is exact for its constant sources, and takes 13 s.
- The first committed parameter file came from a run of the model bench by hand, outside signoff, whose ngspice lacked the kit's spinit (`ngbehavior=hsa`), and its trim step read 1.787 mV where signoff's runs read 1.663 mV. The file is now the model bench's own output at tt under signoff, and `make model-params` remakes it.

- With the comparator's search and the votes added, done's flop drove cmp_en through two gates with −0.040 ns of setup slack at the slow corner, because its output carries the whole search's enables (0.96 ns from clock to output). A flop of its own now holds the search's enable for cmp_en (0.116 ns).
- Votes on bits 1 and 0 of both searches put done 22 clocks after the release, past clock 51, where the sfdr bench's sine starts. Only bit 0 of each search is voted now, and done rises 18 clocks after the release.
## Datasheet

- The trim deck's loop over all 64 codes first kept its counter in a `let` vector, which the next `op` left behind in the old plot, so the loop stopped after one code with an error. The counter is a control variable, as in the other loops of the deck.
- The plot script first split the places of the run's table on `_sample_`, while signoff writes them as `tt sample 1`, so it found no offset rows and stopped. It now splits on ` sample `, and a test reads both a nominal row and sampled rows out of order.
- The planted bootstrap-capacitor fault first named the goal on the model's SFDR as the check that it fails, and the CI run stopped on it: signoff 1.6c takes no goal as a fault's check. The fault is judged on the row model_agreement from the same model bench, and the goal's part is a tool row in `signoff/pending`.

## Receiver conditions

- device_stress read 2.020 V at ff_cold from 185 terminal pairs, all of them edge kicks: a fast input edge couples through Cgd into an output that only a small or still-off device holds, 60 to 130 mV past the rail. A shortened sfdr deck (200 ns, reset and calibration included, `signoff sim` of a scratch copy at ff_cold, 43 s a run) reproduced 2.0202 V and was used for each step. The bridges' 200 ps edges took the logic's inverters off the list (2.006 V left). Slowing tb_pre2's rise took phi_tb from 2.006 to 1.958 V but took tb_pre1, which then had less load, from 1.976 to 1.989 V. A longer-channel tb_pre2 driver (16/0.3) and moving the phi_b device of the strobe NAND to the bottom of its stack each made things worse (2.035 V on tb_pre2 and 0.23 V below ground on the NAND's stack node), and were undone. The bridges' 200 ps edges and 10 to 25 fF of gate capacitance on the weak nodes (dly1, late, b_mid, tb_pre1, phi_b and the strobe NAND's stack node) then brought the clock block within the rule. A first version fed the phi_tb path from t_pre, so that only one stage took clk's 40 ps edge, but phi_tb then fell 80 ps after phi_t rose at the start of track. With the sampler's 2 um start device the pass device opened while the gate pull-down was still on, the top plate drained through it, and the bottom plate fell to -0.23 V at ff_cold (2.110 V across the release and start devices, `signoff sim` of sfdr at ff_cold after the merge). The phi_tb path starts from clk again, and the skews come from unequal pull-up and pull-down strengths in the first two stages: phi_tb falls 8 to 27 ps before phi_t rises, and phi_t falls 5 to 27 ps before phi_tb rises over the corners (short scratch runs of the sfdr deck).
- With the comparator's own trim merged, the model bench stopped in Icarus on every corner, because the model reads the comparator's trim step and the bench's parameter file lacked it (the committed typical file carried it by hand). The bench now writes it from the comparator bench's step at each corner times the follower gain that it measures, and `make model-params` remakes the typical file with it (`signoff sim` of the model bench at the four corners, then the logic bench with 0 failures).
- After the comparator's trim was merged, device stress at ff_cold read 2.009 V. The new select drive short_b, one inv_1 on 32 µm of select gates, drifts 0.12 V above vdd 0.5 ns after power-up, and the strobe, the trim inverters' outputs and the comparator's trim switches see kicks of 1.95 to 1.98 V. Loads on the comparator's latch outputs and set-reset nodes, and a slower strobe inverter, took its own nodes from 2.000 to 1.962 V before the merge. The rest is listed.
- Three attempts to make the model agree at every corner failed (T4). The mechanisms came from block simulations: the follower's current and its hold-to-output and output capacitances against Vgs, the bias network's coupling between the outputs (two poles and 15.6 fF at tt), the switch's turn-on delay (420 ps at tt, 590 ps at ss_hot) and the pedestal with the lane's 50 Ω source (−34.4 mV at tt against −21.9 mV from an ideal source). In Icarus the errors read 4.9, 6.4, 6.7 and 5.2 dB at tt, ss_cold, ss_hot and ff_cold, and two Python prototypes of the same equations, one with the pedestal's dependence on slope and one without its curvature, read 5.2/2.7/2.1/2.0 and 1.3/4.9/6.8/0.1 dB. At ss_hot the output's third harmonic is the difference of the hold node's (−67.0 dB) and the followers' own (−70.8 dB, opposite sign), so a 10 % error in either moves SFDR by about 2 dB. The model keeps the sampler-only equations, and the corner row is listed (model bench runs of cd649c0's circuit and later).

## Drawn lane

- A first retiming kept the search on the rising edge and took dec into a falling-edge flop, to be read one clock later. The flop's output then reached the code flops in half a cycle, and the slow corner's setup slack read −0.92 ns. The whole search now runs on the falling edge, which reads dec a full cycle after the sampling edge that launched it (stock flow, `signoff sim` of the flow bench).
- Synthesis folded dec into the first gates of the code logic (an or4b and an or4 of about 0.9 ns each at the slow corner), so it still missed by 0.43 ns. Both outcomes are kept as nets of their own, which leaves dec on the last select: setup slack 0.78 ns on the decision path and 0.083 ns overall, on the trim output.
- The search's 117 cells sat at 87 % utilization in the 40 µm core and detailed placement failed. The die is 60 µm square.
- The enable flop, on the rising edge, took its input from the falling-edge state through the whole finishing condition, −1.25 ns at the slow corner. It reads only the vote count and the lane's last bit, which end the search.
- Magic extracts every finger as a device of its own, 376 in the output stage, and an sfdr run at tt had taken more than twice the CPU of the schematic before it was stopped. `scripts/reduce_extraction.py` merges the fingers of each device back (28 transistors, 77 shorted dummies dropped, every capacitor kept), and the lane simulates that netlist through the cell's `extracted` key: 357 s of CPU for the sfdr run at tt (`signoff sim` on commit af0dc34).
- The extracted output stage has no sink device that a deck can name. The operating-point checks hold the sinks' shared gate within 3 mV of the transient instead of each sink's current within 5 %, since the sinks run at 13 to 15 per volt of gm over current (gm/ID tables), with the drains already held by the output check.
- With the output stage and the clock block drawn, device stress at ss_hot read 1.952 V on cmp_en. In the clock block clk ran on the track beside cmp_en for about 70 µm, and its 40 ps edges coupled 6.2 fF into that net. clk now runs on the top track, two empty tracks clear of the rest (1.25 fF to cmp_en), and stress at ss_hot reads 1.815 V (`signoff sim` of sfdr at ss_hot, 45 µA, on scratch netlists of commit fb5d597).
- The drawn output stage took the hold nodes at ss_hot with 45 µA from 76.3 dB with its schematic to 61.3 dB (outputs 77.3 and 64.4 dB). Its extraction put about 200 fF of each output's capacitance on the supplies (135 fF to vdd, which includes the follower well's junction that nephold_wells also carries, and 65 fF to vss), about a fifth of the load that a follower slews on a falling step. With those capacitors deleted from the netlist the hold nodes read 70.9 dB, and with the 30 fF from each output to nbias deleted instead, 61.4 dB (`signoff sim` of sfdr at ss_hot, 45 µA, on scratch copies of the netlist of commit fb5d597). Most of it was not the long output runs, which cost about 0.1 fF a micrometre, but first-metal strips along the full length of the follower's fingers beside its vdd strips (about 48 fF), 1.2 µm output tracks with a vss track between them in every sink row, and pbias 0.5 µm from outn alone (10.6 fF). First metal now covers each strip only under its own track, each sink row takes one output at its foot and the other at its head, the sinks' outputs rise on third metal straight to the followers, and pbias moved clear. The outputs then carry 72 fF to vdd, 24 fF to vss and 4 fF to each other, and the hold nodes read 68.6 dB at ss_hot with 45 µA (`signoff sim` on the layout of commit 1ab174c). Counting the follower well's junction once instead of twice gave 70.3 dB in a diagnostic run, and the rest is in the devices' own strips.
- In the output stage's first layout a dummy PMOS with its gate on pbias counted as a device in LVS, nbias was shorted to vss under the link resistor, adjacent sink rows coupled outp to outn by 22 fF, and nephold_wells could not be listed as a cell with no layout in a configuration of kind analog. Dummies now hold their gates at their own supply, the vss track stops at the mirror, a track runs between the outputs in every sink row (10.6 fF), and the output bench includes the wells' file.
- In the clock block's first layout, with one n-well and 70 µm tracks, dly1 carried 15 fF and late 16 fF, and phi_b rose 676 ps after the clock's fall at tt. Each stage now faces its pair across an n-well edge, and the weak nets run on low tracks (592 ps). The drawn phi_b still rises 333 to 510 ps after a switch turns off, against the 100 to 300 ps of the block's budget, and body_phase_gap holds at 257 to 439 ps. With t_pre routed across the row, phi_tb rose only 7 ps after phi_t fell at tt, and the t_pre inverter now sits beside the phi_t driver (28.6 ps).
- At the kit's sf corner with 1.71 V and 0 °C, phi_t rises 0.8 ps before phi_tb falls at the start of track, because phi_tb's path has two NMOS-driven transitions there and phi_t's one (`make phase-order`, `runs/phase_order.txt`). Weakening the t_pre pull-down would fix it without touching the sampling edge, and it is listed.
- In the redrawn output stage the sinks' vss track first sat over the bias diode's fingers, which cut its strips off from vss and failed LVS, and the tighter follower wells left the mirrored followers' shared n-tap ring with contact rows out of line at the centre (licon spacing). The vss track moved below the diode's fingers, and the ring's horizontal sides leave their corners without contacts.
- The drawn comparator decides in about 1.5 ns after the strobe at ss_hot, against about 0.4 ns on its schematic near the threshold, because its row-and-track floorplan puts 64 fF on each integrating node, 55 fF on each latch output and 16 to 24 fF on the set-reset nodes. Late decisions are misread when the set-reset latch starts in the other state, so its own search fails at ss_hot and at ss_cold in two of five samples (`signoff run` of its configuration). Unequal wiring on its two sides first put its offset beyond its own trim, and strobe spines off the centre line gave 13.9 mV before trim; mirrored equal tracks and split strobe inverters brought it to 0.87 mV. The lane keeps the comparator's schematic until a compact floorplan with the latch over the pair's drains is drawn.

