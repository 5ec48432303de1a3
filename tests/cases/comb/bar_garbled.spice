* ------------------------------------------------------------------------------
* bar_garbled.spice   an rsil whose length is no number
* ------------------------------------------------------------------------------
.subckt cell A VSS
X2 A VSS VSS rsil l=0.5x w=0.5u
.ends
