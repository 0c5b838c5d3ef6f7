Design review
=============

The design was reviewed before work started, then a second time from the specification, and the
template change that the second review caused was reviewed again by one reviewer who saw only the
requirements and the design. Each row gives the failing case, its severity, the fix in the
design, and the test or run that covers it, or the later step that will.

Severity A blocks the library's use, B costs a release, C costs a day.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 1
     - One Liberty and one Verilog file cannot serve both configurations, because signoff wants
       every cell of a Liberty file listed.
     - B
     - One fragment per cell and corner, and one library per configuration and corner. Verilog
       is one file per cell.
     - ``signoff run signoff/central.toml`` in CI: liberty and rebuilt pass on
       ``ug_central_CORNER.lib``; the full configuration later.
   * - 2
     - One locked limits file holds rows the central configuration can never meet.
     - B
     - Two locked files. ``signoff/central.toml`` includes ``central.limits.toml``.
     - ``signoff run signoff/central.toml`` in CI: lock passes and no non-central row is pending.
   * - 3
     - The central block has no filler, so one-site gaps leave NWell notches.
     - C
     - ``ug_fill_1`` is built with the central cells. It carries NWell and both pSD boxes.
     - drc, abutment and lvs of ``ug_fill_1`` in CI; the block's routed check later.
   * - 4
     - Views written in place leave the rebuilt check nothing to compare.
     - C
     - Every step writes under ``build/views/``; ``make views`` copies to ``views/``;
       ``[[rebuilt]]`` pairs them.
     - rebuilt in CI, and the fault ``narrow_first_pmos`` (one device narrower in the netlist
       step), which rebuilt catches.
   * - 5
     - lclayout cannot draw the template as first set, and its own checks pass the errors.
     - B
     - The klayout.db dual-row back end draws every cell; lclayout uses a 0.51 um unit padded to
       whole sites; each source names its back end.
     - signoff drc on every cell; the lclayout trial on ``ug_inv_1`` in ``reports/cells.md``;
       the study later.
   * - 6
     - lclayout does not give the same layout twice.
     - B
     - A layout from lclayout is accepted only when two runs in separate processes agree.
     - ``tests/test_lclayout.py``.
   * - 7
     - lclayout 0.0.18 stops under KLayout 0.30 in its notch filling.
     - C
     - The technology file gives a minimum notch for the well only.
     - The smoke test in ``tests/test_lclayout.py``, run by ``make test``.
   * - 8
     - The keeper is sized at the wrong corner.
     - C
     - Each half's depth is chosen at its own worst corner, target 4. The schematic sweep
       (``python3 -m unison.keeper``) found fast cold worst for the PMOS half and typical worst for
       the NMOS half, and chose depths 3 and 5.
     - ``reports/stability.md``; later the ``keeper_ug_c2_1`` row at every corner and over 30
       mismatch samples.
   * - 9
     - A locked pending list would refuse the project's own keys.
     - C
     - Only the two limits files are locked.
     - The lock check in every ``signoff run``, with ``release:`` rows on the list.
   * - 10
     - Characterisation alone overruns CI.
     - A
     - One transient per table row and per bisection step; CI budgeted in CPU-minutes.
     - Each CI stage prints its wall and CPU time, recorded in ``reports/budget.md``; the
       characteriser later.
   * - 11
     - The gate-matrix fallback cannot fit its columns in the cell height.
     - A
     - The klayout.db back end is dual-row, with folded devices; (w,h,t) is computed from the
       netlist and reported beside the drawn width.
     - ``reports/cells.md``; drc, lvs and lef of ``ug_dlhq_1`` in CI (signoff central); of
       ``ug_icg_1`` later.
   * - 12
     - A rail that leaves no Via1 access on the tracks next to it.
     - C
     - With the kit's 0.44 um rails, pins use Metal1 tracks 2 to 7 only. The router requires at
       least one Via1 landing on every pin where a pin track crosses an interior Metal2 track, and
       then seeks two, on two Metal2 columns.
     - ``test_inverter_draws_in_three_sites`` in ``tests/test_layout.py``; the access report later.
   * - 13
     - Rejecting loops through other nodes rejects the documents' own cells.
     - B
     - Loops through other nodes are allowed; a guard naming its own node is rejected.
     - ``test_accepted`` (``nor_pair``) and ``test_rejected`` (``self_guard``) in
       ``tests/test_checks.py``; the stability test on the NOR pair later.

Second review
-------------

