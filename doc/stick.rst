Stick diagrams
==============

A stick diagram describes one row cell as a sequence of columns with a p row above an n row. Gate columns and diffusion columns alternate, so that column 0 is a diffusion, column 1 a gate, and so on. Horizontal tracks are 0.42 um apart and numbered from the bottom rail, so that track 4 lies at 1.68 um.

.. code-block:: text

   cell wi_inv_t
   #     0     1  2
   p     VDD*  A  Y*   w=0.96
   n     VSS*  A  Y*   w=0.56
   gate  A 1 track 4
   strap m1 track 4 A 0 1
   strap m1 track 5 A 1 1
   pin   A Y

Rows
----

A ``p`` line and the ``n`` line below it form a group. Each entry is a net, a net followed by ``*`` (contacted to Metal1 in that row), ``.`` (no device in that row) or ``|`` (a diffusion break, in both rows). A gate column carries the same net in both rows.

======== ==========================================================================
key      meaning
======== ==========================================================================
``w=``   finger width of the group's devices in that row, in um
``l=``   gate length in um, the kit's least length where it is not given
``nf=``  fingers of each gate of the group, an expression of integers and ``drive``
======== ==========================================================================

A later group starts with a gate column and shares the last diffusion of the group before it, so that an output stage can have its own ``nf`` and width. Column numbers run on across groups. With ``nf`` above 1 the group, together with the diffusion it shares, is repeated in mirror image, and the copies of each gate are joined by a poly bar at the gate's contact track. A copied contacted diffusion must then be on a rail.

Wiring
------

``gate NET COLUMN track T`` puts a poly contact on a gate at track T. The compiler moves the contact sideways by up to the poly enclosure, and turns its Metal1 pad, where a neighbouring column needs the room.

``strap LAYER track T NET FROM TO`` draws a horizontal strap on ``m1`` or ``m2``. A Metal1 strap joins every contacted diffusion of its net that it reaches and every gate contact of its net on the same track. Where it ends on a gate column whose contact lies on another track, a vertical Metal1 riser joins the two. A Metal2 strap takes a Via1 at each end, either on a gate contact of its net on that track or on Metal1 of its net that reaches the end column.

A net contacted in both rows of one column is joined by Metal1 in that column. Contacts on a rail net stack from the rail side and run to the rail. Other contacts stack from the side facing the other row. Contacts are left out where their Metal1 would come too close to a strap of another net.

``pin`` names the nets that leave the cell. Each pin is drawn as all of its net's Metal1, labelled in the top cell.

Placement
---------

Every gate-to-diffusion step is half the contacted gate pitch (``Cnt.a`` plus twice ``Cnt.f`` plus the gate length), so that every run of equal fingers in a row is one ``wi_mosrow`` instance. The cell width is the devices' span plus the ``Act.b`` margin at each side, rounded up to whole 0.48 um sites. The compiler tries every 5 nm shift of the columns inside the cell and keeps the one nearest the centre that gives every pin two crossings of the routing grid (0.48 um in x, 0.42 um in y).

The rows are placed as the kit's cells place them, with every limit taken from the kit's rule file.

========================== ============================================================ ========
value                      from                                                         SG13G2
========================== ============================================================ ========
n row bottom               tie half height plus ``Gat.d`` and ``Gat.c``, or plus        0.48 um
                           ``pSD.c1`` and ``pSD.j``, whichever is greater
p row top                  cell height less the same terms with ``pSD.d1`` and          3.30 um
                           ``pSD.i``
widest n finger            n-well edge (1.75 um) less ``NW.d``, less the n row bottom   0.96 um
widest p finger            p row top less the n-well edge and ``NW.c``                  1.24 um
usable tracks              Metal1 clear of both 0.44 um rails by ``M1.b``               2 to 7
========================== ============================================================ ========

Rule check
----------

``wistick stick FILE --check`` reads the diagram and reports each conflict with its line and column, the rule, the kit's value and the diagram's value. The rule values come from ``sg13g2_tech_mod.json`` of the kit.

================ =========================================================================================
class            conflicts
================ =========================================================================================
widths           a row narrower than ``Act.a``; a contacted row narrower than ``Cnt.a`` plus twice ``Cnt.c``
lengths          a gate shorter than ``Gat.a``; p and n lengths of one group that differ
pitches          straps of different nets on one track and layer closer than ``M1.b`` or ``Mn.b``;
                 after compiling, any Metal1, Metal2 or poly of different nets closer than the kit allows
fit              a finger wider than the template holds; a track outside 2 to 7; a poly contact closer to
                 a row than ``Cnt.e``
connectivity     a contact with no device beside it; a gate net with no contact; a pin on a net that no
                 metal reaches; a net that appears once, other than an inner stack node
grid             a pin that covers fewer than two routing-grid crossings
================ =========================================================================================

A garbled line, an unknown keyword or a missing row stops the check with one error line and exit code 2. So do a missing, empty or non-text file.
