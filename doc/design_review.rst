Design review
=============

Each finding of the plan's design review, with the case that fails without its fix, and the test or run that covers it in this repository. A part that does not exist yet is named with "not built yet" and the item of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 20 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - the block flow deletes or swaps library cells
     - high
     - remove_buffers deletes wi_dlyflt_1 (Y = A); repair_timing may swap equivalent cells
     - set_dont_touch on every wistick instance, every wistick cell in DONT_USE_CELLS, the Tcl shipped
     - ``make block`` routes wi_block (``block/``) in CI with dont_touch set by ``block/pre_floorplan.tcl`` and
       every wistick cell in ``DONT_USE_CELLS``, and signoff's routed check judges it;
       ``python -m wistick.block count`` (``make block-check`` in CI) compares each wistick cell's instances in
       the routed netlist with the elaborated source, and ``tests/test_block.py`` shows it failing on stand-in
       netlists with one instance missing, one extra, and one exchanged in each direction, and fails when a
       signed-off row cell has no instance in ``block/wi_block.v``, unless ``signoff/pending`` lists its
       routed use (wi_detff_1, drawn but not yet characterised). A flow run of 2026-12-20 without the hooks
       (``PRE_FLOORPLAN_TCL=`` on the make line) routed 0 of the 4 wi_dlyflt_1 and the count failed
   * - R2
     - the shortened-chain fault is not caught at the CI corners
     - high
     - a chain two stages short still lies inside 250 ps to 700 ps at tt and ss
     - a typical band for the threshold and a fault that removes half the chain's delay
     - signoff's window rows on the extracted wi_dlyflt_1 at both CI corners (``dlyflt1_threshold_typ`` holds the
       typical band), and the ``[[fault]]`` entry ``tests/faults/dlyflt_short_chain.patch``, which removes two of the
       chain's four inverters: on the patched schematic the least threshold fell to 211.50 ps at typ_1p20V_25C
       (``signoff sim signoff/wistick.toml window --schematic``, 2026-12-21), and signoff's faults check catches it
       on the extracted cell
   * - R3
     - a drive-2 width does not fit the template
     - medium
     - 2 x 1.12 um in one p finger is wider than the row holds
     - drive sets the number of output fingers
     - ``tests/cases/check/fit_n_past.stk`` (0.965 um, one step past the 0.96 um n finger) and
       ``fit_p_past.stk`` in ``tests/test_check.py``; the CI stage ``drive2`` runs
       ``wistick build wi_maj3_1 --drive 2`` and ``wistick build wi_detff_1 --drive 2``, and
       ``tests/test_build.py`` checks the two fingers of wi_maj3_2; wi_detff_2 is built but not in sign-off
       (``plan:cell:wi_detff_2``)
   * - R4
     - characterisation does not fit its time
     - high
     - 14,148 transients and 415 CPU-minutes for ten cells at two corners
     - one job per table, one queue, two-transient constraint searches, capped counts
     - the characteriser's job queue (one job per table, cell and corner) and its printed transient and
       CPU counts in the CI stage ``views``; flip-flop constraint and pulse-width searches of two sweep
       transients each, all through the same queue (``wistick/sequential.py``, ``tests/test_sequential.py``
       with a stand-in queue); ``.ci/run`` pinned to two cores took 1136 s on 2026-12-20 before any flip-flop is
       characterised, and is measured again with wi_detff_1 (``plan:budget:two_cores``)
   * - R5
     - a time step tied to the input slew breaks the arcs agreement
     - high
     - a slew/10 step moves a dfrbp clock-to-Q delay by 19.6 ps
     - a fixed 5 ps step
     - the characteriser's fixed 5 ps step; ``tests/test_characterise.py`` compares one table point of
       wi_maj3_1 (A to Y, 1.263 ns, 64.8 fF) with the hand-written deck ``tests/cases/maj3_a_1ps.sp`` at a
       1 ps step within 2 %, at a point where rise and fall differ by more than 6 %; ``tests/test_sequential.py``
       compares sg13g2_dfrbp_1's clock-to-Q and one setup point with ``tests/cases/sequential/dfrbp_1ps.sp`` at a
       1 ps step (within 0.1 %); signoff's arcs check
   * - R6
     - committed views cannot be compared with rebuilt ones
     - high
     - views written in place make each [[rebuilt]] entry name one file twice
     - views built under ``build/views/`` and copied by ``make views``
     - signoff's rebuilt check in CI on ``lef/*.lef`` and ``cdl/*.cdl``; ``make build`` never writes the
       committed folders, and CI never runs ``make views``
   * - R7
     - the hold bench cannot catch the removed keeper
     - high
     - a floating node between off devices keeps its level for 20 us at ss 125 C
     - 2 ms stop, every gate-driving net judged, rows at 25 C and 125 C
     - ``benches/hold.sp`` (2 ms stop, D resting at the opposite value, every gate-driving net and Q judged
       against the rail that the switch-level model expects) as a signoff [[bench]]; signoff's item
       ``hold/schematic`` holds the wi_detff_1 schematic to the row at 25 C and 125 C of both CI corners
       (``signoff run signoff/wistick.toml`` in CI) and of the make-corners corners (``make corners`` in CI);
       the [[fault]] ``tests/faults/detff_no_keeper.patch`` is caught by ``spec:hold/schematic`` in the same
       run, and ``tests/test_faults.py`` shows MID floating at switch level in the patched copy; the row on the
       extracted netlist waits for the layout (``wistick*:spec:hold``)
   * - R8
     - keepers are sized at the wrong corner
     - medium
     - a minimum pmos keeper loses to a stacked nmos writer at mos_sf, 1.08 V, -40 C
     - keepers sized at sf and fs, held there by ``make corners``
     - ``benches/write.sp`` as a signoff [[bench]]; signoff's item ``write/schematic`` holds the wi_detff_1
       schematic to the row at both CI corners in ``signoff/wistick.toml`` and at mos_sf and mos_fs at 1.08 V,
       -40 C and 125 C, ss at -40 C, ff at 1.32 V, -40 C and tt at 125 C in ``signoff/wistick_corners.toml``
       (``make corners`` in CI); keepers are 0.15 um wide and 0.30 um long; the row on the extracted netlist
       waits for the layout (``wistick*:spec:write``), and no cell is characterised at the make-corners corners
       yet (``plan:corners``)
   * - R9
     - the qcrit search cannot bracket on many nets
     - medium
     - 1000 fC on a transparent master's input never flips Q
     - both ends first; a net above 1000 fC is recorded as such
     - ``benches/qcrit.py``, a command bench of ``signoff/wistick.toml`` on wi_detff_1's schematic until its layout
       exists: 1 fC and 1000 fC first, then at most ten log bisections; 57 of 80 cases do not flip at 1000 fC at
       typ_1p20V_25C and are recorded as above it (signoff run of 2026-12-20). ``tests/test_qcrit.py`` fails the
       search on a flip at 1 fC and on no flip at 1000 fC, and brackets flips at the lowest and highest charges
   * - R10
     - the seu net list is wrong when read from the extracted netlist
     - medium
     - x1's output is named after the voter input; shared nets would be struck
     - the list from the schematic hierarchy, each net present after extraction
     - ``benches/seu.py`` takes its 63 nets from ``cells/wi_tmrdet.py`` and ``cells/wi_detff.py`` and fails when one is
       missing from the netlist under test; ``tests/test_seu.py`` checks the list (CLK, D, VDD and VSS left out),
       the hierarchical and the flat probe names, and the failure on a missing net. The seu rows pass on the
       schematic at both CI corners (signoff run of 2026-12-20) and the voter-tie fault entry fails them
   * - R11
     - a fault's build can crash instead of failing its check
     - medium
     - a re-characterised wi_detffs_1 with D and SE swapped stops at an unbracketed setup search
     - a fault's build remakes netlist, layout and extraction only
     - the ``[[fault]]`` entries in ``signoff/wistick.toml``: the shortened chain's build is
       ``wistick.cli build wi_dlyflt_1`` (netlist, layout, CDL and LEF) and keeps the committed Liberty, and the
       keeper fault's and the voter-tie fault's build the schematic only (``wistick.cli build ... --schematic``);
       the faults check in CI caught all three in the signoff run of 2026-12-20. The D-SE fault is not built yet
       (``plan:fault:detffs_d_se_swap``)

