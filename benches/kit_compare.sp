pd_inv_1 beside sg13g2_inv_2 and a pd_dlys_1 pair beside sg13g2_dlygate4sd1_1, FO4 and 10 fF loads
* ------------------------------------------------------------------------------
* kit_compare.sp   pd_inv_1 and pd_dlys_1 against the kit's cells
* ------------------------------------------------------------------------------

* Models, temperature, vdd and the four cells' extracted netlists come from the
* runner (signoff, or plumbdelay.bench). Ports are A Y VDD VSS for pd_inv_1,
* Y A VDD VSS for sg13g2_inv_2, A Y VBN VDD VSS for pd_dlys_1 and X A VDD VSS
* for sg13g2_dlygate4sd1_1.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 50 ps from 20% to 80% is a straight ramp of 83.3 ps.
.param slew   = 50p
.param ramp   = {slew / 0.6}
.param t_up   = 200p
.param t_down = 1200p
.param cfix   = 10f

* The delay cells hold each input state for 2 ns, twice the inverters' time,
* because pd_dlys_1 recovers slowly from an edge. At ss an edge that follows
* the last by only 1 ns comes out early.
.param d_up   = 200p
.param d_down = 2200p

* Every cell under test has its own input and supply source, so the charge on
* each is its own. The FO4 loads draw from vload.
vload vload 0 {vdd}

* VBN sits at the middle of pd_dlys_1's trim span, as in the characterisation.
vbn   vbn   0 0

* ------------------------------------------------------------------------------
* pd_inv_1
* ------------------------------------------------------------------------------

vin_pd4   a_pd4  0 pwl(0 0 {t_up} 0 {t_up + ramp} {vdd} {t_down} {vdd} {t_down + ramp} 0)
vdd_pd4   s_pd4  0 {vdd}
xpd4      a_pd4  y_pd4 s_pd4 0 pd_inv_1
xpd4_l1   y_pd4  n_pd4_1 vload 0 pd_inv_1
xpd4_l2   y_pd4  n_pd4_2 vload 0 pd_inv_1
xpd4_l3   y_pd4  n_pd4_3 vload 0 pd_inv_1
xpd4_l4   y_pd4  n_pd4_4 vload 0 pd_inv_1

vin_pd10  a_pd10 0 pwl(0 0 {t_up} 0 {t_up + ramp} {vdd} {t_down} {vdd} {t_down + ramp} 0)
vdd_pd10  s_pd10 0 {vdd}
xpd10     a_pd10 y_pd10 s_pd10 0 pd_inv_1
cpd10     y_pd10 0 {cfix}

* ------------------------------------------------------------------------------
* sg13g2_inv_2
* ------------------------------------------------------------------------------

vin_kit4  a_kit4  0 pwl(0 0 {t_up} 0 {t_up + ramp} {vdd} {t_down} {vdd} {t_down + ramp} 0)
vdd_kit4  s_kit4  0 {vdd}
xkit4     y_kit4  a_kit4 s_kit4 0 sg13g2_inv_2
xkit4_l1  n_kit4_1 y_kit4 vload 0 sg13g2_inv_2
xkit4_l2  n_kit4_2 y_kit4 vload 0 sg13g2_inv_2
xkit4_l3  n_kit4_3 y_kit4 vload 0 sg13g2_inv_2
xkit4_l4  n_kit4_4 y_kit4 vload 0 sg13g2_inv_2

vin_kit10 a_kit10 0 pwl(0 0 {t_up} 0 {t_up + ramp} {vdd} {t_down} {vdd} {t_down + ramp} 0)
vdd_kit10 s_kit10 0 {vdd}
xkit10    y_kit10 a_kit10 s_kit10 0 sg13g2_inv_2
ckit10    y_kit10 0 {cfix}

* ------------------------------------------------------------------------------
* pd_dlys_1 pair
* ------------------------------------------------------------------------------

* pd_dlys_1 inverts, so two in series make one non-inverting delay.
vin_dly4   a_dly4  0 pwl(0 0 {d_up} 0 {d_up + ramp} {vdd} {d_down} {vdd} {d_down + ramp} 0)
vdd_dly4   s_dly4  0 {vdd}
xdly4_1    a_dly4  m_dly4 vbn s_dly4 0 pd_dlys_1
xdly4_2    m_dly4  y_dly4 vbn s_dly4 0 pd_dlys_1
xdly4_l1   y_dly4  n_dly4_1 vload 0 pd_inv_1
xdly4_l2   y_dly4  n_dly4_2 vload 0 pd_inv_1
xdly4_l3   y_dly4  n_dly4_3 vload 0 pd_inv_1
xdly4_l4   y_dly4  n_dly4_4 vload 0 pd_inv_1

