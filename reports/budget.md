# CI time

The figures below are the stage times that `.ci/run` printed on a clean clone with an empty HOME,
on a machine of eight cores, after characterisation, Liberty and Verilog were added. Each stage is one
process, and its CPU time counts every child that the stage waited for.

| Stage in `.ci/run` | Stage of the CI budget | Wall (min) | CPU (min) | CPU budget (min) |
|---|---|---:|---:|---:|
| set-up | set-up | 0.70 | 0.69 | 4 |
| tests | tests | 0.62 | 0.65 | 4 |
| central-build | central | 0.04 | 0.05 | |
| characterise | central | 0.25 | 1.68 | |
| verilog | central | under 0.01 | under 0.01 | |
| lclayout-study | central | 0.46 | 1.24 | |
| stability | central | 0.02 | 0.04 | |
| central-signoff | central | 0.36 | 1.77 | |
| central, in all | central | 1.13 | 4.74 | 35 |
| library | library | not run | not run | 60 |
| report | report | under 0.01 | under 0.01 | 1 |

The whole run took 2.5 minutes of wall time and 6.1 CPU-minutes, which is about 3 minutes on two cores. Half of the tests stage is one
test, `test_c_element_with_folded_input_device_draws`, a listed miss that runs the layout search
to its count before it fails. Most of the central stage's CPU is lclayout drawing ug_c2_1 twice in
the study, and signoff's faults check, which builds a copy of the project for each of its four
faults. The library stage has no cells yet.

## Characterisation

`make characterise` prints the CPU time of its ngspice runs for each cell and corner, summed over
the runs of that cell and corner. The figures below come from one `make characterise` on a machine
of eight cores, with a pool of eight workers and one thread in each ngspice process. Each cell and
corner takes nine jobs: seven table rows, the input charge and the leakage, whose job runs ngspice
twice (a walk into every state, then an operating point).

| Cell | typ_1p20V_25C (CPU-s) | slow_1p08V_125C (CPU-s) | fast_1p32V_m40C (CPU-s) |
|---|---:|---:|---:|
| ug_inv_1 | 3.7 | 2.6 | 2.8 |
| ug_c2_1 | 34.8 | 27.3 | 31.1 |

The run took 102 CPU-s of ngspice and 14 s of wall time for the 54 jobs, and 105 CPU-s and 16 s
for the whole target with `signoff extract` and the library assembler, as `/usr/bin/time` gave them.
Three other runs of the same characterisation took 91, 109 and 125 CPU-s of ngspice, with other
work sharing the machine. ug_c2_1 costs about ten times as much as ug_inv_1, since each row deck
walks it through eight input edges instead of two, and each copy holds 14 devices instead of 2.
The characterise stage of the CI run above took 1.68 CPU-minutes for the same work.

## Two cores, with the latch source

The figures below are the stage times of `taskset -c 0,1 bash .ci/run` on a clean clone with an
empty HOME, after the latch ug_dlhq_1 came in with `layout none`. The latch is netlisted and its CDL
is checked for stability, but it is not drawn, extracted or characterised, so the central stage
carries no latch simulation yet.

| Stage in `.ci/run` | Wall (min) | CPU (min) |
|---|---:|---:|
| set-up | 0.95 | 0.94 |
| tests | 1.74 | 1.77 |
| central-build | 0.09 | 0.10 |
| characterise | 1.57 | 3.04 |
| verilog | 0.02 | 0.02 |
| lclayout-study | 1.26 | 2.28 |
| stability | 0.04 | 0.06 |
| central-signoff | 1.44 | 2.72 |

The whole run took 7.1 minutes of wall time on two cores. The tests stage grew from 0.62 to 1.74
minutes with the latch's constraint-search and kit-comparison tests. Once the latch is drawn, its
characterisation adds about 1250 CPU-s at the three corners (measured on its schematic), which is
about 10.5 minutes on two cores, and the faults check builds it again in each copy.

A second two-core run on a clean clone of ea0e832 took 9.7 minutes of wall time: set-up 1.18,
tests 2.87, central-build 0.14, characterise 4.54, verilog 0.02, lclayout-study 2.64, stability 0.06
and central-signoff 3.05 CPU-minutes. The tests stage is over its budget of 2 CPU-minutes in this
run, and a row in signoff/pending holds it.

## Two cores, with the latch drawn

The figures below are the stage times of `taskset -c 0,1 bash .ci/run` on a clean clone of 59cdfbb
with an empty HOME, the first run with ug_dlhq_1 drawn, extracted and characterised at the three
corners. The run ended with exit 0 and SIGNOFF OPEN.

