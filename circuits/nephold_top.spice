* nephold top level
.include $ROOT/circuits/nephold_core.spice
.include $ROOT/circuits/nephold_output.spice
.include $ROOT/circuits/nephold_cal_io.spice
.subckt nephold_top vinp vinn outp outn clk ibias rst_n hold_cmp done trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* clock phases and comparator strobe
xclocks clk cmp_en phi_t phi_tb phi_b strobe vdd vss nephold_clocks

* sampling core and its well junctions
xcore vinp vinn holdp holdn wellp welln phi_t phi_tb phi_b vdd vss nephold_core
xwells wellp welln outp outn vdd vss nephold_wells

* followers, trim DAC and bias
xoutput holdp holdn outp outn ibias pbias trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 done done_b vdd vss nephold_output

* offset search
xcomparator outp outn strobe dec cmp_en short short_b ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0
+ ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 pbias vdd vss nephold_comparator
xcal clk rst_n dec hold_cmp trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 short short_b
+ cmp_en done done_b vdd vss nephold_cal_io
.ends