vin_dly10  a_dly10 0 pwl(0 0 {d_up} 0 {d_up + ramp} {vdd} {d_down} {vdd} {d_down + ramp} 0)
vdd_dly10  s_dly10 0 {vdd}
xdly10_1   a_dly10 m_dly10 vbn s_dly10 0 pd_dlys_1
xdly10_2   m_dly10 y_dly10 vbn s_dly10 0 pd_dlys_1
cdly10     y_dly10 0 {cfix}

* ------------------------------------------------------------------------------
* sg13g2_dlygate4sd1_1
* ------------------------------------------------------------------------------

vin_gate4  a_gate4  0 pwl(0 0 {d_up} 0 {d_up + ramp} {vdd} {d_down} {vdd} {d_down + ramp} 0)
vdd_gate4  s_gate4  0 {vdd}
xgate4     y_gate4  a_gate4 s_gate4 0 sg13g2_dlygate4sd1_1
xgate4_l1  n_gate4_1 y_gate4 vload 0 sg13g2_inv_2
xgate4_l2  n_gate4_2 y_gate4 vload 0 sg13g2_inv_2
xgate4_l3  n_gate4_3 y_gate4 vload 0 sg13g2_inv_2
xgate4_l4  n_gate4_4 y_gate4 vload 0 sg13g2_inv_2

vin_gate10 a_gate10 0 pwl(0 0 {d_up} 0 {d_up + ramp} {vdd} {d_down} {vdd} {d_down + ramp} 0)
vdd_gate10 s_gate10 0 {vdd}
xgate10    y_gate10 a_gate10 s_gate10 0 sg13g2_dlygate4sd1_1
cgate10    y_gate10 0 {cfix}

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

* Crossings are interpolated, so a 1 ps step resolves delays well under 0.1 ps.
.tran 0.5p 4200p

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

* Delays are 50% to 50% and transitions 20% to 80%, as in the kit's Liberty.
* Each inverter's energy window holds one rising and one falling input edge and
* exactly 1 ns in each input state, so the leakage that is taken out is (low + high)
* times 1 ns. The input charge is taken over the rising edge's window only.

.meas tran pd_fo4_rise   trig v(a_pd4) val={vdd/2} fall=1 targ v(y_pd4) val={vdd/2} rise=1
.meas tran pd_fo4_fall   trig v(a_pd4) val={vdd/2} rise=1 targ v(y_pd4) val={vdd/2} fall=1
.meas tran pd_fo4_rtran  trig v(y_pd4) val={0.2*vdd} rise=1 targ v(y_pd4) val={0.8*vdd} rise=1
.meas tran pd_fo4_ftran  trig v(y_pd4) val={0.8*vdd} fall=1 targ v(y_pd4) val={0.2*vdd} fall=1
.meas tran pd_10f_rise   trig v(a_pd10) val={vdd/2} fall=1 targ v(y_pd10) val={vdd/2} rise=1
.meas tran pd_10f_fall   trig v(a_pd10) val={vdd/2} rise=1 targ v(y_pd10) val={vdd/2} fall=1
.meas tran pd_10f_rtran  trig v(y_pd10) val={0.2*vdd} rise=1 targ v(y_pd10) val={0.8*vdd} rise=1
.meas tran pd_10f_ftran  trig v(y_pd10) val={0.8*vdd} fall=1 targ v(y_pd10) val={0.2*vdd} fall=1
.meas tran pd_q_in       integ i(vin_pd4)  from=150p  to=1150p
.meas tran pd_q_fo4      integ i(vdd_pd4)  from=150p  to=2150p
.meas tran pd_q_10f      integ i(vdd_pd10) from=150p  to=2150p
.meas tran pd_i_high     avg   i(vdd_pd4)  from=950p  to=1150p
.meas tran pd_i_low      avg   i(vdd_pd4)  from=1950p to=2150p

