* ------------------------------------------------------------------------------
* magic_odd.spice   Magic's netlist of an odd-N comb, w left unset
* ------------------------------------------------------------------------------
.subckt flat
X0 label1x label0x sub rsil l=29.2u w=5.73825
C0 label0x label1x 0.2517f
.ends
