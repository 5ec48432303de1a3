Second degenerated stage of a delay cell: node charge, held currents and delay
* ------------------------------------------------------------------------------
* slow_stage.sp   the chosen stage's delay by its limited current
* ------------------------------------------------------------------------------

* The cell's second degenerated stage takes its input from slow_1 and drives
* slow_2. Its slow edge is the fall, through the NMOS and its degeneration.
* With A low, slow_1 is high and that NMOS is on.

.param t0     = 100p
.param span   = 400p
.param slew   = 20p
.param t_up   = 200p
.param half   = 1n
.param t_stop = {t_up + 2 * half}

vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vbn 0 0
vin     in  0 pwl(0 0 {t_up} 0 {t_up + slew / 0.6} {vdd} {t_up + half} {vdd} {t_up + half + slew / 0.6} 0)

* ------------------------------------------------------------------------------
* Node charge
* ------------------------------------------------------------------------------

* slow_2 is ramped from VDD to half supply over one span and over two. The
* source's charge is C dV plus the NMOS current times the ramp time, so twice
* the first charge less the second leaves C dV.
xfall_1 vss fall_y_1 vbn vdd vss pd_dlys_1
xfall_2 vss fall_y_2 vbn vdd vss pd_dlys_1
vfall_1 xfall_1.slow_2 0 pwl(0 {vdd} {t0} {vdd} {t0 + span} {vdd / 2})
vfall_2 xfall_2.slow_2 0 pwl(0 {vdd} {t0} {vdd} {t0 + 2 * span} {vdd / 2})

* ------------------------------------------------------------------------------
* Held currents
* ------------------------------------------------------------------------------

xdown_0 vss down_y_0 vbn vdd vss pd_dlys_1
xdown_1 vss down_y_1 vbn vdd vss pd_dlys_1
xdown_2 vss down_y_2 vbn vdd vss pd_dlys_1
vdown_0 xdown_0.slow_2 0 {vdd}
vdown_1 xdown_1.slow_2 0 {vdd * 3 / 4}
vdown_2 xdown_2.slow_2 0 {vdd / 2}

* ------------------------------------------------------------------------------
* Delay in a chain
* ------------------------------------------------------------------------------

xd in  a   vdd vss pd_inv_1
x1 a   p   vbn vdd vss pd_dlys_1
x2 p   q   vbn vdd vss pd_dlys_1
x3 q   e   vbn vdd vss pd_dlys_1

.tran 0.1p {t_stop} 0 1p

.meas tran q_fall_1 integ i(vfall_1) from={t0} to={t0 + span}
.meas tran q_fall_2 integ i(vfall_2) from={t0} to={t0 + 2 * span}
.meas tran i_down_0 find i(vdown_0) at={t0}
.meas tran i_down_1 find i(vdown_1) at={t0}
.meas tran i_down_2 find i(vdown_2) at={t0}
.meas tran stage_fall trig v(x2.slow_1) val={vdd/2} rise=1 targ v(x2.slow_2) val={vdd/2} fall=1

* A source's current is positive into its positive node.
.meas tran c_fall_ff param='(2 * q_fall_1 - q_fall_2) / (vdd / 2) * 1e15'
.end
