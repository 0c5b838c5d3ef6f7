Verification rules
==================

``signoff run`` judges the cells against the locked rows of the specification. The benches and
the characteriser that feed it are the project's own, and the rules below fix how they measure,
so that a bench cannot pass a weak cell by its choice of stimulus. The hold bench of ``ug_c2_1``,
``ug_dlhq_1`` and ``ug_icg_1`` (``benches/hold.py CELL``) and the keeper bench of ``ug_c2_1``
(``benches/keeper.py``) are built, and so are the constraint searches of the latch and the clock
gate. The benches of the other cells are not, and each has a row in ``signoff/pending`` until it
exists and passes.

Hold benches
------------

The rows ``hold_CELL`` and ``recover_CELL`` inject a current pulse into a held state node. The
pulse carries the charge that would move the undriven node by half the supply, and its shape is
fixed for every cell and corner:

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - shape
     - trapezoid, 20 ps rise and fall
   * - width at half height
     - 0.10 ns, the output slew of sg13g2_inv_1 at the kit's fastest input slew and second load
       (0.0186 ns and 0.0234 pF) at the typical corner
   * - output load
     - 0.001 pF, the kit's smallest load index, at which the output follows the node most closely
   * - states
     - every input vector at which the node holds, with both stored values

The bench prints the worst output error and the worst recovery time over all states, not the
figure of one state. The node capacitance is taken from the extracted netlist of the cell, as the
imaginary part of the node's admittance at 100 MHz with the node held at its rail.

Each state is written first, and the inputs then move to the holding vector one at a time, 0.2 ns
apart, in an order set for each cell. ``ug_dlhq_1``'s GATE falls before D moves, because a D edge
that meets the falling GATE could overwrite the value that was written. For the same reason
``ug_icg_1``'s CLK rises before GATE moves, and the error is read on GCLK.

The bench finds the state node by structure, because extraction renames internal nets. It starts
from the nets that gate both an NMOS and a PMOS of the stage that drives the output, leaves out the
ports, and walks back through every net that each setting of its own gates drives to exactly one
rail, such as the inverted clock beside the node at the NOR in front of GCLK in ``ug_icg_1``. The
nets where the walk stops hold state, and there must be exactly one of them, or the bench fails.

With this pulse the output error alone does not tell a kept node from a bare one. Without its
staticizer, ``ug_c2_1``'s node is left beyond its rail by the input edge that enters the hold
state, so half a supply of charge leaves it short of the output inverter's threshold and the
output moves by 3.8 to 5.1% only. The bare node never comes back, so the recovery row fails by
the bench's whole 5 ns window. Both figures are read together.

Keeper bench
------------

The row ``keeper_CELL`` holds the state node at half the supply, Q at its value before the write,
and compares the source current with the inputs at the write state (main network less keeper)
with that at a holding state (keeper alone). Both operating points run in one ngspice job on one
instance, so every mismatch sample sees the same devices in both.

Stability check
---------------

``make check-stability`` runs a switch-level analysis with strengths on every cell's CDL and on
the netlist that ``signoff extract`` writes. A device is weak when it lies on a staticizer, a chain
from a node to a rail gated by the output of an inverter whose input is that node. For every input
vector and every value of the nodes on a loop, the check settles the other nodes and requires each
node to be driven by a full-strength path or by its staticizer alone. A node with no path
``FLOATS``, a node driven to both rails at full strength ``FIGHTS``, and an input vector with no
settled state is ``UNSETTLED``.

The combinational feedback of ``ug_dlhq_1`` is not weak. GATE cuts it whenever the main network
writes, so a feedback that is left on during a write shows as ``FIGHTS``. The line of a cell that
passes names its held nodes, the nodes that settle at both values under one input vector (``_q``
and ``Q`` in ``ug_c2_1`` and ``ug_dlhq_1``).

Constraint searches
-------------------

