* garbled.spice   a capacitor without a value, then no .ends
.subckt tc_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u
Cw1 A Y
