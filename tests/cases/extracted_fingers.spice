* two_fingers, written for tests in the form Magic extracts
.subckt two_fingers out in bias vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.9 ps=6.3 w=2 l=0.15
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.1 as=0 ps=0 w=2 l=1
X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=4 l=1
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=1
X5 vss out vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=1 l=1
X6 in bias vss sky130_fd_pr__res_high_po_0p69 l=1.5
Cw0 out vss 1.5e-15
.ends two_fingers
