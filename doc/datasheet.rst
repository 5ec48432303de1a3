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
c4ed27b (``signoff run signoff/plumb.toml``), and for pd_dlys_1 in the run on
commit 64c20ea. The kit area is the cell's size in the kit's LEF.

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
   * - pd_dlys_1
     - Y = !A, short delay
     - 10 devices and 3 rsil, section 4.1
     - 109.67
     - sg13g2_dlygate4sd1_1
     - 14.52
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
none. pd_dlys_1 also carries both taps under its rails. It is 34 sites
(16.32 um) wide, and 7.56 times the area of sg13g2_dlygate4sd1_1
(``dlys_1_area_to_dlygate4sd1_1``); a delay element is a pair of pd_dlys_1,
219.34 um2 against 29.03 um2 for two kit gates. Section 4.5 gives the reason.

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

4.1 Circuit
-----------

``pd_dlys_1`` is an inverting cell of three degenerated stages followed by two
inverters (candidate D3n of the memory study, section 4.4). A degenerated
stage is an inverter whose NMOS sits in the isolated p-well, with its body on
``VBN``, and returns to VSS through its own rsil resistor. No device is in
series with a switch, so every node is driven at all times and the cell keeps
no memory of past edges. The three NMOS are narrow and long (0.60/0.35 um), so
the stages' falling edges carry most of the delay and follow the back-gate.
The first stage's PMOS has a long gate (1.30/0.29 um), which slows its rise
so that the pair's rise and fall keep matched when it is driven from a slow
edge. The PMOS of stages 2 and 3 have 0.19 um gates. A slow falling node is
sensed by the next stage's PMOS, which turns on at a fixed threshold below
VDD, so that stage's delay follows VDD more than the slow fall itself; the
longer gates move part of the delay to the rising edges, which the slow NMOS
sense, and hold the VDD row at the reverse end of the trim span at ss. The
first inverter is fed from the last stage's node (``starved``) and the pin
inverter from the first inverter's sharp edge. A delay element is a pair of
equal cells in series. The cell's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - ``A``
     - input
     - data in
   * - ``Y``
     - output
     - data out, ``Y = !A``
   * - ``VBN``
     - bias
     - back-gate of the three isolated NMOS
   * - ``VDD``, ``VSS``
     - supply
     - rails; the isolated well's ring is on VDD

The devices are those of ``cells/pd_dlys_1.toml`` and of the hand-written
schematic ``cells/pd_dlys_1.spice``. They start from the memory study's D3n
(``study/memory/chosen.toml``), and the slow devices and the output inverters
were moved on the extracted cell to hold the VDD row over the whole trim span
with the loaded mismatch under its limit (section 4.6). They are listed
below; each slow NMOS and each rsil is drawn once for each stage k of 1 to 3.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 40

   * - Device
     - Kit device
     - W/L (um), fingers
     - Nodes and role
   * - slow NMOS ``slow_n_k``
     - sg13_lv_nmos
     - 0.60/0.35, 1
     - gate on the stage's input, source on ``tail_k``, isolated, body ``VBN``
   * - degeneration ``degeneration_k``
     - rsil
     - 0.50/0.50
     - ``tail_k`` to VSS
   * - slow PMOS of stage 1
     - sg13_lv_pmos
     - 1.30/0.29, 1
     - gate ``A``, drain ``slow_1``
   * - slow PMOS of stages 2 and 3
     - sg13_lv_pmos
     - 3.00/0.19, 2
     - drains ``slow_2`` and ``starved``
   * - first inverter
     - sg13_lv_nmos, sg13_lv_pmos
     - 1.00, 2.40/0.13, 2
     - input on ``starved``, output ``out_1``
   * - pin inverter
     - sg13_lv_nmos, sg13_lv_pmos
     - 1.40, 2.40/0.13, 2
     - drives ``Y``

The stage's kind, every device's size and finger count, and the rsil's size
are read from the sizes file, so that the sizing loop can move them. A sizes
file that the generator cannot draw stops it with an error that names the
device: a slow NMOS of more than one finger, or too wide for the isolated
row, or with a gate so short that its contact's Metal1 comes under M1.b from
its drain column; a finger wider than its place allows or off the grid; an
even number of slow stages; any count of output inverters but two.

4.2 Required figures
--------------------

