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

The same diagram is ``tests/cases/check/inv.stk``. ``wistick stick tests/cases/check/inv.stk --places`` compiles it into a cell 1.44 um (3 sites) wide and lists two access places for A and three for Y.

Rows
----

A ``p`` line and the ``n`` line below it form a group. Each entry is a net, a net followed by ``*`` (contacted to Metal1 in that row), ``.`` (no device in that row) or ``|`` (a diffusion break, in both rows). A gate column carries the same net in both rows, or a different net in each row. Such a split gate has its poly cut between the rows, and each piece needs a contact of its own, so that the n contact usually sits on track 3 and the p contact on track 5.

======== ==========================================================================
key      meaning
======== ==========================================================================
``w=``   finger width of the group's devices in that row, in um
``l=``   gate length in um, the kit's least length where it is not given, and a whole number of 0.01 um
``nf=``  fingers of each gate of the group, an expression of integers and ``drive``
======== ==========================================================================

A later group starts with a gate column and shares the last diffusion of the group before it, so that an output stage can have its own ``nf`` and width. Column numbers run on across groups. With ``nf`` above 1 the group, together with the diffusion it shares, is repeated in mirror image, and the copies of each gate are joined by a poly bar at the gate's contact track. A copied contacted diffusion must then be on a rail, and a folded gate cannot be split.

A contacted diffusion narrower than ``Cnt.a`` plus twice ``Cnt.c`` (0.30 um) is drawn as a dogbone. The Activ under its contacts is widened to 0.30 um, away from the row's rail side, and the column is lengthened by 0.06 um so that the narrow gates beside it keep ``Gat.d`` from the wider Activ. This is how the 0.15 um keepers of wi_detff get their contacts.

Composites
----------

``use PCELL COLUMN`` draws the devices of a few columns as one instance of a composite PCell, starting at the gate column COLUMN. The columns must match the PCell:

============= ============================================================================================
PCell         columns from COLUMN - 1
============= ============================================================================================
wi_tgate      one gate, split or not, between two diffusions that each carry one net in both rows
wi_c2inv      a gate (the clock, split or not) beside VDD and VSS, an uncontacted middle diffusion, and a
              gate with one net beside a diffusion with one net in both rows (the output); mirrored when the
              rails are on the right
wi_keeper     VDD and VSS, one gate net, and a diffusion with one net in both rows; mirrored when the rails
              are on the right
============= ============================================================================================

All columns of a composite lie in one group with one finger, and no inner diffusion may be widened. The instance is drawn with ``contacts=none`` at the plain pitch, so that its Activ, poly and implant are exactly those that ``wi_mosrow`` instances would give. The compiler draws the contacts, pads and wiring as for any other column. A use line that does not match its columns is a conflict of class ``composite``.

Wiring
------

``gate NET COLUMN track T`` puts a poly contact on a gate at track T, and ``gate NET COLUMN y=Y`` puts it at Y um, so that it can sit on an inner strap. The compiler moves the contact sideways by up to the poly enclosure, or, on a gate longer than the contact's poly pad (0.30 um), anywhere along the gate, and turns its Metal1 pad, where a neighbouring column or a diffusion needs the room. A contact keeps ``Cnt.e`` and its poly pad keeps ``Gat.d`` from every Activ of the cell, not only from its own gate's.

``strap m1 track T NET FROM TO`` draws a horizontal Metal1 strap on a routing track. ``strap m1 y=Y NET FROM TO`` draws the same strap with its centre at Y um, between the routing tracks or on one, as the kit's own inner Metal1 lies. Y must be on the 0.005 um grid and leave the strap clear of both rails by ``M1.b`` (0.48 um to 3.30 um). A pin is never drawn off a routing track, so a pin's net may not use this form. A strap joins every contacted diffusion of its net that it reaches and every gate contact of its net on the same track. Where it ends on a gate column whose contact lies on another track, a vertical Metal1 riser joins the two. Straps of one net that end on the same uncontacted diffusion column on different tracks are joined by a vertical Metal1 piece in that column, so that a net can step from one track to another over a stack node.

