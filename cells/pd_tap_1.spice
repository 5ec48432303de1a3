* ------------------------------------------------------------------------------
* pd_tap_1.spice   well and substrate tap schematic
* ------------------------------------------------------------------------------
* The ntap and ptap are wires to the rails, so the cell holds no device.
.subckt pd_tap_1 VDD VSS
.ends pd_tap_1
