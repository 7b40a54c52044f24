# The logic has no clock. A virtual clock times every pin-to-pin path within one
# period, far faster than a tester moves test_en, probe_sel or trim.
create_clock -name tester -period 100
set_input_delay 20 -clock tester [all_inputs]
set_output_delay 20 -clock tester [all_outputs]

# pins from on-chip logic, outputs into switch gates and short wires
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
