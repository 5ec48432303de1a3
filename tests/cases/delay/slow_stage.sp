Last degenerated stage of a delay cell: node charge, held currents and delay
* ------------------------------------------------------------------------------
* slow_stage.sp   the chosen stage's delay by its limited current
* ------------------------------------------------------------------------------

* The cell's third and last degenerated stage takes its input from slow_2
* and drives the starved node. Its slow edge is the fall, through the NMOS
* and its degeneration. With A high, slow_2 is high and that NMOS is on.
* Its input rises through the second stage's 3 um PMOS, fast against the
* fall that it starts.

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

* The starved node is ramped from VDD to half supply over one span and over two. The
* source's charge is C dV plus the NMOS current times the ramp time, so twice
* the first charge less the second leaves C dV.
xfall_1 vdd fall_y_1 vbn vdd vss pd_dlys_1
xfall_2 vdd fall_y_2 vbn vdd vss pd_dlys_1
vfall_1 xfall_1.starved 0 pwl(0 {vdd} {t0} {vdd} {t0 + span} {vdd / 2})
vfall_2 xfall_2.starved 0 pwl(0 {vdd} {t0} {vdd} {t0 + 2 * span} {vdd / 2})

* ------------------------------------------------------------------------------
* Held currents
* ------------------------------------------------------------------------------

xdown_0 vdd down_y_0 vbn vdd vss pd_dlys_1
xdown_1 vdd down_y_1 vbn vdd vss pd_dlys_1
xdown_2 vdd down_y_2 vbn vdd vss pd_dlys_1
vdown_0 xdown_0.starved 0 {vdd}
vdown_1 xdown_1.starved 0 {vdd * 3 / 4}
vdown_2 xdown_2.starved 0 {vdd / 2}

* ------------------------------------------------------------------------------
* Delay from a step
* ------------------------------------------------------------------------------

* slow_2 is forced from 0 to VDD in 2 ps, so the NMOS is fully on from the
* start of the fall and only its held current carries the charge.
xstep vdd step_y vbn vdd vss pd_dlys_1
vstep xstep.slow_2 0 pwl(0 0 {t_up} 0 {t_up + 2p} {vdd})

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
.meas tran stage_fall trig v(x2.slow_2) val={vdd/2} rise=1 targ v(x2.starved) val={vdd/2} fall=1
.meas tran step_fall trig v(xstep.slow_2) val={vdd/2} rise=1 targ v(xstep.starved) val={vdd/2} fall=1
.meas tran input_rise trig v(x2.slow_2) val={0.2*vdd} rise=1 targ v(x2.slow_2) val={0.8*vdd} rise=1

* A source's current is positive into its positive node.
.meas tran c_fall_ff param='(2 * q_fall_1 - q_fall_2) / (vdd / 2) * 1e15'
.end