Review of the first landed cells
--------------------------------

Findings from measuring the first signed-off cell and the first flip-flop schematic against the kit.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 20 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering test or run
   * - R12
     - a signed-off cell cannot be routed
     - high
     - wi_maj3_1 between sg13g2_inv_1 and sg13g2_nand2_1: OpenROAD pin access finds no access point for A and C
     - pins grown as pads with two or more via places on the routing grid, clear of Metal2; Metal1 wiring;
       vertical Metal2 only; antenna areas in the LEF
     - ``tests/test_pin_access.py`` runs OpenROAD's pin access on every signed-off cell between kit cells in
       four flips with the platform's and the kit's tracks, and shows the old LEF
       ``tests/cases/pin_access/wi_maj3_1_r12.lef`` failing on A and C; the grid class of the rule check
       (``tests/test_check.py``); ``tests/test_antenna.py``
   * - R13
     - internal energy goes negative at heavy loads
     - high
     - sg13g2_a21oi_1 extracted, slow_1p08V_125C, 0.18 pF and 0.3 pF: down to -44 fJ
     - settle to 1 % of VDD and to leakage, subtract the charge the load took, refuse negative energy
     - ``tests/test_characterise.py``: the output just inside and past 1 % of VDD, the supply current just inside
       and past its margin over leakage, an unsettled point run again in a longer window and a point that never
       settles failing, the negative-energy floor just inside and past, the accounting by hand, on the stand-in
       ``tests/cases/energy/rc_buf.spice`` against 10 fF x VDD^2 within 2 %, and at wi_maj3_1's heaviest point
       against one whole cycle at a 1 ps step within 5 %; ``benches/kit_cells_study.py`` on sg13g2_a21oi_1,
       sg13g2_nand2_1 and sg13g2_inv_2 at both CI corners (README, Characterisation, run of 2026-12-20); signoff's
       arcs and rebuilt checks on the Liberty of wi_maj3_1 made with the new accounting
   * - R14
     - the dual-edge flip-flop loads the clock more per bit than the kit's
     - medium
     - wi_detff_1 schematic CLK pin 10.3 fF against 3.74 fF for sg13g2_dfrbp_1
     - a sizing study of the clocked devices before the layout
     - ``benches/clock_load_study.py``, its run of 2026-12-20 and its table in ``doc/wi_detff.rst`` (Clock load);
       the chosen clocked widths are in the schematic, which signoff holds to hold and write at both CI corners
       and at the make-corners corners; ``tests/test_clock_load_study.py`` checks the study's pin measurement on
       plain capacitors, its clock-to-Q and constraint measurements against the kit's Liberty for
       sg13g2_dfrbp_1, and its choice
   * - R15
     - the project judges locked rows itself
     - high
     - ``make benches`` compares hold and write figures with the locked limits
     - hold and write as signoff benches on the schematic until the layout exists
     - signoff's items ``hold/schematic`` and ``write/schematic`` in ``signoff run signoff/wistick.toml`` and
       ``make corners``, both in CI; ``wistick bench`` and ``make benches`` print figures and compare none with
       a limit, and the keeper fault is a [[fault]] entry that signoff catches; the one count that
       ``wistick bench`` still checks is the schematic's own function bench (``make function``: no wrong
       stored edge), which no locked row holds
   * - R16
     - a layout fault cannot be caught by a bench that probes inner nets
     - high
     - under a layout fault signoff probes only nets labelled in the top cell
     - every net with Metal1 labelled in the top cell under its schematic name, out of the LEF pins and ports
     - ``tests/test_labels.py`` lists the labels of wi_maj3_1 and checks the LEF pins and the extracted
       ports; the keeper fault now deletes N15 and PKM from the stick diagram too, and signoff's faults check of
       2026-12-20 caught it on the extracted wi_detff_1 with the hold deck probing its labelled nets (43.0 % to
       100.0 % of VDD, ``doc/wi_detff.rst``)
   * - R17
     - the three-copy cell cannot be wired in the template
     - high
     - CLK, D and a copy's output must cross whole placed cells
     - horizontal Metal2 on stated tracks in the three-copy cells only; a vertical Metal2 strap for single cells
     - the vertical strap ``strap m2 column`` and its cases ``m2_on_grid.stk``, ``m2_off_grid.stk``,
       ``m2_clear_of_pin.stk`` and ``m2_over_pin.stk`` in ``tests/test_check.py``; the three-copy cells are
       not built yet (``plan:cell:wi_tmrdet_1``)
   * - R18
     - the single-clocked-device buffer was dropped on one run
     - medium
     - the shared-device study kept keepers sized for split stages
     - each shared pair tried with keepers designed for it
     - the clock-load study tries each pair shared on its own, with keepers on the pair's nets at two sizes; every
       shared form missed the hold row on the schematic, so each pair stays split and stands in
       ``signoff/pending`` as ``plan:detff:split_*`` with its figures
   * - R19
     - the strike benches do not fit CI
     - high
     - over 1,000 strike runs of a three-copy cell in one session per corner
     - command benches over every core, several strikes per transient, a count first
     - ``benches/seu.py`` and ``benches/qcrit.py`` run sixteen strikes to a transient through the characteriser's
       queue and print their transients and CPU time; the count is in ``doc/wi_tmrdet.rst`` (Count): about 25
       CPU-minutes for both CI corners with the voter-tie fault and qcrit in the signoff run of 2026-12-20

