Nephold hold-node linearity
.include $ROOT/benches/supply.inc
.include $ROOT/circuits/nephold_clocks.spice
.include $ROOT/circuits/nephold_follower.spice
.include $ROOT/circuits/nephold_bias.spice
.include $ROOT/circuits/nephold_trimdac.spice
.include $ROOT/circuits/nephold_comparator.spice
.include $ROOT/circuits/nephold_wells.spice
.include $ROOT/build/wells/nephold_diode_pw2dn.spice
.include $ROOT/build/wells/nephold_diode_ps2dn.spice

* sine from clock 12, sampled from clock 20
.param tsine=48n isolate=0
vsourcep sourcep 0 dc {vcm} sin({vcm} {amp} {fin} {tsine} 0 0)
vsourcen sourcen 0 dc {vcm} sin({vcm} {-amp} {fin} {tsine} 0 0)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock through 50 ohm, high for track, comparator strobe disabled
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50
xclocks clk vss phi_t phi_tb phi_b strobe vdd vss nephold_clocks

* drawn core and its well junctions
xdut inp inn holdp holdn wellp welln phi_t phi_tb phi_b vdd vss nephold_core
xwells wellp welln outp outn vdd vss nephold_wells

* followers on the hold nodes, or on ideal copies of them when isolate=1
rlinkp holdp gatep {isolate > 0.5 ? 1e12 : 1m}
rlinkn holdn gaten {isolate > 0.5 ? 1e12 : 1m}
ecopyp copyp 0 holdp 0 1
ecopyn copyn 0 holdn 0 1
rcopyp copyp gatep {isolate > 0.5 ? 1m : 1e12}
rcopyn copyn gaten {isolate > 0.5 ? 1m : 1e12}
xfollowerp gatep outp nbias vdd vss nephold_follower
xfollowern gaten outn nbias vdd vss nephold_follower
xbias ibias nbias pbias vdd vss nephold_bias

* trim DAC at midscale after calibration, idle comparator, loads
vtrim5 trim5 0 {vdd}
vtrimb5 trimb5 0 0
vtrim4 trim4 0 0
vtrimb4 trimb4 0 {vdd}
vtrim3 trim3 0 0
vtrimb3 trimb3 0 {vdd}
vtrim2 trim2 0 0
vtrimb2 trimb2 0 {vdd}
vtrim1 trim1 0 0
vtrimb1 trimb1 0 {vdd}
vtrim0 trim0 0 0
vtrimb0 trimb0 0 {vdd}
vdone done 0 {vdd}
vdoneb done_b 0 0
xtrim outp outn trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ done done_b pbias vdd vss nephold_trimdac
xcomparator outp outn vss dec vdd vss nephold_comparator
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* keepers for nodes with no DC path in the operating point
rkeepholdp holdp keepholdp 10meg
rkeepholdn holdn keepholdn 10meg
vkeepholdp keepholdp 0 {vcm}
vkeepholdn keepholdn 0 {vcm}

.control
set num_threads=1
set filetype=binary
option interp
save v(holdp) v(holdn) v(gatep) v(gaten) v(outp) v(outn) v(inp) v(inn)
tran 10p 338n 0 10p
write hold_linearity.raw
.endc
.end
