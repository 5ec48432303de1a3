* ------------------------------------------------------------------------------
* rc_cell.spice   first-order RC stage for runner tests
* ------------------------------------------------------------------------------

.param rload=1k

.subckt rc_cell in out
r1 in  out {rload}
c1 out 0   1p
.ends rc_cell
