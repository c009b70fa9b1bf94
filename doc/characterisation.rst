Characterisation of flip-flops
==============================

``wistick/sequential.py`` characterises flip-flops that store on one clock edge or on both, on the netlist that ``signoff extract`` writes. It shares the job queue, the decks' header, the ramp and settling rules and the result parsing of ``wistick/characterise.py``. Inputs are straight ramps, thresholds are the kit's (50 % for delays, 20 % to 80 % for slews) and the maximum time step is 5 ps. An input held at one level (RESET_B of sg13g2_dfrbp_1) is tied through 1 ohm, because with an ideal source on it ngspice stopped with "timestep too small" at corners of the clock and data waveforms.

Tables
------

============================ ====================================================================================
figure                       how it is measured
============================ ====================================================================================
clock to output              one transient for each point of a 5 by 5 table of clock slew and output load, taken
                             from the kit's index with its end points. The clock runs from low through a sequence
                             that sets the output low and then measures every arc once: for a single-edge
                             flip-flop the output rising and falling on its edge, for a dual-edge one the output
                             rising and falling on each edge. The data changes midway between the end of the
                             clock ramp before and the edge it sets up. A point whose output is not within 1 % of
                             VDD of its rail at the end of a measured edge's half period runs again with a
                             longer settling time.
setup and hold               a search for each clock edge, each data sense and each of the 2 by 2 points at the
                             end points of the kit's constraint index (data slew and clock slew 0.0186 ns and
                             2.5074 ns). The constraint is the data-to-clock time, 50 % to 50 %, at which
                             clock-to-output has grown by 10 % over a reference cycle with 1.5 ns of margin, with
                             4.8 fF on the output. Each search is two transients: a sweep of offsets from -1 ns to
                             1 ns, 0.1 ns apart, one clock cycle each, and a second sweep 10 ps apart between the
                             last failing and the first passing offset. In each cycle a storing edge first loads
                             the old value. A sweep that does not turn from failing to passing exactly once is an
                             error, as is a reference cycle that does not store.
