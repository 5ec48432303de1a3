pd_inv_1 one edge
* ------------------------------------------------------------------------------
* arc_inv.sp   one pd_inv_1 edge, measured by .meas
* ------------------------------------------------------------------------------

xdut a y vdd vss pd_inv_1
vvdd vdd 0 {vdd}
vvss vss 0 0
va   a 0 pwl(0 {level0} {start} {level0} {stop} {level1})
cl   y 0 {load}

.tran 1p 6n

.meas tran t_in   when v(a)={vdd/2} cross=1
.meas tran t_out  when v(y)={vdd/2} cross=1
.meas tran t_low  when v(y)={0.2*vdd} cross=1
.meas tran t_high when v(y)={0.8*vdd} cross=1

.end
