# unison-gates

unison-gates is a generated standard-cell library for IHP SG13G2. It holds the state-holding
cells that asynchronous and gated-clock blocks need and that sg13g2_stdcell does not ship:
C-elements, latches, a latch-based clock gate and a glitch-free clock mux, with the inverters,
taps and fillers a block needs beside them. Each cell is written as a production-rule set in
`cells/`. The generator checks the rules, writes a CDL netlist, draws the layout on the kit's own
row and writes the LEF abstract.

## Build and test

On a fresh machine these two commands set everything up:

```
make            # build the library from cells/ into build/
make test       # run the tests
```

`make` creates the virtual environment `.venv` from `tech/requirements.txt`, then writes for every
cell its CDL (`build/views/cdl/`), its GDS (`build/gds/`), its LEF (`build/views/lef/`) and the
report `reports/cells.md`, and characterises the cells with logic into one Liberty file for each
corner (`build/views/lib/`). `make test` also creates `.venv-lclayout` for LibreCell's lclayout.
A cell whose source says `layout none` gets its CDL and a "not drawn" row in the report, and stays
out of the layout, extraction and characterisation until a back end draws it; today that is the
clock gate ug_icg_1. The flow's steps are targets of their own:

| Target | Work |
|---|---|
| `make cells` | netlist, layout and LEF of every cell, or of the cells in `CELLS="ug_c2_1 ug_icg_1"` |
| `make layout CELL=ug_inv_1` | layout and LEF of one cell, from its CDL |
| `make characterise` | extract the cells with logic, characterise them with ngspice at the three locked corners and write `build/views/lib/ug_central_CORNER.lib` |
| `make lclayout CELL=ug_inv_1` | draw one cell with lclayout into `build/lclayout/gds/` |
| `make lclayout-study` | lclayout on every cell, signoff's drawn checks on the results, `reports/lclayout_study.md` |
| `make check-stability` | extract each drawn cell and run the switch-level stability check on its CDL and extracted netlist |
| `make verilog` | write each logic cell's Verilog model from the typical-corner Liberty |
| `make views` | copy `build/views/` to `views/`, which is what you commit |
| `make signoff` | `signoff run signoff/central.toml` |

You need `python3` (3.11 or later), GNU make, and `PDK_ROOT` naming the folder that holds
`ihp-sg13g2`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: the kit's DRC and LVS, abutment, extraction, LEF, models, specification rows, faults and rebuilt views |
| KLayout 0.30.12 (Python module `klayout`) | the dual-row layout back end and the LEF writer |
| OR-Tools 9.15 (Python module `ortools`, CP-SAT) | the dual-row back end's in-cell router |
| LibreCell's lclayout 0.0.18, with KLayout 0.30.12 | the second layout back end, in its own environment `.venv-lclayout` |
| ngspice | characterisation and the stability benches, through one runner, `unison/formats/ngspice.py` |

Every file format is read through one reader in `unison/formats/`: SPICE and CDL (`spice.py`),
Liberty (`liberty.py`), LEF macro sizes (`lef.py`) and the project's placed cells, the router's
input in the tests (`placed.py`). The Liberty reader is the project's own
parser and not LibreCell's liberty-parser, because it keeps the line of every group for error
messages, keeps repeated attributes so that a repeat can be refused, and needs nothing outside
the standard library, so the benches that signoff runs with the system `python3` can use it.

The dual-row back end routes a placed cell exactly: one CP-SAT model for all its nets on a grid
of GatPoly and Metal1 gives a routing or a proof that none exists on that grid. For each width, from
the least width of the best column orders, one site at a time, the answer is drawn, infeasible (the
log names the nets that cannot all be met) or undecided within the solver's deterministic-time
limit; an infeasible or undecided width passes to the next, and the cell is drawn at the first width
that draws. `reports/cells.md` gives each cell's answers at the narrower widths. The solver runs with
a fixed seed, one worker and deterministic-time limits, so two runs give the same layout; a test draws
one cell in two processes and compares the geometry. A drawn layout is
stored in `build/layouts/` under a key of the netlist, the template and the back end's sources, and
`make cells` reuses it while the key matches.

What the project takes from the kit is read from the kit's own files by `unison/kit.py`: rule
values by rule ID from the KLayout rule file `sg13g2_tech_default.json`, the Liberty units,
thresholds, index values and header attributes from the kit's `sg13g2_stdcell` Liberty file of each
corner, and the paths of the ngspice models and `.spiceinit`.

lclayout 0.0.18 stops in its notch filling under KLayout 0.30 for any layer but the well, so
`tech/lclayout_sg13g2.py` gives a minimum notch for NWell only, and the driver in
`unison/layout/lclayout.py` fills the GatPoly and Metal1 notches that lclayout leaves. The driver
accepts a layout only when two runs in separate processes give the same geometry.

`signoff run signoff/central.toml` judges the central cells. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints, and no release is cut while that list holds a row.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | cell sources |
| `unison/` | the generator |
| `views/` | committed CDL, LEF, Liberty and Verilog |
| `benches/` | stability and rail benches that signoff runs |
| `signoff/` | configuration, locked limits, pending list |
| `tech/` | template and technology files |
| `tests/` | unit tests, cases, fixtures and planted faults |
| `doc/` | user guide |
| `reports/` | short generated reports |

Read `doc/template.rst` for the cell template and `doc/design_review.rst` for the review table.
