* ------------------------------------------------------------------------------
* pd_fill_1.spice   one-site filler schematic
* ------------------------------------------------------------------------------
.subckt pd_fill_1 VDD VSS
.ends pd_fill_1
