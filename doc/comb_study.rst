.. ----------------------------------------------------------------------------
.. comb_study.rst   rsil comb resistor model, solver and LVS reading
.. ----------------------------------------------------------------------------

=======================
plumb-delay comb study
=======================

1 Comb geometry
===============

The comb is one rsil film that winds between two interdigitated electrodes,
after Fig. 4 of "Evaluation and Modeling of Low Value Comb Resistors"
(Zampardi, Davenport and Hayden, section "Comb Resistor Model Development").
``plumbdelay.comb.geometry`` gives the film outline, and
``plumbdelay.comb.draw`` draws the same outline into GatPoly, RES, PolyRes
and EXTBlock, with a contact row on each spine, a contact column down each
finger and Metal1 over all the poly of each electrode. The parameters are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Name
     - Meaning
   * - N
     - segments, each S wide between the fingers of the two electrodes
   * - S
     - segment width, the gap between opposite fingers
   * - L
     - segment length, the overlap of the fingers
   * - Wm
     - inner finger width, 0.40 um by default
   * - Wend
     - outer finger width, the length of each end strip, 0.40 um by default
   * - NC
     - corners, 2 N, one at each bend of the film

A chamfered corner has its outer corner cut at 45 degrees with legs of
0.6 S. The cut holds no poly, so its edge carries no current. The film across
a bend is then (2 S - cut) / sqrt(2) wide. At S = 0.5 um a 0.6 S leg leaves
0.495 um, under the kit's rsil width of 0.50 um (Rsil.a), so below
S = 0.505 um the leg is shortened in steps of S / 20 until the width is met.
At S = 0.5 um the leg is 0.55 S (0.275 um) and the film is 0.513 um across.

2 Solver
========

``plumbdelay.comb.solver`` solves Laplace's equation on the drawn outline
with linear triangles on a square grid, whose pitch holds every vertex, and
scipy's sparse direct solver. Film edges on an electrode are held at 1 V (A)
or 0 V (B), and every other edge is insulating. The resistance in squares is
1 V over the current into A. The error falls as the pitch to the 4/3 power,
from the re-entrant corners, so comb values are extrapolated from the pitch
and half of it. The solver is accepted on the three checks below, each a
pytest case in ``tests/test_comb_solver.py``. The values found were printed
by the same solver calls on commit a3d399f.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Required
     - Found
   * - rectangle 5 x 1 and 2.5 x 0.5, contacts on the short sides
     - 5 squares within 0.5%
     - 5.0000 squares
   * - L-shaped strip 1 wide, arms of 3 squares beyond the corner square,
       current along the strip, extrapolated from pitches 1/10 and 1/20
     - 0.5587 squares within 1%
     - 0.5586 squares
   * - pitch halved on four combs of the sweep (N 2 to 8, S 0.5 to 2 um)
     - change under 1%
     - 0.06% to 0.29%

3 Corner values
===============

A corner of the model is a conductance in parallel with the straight pieces,
which are cut square at each bend. It is found from a bend of width 1 whose
legs run 4 S beyond the corner square, with the inner edges on A and the
outer edges on B, as the bend's conductance less that of its two legs.
``python -m plumbdelay.comb.corner`` prints both values (the bench
``comb_corner``), and the model uses them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Reading
     - Squares
     - Source
   * - square corner, solver
     - 1.7898
     - ``comb_corner.square_sq``
   * - square corner, exact
     - 1.7898
     - 1 / (1 - 2 ln2 / pi), the dual of the 0.5587-square bend
   * - chamfered corner, solver
     - 1.9277
     - ``comb_corner.chamfered_sq``, legs of 0.6 S, open cut
   * - chamfered corner, cut on B
     - 1.7268
     - solver, with electrode B following the cut
   * - paper, resistor network
     - 2.04 and 2.225
     - chamfered and rectangular, section "Comb Resistor Model Development"
   * - paper, EM simulation
     - 1.89 to 2.00
     - its Table 2, eight chamfered combs

The solver's square corner agrees with the exact value to 2e-5. The paper's
2.225 for a rectangular corner is not this element. Against a centre-line
reference, where the corner square is counted once already, the exact value
is pi / (2 ln2) = 2.266, so the paper's network value is near that reading
and 24% above the parallel element that its own model adds. The open-cut
chamfer of 0.6 S lies inside the paper's EM band, 5.5% under its network
value of 2.04. A cut that electrode B follows reads 1.7268, below the band,
so the generator leaves the notch without poly. That case stays in
``tests/test_comb_solver.py`` as an expected failure.

