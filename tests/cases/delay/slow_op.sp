pd_dlys_1 first slow NMOS gm and degeneration resistance at an operating point
* ------------------------------------------------------------------------------
* slow_op.sp   first slow NMOS gm and degeneration resistance
* ------------------------------------------------------------------------------

* Input high and the first slow node at half supply, as in sens_CELL. The
* device names are those of the kit form of plumbdelay.delay.candidate, so
* this deck runs on a schematic netlist only.

vsupply vdd  0 {vdd}
vground vss  0 0
vbias   vbn  0 0
vzero   zero 0 0
vhold   xcell.slow_1 0 {vdd / 2}
xcell   vdd  y vbn vdd vss pd_dlys_1

.save @n.xcell.xslow_n_1.nsg13_lv_nmos[gm] @n.xcell.xslow_n_1.nsg13_lv_nmos[ids] v(xcell.tail_1)

* A sweep of one point gives the measures a plot to read.
.dc vzero 0 0.01 0.01

* The resistor's current is the NMOS's, as nothing else meets the tail.
.meas dc gm_s   find @n.xcell.xslow_n_1.nsg13_lv_nmos[gm]  at=0
.meas dc ids_a  find @n.xcell.xslow_n_1.nsg13_lv_nmos[ids] at=0
.meas dc tail_v find v(xcell.tail_1)                       at=0
.meas dc r_ohm  param='tail_v / ids_a'
.meas dc gm_r   param='gm_s * r_ohm'
.end
