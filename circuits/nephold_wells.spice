* nephold well diodes
.subckt nephold_wells wellp welln outp outn vdd vss

* model the switch p-wells
* An 8 x 8 um well holds the 24 um switch in eight 3 um fingers with its tap
* ring. The diodes take area and perim, and silently ignore pj, which would
* drop the sidewall and a third of the capacitance. They are the kit's cards
* with rs scaled by area (scripts/well_cards.py), because the kit's own rs of
* picohms gives false microamps and no operating point through the 150 kohm
* well resistor.
XDswitchp wellp vdd nephold_diode_pw2dn area=64 perim=32
XDswitchn welln vdd nephold_diode_pw2dn area=64 perim=32

* model the follower p-wells
* Each follower body is tied to its source. A 30 x 13 um well holds the
* 360 um nfet_01v8_lvt in 36 fingers of 10 um with its tap ring.
XDfollowerp outp vdd nephold_diode_pw2dn area=390 perim=86
XDfollowern outn vdd nephold_diode_pw2dn area=390 perim=86

* model the deep n-wells over substrate
* Each deep n-well extends 2 um past its p-well on every side to take the
* n-well ring, giving 12 x 12 um for a switch and 34 x 17 um for a follower.
XDdeepswitchp vss vdd nephold_diode_ps2dn area=144 perim=48
XDdeepswitchn vss vdd nephold_diode_ps2dn area=144 perim=48
XDdeepfollowerp vss vdd nephold_diode_ps2dn area=578 perim=102
XDdeepfollowern vss vdd nephold_diode_ps2dn area=578 perim=102
.ends nephold_wells
