Cells
=====

Every cell name carries the prefix ``ug_`` and every pin name follows the kit where the kit has a
counterpart. All cells are 3.78 um high on ``CoreSite`` (see the template page). The table gives
what is built now; ``reports/cells.md`` gives each cell's back end, size measure and drawn width.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Pins
     - Kit cell compared
     - Built
   * - ug_inv_1
     - Y = !A
     - A, Y
     - sg13g2_inv_1
     - drawn and signed off in drc, abutment, lvs, pex, lef and original; Liberty and Verilog
       signed off in logic, liberty and arcs
   * - ug_tap
     - NWell and substrate ties under the rails
     - VDD, VSS
     - none
     - drawn and signed off in drc, abutment, lvs, pex and lef; a rails bench stands in for a
       model
   * - ug_fill_1
     - one site of rails, wells and pSD
     - VDD, VSS
     - sg13g2_fill_1
     - drawn and signed off in drc, abutment, lvs, pex and lef; a rails bench stands in for a
       model
   * - ug_c2_1
     - Muller C-element: Q follows A when A = B, else holds
     - A, B, Q
     - none
     - drawn and signed off in drc, abutment, lvs, pex, lef and original; Liberty and Verilog
       signed off in logic, liberty and arcs; hold, recovery and keeper rows met
   * - ug_dlhq_1
     - latch: Q follows D while GATE = 1, else holds
     - D, GATE, Q
     - sg13g2_dlhq_1
     - drawn and signed off in drc, abutment, lvs, pex, lef and original; Liberty and Verilog
       signed off in logic, liberty and arcs; hold and recovery rows met
   * - ug_icg_1
     - clock gate: GCLK = CLK & EN, EN latched from GATE while CLK = 0
     - CLK, GATE, GCLK
     - sg13g2_lgcp_1
     - netlisted and checked for stability on its CDL; not drawn yet, so not extracted or
       characterised (listed in ``signoff/pending``)
   * - ug_inv_4, ug_buf_2, ug_tie, ug_dllrq_1, ug_ckmux2_1, ug_ac2_1
     - library cells
     -
     -
     - not yet; listed in ``signoff/pending``

Cell source
-----------

You describe a cell in ``cells/NAME.prs``. The file names the cell, its pins and its layout back
end, and holds a production-rule set in the syntax of the ACT tools:

.. code-block:: text

   cell ug_inv_1
     input A
     output Y
     layout klayout
     prs {
       A<2> -> Y-
       ~A<4> -> Y+
     }

A width ``<n>`` on a literal is ``n`` template width units of 0.30 um. Every node has exactly one
pull-up rule and one pull-down rule. A source that breaks a rule of the front end is rejected with
its file, line and reason, and nothing is written for it. Cells without logic say ``kind tap`` or
``kind fill`` and hold no rules.

``layout none`` marks a cell that no back end draws yet, and its comment must give the reason.
``make cells`` then writes the cell's CDL and a "not drawn" row in ``reports/cells.md``, the
stability check reads its CDL alone, and the characteriser leaves it out. Every check of such a
cell stays on ``signoff/pending``.

Staticizers
-----------

A node is state-holding when its two guards leave some state uncovered, as the C-element's node
``_q`` does when A and B differ. The netlist step adds a weak-feedback staticizer to every such
node: a weak inverter from the node's inverse back onto it, with the cell's own output inverter as
the forward half. Each half of the weak inverter is a series stack of minimum-length devices one
width unit wide, so both layout back ends draw every gate at one length. The depths are set in
``tech/template.toml``:

.. list-table::
   :header-rows: 1

   * - Half
     - Depth
     - Fights
   * - PMOS
     - 3
     - a write of 0 through the NMOS network
   * - NMOS
     - 5
     - a write of 1 through the PMOS network

``python3 -m unison.keeper`` sweeps both depths at the three corners on the schematic and writes
``reports/stability.md``. Each depth is the least one whose ratio of main-network current to
keeper current, both at half the supply, is 4 or more at its worst corner.

You can set a staticizer choice on a rule in ACT's attribute style. ``[keeper=0]`` leaves the node
without a staticizer, for a node that you know holds its state through its own feedback.
A state-holding node with no inverter to feed its staticizer is rejected.

