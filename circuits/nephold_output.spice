* nephold output stage
.subckt nephold_output holdp holdn outp outn ibias pbias trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done done_b vdd vss

* follow both hold nodes
xfollowerp holdp outp nbias vdd vss nephold_follower
xfollowern holdn outn nbias vdd vss nephold_follower

* steer the trim current between the outputs
xtrim outp outn trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ done done_b pbias vdd vss nephold_trimdac

* bias the sinks and the DAC
xbias ibias nbias pbias vdd vss nephold_bias
.ends nephold_output
