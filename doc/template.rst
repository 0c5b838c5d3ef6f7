Cell template
=============

Every cell of the library is drawn on the row of IHP's own standard cells, so that you can place
unison-gates cells and sg13g2_stdcell cells side by side in one row of a block. A cell is 3.78 um
high, sits on the kit's ``CoreSite`` and is a whole number of sites wide. Its rails, wells and
implant boxes continue those of the kit cells, so a kit NAND can drive ``GATE`` of ``ug_icg_1``
from the next site, and kit flip-flops can sit beside the C-elements they hand data to.

The values live once, in ``tech/template.toml``. The klayout.db back end, the lclayout technology
file, the LEF writer and the OpenROAD platform all read that file. If you change a value, change
this page and the design review table with it, and rebuild every cell with ``make cells``.

Row and tracks
--------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - cell height
     - 3.78 um, nine Metal1 pitches of 0.42 um
     - the kit's height, so the rails of both libraries meet
   * - site
     - ``CoreSite``, 0.48 by 3.78 um, CLASS CORE, SYMMETRY Y
     - the kit's site, so one row type holds both libraries
   * - rails
     - Metal1, 0.44 um wide, centred on y = 0 (VSS) and y = 3.78 um (VDD), across the whole width
     - the kit's rails
   * - Metal1 tracks
     - y = 0.42 k; pins use tracks 2 to 7
     - a Via1 landing on track 1 or 8 would come 0.105 um from a rail, under M1.b
   * - Metal2 tracks
     - x = 0.48 k, as the kit's technology LEF
     - one track grid for both libraries
   * - pins
     - Metal1, each with one Via1 landing or more
     - one access point per pin at the least, a second where the cell leaves room
   * - Metal2 in cells
     - none
     - the block router owns Metal2

A landing counts where a Metal2 track (x = 0.48 k um) crosses a pin track (y = 0.42 k um, k = 2
to 7) and the pin's Metal1 encloses a 0.19 um Via1 by V1.c and V1.c1 in either direction. The
router requires one landing on every pin and then seeks two, on two Metal2 columns. As drawn now,
``ug_inv_1`` and ``ug_c2_1`` have two landings on every pin, and ``ug_dlhq_1`` has one on each of
D, GATE and Q.

Wells and implants
------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - NWell
     - y from 1.75 to 4.17 um, 0.24 um past each side edge
     - the kit's boundary; the side overhang gives P+ Activ 0.11 um from the edge its NW.c enclosure
   * - pSD over the PMOS row
     - y from 1.76 to 3.60 um, 0.07 um past each side edge, in every cell
     - pSD.i enclosure of the PMOS gates, and 0.03 um (pSD.d1) from the kit's N+ tie strip under VDD
   * - pSD under VSS
     - y from -0.18 to 0.18 um, 0.07 um past each side edge, in every cell
     - continues the kit's substrate tie strip, whose own piece is under the pSD.k area
   * - Activ
     - 0.11 um or more from each side edge
     - with the 0.07 um pSD overhang this keeps pSD.c, and it is more than half of Act.b

Because a kit cell's pSD box ends 0.07 um past its edge, a row gap of one site with no pSD in it
would leave a 0.34 um notch at best and 0.27 um beside a cell with a larger overhang. Every unison
cell, including ``ug_fill_1`` and ``ug_tap``, therefore carries both pSD boxes.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Reason
   * - NMOS row
     - Activ within y 0.48 to 1.23 um, so one finger is up to 0.75 um wide
     - 0.33 um from the kit's P+ tie strip under VSS, 0.52 um below the NWell
   * - PMOS row
     - Activ within y 2.06 to 3.26 um, so one finger is up to 1.20 um wide
     - NW.c from the well edge, pSD.i to the pSD top
   * - width unit
     - 0.30 um, one contact with its Activ enclosure
     - a literal ``A<2>`` is a 0.60 um device
   * - default widths
     - 2 units for NMOS, 4 for PMOS
     -
   * - gate length
     - 0.13 um for every device, keepers included
     - keepers are series stacks of minimum-length devices
   * - gate pitch
     - 0.51 um where a contact sits between two gates, 0.31 um in a series stack without one
     - Cnt.f and Gat.b
   * - wider devices
     - folded into equal fingers
     -

Taps
----

Logic cells hold no ties. ``ug_tap`` is one site wide and carries the kit's tie strips: P+ Activ
under VSS and N+ Activ under VDD, each 0.30 um high and contacted to its rail. Place one in every
row at least every 20 um (LU.a and LU.b). Kit cells beside the library's are tied through their
own strips.
