* ------------------------------------------------------------------------------
* pd_dlys_1_iso.spice   empty isolation of pd_dlys_1
* ------------------------------------------------------------------------------
.subckt pd_dlys_1_iso VBN VDD VSS
.ends pd_dlys_1_iso
