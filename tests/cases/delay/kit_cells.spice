* ------------------------------------------------------------------------------
* kit_cells.spice   made-up cells in the kit netlist's form
* ------------------------------------------------------------------------------

* cell_a is whole, cell_b has a transistor without l, and cell_c has no .ends,
* for the tests of the kit-netlist reader.
.subckt cell_a X A VDD VSS
XP0 X A VDD VDD sg13_lv_pmos w=1.000u l=500.0n ng=1 m=1
XN0 X A VSS VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
.ends
.subckt cell_b X A VDD VSS
XP0 X A VDD VDD sg13_lv_pmos w=1.000u ng=1 m=1
.ends
.subckt cell_c X A VDD VSS
XP0 X A VDD VDD sg13_lv_pmos w=1.000u l=130.00n ng=1 m=1
