* ------------------------------------------------------------------------------
* pd_dlys_1.spice   short delay cell schematic
* ------------------------------------------------------------------------------
.subckt pd_dlys_1 A Y VBN VDD VSS

* mirror-starved stage, NMOS in the isolated p-well
Mswitch_n starved A    foot VBN sg13_lv_nmos w=0.80u l=0.13u ng=1
Mstarve_n foot    VDD  tail VBN sg13_lv_nmos w=2.56u l=3.00u ng=1
Mswitch_p starved A    head VDD sg13_lv_pmos w=1.60u l=0.13u ng=1
Mstarve_p head    bias VDD  VDD sg13_lv_pmos w=9.56u l=2.00u ng=1

* bias branch
Mdiode_p  bias    bias VDD  VDD sg13_lv_pmos w=3.19u l=2.00u ng=1
Mbias_n   bias    VDD  VSS  VBN sg13_lv_nmos w=0.64u l=3.00u ng=1

* source degeneration
Xdegeneration tail VSS VSS rsil w=0.50u l=0.50u

* output inverters
Mn_out_1  out_1   starved VSS VSS sg13_lv_nmos w=2.00u l=0.13u ng=1
Mp_out_1  out_1   starved VDD VDD sg13_lv_pmos w=4.00u l=0.13u ng=1
Mn_out_2  Y       out_1   VSS VSS sg13_lv_nmos w=1.60u l=0.13u ng=1
Mp_out_2  Y       out_1   VDD VDD sg13_lv_pmos w=2.80u l=0.13u ng=1
.ends pd_dlys_1
