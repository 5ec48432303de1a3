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
c4ed27b (``signoff run signoff/plumb.toml``). The kit area is the cell's size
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
     - N 1.26/0.13, P 2.30/0.13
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
``inv_1_area_to_inv_2`` of the same run), because the row is 6.72 um tall
against the kit's 3.78 um. The flexcell cells carry their own well and
substrate taps under the rails, so ``pd_tap_1`` serves rows of cells that have
none (the delay cells).

3 Unit inverter
===============

pd_inv_1 is sized against sg13g2_inv_2. Its PMOS is 1.83 times as wide as its
NMOS, so that the FO4 rise and fall delays agree at tt, and the sum of the two
widths holds the input capacitance to that of the kit cell. One PMOS finger
reaches 2.30 um only with a VDD placement rail of 0.98 um in flexcell, and
0.96 um fails pSD.d1 against the well tap. The input's Metal1 is cut back to
its poly contact and both Metal2 pins are 0.72 um long (Metal2's least area),
which brings the A to Y coupling in the extracted netlist from 1.19 fF to
0.21 fF (sg13g2_inv_2 0.11 fF, ``python -m plumbdelay.extracted`` on each
``build/extracted`` netlist of the run below).

The bench ``kit_compare`` simulates both cells in one deck, each from its
``signoff extract`` netlist, driven by a straight ramp of 50 ps from 20% to
80%. FO4 loads each cell with four copies of itself, supplied apart. Delays
are 50% to 50% and transitions 20% to 80%. Energy is the cell's supply energy
per output transition less leakage, and the load's CV\ :sup:`2` is taken out
at 10 fF. Input capacitance is the charge into A over its rising edge, divided
by VDD, with the FO4 load in place. Leakage is the mean of both input states.
The figures below are those of the CI run on commit c4ed27b (``signoff run
signoff/plumb.toml`` on a fresh clone, 2 cores, decks and logs in
``build/signoff/plumb/spec/kit_compare``).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 10 12 12 10

   * - Figure
     - pd_inv_1 tt
     - inv_2 tt
     - ratio tt
     - pd_inv_1 ss
     - inv_2 ss
     - ratio ss
   * - Input capacitance (fF)
     - 5.82
     - 5.98
     - 0.975
     - 5.60
     - 5.74
     - 0.976
   * - FO4 rise / fall delay (ps)
     - 51.5 / 49.9
     - 52.4 / 47.8
     - 1.011
     - 68.8 / 66.9
     - 69.5 / 63.7
     - 1.020
   * - FO4 rise / fall transition (ps)
     - 67.0 / 54.2
     - 67.3 / 49.7
     - 1.035
     - 99.5 / 83.7
     - 99.5 / 76.2
     - 1.043
   * - 10 fF rise / fall delay (ps)
     - 42.8 / 42.3
     - 43.0 / 40.0
     - 1.025
     - 56.6 / 56.0
     - 56.3 / 52.4
     - 1.036
   * - 10 fF rise / fall transition (ps)
     - 29.5 / 24.9
     - 29.3 / 23.1
     - 1.036
     - 41.5 / 36.5
     - 40.7 / 32.8
     - 1.055
   * - FO4 energy per transition (fJ)
     - 19.8
     - 20.1
     - 0.985
     - 15.7
     - 15.8
     - 0.990
   * - 10 fF energy per transition, less load (fJ)
     - 2.89
     - 2.74
     - 1.056
     - 2.50
     - 2.33
     - 1.073
   * - Leakage (nW)
     - 0.18
     - 0.19
     - 0.958
     - 0.62
     - 0.62
     - 1.008
   * - FO4 rise and fall difference (%)
     - 3.3
     - 9.7
     -
     - 2.8
     - 9.1
     -

Ratios of two delays or transitions are those of the rise and fall sums. The
sizing rule requires the FO4 rise and fall difference to be at most 5% of the
smaller at tt, the input capacitance within 5% of sg13g2_inv_2's and the energy
at most 1.1 times the kit's. All three are met at tt and ss and are binding
rows of ``signoff/plumb.toml``. The kit inverter's own FO4 rise and fall differ
by 9.7% on this bench. The 10 fF energy is 6 to 7% above the kit's, because a
single finger has twice the drain area of the kit's two fingers with a shared
drain.

The test ``test_delay_slope_by_hand`` replaces the 10 fF load by 100 fF and
200 fF and checks the added delay against half the swing over the drive
current, which a separate deck measures with the output held at the middle of
each half swing. On the netlists of commit c4ed27b at tt the fall adds
122.9 ps against 122.0 ps by hand (491.7 uA) and the rise 135.1 ps against
134.6 ps (445.7 uA).

4 Delay cells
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

5 Sign-off status
=================

``signoff run signoff/plumb.toml`` ends ``SIGNOFF OPEN`` in CI. Its drc, lvs,
pex, lef, abutment, original, logic, rebuilt and lock checks pass for
pd_inv_1, pd_tap_1 and pd_fill_1, and so do the four kit comparison rows of
the spec check. The routed block, the Liberty files, the delay cells,
the comb study, the sizing loop and the three faults are open, each with a
row and its reason in ``signoff/pending``.
