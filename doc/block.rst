.. ----------------------------------------------------------------------------
.. block.rst   delay-path block of the plumb-delay cells
.. ----------------------------------------------------------------------------

==============================
plumb-delay delay-path block
==============================

1 Design
========

``plumb_block`` holds a clock path and a data path of the same form. Each is
a pd_inv_1, two pd_dlys_1, a pd_inv_1, two pd_dlys_1 and a pd_inv_1, so the
pair delay of two delay cells appears twice on each path. The netlist
``block/plumb_block.v`` is written at gate level and the flow takes it as
synthesised, so every instance keeps its name. The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Direction
     - Function
   * - ``clk_in``, ``clk_out``
     - in, out
     - clock path, inverting
   * - ``data_in``, ``data_out``
     - in, out
     - data path, inverting
   * - ``VBN_CLK``
     - in
     - back-gate bias of the four clock delay cells
   * - ``VBN_DATA``
     - in
     - back-gate bias of the four data delay cells

The block is combinational. Its SDC times both paths port to port against a
2 ns virtual clock with 0.2 ns of input and output delay, a 0.05 ns input
transition and a 5 fF load. The bias ports carry a DC voltage and have no
timing arc.

2 Floorplan
===========

The die is 88.32 um by 53.76 um and the core 78.72 um by 40.32 um, 164 sites
of ``plumb_site`` by 6 rows, both on the 0.48 um by 6.72 um grid. Rows two to
five each hold one clock and one data delay cell, abutted and fixed by
``block/delay_line.tcl`` before the taps are placed. The two bias nets
therefore meet at four cell edges, where only the 0.32 um gap between the
straps and the separate isolated p-wells keep them apart. The inverters are
placed by the global placer. The routed block is shown below (``make
picture``, drawn by ``plumbdelay.views.picture`` from
``build/block/6_final.gds`` in the kit's layer colours).

.. image:: block.png
   :width: 100%

3 Flow settings
===============

The block runs through OpenROAD flow scripts with the platform overlay in
``block/platform/``, which takes the technology LEF, the parasitics and the
stream-out technology from the kit's own platform and the cells from
``build/``. The settings that differ from the kit's platform are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Setting
   * - Site
     - ``SC_LEF`` is ``plumb_site.lef``, read before the cell LEFs
       (``ADDITIONAL_LEFS``); ``PLACE_SITE = plumb_site``
   * - Tracks
     - Metal1 to Metal5, x offset 0.24 um and pitch 0.48 um, y offset 0.21 um
       and pitch 0.42 um
   * - Supply grid
     - Metal1 followpins 0.62 um wide, Metal4 straps 1.2 um wide at a 19.2 um
       pitch, Metal5 straps 1.2 um wide at a 13.44 um pitch as the block's
       supply pins
   * - Taps
     - ``block/platform/tapcell.tcl``: a pd_tap_1 every 14.4 um in each row
       and one at each row's end, moved to the right edge of a fixed cell
       that it would overlap
   * - Fill
     - ``FILL_CELLS = pd_fill_1``
   * - Liberty
     - ``build/lib/plumb_tt.lib``
   * - No buffering
     - ``DONT_BUFFER_PORTS = 1``, ``SKIP_REPAIR_TIE_FANOUT = 1``,
       ``REMOVE_ABC_BUFFERS = 1``, ``GPL_TIMING_DRIVEN = 0``,
       ``SKIP_INCREMENTAL_REPAIR = 1``, ``SKIP_CTS_REPAIR_TIMING = 1``, and
       ``block/no_buffer.tcl`` before resizing and clock-tree synthesis
   * - Bias nets
     - ``set_dont_touch`` on ``VBN_CLK`` and ``VBN_DATA`` after the floorplan
       (``block/bias_nets.tcl``)

The tap script does not use the flow's checkerboard, whose 7.2 um distance
puts a tap every 14.4 um in a row, because pd_dlys_1 is 30.72 um wide and
ties its own wells under both rails. The kit's latch-up rules LU.a and LU.b allow 20 um
from an active area to its tie, and the script leaves at most 14.4 um from
any pd_inv_1 to a tap in its own row.

The library has no buffer or tie cell yet, and every resizer call stops with
RSZ-0022 without one, so ``no_buffer.tcl`` turns ``repair_design``,
``repair_clock_inverters`` and ``clock_tree_synthesis`` into no-ops. These
settings are removed once pd_clkbuf_8, pd_tiehi and pd_tielo exist.

4 Bias nets
===========

A buffer on a bias net would pass the routed LVS, which compares the layout
with the database netlist that holds the buffer. ``make bias`` runs ``python
-m plumbdelay.block.bias_nets``, which dumps the routed database through
OpenROAD's Python (``plumbdelay/block/odb_nets.py``) and judges it against
``block/plumb_block.v``. Its items are listed below, and any failure or any
input that cannot be read ends ``BIAS NETS FAIL``.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Requirement
   * - net
     - exactly one net carries the port
   * - signal
     - that net is a signal net, not a supply net
   * - bterms, iterms
     - it joins the port and the ``VBN`` pins of the netlist's cells of that
       port, and nothing else
   * - masters
     - each of those cells is the netlist's cell type
   * - routed, dont_touch
     - the net has a wire and carries dont_touch
   * - CELL/VBN
     - every ``VBN`` pin in the database is on its own port's net, never
       unconnected or on a supply
   * - abutment
     - at least one clock and one data delay cell abut in a row

The unit tests hold the check to cases that each break one item, among them a
buffer on ``VBN_CLK``, a ``VBN`` pin on ``VSS``, a pair one database unit
apart, and a missing or garbled dump or netlist. A built test inserts two
inverters on ``VBN_CLK`` in a copy of the routed database with the odb API
and requires the check to fail.

Two planted faults are run by signoff's faults check. ``bias_buffered``
places two pd_inv_1 on the clock path's bias in the netlist. The routed LVS
passes it, and the bias-net check refuses it. ``strap_full_width`` runs the
Metal3 ``VBN`` strap of pd_dlys_1 to both cell edges. The cell alone passes
signoff's drc, lvs and abutment checks, and the routed LVS of the block finds
``VBN_CLK`` and ``VBN_DATA`` shorted where the delay cells abut.

5 Results
=========

The figures below are those of ``make block`` and ``signoff run
signoff/plumb.toml`` in the CI run of a fresh clone of commit 7e43db6.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Instances
     - 8 pd_dlys_1, 6 pd_inv_1, 30 pd_tap_1, 394 pd_fill_1
   * - Utilisation (cells and taps over the core)
     - 60%
   * - Signal wire length
     - 364 um
   * - Detailed-route violations
     - 0
   * - Worst setup slack at tt, 2 ns virtual clock
     - 0.94 ns
   * - signoff routed
     - pass, 100 devices match, the kit's DRC finds no violation
   * - ``make block`` run time, 2 cores
     - 27.2 s (row ``block`` of ``runs/ci_time.csv``)

Signoff's routed check does not judge the block's timing, antennas or metal
density, and the flow was run at tt only.
