delay cell body and supply currents at an operating point
* ------------------------------------------------------------------------------
* body_op.sp   held cell currents by operating point
* ------------------------------------------------------------------------------

* The runner sets vbn_forward from the cell's sizes file.
.param vbn_forward = 0

vsupply  vdd     0       {vdd}
vground  vss     0       0
vbody    body    0       {vbn_forward}
vsee_lo  body    body_lo 0
vsee_hi  body    body_hi 0
vcell    cell    0       {vdd}
vcell_hi cell_hi 0       {vdd}
vzero    bias    0       0

xbody_lo vss     out_lo      body_lo vdd     vss pd_dlys_1
xbody_hi vdd     out_hi      body_hi vdd     vss pd_dlys_1
xcell    vss     out_cell    bias    cell    vss pd_dlys_1
xcell_hi vdd     out_cell_hi bias    cell_hi vss pd_dlys_1

* Each cell's input is held by another source than its supply, so that its
* gate leakage is left out, as in energy_CELL.

* A sweep of one point gives the measures a plot to read.
.dc vzero 0 0.01 0.01
.meas dc body_lo_a find i(vsee_lo)  at=0
.meas dc body_hi_a find i(vsee_hi)  at=0
.meas dc cell_a    find i(vcell)    at=0
.meas dc cell_hi_a find i(vcell_hi) at=0
.end
