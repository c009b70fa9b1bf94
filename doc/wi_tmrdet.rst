wi_tmrdet
=========

wi_tmrdet is a triple-redundant dual-edge D flip-flop: three wi_detff_1 copies store D at every clock edge, and a
wi_maj3 voter gives Q as the majority of their outputs, so that a particle strike that upsets one copy does not
reach Q. This page covers the schematic and the strike proofs on it. The layout, which places three drawn
wi_detff_1 and the voter in one row cell, waits for the drawn wi_detff_1; until then signoff holds the schematic to
the seu rows (items ``seu_flips/schematic`` and ``seu_unstruck/schematic``), and the layout's checks stand in
``signoff/pending``.

Ports
-----

====== ========= ==============================================
port   direction function
====== ========= ==============================================
CLK    input     clock, both edges active
D      input     data
Q      output    the majority of the three copies: D at the last clock edge
VDD    supply    1.2 V
VSS    supply    0 V
====== ========= ==============================================

Circuit
-------

``cells/wi_tmrdet.py`` builds the cell as an Hdl21 hierarchy: instances ``x1``, ``x2`` and ``x3`` of the wi_detff_1
module share CLK, D, VDD and VSS, and their outputs ``q1``, ``q2`` and ``q3`` drive inputs A, B and C of the voter
instance ``xv`` of wi_maj3_1, whose output is Q. The CDL keeps the hierarchy: one subcircuit each of wi_detff_1 and
wi_maj3_1 and a call card for each instance under the instance's own name, so that a bench reaches a copy's nets as
``xdut.x1.MID`` (``cdl/wi_tmrdet_1.cdl``, written by ``wistick build wi_tmrdet_1 --schematic``).

What is not protected
---------------------

A strike is masked only where it upsets one copy. These are shared, and the strike bench leaves them out:

* CLK and D, which every copy samples: a transient on them reaches all three copies at once;
* VDD and VSS;
* the voter and Q, whose own strikes are counted separately below (Voter), and which the voter of the next register
  does not mask either.

A second upset in another copy while the clock is stopped is not masked either: a struck copy is written back at the
next clock edge while D is unchanged, so upsets do not accumulate while the clock runs, but two copies upset between
edges outvote the third.

Strike bench
------------

``benches/seu.py`` is a ``command`` bench of ``signoff/wistick.toml``. signoff runs it once for each CI corner on
the netlist under test, the converted schematic until the layout exists. Its net list comes from the schematic
hierarchy, not from the netlist under test (design review R10): the 20 nets inside wi_detff_1 (every signal of its
module that is not a port) in each of the three copies, and each copy's output, 63 nets in all. Each listed net must
be present in the netlist under test, as ``xdut.x1.mid`` under a copy's instance or as ``xdut.x1_mid`` in a flat
extracted cell, or the bench fails.

For each net, each stored value and the middle of the high and of the low clock phase, one double-exponential
current of 500 fC (rise time constant 5 ps, fall 50 ps) takes charge off the net if it is high at that moment and
puts charge on it if it is low, as an unstruck run of the same stimulus shows. Q flips when it crosses VDD/2 within
two clock periods after the strike starts. The bench prints the planned count (four a net), the strikes made, the
flips, the strikes that upset the struck copy's own output, and the unstruck count (planned less made), with its
transients and CPU time.

The strikes share transients: the clock runs at 2 ns (1 ns a phase), D holds each stored value for two periods
before its first strike, and each strike has a slot of three periods of its own, so that the struck copy has been
written back before the next slot starts. Sixteen strikes go into one transient of 100 ns, and the transients run
on every core through the characteriser's queue, one ngspice thread each.

Count
~~~~~

The cost was counted item by item before the bench was run at both corners (design review R19). A strike slot of
6 ns takes about 375 time points of the three-copy cell (6002 points for the 16 slots and settling times of one
100 ns transient at typ_1p20V_25C).

============================== ============================================= ===========
item                           count                                         transients
============================== ============================================= ===========
copies' nets, each corner      63 nets x 2 values x 2 phases = 252 strikes   16, and 1 unstruck run
voter's nets, each corner      6 nets x 2 values x 2 edges x 4 leads = 96    6, and 1 unstruck run
                               strikes on a pair of registers