4 Model against the solver
==========================

``plumbdelay.comb.model`` adds, as conductances in squares, the N body
segments (L / S each), the N - 1 strips over the inner finger tips (Wm / S
each), the two end strips (Wend / S each) and the 2 N corners, and inverts
the sum. The paper's process bias of S and Wm is a separate function. The
kit's rsil model has no length bias and widens a film by 0.01 um across the
current, which the model applies at the two open ends.

The bench ``comb_sweep`` (``python -m plumbdelay.comb.sweep``) compares the
model with the solver on a fixed grid of N 2, 4, 6 and 8, S 0.5, 1, 1.5 and
2 um and L 1, 2, 4 and 6 um, with both corners, 128 combs in all. Given the
extracted netlist of pd_dlys_1 it also compares the model's bar,
(7 l + 9) / (w + 0.01) ohm, with the solver's film plus the kit's head term
on each of the cell's three 0.5 x 0.5 um rsil bars. The figures below are
from ``signoff sim signoff/plumb.toml comb_sweep`` on commit a3d399f,
which ran both corners at once in 29 s.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - ``max_error_pct``, largest model error in size
     - 2.502% (square, N 8, S 2 um, L 2 um)
     - at most 5%
   * - model error range, square corners
     - -2.50% to -0.03%
     -
   * - model error range, chamfered corners
     - -2.07% to +0.45%
     -
   * - pd_dlys_1 bars, 24.51 ohm each
     - under 0.001%
     -

The solver gives 0.009 to 0.28 squares over the grid. The model's error
grows with S, from -0.13% at S = 0.5 um to -2.50% at S = 2 um for N 8 and
L 2 um. Each finger tip is 0.4 um wide at every S, so at S = 2 um the two
corners beside it are 0.2 S apart and their fields overlap, which two
separate corner terms do not count. The fault ``corner_term_dropped`` drops
the corner term, and every comb then reads high. In the CI run of commit
7df0e1a signoff caught it with a largest error of 148.9%.

5 Effective-width estimate
==========================

The estimate that the paper sets against its model counts S over the film's
centre line: N L along the segments, 2 S + Wm across each inner finger tip and
S + Wend at each end. The sweep prints it beside the solver.

Over the 128 combs it reads 5.84% to 36.46% low (``estimate_least_low_pct``
and ``estimate_low_pct``). The paper's finding of at least 10% low holds on
112 of them. It does not hold on the 16 combs with S = 0.5 um and L of 4 or
6 um, which read 5.84% to 8.68% low, because long thin segments leave the
bends a small share of the film.

6 Resistance of a comb
======================

``model.resistance`` adds, in series with the film, the kit's rsil head term
of 4.5 ohm um over each electrode's contacted film edge, the contacts at
15 ohm each in parallel and the Metal1 fingers at 110 mohm per square, each
fed from its spine. The table lists three combs as ``plumbdelay.comb.draw``
contacts them, all chamfered except the second, at the typical sheet of
7 ohm per square (``model.resistance`` on commit a3d399f).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Comb (N, S, L)
     - Film sq
     - Film
     - Heads
     - Contacts
     - Metal1
     - Total
   * - 4, 1 um, 2 um
     - 0.0707
     - 0.494
     - 0.682
     - 0.820
     - 0.229
     - 2.23 ohm
   * - 2, 0.5 um, 1 um, square
     - 0.1158
     - 0.809
     - 1.731
     - 2.571
     - 0.206
     - 5.32 ohm
   * - 8, 2 um, 6 um
     - 0.0293
     - 0.205
     - 0.140
     - 0.188
     - 0.330
     - 0.86 ohm

The film is only 15% to 40% of each total, so a comb's value is set as much
by its contacts and head terms as by its squares. The straight bar that the
model uses for the head term and width bias was simulated once with the kit's
rsil in ngspice at tt (``tests/cases/comb/rsil_bar.sp``), and the model's
(7 l + 9) / (w + 0.01) ohm agrees within 1% for 0.5 x 0.5 um and
2 x 3 um bars.

7 Reading a comb in LVS
=======================

