* nephold well diodes
.subckt nephold_wells wellp welln outp outn vdd vss

* switch p-wells
* An 8 x 8 um well holds the 24 um switch in eight 3 um fingers with its tap ring.
XDswitchp wellp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=64 perim=32
XDswitchn welln vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=64 perim=32

* follower p-wells
* The body of each follower is tied to its source. A 10 x 8 um well is assumed
* for a 20 to 40 um nfet_01v8_lvt in four to eight fingers.
XDfollowerp outp vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=36
XDfollowern outn vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=36

* deep n-wells to substrate
* Each deep n-well extends 2 um past its p-well on every side to take the
* n-well ring, giving 12 x 12 um for a switch and 14 x 12 um for a follower.
XDdeepswitchp vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=144 perim=48
XDdeepswitchn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=144 perim=48
XDdeepfollowerp vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=168 perim=52
XDdeepfollowern vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=168 perim=52
.ends nephold_wells
