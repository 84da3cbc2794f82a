current_design tripsense_ctrl

# clocks
create_clock -name clk -period 8 [get_ports clk]
create_clock -name sense_clk -period 8 [get_ports sense_clk]
create_clock -name ref_clk -period 8 [get_ports ref_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host ports, a quarter of the period for the host's side
set host_inputs [get_ports {start mode setpoint[*] hyst[*] c0_set[*] c0_release[*] gain_set[*] gain_release[*]}]
set host_outputs [get_ports {flag busy done ref_count[*]}]
set_input_delay 2 -clock clk $host_inputs
set_output_delay 2 -clock clk $host_outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_load 0.01 $host_outputs

# analog side, each output into a kit buffer
set_load 0.005 [get_ports {bias_en sense_en ref_en t_d t_a_lo t_a_hi}]

# rst_n asserts asynchronously and is released through reset_sync
set_false_path -from [get_ports rst_n]

# The comparator's q_lo and q_hi settle within its aperture of the t_d edge,
# two clk cycles before DONE reads them, so they are static at the read.
set_false_path -from [get_ports {q_lo q_hi}]

# Each synchroniser's first stage gets one period of wire and logic from the
# other domain, and no hold relation, as the clocks are asynchronous.
set synchronisers {
  {t_d_rise* t_d_fall*} t_d_sync*
  gauge_full* gauge_sync*
  target_request* target_sync*
}
foreach {sources stages} $synchronisers {
  set_max_delay 8 -ignore_clock_latency -from [get_cells $sources] -to [get_cells $stages]
  set_false_path -hold -from [get_cells $sources] -to [get_cells $stages]
}

# Settings taken at an accepted start, target_half written in START or before
# target_request, and ring_live, all held while the ring counters run, so they
# are static in the ring domains.
set ring_settings [get_cells {mode_q* setpoint_q* hyst_q* correction_on* target_half* ring_live*}]
set_false_path -from $ring_settings -to [get_clocks {sense_clk ref_clk}]

# Asynchronous clears and presets of the ring flops, which change only while
# the rings are stopped.
set ring_controls [get_cells {ring_hold* clear_marks* preset_hi* preset_lo*}]
set_false_path -from $ring_controls -to [get_clocks {sense_clk ref_clk}]
