current_design sukmatch_ctrl

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# MACRO SIDE
# MATCH and Q resolve late in the low phase, so only the capture flop sits behind them.
set macro_inputs  [get_ports {match[*] q[*]}]
set macro_outputs [get_ports {op_rd op_wr op_sr op_cp a[*] xsel[*] d[*] m[*] rst_b}]
set_input_delay 8.0 -clock clk [get_ports {match[*]}]
set_input_delay 9.0 -clock clk [get_ports {q[*]}]
# The macro's input latches close at the falling edge, so its inputs are timed
# against that edge with 1.0 ns for the latch setup and the wire.
set_output_delay 1.0 -clock clk -clock_fall $macro_outputs

# COMMAND SIDE
set command_inputs  [get_ports {rst_n cmd_valid cmd_op[*] cmd_addr[*] cmd_data[*] cmd_mask[*]}]
set command_outputs [get_ports {cmd_ready rsp_valid rsp_kind[*] rsp_addr[*] rsp_data[*] rsp_last count[*]}]
set_input_delay 2.0 -clock clk $command_inputs
set_output_delay 2.0 -clock clk $command_outputs

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]
