* tc_inv   inverter followed by a subcircuit that is never closed
.subckt tc_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=2.3u l=0.13u ng=1
.ends tc_inv
.subckt tc_rest A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1