The flip-flop's layout in the cell template
-------------------------------------------

Findings from the first attempt to draw wi_detff_1, after which the template was widened to inner Metal1 off the routing grid and Metal2 straps in either direction.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 20 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering test or run
   * - R20
     - the flip-flop cannot be wired with Metal1 on the routing tracks and vertical Metal2 only
     - high
     - four or five nets must pass keeper columns where three tracks do
     - inner Metal1 anywhere between the rails, horizontal Metal2 straps, CLK on one horizontal strap
     - the stick format and compiler now draw ``strap m1 y=``, ``gate NET COLUMN y=`` and horizontal
       ``strap m2`` with a via at each contact of the net (``doc/stick.rst``, ``tests/test_check.py``).
       ``cells/wi_detff_1.stk`` draws the cell with 17 horizontal Metal2 straps (``doc/wi_detff.rst``, Layout):
       the signoff run of 2026-12-20 passed drc, lvs (46 devices), abutment, pex, lef and original for it, and
       ``make pinaccess`` reached every pin with both track sets. wi_block does not hold it yet, because it has no
       Liberty (``wistick*:routed:uses/wi_detff_1``). Its clocked columns are spread over 17.7 um of CLK strap, a
       departure listed as ``plan:detff:clk_strap_length``
   * - R21
     - the CLK pin goal is judged on unlike netlists, and nothing holds it
     - high
     - 3.77 fF is the kit flip-flop's schematic, 3.32 fF extracted; a 9 um strap gives 2.07 times
     - both cells from ``signoff extract``, clocked columns within about 7 um, a [[goal]] on the ratio
     - ``benches/clock_pin.py`` on ``signoff extract``'s sg13g2_dfrbp_1 gave 3.317 fF at typ_1p20V_25C
       (2026-12-20), and on the wi_detff_1 schematic 6.905 fF with the models' default and 4.868 fF with
       ``pre_layout=0`` as the extracted netlists set it; a hand sum of the ten clocked gates gave 4.97 fF
       (``doc/wi_detff.rst``, CLK pin); ``tests/test_clock_pin.py`` checks the measurement on 5 fF and 10 fF
       stand-ins. The extracted wi_detff_1 gave 12.16 fF, 3.67 times the kit flip-flop, with 7.28 fF of wiring on
       CLK in its extracted netlist (4.868 fF plus 7.28 fF agrees with the simulation to 0.1 %); the [[goal]] is
       not written yet and would be missed (``plan:goal:clk_pin``)
   * - R22
     - a Metal2 strap leaves a pin's access places dead
     - medium
     - a via pad one track from a strap clears it by 0.175 um turned long in y
     - an access place counts only where a via in either turn clears every Metal2 by M2.b
     - ``tests/test_check.py``: ``test_places_beside_a_metal2_strap`` (a strap above, below, left and right of
       a pad at Mn.b plus and minus 5 nm, each turn shown to matter on its own),
       ``test_place_one_track_from_a_strap_is_lost`` (the 0.175 um case) and
       ``test_places_under_metal2_or_beside_a_via_are_lost``; the pin-access test
       (``test_signed_off_cells_have_pin_access``, ``make pinaccess``) covers wi_detff_1 with both track sets
   * - R23
     - the stick check measures strap pitch against straps only
     - medium
     - a strap 0.105 um from a CLK landing, and a 0.16 um strap 0.22 um from a wide pad, pass the check
     - each strap measured against every shape of its layer, with M1.b, M1.e and M2.b
     - the compiler's check measures every shape of Metal1, Metal2, Via1 and poly after drawing, M1.e and Mn.e as
       the kit's deck does; ``tests/test_check.py`` holds cases 0.005 um either side of M1.b beside a Metal2
       strap's landing (``landing_space_*.stk``), of M1.e beside a line wider than 0.30 um over more than
       1 um (``wide_space_*.stk``, and ``test_wide_line_rule_limits`` on drawn shapes for Metal1 and Metal2), of
       Mn.b between two Metal2 straps (``m2_space_*.stk``) and of V1.b (``via_space_*.stk``), each limit read
       from the kit's rule file; ``test_new_drawing_cases_are_clean_in_the_kits_drc_deck`` runs the kit's deck
       on the inside cases. The drawn wi_detff_1, with 17 Metal2 straps and inner Metal1 between them, is clean in
       the compiler's check and in the kit's deck (signoff run of 2026-12-20); a via landing on a dogbone contact
       is grown to M1.d, with cases 5 nm either side of the rail clearance (``m2_dogbone_*.stk``)

