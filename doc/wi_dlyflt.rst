wi_dlyflt
=========

wi_dlyflt_1 is a single-event-transient filter. Y follows A, but a pulse on A shorter than the filter's window never reaches Y, so that a glitch from a particle strike on a wire is stopped before it is stored. It is placed on asynchronous inputs and in front of registers whose data may carry such glitches.

Ports
-----

====== ========= ==============================================
port   direction function
====== ========= ==============================================
A      input     data
Y      output    A, with pulses shorter than the window removed
VDD    supply    1.2 V
VSS    supply    0 V
====== ========= ==============================================

Circuit
-------

A drives a chain of four inverters, whose output Ad is A delayed. A and Ad drive an inverting C-element (two stacked devices in each network), whose output Yb falls only when both are high and rises only when both are low. While A and Ad differ, both networks are off and a weak feedback inverter from Y holds Yb. An output inverter drives Y from Yb.

A pulse on A that ends before Ad has followed it never has A and Ad equal at the new level, so Yb keeps its value and Y does not move. A longer pulse overlaps Ad for a while and Y follows it, delayed by the chain. The threshold between the two is the chain's delay for the edge that starts the pulse plus the time the C-element needs to move Yb past its switching point, so high pulses (from A at 0) depend on the chain's rising delay and low pulses (from A at 1) on its falling delay. The chain has an even number of stages, so that the two delays differ little.

======== ============= ======== ======== ==============================================
device   type          W (um)   L (um)   role
======== ============= ======== ======== ==============================================
NC1..4   sg13_lv_nmos  0.15     0.24     delay chain
PC1..4   sg13_lv_pmos  0.30     0.24     delay chain
NA, NB   sg13_lv_nmos  0.50     0.13     C-element, A at VSS and Ad at Yb
PA, PB   sg13_lv_pmos  0.96     0.13     C-element, A at VDD and Ad at Yb
NK       sg13_lv_nmos  0.15     0.60     keeper of Yb, gate Y
PK       sg13_lv_pmos  0.15     0.60     keeper of Yb, gate Y
NO       sg13_lv_nmos  0.74     0.13     output inverter
PO       sg13_lv_pmos  1.12     0.13     output inverter
======== ============= ======== ======== ==============================================

The long gates of the chain give the window with four stages. The keeper is 0.60 um long and the C-element's pmos devices are 0.96 um wide because a first trial on the schematic, with a 0.15/0.13 um keeper and 0.50 um pmos devices, held Yb against the C-element, so that Y never moved.

The chain was sized on the extracted cell, because its nodes carry so little gate capacitance that the wiring sets much of the delay: with 0.35 um gates the schematic gave thresholds of 424 ps and 432 ps at typ_1p20V_25C and the extracted cell 554 ps and 581 ps. A gate length must be a whole number of 0.01 um, so that the columns of the layout stay on the 5 nm grid.

Window
------

``benches/window.py`` drives A with single pulses of both polarities, from an ideal source (20 ps edges) and through sg13g2_buf_1 with 3 fF and 30 fF of wire on A, with 5 fF on Y. The width of a pulse is taken at A, from 50 % of its leading edge to 50 % of its trailing edge, and the source pulse through the buffer is corrected until the width at A lies within 1 ps of the width wanted, never below 237.5 ps for the short pulse and never above 735 ps for the long one. A pulse is blocked when Y stays within 10 % of VDD of its resting rail, and passed when Y comes within 10 % of the other rail. For each drive and polarity the bench tries the 237.5 ps and 735 ps pulses, then bisects the threshold between them in 10 transients. A threshold outside that range is searched down to 40 ps or up to 2000 ps instead, after one more transient at that end, so that a cell with a shortened chain still gives a figure. The searches of the drives and polarities run side by side on every core. signoff runs the bench on the extracted cell (``[[bench]]`` window in ``signoff/wistick.toml`` and ``signoff/wistick_corners.toml``). The locked rows take the least threshold over every drive and polarity, and the project's rows ``dlyflt1_threshold_greatest`` and ``dlyflt1_threshold_greatest_typ`` hold the greatest to the tops of the same bands.

