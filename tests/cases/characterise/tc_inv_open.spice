* tc_inv   inverter whose subcircuit is never closed
.subckt tc_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1.26u l=0.13u ng=1
XP Y A VDD VDD sg13_lv_pmos w=2.3u l=0.13u ng=1
