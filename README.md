<!-- ---------------------------------------------------------------------------
  README.md   plumb-delay standard cells for IHP SG13G2
---------------------------------------------------------------------------- -->

# plumb-delay

plumb-delay is a standard-cell library for IHP SG13G2 and the Python loop that
sizes, draws, extracts and simulates its cells. It serves the matched clock and
data delay paths of an optical-link transmitter. The cells sit on a 6.72 um
row template (16 tracks of 0.42 um, a 0.48 um site, 0.62 um Metal1 rails
centred on the cell edges, Metal2 signal pins on 0.48 um vertical tracks).

## 1 Set-up

The library needs KLayout, Magic, Netgen, ngspice, OpenROAD with OpenSTA,
GNU Make 4.3 or later, Python 3.11 and the sign-off command `signoff` on the
path, and OpenROAD flow scripts in `FLOW_HOME`. `PDK_ROOT` must
name the folder that contains the kit's `ihp-sg13g2` folder (here
`/opt/pdk`, so that the models are in
`/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models`). The variable `PDK` is not
read, because it may name another kit. A fresh clone needs only the two
commands below.

```
make signoff      # build the library and run signoff on it
make test         # unit tests, then build the cells and their views
```

Both create `.venv` with the packages pinned in `requirements.lock` when it
is missing or older than the lock. Python 3.11 is taken from pyenv's versions
folder or the path, and `make PYTHON311=/path/to/python3.11` names another.

