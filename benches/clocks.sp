Nephold clock block against the drawn core's switches
.include $ROOT/benches/supply.inc
.include $ROOT/circuits/nephold_follower.spice
.include $ROOT/circuits/nephold_bias.spice
.include $ROOT/circuits/nephold_wells.spice
.include $ROOT/build/wells/nephold_diode_pw2dn.spice
.include $ROOT/build/wells/nephold_diode_ps2dn.spice
.include $ROOT/benches/clocks.inc

.control
set num_threads=1
set filetype=binary

* the phases, each switch's terminals and the thresholds of their copies
save clk phi_t phi_tb phi_b inp inn holdp holdn xdut.xsamplerp_gate xdut.xsamplern_gate
+ @m.xsensep.msky130_fd_pr__nfet_01v8[vth] @m.xsensen.msky130_fd_pr__nfet_01v8[vth]

* 34 clocks, the last one ending after the switches turn on again
tran 10p 137n 0 10p
write clocks.raw
.endc
.end
