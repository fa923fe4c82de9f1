* whole-circuit harness
.include $ROOT/benches/supply.inc
.include $ROOT/circuits/nephold_top.spice

* inputs through 50 ohm from the bench's nodes sourcep and sourcen
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* clock through 50 ohm, high for track
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50

* loads, 300 fF of MIM on each output
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

xdut vinp vinn outp outn clk ibias rst_n hold_cmp done code5 code4 code3 code2 code1 code0 vdd vss nephold_top
