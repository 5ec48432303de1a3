loaded pair mismatch study
* ------------------------------------------------------------------------------
* study_loaded_pair.sp   in-chain and loaded pair mismatch, stand-in stage
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Models
* ------------------------------------------------------------------------------

* ngspice runs two model threads by default and ignores OMP_NUM_THREADS, so
* the count is pinned to one here.
.control
pre_set num_threads=1
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
pre_osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
.endc

* The kit is found through PDK_ROOT only, because PDK may name another kit.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

* The sizes pd_inv_1 had when the study was run (2.16 um each). The cell's
* schematic uses M lines that signoff maps, so the kit's
* subcircuits are called directly here.
.subckt driver in out vdd vss
xn out in vss vss sg13_lv_nmos w=2.16u l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w=2.16u l=0.13u ng=1
.ends driver

.subckt starved_stage in out vdd vss bias
xpull_up   out    in   vdd    vdd sg13_lv_pmos w=1.74u l=0.13u ng=1
xswitch    out    in   middle vss sg13_lv_nmos w=2u    l=0.13u ng=1
xstarve    middle bias vss    vss sg13_lv_nmos w=2u    l=0.5u  ng=1
.ends starved_stage

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

.temp 25
vdd   vdd  0 1.2
vss   vss  0 0
* 0.69 V sets the starving NMOS near 100 uA with 0.6 V on its drain.
vbias bias 0 0.69
vin   in   0 pulse(0 1.2 100p 20p 20p 1.5n 3n)

* ------------------------------------------------------------------------------
* Chains
* ------------------------------------------------------------------------------

* An inverter drives four stages; stages 2 and 3 are the pair and stage 4 loads it.
.subckt chain in pair_in pair_out vdd vss bias
xdriver in      stage_1  vdd vss      driver
xstage1 stage_1 pair_in  vdd vss bias starved_stage
xstage2 pair_in stage_2  vdd vss bias starved_stage
xstage3 stage_2 pair_out vdd vss bias starved_stage
xstage4 pair_out stage_4 vdd vss bias starved_stage
.ends chain

* the extra load sits on stage 3's output
xchain  in chain_1  chain_3  vdd vss bias chain
xload1  in load1_1  load1_3  vdd vss bias chain
xload3  in load3_1  load3_3  vdd vss bias chain
xload10 in load10_1 load10_3 vdd vss bias chain
cload1  load1_3  vss 1f
cload3  load3_3  vss 3f
cload10 load10_3 vss 10f

* ------------------------------------------------------------------------------
* Drive probes
* ------------------------------------------------------------------------------

* Outputs are held at 0.6 V to give the stage currents at mid-swing.
xprobe_fall    vdd          probe_fall vdd vss bias starved_stage
xprobe_rise    vss          probe_rise vdd vss bias starved_stage
xprobe_starve  probe_starve bias       vss vss sg13_lv_nmos w=2u l=0.5u ng=1
vprobe_fall    probe_fall   0          0.6
vprobe_rise    probe_rise   0          0.6
vprobe_starve  probe_starve 0          0.6

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

.tran 0.1p 3n 0 0.1p

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* drive currents
.meas tran i_fall   find i(vprobe_fall)   at=50p
.meas tran i_rise   find i(vprobe_rise)   at=50p
.meas tran i_starve find i(vprobe_starve) at=50p

* stage 3 alone, in chain
.meas tran stage3_fall      trig v(xchain.stage_2) val=0.6  rise=1 targ v(chain_3) val=0.6  fall=1
.meas tran stage3_rise      trig v(xchain.stage_2) val=0.6  fall=1 targ v(chain_3) val=0.6  rise=1
.meas tran stage3_fall_time trig v(chain_3) val=0.96 fall=1 targ v(chain_3) val=0.24 fall=1
.meas tran stage3_rise_time trig v(chain_3) val=0.24 rise=1 targ v(chain_3) val=0.96 rise=1

* pair of stages 2 and 3
.meas tran rise_chain  trig v(chain_1)  val=0.6 rise=1 targ v(chain_3)  val=0.6 rise=1
.meas tran fall_chain  trig v(chain_1)  val=0.6 fall=1 targ v(chain_3)  val=0.6 fall=1
.meas tran rise_load1  trig v(load1_1)  val=0.6 rise=1 targ v(load1_3)  val=0.6 rise=1
.meas tran fall_load1  trig v(load1_1)  val=0.6 fall=1 targ v(load1_3)  val=0.6 fall=1
.meas tran rise_load3  trig v(load3_1)  val=0.6 rise=1 targ v(load3_3)  val=0.6 rise=1
.meas tran fall_load3  trig v(load3_1)  val=0.6 fall=1 targ v(load3_3)  val=0.6 fall=1
.meas tran rise_load10 trig v(load10_1) val=0.6 rise=1 targ v(load10_3) val=0.6 rise=1
.meas tran fall_load10 trig v(load10_1) val=0.6 fall=1 targ v(load10_3) val=0.6 fall=1

* figures in ps and uA
.meas tran i_fall_ua            param='abs(i_fall)*1e6'
.meas tran i_rise_ua            param='abs(i_rise)*1e6'
.meas tran i_starve_ua          param='abs(i_starve)*1e6'
.meas tran stage3_fall_ps       param='stage3_fall*1e12'
.meas tran stage3_rise_ps       param='stage3_rise*1e12'
.meas tran stage3_fall_time_ps  param='stage3_fall_time*1e12'
.meas tran stage3_rise_time_ps  param='stage3_rise_time*1e12'
.meas tran rise_chain_ps        param='rise_chain*1e12'
.meas tran fall_chain_ps        param='fall_chain*1e12'
.meas tran rise_load1_ps        param='rise_load1*1e12'
.meas tran fall_load1_ps        param='fall_load1*1e12'
.meas tran rise_load3_ps        param='rise_load3*1e12'
.meas tran fall_load3_ps        param='fall_load3*1e12'
.meas tran rise_load10_ps       param='rise_load10*1e12'
.meas tran fall_load10_ps       param='fall_load10*1e12'
.meas tran mismatch_chain_ps    param='abs(rise_chain-fall_chain)*1e12'
.meas tran mismatch_load1_ps    param='abs(rise_load1-fall_load1)*1e12'
.meas tran mismatch_load3_ps    param='abs(rise_load3-fall_load3)*1e12'
.meas tran mismatch_load10_ps   param='abs(rise_load10-fall_load10)*1e12'
.meas tran slope_ps_per_ff      param='(mismatch_load10_ps-mismatch_load1_ps)/9'

.end