Combinational feedback
----------------------

``[comb=1]`` on a rule asks for combinational feedback on its node instead of a weak keeper. The
netlist step then puts a feedback network on each side of the node, in series with the fewest
literals that are off whenever the opposite main guard holds and on in every holding state, and
fed from an inner inverter of the node. For the latch ``ug_dlhq_1`` the literals are its clock and
the clock's inverse, and the inverter is ``qf``:

.. list-table::
   :header-rows: 1

   * - Side
     - Stack from the node
     - Off while
   * - NMOS
     - ``_gn``, then ``qf``
     - the pull-up ``~_gn & ~D`` writes (GATE = 1)
   * - PMOS
     - ``GATE``, then ``qf``
     - the pull-down ``GATE & D`` writes

The feedback never fights a write, so its devices are one width unit wide like a keeper but not
weak in the keeper's sense. It must hold the node as soon as the clock closes, so it never takes
an output pin. The output's load would delay it, and the latch would lose data that meets its
setup. ``ug_dlhq_1`` therefore drives Q through two inverters from ``qf`` (``_qo``, then Q), and
the load on Q reaches the loop only through the gate of ``_qo``. Where a node has an inner inverter
and an output pin that both invert it, a staticizer takes the inner one.

A request on a node that holds no state, a node with no inverter to feed back, a node whose only
inverter drives an output pin, and a node where no set of literals cuts the feedback (a C-element,
whose holding states A = 1, B = 0 and A = 0, B = 1 share no literal) are rejected with their line.

Drawing a latch
---------------

A latch's clock and its inverse cross between the rows: the write stack takes GATE in the NMOS
row and ``_gn`` in the PMOS row, and the feedback takes them the other way round. The back end
therefore also orders the two rows apart and cuts the poly of a column between them, so a column
may carry one gate net in each row. In such orders narrow fingers sit on the channel side of the
widest finger in their row, which leaves the rail side of a narrow finger free for Metal1 and
GatPoly. Candidate orders of both kinds are ranked by their least width, then by diffusion breaks,
and the best two are tried at each width.

The router takes a placed cell and builds one CP-SAT model for all its nets. Its grid has columns
at the contact lines, the Metal2 tracks, the gates and the poly contact place nearest each gate,
and rows on the Metal1 tracks, next to the rails, in each contact region and at both ends of the
channel's room for poly contacts. Each node holds at most one net, and two nodes closer than the
kit's space hold one net, so wires that the model allows meet the spacing rules. A region chooses
its contacts, a gate its poly contacts, a pin its Via1 landings and a rail net its stubs to the
rail; each net is one connected flow. The first routing found gives the verdict, and a short second
search from it looks for two landings on every pin, on two Metal2 columns where the cell allows.
The model has no wire-length objective. On ``ug_c2_1`` at 9 sites a search for any routing took
about 2 s, while one that minimised wire length ran for 132 s to its limit of 20 solver seconds with
its lower bound at a quarter of its best routing (probe runs while the router was built, not
repeated in CI). Each net of the first routing is pruned instead: it keeps only what joins its
regions, gates, rail and landings, and poly contacts and GatPoly go before Metal1.
Finishing fills each net's gaps narrower than the space, carries a gate's end cap over the GatPoly
that joins it, lengthens pieces below the least area, and runs the back end's own rule check. A rule
error goes back to the solver as a forbidden assignment at the same width, four rounds at most.

At each width the column slack is shared among the gaps between columns, three shares to a gap
beside a net that a bound or an infeasible width's core named, one share to the others. The width
search starts at the least width of the best orders and adds one site at a time; an infeasible or
undecided width passes to the next, and only eight sites past the least width stop the build.
``ug_dlhq_1`` draws in 16 sites, beside the kit's 17. The router proved 10 to 13 sites infeasible
for both orders tried, and at 14 and 15 sites one order was infeasible while the other's finishing
did not close in four rounds. ``ug_c2_1`` draws in 8 sites, one fewer than the maze router before
it (``make cells``, ``reports/cells.md``).

