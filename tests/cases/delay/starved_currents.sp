pd_dlys_1 starved node currents, through the starving devices and into the foot and head
* ------------------------------------------------------------------------------
* starved_currents.sp   held currents of the starved node
* ------------------------------------------------------------------------------

* The starved node is held at three points of the first half of each swing,
* with the input high for the fall and low for the rise. The starving cells
* leave the foot and head free. The sharing cells hold them where the charge
* taken from the starved node has moved them, by dv_foot and dv_head at half
* swing, which the caller gives.

vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vbn 0 0
vzero   zero 0 0

* ------------------------------------------------------------------------------
* Starving currents
* ------------------------------------------------------------------------------

xdown_0 vdd down_y_0 vbn vdd vss pd_dlys_1
xdown_1 vdd down_y_1 vbn vdd vss pd_dlys_1
xdown_2 vdd down_y_2 vbn vdd vss pd_dlys_1
xup_0   vss up_y_0   vbn vdd vss pd_dlys_1
xup_1   vss up_y_1   vbn vdd vss pd_dlys_1
xup_2   vss up_y_2   vbn vdd vss pd_dlys_1
vdown_0 xdown_0.starved 0 {vdd}
vdown_1 xdown_1.starved 0 {vdd * 3 / 4}
vdown_2 xdown_2.starved 0 {vdd / 2}
vup_0   xup_0.starved   0 0
vup_1   xup_1.starved   0 {vdd / 4}
vup_2   xup_2.starved   0 {vdd / 2}

* ------------------------------------------------------------------------------
* Sharing currents
* ------------------------------------------------------------------------------

xshare_down_0 vdd share_down_y_0 vbn vdd vss pd_dlys_1
xshare_down_1 vdd share_down_y_1 vbn vdd vss pd_dlys_1
xshare_down_2 vdd share_down_y_2 vbn vdd vss pd_dlys_1
xshare_up_0   vss share_up_y_0   vbn vdd vss pd_dlys_1
xshare_up_1   vss share_up_y_1   vbn vdd vss pd_dlys_1
xshare_up_2   vss share_up_y_2   vbn vdd vss pd_dlys_1
vshare_down_0 xshare_down_0.starved 0 {vdd}
vshare_down_1 xshare_down_1.starved 0 {vdd * 3 / 4}
vshare_down_2 xshare_down_2.starved 0 {vdd / 2}
vshare_up_0   xshare_up_0.starved   0 0
vshare_up_1   xshare_up_1.starved   0 {vdd / 4}
vshare_up_2   xshare_up_2.starved   0 {vdd / 2}
vfoot_0       xshare_down_0.foot    0 0
vfoot_1       xshare_down_1.foot    0 {dv_foot / 2}
vfoot_2       xshare_down_2.foot    0 {dv_foot}
vhead_0       xshare_up_0.head      0 {vdd}
vhead_1       xshare_up_1.head      0 {vdd - dv_head / 2}
vhead_2       xshare_up_2.head      0 {vdd - dv_head}

* A sweep of one point gives the measures a plot to read.
.dc vzero 0 0.01 0.01

.meas dc i_down_0       find i(vdown_0)       at=0
.meas dc i_down_1       find i(vdown_1)       at=0
.meas dc i_down_2       find i(vdown_2)       at=0
.meas dc i_up_0         find i(vup_0)         at=0
.meas dc i_up_1         find i(vup_1)         at=0
.meas dc i_up_2         find i(vup_2)         at=0
.meas dc i_share_down_0 find i(vshare_down_0) at=0
.meas dc i_share_down_1 find i(vshare_down_1) at=0
.meas dc i_share_down_2 find i(vshare_down_2) at=0
.meas dc i_share_up_0   find i(vshare_up_0)   at=0
.meas dc i_share_up_1   find i(vshare_up_1)   at=0
.meas dc i_share_up_2   find i(vshare_up_2)   at=0
.end
