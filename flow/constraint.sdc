# fb_fifo_ctrl beside the FLARE-BANK macro, 50 MHz
current_design fb_fifo_ctrl

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# drive and load
# Every output ends at a flop's D input (the macro's pins are modelled the same way) plus
# 5 fF of wire.
set flop_d_pf 0.00155
set wire_pf 0.005
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load [expr {$flop_d_pf + $wire_pf}] [all_outputs]

# macro pins: setup 1.0 ns, hold 0 ns, access 5.0 ns
set macro_inputs [get_ports {mem_ce mem_we mem_addr[*] mem_d[*]}]
set_output_delay -clock clk -max 1.0 $macro_inputs
set_output_delay -clock clk -min 0.0 $macro_inputs

# Q may start to change right after the edge, which is the pessimistic case for hold.
set_input_delay -clock clk -max 5.0 [get_ports {mem_q[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {mem_q[*]}]

# column and serialiser sides
# Both sides launch and capture on flops of the same clock. We give their logic and wire 30% of
# the period on each side.
set side_ns [expr {0.3 * $clk_period}]
set side_inputs [get_ports {wr_req wr_data[*] rd_req}]
set side_outputs [get_ports {wr_ready rd_ready rd_valid rd_data[*] full empty}]
set_input_delay -clock clk -max $side_ns $side_inputs
set_input_delay -clock clk -min 0.0 $side_inputs
set_output_delay -clock clk -max $side_ns $side_outputs
set_output_delay -clock clk -min 0.0 $side_outputs

# reset
# rst_n asserts asynchronously, but its release must come from a flop on clk, so it gets an
# input delay like the side ports and the release is timed (recovery and removal) at every flop.
set_input_delay -clock clk -max $side_ns [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
