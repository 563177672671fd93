current_design echelon_eye_logic

# clocks
set clk_period 62.5
set loop_period 2.5
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name loop -period $loop_period [get_ports loop]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports of the clk domain
set clk_io [expr {$clk_period * $io_share}]
set_input_delay $clk_io -clock clk [get_ports rst_n]
set_output_delay $clk_io -clock clk [get_ports {sample toprst en b[*] dout[*] ready late}]

# done and dec come from the detector flops, which the ring edges clock
set loop_io [expr {$loop_period * $io_share}]
set_input_delay $loop_io -clock loop [get_ports {done dec}]
set_output_delay $loop_io -clock loop [get_ports force_decision]

# en clears the loop counter asynchronously and must have let go within one
# loop period of its rising edge, before the rings' first loop edge
set_max_delay $loop_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks loop]
set_false_path -hold -from [get_clocks clk] -to [get_clocks loop]

# done and dec are read by clk only at a slot's closing edge, long after the
# decision has settled, and the bound still holds the crossing to one loop period
set_max_delay $loop_period -ignore_clock_latency -from [get_clocks loop] -to [get_clocks clk]
set_false_path -hold -from [get_clocks loop] -to [get_clocks clk]