The figures below are required of both delay cells at tt and ss, measured on
extracted netlists by the decks in ``benches/`` (written by
``python -m plumbdelay.delay.decks``). The trim span runs from -0.4 V to the
forward end, which is set in the cell's sizes file (``vbn_forward``, 0.55 V
for pd_dlys_1) as the greatest 50 mV step at which the body current of one
cell stays under 1 uA at ss. On the extracted pd_dlys_1 the body current at
0.55 V is 0.890 uA at ss and 0.0003 uA at tt (row ``body_current_dlys``, at
most 1 uA, ``signoff run signoff/plumb.toml`` on commit 96beee3), and it
reaches 1 uA near 0.554 V at ss (the loop's body deck on the same netlist).

.. list-table::
   :header-rows: 1
   :widths: 24 18 58

   * - Figure
     - Limit
     - Bench and conditions
   * - ``mismatch_ps``
     - 2 ps at most
     - ``pair_CELL``, a pair inside a chain of four equal cells driven by pd_inv_1
   * - ``loaded_mismatch_ps``
     - 2 ps at most
     - ``pair_load_CELL``, a pair driven by pd_inv_1 from input ramps of 20 and 80 ps (20% to 80%), followed by one more cell and 0, 1, 3 or 10 fF, at ``VBN`` of -0.4 V, 0 V and the forward end, the worst point
   * - ``trim_pct``
     - 10% at least
     - ``sens_CELL``, pair delay change over the trim span as a share of the pair delay at ``VBN`` = 0
   * - ``vdd_sens_pct``
     - 2.0 %/% at most either way
     - ``sens_CELL``, pair delay change per share of VDD, by central difference at +-20 mV, at ``VBN`` of -0.4 V, 0 V and the forward end, the worst point
   * - ``spread_ps``
     - 2 ps at most
     - ``pattern_CELL``, trains from rest with edges 1.5, 2, 3 and 6 tt pair delays apart (the same spacings in ps at both corners), the largest change of a pair's rise or fall delay on edges 2 to 4 against a lone edge; a swallowed edge fails

``pattern_CELL`` takes its spacings from ``pair_delay_tt_ps`` in the cell's
sizes file (582 ps for pd_dlys_1, its extracted tt pair delay), reads edges 2
to 4 of trains that start low and of trains that start high, and prints each
edge's shift against the lone edge of its direction;
``python -m plumbdelay.delay.pattern`` reduces them to ``spread_ps`` and fails
when an edge is missing. ``pair_load_CELL`` prints every point's rise and
fall delay, and ``python -m plumbdelay.delay.pairs`` reduces them to
``loaded_mismatch_ps``, the driver term (pair rise less fall at 0 fF, less
the same in a chain) and the load term (at 10 fF less at 0 fF).
``sens_CELL`` prints the VDD sensitivity at each of the three trim points
(``vdd_sens_pct_vm``, ``_v0`` and ``_vf``), and
``python -m plumbdelay.delay.sens`` reduces them to ``vdd_sens_pct``, the one
of greatest size, with its sign. Crossings are interpolated at a 1 ps
maximum step. On the first pd_dlys_1 at tt no pair delay of the bench moved
by more than 0.023 ps when the step was cut to 0.1 ps; this was not repeated
on the degenerated cell.

4.3 Choice of topology
----------------------

This section records how the first pd_dlys_1 was chosen; section 4.4 tells
why it was replaced. Candidates were compared in schematic, each sized to a
pair delay of about 250 ps at tt with its starved rise and fall matched at
tt, and ranked by the worst loaded mismatch first, then trim range, VDD
sensitivity, energy and area. The figures below are those of the delay-cell
topology study (sections 1 to 3 of its report), run on commit 24294df,
schematic only.

.. list-table::
   :header-rows: 1
   :widths: 14 13 13 11 11 12 13 13

   * - Candidate
     - Loaded mismatch tt / ss (ps)
     - In-chain mismatch tt / ss (ps)
     - Trim tt / ss (%)
     - VDD sens. tt (%/%)
     - Energy tt (fJ/edge)
     - Static tt (uA)
     - Sum of W L (um2)
   * - A, one bare starved stage
     - 140.6 / 331.7
     - 3.11 / 6.23
     - 16.6 / 20.6
     - -1.82
     - 2.7
     - 0.0
     - 1.1
   * - C2, input inverter, PMOS matched at tt, output inverter
     - 1.84 / 4.33
     - 0.13 / 1.41
     - 8.1 / 9.6
     - -2.29
     - 21.5
     - 0.0
     - 16.9
   * - C3, PMOS matched at tt, two inverters
     - 1.16 / 1.82
     - 0.20 / 1.61
     - 6.8 / 8.1
     - -2.42
     - 20.8
     - 0.2
     - 12.4
   * - E1, input inverter, mirror, output inverter
     - 1.97 / 1.55
     - 0.06 / 0.25
     - 8.2 / 9.9
     - -2.24
     - 21.4
     - 36.6
     - 24.2
   * - E3, mirror, two inverters
     - 1.40 / 1.80
     - 0.08 / 0.34
     - 7.6 / 9.3
     - -2.26
     - 21.1
     - 28.3
     - 19.3
   * - pd_dlys_1 (E3.10)
     - 1.28 / 0.73
     - 0.21 / 1.17
     - 11.1 / 13.3
     - -2.41
     - 25.2
     - 19.4
     - 36.8

The bare stage misses by far because its rise and fall react differently to
the input edge and to the load. C3 met 2 ps at both corners but keeps 6.8% of
trim, and a PMOS matched at tt leaves 1.6 ps in the chain at ss. E1's input
inverter and every E1 variant of the sweep missed 2 ps at ss (2.5 to 6.9 ps).
E3 was chosen. Its sweep showed that the trim range grows with the starved
stage's share of the delay (longer starving devices, a larger first inverter),
and that starving lengths of 4 and 5 um fail at ss, where the driver term grows
to 8 and 23 ps. E3.10 keeps a 3 um starving NMOS, 0.8/1.6 um switches and a
1.6/2.8 um pin inverter, which turned the load term positive and small at both
corners. It meets the three rows in schematic with margin, at the cost of
19.4 uA of static bias current at tt and about 37 um2 of gate area.

The delay moves by -2.41% per % of VDD at tt (-5.07 ps per 10 mV), so supply
noise turns into about 5 ps of jitter per 10 mV. The forward end of 0.5 V
draws 0.385 uA of body current per cell at ss in schematic, and the trim range
to +0.4 V alone is 9.8% at tt. No parasitic bipolar is in the models or in the
extraction, so the current that a forward-biased source junction injects into
the nBuLay (on VDD) is not counted in that figure.

4.4 Edge memory and the memory study
------------------------------------

The first pd_dlys_1 remembers its past edges. Its starved node's first half
swing is carried by charge sharing with the foot (fall) and head (rise)
nodes, which float while their switch is off and then recover through the
starving devices over nanoseconds, and the mirror node is kicked through the
starving PMOS's gate-drain capacitance on every rising edge (0.31 V to 0.20 V
at tt in the test ``test_rise_delay_by_hand``, on the stage alone into
400 fF). The pair delay therefore depends on the time since the last edge. On
its extracted netlist ``pattern_dlys`` (section 4.2) reads a pattern spread of
20.9 ps at tt and 92.1 ps at ss, both on edge 2 of the train spaced 1.5 tt
pair delays (``signoff sim signoff/plumb.toml pattern_dlys`` on commit
c49d377), against at most 2 ps. Its VDD sensitivity of -2.50 %/% at tt and
-2.79 %/% at ss (section 4.6) misses its row too. Both rows stand in
``signoff/pending``.

