* coupled_031.spice   inverter netlist with 0.31 fF from A to Y
.subckt tc_inv A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=2.3u l=0.13u
Cw0 A VSS 2.6713e-16
Cw1 A Y 1.2e-16
Cw2 Y A 0.19f
Cw3 VDD Y
+ 7.814e-17
.ends tc_inv