both CI corners                2 x 348 strikes                               48
voter-tie fault, both corners  the same again, under the patch               48
qcrit, each corner             80 cases, at most 11 rounds                   about 22
============================== ============================================= ===========

The signoff run of 2026-12-20 took 5.4 and 5.5 CPU-minutes for the seu bench at the two corners, 6.3 and 6.4 under
the voter-tie fault, and 0.8 each for qcrit: about 25 CPU-minutes, 3 to 4 minutes on 8 cores and about 13 minutes
on 2, against the 60-minute CI limit. The benches' ``minutes = 20`` in ``signoff/wistick.toml`` is about six times
the two-core time of one corner's seu run, the longer of the two. ``make corners`` does not run the strike bench: its seven corners would add
about 40 CPU-minutes, 20 minutes on two cores, so the rows are held at the two CI corners, and
``wistick_corners:spec:seu_flips`` says so in ``signoff/pending``.

Results
~~~~~~~

From the signoff run of 2026-12-20, on the schematic:

================ ======= ====== ================== ===== ========
corner           planned made   struck copy upset  flips unstruck
================ ======= ====== ================== ===== ========
typ_1p20V_25C    252     252    81                 0     0
slow_1p08V_125C  252     252    90                 0     0
================ ======= ====== ================== ===== ========

A third of the strikes flip the struck copy's own output for at least a moment, and none reaches Q.

Voter
~~~~~

After the copies, the bench strikes the voter's own nets (nY, n1, n2, p1 and p2 of ``xv``) and Q with the same
500 fC, 20, 50, 100 and 200 ps before each clock edge and with each stored value, while Q feeds a second
wi_tmrdet_1, and counts the strikes that the second register stores (``seu.voter_stored``; design review S2). In
the signoff run of 2026-12-20 the second register stored 15 of 96 strikes at typ_1p20V_25C and 9 of 96 at
slow_1p08V_125C, every one of them 100 ps or 200 ps before the edge, on Q or on nY, p1 or p2. The voter is
therefore not protected, and ``plan:seu:voter_stored`` stands in ``signoff/pending`` with the figure.

Decision on skew: D needs skew into the copies for the voter of the register before it to be masked, since all
three copies now sample the same transient on D at the same edge. A delay on D of at least the width of a voter
transient (about 200 ps from these runs) into two of the copies, different for each, would let at most one copy
sample it. That changes the cell's setup time and its D pin, and it is not built here: the schematic keeps D shared,
and the voter stands as unprotected with its count.

Random draw
~~~~~~~~~~~

``benches/seu.py --seed S --draws N`` strikes N random nets of all three copies at random moments of their phase
with charges drawn log-uniformly between 10 fC and 1000 fC and a random sense, and lists each strike that flips Q.
CI never runs it and nothing holds it: it is a score. ``make study`` runs it with seed 1 and 200 draws at
typ_1p20V_25C on the schematic (``build/study/draw.txt``); its run of 2026-12-20 made all 200 strikes, and none
flipped Q.

Faults
------

``tests/faults/tmrdet_voter_tie.patch`` feeds voter input B from copy x1 as well as input A, so that one upset of
x1 decides Q. It is a ``[[fault]]`` entry of ``signoff/wistick.toml`` that must fail ``spec:seu_flips/schematic``;
its build remakes the schematic's netlist and CDL only (design review R11). In the signoff run of 2026-12-20 the
patched copy gave 26 flips at typ_1p20V_25C and 27 at slow_1p08V_125C, and the faults check passed.

Design review S1 asks for the case that a strike list of x1 alone would miss: voter input C fed from x2, so that
maj(x1, x2, x2) follows x2. ``signoff sim signoff/wistick.toml seu --schematic --corner typ_1p20V_25C`` on a patched
copy of 2026-12-20 gave 26 flips, every one on a net of x2 or on q2, for example 500 fC taken off ``x2.MID`` with
0 stored in the high phase.
