mirror-starved stage into 200 fF and 400 fF, and its currents over the first half swing
* ------------------------------------------------------------------------------
* stage_slope.sp   starved stage delay against load
* ------------------------------------------------------------------------------

.param t_up   = 100p
.param t_down = 10n
.param ramp   = 20p

vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vbn 0 0
vin     a   0 pwl(0 0 {t_up} 0 {t_up + ramp} {vdd} {t_down} {vdd} {t_down + ramp} 0)

* ------------------------------------------------------------------------------
* Loaded stages
* ------------------------------------------------------------------------------

xsmall a y_small vbn vdd vss stage
xlarge a y_large vbn vdd vss stage
csmall y_small vss 200f
clarge y_large vss 400f

* ------------------------------------------------------------------------------
* Current probes
* ------------------------------------------------------------------------------

* Outputs held at three points of the first half of each swing, input high
* for the fall and low for the rise.
xdown_0 vdd y_down_0 vbn vdd vss stage
xdown_1 vdd y_down_1 vbn vdd vss stage
xdown_2 vdd y_down_2 vbn vdd vss stage
xup_0   vss y_up_0   vbn vdd vss stage
xup_1   vss y_up_1   vbn vdd vss stage
xup_2   vss y_up_2   vbn vdd vss stage
vdown_0 y_down_0 0 {vdd}
vdown_1 y_down_1 0 {vdd * 3 / 4}
vdown_2 y_down_2 0 {vdd / 2}
vup_0   y_up_0   0 0
vup_1   y_up_1   0 {vdd / 4}
vup_2   y_up_2   0 {vdd / 2}

.tran 1p 20n 0 2p

.meas tran fall_small trig v(a) val={vdd/2} rise=1 targ v(y_small) val={vdd/2} fall=1
.meas tran fall_large trig v(a) val={vdd/2} rise=1 targ v(y_large) val={vdd/2} fall=1
.meas tran rise_small trig v(a) val={vdd/2} fall=1 targ v(y_small) val={vdd/2} rise=1
.meas tran rise_large trig v(a) val={vdd/2} fall=1 targ v(y_large) val={vdd/2} rise=1
.meas tran i_down_0 find i(vdown_0) at={t_up / 2}
.meas tran i_down_1 find i(vdown_1) at={t_up / 2}
.meas tran i_down_2 find i(vdown_2) at={t_up / 2}
.meas tran i_up_0 find i(vup_0) at={t_up / 2}
.meas tran i_up_1 find i(vup_1) at={t_up / 2}
.meas tran i_up_2 find i(vup_2) at={t_up / 2}
.end
