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
ny         sg13_lv_nmos   0.56 x drive   0.13, drive fingers
py         sg13_lv_pmos   0.96 x drive   0.13, drive fingers
========== ============== ============== ===============================

The core devices are as wide as the rows allow where poly contacts sit on tracks 3 and 5, which must keep ``Cnt.e`` from the diffusion.

Layout
------

The gate order in both rows is A B C B A, followed by the inverter gate, so that n2 and p2 each appear twice around a rail contact and are joined by straps on tracks 3 and 6. The nY column joins its n and p drains with Metal1 across the space between the rows. The contacts of C and of the right-hand B gate are pushed away from that column, and the A and B inputs cross it on Metal2 (A on track 5, B on track 4). The LEF covers that Metal2 with an obstruction, so a router sees the cell as Metal1 only.

=============== =============================== ============================================
item            value                           source
=============== =============================== ============================================
width           3.84 um (8 sites)               ``wistick build wi_maj3_1``
area            14.515 um2                      signoff figure ``wi_maj3_1.area_um2``, 2026-12-19
wi_maj3_2 width 4.32 um (9 sites)               ``wistick build wi_maj3_1 --drive 2``
pins            A, B, C on tracks 4 and 5;      two or more routing-grid crossings each
                Y on a vertical at the right
=============== =============================== ============================================

Timing
------

The Liberty views ``lib/wistick_typ_1p20V_25C.lib`` and ``lib/wistick_slow_1p08V_125C.lib`` hold 5 by 5 delay, slew and energy tables for A, B and C to Y. Each point is the slower of the two side states that let Y follow the input. The values below are at 96.6 ps input slew and 23.4 fF load, from ``make lib`` on 2026-12-19.

=============== ============ ============ ======= ======= =======
corner          A to Y rise  A to Y fall  A (fF)  B (fF)  C (fF)
=============== ============ ============ ======= ======= =======
typ_1p20V_25C   190.0 ps     196.1 ps     5.25    5.75    2.83
slow_1p08V_125C 287.8 ps     301.0 ps     5.06    5.55    2.73
=============== ============ ============ ======= ======= =======

C drives one device in each network and A and B two, so C has about half their capacitance. signoff's logic check runs the extracted cell through every input vector against the Verilog model and the Liberty function, and its arcs check simulates the tables, pin capacitances, energies and leakage again.
