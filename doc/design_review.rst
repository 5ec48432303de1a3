.. ----------------------------------------------------------------------------
.. design_review.rst   review of the architecture and its cases
.. ----------------------------------------------------------------------------

==========================
plumb-delay design review
==========================

1 Review
========

The architecture was taken through one round of review before any design
work. Three reviewers received only the requirements and the plan, and each
hunted one kind of failure (ordinary operation, limits and errors, budgets).
The limits-and-errors report arrived after the first fixes. It repeated
findings 2, 3 and 7 and added findings 10 and 11. Finding 9 came up while
planning, outside the review, and is entered with the others. Each fix changed
the architecture, and no requirement was eased. A later second review of the
plan added case 9.1, which is entered in section 3, and the review of the
delay-cell topology added findings 12 to 18, which are entered in section 4.
The third review, of the delay cell's edge memory and supply sensitivity,
added findings 19 to 23, which are entered in section 5. The fourth, of the
matched paths in the block, added findings 24 to 28 (section 6), and the
fifth, of the next three work items, added findings 29 to 33 and a mutation
draw over the unit tests (section 7). The sixth, of the sizing loop's ranking
and the items queued after it, added findings 34 to 40 (section 8).

The status of a finding names the issue that builds the part holding its test
or run. Issue 2 builds the template module, the first row cells (pd_inv_1,
pd_tap_1, pd_fill_1), the LEF writer and signoff in CI.

2 Findings
==========