Clock gate
----------

``ug_icg_1`` is a latch that is transparent while CLK is low, followed by a NOR of the inverted
clock and the latch node, so that GCLK = CLK & EN. The latch takes GATE through a clocked stack and
holds through combinational feedback from ``en``, the inverse of its node ``_en``:

.. code-block:: text

   CLK -> _cn-          ~CLK -> _cn+
   _cn -> ck-           ~_cn -> ck+
   [comb=1] GATE & _cn -> _en-
   ~GATE & ~ck -> _en+
   _en -> en-           ~_en -> en+
   _cn | _en -> GCLK-   ~_cn & ~_en -> GCLK+

The latch's PMOS stack is clocked by ``ck``, two inversions after CLK, as in the kit's
``sg13g2_lgcp_1``. When CLK falls, ``_cn`` rises first and GCLK falls with it; only then does the
latch open. A stack clocked by CLK itself opens as soon as CLK falls below VDD less the PMOS
threshold, so with GATE already low the latch node rose and GCLK fell before ``_cn`` did. The
characteriser's searches on the schematics of the variants tried, at the typical corner, gave
these figures (runs made while the cell was designed, not repeated in CI). A variant clocked by
CLK itself with a NOR output needed GATE to stay high for 5 ns after CLK rose at the slowest
clock slew. One with a NAND output needed 279 ps of setup for GATE falling at 0.51636 ns on both
pins, where the kit's cell needs 54 ps. With ``ck`` it needs 0 ps there. The output is a NOR of
``_cn`` and ``_en`` rather than a NAND and an inverter, so CLK drives one inverter alone and the
cell has 18 devices where the kit's has 20. The NOR's PMOS are 2.4 um and its NMOS 0.9 um: with the
default widths GCLK rose 1.56 times as slowly as the kit's at entry (4,4) of the delay tables, and
with these 1.10 times (two runs of ``make kit-compare`` on the schematic, before and after the
change; ``reports/kit_comparison.md`` holds the second).

The back end does not draw it yet. Its latch has the same crossing as the latch's: the write
stack takes ``_cn`` in the NMOS row and ``ck`` in the PMOS row, and the feedback the other way round,
and ``_cn`` gates four columns. The NOR's 2.4 um PMOS stack folds into two fingers a device, which
leaves its inner node ``GCLK_p0`` in two regions that the router must join, as in a C-element whose
input device folds (``test_c_element_with_folded_input_device_draws``). The exact router proves the
cell infeasible for both column orders tried at every width from 13 to 21 sites, the widest the
search goes. At 13 and 14 sites the core holds ``ck`` and ``en`` (and ``_en`` at 13); from 15 sites
on no net could be dropped within the core search's limits (one ``make cells`` with the cell's
source set to ``layout klayout``, 759 CPU-s for the clock gate). The cell therefore says
``layout none`` and stays out of extraction and characterisation. Its characterisation code,
Liberty group and Verilog model are built and tested on made-up figures, and its constraint
searches were run on its schematic (``make kit-compare``, ``reports/kit_comparison.md``).

Rules for cells still to be built
---------------------------------

The rules below come from a second review of the design. They bind the cells and blocks when they
are built, and each has a row in ``signoff/pending`` until its bench passes.

Clock mux
   ``ug_ckmux2_1`` captures each enable in two stages on its own clock: a latch transparent while
   that clock is high, followed by one transparent while it is low. An enable therefore changes
   only after a falling edge of its own clock, and the output never shows a high or low phase
   shorter than the shorter half period of the two clocks. A plain low-transparent latch on each
   clock is not enough. With S rising while CLK0 is high and CLK1 is low, the new enable opens
   0.2 ns after CLK0 falls, and GCLK rises with CLK1 0.3 ns later. A bench switches S at swept
   phases of the two clocks and fails on any GCLK phase shorter than that bound.

C-element ring
   A ring of C-elements holds no token when every stage powers up at the same value, and it then
   never moves. The central block's ring therefore uses a C-element with a reset input, and the
   reset places exactly one token (one stage has its inputs and output inverted). The handshake
   simulation of the block starts from that reset and never forces a node.
