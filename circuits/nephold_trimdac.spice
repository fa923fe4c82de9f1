* nephold trim DAC
.subckt nephold_trimdac outp outn trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done done_b pbias vdd vss

* binary sources, 8.8 uA unit cells of 8/1.5 (12 um2 for midscale matching, Vsg 1.15 V at tt)
* Each bit is one device of 2^k unit fingers, so its mismatch draw scales with its area.
XMc5 src5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=1.5 nf=32 as=37.1 ad=37.1 ps=530.6 pd=530.6
XMc4 src4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1.5 nf=16 as=18.6 ad=18.6 ps=265.3 pd=265.3
XMc3 src3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1.5 nf=8 as=9.28 ad=9.28 ps=132.6 pd=132.6
XMc2 src2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1.5 nf=4 as=4.64 ad=4.64 ps=66.32 pd=66.32
XMc1 src1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1.5 nf=2 as=2.32 ad=2.32 ps=33.16 pd=33.16
XMc0 src0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMch srch pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half unit for centring

* steering pairs, a set bit sends its current to outp
* Switches are sized for about 30 mV drop at full gate drive, minimum length for low charge.
XMp5 src5 trimb5 outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6
XMn5 src5 trim5 outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6
XMp4 src4 trimb4 outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMn4 src4 trim4 outn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMp3 src3 trimb3 outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMn3 src3 trim3 outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMp2 src2 trimb2 outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMn2 src2 trim2 outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMp1 src1 trimb1 outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMn1 src1 trim1 outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMp0 src0 trimb0 outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMn0 src0 trim0 outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* centring cell, on outn during the search and on outp once done
XMph srch done_b outp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMnh srch done outn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