clock energy                 in the same transient, the supply's energy over each clock edge's half period, less
                             the supply current at its end over the same time (the new state's leakage) and the
                             charge the load took where the output rose, for each edge kind with the output
                             rising, falling and held; the sequence ends with one edge of each kind that changes
                             nothing, with the data and the output low
minimum pulse width          the narrowest clock pulse, high and low, 50 % to 50 %, after which the new data is
                             stored, each width tried with the output rising and then falling, at the two clock
                             slews of the constraint index. A pulse narrower than the clock ramp is a triangle
                             whose peak still passes the middle. A first sweep of 21 widths from 0.02 ns to the
                             ramp plus 0.6 ns and a second of 21 between its last failing and first storing width
                             make two transients
pin capacitance              the charge into the clock over a 0.0966 ns rise and fall with the data low, and into
                             the data over a rise and fall with the clock low, over VDD, with no stored value
                             changing
============================ ====================================================================================

``sequential.characterise`` runs every table and search of every flip-flop at every corner through the characteriser's one queue: the clock tables, the pins and every first sweep together, then every second sweep, then the clock points that had not settled. Leakage is not measured yet. No wistick flip-flop is characterised yet: wi_detff_1 is drawn and extracted, and the characteriser has not been run on it (``plan:characterise:sequential`` in ``signoff/pending``).

Views
-----

``wistick/flop_views.py`` writes a flip-flop's Liberty and Verilog from these results. The Liberty keeps the state in one ff group for each storing edge, IQ1 clocked on CLK and IQ2 on !CLK, and a dual-edge cell's Q is (CLK & IQ1) | (!CLK & IQ2). Q has a rising_edge and, for a dual-edge cell, a falling_edge arc, each with both senses of Q, and D has setup and hold against each storing edge with rise and fall constraints at the 2 by 2 points. CLK has its minimum pulse widths (rise_constraint for the high pulse, fall_constraint for the low one) and its energy with the output held, and Q's internal power is the clock edge's energy with Q moving, the larger of the two edges. The Verilog model keeps one state register loaded with a nonblocking assignment on every storing edge and drives Q from it alone, so that a dual-edge register does not race in zero-delay simulation. Its specify block takes the clock-to-Q delays at one table point and ``$setuphold`` and ``$width`` at the fastest slews, because a hold time may be negative. ``tests/test_flop_views.py`` writes both for stand-in single- and dual-edge results, and shows that OpenSTA and Yosys read the Liberty without a warning and that the dual-edge model in Icarus Verilog stores D on each of 40 clock edges.

sg13g2_dfrbp_1 beside the kit's Liberty
---------------------------------------

``benches/kit_flop_study.py`` characterises sg13g2_dfrbp_1, extracted by ``signoff extract signoff/wistick.toml sg13g2_dfrbp_1``, at typ_1p20V_25C with RESET_B held high, and reads the kit's Liberty of the same corner at the same points. Its run of 2026-12-20 through ``sequential.characterise`` took 66 transients, 45.5 CPU-minutes and 769 s on 6 workers while a CI run used the machine's other cores. An earlier run of the same searches one after the other, on an otherwise idle machine, took 30.6 CPU-minutes and gave the same tables.

Clock to Q, CLK rising, in ns. Over all 25 points the median error against the kit's table is -3.1 % for delays and -0.7 % for slews.

=========== ========= ======== ======== ======== ========
CLK slew    load (pF) Q rise   kit      Q fall   kit
=========== ========= ======== ======== ======== ========
0.0186      0.001     0.1604   0.1899   0.1595   0.1723
0.0966      0.0234    0.2586   0.2866   0.2472   0.2616
2.5074      0.3       1.3364   1.3576   1.1422   1.1434
=========== ========= ======== ======== ======== ========

Setup and hold of D against CLK rising, in ns:

====== ==== ========= ========== ====== ======
kind   D    D slew    CLK slew   ours   kit
====== ==== ========= ========== ====== ======
setup  rise 0.0186    0.0186     0.170  0.112
setup  rise 0.0186    2.5074     -0.010 -0.037
setup  rise 2.5074    0.0186     0.660  0.515
setup  rise 2.5074    2.5074     0.420  0.307
setup  fall 0.0186    0.0186     0.150  0.115
setup  fall 0.0186    2.5074     -0.140 -0.169
setup  fall 2.5074    0.0186     0.710  0.606
setup  fall 2.5074    2.5074     0.410  0.336
hold   rise 0.0186    0.0186     -0.030 -0.056
hold   rise 0.0186    2.5074     0.210  0.064
hold   rise 2.5074    0.0186     -0.350 -0.339
hold   rise 2.5074    2.5074     -0.280 -0.257
hold   fall 0.0186    0.0186     -0.010 -0.032
hold   fall 0.0186    2.5074     0.090  0.210
hold   fall 2.5074    0.0186     -0.280 -0.415
hold   fall 2.5074    2.5074     -0.260 -0.242
====== ==== ========= ========== ====== ======

Minimum pulse width of CLK, in ns:

===== ========= ====== ======
level CLK slew  ours   kit
===== ========= ====== ======
high  0.0186    0.101  0.112
high  2.5074    0.543  4.138
low   0.0186    0.136  0.131
low   2.5074    0.460  4.138
===== ========= ====== ======

Energy of the clock's own edges with D and Q held low, at 1 fF on Q, against the kit's internal power of CLK when (!D * RESET_B * !Q * Q_N), in fJ:

=========== ====== ====== ====== ======
CLK slew    rise   kit    fall   kit
=========== ====== ====== ====== ======
0.0186      9.03   10.82  13.25  10.71
0.0966      8.67   10.45  12.95  10.37
0.3294      9.03   10.70  13.36  10.75
1.263       12.35  13.78  16.74  13.90
2.5074      17.62  18.73  22.04  18.97
=========== ====== ====== ====== ======

Pin capacitance, in fF:

==== ===== ===== =====
pin  edge  ours  kit
==== ===== ===== =====
CLK  rise  3.321 2.970
CLK  fall  3.320 2.536
D    rise  2.055 1.417
D    fall  2.055 1.682
==== ===== ===== =====

This is a comparison, not a pass mark. The extracted netlist sets ``pre_layout=0`` on every device and holds the drawn wiring instead of the models' overlap allowance, and the kit's tables come from its own characterisation, whose input edge and constraint criterion are not stated in its Liberty. The clock-to-Q delays of the extracted cell sit 3 % below the kit's in the median, and 15.5 % below at the fastest clock and lightest load of the table above. The setup times found here lie 0.03 ns to 0.15 ns above the kit's, which points to a stricter criterion than the kit's (a 10 % push-out of clock-to-Q with 4.8 fF on Q). The hold times mostly agree within 0.03 ns, and differ by up to 0.15 ns where one of the two slews is at 2.5074 ns. At the fast clock the minimum pulse widths lie within 0.011 ns of the kit's. At 2.5074 ns the kit's figure is close to the whole ramp (4.18 ns), as if its pulse had to reach both rails, whereas the search here lets a triangular pulse store the data once its peak has passed the middle, so the two are not the same measure there. The capacitances count the whole charge over the swing, Miller charge included, as the combinational characteriser does. The clock's rising edge draws 6 % to 17 % less than the kit states and its falling edge 16 % to 25 % more, so that a whole clock period lies 3.5 % to 5.2 % above the kit's.

Checks of the method
--------------------

``tests/test_sequential.py`` tests the search and the arc picking on stand-in results: a sweep just inside and just past each bracket (never passing, passing from the start, passing and failing again, a reference that does not store), a delay at exactly 1.1 times the reference and 1 % above it, missing, repeated, garbled and failed ngspice results, the worse of the two clock edges' setup and hold in both orders, and the clock sequences of single- and dual-edge flip-flops. It also compares one clock-to-Q point and one setup point with the hand-written deck ``tests/cases/sequential/dfrbp_1ps.sp`` at a 1 ps step, on the kit's own SPICE netlist of sg13g2_dfrbp_1 at typ_1p20V_25C. There, clock-to-Q (0.0966 ns, 23.4 fF) agreed within 0.1 % for both senses of Q, the falling clock edge left Q unmoved, and the setup found for D rising (0.120 ns at 0.0186 ns on both pins) passed the 10 % push-out in the 1 ps deck while 10 ps less failed it.