================= =============== ==============
corner            high pulses     low pulses
================= =============== ==============
typ_1p20V_25C     397.83 ps       417.02 ps
slow_1p08V_125C   649.74 ps       672.33 ps
fast_1p32V_m40C   262.64 ps       271.87 ps
slow_1p08V_m40C   587.06 ps       631.27 ps
typ_1p20V_125C    438.39 ps       449.20 ps
sf_1p08V_m40C     477.50 ps       481.51 ps
sf_1p08V_125C     530.58 ps       525.48 ps
fs_1p08V_m40C     452.36 ps       519.29 ps
fs_1p08V_125C     514.67 ps       547.47 ps
================= =============== ==============

The table is from ``make corners`` (``signoff run signoff/wistick_corners.toml``) on the extracted cell, 2026-12-20, whose first two rows ``signoff run signoff/wistick.toml`` gave too in the same session.

Both typical thresholds lie inside 380 ps to 435 ps, and every corner lies inside 250 ps to 700 ps, so that 237.5 ps pulses are blocked and 735 ps pulses pass everywhere. Just below each threshold lies a band a few picoseconds wide in which Y moves only partly (on the schematic with 0.35 um chain gates at typ_1p20V_25C, Y reached 0.79 V). Such pulses count as not passed, so each threshold is the least width that brings Y to the other rail.

The threshold was compared with a second simulation on the schematic at typ_1p20V_25C (``tests/test_window.py``): the chain's delay from A to Ad for the starting edge plus the C-element's delay from Ad to Yb matches each threshold within 20 %, and the slower chain edge gives the larger threshold. The chain's delay alone falls more than 20 % short of the threshold, and that comparison stays in the tests as an expected failure.

The fault ``tests/faults/dlyflt_short_chain.patch`` deletes two of the chain's four inverters from the schematic and the stick diagram. On the patched schematic the window bench found thresholds of 211.22 ps and 209.87 ps at typ_1p20V_25C (``signoff sim signoff/wistick.toml window --schematic`` on a patched copy, 2026-12-20), below the typical band and below 237.5 ps. signoff's faults check plants it in CI and it fails ``dlyflt1_threshold_typ``.

Delay and layout
----------------

=================================== =============================== ===========================================
item                                value                           source
=================================== =============================== ===========================================
A to Y, 96.6 ps input slew, 23.4 fF 524 ps rising, 536 ps falling   ``lib/wistick_typ_1p20V_25C.lib``
same at slow_1p08V_125C             838 ps rising, 846 ps falling   ``lib/wistick_slow_1p08V_125C.lib``
A capacitance                       4.70 fF                         ``lib/wistick_typ_1p20V_25C.lib``
width                               8.16 um (17 sites)              ``wistick build wi_dlyflt_1``
area                                30.84 um2                       signoff figure ``wi_dlyflt_1.area_um2``, 2026-12-20
Metal2                              none
=================================== =============================== ===========================================

The chain inverters stand apart, each between diffusion breaks. A runs over them on track 4 to the C-element. Each chain output reaches the next gate on track 3 from its n row and on track 5 from its p row, so that the gate's poly joins the two and track 4 stays free for A. The C-element is drawn as a ``wi_c2inv`` composite and the keeper as a mirrored ``wi_keeper``. The keeper shares the Yb diffusion with the C-element and the rail diffusion with the output inverter.

The block flow takes a cell whose function is Y = A for a buffer, so the routed block must keep every wi_dlyflt_1 instance with set_dont_touch and list the cell in DONT_USE_CELLS (design review R1).

Use in a flow
-------------

The cell is instantiated in the netlist and is in the flow's ``DONT_USE_CELLS``, and every instance gets dont_touch before floorplan (``block/pre_floorplan.tcl``). Its function is Y = A, so without dont_touch the flow's remove_buffers takes it for a buffer and deletes it, and repair_timing may exchange it for another cell of the same function. The power grid's global connection skips dont_touch instances, so ``block/pre_pdn.tcl`` and ``block/post_pdn.tcl`` lift it around that step. The README (Routed block) gives the configuration lines, and ``make block`` routes the cell in wi_block, which signoff's routed check judges.
