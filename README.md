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

Every figure below comes from the schematic, in the sign-off run that `bash .ci/run` made on a clean clone of this commit's circuits and benches on 2026-12-23 (tool signoff 1.6c, ngspice 45). The whole-circuit transient does not yet run reliably at the solver settings of the plan: it stops with "timestep too small" at points that move with any change to the netlist, mostly in the clock block. Runs that stop are voided, so several rows have no figure yet. `signoff/pending` lists each with its reason.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| sfdr_typical, sfdr | ≥ 58 dB | not measured: the run stops at 29 ns | tt | CI sign-off run |
| power | ≤ 6 mW | not measured in CI; 2.7 mW in complete tt runs at looser truncation | tt | `signoff sim ... sfdr` during design |
| feedthrough | ≤ −50 dB | −95.6 (tt), −94.1 (ss_cold), −99.1 (ff_cold); ss_hot stopped | all | CI sign-off run |
| feedthrough_body_open | printed | −62.8 (tt), −62.4 (ss_cold), −64.0 (ff_cold) | all | CI sign-off run |
| noise (.noise estimate, track) | ≤ 280 µV | 258 µV | ss_hot | CI sign-off run |
| trim_range | ≥ 45 mV | 58.7 (tt), 69.9 (ss_hot), 54.4 (ff_cold), 51.1 (ss_cold) | all | `signoff sim ... trim` |
| trim_step (project row) | ≤ 2.2 mV | 1.66 (tt), 1.99 (ss_hot), 1.53 (ff_cold), 1.48 (ss_cold) | all | `signoff sim ... trim` |
| offset, calibration, idle_strobes | ≤ 3 mV, ≤ 64 clocks, 0 | one complete nominal tt run: 0.5 mV after trim, 8 clocks, 0 strobes; many CI runs stop | tt | `signoff sim ... offset` during design |
| device_stress (project row) | ≤ 1.95 V | 2.05 to 2.13 V at tt and ff_cold | ff_cold | `signoff sim ... sfdr` during design |


The CPU cost of a whole-circuit run at tt is about 4.7 s a clock at the plan's settings (20 ns run with rusage, trtol 1, default solver), against a budget of 1.5 s. It was 2.4 to 2.8 s a clock with the truncation tolerance loosened, which the design notes explain was not accurate enough. A full CI run took 82 minutes (4901 s) on 8 cores, most of it in the 39 offset runs, several of which passed the bench's 20-minute limit.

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

The block does not short its inputs during calibration. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

## Operation

The clock tracks while high and holds while low, so the falling edge is the sampling instant. phi_b rises 150 to 230 ps after the switch gate falls and falls with the next rising edge, so the well is grounded only while the switch is off. After rst_n is released, the logic synchronises the release in two clocks and then decides bits 5 to 0, one comparator decision per clock. A decision of 1 (outp above outn) clears the bit under trial. Done rises 8 clocks after the release. A half-unit centring cell is steered to outn during the search and to outp once done is high, which centres the residual within half a step. In reset the code is 32. While rst_n is low and after done, the comparator is strobed only if hold_cmp is high.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; nephold_top, nephold_core and nephold_cal_io are included by the benches |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and their Python measurements |
| scripts/ | gm/ID sweep, d_cosim build, convergence and keeper checks |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | records of runs made outside CI |
| doc/ | design review table and design notes |
| tests/ | pytest tests of the measurements, and test cases |

Sizes come from the gm/ID tables that `make gmid` writes to build/gmid at each locked corner. Estimated wire loads are capacitors whose names start with `Cwire_`, to be dropped when a block is drawn.
