rsil bars of 0.5 and 2 um width, resistance at the typical sheet
* ------------------------------------------------------------------------------
* rsil_bar.sp   kit rsil bars against the comb model's straight bar
* ------------------------------------------------------------------------------

vshort a_short 0 1
vlong  a_long  0 1
xshort a_short 0 0 rsil w=0.5u l=0.5u
xlong  a_long  0 0 rsil w=2u l=3u

.dc vshort 0.9 1.1 0.1
.meas dc i_short find i(vshort) at=1
.meas dc i_long  find i(vlong)  at=1
.meas dc r_short_ohm param='-1 / i_short'
.meas dc r_long_ohm  param='-1 / i_long'
