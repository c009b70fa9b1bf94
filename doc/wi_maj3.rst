wi_maj3
=======

wi_maj3 is a three-input majority gate, Y = AB + BC + CA. It is the voter of the triple-redundant registers and can also be placed on its own.

Ports
-----

====== ========= ===================
port   direction function
====== ========= ===================
A      input     data
B      input     data
C      input     data
Y      output    majority of A, B, C
VDD    supply    1.2 V
VSS    supply    0 V
====== ========= ===================

Circuit
-------

The inverting core is a mirror network. Its pull-down has A and B in series, in parallel with C in series with A and B in parallel, and the pull-up is the same network to VDD. The core node nY drives an output inverter. The output stage of wi_maj3_2 has two fingers.

========== ============== ============== ===============================
device     type           W (um)         L (um)
========== ============== ============== ===============================
na1, nb1   sg13_lv_nmos   0.56           0.13 (series A-B to VSS)
na2, nb2   sg13_lv_nmos   0.56           0.13 (A, B in parallel to n2)
nc         sg13_lv_nmos   0.56           0.13 (C from n2 to nY)
pa1 .. pc  sg13_lv_pmos   0.96           0.13 (the same network to VDD)
ny         sg13_lv_nmos   0.74 x drive   0.13, drive fingers
py         sg13_lv_pmos   1.12 x drive   0.13, drive fingers
========== ============== ============== ===============================

The core devices are as wide as the rows allow where poly contacts sit on tracks 3 and 5, which must keep ``Cnt.e`` from the diffusion. The output stage has the widths of the kit's 1x cells, so that wi_maj3_1 drives like sg13g2_a21o_1.

Layout
------

The gate order in both rows is A B C B A, followed by the inverter gate, so that n2 and p2 each appear twice around a rail contact. They are joined by straps on tracks 3 and 6. The cell is wired in Metal1 alone.

In one diffusion row the drains of nY lie between the devices of the series pair (B, A on the right) and those of the parallel pair (A, B on the left), so a Metal1 bar joining the two drains in their column would cut both inputs. nY therefore leaves its n drain on track 2, over the diffusion, and its p drain on track 6. The two straps meet at the inverter gate, where a riser joins them through the gate contact on track 4. The band between the rows stays open at the nY column, and A (track 5), B (track 4) and C (track 3) cross it. The nY diffusion is lengthened by 0.30 um to give the C pad two via places on track 3, and the stack node n1 by 0.20 um to keep the nY riser clear of the C pad. The rail diffusion shared with the output stage is lengthened by 0.06 um by the compiler, because the output devices are wider than the core devices.

=============== =============================== ============================================
item            value                           source
=============== =============================== ============================================
width           4.32 um (9 sites)               ``wistick build wi_maj3_1``
area            16.33 um2                       signoff figure ``wi_maj3_1.area_um2``, 2026-12-19
wi_maj3_2 width 4.80 um (10 sites)              ``wistick build wi_maj3_1 --drive 2``
Metal2          none
access places   A (2.40, 2.10), (2.88, 2.10);   ``wistick stick cells/wi_maj3_1.stk --places``
                B (0.96, 1.68), (1.92, 1.68);
                C (1.92, 1.26), (2.40, 1.26);
                Y (3.84, 0.84), (3.84, 2.94)
pin access      every pin reached in four flips ``make pinaccess``, 2026-12-19
                between sg13g2_inv_1 and
                sg13g2_nand2_1, with the
                platform's and the kit's tracks
=============== =============================== ============================================

The LEF carries ANTENNAGATEAREA on A, B and C and ANTENNADIFFAREA on Y, measured from the drawn layout. The earlier layout crossed the nY column with A and B on horizontal Metal2 and is kept as ``tests/cases/pin_access/wi_maj3_1_r12.lef``, where OpenROAD finds no access point for A and C.

Timing
------

The Liberty views ``lib/wistick_typ_1p20V_25C.lib`` and ``lib/wistick_slow_1p08V_125C.lib`` hold 5 by 5 delay, slew and energy tables for A, B and C to Y. Each point is the slower of the two side states that let Y follow the input. The values below are at 96.6 ps input slew and 23.4 fF load, from ``make lib`` on 2026-12-19, with sg13g2_a21o_1 (A1 to X) from the kit's Liberty at the same point.

=============== ================ ============ ============ ========== ========== ======= ======= =======
corner          cell             A to Y rise  A to Y fall  rise slew  fall slew  A (fF)  B (fF)  C (fF)
=============== ================ ============ ============ ========== ========== ======= ======= =======
typ_1p20V_25C   wi_maj3_1        195.6 ps     195.5 ps     107.9 ps   87.7 ps    5.22    5.14    2.99
typ_1p20V_25C   sg13g2_a21o_1    187.5 ps     186.2 ps     106.7 ps   85.7 ps
slow_1p08V_125C wi_maj3_1        299.6 ps     299.2 ps     168.1 ps   143.5 ps   5.03    4.95    2.89
slow_1p08V_125C sg13g2_a21o_1    276.0 ps     277.8 ps     164.8 ps   139.5 ps
=============== ================ ============ ============ ========== ========== ======= ======= =======

C drives one device in each network, where A and B drive two, so C has about half their capacitance. signoff's logic check runs the extracted cell through every input vector against the Verilog model and the Liberty function, and its arcs check simulates the tables, pin capacitances, energies and leakage again.

Use in a flow
-------------

The cell is instantiated in the netlist and is in the flow's ``DONT_USE_CELLS``, so that synthesis and the resizer never choose it, and every instance gets dont_touch before floorplan (``block/pre_floorplan.tcl``), so that repair_timing never exchanges it for another cell of the same function. The power grid's global connection skips dont_touch instances, so ``block/pre_pdn.tcl`` and ``block/post_pdn.tcl`` lift it around that step. The README (Routed block) gives the configuration lines, and ``make block`` routes the cell in wi_block, which signoff's routed check judges.
