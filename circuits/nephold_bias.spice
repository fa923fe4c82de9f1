* nephold bias
.subckt nephold_bias ibias nbias pbias vdd vss

* diode for the 50 uA input, the unit of every sink
* The sinks and the DAC reference mirror it 14.3 and 2.8 times, a fifth more than 12 and 2.35,
* so that the followers recover from a falling step before the switch opens (nephold_follower).
XMd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=26.8 l=1 nf=4 as=3.89 ad=3.89 ps=27.96 pd=27.96
* isolate the diode from the sink gates
XRlink ibias nbias vss sky130_fd_pr__res_high_po w=0.69 l=1.5

* 140 uA into the PMOS reference, sixteen 8.8 uA DAC units
* The reference must pull the DAC gates, about 800 um2, down from vdd at power-up. With four
* units it took 200 ns to settle, with sixteen about 100 ns, for 0.16 mW more.
XMr pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=75.2 l=1 nf=16 as=10.9 ad=10.9 ps=90.4 pd=90.4

* PMOS diode, sixteen DAC unit cells in parallel (8/1.5 each)
XMp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1.5 nf=16 as=18.6 ad=18.6 ps=146.4 pd=146.4
.ends
