* unread.spice   a capacitor whose value is a word
.subckt tc_inv A Y VDD VSS
Cw1 A Y large
.ends tc_inv
