Nephold sampler figures for the model
* Included after the corner's models and the listed cells by benches/model.py.

.options reltol=1e-6 vntol=1e-9 abstol=1e-14 chgtol=1e-16 method=gear
.param period=4n edge=40p vcm=1.0 level=1.0 step=0.1 iron=200u ihold=10u

* supply and bias input
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 50u

* clock through 50 ohm, high for track, comparator strobe off
vclock clocksource 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclock clocksource clk 50
xclocks clk vss phi_t phi_tb phi_b strobe vdd vss nephold_clocks

* inputs held at the level, inp stepped in the hold phase of clock 6
vinp inp 0 pwl(0 {level} 26.6n {level} 26.7n {level+step})
vinn inn 0 {level}

* core with its well junctions, followers and loads
xdut inp inn holdp holdn wellp welln phi_t phi_tb phi_b vdd vss nephold_core
xwells wellp welln outp outn vdd vss nephold_wells
xfollowerp holdp outp nbias vdd vss nephold_follower
xfollowern holdn outn nbias vdd vss nephold_follower
xbias ibias nbias pbias vdd vss nephold_bias
xloadp outp vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xloadn outn vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* test currents: into holdp late in the track phase of clock 5, for the
* on-resistance, and into holdn in the hold phase of clock 7, for the capacitance
iron 0 holdp pwl(0 0 20.6n 0 20.65n {iron} 21.75n {iron} 21.8n 0)
ihold 0 holdn pwl(0 0 30.3n 0 30.35n {ihold} 31.35n {ihold} 31.4n 0)

.control
set num_threads=1
option interp
save v(inp) v(inn) v(holdp) v(holdn)

* one transient a level, each written for benches/model.py
foreach level 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
  alterparam level = $level
  reset
  tran 10p 32n 0 10p
  wrdata sampler_{$level}.txt v(inp) v(inn) v(holdp) v(holdn)
  destroy all
end
.endc
.end
