pd_dlys_1 starved, foot and head charge by two ramp rates, and its output inverters' delay
* ------------------------------------------------------------------------------
* starved_charge.sp   node charges and output delay of one cell
* ------------------------------------------------------------------------------

.param t0     = 100p
.param span   = 400p
.param dv     = 0.2
.param slew   = 20p
.param t_up   = 200p
.param half   = 1n
.param t_stop = {t_up + 2 * half}

vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vbn 0 0
vin     in  0 pwl(0 0 {t_up} 0 {t_up + slew / 0.6} {vdd} {t_up + half} {vdd} {t_up + half + slew / 0.6} 0)

* ------------------------------------------------------------------------------
* Node charges
* ------------------------------------------------------------------------------

* Each node is ramped over one span and over two. The starved node has the
* input held as it is after the edge, and the foot and head have their switch
* off. The source's charge is C dV plus the conduction current times the ramp
* time, so twice the first charge less the second leaves C dV.
xfall_1 vdd fall_y_1 vbn vdd vss pd_dlys_1
xfall_2 vdd fall_y_2 vbn vdd vss pd_dlys_1
xrise_1 vss rise_y_1 vbn vdd vss pd_dlys_1
xrise_2 vss rise_y_2 vbn vdd vss pd_dlys_1
xfoot_1 vss foot_y_1 vbn vdd vss pd_dlys_1
xfoot_2 vss foot_y_2 vbn vdd vss pd_dlys_1
xhead_1 vdd head_y_1 vbn vdd vss pd_dlys_1
xhead_2 vdd head_y_2 vbn vdd vss pd_dlys_1
vfall_1 xfall_1.starved 0 pwl(0 {vdd} {t0} {vdd} {t0 + span} {vdd / 2})
vfall_2 xfall_2.starved 0 pwl(0 {vdd} {t0} {vdd} {t0 + 2 * span} {vdd / 2})
vrise_1 xrise_1.starved 0 pwl(0 0 {t0} 0 {t0 + span} {vdd / 2})
vrise_2 xrise_2.starved 0 pwl(0 0 {t0} 0 {t0 + 2 * span} {vdd / 2})
vfoot_1 xfoot_1.foot    0 pwl(0 0 {t0} 0 {t0 + span} {dv})
vfoot_2 xfoot_2.foot    0 pwl(0 0 {t0} 0 {t0 + 2 * span} {dv})
vhead_1 xhead_1.head    0 pwl(0 {vdd} {t0} {vdd} {t0 + span} {vdd - dv})
vhead_2 xhead_2.head    0 pwl(0 {vdd} {t0} {vdd} {t0 + 2 * span} {vdd - dv})

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------

xdrive in  a    vdd     vss pd_inv_1
xcell  a   y    vbn vdd vss pd_dlys_1
xload  y   load vbn vdd vss pd_dlys_1

.tran 0.1p {t_stop} 0 1p

.meas tran q_fall_1 integ i(vfall_1) from={t0} to={t0 + span}
.meas tran q_fall_2 integ i(vfall_2) from={t0} to={t0 + 2 * span}
.meas tran q_rise_1 integ i(vrise_1) from={t0} to={t0 + span}
.meas tran q_rise_2 integ i(vrise_2) from={t0} to={t0 + 2 * span}
.meas tran q_foot_1 integ i(vfoot_1) from={t0} to={t0 + span}
.meas tran q_foot_2 integ i(vfoot_2) from={t0} to={t0 + 2 * span}
.meas tran q_head_1 integ i(vhead_1) from={t0} to={t0 + span}
.meas tran q_head_2 integ i(vhead_2) from={t0} to={t0 + 2 * span}
.meas tran out_fall trig v(xcell.starved) val={vdd/2} fall=1 targ v(y) val={vdd/2} fall=1
.meas tran out_rise trig v(xcell.starved) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1

* A source's current is positive into its positive node.
.meas tran c_fall_ff param='(2 * q_fall_1 - q_fall_2) / (vdd / 2) * 1e15'
.meas tran c_rise_ff param='(q_rise_2 - 2 * q_rise_1) / (vdd / 2) * 1e15'
.meas tran c_foot_ff param='(q_foot_2 - 2 * q_foot_1) / dv * 1e15'
.meas tran c_head_ff param='(2 * q_head_1 - q_head_2) / dv * 1e15'
.end