The memory study looked, in schematic, for a stage that meets every row of
section 4.2 at tt and ss. Each candidate is a sizes file in
``study/memory/``, and ``make memory`` ran them all through the ``_dlys``
decks, written for each candidate's kind and tt pair delay, at tt and ss
(``runs/study_memory.md``, commit c49d377, with the command in its head). The
kit's sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1 ran through the same
benches, two in series as a pair, read from the kit's netlist at run time;
they do not invert, so their pairs keep their rise/fall difference and their
mismatch figures do not compare. The main candidates are listed below; the
report holds every figure of every candidate, its worst points and its
sweeps.

.. list-table::
   :header-rows: 1
   :widths: 25 10 9 11 10 8 7 9 9

   * - Candidate
     - Loaded mismatch tt / ss (ps)
     - Trim tt / ss (%)
     - Pattern spread tt / ss (ps)
     - VDD sens. tt / ss (%/%)
     - Energy tt (fJ/edge)
     - Static tt (uA)
     - Sum of W L (um2)
     - Pair delay tt (ps)
   * - pd_dlys_1 (E3.10), mirror-starved
     - 1.28 / 0.73
     - 11.1 / 13.3
     - 17.87 / 71.56
     - -2.41 / -2.67
     - 25.2
     - 19.4
     - 36.8
     - 252
   * - E3, mirror-starved
     - 1.40 / 1.80
     - 7.6 / 9.3
     - 2.01 / 19.15
     - -2.26 / -2.50
     - 21.1
     - 28.3
     - 19.3
     - 251
   * - Sw, starving devices at the starved node
     - 14.19 / 23.54
     - 11.0 / 12.0
     - 18.30 / 68.73
     - -1.84 / -2.02
     - 48.3
     - 122.8
     - 6.4
     - 535
   * - Dc80, 80 um2 on the mirror node
     - 1.44 / 2.27
     - 11.6 / 13.9
     - 18.38 / 59.37
     - -2.36 / -2.62
     - 25.6
     - 19.3
     - 116.8
     - 235
   * - Bx4, four times the bias current
     - 0.98 / 1.39
     - 11.4 / 13.7
     - 17.70 / 64.31
     - -2.38 / -2.64
     - 24.6
     - 76.8
     - 61.7
     - 242
   * - D1b, one degenerated stage, balanced
     - 2.15 / 3.08
     - 4.9 / 6.3
     - 0.00 / 0.18
     - -1.79 / -1.96
     - 22.3
     - 0.0
     - 2.2
     - 258
   * - D1n, one degenerated stage, NMOS edge slow
     - 2.54 / 4.53
     - 8.1 / 10.0
     - 0.01 / 1.48
     - -1.81 / -2.00
     - 21.7
     - 0.0
     - 1.7
     - 223
   * - D3, three degenerated stages (fourth-review probe)
     - 1.63 / 2.64
     - 10.6 / 12.2
     - 0.00 / 0.00
     - -1.80 / -2.00
     - 39.7
     - 0.0
     - 2.7
     - 327
   * - D4i, input inverter, four degenerated stages
     - 1.76 / 1.66
     - 10.0 / 11.4
     - 0.00 / 0.00
     - -1.82 / -2.03
     - 56.7
     - 0.0
     - 3.6
     - 489
   * - D3n, chosen
     - 1.39 / 1.68
     - 12.4 / 14.7
     - 0.00 / 0.02
     - -1.70 / -1.89
     - 36.6
     - 0.0
     - 2.5
     - 477
   * - two sg13g2_dlygate4sd1_1
     - 35.45 / 52.70
     - 0 / 0
     - 0.03 / 0.05
     - -2.09 / -2.33
     - 12.0
     - 0.0
     - 0.7
     - 234
   * - two sg13g2_dlygate4sd3_1
     - 27.39 / 58.77
     - 0 / 0
     - 0.10 / 0.64
     - -1.58 / -1.76
     - 20.7
     - 0.0
     - 1.8
     - 696

Every starved stage with a switch keeps its memory. Putting the starving
devices at the starved node (Sw) makes the starving current set the delay but
leaves the mirror node and the node between switch and starving device
floating, and its driver term of -27.8 ps at tt takes its loaded mismatch to
14.2 ps. A PMOS capacitor of 80 um2 on the mirror node (Dc80)
or four times the bias current (Bx4) leave the spread at 18 ps at tt and 59 to
64 ps at ss, as the foot and head keep theirs, and four times the bias
current costs 77 uA. None of them brings the VDD sensitivity under 2.0 %/% at
ss.

