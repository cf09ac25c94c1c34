# the tester trims the ones with a 3.75 ns high time, the shortest the macro takes
create_clock -name clk -period 20.0 -waveform {0 3.75} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set tester_inputs [get_ports {rst_n start command[*]}]
set write_outputs [get_ports {wa[*] we d[*]}]
set read_outputs [get_ports {ra[*] re}]
# TRIM is static at the macro, so it is timed like the status outputs
set status_outputs [get_ports {busy done fail one_code[*] zero_code[*] code[*] trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# tester
# the tester moves its inputs within 2 ns of the rising edge, so a reset release meets recovery at the falling-edge registers
set_input_delay -clock clk -max 2.0 $tester_inputs
set_input_delay -clock clk -min 0.5 $tester_inputs
set_output_delay -clock clk -max 4.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# macro
# Q is valid 3 ns after the falling edge and held until the strobe of the next cycle
set_input_delay -clock clk -clock_fall -max 3.0 [get_ports {q[*]}]
set_input_delay -clock clk -clock_fall -min 1.0 [get_ports {q[*]}]

# WA, WE and D close in the macro at the falling edge, RA and RE at the rising edge
set_output_delay -clock clk -clock_fall -max 1.0 $write_outputs
set_output_delay -clock clk -clock_fall -min -0.5 $write_outputs
set_output_delay -clock clk -max 1.0 $read_outputs
set_output_delay -clock clk -min -0.5 $read_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