| Stage in `.ci/run` | Stage of the CI budget | Wall (min) | CPU (min) | CPU budget (min) |
|---|---|---:|---:|---:|
| set-up | set-up | 1.41 | 1.36 | 4 |
| tests | tests | 2.53 | 2.54 | 2 |
| central-build | central | 1.84 | 1.84 | |
| characterise | central | 13.08 | 25.95 | |
| verilog | central | 0.02 | 0.02 | |
| lclayout-study | central | 1.44 | 2.58 | |
| stability | central | 0.05 | 0.07 | |
| central-signoff | central | 13.35 | 17.55 | |
| central, in all | central | 29.78 | 48.01 | 50 |

The whole run took 33.8 minutes of wall time (`/usr/bin/time`: 2025 s), within the 60 minutes
that CI is given on two cores. The central stage uses 48.0 of its 50 CPU-minutes:
- Most of it is the latch's characterisation.
- Drawing the latch takes about 1.6 minutes of central-build.
- central-signoff's faults check builds the project again for each of its five faults, which
  took 712 s of the stage. Three of those builds draw the latch with `make cells`, and one with
  `make layout`.

The tests stage is over its budget, as in the runs above; a row in signoff/pending holds it. The
clock gate ug_icg_1 will add a second latch to characterise. With it, the central stage will pass
its 50 CPU-minutes unless characterisation or the faults builds get cheaper.

## Two cores, with the constraint grid cut and the faults built by cell

The figures below are the stage times of `taskset -c 0,1 bash .ci/run` on a clean clone of 9052b32
with an empty HOME. The run ended with exit 0 and SIGNOFF OPEN. Three changes cut the central
stage:
- Setup and hold tables take a 3 by 3 grid of the kit's constraint index (0.0186, 0.51636 and
  2.5074 ns) where the kit has 4 by 4. This is one of the cuts that "Unison gates architecture",
  section CI, names for a stage that outgrows its budget.
- Each step of a constraint search runs one transient for each reference slew, with that
  reference and the points judged against it. On a hold search of ug_icg_1's schematic at the
  typical corner this cut the CPU time by 38%.
- Each fault builds only the cells that its check reads (`make cells CELLS=...`, or
  `make netlists` for the CDL alone), since signoff copies the rest of the build with the project.

The clock gate ug_icg_1 is netlisted but not drawn, so it is neither extracted nor characterised
in this run.

| Stage in `.ci/run` | Stage of the CI budget | Wall (min) | CPU (min) | CPU budget (min) |
|---|---|---:|---:|---:|
| set-up | set-up | 1.56 | 1.41 | 4 |
| tests | tests | 2.65 | 2.65 | 2 |
| central-build | central | 1.94 | 1.94 | |
| characterise | central | 8.30 | 14.74 | |
| verilog | central | 0.03 | 0.02 | |
| lclayout-study | central | 1.81 | 2.71 | |
| stability | central | 0.07 | 0.07 | |
| central-signoff | central | 4.26 | 6.06 | |
| central, in all | central | 16.41 | 25.54 | 50 |

The whole run took 20.7 minutes of wall time (`/usr/bin/time`: 1240 s). The characterise stage
fell from 25.95 to 14.74 CPU-minutes for the same three cells, and central-signoff from 17.55 to
6.06, of which its faults check took 160 s of wall time against 712 s before. The tests stage is
over its budget, as in the runs above.

The clock gate's characterisation will come back once it is drawn. On its schematic at the typical
corner, with the grid and the split transients, its six searches took 316 CPU-seconds and two of
its seven row decks 8.3 CPU-seconds each (characteriser runs during this work, not in CI). At three
corners that is about 19 CPU-minutes on the schematic. The extracted netlist will cost more, by an
amount not measured yet.

## Faults built with make cells again

The run above had each fault build only the cells that its check reads. The fault table of
"Unison gates architecture", section Sign-off, gives `make cells` as the build of the
dropped-staticizer fault, so every fault builds with `make cells` again, and the narrowed builds
are undone.

A two-core run of `.ci/run` on a clean clone of 1f72918 with an empty HOME ended with exit 0 and
SIGNOFF OPEN in 25.2 minutes of wall time (`/usr/bin/time`: 1509 s).

| Stage in `.ci/run` | Stage of the CI budget | Wall (min) | CPU (min) | CPU budget (min) |
|---|---|---:|---:|---:|
| set-up | set-up | 1.24 | 1.22 | 4 |
| tests | tests | 2.59 | 2.62 | 2 |
| central-build | central | 1.82 | 1.82 | |
| characterise | central | 5.75 | 11.36 | |
| verilog | central | 0.01 | 0.01 | |
| lclayout-study | central | 1.29 | 2.26 | |
| stability | central | 0.05 | 0.06 | |
| central-signoff | central | 12.39 | 16.43 | |
| central, in all | central | 21.31 | 31.94 | 50 |

The faults check took 658 s of the central-signoff stage, against 160 s with the narrowed builds.
The characterise stage took 11.36 CPU-minutes here and 14.74 in the run of 9052b32 for the same
work; the machine was busier during the earlier run.

