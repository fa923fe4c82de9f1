* nephold calibration logic and buffers
.subckt nephold_cal_io clk rst_n dec hold_cmp trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 ctrim5 ctrim4 ctrim3 ctrim2 ctrim1 ctrim0
+ ctrimb5 ctrimb4 ctrimb3 ctrimb2 ctrimb1 ctrimb0 short short_b cmp_en done done_b vdd vss

* sense the inputs at half supply
Asense [clk rst_n hold_cmp] [clk_d rst_n_d hold_cmp_d] nephold_cal_sense
.model nephold_cal_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* sense the decision where the synthesised flops take it
* The routed logic at its slow corner needs dec 1.17 to 1.22 ns before the falling edge that
* reads it (input path and setup less the clock tree, in the flow's timing of the decision
* path over the routed runs). The bridge delays dec by 1.22 ns more than clk, so a decision
* that arrives later is read stale, as it would be on silicon.
Asense_dec [dec] [dec_d] nephold_cal_sense_dec
.model nephold_cal_sense_dec adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.24n fall_delay=1.24n

* run the calibration logic
* The port lists run MSB first, so they match {hold_cmp, dec, rst_n, clk} and
* {done, cmp_en, cmp_short, cmp_trim[5:0], trim[5:0]} in the wrapper. The sign-off tool fills in $ROOT when a
* deck includes this file, and a plain ngspice run needs the path written out.
Acal [hold_cmp_d dec_d rst_n_d clk_d]
+ [done_d cmp_en_d short_d ctrim5_d ctrim4_d ctrim3_d ctrim2_d ctrim1_d ctrim0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] nephold_cal_cosim
.model nephold_cal_cosim d_cosim simulation="$ROOT/build/cosim/nephold_cal_cosim.so" delay=20p

* restore the levels
* The bridges give 200 ps edges. With 20 ps edges the kit inverters behind them kicked their
* outputs 0.13 V past the rail at ff_cold.
Adrive [done_d cmp_en_d short_d ctrim5_d ctrim4_d ctrim3_d ctrim2_d ctrim1_d ctrim0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done_a cmp_en_a short_a ctrim5_a ctrim4_a ctrim3_a ctrim2_a ctrim1_a ctrim0_a
+ trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] nephold_cal_drive
.model nephold_cal_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* buffer the trim code
* Both stages are inv_2, because each one drives one side of the DAC's steering pairs.
Xinv_trimb5 trim5_a vss vss vdd vdd trimb5 sky130_fd_sc_hd__inv_2
Xinv_trim5 trimb5 vss vss vdd vdd trim5 sky130_fd_sc_hd__inv_2
Xinv_trimb4 trim4_a vss vss vdd vdd trimb4 sky130_fd_sc_hd__inv_2
Xinv_trim4 trimb4 vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_2
Xinv_trimb3 trim3_a vss vss vdd vdd trimb3 sky130_fd_sc_hd__inv_2
Xinv_trim3 trimb3 vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_2
Xinv_trimb2 trim2_a vss vss vdd vdd trimb2 sky130_fd_sc_hd__inv_2
Xinv_trim2 trimb2 vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_2
Xinv_trimb1 trim1_a vss vss vdd vdd trimb1 sky130_fd_sc_hd__inv_2
Xinv_trim1 trimb1 vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_2
Xinv_trimb0 trim0_a vss vss vdd vdd trimb0 sky130_fd_sc_hd__inv_2
Xinv_trim0 trimb0 vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_2

* buffer the comparator's own code and its input short
* One inv_1 is enough, because each output drives only small switches in the comparator.
Xinv_ctrimb5 ctrim5_a vss vss vdd vdd ctrimb5 sky130_fd_sc_hd__inv_1
Xinv_ctrim5 ctrimb5 vss vss vdd vdd ctrim5 sky130_fd_sc_hd__inv_1
Xinv_ctrimb4 ctrim4_a vss vss vdd vdd ctrimb4 sky130_fd_sc_hd__inv_1
Xinv_ctrim4 ctrimb4 vss vss vdd vdd ctrim4 sky130_fd_sc_hd__inv_1
Xinv_ctrimb3 ctrim3_a vss vss vdd vdd ctrimb3 sky130_fd_sc_hd__inv_1
Xinv_ctrim3 ctrimb3 vss vss vdd vdd ctrim3 sky130_fd_sc_hd__inv_1
Xinv_ctrimb2 ctrim2_a vss vss vdd vdd ctrimb2 sky130_fd_sc_hd__inv_1
Xinv_ctrim2 ctrimb2 vss vss vdd vdd ctrim2 sky130_fd_sc_hd__inv_1
Xinv_ctrimb1 ctrim1_a vss vss vdd vdd ctrimb1 sky130_fd_sc_hd__inv_1
Xinv_ctrim1 ctrimb1 vss vss vdd vdd ctrim1 sky130_fd_sc_hd__inv_1
Xinv_ctrimb0 ctrim0_a vss vss vdd vdd ctrimb0 sky130_fd_sc_hd__inv_1
Xinv_ctrim0 ctrimb0 vss vss vdd vdd ctrim0 sky130_fd_sc_hd__inv_1
Xinv_short_b short_a vss vss vdd vdd short_b sky130_fd_sc_hd__inv_1
Xinv_short short_b vss vss vdd vdd short sky130_fd_sc_hd__inv_1

* buffer done and the comparator enable
Xinv_done_b done_a vss vss vdd vdd done_b sky130_fd_sc_hd__inv_2
Xinv_done done_b vss vss vdd vdd done sky130_fd_sc_hd__inv_2
Xinv_cmp_en_b cmp_en_a vss vss vdd vdd cmp_en_b sky130_fd_sc_hd__inv_1 $ internal, drives one gate
Xinv_cmp_en cmp_en_b vss vss vdd vdd cmp_en sky130_fd_sc_hd__inv_2

* estimate the routes to the DAC and clock block, about 40 um each, and to the comparator
Cwire_trim5 trim5 vss 5f
Cwire_trim4 trim4 vss 5f
Cwire_trim3 trim3 vss 5f
Cwire_trim2 trim2 vss 5f
Cwire_trim1 trim1 vss 5f
Cwire_trim0 trim0 vss 5f
Cwire_trimb5 trimb5 vss 5f
Cwire_trimb4 trimb4 vss 5f
Cwire_trimb3 trimb3 vss 5f
Cwire_trimb2 trimb2 vss 5f
Cwire_trimb1 trimb1 vss 5f
Cwire_trimb0 trimb0 vss 5f
Cwire_done done vss 5f
Cwire_done_b done_b vss 5f
Cwire_cmp_en cmp_en vss 5f
Cwire_ctrim5 ctrim5 vss 3f
Cwire_ctrim4 ctrim4 vss 3f
Cwire_ctrim3 ctrim3 vss 3f
Cwire_ctrim2 ctrim2 vss 3f
Cwire_ctrim1 ctrim1 vss 3f
Cwire_ctrim0 ctrim0 vss 3f
Cwire_ctrimb5 ctrimb5 vss 3f
Cwire_ctrimb4 ctrimb4 vss 3f
Cwire_ctrimb3 ctrimb3 vss 3f
Cwire_ctrimb2 ctrimb2 vss 3f
Cwire_ctrimb1 ctrimb1 vss 3f
Cwire_ctrimb0 ctrimb0 vss 3f
Cwire_short short vss 3f
Cwire_short_b short_b vss 3f
.ends nephold_cal_io
