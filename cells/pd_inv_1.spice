* ------------------------------------------------------------------------------
* pd_inv_1.spice   unit inverter schematic
* ------------------------------------------------------------------------------
.subckt pd_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.30u l=0.13u ng=1
.ends pd_inv_1
