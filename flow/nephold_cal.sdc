# Calibration logic constraints

# Clock
create_clock -name clk -period 4.0 -waveform {0 2.0} [get_ports clk]

# Drivers and loads
# Each output drives a kit inverter pair and its route to the DAC or clock block.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decision
# The latch decides about 150 ps after the falling edge and within 0.6 ns at
# the slow corner, so dec lands between 2.1 and 2.8 ns after the rising edge.
set_input_delay -clock clk -max 2.8 [get_ports dec]
set_input_delay -clock clk -min 2.1 [get_ports dec]

# Reset and test inputs
set_input_delay -clock clk -max 1.0 [get_ports {rst_n hold_cmp}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n hold_cmp}]

# Trim code, enable and done
# Keep 2.0 ns of the cycle outside, so the inverter pairs and the trim DAC
# have about 1.5 ns to settle within the track half period.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Release synchroniser
# The second stage copies a stage whose data is tied high, so it rises on a
# clock edge and falls only through rst_n. A falling edge launched by clk never
# occurs, and its path to cmp_en is removed.
set_false_path -fall_through [get_pins {release_sync\[1\]$_DFF_PN0_/Q}]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
