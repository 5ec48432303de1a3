.. ----------------------------------------------------------------------------
.. characterisation.rst   Liberty and timed Verilog of the plumb-delay cells
.. ----------------------------------------------------------------------------

============================
plumb-delay characterisation
============================

1 Engine
========

The Liberty files are written by the project's own ngspice driver,
``python -m plumbdelay.characterise cells/library.toml`` (``make lib``). It
runs one ngspice process for each cell and corner, which steps through the
whole grid with one thread, and runs as many processes at once as there are
cores.

``lctime`` was to be evaluated first. PyPI refused the package with HTTP 403
when a scratch venv on Python 3.11 asked for it, and it was not asked for
again under another name. lctime was therefore never run here, and whether it
loads IHP's OSDI models, takes signoff's thresholds and input ramp, or holds
``VBN`` as a bias was not found out. The project's driver does all three, and
each point is a plain ngspice transient that can be read in
``build/lib/work/CELL/CORNER/``.

2 Method
========

Each grid point is one transient from the operating point, at the corners of
the plumb-delay specification (tt at 1.20 V and 25 C, ss at 1.08 V and
125 C) with the kit's model libraries of that corner. The input is a straight
ramp over the whole swing, 0.1 ns after the start, whose 20% to 80% time is
the table's input transition, so the ramp lasts the transition divided by 0.6.
The output drives one capacitor to ground and nothing else. ngspice integrates
with Gear at a relative tolerance of 1e-4 and steps of at most 2 ps, and
``wrdata`` writes the input, output and both source currents for the
measurement in Python.

The figures are taken from each transient as follows.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - Delay
     - input at 50% to output at 50%, the output's first crossing after the
       ramp starts
   * - Transition
     - output 20% to 80% (slew derate 1)
   * - Internal energy
     - VDD energy from the ramp's start to the window's end, less the static
       power at the window's end over that time, less the load's
       C V\ :sup:`2` where the output rises
   * - Pin capacitance
     - charge into the input over the whole transient at the reference
       point, divided by VDD, for each input edge
   * - Leakage
     - power from VDD and from the input's source at the operating point of
       each input state, so that gate leakage counts
   * - Bias pin capacitance
     - charge into the pin for a 10 mV step from its bias, with the input
       low, less the static current

A point fails when its output has not come within 1% of the swing of its
final rail by the end of the window, when a threshold is never crossed, or
when a waveform is missing or garbled. The window is the ramp plus a settle
time of each cell.

3 Grid
======

Every cell shares one grid, set in ``cells/library.toml``. The Verilog delays
and the input capacitance are taken at the reference point.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Index
     - Values
   * - Input transition (ns)
     - 0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8
   * - Output load (pF)
     - 0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05
   * - Reference point
     - 0.05 ns into 0.005 pF

The driver refuses a grid outside the limits below. The last index of each
axis is written as the input pin's ``max_transition`` and the output pin's
``max_capacitance``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Least
     - Greatest
   * - Input transition
     - 0.001 ns
     - 2.5 ns
   * - Output load
     - 0.0001 pF
     - 1.0 pF
   * - Points on an axis
     - 2
     - 10
   * - Settle time
     - 0.5 ns
     - 50 ns

4 Cells
=======

The cells are characterised from the netlists that ``signoff extract``
writes into ``build/extracted/``, because signoff's arcs check simulates those
netlists. Areas are the cells' LEF sizes.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20 20

   * - Cell
     - Liberty content
     - Settle time
     - Bias
   * - pd_inv_1
     - A to Y tables, pin capacitance, two leakage states
     - 3 ns
     - none
   * - pd_dlys_1
     - A to Y tables, pin capacitance, two leakage states, ``VBN`` as an
       input with its capacitance and no arc
     - 6 ns
     - ``VBN`` at 0 V
   * - pd_tap_1
     - area and power pins, ``dont_use``, ``dont_touch``
     - none
     - none
   * - pd_fill_1
     - as pd_tap_1, and ``is_filler_cell``
     - none
     - none

``VBN`` is held at 0 V, the middle of the trim span, and signoff's
configuration gives the same bias, so its logic and arcs checks simulate the
cell as characterised. A trim away from 0 V moves the delay by the
sensitivity of the datasheet's section 4.6. pd_dlys_1 has no bias branch, so
its leakage is that of its devices (static current 0.0005 uA at tt and
0.0041 uA at ss, datasheet section 4.6, from ``energy_dlys`` in ``signoff run
signoff/plumb.toml`` on commit 96beee3).