A degenerated stage is an inverter whose NMOS sits in the isolated p-well
(body on ``VBN``) and returns to VSS through its own rsil degeneration, with
no series switch, so every node is driven at all times. Every degenerated
candidate shifts by under 0.01 ps at 3 and 6 tt pair delays; one slow stage (D1n)
still shifts by 1.48 ps at 1.5 pair delays at ss, where its one slow node has
not settled, and spreading the slow NMOS edge over three stages (D3) brings
that to 0.00 ps. D3 misses the loaded mismatch at ss (2.64 ps, driver term
+2.64 ps) and meets the VDD row by 0.00 %/% at ss. The sweep of D3 showed two
levers. Narrow long-gate NMOS raise the trim and lower the VDD sensitivity
together, but they grow the driver term: with three equal 0.5/0.35 um stages (D3n.eq) the trim is
13.5% and the VDD sensitivity -1.93 %/% at ss, while the loaded mismatch at ss
is 4.43 ps. A first stage whose rise is slowed by a long-gate PMOS
(1.0/0.25 um) and output inverters of 1.2/2.4 um and 1.4/2.5 um cut it to
1.68 ps (D3n), with the driver term at +1.16 ps at tt and +1.68 ps at ss. An input inverter (D4i) also cuts the driver
term, but it dilutes the trim and the VDD sensitivity.

D3n is chosen. It meets every row of section 4.2 at tt and ss in schematic:
both mismatch rows (in-chain 0.00 ps, loaded 1.39 and 1.68 ps), trim 12.4%
and 14.7%, pattern spread 0.00 and 0.02 ps and VDD sensitivity -1.70 and
-1.89 %/%, and its back-gate moves the pair by -0.62 ps per 10 mV at tt. Its
sizes are in ``study/memory/chosen.toml``. It draws no bias current, its
transistors hold 2.5 um2 of gate area against 36.8 um2, and its energy is
36.6 fJ per edge against 25.2 fJ. Its VDD sensitivity lies between the kit's
two gates, as the rows ask of a starved cell. The pair delay grows from 252 to
477 ps at tt (778 ps at ss), because the narrow long-gate stages that give
the trim and the VDD sensitivity are slow, and pd_dlyl_1 must give twice
that. Its margins are 0.11 %/% on the VDD row and 0.32 ps on the loaded
mismatch at ss, and the neighbours in ``chosen_sweep.toml`` show that the
loaded mismatch at ss moves by 0.35 ps when the pin inverter's PMOS changes
by 0.1 um (D3n.c and D3n.d), so extraction can take either margin. The
redrawn cell is judged on its extracted netlist by issue 19, and the sizing
loop starts from it (section 4.8).

The stage's delay is set by its NMOS currents, not by charge sharing, but
not by the held current alone. For D3n's last degenerated stage at tt the
starved node's half swing at its held current (8.32 fF, 125 to 142 uA) takes
37.0 ps, while the stage takes 63.2 ps in the chain and 56.4 ps from a 2 ps
input step (``test_delay_memory.py``). The stage is little slower than its
input edge (27.3 ps, 20% to 80%), and the kick of its gate-drain capacitance
and the first output inverter's Miller charge add about half as much again.
The test of the 15% agreement stands as an expected failure.

pd_dlys_1 is now drawn to D3n (sections 4.1 and 4.5), and ``pd_dlyl_1`` is
to take the same stage with slower devices.

4.5 Layout
----------

pd_dlys_1 is drawn with klayout.db by ``python -m plumbdelay.cells.delaycell
cells/pd_dlys_1.toml``, from the same sizes file as its schematic. The kit
rule values that the generator draws to are held in ``plumbdelay/rules.py``,
and the row's values in ``plumbdelay/template.py``. The cell is 34 sites
(16.32 um) wide and 109.67 um2, against 64 sites and 206.44 um2 for the
first pd_dlys_1, and has three regions side by side, which are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Region
     - x (um)
     - Contents
   * - Substrate
     - 0 to 3.9
     - first inverter (two fingers of 0.50 and 1.20 um), pin inverter (two fingers of 0.70 and 1.20 um), pin ``Y``
   * - Isolated
     - 3.9 to 11.6
     - NWell ring and ntap ring on VDD, nBuLay from x = 4.30 to 11.61 um, ptap ring on ``VBN``, and inside it the three slow NMOS in one row with their gate contacts above them; pin ``A``
   * - Slow PMOS
     - 11.6 to 16.32
     - the three slow PMOS in the upper NWell, gate contacts below them, and under them over the substrate the three rsil bars (0.50/0.50 um)

The ptap ring is 4.53 um by 2.80 um outside. Its nBuLay starts 1.60 um above
the VSS edge, so that two cells mirrored across VSS keep NBL.c (3.2 um between
different nets), and its NWell starts 0.90 um above it for NW.b1. The nBuLay
rises to the NWell top, and the NWell hole stops 1.0 um inside the drawn
nBuLay's left and right edges and under its top, because the kit's deck
derives nBuLay 1 um inside any NWell over 3 um wide and a gap between the two
fails NBL.b. A band of nBuLay runs the whole width of the cell from 6.03 um
to the NWell top, where the nBuLay that the deck derives in the upper half of
a row ends. Without it, a delay cell under a copy mirrored across VDD and
shifted by 15 to 18 sites leaves NBL.b notches between the ends of the two
isolated wells (y = 6.41 to 7.03 um). signoff's abutment check sets a cell
over itself at the same x only, so ``make stacked`` places pd_dlys_1 over and
under a copy of itself across VDD and across VSS, at every site offset and in
every flip (536 pairs in fill), and runs the kit's DRC on them. Every PMOS
keeps 0.10 um clear of the drawn nBuLay, because Magic reads P+ diffusion
over a narrow nBuLay as the emitter of a pnpMPA, so a PMOS finger of the
upper half is at most 2.26 um.
Only the slow NMOS need the isolation, so the output inverters stand beside
the ring over the substrate and the slow PMOS in the upper half beside it.
That meets the aim of 40 sites or fewer; the architecture foresaw 21 to 25
sites, and the ring with its margins alone takes about 8 um.

