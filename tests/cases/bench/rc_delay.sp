rc_cell 50% delay
* ------------------------------------------------------------------------------
* rc_delay.sp   50% delay of one RC stage
* ------------------------------------------------------------------------------

* The 1 ps edge is a step against the 1 ns time constant.
vin in 0 pulse(0 {vdd} 1n 1p 1p 20n 40n)
x1  in out rc_cell

.tran 1p 6n

.meas tran rc_delay    trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} rise=1
.meas tran rc_delay_ps param='rc_delay * 1e12'

.end
