* ------------------------------------------------------------------------------
* bars.spice   extracted-style cell with two rsil bars
* ------------------------------------------------------------------------------
.subckt other A B
X0 A B B rsil l=9u w=9u
.ends
.subckt cell A Y VSS
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X2 tail VSS VSS rsil l=0.5u w=0.5u
X3 tail2 VSS VSS rsil
+ l=2u w=1u
C1 A VSS 1.5e-16
.ends