``python -m plumbdelay.comb.lvs`` (``make comb-extract``) draws six test
combs, each a cell of its own with Metal1 pins on its spines, and reads them
through ``signoff extract`` and the kit's two KLayout decks. Its report is
``runs/comb_extract.md``. Every comb is clean in both decks, the main deck
and the maximal deck, and a violation on any comb makes the command fail. The
command is not part of CI, where the comb drawing's unit tests stand in for
it. A copy of the N 4, S 0.5 um comb drawn with the full
0.6 S leg gave 16 Rsil.a and 16 Rsil.f violations in the maximal deck, which
is why the leg is shortened there (section 1).

Magic reads each comb as one rsil from A to B, and its sizes are not the
comb's. The lines below are from the run on commit a3d399f that wrote the
committed report.

.. list-table::
   :header-rows: 1
   :widths: 26 12 40 12

   * - Comb (N, S, L, corner)
     - Model sq
     - Magic's rsil
     - l / w
   * - 2, 1 um, 2 um, square
     - 0.1345
     - ``rsil l=1u w=3.2u``
     - 0.3125
   * - 4, 1 um, 2 um, square
     - 0.0691
     - ``rsil l=1u w=6u``
     - 0.1667
   * - 2, 0.5 um, 4 um, square
     - 0.0485
     - ``rsil l=0.5u w=2.2u``
     - 0.2273
   * - 3, 1 um, 2 um, square
     - 0.0913
     - ``rsil l=29.2u w=6.23902``
     - undefined
   * - 2, 1 um, 2 um, chamfered
     - 0.1375
     - ``rsil l=18.98u w=-10.28507``
     - undefined
   * - 4, 0.5 um, 2 um, chamfered
     - 0.0414
     - ``rsil l=27.68u w=-1.09466``
     - undefined

An even-N square comb gets S as its length and the comb's outer width as its
width, whatever N and L are, so it reads 2.3 to 4.7 times the model's
squares. An odd-N comb gets the film's perimeter as its length (29.2 um for
N 3), and a chamfered comb nearly so, with a width that has no unit and
changes sign from one run to the next. ``signoff extract`` refuses every comb
against a schematic at the model's squares, and writes no netlist for any of
them. A comb whose schematic held the model's sizes would therefore fail the
project's LVS, and one whose schematic copied Magic's reading would simulate
the wrong resistance.

8 Straight bars in the delay cells
==================================

A drawn comb therefore cannot pass the project's LVS with the model's sizes,
so pd_dlys_1 keeps straight rsil bars, three of 0.5 x 0.5 um at 24.51 ohm
each, and ``cells/paths.csv`` lists it so. A straight bar needs at least
0.5 um of RES length, so its R w is at least 12.5 ohm um. The combs of the
sweep are 0.76 to 5.80 ohm as drawn, with their heads, contacts and Metal1,
and a bar would need 2.1 to 16.4 um of width to reach them. The reachable
targets are listed below by gap, as bar widths of (12.5 ohm um / R) - 0.01 um
for a 0.5 um bar, from ``model.resistance`` on the sweep's combs at commit
a3d399f.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 26 28

   * - S
     - Combs
     - Comb, as drawn
     - Bar width to match
     - Matched within 5 um
   * - 0.5 um
     - 32
     - 0.76 to 5.80 ohm
     - 2.15 to 16.38 um
     - 10
   * - 1 um
     - 32
     - 0.78 to 5.34 ohm
     - 2.33 to 15.99 um
     - 9
   * - 1.5 um
     - 32
     - 0.80 to 4.98 ohm
     - 2.50 to 15.65 um
     - 9
   * - 2 um
     - 32
     - 0.83 to 4.86 ohm
     - 2.56 to 15.10 um
     - 9

Only 37 of the 128 combs could be matched by a bar of at most 5 um, and none
by a 0.5 um wide bar like pd_dlys_1's. The degeneration that the delay cells
need is, on the other hand, above a comb's reach. The sizing loop searches it
between 1 and about 100 squares of 0.5 um bar (the plumb-delay architecture,
section 8.1), 24.5 to 704 ohm, so a bar and not a comb is the device for it,
and no comb equivalent is claimed for any cell.

9 Open items
============

signoff takes no figure from a command bench that never reads the cell's
extracted netlist, and the corner values bear on no cell. The rows
``comb_corner_chamfered`` and ``comb_corner_square`` therefore stand in
``signoff/pending`` with their figures, and ``make comb`` checks both values
against those rows in CI.