``strap m1 column C NET FROM TO`` draws a vertical Metal1 strap over column C (on the net's own gate contact where C is a gate column) from track FROM to track TO, so that a net can change tracks away from its diffusion columns. It must touch Metal1 of its net.

``strap m2 track T NET FROM TO`` (or ``y=Y``) draws a horizontal Metal2 strap, 0.20 um wide at its vias, from column FROM to column TO. It gets a Via1 wherever it meets a contact of its net: a gate contact of the net on its track, whose Metal1 pad is then drawn large enough for the via's enclosures and for ``M1.d`` on its own, or a contacted diffusion of the net, whose column Metal1 reaches the strap and gets a Metal1 landing under the via. Where that landing joins no more Metal1 than a contact's cover, as on a keeper's dogbone, it is drawn long along the column with the least Metal1 area (``M1.d``) and moved along the column to keep ``M1.b`` from the rail; where the via's end cover leaves no room for that, it stays plain and the area check reports it. A strap with fewer than two vias is a conflict. A horizontal strap blocks every vertical Metal2 track that it crosses, so it is used only where inner Metal1 runs out, as in sg13g2_sdfbbp_1, whose LEF declares its 4.4 um horizontal Metal2 strap as an obstruction. Every Metal2 shape of a cell is an obstruction in its LEF.

``strap m2 column C NET FROM TO`` draws a vertical Metal2 strap on the 0.48 um routing track nearest column C, from track FROM to track TO, with a Via1 onto Metal1 of the net at each end. Where the routing track is off the column, a Metal1 bridge on each end's track joins the via's landing to the column. It is meant for a cell that cannot be wired in Metal1 alone, for example a net that must cross a horizontal strap of another net. Its Metal2 is an obstruction in the LEF, so it must stay clear of every pin's access places.

``widen COLUMN UM`` lengthens a diffusion column by UM (a multiple of 0.01 um), half on each side of its centre. It makes room for a pad or a riser where the contacted pitch leaves none. The compiler also lengthens every diffusion shared by two gates of unequal width by 0.06 um, because the wider device's Activ would otherwise come within ``Gat.d`` of the narrower gate's poly.

Contacts on a rail net stack from the rail side and run to the rail. Other contacts stack from the side facing the other row, or from the far side where a crossing strap leaves room only there. Contacts are left out where their Metal1 would come too close to a strap of another net. Where the end cover of the last contact would come too close, the 0.05 um cover of ``M1.c1`` is put on the sides of that contact instead.

A net contacted in both rows of one column is joined by Metal1 in that column, unless each row reaches a strap of the net on its own side of the n-well edge. In that case each row keeps its own Metal1 and the band between the rows stays free, so that other nets can cross the column.

``pin`` names the nets that leave the cell. Each pin is all of its net's Metal1, labelled in the top cell, and the compiler grows pads on it at routing-grid crossings, as described under Pins. Every other net with Metal1 is labelled in the top cell too, under its schematic name, so that a bench can probe it in a patched copy of the cell. Only the pins and rails get pin shapes, and only they become LEF pins. A stack node without Metal1 has no label.

Pins
----

A router reaches a Metal1 pin with a Via1 from Metal2. An access place is a crossing of the 0.48 um vertical and 0.42 um horizontal routing tracks, in cell coordinates, where such a via fits:

* the via's Metal1 enclosure (0.29 um by 0.21 um, in either direction, from ``V1.a``, ``V1.c`` and ``V1.c1``) lies inside the pin's Metal1 and keeps ``M1.b`` from the Metal1 of every other net,
* the via's Metal2 (0.20 um by 0.29 um from ``Mn.a``, ``Vn.c`` and ``Vn.c1``), long in the vertical and also long in the horizontal direction, keeps ``Mn.b`` from every Metal2 of the cell, because a router may turn the via either way (a pad one routing track from a 0.20 um strap clears it by 0.175 um when long in y, so that crossing is no place),
* the via keeps ``V1.b`` from every other via of the cell.

Every pin must have at least two access places. ``wistick stick FILE --places`` compiles a diagram and lists the access places of each pin. After the cell is wired, the compiler grows the via enclosures as pads on the pin's Metal1 at the crossings where these rules allow, up to three a pin, keeping 0.09 um from the cell's side edges for abutment. The rule check then counts the places on the finished cell.

Because the cell width is a whole number of sites, the tracks fall on the same places in every flip and every row.
Placement
---------

Every gate-to-diffusion step is half the contacted gate pitch (``Cnt.a`` plus twice ``Cnt.f`` plus the gate length), and a widened diffusion adds half its widening to each of its two steps. Every run of equal fingers at the plain pitch in a row is one ``wi_mosrow`` instance, and a widened diffusion is filled with Activ between two runs. The cell width is the devices' span plus the ``Act.b`` margin at each side, rounded up to whole 0.48 um sites. The compiler tries every 5 nm shift of the columns inside the cell, draws the cell at each and keeps the shift nearest the centre whose drawing is clean and gives every pin two access places. A cell with a Metal2 strap that finds no shift on the tracks is tried once more one site wider.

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
widths           a row narrower than ``Act.a``
lengths          a gate shorter than ``Gat.a``; p and n lengths of one group that differ
pitches          straps of different nets on one layer whose lines come closer than ``M1.b`` or ``Mn.b``,
                 allowing for the sideways room of a contact that a strap ends on;
                 after compiling, every strap against every shape of its layer (straps, landings, pads and
                 contacts' metal): Metal1, Metal2 or poly closer than ``M1.b``, ``Mn.b`` or ``Gat.b``, a
                 Metal1 or Metal2 line closer than ``M1.e`` or ``Mn.e`` beside a line wider than ``M1.e_w``
                 or ``Mn.e_w`` over a parallel run longer than ``M1.e_cr`` (as the kit's deck measures it),
                 a notch, a short, or a piece of Metal1 under ``M1.d``
fit              a finger wider than the template holds; a track outside 2 to 7 or an inner strap outside
                 0.48 um to 3.30 um; a poly contact closer to a diffusion than ``Cnt.e``
connectivity     a contact with no device beside it; a gate net with no contact; a pin on a net that no
                 metal reaches; a net that appears once, other than an inner stack node; a widened column
                 that is not a diffusion; a Metal2 strap end with no Metal1 of its net under it; a horizontal
                 Metal2 strap with fewer than two vias; a vertical
                 Metal1 strap that touches no Metal1 of its net; a split gate net with no contact
composite        a use line whose columns do not match its PCell
grid             a pin with fewer than two access places (the count names the places lost under Metal2 or
                 beside a via); a pin's net on an inner Metal1 strap off the routing tracks; a gate length that is not a whole number of 0.01 um, which would put half
                 pitches and so the columns off the 0.005 um grid
================ =========================================================================================

A garbled line, an unknown keyword or a missing row stops the check with one error line and exit code 2. So do a missing, empty or non-text file.
