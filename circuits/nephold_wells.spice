* nephold well diodes
.subckt nephold_wells wellp welln outp outn vdd vss

* model the switch p-wells
* The drawn well of each switch is 9.60 x 5.68 um inside its tap ring. The
* diodes are the kit's cards with rs scaled by area (scripts/well_cards.py),
* because the kit's own rs of picohms gives false microamps and no operating
* point through the 150 kohm well resistor. They take area and perim, and
* silently ignore pj, which would drop the sidewall and a third of the
* capacitance. The extracted core also carries this junction as a linear
* 8.4 fF to vdd, so the well capacitance is counted twice, which errs toward
* more feedthrough.
XDswitchp wellp vdd nephold_diode_pw2dn area=54.5 perim=30.6
XDswitchn welln vdd nephold_diode_pw2dn area=54.5 perim=30.6

* model the follower p-wells
* Each follower body is tied to its source. A 36.7 x 13 um well holds the
* 440 um nfet_01v8_lvt in 44 fingers of 10 um with its tap ring.
XDfollowerp outp vdd nephold_diode_pw2dn area=477 perim=99.4
XDfollowern outn vdd nephold_diode_pw2dn area=477 perim=99.4

* model the deep n-wells over substrate
* A switch's deep n-well is drawn 11.80 x 7.88 um. A follower's is estimated
* at 40.7 x 17 um, 2 um past its p-well on every side for the n-well ring.
XDdeepswitchp vss vdd nephold_diode_ps2dn area=93.0 perim=39.4
XDdeepswitchn vss vdd nephold_diode_ps2dn area=93.0 perim=39.4
XDdeepfollowerp vss vdd nephold_diode_ps2dn area=692 perim=115.4
XDdeepfollowern vss vdd nephold_diode_ps2dn area=692 perim=115.4
.ends nephold_wells
