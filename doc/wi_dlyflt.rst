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

Two inverters in series turn A into As, a copy of A with sharp edges, which feeds both the delay chain and the C-element. The chain of four inverters gives Ad, As delayed. As and Ad drive an inverting C-element (two stacked devices in each network), whose output Yb falls only when both are high and rises only when both are low. While As and Ad differ, both networks are off and a weak feedback inverter from Y holds Yb. An output inverter drives Y from Yb.

A pulse that ends before Ad has followed it never has As and Ad equal at the new level, so Yb keeps its value and Y does not move. A longer pulse overlaps Ad for a while and Y follows it, delayed by the sharpener and the chain. The threshold between the two is the chain's delay for the edge that starts the pulse plus the time the C-element needs to move Yb past its switching point, so high pulses (from A at 0) depend on the chain's rising delay and low pulses (from A at 1) on its falling delay. The chain has an even number of stages, so that the two delays differ little.

Because the chain and the C-element see the same edges at As, a slow edge at A delays both alike and leaves the threshold where it is. The first inverter's pmos is narrow, so that a pulse comes out of the sharpener as wide for a slow edge at A as for a sharp one, and the pair narrows high pulses and widens low ones by a few picoseconds, which evens out the thresholds of the two polarities.

======== ============= ======== ======== ==============================================
device   type          W (um)   L (um)   role
======== ============= ======== ======== ==============================================
NS       sg13_lv_nmos  0.42     0.13     sharpener, A to An
PS       sg13_lv_pmos  0.44     0.13     sharpener, A to An
NT       sg13_lv_nmos  0.56     0.13     sharpener, An to As
PT       sg13_lv_pmos  0.46     0.13     sharpener, An to As
NC1..4   sg13_lv_nmos  0.15     0.22     delay chain
PC1..4   sg13_lv_pmos  0.30     0.22     delay chain
NA, NB   sg13_lv_nmos  0.44     0.13     C-element, As at VSS and Ad at Yb
PA, PB   sg13_lv_pmos  0.86     0.13     C-element, As at VDD and Ad at Yb
NK       sg13_lv_nmos  0.15     0.60     keeper of Yb, gate Y
PK       sg13_lv_pmos  0.15     0.60     keeper of Yb, gate Y
NO       sg13_lv_nmos  0.74     0.13     output inverter
PO       sg13_lv_pmos  1.12     0.13     output inverter
======== ============= ======== ======== ==============================================

The long gates of the chain give the window with four stages. The keeper is 0.60 um long because a 0.15/0.13 um keeper held Yb against a C-element with 0.50 um pmos devices on the schematic, so that Y never moved.

The chain was sized on the extracted cell, because its nodes carry so little gate capacitance that the wiring sets much of the delay: on the schematic the thresholds at typ_1p20V_25C are about 110 ps lower than on the extracted cell. A gate length must be a whole number of 0.01 um, so that the columns of the layout stay on the 5 nm grid.

Window
------

``benches/window.py`` drives A with single pulses of both polarities, with 5 fF on Y, in four ways:

============= ====================================================================================================
drive         source of A
============= ====================================================================================================
ideal         an ideal source with 20 ps edges
buf1_3f       sg13g2_buf_1 from the ideal source, with 3 fF of wire on A
buf1_30f      the same with 30 fF
buf1_max      the same with the wire, found at each corner, that makes the slower edge at A 0.30 ns to 0.306 ns
============= ====================================================================================================

The max_transition of A is 0.3 ns in both Liberty files, so that a flow's repair_design keeps every edge at A within the slews that the bench covers. The width of a pulse is taken at A, from 50 % of its leading edge to 50 % of its trailing edge, and the source pulse through the buffer is corrected until the width at A lies within 1 ps of the width wanted, never below 237.5 ps for the short pulse and never above 735 ps for the long one. A pulse is blocked when Y stays within 10 % of VDD of its resting rail, and passed when Y comes within 10 % of the other rail. For each drive and polarity the bench tries the 237.5 ps and 735 ps pulses, then bisects the threshold between them in 10 transients. A threshold outside that range is searched down to 40 ps or up to 2000 ps instead, after one more transient at that end, so that a cell with a shortened chain still gives a figure. The searches of the drives and polarities run side by side on every core, about 120 transients a corner. signoff runs the bench on the extracted cell (``[[bench]]`` window in ``signoff/wistick.toml`` and ``signoff/wistick_corners.toml``). The locked rows take the least threshold over every drive and polarity, and the project's rows ``dlyflt1_threshold_greatest`` and ``dlyflt1_threshold_greatest_typ`` hold the greatest to the tops of the same bands.

========================= ============ ========== ========== ========== ==========
drive at typ_1p20V_25C    wire on A    rise at A  fall at A  high       low
========================= ============ ========== ========== ========== ==========
ideal                                  12.0 ps    12.0 ps    402.85 ps  410.13 ps
buf1_3f                   3 fF         28.1 ps    23.7 ps    407.22 ps  405.76 ps
buf1_30f                  30 fF        139.3 ps   103.6 ps   410.79 ps  404.59 ps
buf1_max                  70.89 fF     303.0 ps   226.1 ps   411.91 ps  408.76 ps
========================= ============ ========== ========== ========== ==========

========================= ============ ========== ========== ========== ==========
drive at slow_1p08V_125C  wire on A    rise at A  fall at A  high       low
========================= ============ ========== ========== ========== ==========
ideal                                  12.0 ps    12.0 ps    664.19 ps  663.71 ps
buf1_3f                   3 fF         43.2 ps    38.0 ps    670.50 ps  657.40 ps
buf1_30f                  30 fF        214.2 ps   170.8 ps   675.84 ps  655.98 ps
buf1_max                  44.03 fF     302.4 ps   240.7 ps   676.78 ps  658.01 ps
========================= ============ ========== ========== ========== ==========