The findings of the design review are listed below. The fix column names the
section of the architecture that holds the change, and every high or medium
finding has a test or run in issue 2 or in the issue that builds its part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 1
     - The isolated NMOS does not fit below the NWell edge. The 0.75 um edge margin, nmosi.b (1.24 um) and nmosi.c leave a 0.98 um window for rings and a device that need at least 1.25 um.
     - high
     - Sections 2 and 3. The NWell edge stays at 3.36 um at both cell sides, the isolated well crosses the mid-line inside delay cells with its ring on VDD, and delay cells are at least 5 um wide.
     - DRC of the empty isolation ring, alone and abutted to a flipped copy, then signoff drc and abutment on pd_dlys_1
     - Built in issue 13. The empty isolation of pd_dlys_1 passed the kit's DRC alone and abutment beside pd_inv_1, pd_tap_1, pd_fill_1 and itself in every flip (``make isolation``, ``runs/isolation_drc.md``, commit 1b81dac). The redrawn pd_dlys_1 (D3n) passes signoff's drc and abutment in the run on commit 64c20ea. Its isolated well crosses the mid-line, and the cell is 16.32 um wide. A copy mirrored across VDD 15 to 18 sites over left NBL.b notches that signoff's abutment array does not place, so an nBuLay band now runs under VDD across the cell, and ``make stacked`` checks every offset and flip with the kit's DRC (fault ``nbulay_band_dropped``).
   * - 2
     - A full-width ``VBN`` strap joins the back-gates of neighbouring delay cells of different paths.
     - high
     - Sections 2 and 5. The strap is 0.20 um wide and ends 0.16 um short of each cell side. The block has two bias ports, with cells of both paths side by side.
     - Routed LVS of the block (signoff routed) with ``VBN_CLK`` and ``VBN_DATA``
     - The strap is set in the template of issue 2, and pd_dlys_1 draws it 0.16 um short of each side (test ``test_vbn_strap_on_metal3_short_of_the_sides``; signoff's lef check passes on commit 64c20ea). The block of ``block/`` abuts a clock and a data delay cell in four rows, and signoff's routed check passes it in the CI run of commit 7e43db6. The fault ``strap_full_width`` runs the strap to both edges, and the routed LVS then finds ``VBN_CLK`` and ``VBN_DATA`` shorted.
   * - 3
     - A candidate with moved sizes fails LVS against a fixed hand-written schematic, and parallel extractions can write one output.
     - high
     - Section 9. Each candidate's schematic is written from its sizes file, and each evaluation has its own ``-D`` values and ``--to`` folder.
     - Loop test in which a moved candidate passes LVS, and two parallel evaluations with different sizes give different netlists
     - Built in issue 7. Each evaluation writes its sizes file, layout, LEF and schematic into its own folder and runs signoff's drc check and ``signoff extract`` through ``signoff/sizing.toml`` with ``-D candidate=FOLDER``. ``test_loop_built.py`` draws a candidate with 0.55 um slow NMOS and three rsil bars in series for each stage, which passes drc and LVS, and two candidates extracted in parallel threads (0.55 and 0.45 um) whose netlists differ and hold their own widths.
   * - 4
     - OpenROAD buffers the ``VBN`` input by default and the routed LVS compares against the netlist that holds the buffer, so a buffered bias path passes. The first block also stops at tie repair with no tie cell.
     - high
     - Section 5. ``DONT_BUFFER_PORTS = 1`` and ``SKIP_REPAIR_TIE_FANOUT = 1`` are set, the bias nets are dont_touch, and the project checks the routed bias nets.
     - Bias-net check on the routed database, with a buffer-inserted case that must fail
     - ``make bias`` (``plumbdelay.block.bias_nets``) passes on the routed block in the CI run of commit 7e43db6. A built test inserts two inverters on ``VBN_CLK`` in a copy of the database and the check fails, and the fault ``bias_buffered``, which the routed LVS passes, is refused by it. The flow settings are in the plumb-delay delay-path block, section 3.
   * - 5
     - The pair bench loaded stage two with pd_inv_4, which may not be drawn before the first block routes. The unequal load leaves a (kf - kr) x 8.3 fF term of 2 to 5 ps at ss.
     - high
     - Section 7.2. The pair is measured inside a chain of four equal cells driven by pd_inv_1, at 0.1 ps resolution, and the 2 ps figure comes only from the bench.
     - Benches ``pair_dlys`` and ``pair_dlyl`` at tt and ss, and a hand calculation of the pair delay in the tests
     - Built in issues 12 and 13 for pd_dlys_1. ``pair_dlys`` runs in every signoff run since pd_dlys_1 was drawn, and its pair mismatch is 0.002 ps at tt and 0.000 ps at ss on the extracted D3n (row ``pair_match_dlys``, run on commit 64c20ea), against 0.11 and 1.01 ps for the first pd_dlys_1 (commit 58693ad). The hand calculation in ``test_delay_pair_hand.py`` is of the mirror-starved stage and runs on the first pd_dlys_1's schematic, where it gave 231.9 ps against the bench's 266.8 ps extracted at tt (13% low, within its 25% bound); it does not apply to D3n. ``pair_dlyl`` comes with pd_dlyl_1 and stands in ``signoff/pending``. Case 9.1 adds the loaded bench ``pair_load_dlys``.
   * - 6
     - An rsil comb is at most about 1.4 squares (11 ohm) against 1/gm of about 2.5 kohm, so gm x R is at most about 0.006 and the comb barely degenerates.
     - high
     - Section 8.1. The delay cells report gm x R, and the datasheet states how much the comb changes delay and VDD sensitivity. The comb requirement stands.
     - ``sens_CELL`` prints gm x R, and the full loop run reports the effect of the comb
     - ``sens_dlys`` prints ``gm_r`` since issue 13: 0.0051 at tt and 0.0044 at ss on the extracted D3n (run on commit 64c20ea), 0.0018 and 0.0015 on the first pd_dlys_1 (commit 58693ad), checked against gm from the operating point times the resistor's V/I in ``test_delay_figures.py``. The full loop run (``runs/loop/pd_dlys_1.csv``, commit 1060826) drew three 0.5 x 0.5 um bars in series for each stage in one candidate, 73.5 ohm by the comb model against 24.5 ohm: gm R rose to 0.015 at tt and the VDD sensitivity moved by 0.005 %/% at tt and 0.007 %/% at ss, for 4.1 ps of delay and 19.35 um2; the loop kept the single bar (datasheet, section 4.8).
   * - 7
     - The 5% comparison leaves out the rsil end resistance (0.64 to 2.6 times the body), contacts and Metal1. A 1% acceptance on a 6.56-square L-bend bounds the corner value only to about 12%.
     - high
     - Section 8. The model carries the head term (2 x 4.5 ohm um over the contacted edge length), and the solver applies it on contact edges or meshes the finger poly. The solver is accepted on the corner value itself within 1%.
     - Solver acceptance tests, one comparison with the rsil bar of ngspice, and fault ``corner_term_dropped``
     - Built in issue 6. ``model.resistance`` adds the head term over each electrode's contacted film edge, the contacts and the Metal1 fingers in series with the film. The solver holds the film's electrode edges at fixed potentials and compares film squares only, so the head term and width bias are held by a comparison with the kit's rsil in ngspice at tt instead (two bars, within 1%). The solver's square corner is 1.7898 squares against the exact 1.7898, and the bench ``comb_sweep`` reads a largest model error of 2.502% (row ``comb_model_error``). The fault ``corner_term_dropped`` is caught by that row at 148.9%. The plumb-delay comb study, sections 2 to 6.
   * - 8
     - Twelve row cells give 576 abutment junctions, above the 500 of signoff, and characterisation is about 2,000 transients against the 60 minute CI limit.
     - medium
     - Section 11. Each stage has a budget measured from the first four cells, and characterisation runs one ngspice process per cell and corner.
     - ``runs/ci_time.csv`` at each landing
     - ``runs/ci_time.csv`` holds the CI run of a fresh clone of commit 52c224e on 2 cores with four cells, 7 min 30 s in all, with 51.6 s of abutment over 36 junctions and 62.9 s for ``make lib``. Characterisation takes 59.6 s on 2 cores, 98 transients for each cell and corner and one more for the bias pin, and pd_dlys_1's 52 s process sets the pace. Scaled to 576 junctions and 12 cells, abutment is estimated at 826 s, characterisation at 138 s and CI at about 22 minutes. The estimate does not tell how signoff treats more than 500 junctions.
   * - 9
     - Forward back-gate bias at 125 C can forward-bias the junction between the isolated p-well and the source.
     - medium
     - Section 7.2. The forward end of the trim span keeps the body current under 1 uA per cell at ss.
     - ``sens_CELL`` prints the body current at the forward end
     - Built in issue 13. The forward end of D3n is 0.55 V, and ``sens_dlys`` reads 0.800 uA of body current at ss on the extracted pd_dlys_1 (row ``body_current_dlys``, at most 1 uA, run on commit 64c20ea); the first pd_dlys_1 read 0.318 uA at 0.5 V (commit 58693ad).
   * - 10
     - The straight-bar fallback cannot reach comb values. A bar needs 0.5 um of RES length, so R x w is at least 12.5 ohm um, and only 17 of 294 sweep points can be matched within 5 um.
     - high
     - Section 8.4. The degeneration target is sized first from gm at the starved current, and the comb and its bar equivalent are both checked against it. Where neither fits, the cell is listed and no equivalent is claimed.
     - Table of reachable targets in the comb study, and ``cells/paths.csv``
     - Built in issue 6. With contacts, heads and Metal1 the 128 combs of the sweep are 0.76 to 5.80 ohm, and 37 of them could be matched by a bar of at most 5 um. Magic reads no comb with usable sizes, so pd_dlys_1 keeps three 0.5 x 0.5 um bars and no equivalent is claimed. ``cells/paths.csv`` says so. The plumb-delay comb study, sections 7 and 8.
   * - 11
     - The loop cost fails at its limits. A start mismatch near 0 rejects a far better candidate, a start of 0 or a failed measure makes every cost inf or NaN, and a trim bound at tt alone lets a winner fail ``trim_range`` at ss.
     - medium
     - Section 9. Mismatch is normalised by the 2 ps limit, a non-finite cost, failed measure or unconverged run makes a candidate infeasible with its reason, and the trim bound holds at tt and ss.
     - Loop tests for a zero start mismatch, a NaN figure and a failed measure, the full run's log, and fault ``loop_keeps_worst``
     - Built in issue 7. Mismatch enters the cost as a share of its 2 ps limit, so a start of 0 ps normalises (``test_start_with_zero_mismatch_still_normalises``); a start whose normalising term is 0 stops the loop. A figure that is not finite, a failed measure, a short trim at tt or at ss, and a tt pair delay outside the band make a candidate one that cannot be judged, with its reason in the log (``test_loop.py``). The fault ``loop_keeps_worst`` is caught by ``test_loop.py``.

3 Later review
==============

Case 9.1 of the later review concerns the 2 ps rise/fall row. Inside a chain
of equal cells the pair's rise delay is the fall of one stage plus the rise of
the next, and its fall delay is the same two terms in the other order. The
row therefore reads near zero even for a stage that falls in 100 ps and rises
in 20 ps. In use the last cell drives a different load. At 100 uA of starved
current a fall costs 6 ps/fF and a 300 uA PMOS rise costs 2 ps/fF, so 3 fF
more on the last cell than on the inner node gives 12 ps of mismatch. The
review suggested keeping the row and adding a required 2 ps bench for a pair
with a real driver and stated ranges of load and slew, at tt and ss and
across the trim span, for use in the loop.

The entry for the case is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Entry
   * - Case
     - The chain row cancels by construction and passes for a lopsided delay cell.
   * - Standing
     - The case holds. pd_dlys_1 is not drawn yet, so a schematic stand-in of one starved stage (its falling edge 2.3 times slower than its rising edge) was simulated at tt. Inside the chain its pair mismatch is 0.58 ps. With 1, 3 and 10 fF more on the pair's output it is 2.96, 10.3 and 37.7 ps (3.9 ps/fF, against 4.1 ps/fF by hand). The run is reported in ``runs/study_loaded_pair.md``.
   * - Fix in the design
     - The chain row stays. The configuration adds the rows ``loaded_match_dlys`` and ``loaded_match_dlyl`` (figure ``loaded_mismatch_ps`` of the benches ``pair_load_dlys`` and ``pair_load_dlyl``, at most 2 ps). Each bench drives a pair with pd_inv_1 and loads its output from 1 to 10 fF, over the input slews and the trim span, at tt and ss. The rule is written into the delay cells' section of the datasheet, and the sizing loop is to use the loaded figure.
   * - Status
     - Built for pd_dlys_1 in issues 12 and 13. ``loaded_match_dlys`` reads 1.87 ps at tt and 1.84 ps at ss on the extracted D3n (run on commit 64c20ea), and read 1.88 and 0.99 ps on the first pd_dlys_1 (commit 58693ad). ``loaded_match_dlyl`` stands on the pending list until pd_dlyl_1 is drawn.

4 Review of the delay-cell topology
===================================

The second review led to a change of the delay cell's topology and to seven
findings on the changed plan, entered below. Finding 18 concerns the comb
corner rows. The schematic figures quoted are those of the topology study
(tt and ss) in its report, sections 2 and 3, run on commit 24294df.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 12
     - One bare starved stage per cell misses the driven-and-loaded 2 ps row by far, because its rise and fall react differently to the input edge and to the load.
     - high
     - Section 7.1. One starved stage in an inverting cell, even buffering, a pin driver fed from an un-starved node, and a rise limited by a device that tracks the starving NMOS. The topology is chosen by the project's own schematic study before layout.
     - The topology study's tables at tt and ss, then bench ``pair_load_dlys`` on the extracted netlist
     - Study built. The bare stage (A) reads 140.6 ps at tt and 331.7 ps at ss. The chosen topology E3 (pd_dlys_1, variant E3.10) reads 1.28 ps at tt and 0.73 ps at ss in schematic, and 1.88 ps at tt and 0.99 ps at ss on the extracted netlist (``pair_load_dlys``, run on commit 58693ad).
   * - 13
     - The isolated well's 0.75 um margin fails abutment across the VSS rail, where NBL.c and NW.b1 apply between two delay cells of mirrored rows.
     - high
     - Sections 2 and 3. Margins set by the different-net rules, the cell re-based to about 21 to 25 sites, the empty isolation run through DRC and abutment before sizing.
     - DRC and abutment of the empty isolation beside every row cell in every flip, then signoff drc and abutment on pd_dlys_1
     - Built in issue 13. The empty isolation with nBuLay 1.60 um and NWell 0.90 um above the VSS edge passed DRC and abutment beside every row cell in every flip (``runs/isolation_drc.md``, commit 1b81dac). The first pd_dlys_1 passed signoff's drc and abutment on commit 58693ad at 64 sites, because its long-gate sizes needed a tall PMOS well beside the isolated one. The redrawn D3n passes on commit 64c20ea at 34 sites, with only its three slow NMOS in the isolated well.
   * - 14
     - An X1 pin driver drifts apart in rise and fall between tt and ss and misses 2 ps at 10 fF, and a pin driver fed from the starved node loses its sharp input edge.
     - high
     - Section 7.1. The pin driver is fed from the first output inverter, never from the starved node, and is sized for a small rise-minus-fall slope at both corners.
     - The load term (10 fF less 0 fF) of ``pair_load_dlys`` at tt and ss
     - Study built. The first pd_dlys_1's pin inverter was 1.6/2.8 um, and its load term +1.15 ps at tt and +1.19 ps at ss in schematic (0.12 ps/fF), and +0.83 ps at tt and +0.54 ps at ss on the extracted netlist (run on commit 58693ad). D3n's pin inverter is 1.4/2.3 um, and its load term is +1.10 ps at tt and +0.55 ps at ss extracted (run on commit 64c20ea).
   * - 15
     - The loop's weighted sum can keep a candidate above 2 ps over one below it.
     - medium
     - Section 9. Mismatch is a constraint first, and the weighted sum ranks only within each side.
     - Loop test with the two candidates presented in both orders
     - Built in issue 7. P at 1.9 ps and Q at 2.4 ps with better terms are ranked in both orders, and P wins (``test_meeting_mismatch_beats_a_better_weighted_sum``).
   * - 16
     - The driven-and-loaded bench can push CI past 60 minutes at a 0.1 ps step.
     - medium
     - Section 7.2. Crossings are interpolated at a 1 ps maximum step, checked once against 0.1 ps. Section 9. One evaluation is timed before the loop's CI count is fixed.
     - The study's step check, and ``runs/ci_time.csv`` once the bench runs in signoff
     - Step check built. On pd_dlys_1 at tt no pair delay of ``pair_load_dlys`` moved by more than 0.023 ps (schematic) and 0.015 ps (extracted) between the 1 ps and the 0.1 ps step. On the extracted netlist one run of the bench took 102 s at tt and 106 s at ss within a whole signoff run on 8 cores, and 882 s at 0.1 ps (``runs/ci_time.csv``).
   * - 17
     - The landed pd_inv_1 (2.16/2.16 um) fails the sizing rule, and "equal drive" gives no target for pd_inv_4.
     - low
     - Section 3. pd_inv_1 is resized before the delay benches run, and each inverter's input capacitance is held to the kit inverter of equal drive.
     - The kit comparison bench at tt and ss
     - Built in issue 11 (commit c4ed27b). pd_inv_1 is 1.26/2.30 um, with FO4 rise and fall 3.3% apart at tt and an input capacitance 0.975 of sg13g2_inv_2's. pd_inv_4's comparison comes with its layout.
   * - 18
     - The locked corner rows presumed the comb paper's network values. As the parallel element of the paper's own model a square corner is exactly 1/(1 - 2 ln2 / pi) = 1.790 squares, and 2.266 only against a centre-line reference, so a correct solver and model would fail the square row.
     - high
     - Section 8.3 and the lock. The square row is held to 1% of the exact value (1.772 to 1.808), the chamfered row to the paper's EM band for its chamfered combs (1.89 to 2.00), and the study reports both readings.
     - Bench ``comb_corner``, the solver's acceptance tests
     - Built in issue 6. The solver gives 1.7898 squares for the square corner and 1.9277 for the chamfered one with an open 0.6 S cut. signoff takes no figure from the bench ``comb_corner``, whose command reads no netlist, so both rows stand in ``signoff/pending`` and ``make comb`` holds the values to them in CI. The plumb-delay comb study, section 3.

5 Review of delay-cell memory and supply sensitivity
====================================================

Schematic probes at the third review found that the first pd_dlys_1 meets its
mismatch and trim rows by charge sharing, remembers edges for about 1.5 ns and
follows VDD more than the kit's plain delay gates. The lock gained the rows
``pattern_spread_CELL`` (at most 2 ps) and ``supply_sens_CELL`` (at most
2.0 %/% either way) for both delay cells, and the findings on the changed
plan are entered below. On the extracted first pd_dlys_1 the VDD
sensitivity was -2.50 %/% at tt and -2.79 %/% at ss (run on commit 58693ad).
The memory study (issue 18, ``runs/study_memory.md``) chose the degenerated
stage D3n, and pd_dlys_1 is now drawn to it. On its extracted netlist the VDD
sensitivity is -1.75 %/% at tt and -1.96 %/% at ss and the pattern spread
0.0004 ps and 0.071 ps, and every row of section 7.2 is met at both corners
(run on commit 64c20ea).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 19
     - Ranking every miss by one sum of excesses trades the mismatch and trim rows for the new ones. The start point E3.10 sums 35.8, while E3.11 sums 22.8 and misses both mismatch rows at ss, so the loop would keep E3.11.
     - high
     - Section 9. Two tiers: mismatch and trim (a short trim counts as a miss) first, then pattern and supply excesses, each divided by its limit. The loop never writes a winner that misses a row that its start point meets.
     - Loop tests with the three candidates in both orders
     - Built in issue 7, with the issue's rule that a short trim makes a candidate one that cannot be judged. E3.10's figures beat E3.11's in both orders (``test_first_tier_beats_second_tier_excess``). Since the loop repairs of the sixth review the start is a floor for rows, not for figures (finding 34): a candidate that misses a row at a corner where the start meets it ranks after the start (``test_losing_a_met_row_ranks_after_the_start``).
   * - 20
     - The fourth edge of a train is not its worst. At ss with 620 ps spacing edge 2 shifts by -31.3 ps and edge 4 by -21.8 ps, so reading edge 4 misses 9.5 ps.
     - high
     - Section 7.2. Every edge from the second to the fourth is read, and the worst is taken.
     - ``pattern_dlys`` prints each edge's shift, and a reduction test with the worst on edge 2 and on edge 4
     - Built in issue 18. ``pattern_dlys`` reads edges 2 to 4 of trains that start low and high, prints each edge's shift (``shift_*_ps``), and ``plumbdelay.delay.pattern`` takes the worst; ``test_delay_pattern.py`` puts the worst on edge 2 and on edge 4 and on unequal edges in both orders. On the extracted first pd_dlys_1 at ss, edge 2 of the 1.5 spacing train shifts by -92.1 ps and edge 4 by -52.1 ps (``signoff sim`` on commit c49d377).
   * - 21
     - Spacings scaled to each corner's own delay skip the spacings that hurt at ss, where a 378 ps train shifts edge 2 by -67.4 ps against -31.3 ps at 620 ps.
     - medium
     - Section 7.2 and the lock. Spacings are set in ps from the cell's tt pair delay and used at every corner, and a swallowed or missing edge fails the row.
     - ``pattern_dlys`` at tt and ss with the same spacings
     - Built in issue 18. The spacings are 1.5, 2, 3 and 6 times ``pair_delay_tt_ps`` of the cell's sizes file (267 ps for the first pd_dlys_1, 550 ps for D3n), the same ps at every corner (``test_deck_spacings_in_ps_at_every_corner``). Edges are measured by their count, so a swallowed edge leaves a measure without a crossing and voids the run, and the reduction fails on a missing or non-positive delay (``test_missing_edge_fails``, ``test_log_without_edge_fails``).
   * - 22
     - The pattern bench's run time is not in the CI budget. Five chains over up to 19.6 ns at ss are estimated at 70 to 140 s a corner for pd_dlys_1, and six loop evaluations could add 6 to 15 minutes on 2 cores.
     - medium
     - Section 9. One evaluation is timed with the pattern bench before the CI evaluation count is fixed, only edges 2 to 4 are read, and lone edges come from chains that start from rest.
     - ``runs/ci_time.csv``
     - The bench's part is built in issue 18: ten chains, edges 2 to 4 read, and the lone edges from chains that start from rest. Its run time on the extracted netlist is in ``runs/ci_time.csv`` (``pattern_dlys_extracted_tt`` and ``_ss``). The loop's evaluation, pattern bench included, took 308 s on two cores, and the six evaluations of ``make loop-short`` took 1847 s of the CI run of commit 2dd3921. Since the sixth review ``make loop-short`` evaluates the start alone (finding 38, ``runs/ci_time.csv``).
   * - 23
     - The loop cost dropped the back-gate sensitivity, so two candidates that differ only in ``vbn_sens_ps`` would tie.
     - medium
     - Section 9. The back-gate sensitivity is back in the weighted sum, and the trim range stays a first-tier row.
     - Loop test with the two candidates in both orders
     - Built in issue 7. Candidates at 0.5 and 1.0 ps per 10 mV are ranked in both orders, and the smaller wins (``test_back_gate_sensitivity_breaks_a_tie``).

6 Review of matched paths in the block
======================================

At the fourth review the routed block held its clock path 11.7 ps (tt) and
18.2 ps (ss) slower than its data path with equal bias, in OpenSTA with
OpenRCX parasitics. The lock gained the rows ``block_skew`` and
``block_crosstalk`` (each at most 2 ps), and the findings on the changed plan
are entered below. Both rows stand in ``signoff/pending`` until the bench
``block_skew`` is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 24
     - A 2% agreement on path delay cannot catch an error as large as the 2 ps row. A bench that halves a 14 ps skew moves one path by 1.1%.
     - high
     - Section 7.3. The signed clock-minus-data difference of each edge must also agree with OpenSTA within 1 ps or 25%, compared on the faulted block of ``path_unmirrored``.
     - The second-calculation test on the faulted block
     - Issue 31, not built yet.
   * - 25
     - Catching ``path_unmirrored`` depends on the sign of the clean skew. A move worth 0.8 fF against a clean block 1.5 ps slower on the clock side reads 0.3 to 0.7 ps and passes.
     - medium
     - Section 7.3. The move's own shift exceeds 4 ps at tt (at least 1.8 fF), and the bench prints signed differences beside ``skew_ps``.
     - signoff faults, ``path_unmirrored`` failing ``spec:block_skew``
     - Issue 31, not built yet. ``fault:path_unmirrored`` stands in ``signoff/pending``.
   * - 26
     - The row cannot see coupling between the paths. A data edge opposite to the clock edge slowed the clock path by 19.7 ps at tt and 30.5 ps at ss.
     - medium
     - Section 7.3. Coupling is kept in the wires file, the bench also drives the inputs in opposite directions, and the row ``block_crosstalk`` holds the change to 2 ps.
     - Bench ``block_skew``, figure ``crosstalk_ps``
     - Issue 31, not built yet.
   * - 27
     - The mirror is not a symmetry of the supply grid or the ports. With the axis at 36.48 um the Metal4 straps fall 3.84 um from their mirror images, and the IO placer put the two bias ports on different edges.
     - medium
     - Section 7.3. The axis lies on a strap centre, the columns are shifted to put it there, ``delay_line.tcl`` stops when no such place exists, and the ports are placed as mirror images.
     - The placement script's own test; ``block_skew`` on the routed block
     - Issue 31, not built yet.
   * - 28
     - The fault's build can leave the clean wires file in place, and the flow's final report skips the SPEF silently when no RCX rules are set.
     - low
     - Section 7.3. The SPEF and the wires file are outputs of the block rule, removed with its work folder, and a missing SPEF stops the rule.
     - signoff faults, ``path_unmirrored`` built by ``make block``
     - Issue 31, not built yet.

7 Review of the next three work items
=====================================

The fifth review read the drafts of the matched-paths, pd_dlyl_1 and logic
cell items, and its findings are entered below. The same review drew 30
single edits (seed 20261223) over the delay study, the comb geometry, solver
and model, the stacked-abutment check and the Liberty reader on commit
11f10da. The unit tests killed 22. One survivor is equivalent (an electrode
probe at a quarter instead of half a grid step, where electrode ends lie on
grid points), and the other seven each got a test in issue 30.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 29
     - Re-sizing pd_inv_1 for its own FO4 balance breaks pd_dlys_1's loaded match, because pd_inv_1 drives every pair bench. The smallest split that meets a 5% balance (1.34 / 2.22 um) gives 2.53 / 3.29 ps at tt / ss.
     - high
     - pd_inv_1 is re-sized only together with a re-tune of pd_dlys_1 that keeps its rows, and the loaded pair is also reported with pd_inv_4 and sg13g2_inv_2 as drivers.
     - ``pair_load_dlys`` in the whole signoff run; the stretch rows of the other drivers
     - Issues 33 and 34, not built yet. pd_inv_1 keeps 1.26 / 2.30 um.
   * - 30
     - The driven-input FO4 balance depends on the driver's load. With 1, 2 or 4 cells on an sg13g2_inv_2 driver, pd_inv_1 reads 0.974, 0.909 and 0.849.
     - medium
     - Architecture section 3. The balance row is defined on the customary FO4 chain, with the kit cell on the same chain beside it.
     - The kit comparison bench's chain, named in its title line
     - Issue 33, not built yet.
   * - 31
     - The deck generator fixes the half period at 2 ns, so no pd_dlyl_1 that meets the twice-delay row can be measured at ss.
     - medium
     - The pd_dlyl_1 item derives every deck's half period and stop time from the cell's ``pair_delay_tt_ps``, and its candidates reach twice D3n's delay.
     - A deck-generator test; the study's table for pd_dlyl_1
     - Issue 32, not built yet.
   * - 32
     - An axis on a multiple of the Metal4 half pitch can map VDD straps onto VSS straps.
     - medium
     - Architecture section 7.3. The axis lies on a strap centre, and the placement test checks that every supply via has its mirror image.
     - The placement script's own test; ``block_skew`` on the routed block
     - Issue 31, not built yet.
   * - 33
     - CI would pass 60 minutes on 2 cores once pd_dlyl_1, eight row cells, the block fault and a six-evaluation loop are in.
     - medium
     - Each item records its stage times and keeps the 2-core sum under 50 minutes. The unit tests run over the cores, long benches split their points over two processes a corner, and the loop's CI evaluation count is set from the minutes left.
     - ``runs/ci_time.csv`` after each item
     - Unit tests over the cores built in issue 30 (pytest-xdist, one worker a core, each test file on one worker; stage times in ``runs/ci_time.csv``). The loop's count is built in issue 7: without it the CI run of commit 2dd3921 sums 821.7 s, which left room for seven evaluations of 308 s, and six run, so the stage sum is 2668.7 s and 331 s remain. The split benches come with issue 32. The sixth review replaced the 50-minute sum by 28 minutes at a reference bench time (finding 38), and ``make loop-short`` now evaluates the start alone.

8 Review of the loop's ranking and the next items
=================================================

At the sixth review the sizing loop's full run was found to have kept its
start, because a candidate worse than the start on any figure as printed
ranked after it. Architecture sections 9 and 11 were changed, and the
findings on the changed plan and the items queued after it are entered
below. Finding 40 came after the review, from a run of the loop from a
detuned start. The same review drew 30 single edits (seed 20261224) over the
loop and comb code, and the unit tests killed 15. The loop repairs gave each
of the other 15 a test, checked to fail on an edit of the same kind (the
draw itself was not run again).

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 15

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Status
   * - 34
     - A floor on every figure freezes the loop. In the full run on pd_dlys_1, 28 judged candidates met every row and evaluation 5 had a weighted sum of 4.879 against the start's 4.937, but its loaded mismatch read 1.88 / 1.88 ps against 1.87 / 1.84 ps, so it ranked after the start.
     - high
     - Architecture section 9. The start is a floor for rows, not for figures. A candidate that misses a row that the start meets ranks after it, and inside met rows figures trade in the weighted sum.
     - Ranking tests in both orders; the committed log judged again
     - Built in the loop repairs. A row is lost where the start meets it at a corner and the candidate misses it there (``test_losing_a_met_row_ranks_after_the_start``, ``test_rows_missed_by_the_start_set_no_floor``), and evaluation 5's case, 0.01 to 0.04 ps worse inside the row and 3.3% less energy, ranks before the start in both orders (``test_figures_trade_inside_met_rows``). The committed log judged again has 28 candidates that meet every row. With finding 40's terms evaluation 28 ranks first and evaluation 5 next (``test_committed_full_run_judged_again``), and the plumb-delay datasheet, section 4.8, compares evaluation 28 with the start. The full run is not yet made again with the repaired loop, so pd_dlys_1 keeps the start's sizes.
   * - 35
     - Insetting the nBuLay band under VDD to clear same-row gaps brings back the mirrored-row failure. With a 0.75 um inset, a copy mirrored across VDD 31 sites over leaves its band 0.06 um from the first copy's, under NBL.b's 1.50 um.
     - high
     - Placement item. The cell must pass same-row gaps of 0 to 5 sites and mirrored rows at every offset out to its width plus 5 sites, judged by the kit's DRC over those placements.
     - ``tests/test_gap_rows.py`` and ``make stacked`` out to diagonal neighbours
     - Placement repairs, not built yet. ``drc:gap_rows`` stands in ``signoff/pending``.
   * - 36
     - CI routed the block with every row cell before building those cells, so a later cell's failure would stop CI before the central block is judged.
     - medium
     - Architecture section 11. A central block with the central cells alone comes before the remaining cells, and a full block with every row cell after them.
     - Stage order in ``.ci/run`` and ``runs/ci_time.csv``
     - Not built yet. Every cell built so far is a central cell, so today's block is the central block, and the full block comes with the first later row cell.
   * - 37
     - An ff corner makes every locked row binding at ff, and a locked file cannot be mended.
     - medium
     - The fast corner waits until CI has room. When it comes, the delay-pair rows name tt and ss.
     - The views item no longer adds ff
     - No ff corner is in the lock, the configuration or the characterisation.
   * - 38
     - The 50-minute stage budget breaks before the twelfth cell, and a quiet clean 2-core run on another machine of the same kind took 78 minutes against 44.5, every stage about 1.8 times slower.
     - high
     - Architecture section 11. An allowance for each queued item at a reference bench time (``pair_load_dlys`` at tt, extracted, 102 s), a sum under 28 minutes at that reference, and the short loop cut to one evaluation.
     - ``runs/ci_time.csv`` after each item, with its reference bench
     - Built in the loop repairs for their part. ``make loop-short`` evaluates the start alone, and ``runs/ci_time.csv`` records the stage times of a clean 2-core CI run beside the reference bench on the same machine: 1408.7 s for commit 8fda2ba against a reference of 139.8 s, which is 1027.8 s at 102 s. ``make comb-extract`` would have added 53.6 s and taken the sum past 20 minutes at the reference, so it stays out of CI.
   * - 39
     - A delay-matched xschem testbench does not check a symbol's pin order. With VBN at 0 V a symbol that swaps VBN and VSS gives the same delay, and an AOI21 with A2 and B1 swapped simulates a different function unnoticed.
     - medium
     - Views item. Every symbol is netlisted with each pin on a net of its own name and compared with the ``.subckt`` line, and the testbenches run on the extracted netlist at VBN 0 V and -0.4 V.
     - The symbol pin-order test; the xschem testbenches in CI
     - Views item, not built yet.
   * - 40
     - The weighted sum rewards a shorter delay. A run from a detuned start met every row and also moved the tt pair delay from 528 to 516 ps inside the band, because energy and back-gate sensitivity entered the sum as absolute values.
     - medium
     - Architecture section 9. Energy and back-gate sensitivity enter the sum per unit of the candidate's own pair delay.
     - Equal-delay ranking tests in the loop repairs
     - Built in the loop repairs. Both terms are taken per ps of the pair delay at each corner. A candidate whose delay, energy and VBN sensitivity all scale together scores the start's sum (``test_a_shorter_delay_alone_buys_nothing``), 516 ps with 2% less energy ranks after the start in both orders (``test_less_energy_by_a_shorter_delay_loses_to_the_start``), and the terms are checked by hand at unequal corner delays (``test_energy_per_ps_by_hand``).
   * - 41
     - ``sens_dlys`` read the VDD sensitivity at VBN = 0 only; at ss and -0.4 V pd_dlys_1 read -2.064 %/%.
     - medium
     - Bench at three trim points, worst reported; stage sizes and track order changed.
     - ``sens_dlys``, ``test_delay_sens.py``
     - Built: -1.973 %/% worst, commit 96beee3.
