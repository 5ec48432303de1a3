# ------------------------------------------------------------------------------
# power_chain.tcl   OpenSTA power of the built Liberty
# ------------------------------------------------------------------------------

read_liberty $::env(PLUMB_LIB)
read_verilog $::env(PLUMB_CASES)/power_chain.v
link_design power_chain

create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [get_ports a]
set_input_transition 0.05 [get_ports a]
set_load 0.005 [get_ports y]
set_power_activity -input -activity 0.5

report_power -digits 6
puts "power_chain done"
