* ------------------------------------------------------------------------------
* magic_even.spice   Magic's netlist of an even-N square comb
* ------------------------------------------------------------------------------
.subckt flat
X0 label1x label0x sub rsil l=1u w=3.2u
C0 label0x label1x 0.17184f
.ends
