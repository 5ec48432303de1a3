.. ----------------------------------------------------------------------------
.. datasheet.rst   plumb-delay library datasheet
.. ----------------------------------------------------------------------------

=====================
plumb-delay datasheet
=====================

1 Row template
==============

Every row cell is drawn on one template, held in ``plumbdelay/template.py``.
The template is taller than the kit's 3.78 um rows so that an isolated NMOS
fits inside a delay cell.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Cell height
     - 6.72 um (16 tracks of 0.42 um)
   * - Site
     - ``plumb_site``, 0.48 um by 6.72 um, symmetry Y
   * - Rails
     - Metal1, 0.62 um wide, centred on the bottom (VSS) and top (VDD) edges
   * - NWell edge
     - 3.36 um at both cell sides
   * - Signal pins
     - Metal2, on vertical tracks at x = 0.24 + k x 0.48 um
   * - Bias strap ``VBN``
     - Metal3, 0.20 um wide at y = 1.26 um, ending 0.16 um short of each side

2 Cells
=======

The cells drawn so far are listed below with the kit cell that each is
compared with. Areas are those of signoff's lvs check in the CI run on commit
2489730 (``signoff run signoff/plumb.toml``). The kit area is the cell's size
in the kit's LEF.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 14 18 16

   * - Cell
     - Function
     - Transistors (W/L, um)
     - Area (um2)
     - Kit cell
     - Kit area (um2)
   * - pd_inv_1
     - Y = !A
     - N 2.16/0.13, P 2.16/0.13
     - 9.68
     - sg13g2_inv_2
     - 7.26
   * - pd_tap_1
     - well and substrate tap
     - none
     - 6.45
     - none
     - none
   * - pd_fill_1
     - filler
     - none
     - 3.23
     - none
     - none

The area of pd_inv_1 is 1.33 times that of sg13g2_inv_2 (the figure
``inv_1_area_to_kit`` of the same run), because the taller row holds wider
transistors. The flexcell cells carry their own well and substrate taps under the rails,
so ``pd_tap_1`` serves rows of cells that have none (the delay cells). Delay,
energy and leakage are not characterised yet.

3 Delay cells
=============

The delay cells ``pd_dlys_1`` and ``pd_dlyl_1`` are not drawn yet. Each is one
current-starved inverting stage whose pull-down runs through an isolated NMOS
with its body on ``VBN``. The figures below are required of both cells at tt
and ss, measured on extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - Figure
     - Limit
     - Bench and conditions
   * - ``mismatch_ps``
     - 2 ps at most
     - ``pair_CELL``, a pair inside a chain of four equal cells driven by pd_inv_1
   * - ``loaded_mismatch_ps``
     - 2 ps at most
     - ``pair_load_CELL``, a pair driven by pd_inv_1 with its output loaded from 1 to 10 fF, over the input slews of the Liberty grid and the trim span
   * - ``trim_pct``
     - 10% at least
     - ``sens_CELL``, pair delay change over the trim span as a share of the pair delay

The in-chain figure pairs the fall of one stage with the rise of the next in
both directions, so it stays near zero however lopsided a stage is. The
loaded figure is therefore required as well (second review of the plan,
case 1). A schematic stand-in of one starved stage, simulated at tt, reads
0.58 ps inside the chain and 10.3 ps with 3 fF more on the pair's output
(``runs/study_loaded_pair.md``). The rows of both figures stand on the pending
list until the cells are drawn.

4 Sign-off status
=================

``signoff run signoff/plumb.toml`` ends ``SIGNOFF OPEN`` in CI. Its drc, lvs,
pex, lef, abutment, original, logic and rebuilt checks pass for pd_inv_1,
pd_tap_1 and pd_fill_1. The routed block, the Liberty files, the delay cells,
the comb study, the sizing loop and the three faults are open, each with a
row and its reason in ``signoff/pending``.