``VBN`` reaches the ptap ring only through a via stack from the Metal3 strap.
The stage nodes and ``A`` run on Metal3 tracks over the isolated row
(``slow_1``, ``starved`` and ``slow_2`` at y = 3.90, 4.31 and 4.72 um, ``A``
at 5.13 um), and the tails under it (y = 1.68, 2.10 and 2.52 um, above the
strap at 1.26 um), with Metal2 risers to the devices. The nodes are grouped
by the way they switch, so that ``slow_1`` and ``slow_2``, the input and
output of stage 2, are not neighbours, where their coupling would act as
Miller capacitance across the stage. ``A`` stays on the top track, because a
drain's Via1 there comes within M1.b of the ptap ring. Each slow NMOS drain
meets the next stage's gate by a Metal1 jog in the gate-contact row. The
degeneration resistors are straight rsil bars, which signoff's extraction
reads as ``rsil w=0.5u l=0.5u``, until the comb study gives a comb that
extracts with known W and L. Every cell's VSS tie carries a pSD band from the
template, so that a fill or tap cell beside a delay cell leaves no pSD.a
sliver across the VSS rail.

pd_dlys_1 passes signoff's drc, lvs, pex, lef, abutment (every row cell in
every flip) and original checks, and the block routes with it (check
``routed``), in ``signoff run signoff/plumb.toml`` on commit 96beee3, and
``make stacked`` passes it on the same commit. The
planted layout faults are caught there by lvs: ``body_to_vss`` moves the ptap
ring's ``VBN`` riser onto the VSS rail, and ``nbulay_dropped`` leaves the
nBuLay out. The kit's DRC passes the cell without its nBuLay, and LVS catches
it only because the VSS ties under the output inverters reach the ptap ring
through the substrate. ``strap_full_width`` runs the strap to both cell edges
and is caught by the block's routed LVS, where a clock and a data delay cell
abut. ``nbulay_band_dropped`` leaves the band out and is caught by
``make stacked`` alone.

4.6 Extracted figures
---------------------

The figures below compare pd_dlys_1's extracted netlist (``signoff run
signoff/plumb.toml`` on commit 96beee3, decks and logs in
``build/signoff/plumb/spec``) with its schematic (``signoff sim
signoff/plumb.toml pair_dlys sens_dlys pair_load_dlys energy_dlys pattern_dlys
--schematic --corner tt,ss`` on the same commit), and with the first
pd_dlys_1 extracted (run on commit 58693ad, its pattern spread from
``signoff sim`` on commit c49d377). The in-chain mismatch and the two terms
are those of ``pair_load_dlys``, whose chains run at both ramps and all three
trim points. The first pd_dlys_1's VDD sensitivity was measured at
``VBN`` = 0 only.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 22

   * - Figure
     - Extracted tt
     - Schematic tt
     - Extracted ss
     - Schematic ss
     - First pd_dlys_1, extracted tt / ss
   * - pair delay (ps)
     - 581.8
     - 537.5
     - 947.2
     - 860.8
     - 266.8 / 451.7
   * - pair mismatch in ``pair_dlys`` (ps, at most 2)
     - 0.0003
     - 0.0013
     - 0.0003
     - 0.0011
     - 0.11 / 1.01
   * - loaded mismatch (ps, at most 2)
     - 1.54
     - 1.43
     - 1.64
     - 2.13
     - 1.88 / 0.99
   * - in-chain mismatch, worst chain (ps)
     - 0.0007
     - 0.0012
     - 0.0004
     - 0.0006
     - 0.13 / 1.37
   * - driver term (ps)
     - +0.78
     - -0.31
     - +1.55
     - +0.59
     - +1.33 / -0.69
   * - load term, 10 fF less 0 fF (ps)
     - +0.86
     - +1.43
     - +0.20
     - +1.54
     - +0.83 / +0.54
   * - trim range (%, at least 10)
     - 12.2
     - 11.2
     - 14.3
     - 13.2
     - 11.9 / 14.4
   * - VDD sensitivity, worst of the trim span (%/%, at most 2.0 either way)
     - -1.77
     - -1.72
     - -1.97
     - -1.91
     - 
   * - VDD sensitivity at ``VBN`` = -0.4 V, 0 V, forward end (%/%)
     - -1.77, -1.69, -1.58
     - -1.72, -1.65, -1.55
     - -1.97, -1.88, -1.75
     - -1.91, -1.82, -1.71
     - -2.50 / -2.79 at 0 V
   * - VDD sensitivity at ``VBN`` = 0 V (ps per 10 mV)
     - -8.22
     - -7.37
     - -16.51
     - -14.54
     - -5.56 / -11.66
   * - ``VBN`` sensitivity at 0 V (ps per 10 mV)
     - -0.74
     - -0.63
     - -1.40
     - -1.18
     - 
   * - body current at the forward end (uA, at most 1)
     - 0.0003
     - 0.0003
     - 0.890
     - 0.890
     - 0.0001 / 0.318 at 0.5 V
   * - energy per edge into 10 fF (fJ)
     - 42.1
     - 40.3
     - 33.4
     - 31.7
     - 23.4 / 18.5
   * - static current (uA)
     - 0.0005
     - 0.0006
     - 0.0041
     - 0.0041
     - 19.4 / 9.8
   * - pattern spread (ps, at most 2)
     - 0.0004
     - 0.0002
     - 0.0069
     - 0.0047
     - 20.85 / 92.08
   * - gm R of the first slow NMOS and its rsil
     - 0.0062
     - 0.0062
     - 0.0053
     - 0.0053
     - 0.0018 / 0.0015