The characteriser finds the setup and hold of a latch's data against the closing edge of its
enable, and the narrowest pulse of the enable that writes. The clock gate ``ug_icg_1`` is searched
the same way, with GATE as the data and CLK as the enable whose rising edge closes the latch.
Setup and hold tables use a 3 by 3 grid of the kit's constraint index (0.0186, 0.51636 and
2.5074 ns; the kit's 4 by 4 tables add 1.263 ns), with the data slew as ``index_1`` and the enable
slew as ``index_2``. The grid holds the searches within the CPU budget of the central stage. The
pulse-width tables keep all four points of the kit's index. The output carries the kit's lightest
load (0.001 pF). Setup is the time from the data's 50% point to the enable's, and hold the time from
the enable's 50% point to the data's, so a negative hold lets the data change before the clock
edge.

Each point is judged against a reference copy of the cell in the same deck, whose data settled far
from the clock edge. Its data edge ends a rest before the enable starts to close for setup, and
starts a rest after the enable has closed for hold (for the clock gate, after CLK has fallen again).
The rest is 1 ns plus 30 ns for each picofarad of the output's load, and the output is read the same
time after the last edge of the deck. A
latch's reference has the point's data slew. The clock gate's has the point's clock slew, which sets
its delays to GCLK. The plain criterion, the output 10% late, only judges arcs where the output
makes a real edge, so more criteria apply:

.. list-table::
   :header-rows: 1

   * - Figure
     - A point fails when
   * - latch setup
     - Q crosses 50% later than the reference by more than 10% of the reference's delay from D,
       never crosses, or ends more than 10% of the supply from the new level
   * - latch hold
     - Q, which must keep its value, moves more than 10% of the supply from the reference's level
   * - latch pulse width
     - Q ends more than 10% of the supply from the value that the pulse should write. The table
       holds the wider pulse of the two values
   * - clock gate, GCLK passed (setup of GATE rising, hold of GATE falling)
     - GCLK rises more than 10% of the reference's rise delay late, or falls more than 10% of the
       reference's fall delay early (each delay from CLK's 50% point), misses either edge, or ends
       more than 10% of the supply from VSS
   * - clock gate, GCLK shut (setup of GATE falling, hold of GATE rising)
     - GCLK moves more than 10% of the supply from VSS
   * - clock gate, high pulse of CLK
     - with GATE latched high, GCLK's peak stays more than 10% of the supply below VDD
   * - clock gate, low pulse of CLK
     - the pulse fails to write the new GATE: GCLK ends more than 10% of the supply from the new
       level once CLK is high again, or, writing 0, moves more than 10% of the supply from VSS after
       CLK crosses 50% on its way back. The table holds the wider pulse of the two values

A clipped or runt output at a searched point therefore counts as a failure, and the Liberty limit
lies outside it. In the clock gate's setup and hold copies CLK rises at the searched offset, stays
high for its full ramp plus 1 ns, and falls, so the whole GCLK pulse is judged. A fixed allowance on
the CLK high phase would not serve, because a clean GCLK pulse is already shorter than the CLK high
phase by its rise delay less its fall delay, so each edge is held to the reference's own.

