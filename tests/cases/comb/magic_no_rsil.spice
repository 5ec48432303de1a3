* ------------------------------------------------------------------------------
* magic_no_rsil.spice   Magic's netlist with capacitors only
* ------------------------------------------------------------------------------
.subckt flat
C0 label0x label1x 0.17184f
.ends
