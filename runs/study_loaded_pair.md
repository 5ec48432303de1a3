<!-- ------------------------------------------------------------------------------
study_loaded_pair.md   loaded pair mismatch of a stand-in stage
------------------------------------------------------------------------------- -->

# Loaded pair mismatch of a stand-in stage

## 1 Circuit

The delay cell is not drawn yet, so a schematic stand-in is used, at tt only (VDD = 1.2 V, 25 C, `cornerMOSlv.lib` section `mos_tt` from ihp-sg13g2). There is no layout and no extraction. Each stage has a PMOS pull-up (`sg13_lv_pmos`, W = 1.74 um, L = 0.13 um), an NMOS switch (`sg13_lv_nmos`, W = 2 um, L = 0.13 um) and a starving NMOS (`sg13_lv_nmos`, W = 2 um, L = 0.5 um) whose gate is held at 0.69 V and whose source is tied to VSS without the rsil comb. Four equal stages are driven by an inverter with the sizes that `pd_inv_1` had on commit 2489730 (2.16 um NMOS and PMOS) and a 20 ps ramp, and the pair is stages 2 and 3 (50% to 50%, tmax = 0.1 ps). In the loaded chains stage 4 is kept and 1, 3 or 10 fF is added on stage 3's output.

The figures were produced by the command below, from the project's root on commit 2489730 and again after the four chains were folded into one subcircuit (same figures), with PDK_ROOT pointing at the kit install (here `/opt/pdk`). The deck does not read PDK.

    cd benches && OMP_NUM_THREADS=1 ngspice -b study_loaded_pair.sp

## 2 Stage

The stage was sized so that its fall is clearly slower than its rise. Currents were taken with the output held at 0.6 V, and the stage delays and 20%-80% edge times are those of stage 3 inside the unloaded chain.

| figure | value |
|---|---|
| starving NMOS alone, 0.6 V drain | 102.8 uA |
| pull-down stack (fall) | 97.5 uA |
| PMOS pull-up (rise) | 297.5 uA |
| stage 3 fall / rise delay | 70.3 ps / 62.1 ps |
| stage 3 fall / rise edge time | 111.9 ps / 48.6 ps |

## 3 Pair mismatch

The pair delays and their mismatch for each extra load on stage 3's output are listed below.

| extra load | rise delay | fall delay | mismatch |
|---|---|---|---|
| 0 fF (in chain) | 133.23 ps | 132.65 ps | 0.58 ps |
| 1 fF | 136.58 ps | 139.55 ps | 2.96 ps |
| 3 fF | 142.82 ps | 153.16 ps | 10.33 ps |
| 10 fF | 161.65 ps | 199.37 ps | 37.72 ps |

The mismatch slope between 1 fF and 10 fF is 3.86 ps/fF. As a hand check, 0.6 V / 97.5 uA - 0.6 V / 297.5 uA = 6.15 - 2.02 = 4.14 ps/fF, which is within 7% of the simulated slope. Case 1 of the second review holds for this stand-in. The in-chain mismatch is 0.58 ps, well under the 2 ps row, while 3 fF more on the last stage gives 10.3 ps (the case estimated about 12 ps), and even 1 fF exceeds 2 ps.