A routed block that the project has not seen
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 20 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering test or run
   * - R24
     - dont_touch leaves the cells' supply pins unconnected
     - high
     - the power grid's global connection skips dont_touch instances, so every wistick VDD and VSS has no net
     - lift dont_touch around the power-grid step in the shipped Tcl
     - ``block/pre_pdn.tcl`` and ``block/post_pdn.tcl``; ``python -m wistick.block supplies`` (``make
       block-check`` in CI) fails on any wistick VDD or VSS pin without its supply net in the final database, and
       ``tests/test_block.py`` shows it failing on a database whose global connection ran without the hook
       (ODB-0383 logged) and passing with it. A flow run of 2026-12-20 without the power-grid hooks left 24
       supply pins of the 12 wistick instances without a net, and the check failed on its final database;
       signoff's routed LVS of the block passes with the hooks

The flip-flop's first drawing
-----------------------------

All six findings concern the second drawing of wi_detff_1, its use in wi_tmrdet_1 or its place in wi_block, none of which is built yet, so each names the pending item that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 20 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering test or run
   * - R25
     - the CLK budget was taken for a strap with no neighbour
     - high
     - extracted CLK pin 12.14 fF, 2.5 fF of it from the X and Y straps beside CLK
     - no Metal2 beside CLK within two pitches and no Metal1 under it, the budget refitted, a [[goal]] on the pin
     - ``benches/clock_pin.py`` gives the first drawing 12.16 fF against 3.317 fF for sg13g2_dfrbp_1
       (``doc/wi_detff.rst``, CLK pin); not built yet: the second drawing (``plan:detff:second_drawing``) and
       the [[goal]] (``plan:goal:clk_pin``)
   * - R26
     - the layout's wiring gives away the dual-edge saving
     - high
     - energy per bit 0.43, 0.60 and 0.96 of sg13g2_dfrbp_1's on the extracted cells, 0.37, 0.41 and 0.68 on the
       schematic
     - a floor plan by block with shared diffusion and short stack-node straps, the wiring beside the kit cell's
     - signoff's pex reports ``wi_detff_1.wiring_fF`` for the first drawing; not built yet: the energy bench on
       the extracted cells in signoff (``plan:bench:energy``) and the second drawing
       (``plan:detff:second_drawing``)
   * - R27
     - the second floor plan, as first written, could not be wired
     - high
     - 10 nets must pass a CLK column where 6 Metal1 lines fit
     - the column order from the column study with the strap's keep-out, one-row breaks and jogged gates
     - ``benches/detff_columns.py`` counts the Metal1 lines at each keeper column (``tests/test_detff_columns.py``);
       the keep-out, one-row breaks, jogged gates and full-height poly are not in the study or the stick format
       yet (``plan:detff:second_drawing``)
   * - R28
     - master keepers paired across clocked blocks
     - medium
     - every such stack node needs a strap across a clocked column
     - the master keepers paired by block, with split gates
     - not built yet (``plan:detff:second_drawing``)
   * - R29
     - the three-copy cell cannot cross the flip-flop on Metal2
     - medium
     - no horizontal Metal2 track is free across the first drawing between the rails
     - two horizontal Metal2 tracks kept free across the flip-flop and stated in its datasheet
     - not built yet: the second drawing (``plan:detff:second_drawing``) and wi_tmrdet_1's layout
       (``plan:cell:wi_tmrdet_1``)
   * - R30
     - dont_touch stops clock-tree synthesis on the flip-flops
     - high
     - CTS stops at the first wi_detff_1 with ODB-0370
     - the shipped Tcl lifts dont_touch on the clocked cells for CTS, and the instance count shows nothing moved
     - not built yet: wi_block holds no wi_detff_1 until it has a Liberty (``wistick*:routed:uses/wi_detff_1``),
       and the CTS hook comes with it; ``make block-check`` counts every wistick instance of the routed block