## The exact router

The figures below are the stage times of `taskset -c 0,1 bash .ci/run` on a clean clone of fd9038b
with an empty HOME, the first run with the exact router drawing ug_inv_1 (3 sites), ug_c2_1 (8) and
ug_dlhq_1 (10). The run ended with exit 0 and SIGNOFF OPEN in 16.2 minutes of wall time
(`/usr/bin/time`: 971 s).

| Stage in `.ci/run` | Stage of the CI budget | Wall (min) | CPU (min) | CPU budget (min) |
|---|---|---:|---:|---:|
| set-up | set-up | 1.69 | 1.63 | 4 |
| tests | tests | 1.92 | 1.94 | 2 |
| central-build | central | 1.51 | 1.52 | |
| characterise | central | 6.10 | 12.08 | |
| verilog | central | 0.01 | 0.01 | |
| lclayout-study | central | 1.06 | 1.88 | |
| stability | central | 0.05 | 0.06 | |
| central-signoff | central | 3.80 | 6.63 | |
| central, in all | central | 12.53 | 22.18 | 50 |

`make cells` for the whole library is the central-build stage: 1.52 CPU-minutes, within the 3 that
"Unison gates architecture", section CI, allows it. Of that, ug_dlhq_1 takes most: in a `make cells`
on a machine of eight cores its search took 10 CPU-seconds at 7 sites, 17 at 8 and 36 at 9, for both
orders and the core search, and 16 at 10 sites where it draws; ug_c2_1 took 16 and ug_inv_1 one.

signoff's faults check took 159 s of the central-signoff stage, against 658 s in the run of
1f72918. Each fault copies build/ with the project, and a layout is stored there under a key of the
netlist the back end reads, the template and the back end's sources, so a fault solves again only
the cells whose netlist it changes: all three logic cells for `narrow_first_pmos`, ug_c2_1 and
ug_dlhq_1 for each dropped-staticizer fault, and ug_dlhq_1 for `swap_dlhq_pins`.

The tests stage came in under its budget for the first time: the maze router's listed miss, which
searched the folded C-element to its count, took about half of the stage, and its successor routes
the cell once, at 13 sites, in about 12 CPU-seconds. A second two-core run, on a clean clone of
be0466c (the same drawings after a tidy of the back end), ended with exit 0 and SIGNOFF OPEN in 18.2
minutes (`/usr/bin/time`: 1095 s). Its tests stage took 2.10 CPU-minutes, over the budget again, its
characterise stage 15.24 and its central-signoff stage 7.07 (faults check 177 s), for 25.9
CPU-minutes in the central stage.

The clock gate ug_icg_1 is still not drawn. A `make cells` with its source set to `layout klayout`,
on a machine of eight cores, spent 759 CPU-seconds on it before the router proved 13 to 21 sites
infeasible for both orders, which is more than `make cells` may take for the whole library. Its
layout, when a circuit or placement of it routes, must come from a search that starts nearer its
drawn width or proves the narrow widths sooner.

## The latch with a buffered output

The figures below are the stage times of `taskset -c 0,1 bash .ci/run` on a clean clone of 3207a4d
with an empty HOME. ug_dlhq_1 has 16 devices and draws in 16 sites, and the loaded constraint bench
and the energy bench run in signoff. The run ended with exit 0 and SIGNOFF OPEN in 42.8 minutes of
wall time (`/usr/bin/time`: 2569 s).

| Stage in `.ci/run` | Stage of the CI budget | Wall (min) | CPU (min) | CPU budget (min) |
|---|---|---:|---:|---:|
| set-up | set-up | 1.56 | 1.53 | 4 |
| tests | tests | 1.98 | 2.02 | 2 |
| central-build | central | 9.89 | 9.87 | |
| characterise | central | 9.57 | 18.86 | |
| verilog | central | 0.02 | 0.02 | |
| lclayout-study | central | 1.21 | 2.25 | |
| stability | central | 0.05 | 0.07 | |
| central-signoff | central | 18.51 | 29.46 | |
| central, in all | central | 39.25 | 60.53 | 50 |

The central stage is over its budget. `make cells` takes 9.87 CPU-minutes against the 3 that
"Unison gates architecture", section CI, allows, because ug_dlhq_1's width search proves 10 to 13
sites infeasible and leaves 14 and 15 undecided before it draws at 16 (604 CPU-seconds on a machine
of eight cores). In signoff the loaded constraint bench took about 200 CPU-seconds a corner (eight
cores), and the faults check took 548 s of wall time, since each dropped-staticizer fault and
`narrow_first_pmos` search ug_dlhq_1's widths again (80 to 200 CPU-seconds each). The characterise
stage grew from 12.08 to 18.86 CPU-minutes. Both rows stay on `signoff/pending`.