These cases were found by reading the design and the specification. Each held for the design as
it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 14
     - The clock mux's low-transparent latches let the new enable open while the new clock is
       still low just after the old clock falls, so GCLK can be low for 0.3 ns where at least a
       half period is promised.
     - A
     - Two latch stages per clock, high-transparent then low-transparent, so an enable changes
       only after a falling edge of its own clock (the cells page).
     - Not built yet: the switching bench over swept clock phases (pending
       ``review:ckmux_switch``).
   * - 15
     - Cells 3.36 um high cannot share a row with the kit's 3.78 um cells, so a block cannot place
       them beside the kit cells it needs.
     - A
     - The template takes the kit's height, site, rails, NWell and pSD boxes. The sign-off and
       central blocks gain kit cells.
     - abutment in CI, with ``sg13g2_fill_1``, ``sg13g2_and2_1``, ``sg13g2_nand2b_2``,
       ``sg13g2_dlhq_1``, ``sg13g2_dfrbp_1`` and ``sg13g2_nand2_1``; the blocks later.
   * - 16
     - The hold rows fix the pulse's charge but not its width, so a long pulse passes a weak keeper
       and a short one fails a sound cell; one stored value may be tested alone.
     - B
     - One pulse shape, width and output load for every cell, and the worst over every holding
       state and both stored values (the verification page).
     - ``benches/hold.py`` for ``ug_c2_1``, ``ug_dlhq_1`` and ``ug_icg_1`` (rows ``hold_CELL``
       and ``recover_CELL``); ``ug_c2r_1`` later.
   * - 17
     - The 10% late criterion accepts a clipped GCLK pulse or a runt where the output must stay
       still, so constraint limits come out too small.
     - B
     - A still output fails beyond 10% of the supply, and each edge of a passed GCLK pulse is held
       to a reference copy (row 19, the verification page).
     - ``tests/test_clock_gate.py``: ``test_still_bound`` and ``test_gate_shut_point_judged_by_its_peak``
       just past and inside 10% of the supply, ``test_gate_pulse_point_judged_edge_by_edge`` and
       ``test_gated_without_an_edge`` for a clipped or missing GCLK edge; ``tests/test_latch.py`` for
       the latch's still output. The searches of ``ug_dlhq_1`` and ``ug_icg_1`` in ``make
       characterise``.
   * - 18
     - A C-element ring with no reset powers up dead, and Icarus leaves it at X.
     - A
     - A C-element with reset in the central cells, one token placed by reset, no forced nodes in
       the handshake simulation (the cells page).
     - Not built yet: the reset C-element and the ring (pending ``review:ring_reset``).
   * - 19
     - A GCLK pulse held to the full CLK high phase fails a clean pulse, since a clean GCLK pulse is
       shorter than CLK's high phase by its rise delay less its fall delay.
     - B
     - A reference copy in the same deck with GATE settled far from the clock edge; a point fails
       when GCLK rises more than 10% of the reference's rise delay late or falls more than 10% of
       its fall delay early (the verification page).
     - ``tests/test_clock_gate.py``: ``test_gated_bound`` just past and inside each bound at
       references (100, 80) and (80, 100) ps, ``test_gated_takes_the_worse_edge`` in both orders,
       ``test_gate_points_judged_against_their_clock_slew`` and
       ``test_prober_runs_each_clock_slew_apart`` for the reference of each clock slew.

Review of the template change
-----------------------------