Findings on the built cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 20 22

   * - id
     - finding
     - severity
     - failing case
     - fix
     - covering test or run
   * - B1
     - wi_dlyflt_1's window grows with the slew at A
     - high
     - sg13g2_buf_1 through 30 fF: 825.91 ps at slow_1p08V_125C
     - a sharpened copy of A for chain and C-element; A's max_transition 0.3 ns
     - the window bench's kit-buffer drives, at every corner
   * - B2
     - wi_dlyflt_1's Verilog view filters at its path delay
     - medium
     - Icarus: pulses pass from 601 ps with specify timing, all without
     - an inertial delay of the typical thresholds before the path
     - ``tests/test_verilog_window.py``

Second review
-------------

Cases found by reading the plan a second time. All four concern parts that are not built yet, so each rule is written here and its case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - case
     - failing case
     - rule for the part
     - pending item
   * - S1
     - a wi_tmrdet_1 whose voter input C is fed from x2 passes every seu row, because strikes land on x1 only
       and maj(x1, x2, x2) follows x2; wi_tmrdff_1 has no seu row at all
     - the seu bench strikes the stored nets and outputs of all three copies, in wi_tmrdet_1 and wi_tmrdff_1,
       and counts them in the same flip and unstruck figures; a fault feeds one voter input from another copy
     - ``benches/seu.py`` strikes every net of x1, x2 and x3 (the seu rows); ``signoff sim ... seu --schematic`` on a
       copy with voter input C fed from x2 gave 26 flips, all on x2's nets (run of 2026-12-20,
       ``doc/wi_tmrdet.rst``, Faults), and ``tests/faults/tmrdet_voter_tie.patch`` is a ``[[fault]]`` entry that
       the faults check catches; wi_tmrdff_1 is not built (``plan:cell:wi_tmrdff_1``)
   * - S2
     - a strike on the voter of one register just before a clock edge is sampled by all three copies of the
       next register, whose D is shared
     - the seu bench also strikes the voter's nets with a second register as load, and the register design
       must keep at most one copy able to sample a voter transient
     - ``benches/seu.py`` strikes the voter's nets and Q before each edge with a second wi_tmrdet_1 as load: it
       stored 15 of 96 at typ_1p20V_25C and 9 of 96 at slow_1p08V_125C (seu.voter_stored, signoff run of
       2026-12-20); D is not skewed, the voter is named unprotected in ``doc/wi_tmrdet.rst`` and
       ``plan:seu:voter_stored`` stands in ``signoff/pending``
   * - S3
     - a filter that blocks high pulses can pass shorter low pulses, since rising and falling delays differ
     - the window bench applies high pulses from 0 and low pulses from 1, and both thresholds are held to the
       same rows
     - ``benches/window.py`` applies high pulses from 0 and low pulses from 1; the locked rows take the least
       threshold over both polarities and every drive of A, and the rows ``dlyflt1_threshold_greatest`` and
       ``dlyflt1_threshold_greatest_typ`` in ``signoff/wistick.toml`` hold the greatest to the same limits;
       ``tests/test_window.py``
   * - S4
     - a dual-edge Verilog model Q = CLK ? IQ1 : IQ2 races in zero-delay simulation of a shift register
     - the Verilog model keeps one state register loaded with a nonblocking assignment on both edges and drives
       Q from it; the Liberty keeps the two-ff form. ``tests/test_verilog_race.py`` shows the case in Icarus
       Verilog with two-stage shift registers of both forms: the multiplexer form stored 29 of 62 edges wrongly,
       the one-register form none. ``wistick/flop_views.py`` writes that form, and ``tests/test_flop_views.py``
       shows OpenSTA and Yosys reading the two-ff Liberty without warning and the model storing D on 40 edges
     - ``plan:review:verilog_race`` until wi_detff_1's own Verilog view is written
