* ------------------------------------------------------------------------------
* pd_dlys_1.spice   short delay cell schematic
* ------------------------------------------------------------------------------
.subckt pd_dlys_1 A Y VBN VDD VSS

* degenerated stages, NMOS in the isolated p-well
Mslow_n_1 slow_1  A      tail_1 VBN sg13_lv_nmos w=0.60u l=0.35u ng=1
Mslow_p_1 slow_1  A      VDD    VDD sg13_lv_pmos w=1.30u l=0.29u ng=1
Mslow_n_2 slow_2  slow_1 tail_2 VBN sg13_lv_nmos w=0.60u l=0.35u ng=1
Mslow_p_2 slow_2  slow_1 VDD    VDD sg13_lv_pmos w=3.00u l=0.19u ng=1
Mslow_n_3 starved slow_2 tail_3 VBN sg13_lv_nmos w=0.60u l=0.35u ng=1
Mslow_p_3 starved slow_2 VDD    VDD sg13_lv_pmos w=3.00u l=0.19u ng=1

* source degeneration
Xdegeneration_1 tail_1 VSS VSS rsil w=0.50u l=0.50u
Xdegeneration_2 tail_2 VSS VSS rsil w=0.50u l=0.50u
Xdegeneration_3 tail_3 VSS VSS rsil w=0.50u l=0.50u

* output inverters
Mn_out_1  out_1   starved VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
Mp_out_1  out_1   starved VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1
Mn_out_2  Y       out_1   VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=1
Mp_out_2  Y       out_1   VDD VDD sg13_lv_pmos w=2.40u l=0.13u ng=1
.ends pd_dlys_1
