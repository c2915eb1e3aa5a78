current_design alfbiasref_trim_dec

# virtual clock of the register bank that drives the trim pins
set clk_period 10.0
set io_fraction 0.3
create_clock -name trim_clock -period $clk_period

# drive
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# switch gate capacitance per um of width with the channel on, in pF, from flow/gate_cap.sp at tt
set gate_pf_per_um(0.2) 0.001906
set gate_pf_per_um(0.5) 0.004251
set gate_pf_per_um(1.0) 0.008159
set pmos_gate_pf_per_um(0.5) 0.003966

# each key drives one keying switch of the core, W 1.33 L 0.5
set_load [expr {1.33 * $gate_pf_per_um(0.5)}] [get_ports {key[*]}]

# each magb bit drives its switch in R1A and in R1B, W 104 / 2^bit L 0.2, and one quiet-rail
# buffer (buf_4 pin A)
set r1_switch_um 104.0
set quiet_buffer_pf 0.002414
for {set bit 0} {$bit < 6} {incr bit} {
  set width [expr {$r1_switch_um / (1 << $bit)}]
  set_load [expr {2.0 * $width * $gate_pf_per_um(0.2) + $quiet_buffer_pf}] [get_ports "magb\[$bit\]"]
}

# power-down switches of the start-up: pdx on nmos MPN, MAD (W 0.5 L 1) and pmos MFQ, MTP
# (W 0.5 L 0.5); pdxb on nmos MTN (W 0.5 L 1) and pmos MPA, MPX, MSU (W 0.5) and MPG (W 2)
set_load [expr {1.0 * $gate_pf_per_um(1.0) + 1.0 * $pmos_gate_pf_per_um(0.5)}] [get_ports pdx]
set_load [expr {0.5 * $gate_pf_per_um(1.0) + 3.5 * $pmos_gate_pf_per_um(0.5)}] [get_ports pdxb]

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
