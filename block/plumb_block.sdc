# ------------------------------------------------------------------------------
# plumb_block.sdc   constraints of the delay-path block
# ------------------------------------------------------------------------------

# Both paths are combinational, so a virtual clock times them port to port.
# The bias ports carry a DC voltage and have no timing arc.
create_clock -name vclk -period 2.0

set_input_delay  0.2 -clock vclk [get_ports {clk_in data_in}]
set_output_delay 0.2 -clock vclk [get_ports {clk_out data_out}]

set_input_transition 0.05 [all_inputs]
set_load             0.005 [all_outputs]
