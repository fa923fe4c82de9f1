# Calibration logic constraints

# Clock
create_clock -name clk -period 4.0 -waveform {0 2.0} [get_ports clk]

# Drivers and loads
# Each output drives a kit inverter pair and its route to the DAC or clock block.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# dec is launched by the sampling edge, the fall of clk, and is read by the
# search on the next fall. The offset bench holds its arrival between 0.5 and
# 2.3 ns after that edge at every corner (rows decision_arrival and
# decision_earliest), about 0.45 ns over the latest decision that it measured
# with the drawn clock block, 1.83 ns at ss_cold.
set_input_delay -clock clk -clock_fall -max 2.3 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports dec]

# Reset and test inputs
set_input_delay -clock clk -max 1.0 [get_ports {rst_n hold_cmp}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n hold_cmp}]

# Trim code, enable and done
# The codes, the input short and done change on the sampling edge and must
# settle in the inverter pairs and the trim DAC before the next one, so 2.0 ns
# of the cycle is kept outside. The enable changes on the rising edge and must
# settle before the strobe, about 2.3 ns later.
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports {trim[*] cmp_trim[*] cmp_short done}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {trim[*] cmp_trim[*] cmp_short done}]
set_output_delay -clock clk -max 2.0 [get_ports cmp_en]
set_output_delay -clock clk -min 0.0 [get_ports cmp_en]

# Release synchroniser
# The second stage copies a stage whose data is tied high, so it rises on a
# clock edge and falls only through rst_n. A falling edge launched by clk never
# occurs, and its path to cmp_en is removed.
set_false_path -fall_through [get_pins {release_sync\[1\]$_DFF_NN0_/Q}]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
