pd_dlys_1 pair and sg13g2_dlygate4sd1_1 into 10 fF, edge times and supply charges
* ------------------------------------------------------------------------------
* delay_gates_10f.sp   pd_dlys_1 pair and kit delay gate into 10 fF
* ------------------------------------------------------------------------------

* One pulse drives both, 3 ns in each state. The pair's resting current with
* its input low is read before the first edge, and with it high from a second
* pair held there, so the test takes the leakage out by hand.

.param ramp = {50p / 0.6}
.param load = 10f

vin     a      0 pulse(0 {vdd} 100p {ramp} {ramp} {3n - ramp} 6n)
vhigh   a_high 0 {vdd}
vpair   s_pair 0 {vdd}
vheld   s_held 0 {vdd}
vgate   s_gate 0 {vdd}

x1      a      m      0 s_pair 0 pd_dlys_1
x2      m      y      0 s_pair 0 pd_dlys_1
cpair   y      0 {load}

xheld_1 a_high m_held 0 s_held 0 pd_dlys_1
xheld_2 m_held y_held 0 s_held 0 pd_dlys_1

xgate   g a s_gate 0 sg13g2_dlygate4sd1_1
cgate   g 0 {load}

.tran 1p 6100p

.meas tran t_a_rise    when v(a)={vdd/2} rise=1
.meas tran t_a_fall    when v(a)={vdd/2} fall=1
.meas tran t_y_rise    when v(y)={vdd/2} rise=1
.meas tran t_y_fall    when v(y)={vdd/2} fall=1
.meas tran t_g_rise    when v(g)={vdd/2} rise=1
.meas tran t_g_fall    when v(g)={vdd/2} fall=1
.meas tran q_pair      integ i(vpair) from=50p   to=6050p
.meas tran q_gate      integ i(vgate) from=50p   to=6050p
.meas tran i_pair_low  avg   i(vpair) from=0p    to=90p
.meas tran i_pair_high avg   i(vheld) from=0p    to=6000p
.meas tran i_gate_low  avg   i(vgate) from=0p    to=90p
.meas tran i_gate_high avg   i(vgate) from=2900p to=3090p
.end
