Nephold output stage sink headroom
.include $ROOT/benches/supply.inc
.include $ROOT/circuits/nephold_wells.spice
.include $ROOT/build/wells/nephold_diode_pw2dn.spice
.include $ROOT/build/wells/nephold_diode_ps2dn.spice

* follower gates through 50 ohm, 0.8 V peak-to-peak differential about the common mode
vsourcep sourcep 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vsourcen sourcen 0 dc {vcm} sin({vcm} {-amp} {fin} 0 0 0)
rsourcep sourcep holdp 50
rsourcen sourcen holdn 50

* drawn output stage, its follower wells and 300 fF of MIM on each output
* The switch wells of nephold_wells have no core here, so they are tied to vss.
xdut holdp holdn outp outn ibias pbias trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done done_b vdd vss nephold_output
xwells vss vss outp outn vdd vss nephold_wells
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* midscale code and done through kit inverter pairs, as the logic drives them
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vdone donein 0 {vdd}
xi5a code5 vss vss vdd vdd trimb5 sky130_fd_sc_hd__inv_1
xi5b trimb5 vss vss vdd vdd trim5 sky130_fd_sc_hd__inv_1
xi4a code4 vss vss vdd vdd trimb4 sky130_fd_sc_hd__inv_1
xi4b trimb4 vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
xi3a code3 vss vss vdd vdd trimb3 sky130_fd_sc_hd__inv_1
xi3b trimb3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
xi2a code2 vss vss vdd vdd trimb2 sky130_fd_sc_hd__inv_1
xi2b trimb2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
xi1a code1 vss vss vdd vdd trimb1 sky130_fd_sc_hd__inv_1
xi1b trimb1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
xi0a code0 vss vss vdd vdd trimb0 sky130_fd_sc_hd__inv_1
xi0b trimb0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1
xida donein vss vss vdd vdd done_b sky130_fd_sc_hd__inv_1
xidb done_b vss vss vdd vdd done sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* six periods of the tone, the first two for settling
save v(outp) v(outn)
tran 10p 50n 0 10p
wrdata output.txt v(outp) v(outn)
.endc
.end
