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
* Each follower body is tied to its source. The drawn output stage gives each
* follower a 22.01 x 12.07 um p-well, the 440 um nfet_01v8_lvt in 44 fingers of
* 10 um with its tap ring. The extracted output stage carries the same junction
* as linear capacitance from each output to vdd, so it is counted twice, which
* errs toward a slower output.
XDfollowerp outp vdd nephold_diode_pw2dn area=265.7 perim=68.16
XDfollowern outn vdd nephold_diode_pw2dn area=265.7 perim=68.16

* model the deep n-wells over substrate
* A switch's deep n-well is drawn 11.80 x 7.88 um. Both followers share one
* deep n-well of 47.21 x 14.27 um in the drawn output stage.
XDdeepswitchp vss vdd nephold_diode_ps2dn area=93.0 perim=39.4
XDdeepswitchn vss vdd nephold_diode_ps2dn area=93.0 perim=39.4
XDdeepfollowers vss vdd nephold_diode_ps2dn area=673.7 perim=122.96
.ends nephold_wells