The reviewer drew mock cells to the new template and ran the kit's DRC deck on them alone, between
kit cells and beside fillers. Rows 26 to 28 were reasoned, not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 19
     - A pSD top at 3.45 um covers a full-width PMOS gate by 0.19 um, under pSD.i (0.30).
     - A
     - The kit's pSD box, 1.76 to 3.60 um. The tie strip is in NWell, where pSD.d1 allows 0.03.
     - drc of ``ug_inv_1`` (1.20 um PMOS) in CI.
   * - 20
     - NWell and pSD stopping at the cell edge fail NW.c and pSD.c for P+ Activ 0.105 um from it,
       and beside a filler with no pSD.
     - B
     - NWell 0.24 um and pSD 0.07 um past each side, Activ 0.11 um from the edge, and both pSD
       boxes in ``ug_fill_1`` and ``ug_tap``.
     - drc and abutment in CI.
   * - 21
     - A logic cell alone fails LU.a and LU.b.
     - C
     - No change: signoff places row cells between ``ug_tap`` cells, and blocks insert
       ``ug_tap`` every 20 um or less.
     - drc in CI.
   * - 22
     - The kit's ``sg13g2_fill_1`` beside unison cells keeps a 0.223 um² pSD strip alone, under
       pSD.k.
     - B
     - Every unison cell draws the kit's pSD strip under VSS.
     - abutment in CI with ``sg13g2_fill_1`` named in ``library.abuts``.
   * - 23
     - Three kit cells chosen without measuring miss the worst neighbours.
     - B
     - ``library.abuts`` names the measured worst cases and the block's NAND.
     - abutment in CI.
   * - 24
     - Metal1 running more than 1 um beside a 0.44 um rail needs 0.22 um (M1.e), not 0.18.
     - C
     - The back end's own rule check includes M1.e.
     - ``test_rule_check_finds_wide_metal_space`` in ``tests/test_layout.py``; drc in CI.
   * - 25
     - The replacement template table dropped the whole-site, pin access, Metal2 and device-row
       rows; tracks on the cell edges give an n-site cell n-1 usable Metal2 tracks.
     - B
     - The template page restates them; pin landings use interior tracks only.
     - ``tests/test_layout.py``; the access report later.
   * - 26
     - Only one row of gate contacts fits between the device rows, and the middle gate of a
       three-high stack at 0.31 um pitch cannot be contacted.
     - C
     - The router's grid holds a column at the poly contact place nearest each gate in every row
       where one fits, and the width search shares the slack among the gaps, more of it beside the
       nets that a bound or a core names.
     - ``test_three_high_stack_gets_its_middle_contact`` in ``tests/test_layout.py``; drc of
       ``ug_c2_1`` in CI.
   * - 27
     - Blocks that hold kit cells read the kit's Liberty, whose 84 cells signoff would want listed.
     - B
     - The blocks read the kit's Liberty, CDL, LEF and Verilog as a reference library.
     - Later: the central block through the routed check.
   * - 28
     - ``CoreSite`` is defined in the kit's cell LEF, so reading ``ug_site.lef`` beside it defines
       the site twice.
     - C
     - The platform reads ``ug_site.lef`` only where the kit's cell LEF is not read.
     - Later: the platform and route study.
   * - 29
     - Found by the faults check. Without its staticizer, ``ug_c2_1`` still meets the hold row,
       because the input edge that enters the hold state leaves the bare node beyond its rail and
       half a supply of charge then stops short of the output inverter's threshold.
     - B
     - None in the design. The dropped staticizer is caught by ``recover_ug_c2_1`` and by
       ``make check-stability``; the fault against the hold row stays listed as a miss.
     - The faults ``drop_staticizer_recover`` and ``drop_staticizer_stability`` in
       ``signoff/central.toml``; ``drop_staticizer_hold`` pending.

Review of the changed design
----------------------------

The design changed after the second review (the kit's row, the reset C-element, the two-layer
in-cell router, the constraint criteria, the platform and the central block). One reviewer, who
saw only the requirements and the changed design, found the cases below. The figures in rows 30
and 34 are the reviewer's, taken on the kit's cells. The project has not repeated them yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 30
     - Holding a passed GCLK pulse to the full CLK high phase fails a clean pulse. The kit's
       ``sg13g2_lgcp_1`` at the slow corner rises in 112.9 ps and falls in 90.5 ps, so its clean
       pulse is 22.4 ps short of the high phase, more than a 10% allowance on both edges gives.
       Where the fall is the slower edge, clipped pulses pass instead.
     - B
     - Each search deck holds a reference copy of the clock gate whose GATE settled far from the
       clock edge. A point fails when GCLK rises more than 10% of the reference rise delay late,
       or falls more than 10% of the reference fall delay early.
     - Not built yet: the clock gate's constraint tests, a case just past each bound (pending
       ``review:gclk_reference``).
   * - 31
     - The clock mux can lock up at power-up. With S = 0, CLK0 running and CLK1 stopped, CLK1's
       latches keep their power-up value, EN1 = 1 in about half of all starts, EN0 never opens
       and GCLK stays low.
     - B
     - ``ug_ckmux2_1`` gains RESET_B, which clears all four enable latches. After reset the
       selected enable opens on its own clock alone.
     - Not built yet: a bench that powers up every latch state with the other clock stopped low
       and stopped high (pending ``review:ckmux_reset``).
   * - 32
     - A plain ``ug_c2_1`` in a ring of ``ug_c2r_1`` sees 0 and 1 during reset and keeps its
       power-up value, so the ring's nets stay X after release. Icarus ignores specify delays
       without ``-gspecify``, and a ring of zero-delay models loops at one time step.
     - C
     - The ring is built of ``ug_c2r_1`` alone, and the block generator rejects a ``ug_c2_1``
       wherever reset does not drive both its inputs to one value. Icarus runs with ``-gspecify``
       under a step limit that counts as a failure, and the models set no initial value.
     - Not built yet: the rows ``handshake_central_cycles`` and ``handshake_central_unknown``,
       and a test of the generator's rejection (pending ``review:ring_plain_c``).
   * - 33
     - With two one-site fillers listed, OpenROAD fills every gap from the first master that
       fits, so the other is never placed and the routed check finds a listed cell missing.
     - C
     - ``ug_fill_1`` is the only one-site filler, and the block script counts every listed row
       cell in the routed block before signoff runs.
     - Not built yet: signoff's routed check on the central block (pending
       ``review:one_filler``).
   * - 34
     - Characterising the latches overruns the CI budget. One transient of 16 copies of the
       kit's ``sg13g2_dlhq_1`` took 11.6 CPU-s at the slow corner, ten constraint tables at three
       corners with six steps need about 36 CPU-minutes, and six steps do not reach the kit's
       spread of -0.54 to +0.56 ns. Serial stages do not share two cores.
     - B
     - A secant step on the push-out curve with bisection as the fallback, under a fixed step
       limit. Each pooled stage is budgeted at 50 CPU-minutes, and CI is timed once on two cores
       whenever a stage grows. No corner or check is dropped to fit. Setup and hold take a 3 by 3
       grid of the kit's index, and each step runs one transient per reference slew.
     - ``reports/budget.md``: the two-core run with ``ug_dlhq_1`` characterised (33.8 minutes,
       central stage 48.0 of 50 CPU-minutes), and the runs after these cuts. Not built yet: the run
       with ``ug_icg_1`` characterised, which waits for its layout (pending
       ``review:latch_budget``).