`make test` runs the unit tests, spread over the machine's cores by
pytest-xdist (one worker a core, each test file on one worker, `make unit
JOBS=1` for a serial run), builds the cells and their LEF, extracts the
cells, `sg13g2_inv_2` and `sg13g2_dlygate4sd1_1` with `signoff extract`,
characterises the cells into Liberty and timed Verilog (`make lib`), places
and routes the delay-path block (`make block`), runs the tests that simulate
the extracted netlists, checks the block's bias nets (`make bias`) and runs
the kit's DRC on delay cells in mirrored rows (`make stacked`), checks the
comb corner values (`make comb`) and runs the sizing loop on its start alone
(`make loop-short`). Only a
`signoff run` whose last line reads `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which CI prints after every run.

## 2 Figures from a built cell

A figure is taken from the netlist that `signoff extract` writes, because
signoff simulates that netlist and other extractions differ by more than its
tolerance. The commands below build the cells, extract them and the kit's
sg13g2_inv_2 and sg13g2_dlygate4sd1_1 into `build/extracted/`, and run the kit
comparison bench at tt.

```
make extract
signoff sim signoff/plumb.toml kit_compare --corner tt
```

The project's own runner (`plumbdelay.bench.run`) runs the same deck on given
netlists at a corner of `signoff/plumb.limits.toml` and returns its figures. A
deck instantiates cells by name and port order. The port order of a project
cell is that of its schematic, A Y VDD VSS for pd_inv_1. Kit cells keep the
kit's order, Y A VDD VSS for sg13g2_inv_2 and X A VDD VSS for
sg13g2_dlygate4sd1_1.

## 3 Cells

The cells built so far are listed below. `cells/paths.csv` records which path
drew each cell and why.

| cell      | function               | ports           | width    |
|-----------|------------------------|-----------------|----------|
| pd_inv_1  | Y = !A                 | A Y VDD VSS     | 3 sites  |
| pd_dlys_1 | Y = !A, short delay    | A Y VBN VDD VSS | 34 sites |
| pd_tap_1  | well and substrate tap | VDD VSS         | 2 sites  |
| pd_fill_1 | filler                 | VDD VSS         | 1 site   |

pd_dlys_1 is drawn by `plumbdelay/cells/delaycell.py` from
`cells/pd_dlys_1.toml`, the same sizes file that its schematic follows. Its
isolated NMOS sit in an nBuLay with an NWell and ntap ring on VDD and a ptap
ring on `VBN`, which reaches the cell only on the Metal3 strap. The first
command below draws the isolation alone, with no device, and runs signoff's
drc and abutment on it beside the other row cells (`runs/isolation_drc.md`).
The second, part of `make test`, sets each delay cell over and under a copy
of itself across VDD and VSS at every site offset and flip, and runs the
kit's DRC on the pairs, because signoff's abutment check sets a cell over
itself at the same x only.

```
make isolation
make stacked
```

## 4 Delay-cell studies

The delay cell's topology was chosen by a schematic study. Each candidate is
a sizes file in `study/topology/` (or a variant of a sweep file there), and
`cells/pd_dlys_1.toml` holds the chosen sizes. The first command below writes
each candidate's netlist with the kit's devices, runs the `_dlys` decks at tt
and ss, one single-threaded ngspice process each over all cores, and writes
`runs/study_topology.md`. The second runs the memory study of
`study/memory/` (starved stages without edge memory, and the kit's
sg13g2_dlygate4sd1_1 and sg13g2_dlygate4sd3_1 read from the kit at run time)
and writes `runs/study_memory.md`; its chosen sizes are
`study/memory/chosen.toml`. Each takes about 30 minutes on 8 cores, and
neither is part of CI. Every sizes file gives its tt pair delay
(`pair_delay_tt_ps`), which sets the pattern bench's edge spacings.

```
make study
make memory
```

The `_dlys` decks are written by `python -m plumbdelay.delay.decks` (`make
decks`), which takes the forward end of the trim span and the tt pair delay
from the cell's sizes file; a study writes its own copies for each
candidate's kind. A test checks that the committed decks equal the
generator's output.

## 5 Liberty and Verilog

`make lib` characterises the cells from their `signoff extract` netlists at tt
and ss into `build/lib/plumb_tt.lib` and `build/lib/plumb_ss.lib`, one
single-threaded ngspice process for each cell and corner over all cores, and
writes timed Verilog models into `build/verilog/`. The grid, the cells' pins
and pd_dlys_1's bias are in `cells/library.toml`, and the method is section 2
of the plumb-delay characterisation. After a change to a cell, copy both folders into
`lib/` and `verilog/` and commit them, because signoff's rebuilt check holds
the committed copies to the built ones. Liberty is read back through the
liberty-parser package, which takes a missing semicolon after a simple
attribute as optional, as OpenSTA does.

```
make lib
cp build/lib/plumb_*.lib lib/ && cp build/verilog/*.v verilog/
```

## 6 Delay-path block

`make block` places and routes `block/plumb_block.v`, a clock and a data path
of pd_inv_1 and pd_dlys_1 with their own bias ports `VBN_CLK` and `VBN_DATA`,
through OpenROAD flow scripts with the platform overlay in `block/platform/`.
It reads the cells' GDS and LEF and the tt Liberty from `build/`, works in
`build/block/work/` and copies the final odb, GDS and DEF to `build/block/`,
where signoff's routed check reads them. `make bias` checks that each bias
net joins only its port and its own delay cells' `VBN` pins, and `make
picture` draws `doc/block.png`. The block and its settings are described in
the plumb-delay delay-path block.

```
make block
make bias
signoff run signoff/plumb.toml --only routed
```

## 7 Comb resistor

The plumb-delay comb study models an rsil comb resistor and checks the model
against a Laplace solver on the drawn outline (`plumbdelay/comb/`). signoff
runs the bench `comb_sweep`, which also compares the model on pd_dlys_1's
extracted rsil bars, and the fault `corner_term_dropped`. `make comb`, part of
`make test`, holds the solver's two corner values to their specification
rows, because signoff takes no figure from the bench `comb_corner` (see
`signoff/pending`). `make comb-extract` draws six test combs, reads them
through `signoff extract` and the kit's two DRC decks, and writes
`runs/comb_extract.md`. A violation of either deck on any comb fails it once
the report is written. It takes about a minute on two cores, which would take
CI past its budget, so it is not part of CI. The comb drawing's unit tests
stand in there: the contacts of every finger and spine, the kit's Cont
spacing between them on all six combs, and one contact row placed by hand.

```
.venv/bin/python -m plumbdelay.comb.sweep
make comb
make comb-extract
```

## 8 Sizing loop

`python -m plumbdelay.loop CELL --evaluations N --seed S` sizes a delay cell.
It moves the sizes that the `[loop]` table of `cells/CELL.toml` names, on
their grids, by a bounded pattern search with a fixed seed. Each evaluation
has its own folder under `build/loop/CELL/`, which holds its sizes file and
the layout, LEF and schematic written from it, signoff's drc check of the
layout among the library's other cells and `signoff extract` of it, both
through `signoff/sizing.toml` with `-D candidate=FOLDER`. The benches of
the cell then run on that netlist at tt and ss, one ngspice thread a run.
Each evaluation is appended to `runs/loop/CELL.csv` as it ends, with its
sizes, figures, rank and status, and prints one progress line. At the end
the log is written again in order with the winner marked, and the winner goes
to `cells/CELL.toml`; `--log` and `--winner` send them elsewhere.

A candidate that fails drc or LVS, whose run or measure fails, whose trim
range is short or whose tt pair delay leaves the band cannot be judged, and
the log gives its reason. A candidate that misses a specification row at a
corner where the start meets it ranks after the start, so the winner never
gives up a row that the start holds. Inside the rows that both meet, figures
trade in the weighted sum, where energy and back-gate sensitivity count per
ps of the candidate's own pair delay. The method is section 4.8 of the
plumb-delay datasheet.

`--resume LOG` continues a stopped run. The search runs again from the same
seed and start, every evaluation that the log holds is taken from it and
judged again without being simulated, and the rest run as before, so the
resumed run takes the same steps as one that never stopped. A log of another
cell, seed, batch or start is refused, and so is a log that leaves the
search.

```
make loop                                      # 60 evaluations on pd_dlys_1, writes runs/ and cells/
make loop LOOP_RESUME=runs/loop/pd_dlys_1.csv  # continues a stopped full run
make loop-short                                # the start alone, log and winner in build/loop/
```

## 9 Source tree

The folders are laid out as follows. Build output goes under `build/` and is
never committed.

| path          | contents                                                                         |
|---------------|----------------------------------------------------------------------------------|
| `plumbdelay/` | template, kit rules, generators, views, bench runner, delay-cell decks and study, sizing loop, bias-net check, comb model and solver |
| `cells/`      | per cell: schematic, sizes, functional Verilog; `paths.csv`, `library.toml`      |
| `lef/`        | committed LEF, compared with the rebuilt copy by signoff                         |
| `lib/`        | committed Liberty of tt and ss, compared with the rebuilt copy by signoff        |
| `verilog/`    | committed timed Verilog models, generated from `cells/` and the tt Liberty       |
| `block/`      | gate-level netlist, SDC and flow settings of the delay-path block; `platform/` overlay |
| `signoff/`    | `plumb.toml`, the locked `plumb.limits.toml`, `pending`, the loop's `sizing.toml` |
| `tests/`      | pytest suite, `cases/` for project inputs, `faults/` for planted-bug patches     |
| `benches/`    | ngspice decks with title lines; the `_dlys` decks are generated                  |
| `study/`      | sizes and sweep files of the delay-cell topology and memory studies; the isolation check |
| `doc/`        | datasheet, characterisation, delay-path block, comb study and design review      |
| `runs/`       | short reports and the loop's logs in `loop/`, each naming the command that made it |
