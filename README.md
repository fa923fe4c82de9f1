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

Every figure below comes from the schematic, with estimated wire loads, in one `signoff run signoff/nephold.toml` on 2026-12-24 (signoff 1.6c, ngspice 45), unless the row names another run. The core is not drawn yet, so the rows that the specification sets on the extracted core (sfdr, feedthrough, noise) are judged on the schematic until it is. `signoff/pending` lists every row still unmet or not built.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| sfdr_typical | ≥ 58 dB | 72.9 dB | tt | met |
| sfdr | ≥ 58 dB | 72.9 (tt), 69.0 (ss_cold), 72.7 (ss_hot), 78.1 (ff_cold) dB | all | met on the schematic |
| power | ≤ 6 mW | 2.74 mW | tt | met |
| sink_headroom | ≥ 0.2 V | 0.207 V | ss_cold | met |
| feedthrough | ≤ −50 dB | −95.6 (tt), −94.2 (ss_cold), −92.0 (ss_hot), −99.1 (ff_cold) dB | all | met on the schematic |
| feedthrough_body_open | printed | −62.8 (tt), −62.4 (ss_cold), −62.4 (ss_hot), −63.9 (ff_cold) dB | all | printed |
| noise (.noise estimate in track) | ≤ 280 µV | 264 µV | ss_hot | met on the schematic |
| offset_typical | ≤ 3 mV | worst 1.1 mV over 20 seeds | tt | met |
| offset_corners | ≤ 3 mV | worst 1.1 mV over 15 seeds | ss_cold, ss_hot, ff_cold | met |
| offset_before_typical, offset_before_corners | printed | −7 to 7 mV over the 35 seeds | all | printed |
| calibration_typical, calibration_corners | ≤ 64 clocks | 8 clocks in every seed | all | met |
| trim_range | ≥ 45 mV | 58.7 (tt), 51.1 (ss_cold), 69.9 (ss_hot), 54.4 (ff_cold) mV | all | met |
| trim_step (project row) | ≤ 2.2 mV | 1.66 (tt), 1.48 (ss_cold), 1.99 (ss_hot), 1.53 (ff_cold) mV | all | met |
| idle_strobes (project row) | 0 | 0 | all | met |
| device_stress (project row) | ≤ 1.95 V | 2.14 V | ff_cold | unmet, listed |
| model, logic and flow rows | | not built | | listed |

The whole-circuit decks use reltol 1e-4, vntol 1e-7, chgtol 1e-14, gear and a 10 ps maximum step. `make convergence` reran the sfdr and offset decks at tt with every setting ten times tighter (reltol 1e-5, vntol 1e-8, abstol 1e-13, chgtol 1e-15, 1 ps), and SFDR moved by 0.05 dB while the offset after trim stayed on the same 0.2 mV ramp step (`runs/convergence.txt`).

A whole-circuit run costs 0.97 s of CPU a clock for the sfdr deck and 1.09 s for the offset deck at tt, each rerun alone on an idle machine by `make cpu` (`runs/cpu_per_clock.txt`), against a budget of 1.5 s. In `signoff sim` of the offset bench at tt, with its 21 runs sharing the 8 cores, a run took 1.33 s a clock on average. The whole `signoff run` took 13 min 48 s on 8 cores.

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

The block does not short its inputs during calibration. You must hold vinp and vinn equal, at 1.0 V, from before rst_n is released until done rises. Live data at the inputs during the search sets an arbitrary trim code.

## Operation

The clock tracks while high and holds while low, so the falling edge is the sampling instant. phi_b rises 150 to 230 ps after the switch gate falls and falls with the next rising edge, so the well is grounded only while the switch is off. After rst_n is released, the logic synchronises the release in two clocks and then decides bits 5 to 0, one comparator decision per clock. A decision of 1 (outp above outn) clears the bit under trial. Done rises 8 clocks after the release. A half-unit centring cell is steered to outn during the search and to outp once done is high, which centres the residual within half a step. In reset the code is 32. While rst_n is low and after done, the comparator is strobed only if hold_cmp is high.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; nephold_top, nephold_core and nephold_cal_io are included by the benches |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and their Python measurements |
| scripts/ | gm/ID sweep, d_cosim build, derived well-diode cards, convergence, CPU and keeper checks |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | records of runs made outside CI |
| doc/ | design review table and design notes |
| tests/ | pytest tests of the measurements, and test cases |

Sizes come from the gm/ID tables that `make gmid` writes to build/gmid at each locked corner. Estimated wire loads are capacitors whose names start with `Cwire_`, to be dropped when a block is drawn.
