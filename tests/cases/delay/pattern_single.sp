pd_dlys_1 edge 2 of a train against a lone edge, by hand
* ------------------------------------------------------------------------------
* pattern_single.sp   second simulation of one pattern_dlys shift
* ------------------------------------------------------------------------------

* One chain takes a lone falling edge at the pair's input from rest high. The
* other takes a rising edge and, space later (1.5 times the tt pair delay
* that the runner gives), a falling one, which is edge 2 of pattern_dlys's
* s15 up train; later edges cannot change it. Each delay is the last falling
* crossing at the pair's output less the last at its input.

.param slew  = 20p
.param t_up  = 200p
.param space = 0

vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vbn 0 0
vlone   lone  0 pwl(0 {vdd} {t_up} {vdd} {t_up + slew / 0.6} 0)
vtrain  train 0 pwl(0 0 {t_up} 0 {t_up + slew / 0.6} {vdd} {t_up + space} {vdd} {t_up + space + slew / 0.6} 0)

xd_l lone  a_l vdd vss pd_inv_1
x1_l a_l   p_l vbn vdd vss pd_dlys_1
x2_l p_l   m_l vbn vdd vss pd_dlys_1
x3_l m_l   q_l vbn vdd vss pd_dlys_1
x4_l q_l   e_l vbn vdd vss pd_dlys_1
xd_t train a_t vdd vss pd_inv_1
x1_t a_t   p_t vbn vdd vss pd_dlys_1
x2_t p_t   m_t vbn vdd vss pd_dlys_1
x3_t m_t   q_t vbn vdd vss pd_dlys_1
x4_t q_t   e_t vbn vdd vss pd_dlys_1

.tran 0.1p 3n 0 1p

.meas tran p_lone  when v(p_l)={vdd/2} fall=last
.meas tran q_lone  when v(q_l)={vdd/2} fall=last
.meas tran p_train when v(p_t)={vdd/2} fall=last
.meas tran q_train when v(q_t)={vdd/2} fall=last
.meas tran shift_ps param='((q_train - p_train) - (q_lone - p_lone)) * 1e12'

.end
