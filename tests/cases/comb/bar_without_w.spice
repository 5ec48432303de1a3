* ------------------------------------------------------------------------------
* bar_without_w.spice   an rsil that lost its width
* ------------------------------------------------------------------------------
.subckt cell A VSS
X2 A VSS VSS rsil l=0.5u
.ends
