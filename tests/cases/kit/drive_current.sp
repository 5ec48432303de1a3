pd_inv_1 drive currents at three quarters of the swing
* ------------------------------------------------------------------------------
* drive_current.sp   pull-down and pull-up current of pd_inv_1
* ------------------------------------------------------------------------------

* The output is held at the middle of each half swing (0.9 V of 1.2 V falling,
* 0.3 V rising), so each current stands for the mean over the 50% delay.

vdd     vdd 0 {vdd}
vin_n   a_n 0 {vdd}
vout_n  y_n 0 {0.75 * vdd}
xdown   a_n y_n vdd 0 pd_inv_1

vin_p   a_p 0 0
vout_p  y_p 0 {0.25 * vdd}
xup     a_p y_p vdd 0 pd_inv_1

.tran 1p 20p
.meas tran i_down_ua avg par('-i(vout_n) * 1e6') from=10p to=20p
.meas tran i_up_ua   avg par('i(vout_p) * 1e6')  from=10p to=20p
.end
