current_design alfbiasref_trim_dec

# virtual clock of the register bank that drives the trim pins
set clk_period 10.0
set io_fraction 0.3
create_clock -name trim_clock -period $clk_period

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
set io_delay [expr {$clk_period * $io_fraction}]
set_input_delay -clock trim_clock -max $io_delay [all_inputs]
set_input_delay -clock trim_clock -min 0.0 [all_inputs]
set_output_delay -clock trim_clock -max $io_delay [all_outputs]
set_output_delay -clock trim_clock -min 0.0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
