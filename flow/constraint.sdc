current_design pll_ctrl

# CLOCKS
# div_clk is the band search's fastest oscillator setting, 450 MHz divided by 4.
create_clock -name ref_clk -period 40.0 [get_ports ref_clk]
create_clock -name div_clk -period 8.889 [get_ports div_clk]

# Setup allows 0.5 ns for the reference's jitter and the skew of its distribution outside the block.
# Hold compares one edge with itself, so jitter drops out and 0.1 ns is left for skew.
set_clock_uncertainty -setup 0.5 [get_clocks ref_clk]
set_clock_uncertainty -hold 0.1 [get_clocks ref_clk]
set_clock_uncertainty -setup 0.2 [get_clocks div_clk]
set_clock_uncertainty -hold 0.1 [get_clocks div_clk]

# CLOCK CROSSINGS
# The Gray count reaches ref_clk only through the two-flop synchroniser in div_edge_counter, and the
# div_clk reset is released by its own synchroniser. Each crossing is held to one div_clk period of
# data path, with no hold check, so that the Gray bits land within one count of each other.
set_max_delay -ignore_clock_latency 8.889 -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay -ignore_clock_latency 8.889 -from [get_clocks ref_clk] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set register_outputs [get_ports {reg_rdata[*] status[*]}]
set analog_outputs [get_ports {en band[*] ratio[*] preset cp_en regulate}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The register bus comes from ref_clk flops of the system and may take a quarter of the cycle.
set_input_delay -clock ref_clk -max 10.0 $register_inputs
set_input_delay -clock ref_clk -min 1.0 $register_inputs
set_output_delay -clock ref_clk -max 10.0 $register_outputs
set_output_delay -clock ref_clk -min 0.0 $register_outputs

# The analog controls are levels, held to the same quarter-cycle budget as the register bus.
set_output_delay -clock ref_clk -max 10.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# rst_n clears reset_sync at once and is released on ref_clk through its two flops, so its path
# keeps only a 5 ns bound on the wire and no removal check.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