.meas tran kit_fo4_rise  trig v(a_kit4) val={vdd/2} fall=1 targ v(y_kit4) val={vdd/2} rise=1
.meas tran kit_fo4_fall  trig v(a_kit4) val={vdd/2} rise=1 targ v(y_kit4) val={vdd/2} fall=1
.meas tran kit_fo4_rtran trig v(y_kit4) val={0.2*vdd} rise=1 targ v(y_kit4) val={0.8*vdd} rise=1
.meas tran kit_fo4_ftran trig v(y_kit4) val={0.8*vdd} fall=1 targ v(y_kit4) val={0.2*vdd} fall=1
.meas tran kit_10f_rise  trig v(a_kit10) val={vdd/2} fall=1 targ v(y_kit10) val={vdd/2} rise=1
.meas tran kit_10f_fall  trig v(a_kit10) val={vdd/2} rise=1 targ v(y_kit10) val={vdd/2} fall=1
.meas tran kit_10f_rtran trig v(y_kit10) val={0.2*vdd} rise=1 targ v(y_kit10) val={0.8*vdd} rise=1
.meas tran kit_10f_ftran trig v(y_kit10) val={0.8*vdd} fall=1 targ v(y_kit10) val={0.2*vdd} fall=1
.meas tran kit_q_in      integ i(vin_kit4)  from=150p  to=1150p
.meas tran kit_q_fo4     integ i(vdd_kit4)  from=150p  to=2150p
.meas tran kit_q_10f     integ i(vdd_kit10) from=150p  to=2150p
.meas tran kit_i_high    avg   i(vdd_kit4)  from=950p  to=1150p
.meas tran kit_i_low     avg   i(vdd_kit4)  from=1950p to=2150p

* The delay cells' energy window is 4 ns with 2 ns in each input state, and
* their leakage is taken on the 10 fF rows' own supplies. The pair's supply
* current creeps back to its resting value for several ns after an edge, so
* its leakage is read before the first edge instead. Either input state holds
* one cell with its input low and one with it high, so that one value serves
* both states.
.meas tran pair_fo4_rise  trig v(a_dly4)  val={vdd/2} rise=1 targ v(y_dly4)  val={vdd/2} rise=1
.meas tran pair_fo4_fall  trig v(a_dly4)  val={vdd/2} fall=1 targ v(y_dly4)  val={vdd/2} fall=1
.meas tran pair_10f_rise  trig v(a_dly10) val={vdd/2} rise=1 targ v(y_dly10) val={vdd/2} rise=1
.meas tran pair_10f_fall  trig v(a_dly10) val={vdd/2} fall=1 targ v(y_dly10) val={vdd/2} fall=1
.meas tran pair_q_10f     integ i(vdd_dly10) from=150p  to=4150p
.meas tran pair_i_rest    avg   i(vdd_dly10) from=50p   to=150p

.meas tran gate_fo4_rise  trig v(a_gate4)  val={vdd/2} rise=1 targ v(y_gate4)  val={vdd/2} rise=1
.meas tran gate_fo4_fall  trig v(a_gate4)  val={vdd/2} fall=1 targ v(y_gate4)  val={vdd/2} fall=1
.meas tran gate_10f_rise  trig v(a_gate10) val={vdd/2} rise=1 targ v(y_gate10) val={vdd/2} rise=1
.meas tran gate_10f_fall  trig v(a_gate10) val={vdd/2} fall=1 targ v(y_gate10) val={vdd/2} fall=1
.meas tran gate_q_10f     integ i(vdd_gate10) from=150p  to=4150p
.meas tran gate_i_high    avg   i(vdd_gate10) from=1950p to=2150p
.meas tran gate_i_low     avg   i(vdd_gate10) from=3950p to=4150p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* A source's current is negative while it delivers charge.
.meas tran pd_cin_ff           param='-pd_q_in / vdd * 1e15'
.meas tran pd_fo4_rise_ps      param='pd_fo4_rise * 1e12'
.meas tran pd_fo4_fall_ps      param='pd_fo4_fall * 1e12'
.meas tran pd_fo4_rise_tran_ps param='pd_fo4_rtran * 1e12'
.meas tran pd_fo4_fall_tran_ps param='pd_fo4_ftran * 1e12'
.meas tran pd_10f_rise_ps      param='pd_10f_rise * 1e12'
.meas tran pd_10f_fall_ps      param='pd_10f_fall * 1e12'
.meas tran pd_10f_rise_tran_ps param='pd_10f_rtran * 1e12'
.meas tran pd_10f_fall_tran_ps param='pd_10f_ftran * 1e12'
.meas tran pd_leak_nw          param='-(pd_i_high + pd_i_low) / 2 * vdd * 1e9'
.meas tran pd_fo4_energy_fj    param='(-pd_q_fo4 * vdd + (pd_i_high + pd_i_low) * vdd * 1n) / 2 * 1e15'
.meas tran pd_10f_energy_fj    param='(-pd_q_10f * vdd + (pd_i_high + pd_i_low) * vdd * 1n - cfix * vdd * vdd) / 2 * 1e15'
.meas tran pd_fo4_balance_pct  param='abs(pd_fo4_rise - pd_fo4_fall) / min(pd_fo4_rise, pd_fo4_fall) * 100'