Every row of section 4.2 is met on the extracted pd_dlys_1 at tt and ss, the
VDD row at each of the three trim points. The closest is the VDD sensitivity
at ss at the reverse end of the trim span (-1.97 %/% against at most
2.0 %/%), where the reverse bias leaves the slow NMOS least overdrive. The
loaded mismatch is judged on the extracted netlist: the same sizes miss the
row in schematic at ss (2.13 ps), where the load term is larger. The first
PMOS (1.30/0.29 um), the first inverter's NMOS (1.00 um) and the pin
inverter's PMOS (2.40 um) set the driver and load terms on the extracted
cell.

Wiring slows the pair by 8.2% at tt and 10.0% at ss, against 5.7% and 8.8%
for the first pd_dlys_1. The extracted netlist holds 5.04 fF on ``starved``,
4.17 fF on ``slow_2`` and 3.15 fF on ``slow_1``, and 3.51, 3.03 and 1.89 fF
on the three tails (the sum of its capacitors on each net, read from
``build/extracted/pd_dlys_1.spice`` of commit 96beee3), mostly from the
Metal3 tracks across the isolated row. Of these, 1.76 fF couple ``slow_2``
to ``starved``, the input and output of stage 3, and 0.23 fF ``slow_1`` to
``slow_2``. The body current does not change with extraction, as the
junctions of the isolated well are the same. gm times R of the first slow
NMOS and its rsil bar is 0.006, so the bar changes the delay by well under
1%. The sizing loop tried longer bars and three in series, and kept the
single bar (section 4.8).

The pattern spread stays under 0.01 ps at both corners with the edges spaced
by 582 ps, the extracted tt pair delay, against 20.9 ps and 92.1 ps for the
first pd_dlys_1. The static current is the leakage of its devices; the first
pd_dlys_1 drew 19.4 uA at tt in its bias branch.

The test ``test_delay_pair_hand.py`` checks the mirror-starved pair delay by
hand and runs on the first pd_dlys_1's schematic (``study/memory/e3_10.toml``);
it does not apply to the degenerated stage. ``test_delay_figures.py`` compares
the VDD sensitivity at the reverse end of the trim span with two separate
pair runs at VDD -+ 20 mV on the schematic at tt. D3n's last slow stage is compared
with its held current in ``test_delay_memory.py`` (section 4.4), which stands
as an expected failure. On the first pd_dlys_1's extracted netlist at tt,
``pair_load_dlys`` at a 0.1 ps step moved no delay by more than 0.015 ps
against the 1 ps step; that was not repeated on the degenerated cell.

4.7 Comparison with the kit
---------------------------

The bench ``kit_compare`` holds two pd_dlys_1 in series, one non-inverting
delay with ``VBN`` at 0 V, beside the kit's sg13g2_dlygate4sd1_1, each from
its ``signoff extract`` netlist and driven by the same 50 ps ramp (section 3).
The figures below are those of ``signoff run signoff/plumb.toml`` on commit
96beee3. Delays are the mean of rise and fall, and energy is per output
transition into 10 fF less leakage and the load's CV\ :sup:`2`.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 10 12 12 10

   * - Figure
     - pair tt
     - sd1_1 tt
     - ratio tt
     - pair ss
     - sd1_1 ss
     - ratio ss
   * - Delay into 10 fF (ps)
     - 592.6
     - 163.3
     - 3.63
     - 955.1
     - 253.9
     - 3.76
   * - Delay into four inverters (ps)
     - 600.7
     - 182.4
     - 3.29
     - 966.6
     - 281.0
     - 3.44
   * - Energy into 10 fF (fJ)
     - 89.3
     - 12.7
     - 7.01
     - 70.8
     - 10.4
     - 6.83
   * - Leakage (nW)
     - 1.44
     - 0.16
     - 
     - 8.93
     - 0.90
     - 
   * - Area (um2)
     - 219.34
     - 14.52
     - 
     - 
     - 
     - 

The pair is 3.63 times as slow as one kit gate at tt and takes 7.0 times its
energy and 15.1 times its area (7.56 times that of two kit gates, goal
``dlys_1_area_to_dlygate4sd1_1``). The FO4 load is four pd_inv_1 on the pair
and four sg13g2_inv_2 on the kit gate. The kit gate has no back-gate: its
delay cannot be trimmed, and two of them in series keep a rise/fall difference
of 35 ps at tt in the memory study (section 4.4).

4.8 Sizing loop
---------------

The sizing loop (README, section 8) moves the eleven sizes of pd_dlys_1 that
the ``[loop]`` table of ``cells/pd_dlys_1.toml`` names. Each candidate is
drawn by the same generator as the cell, checked by signoff's drc among the
library's other cells, extracted by ``signoff extract`` and simulated on its
own netlist at tt and ss by the benches of section 4.2, with its own forward
end (found as in section 4.2) and its own tt pair delay as the pattern
bench's spacing base. The sizes moved are listed below, all in um, with
the start that ``cells/pd_dlys_1.toml`` holds now. The PMOS length of stages 2
and 3 (0.19 um) is not a loop size, because a new size would change the
columns of the committed log below.

