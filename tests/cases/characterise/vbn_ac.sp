pd_dlys_1 VBN admittance
* ------------------------------------------------------------------------------
* vbn_ac.sp   small-signal capacitance of pd_dlys_1's VBN at 0 V
* ------------------------------------------------------------------------------

* VBN is driven through 1 Mohm, so 1/v(vbn) = 1 + R (G + j w C) and the
* capacitance follows from the real and imaginary parts of v(vbn).
xdut  a y vbn vdd vss pd_dlys_1
vvdd  vdd 0 {vdd}
vvss  vss 0 0
va    a 0 0
vdrv  drive 0 dc 0 ac 1
rdrv  drive vbn 1meg
cl    y 0 5f

.save v(vbn)
.ac dec 5 1e5 1e7

.meas ac vbn_re find vr(vbn) at=1e6
.meas ac vbn_im find vi(vbn) at=1e6
.meas ac vbn_cap_ff param='-vbn_im / ((vbn_re * vbn_re + vbn_im * vbn_im) * 2 * 3.14159265 * 1e6 * 1e6) * 1e15'

.end
