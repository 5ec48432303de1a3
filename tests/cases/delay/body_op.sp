delay cell body and supply currents at an operating point
* ------------------------------------------------------------------------------
* body_op.sp   held cell currents by operating point
* ------------------------------------------------------------------------------

.param vbn_forward = 0.5

vsupply vdd     0 {vdd}
vground vss     0 0
vbody   body    0 {vbn_forward}
vsee_lo body    body_lo 0
vsee_hi body    body_hi 0
vcell   cell    0 {vdd}
vzero   bias    0 0

xbody_lo vss out_lo   body_lo vdd  vss pd_dlys_1
xbody_hi vdd out_hi   body_hi vdd  vss pd_dlys_1
xcell    vss out_cell bias    cell vss pd_dlys_1

* A sweep of one point gives the measures a plot to read.
.dc vzero 0 0.01 0.01
.meas dc body_lo_a find i(vsee_lo) at=0
.meas dc body_hi_a find i(vsee_hi) at=0
.meas dc cell_a    find i(vcell)   at=0
.end