.. list-table::
   :header-rows: 1
   :widths: 22 42 12 24

   * - Name
     - Sizes moved together
     - Start
     - Levels
   * - ``slow_n_w``
     - W of the three slow NMOS
     - 0.60
     - 0.30 to 1.00 by 0.05
   * - ``slow_n_l``
     - L of the three slow NMOS
     - 0.35
     - 0.20 to 0.60 by 0.05
   * - ``first_p_w``
     - W of the first slow PMOS
     - 1.30
     - 0.50 to 2.00 by 0.10
   * - ``first_p_l``
     - L of the first slow PMOS
     - 0.29
     - 0.13 to 0.45 by 0.04
   * - ``slow_p_w``
     - W of the second and third slow PMOS (two fingers)
     - 3.00
     - 2.00 to 4.40 by 0.20
   * - ``out_1_wn``, ``out_1_wp``
     - NMOS and PMOS W of the first output inverter
     - 1.00, 2.40
     - 0.80 to 2.00, 1.60 to 3.60, by 0.10
   * - ``out_2_wn``, ``out_2_wp``
     - NMOS and PMOS W of the pin inverter
     - 1.40, 2.40
     - 1.00 to 2.40, 1.60 to 3.60, by 0.10
   * - ``degeneration_l``
     - L of each rsil bar (W 0.50)
     - 0.50
     - 0.50 to 1.05 by 0.05
   * - ``degeneration_bars``
     - rsil bars in series in each stage
     - 1
     - 1, 3, 5, 9, 15, 23, 35, 47

A candidate cannot be judged when it fails drc or LVS, when a run or a
measure fails, when its trim range is under 10% at tt or ss, or when its tt
pair delay leaves the band of 500 to 600 ps. Figures are judged as the log
prints them, to four decimals. A candidate that misses a row of section 4.2
at a corner where the start meets it ranks after the start. The others rank
first on the pair and loaded mismatch, then on the excess of the pattern
spread and the VDD sensitivity over their limits, and then on a weighted sum
with a weight of 1 for each term. The terms are the VDD sensitivity, the
``VBN`` sensitivity and the energy, the last two per ps of the candidate's
own pair delay at each corner, and the area, each over the start's, and the
worst mismatch over its 2 ps limit. Energy and ``VBN`` sensitivity are taken
per ps because the band would otherwise let a shorter candidate win on them
without being a better cell at equal delay.

The full run, ``python -m plumbdelay.loop pd_dlys_1 --evaluations 60 --seed 1
--jobs 6 --batch 3`` at commit 1060826 (``runs/loop/pd_dlys_1.csv``), took
110 minutes on six cores. It started from the earlier sizes of pd_dlys_1
(slow NMOS 0.50/0.35 um, first PMOS 1.00/0.25 um, stage 2 and 3 PMOS
3.00/0.13 um, first inverter 1.20/2.40 um, pin inverter 1.40/2.30 um) on
the earlier track order, and its ``sens_dlys`` read the VDD sensitivity at
``VBN`` = 0 only, so its log holds no figure at the ends of the trim span. It polled every size one way and the other at two
levels and then at one, and then pairs of sizes at one level each. Eleven
candidates could not be judged. Signoff's drc refused six (M1.b with 0.40 um
slow NMOS, and pSD.b five times where a longer first PMOS or slow NMOS moved
the last slow PMOS's pSD to within 0.2 um of the cell's right side), and the
generator refused five whose slow NMOS were 0.25 or 0.30 um long, because
their gate contacts came within M1.b of the drain columns. The generator now
draws all eleven clean, and ``tests/test_loop_built.py`` draws each through
signoff's drc and ``signoff extract``. A slow NMOS shorter than 0.35 um has
its drain column moved off the gate contact by M1.b, the three slow NMOS
share one gate contact row that keeps M1.b over every source column, and
the last slow PMOS's pSD runs past the right side, as every row cell's does,
where it would otherwise end within pSD.b of a neighbour's. A length under
Gat.a is refused by the generator with the rule's name.

That run was ranked by the loop of commit 1060826, which put a candidate
worse than the start on any figure, compared as printed to two decimals,
after the start. No judged candidate held every figure at the start's value
or better, so the search never moved and the winner was the start
(evaluation 0).

