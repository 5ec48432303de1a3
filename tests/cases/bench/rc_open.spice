* ------------------------------------------------------------------------------
* rc_open.spice   RC stage whose .subckt is never closed
* ------------------------------------------------------------------------------

.subckt rc_cell in out
r1 in  out 1k
c1 out 0   1p
