* clock block driving the drawn core's switches

* inputs through 50 ohm, a sine near Nyquist over the whole swing
vsourcep sourcep 0 dc {vcm} sin({vcm} {amp} {fin} 0 0 0)
vsourcen sourcen 0 dc {vcm} sin({vcm} {-amp} {fin} 0 0 0)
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

* copy one finger of each switch at that switch's own terminal voltages
* The extraction renumbers the fingers, so their own [vth] can't be named. Each copy
* takes the switch's voltages through controlled sources and loads nothing.
esensepd sensepd 0 inp 0 1
esensepg sensepg 0 xdut.xsamplerp_gate 0 1
esenseps senseps 0 holdp 0 1
esensepb sensepb 0 wellp 0 1
xsensep sensepd sensepg senseps sensepb sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ as=0.945 ad=0.945 ps=3.63 pd=3.63
esensend sensend 0 inn 0 1
esenseng senseng 0 xdut.xsamplern_gate 0 1
esensens sensens 0 holdn 0 1
esensenb sensenb 0 welln 0 1
xsensen sensend senseng sensens sensenb sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ as=0.945 ad=0.945 ps=3.63 pd=3.63
