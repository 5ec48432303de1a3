* ------------------------------------------------------------------------------
* magic_without_w.spice   an rsil line that lost its width
* ------------------------------------------------------------------------------
.subckt flat
X0 label1x label0x sub rsil l=1u
.ends
