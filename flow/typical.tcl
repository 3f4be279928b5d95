read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_DB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

source [file join [file dirname [info script]] checks.tcl]

# POWER
# Inputs keep OpenSTA's default activity of 0.1.
puts "power at the constraint clocks"
report_power

# In lock div_clk runs at the reference rate.
create_clock -name div_clk -period 40.0 [get_ports div_clk]
set_propagated_clock [all_clocks]
puts "power in lock"
report_power
