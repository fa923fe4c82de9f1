Nephold drawn core hold feedthrough
.include $ROOT/benches/supply.inc
.include $ROOT/circuits/nephold_clocks.spice
.include $ROOT/circuits/nephold_follower.spice
.include $ROOT/circuits/nephold_bias.spice
.include $ROOT/circuits/nephold_wells.spice
.include $ROOT/build/wells/nephold_diode_pw2dn.spice
.include $ROOT/build/wells/nephold_diode_ps2dn.spice

* feed quiet inputs through 50 ohm, with a differential AC term
vsourcep sourcep 0 dc {vcm} ac 0.5
vsourcen sourcen 0 dc {vcm} ac 0.5 180
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* clock through 50 ohm, high for track, with the comparator strobe disabled
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50
xclocks clk vss phi_t phi_tb phi_b strobe vdd vss nephold_clocks

* load the core with its well junctions and the followers
xdut inp inn holdp holdn wellp welln phi_t phi_tb phi_b vdd vss nephold_core
xwells wellp welln outp outn vdd vss nephold_wells
xfollowerp holdp outp nbias vdd vss nephold_follower
xfollowern holdn outn nbias vdd vss nephold_follower
xbias ibias nbias pbias vdd vss nephold_bias
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* keep nodes with no DC path, 10 Mohm to sources that the control section sets
* The gate nets carry the flat names of the extracted core.
rkeepholdp holdp keepholdp 10meg
rkeepholdn holdn keepholdn 10meg
vkeepholdp keepholdp 0 {vcm}
vkeepholdn keepholdn 0 {vcm}
rkeepgatep xdut.xsamplerp_gate keepgatep 10meg
rkeepgaten xdut.xsamplern_gate keepgaten 10meg
vkeepgatep keepgatep 0 {vcm}
vkeepgaten keepgaten 0 {vcm}

* open the body switches by lowering this resistance
rtie phi_b tie 1e12
vtie tie 0 0

.control
set num_threads=1

* short transient into the hold phase of clock 4
save all
+ @m.xfollowerp.xms.msky130_fd_pr__nfet_01v8[id] @m.xfollowern.xms.msky130_fd_pr__nfet_01v8[id]
tran 10p 19.5n 0 10p

* take the end of the transient
let last = length(time) - 1
let tran_holdp = v(holdp)[last]
let tran_holdn = v(holdn)[last]
let tran_gatep = v(xdut.xsamplerp_gate)[last]
let tran_gaten = v(xdut.xsamplern_gate)[last]
let tran_wellp = v(wellp)[last]
let tran_welln = v(welln)[last]
let tran_sinkp = @m.xfollowerp.xms.msky130_fd_pr__nfet_01v8[id][last]
let tran_sinkn = @m.xfollowern.xms.msky130_fd_pr__nfet_01v8[id][last]
set tran_holdp = $&tran_holdp
set tran_holdn = $&tran_holdn
set tran_gatep = $&tran_gatep
set tran_gaten = $&tran_gaten
set tran_wellp = $&tran_wellp
set tran_welln = $&tran_welln
set tran_sinkp = $&tran_sinkp
set tran_sinkn = $&tran_sinkn
alter vkeepholdp dc = $tran_holdp
alter vkeepholdn dc = $tran_holdn

* operating point, with one correction of the keepers for junction leakage
op
let keep_holdp = 2*$tran_holdp - v(holdp)
let keep_holdn = 2*$tran_holdn - v(holdn)
set keep_holdp = $&keep_holdp
set keep_holdn = $&keep_holdn
alter vkeepholdp dc = $keep_holdp
alter vkeepholdn dc = $keep_holdn
op

* operating point against the transient
let error_hold = max(abs(v(holdp) - $tran_holdp), abs(v(holdn) - $tran_holdn))
let error_gate = max(abs(v(xdut.xsamplerp_gate) - $tran_gatep), abs(v(xdut.xsamplern_gate) - $tran_gaten))
let error_well = max(abs(v(wellp) - $tran_wellp), abs(v(welln) - $tran_welln))
let error_sink = max(abs(@m.xfollowerp.xms.msky130_fd_pr__nfet_01v8[id]/$tran_sinkp - 1), abs(@m.xfollowern.xms.msky130_fd_pr__nfet_01v8[id]/$tran_sinkn - 1))
let error_hold_mv = 1000*error_hold
let error_well_mv = 1000*error_well
echo "op_hold_error_mv = $&error_hold_mv"
echo "op_well_error_mv = $&error_well_mv"
if error_hold > 5e-3
  echo "Error: hold nodes in the operating point differ from the transient"
  quit 1
end
if error_gate > 5e-3
  echo "Error: switch gates in the operating point differ from the transient"
  quit 1
end
if error_well > 5e-3
  echo "Error: switch wells in the operating point differ from the transient"
  quit 1
end
if error_sink > 0.05
  echo "Error: sink currents in the operating point differ from the transient"
  quit 1
end

* body switch working
ac lin 1 122e6 122e6
let gain = db(mag(v(outp) - v(outn)))
echo "feedthrough_db = $&gain"

* body switch held open
alter rtie = 1
ac lin 1 122e6 122e6
let gain_open = db(mag(v(outp) - v(outn)))
echo "feedthrough_open_db = $&gain_open"
.endc
.end
