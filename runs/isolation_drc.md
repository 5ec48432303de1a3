# Empty isolation of pd_dlys_1, drawn checks

Made by `make isolation` on commit 64c20ea (the first run, of the first pd_dlys_1, was on commit 1b81dac). The target draws pd_dlys_1_iso, which is pd_dlys_1 at its
chosen sizes (cells/pd_dlys_1.toml) with every device and device wire left out, and runs
`signoff run study/isolation/isolation.toml --only drc,abutment -v`. The cell keeps the rails, the VSS
and VDD ties under them, the NWell with its hole, the nBuLay, the ntap ring on VDD, the ptap ring on VBN
and the Metal3 VBN strap with its via stack, and the nBuLay band under VDD across the cell.

The run printed the following.

| check | result |
|---|---|
| drc, pd_dlys_1_iso alone (kit's maximal KLayout deck) | no violation |
| drc, pd_inv_1, pd_tap_1, pd_fill_1 | no violation |
| abutment, every pair of pd_dlys_1_iso, pd_inv_1, pd_tap_1 and pd_fill_1 in every flip | no violation on 36 side-by-side junctions in 7 rows |

Earlier runs of the same two checks, from a scratch configuration and before the fixes now in the generator, failed in two ways.

| rule | seen | fix |
|---|---|---|
| NBL.b, NBL.a, nmosi.d | the drawn nBuLay stopped 0.15 um short of the nBuLay that the kit derives 1 um inside any NWell over 3 um wide, and 0.045 um short of the derived band of a row mirrored across VDD | the NWell hole starts 1.0 um past the drawn nBuLay's left edge and ends 1.0 um under the NWell top, and the drawn nBuLay rises to the NWell top (7.03 um) |
| Cnt.b, CntB.a1 | contact centres off the 5 nm grid gave 0.165 um contacts and 0.175 um spaces | contact and via centres are snapped before their edges |
| NBL.b | on commit e6612c3 (D3n, 34 sites) the abutment array set a copy mirrored across VDD 16 sites over, and the ends of the two nBuLays left notches 0.37 um wide between y = 6.41 and 7.03 um; the drawn pd_dlys_1 had passed signoff's abutment only because its array had no such offset | a band of nBuLay runs the full cell width from 6.03 um to the NWell top, and `make stacked` checks every site offset and flip across VDD and VSS |

The cell is 34 sites (16.32 um) wide. Its nBuLay starts 1.60 um above the VSS edge (NBL.c to a copy
mirrored across VSS) and its NWell 0.90 um above it (NW.b1).