The rise and fall columns are the 20 % to 80 % times of the edges at A, and the last two the thresholds of high and low pulses, all from ``signoff run signoff/wistick.toml`` on the extracted cell, 2026-12-21. The other corners, from ``make corners`` (``signoff run signoff/wistick_corners.toml``) on the same day, give the least and greatest threshold over the four drives and both polarities:

================= =========== ===========
corner            least       greatest
================= =========== ===========
fast_1p32V_m40C   261.27 ps   269.63 ps
slow_1p08V_m40C   621.04 ps   654.98 ps
typ_1p20V_125C    427.58 ps   441.29 ps
sf_1p08V_m40C     470.76 ps   518.90 ps
sf_1p08V_125C     494.78 ps   554.44 ps
fs_1p08V_m40C     470.73 ps   541.04 ps
fs_1p08V_125C     514.96 ps   546.31 ps
================= =========== ===========

Every threshold at typ_1p20V_25C lies inside 380 ps to 435 ps, and every corner lies inside 250 ps to 700 ps, so that 237.5 ps pulses are blocked and 735 ps pulses pass everywhere, from the ideal source and from the kit buffer alike. Just below each threshold lies a band a few picoseconds wide in which Y moves only partly. Such pulses count as not passed, so each threshold is the least width that brings Y to the other rail.

The threshold was compared with a second simulation on the schematic at typ_1p20V_25C (``tests/test_window.py``): the chain's delay from As to Ad for the starting edge plus the C-element's delay from Ad to Yb, 269.07 ps for high pulses and 255.07 ps for low ones, matches the thresholds of 296.18 ps and 297.15 ps within 20 %. Two comparisons stay in the tests as expected failures: the chain's delay alone falls more than 20 % short of the threshold, and the polarity whose chain edge is slower (high pulses) no longer has the larger threshold, because the sharpener's skew reverses the order by about 1 ps. The width and edge times that the bench reads from the waveform at A agree with ngspice's own measures of the same run within 0.1 ps, for a pulse of each polarity through sg13g2_buf_1 and 30 fF at typ_1p20V_25C.

The fault ``tests/faults/dlyflt_short_chain.patch`` deletes two of the chain's four inverters from the schematic and the stick diagram. On the patched schematic the least threshold fell to 211.50 ps at typ_1p20V_25C (``signoff sim signoff/wistick.toml window --schematic`` on a patched copy, 2026-12-21), and on the patched extracted cell to 265.64 ps (the faults check of ``signoff run signoff/wistick.toml``, 2026-12-21), below the typical band. signoff's faults check plants it in CI and it fails ``dlyflt1_threshold_typ``.

Delay and layout
----------------

=================================== =============================== ===========================================
item                                value                           source
=================================== =============================== ===========================================
A to Y, 96.6 ps input slew, 23.4 fF 601 ps rising, 596 ps falling   ``lib/wistick_typ_1p20V_25C.lib``
same at slow_1p08V_125C             959 ps rising, 940 ps falling   ``lib/wistick_slow_1p08V_125C.lib``
A capacitance                       2.17 fF                         ``lib/wistick_typ_1p20V_25C.lib``
A max_transition                    0.3 ns                          both Liberty files
width                               10.08 um (21 sites)             ``wistick build wi_dlyflt_1``
area                                38.10 um2                       signoff figure ``wi_dlyflt_1.area_um2``, 2026-12-21
Metal2                              none
=================================== =============================== ===========================================

The two sharpener inverters share their rail diffusion at the left end of the cell. A enters on track 4, and An leaves its drains on tracks 3 and 5 and meets the second inverter's gate on both, so that the gate's poly joins the two and track 4 stays free for the pin. The chain inverters stand apart, each between diffusion breaks. As runs over them on track 4 to the C-element. Each chain output reaches the next gate on track 3 from its n row and on track 5 from its p row, so that the gate's poly joins the two and track 4 stays free for As. The C-element is drawn as a ``wi_c2inv`` composite and the keeper as a mirrored ``wi_keeper``. The keeper shares the Yb diffusion with the C-element and the rail diffusion with the output inverter.

The Verilog view ``verilog/wi_dlyflt_1.v`` drives Y through an inertial delay of the typical thresholds, the parameters HIGH_NS (0.403 ns) and LOW_NS (0.410 ns), so that it removes every shorter pulse in plain and in specify-timed simulation alike, and under another corner's annotated delays its window stays at those parameters unless the annotated delay less the other threshold is longer (549 ps for high and 537 ps for low pulses with the delays of slow_1p08V_125C), so a netlist simulated at another corner sets HIGH_NS and LOW_NS to that corner's thresholds from the window tables (0.664 ns at slow_1p08V_125C). With specify timing Y follows A after the Liberty's typical delays, and ``tests/test_verilog_window.py`` holds the view's window in Icarus Verilog to the window bench on the extracted cell.

The block flow takes a cell whose function is Y = A for a buffer, so the routed block must keep every wi_dlyflt_1 instance with set_dont_touch and list the cell in DONT_USE_CELLS (design review R1).

Use in a flow
-------------

The cell is instantiated in the netlist and is in the flow's ``DONT_USE_CELLS``, and every instance gets dont_touch before floorplan (``block/pre_floorplan.tcl``). Its function is Y = A, so without dont_touch the flow's remove_buffers takes it for a buffer and deletes it, and repair_timing may exchange it for another cell of the same function. The power grid's global connection skips dont_touch instances, so ``block/pre_pdn.tcl`` and ``block/post_pdn.tcl`` lift it around that step. The README (Routed block) gives the configuration lines, and ``make block`` routes the cell in wi_block, which signoff's routed check judges.
