rc_cell output above the supply
* ------------------------------------------------------------------------------
* rc_never.sp   measure that cannot trigger
* ------------------------------------------------------------------------------

vin in 0 pulse(0 {vdd} 1n 1p 1p 20n 40n)
x1  in out rc_cell

.tran 1p 6n

.meas tran rc_above trig v(in) val={vdd/2} rise=1 targ v(out) val={2*vdd} rise=1

.end