.meas tran kit_cin_ff           param='-kit_q_in / vdd * 1e15'
.meas tran kit_fo4_rise_ps      param='kit_fo4_rise * 1e12'
.meas tran kit_fo4_fall_ps      param='kit_fo4_fall * 1e12'
.meas tran kit_fo4_rise_tran_ps param='kit_fo4_rtran * 1e12'
.meas tran kit_fo4_fall_tran_ps param='kit_fo4_ftran * 1e12'
.meas tran kit_10f_rise_ps      param='kit_10f_rise * 1e12'
.meas tran kit_10f_fall_ps      param='kit_10f_fall * 1e12'
.meas tran kit_10f_rise_tran_ps param='kit_10f_rtran * 1e12'
.meas tran kit_10f_fall_tran_ps param='kit_10f_ftran * 1e12'
.meas tran kit_leak_nw          param='-(kit_i_high + kit_i_low) / 2 * vdd * 1e9'
.meas tran kit_fo4_energy_fj    param='(-kit_q_fo4 * vdd + (kit_i_high + kit_i_low) * vdd * 1n) / 2 * 1e15'
.meas tran kit_10f_energy_fj    param='(-kit_q_10f * vdd + (kit_i_high + kit_i_low) * vdd * 1n - cfix * vdd * vdd) / 2 * 1e15'
.meas tran kit_fo4_balance_pct  param='abs(kit_fo4_rise - kit_fo4_fall) / min(kit_fo4_rise, kit_fo4_fall) * 100'

.meas tran pd_pair_fo4_rise_ps     param='pair_fo4_rise * 1e12'
.meas tran pd_pair_fo4_fall_ps     param='pair_fo4_fall * 1e12'
.meas tran pd_pair_10f_rise_ps     param='pair_10f_rise * 1e12'
.meas tran pd_pair_10f_fall_ps     param='pair_10f_fall * 1e12'
.meas tran pd_pair_leak_nw         param='-pair_i_rest * vdd * 1e9'
.meas tran pd_pair_10f_energy_fj   param='(-pair_q_10f * vdd + pair_i_rest * vdd * 4n - cfix * vdd * vdd) / 2 * 1e15'

.meas tran kit_gate_fo4_rise_ps    param='gate_fo4_rise * 1e12'
.meas tran kit_gate_fo4_fall_ps    param='gate_fo4_fall * 1e12'
.meas tran kit_gate_10f_rise_ps    param='gate_10f_rise * 1e12'
.meas tran kit_gate_10f_fall_ps    param='gate_10f_fall * 1e12'
.meas tran kit_gate_leak_nw        param='-(gate_i_high + gate_i_low) / 2 * vdd * 1e9'
.meas tran kit_gate_10f_energy_fj  param='(-gate_q_10f * vdd + (gate_i_high + gate_i_low) * vdd * 2n - cfix * vdd * vdd) / 2 * 1e15'

* ------------------------------------------------------------------------------
* Ratios, pd_inv_1 over sg13g2_inv_2
* ------------------------------------------------------------------------------

.meas tran cin_ratio        param='pd_q_in / kit_q_in'
.meas tran fo4_delay_ratio  param='(pd_fo4_rise + pd_fo4_fall) / (kit_fo4_rise + kit_fo4_fall)'
.meas tran fo4_tran_ratio   param='(pd_fo4_rtran + pd_fo4_ftran) / (kit_fo4_rtran + kit_fo4_ftran)'
.meas tran c10f_delay_ratio param='(pd_10f_rise + pd_10f_fall) / (kit_10f_rise + kit_10f_fall)'
.meas tran c10f_tran_ratio  param='(pd_10f_rtran + pd_10f_ftran) / (kit_10f_rtran + kit_10f_ftran)'
.meas tran fo4_energy_ratio param='pd_fo4_energy_fj / kit_fo4_energy_fj'
.meas tran c10f_energy_ratio param='pd_10f_energy_fj / kit_10f_energy_fj'
.meas tran leak_ratio       param='pd_leak_nw / kit_leak_nw'

* ------------------------------------------------------------------------------
* Ratios, pd_dlys_1 pair over sg13g2_dlygate4sd1_1
* ------------------------------------------------------------------------------

.meas tran dlys_delay_ratio     param='(pair_10f_rise + pair_10f_fall) / (gate_10f_rise + gate_10f_fall)'
.meas tran dlys_fo4_delay_ratio param='(pair_fo4_rise + pair_fo4_fall) / (gate_fo4_rise + gate_fo4_fall)'
.meas tran dlys_energy_ratio    param='pd_pair_10f_energy_fj / kit_gate_10f_energy_fj'

.end
