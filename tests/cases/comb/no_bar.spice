* ------------------------------------------------------------------------------
* no_bar.spice   a cell without rsil
* ------------------------------------------------------------------------------
.subckt cell A Y VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