Judged again by the ranking above (``test_committed_full_run_judged_again``
reads the committed log), 28 of the 49 judged candidates meet every row at
both corners. Evaluation 28, whose first slow PMOS is 0.29 um long against
0.25 um, ranks first, with 3.0% less energy per ps at tt, a smaller loaded
mismatch and VDD sensitivity at both corners, and a pair 18.4 ps longer.
Evaluation 5 (second and third slow PMOS 2.6 um wide) ranks next. The run's
search followed the old ranking, so its log is not the path that the
repaired loop takes from the same seed. The run's start and evaluation 28
are compared below as the loop read them on their extracted netlists, the
VDD sensitivity at ``VBN`` = 0.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Run's start tt
     - Evaluation 28 tt
     - Run's start ss
     - Evaluation 28 ss
   * - pair delay (ps)
     - 550.3
     - 568.7
     - 917.1
     - 945.8
   * - pair mismatch (ps, at most 2)
     - 0.0016
     - 0.0012
     - 0.0001
     - 0.0003
   * - loaded mismatch (ps, at most 2)
     - 1.87
     - 1.84
     - 1.84
     - 1.82
   * - driver term (ps)
     - 0.93
     - 0.89
     - 1.42
     - 1.28
   * - load term, 10 fF less 0 fF (ps)
     - 1.10
     - 1.11
     - 0.55
     - 0.57
   * - trim range (%, at least 10)
     - 13.73
     - 13.58
     - 16.28
     - 16.11
   * - VDD sensitivity at ``VBN`` = 0 (%/%)
     - -1.751
     - -1.743
     - -1.959
     - -1.949
   * - ``VBN`` sensitivity at 0 V (ps per 10 mV)
     - -0.79
     - -0.80
     - -1.55
     - -1.58
   * - ``VBN`` sensitivity per ps of pair delay (ppm per 10 mV)
     - -1430
     - -1415
     - -1693
     - -1671
   * - body current at the forward end (uA, at most 1)
     - 0.0003
     - 0.0003
     - 0.8002
     - 0.8002
   * - gm R of the first slow NMOS and its rsil
     - 0.0051
     - 0.0051
     - 0.0044
     - 0.0044
   * - energy per edge into 10 fF (fJ)
     - 38.1
     - 38.2
     - 30.3
     - 30.4
   * - energy per ps of pair delay (aJ/ps)
     - 69.2
     - 67.1
     - 33.1
     - 32.1
   * - static current (uA)
     - 0.0006
     - 0.0006
     - 0.0039
     - 0.0039
   * - pattern spread (ps, at most 2)
     - 0.0004
     - 0.0019
     - 0.0711
     - 0.1000
   * - area (um2)
     - 109.67
     - 109.67
     - 109.67
     - 109.67

The single-size moves of the same run show the levers. The pin inverter sets
the loaded mismatch, whose two corners move apart: ``out_2_wp`` at 2.5 um
gives 1.67 ps at tt and 2.59 ps at ss, and at 2.1 um 2.28 and 2.65 ps. A
wider first slow PMOS (1.2 um) cuts the pair by 9.9 ps and the loaded
mismatch at tt to 1.75 ps but raises it at ss to 2.02 ps. Narrower slow NMOS
(0.45 um) slow the pair to 572.1 ps and widen the trim range to 14.27% at tt,
at 1.93 ps of loaded mismatch at ss. The VDD sensitivity at ``VBN`` = 0 moved
by no more than 0.02 %/% at either corner for any single size.

Three rsil bars in series (73.5 ohm a stage by the comb model's straight bar,
against 24.5 ohm for one) raise gm R from 0.005 to 0.015 at tt, move the VDD
sensitivity from -1.751 to -1.746 %/% at tt and from -1.959 to -1.952 %/% at
ss, slow the pair by 4.1 ps and add 19.35 um2 (evaluation 4). A single 0.60 um bar
slowed the pair by 0.15 ps and moved no other figure of the table by more
than 0.002 (evaluation 19). The degeneration in
rsil is therefore too weak to buy VDD sensitivity in this stage.

5 Timing views
==============

The Liberty files ``lib/plumb_tt.lib`` and ``lib/plumb_ss.lib`` and the timed
Verilog models in ``verilog/`` are characterised from the extracted cells by
the project's ngspice driver, by the method of the plumb-delay
characterisation, section 2.
pd_dlys_1 is characterised with ``VBN`` at 0 V. The figures below are the
tables' entries at the reference point, 0.05 ns input transition into 5 fF,
from ``make lib`` on commit 96beee3. Energy is the sum of the rise and fall
internal energy.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - pd_inv_1 tt
     - pd_dlys_1 tt
     - pd_inv_1 ss
     - pd_dlys_1 ss
   * - Rise / fall delay (ps)
     - 34.7 / 34.8
     - 321.4 / 267.9
     - 45.4 / 45.3
     - 502.8 / 437.4
   * - Rise / fall transition (ps)
     - 22.7 / 19.3
     - 18.9 / 17.7
     - 28.1 / 24.6
     - 29.3 / 28.9
   * - Internal energy (fJ)
     - 5.50
     - 83.15
     - 4.73
     - 66.19
   * - Input capacitance (fF)
     - 5.82
     - 7.84
     - 5.60
     - 7.50
   * - Leakage, mean of states
     - 111 pW
     - 718 pW
     - 612 pW
     - 4.46 nW

One pd_dlys_1's rise and fall differ by 54 ps at tt, because its rising and
falling outputs take different edges through the slow stages; a pair in
series takes one of each, and the pair's rise and fall agree within 2 ps
(section 4.6).

6 Sign-off status
=================

``signoff run signoff/plumb.toml`` ends ``SIGNOFF OPEN``. In the run on
commit 96beee3 its drc, lvs, pex, lef, abutment, original, logic, liberty,
arcs, rebuilt and lock checks pass for pd_inv_1, pd_dlys_1, pd_tap_1 and
pd_fill_1 at tt and ss. The routed check passes on the delay-path block,
which places all four cells with the clock and data delay cells side by side
(the plumb-delay delay-path block). All eight faults of the configuration
(``body_to_vss``, ``nbulay_dropped``, ``nbulay_band_dropped``,
``edge_tables_swapped``, ``strap_full_width``, ``bias_buffered``,
``corner_term_dropped`` and ``loop_keeps_worst``) are caught, and every
pd_dlys_1 row, its VDD row at each point of the trim span, and the kit
comparison rows of the spec check pass. pd_dlyl_1 and its rows are open,
each with a row and its reason in ``signoff/pending``. The row
``abutment:stacked_rows`` stays open there, because signoff's abutment check
cannot place a cell over a shifted copy of itself, and ``make stacked``
stands in for it in CI.
