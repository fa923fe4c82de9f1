* nephold bias
.subckt nephold_bias ibias nbias pbias vdd vss

* diode for the 50 uA input, the unit of every sink
XMd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 as=4.64 ad=4.64 ps=37.2 pd=37.2
Cwire_ibias ibias vss 5f
* isolate the diode from the sink gates
XRlink ibias nbias vss sky130_fd_pr__res_high_po w=0.69 l=1.5

* 29 uA into the PMOS reference, four 7.3 uA DAC units: 1.7 mV steps and 59 mV reach at tt (trim bench)
XMr pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=18.8 l=1 nf=4 as=2.73 ad=2.73 ps=22.6 pd=22.6

* PMOS diode, four DAC unit cells in parallel (8/1.5 each)
XMp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1.5 nf=4 as=4.64 ad=4.64 ps=36.6 pd=36.6

Cwire_nbias nbias vss 20f
Cwire_pbias pbias vss 10f
.ends