Review of the exact router
--------------------------

The in-cell router was replaced by an exact one on CP-SAT, which draws a placed cell or proves a
width infeasible. One reviewer, who saw only the requirements and the changed design (the exact
router, the CI allowance for it, the route study's taps and antenna areas), found the cases in rows
35 to 39. Row 40 was found by signoff's drc while the router was brought up.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - 35
     - An undecided narrow width stops a cell that would draw one site wider. The clock gate's
       narrowest placements are the hardest to prove infeasible; with one worker the proof runs
       out, the build stops, and in the dropped-staticizer copy the same stop is a crash.
     - A
     - The width search passes an undecided width to the next one. The cell is drawn at the first
       width that draws, each narrower width is reported as infeasible or not proven, and only the
       widest width tried (eight sites past the least) stops the build.
     - ``test_small_limit_leaves_the_narrow_width_undecided`` in ``tests/test_routing.py``; the
       faults check in CI.
   * - 36
     - Wide cells cannot fill 85% of a tap period, so the route study's dense blocks never
       legalise.
     - B
     - Rows of whole tap periods, utilisation over the tap-free sites, and each cell's dense point
       at 85% or the highest fill its width allows less one instance per row.
     - Not built yet: the route study (pending ``review:dense_point``).
   * - 37
     - The central stage has no room left for the router and the new cells.
     - B
     - A layout is stored under a key of its netlist, the template and the back end's sources, so
       a fault re-solves only the cells whose netlist it changes. The central stage is kept item
       by item in ``reports/budget.md``.
     - ``test_store_reuses_a_layout_while_the_key_matches`` in ``tests/test_routing.py``;
       ``reports/budget.md``.
   * - 38
     - On a Metal1 grid at the rule pitch a Via1 landing blocks two lines and meets the pin
       tracks once in 7.14 um.
     - C
     - The template's Metal1 tracks are rows of the grid, and landings stand only where a track
       crosses a Metal2 column. A landing is 0.29 um along the track and 0.21 um across, so
       landings of two nets on neighbouring tracks or columns keep their space.
     - ``test_landings_on_neighbouring_tracks_keep_their_space`` and
       ``test_router_lands_two_pins_on_neighbouring_tracks_of_one_column`` in
       ``tests/test_routing.py``; the access report later.
   * - 39
     - A wire on the first row beside a 0.44 um rail meets M1.b but breaks M1.e over a run longer
       than 1 um, and finishing mends only areas and notches.
     - C
     - The model limits every run on a row closer to a rail than M1.e to the rule's critical
       length. A rule error that the own check finds after finishing goes back to the solver as a
       forbidden assignment at the same width.
     - ``test_own_check_flags_a_long_run_beside_a_rail``,
       ``test_router_keeps_runs_beside_a_rail_short`` and
       ``test_rule_error_is_forbidden_in_the_next_round`` in ``tests/test_routing.py``; drc in CI.
   * - 40
     - Found by signoff's drc on the latch. The run limit beside a rail left out the rail's own
       net, but the kit measures M1.e between a rail and its own wire as well, so a VDD wire on
       the last row beside the VDD rail failed.
     - C
     - The run limit holds for every net, and the own check measures M1.e as the kit's deck does,
       from all of Metal1 to its wide parts.
     - ``test_rail_net_runs_no_longer_beside_its_own_rail`` in ``tests/test_layout.py``; drc in
       CI.
   * - 41
     - ``ug_dlhq_1``'s feedback took output Q, so a loaded Q undid writes and setup grew
       twelvefold at 0.3 pF.
     - B
     - The feedback takes an inner inverter, and Q is buffered from it.
     - ``loaded_setup_ug_dlhq_1``, ``loaded_pulse_ug_dlhq_1`` and ``comb_from_output``.