5 Views
=======

The driver writes ``build/lib/plumb_tt.lib`` and ``build/lib/plumb_ss.lib``.
``python -m plumbdelay.views.verilog`` copies each functional model in
``cells/`` and adds a ``specify`` block whose rise and fall delays are the tt
tables' entries at the reference point. Both are part of ``make lib``, and
their committed copies are ``lib/`` and ``verilog/``, which signoff's rebuilt
check holds to the files just built. Signoff's liberty, logic and arcs checks
read the built Liberty and the committed Verilog.

The Verilog generator and the tests read Liberty back through liberty-parser
(0.0.29, pinned in ``requirements.lock``) in place of the tokenizer and parser
that the project had written. ``plumbdelay.views.liberty`` parses the file
inside an outer group and refuses, with the file's name, a file that holds
anything but one ``library`` group, braces that do not balance, a statement
cut short, an attribute given twice or without a value, and a table whose
entries are not finite numbers or do not fill its indices. An attribute that a
reader asks for and a group lacks (a table without ``index_1``, a timing group
without ``related_pin``) is refused with the file's name too. The table lookup
at a grid point is the project's own. On the commit that brought in
liberty-parser, the Liberty and Verilog that ``make lib`` wrote were
byte-identical to the committed copies (compared with ``cmp``).

liberty-parser takes the semicolon after a simple attribute as optional, so a
file that lacks one is read on. OpenSTA 3.1.0 reads the same file here and
gives the cell its area, so the reader agrees with the flow's, but the
project's earlier reader refused it. The test stays as a listed miss
(``test_liberty_without_semicolon``).

The delay tables index the transition as ``input_net_transition`` and the
energy tables as ``input_transition_time``, as the Liberty format requires of
a ``power_lut_template``. The first Liberty of commit 52c224e used the delay
axis name for both. OpenSTA read it and signoff's checks passed it, but
OpenSTA's power analysis stopped with STA-0226 (unsupported table axes) when
the block flow first reported power. The test
``test_opensta_power_reads_tables`` now runs ``report_power`` on a pd_inv_1
and pd_dlys_1 netlist at both corners.

6 Checks
========

The test ``tests/test_characterise_built.py`` runs a second ngspice
simulation of three arcs of the built tt Liberty with ``.meas`` and ngspice's
default integration, and requires 2% or 0.5 ps. At each point the table's rise
and fall differ by more than four times that, so a swapped edge or a factor
of 2 fails. The values below were printed by the test's own functions on
commit 52c224e, and they agree within 0.03 ps.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 23 23

   * - Cell and table
     - Transition (ns)
     - Load (pF)
     - Rise: table / .meas (ps)
     - Fall: table / .meas (ps)
   * - pd_inv_1 delay
     - 0.8
     - 0.0005
     - 56.62 / 56.62
     - 82.66 / 82.69
   * - pd_inv_1 transition
     - 0.02
     - 0.05
     - 105.46 / 105.46
     - 88.01 / 87.99
   * - pd_dlys_1 delay
     - 0.8
     - 0.0005
     - 355.93 / 355.93
     - 385.33 / 385.34

Signoff does not simulate a bias pin, so the same test compares pd_dlys_1's
``VBN`` capacitance with an AC run that drives the pin through 1 Mohm at
1 MHz. With the Liberty and netlist of commit 52c224e it reads 27.92 fF at tt
in the Liberty and 27.91 fF in the AC run, and the test requires 3%.

Unit tests in ``tests/test_characterise.py`` hold the grid limits (each at the
limit and just past it), a missing and a garbled library file, netlist and
waveform, the measurement of delay, transition, energy, charge and leakage on
waveforms of known value, the Liberty writer and reader, and the Verilog
generator. Each garbled Liberty case in ``tests/cases/characterise/`` must be
refused by the reader with the file's name, and the Verilog generator must
exit with status 1 on it. The fault ``edge_tables_swapped`` files each table
under the input's edge instead of the output's, and signoff's arcs check must
fail on it.

7 Run time
==========

On 2 cores the characterisation of both corners takes 59.6 s on commit
52c224e, and ``make lib`` with the extraction 62.9 s in the CI run of a
fresh clone. A pd_dlys_1 process runs 99 transients in 50 to 52 s, and a
pd_inv_1 process its 98 in 4 s, because the delay cell needs a
6 ns window and has more devices. The rows are in ``runs/ci_time.csv``.
