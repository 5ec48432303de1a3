rc_cell beside an undefined cell
* ------------------------------------------------------------------------------
* rc_stranger.sp   instance of a cell no netlist defines
* ------------------------------------------------------------------------------

vin in 0 pulse(0 {vdd} 1n 1p 1p 20n 40n)
x1  in  out rc_cell
x2  out far pd_nocell_1 w=1u

.tran 1p 6n

.end