Each step of a search probes every entry still open, so every entry keeps its own bracket. A step
runs one transient for each reference slew, holding that reference and the points judged against
it, since one deck of every copy costs more: ngspice solves every copy at every time step of the
others' edges. On a hold search of ``ug_icg_1`` at the typical corner the split saved 38% of the
CPU time and moved no entry by more than 1 ps. The first step probes both ends of the first
bracket, which is -1 to 1 ns for setup and hold and 0 ns to the enable's full ramp plus 1 ns for
the pulse width. The kit's own latch constraints lie between -0.54 and 0.56 ns at the slow corner.
An entry whose limit lies outside the first bracket is widened by the bracket's width, at most
twice, after which the run fails and names the entry and the offset it reached. Later steps take a
secant estimate on the logarithm of the push-out or of the excursion over its bound, moved toward
the midpoint as in the ITP method ("An enhancement of the bisection method average performance
preserving minmax optimality", section 2), and bisect where an end gives no figure, such as a point
whose output never switched. An entry is done when its failing and passing offsets lie within 1 ps,
and the table takes the passing one. A search that needs more than 24 steps fails.

The constraint decks run with ngspice's truncation tolerance ``trtol`` at 1 instead of 0.15. On a
setup deck of ``ug_dlhq_1`` this moved the delays by 0.05 ps at most and saved a quarter of the CPU
time, and a search runs a dozen such decks for every table.

Loaded constraints
------------------

A Liberty constraint table has no load index, so a setup or pulse width searched at the lightest
load must hold at every load that a block may put on the output. The bench ``benches/loaded.py``
(rows ``loaded_setup_CELL`` and ``loaded_pulse_CELL``) runs the characteriser's own setup searches of
both data edges and its pulse-width search, with the decks and criteria above, at every load of the
output's delay index up to its ``max_capacitance``. It takes the fastest constraint slew (0.0186 ns)
on data and enable, runs on the extracted cell at each corner, and compares each figure with the
entry of the Liberty that ``make characterise`` built. It prints the greatest ratio of a searched
figure to the Liberty's, over loads and data edges; the rows allow 1.05, the 5% within which the
Liberty must re-simulate. At the lightest load the bench runs the characteriser's own decks under
signoff's model header, so its figures there lie within 0.1 ps of the Liberty's.

The searched setup was compared once with a hand-written deck on the extracted latch at the
typical corner and 0.3 pF, with D and GATE ramped as in the search and a reference closed 3 ns
after D. At the searched setup (74.8 ps for D rising, 49.8 ps for D falling) Q took the new value
8.4% and 9.5% later than the reference, within the 10% push-out. At half of each, Q kept the old
value.

Characterisation
----------------

``make characterise`` simulates the netlist that ``signoff extract`` writes for each listed cell
with logic, with the kit's ngspice models, at the three locked corners. It writes one fragment for
each cell and corner, ``build/views/lib/CORNER/NAME.lib``, and the library assembler joins the
fragments of the cells that ``signoff/central.toml`` lists into
``build/views/lib/ug_central_CORNER.lib``, under the kit's units, thresholds and table templates.

The cell's function comes from its production rules. The characteriser settles the rules for
every input vector and stored value, which gives the cell's stable states, its arcs with their side
states, and for a cell that holds its output either a Liberty ``latch`` group, when the output
follows one input while the other is at one level and holds otherwise, or the rows of a
``statetable``. A latch's enable arcs are ``rising_edge`` (or ``falling_edge`` for an enable that is
active low), and its data pin carries the setup and hold tables of the constraint searches above.

Tables use the kit's index values and thresholds, with straight-ramp inputs. One deck serves one
input slew. It holds a copy of the cell for each load, all driven by one ramp, and walks through
every arc in turn, so one transient gives a row of every table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - delay and output slew
     - from 50% of the input to 50% of the output, and from 20% to 80% of the output
   * - side state
     - each input vector that lets an arc's output switch is measured, and the table holds the
       slowest at every entry
   * - internal energy
     - the supply's charge over the edge's window, less its standing current and less the charge
       that a rising output puts on the load, times the supply. The load is fed through a source
       of its own, so both charges are integrated at the same time steps and the error of
       integrating the load's current cancels in their difference
   * - pin capacitance
     - input charge over the swing, for every input edge from every state, at the fastest slew
       on the lightest load, as a rise, a fall and an overall mean
   * - leakage
     - the DC operating point of every reachable state, started from the node voltages that a
       transient left in that state, with the power of every source, so that an input's gate
       current counts

A rising and a falling entry of one arc together hold the energy beyond the load's CV², which is
what ``signoff``'s arcs check compares. The split between the two differs from the kit's, and the
falling entry of ``ug_inv_1`` is slightly negative at fast input slews, because the input edge
that turns the PMOS device off returns gate charge to the supply.

A run fails when ngspice reports an error, when a measure is missing, failed or not a number, when
the output is more than 2% of the supply from its rail at the start or end of a window, and when a
leakage state's output is more than 10% of the supply from its rail. Input edges that leave the
output still are not characterised, so the input pins carry no ``internal_power``. Each output's
``max_capacitance`` is the kit's last load index, 0.3 pF.
