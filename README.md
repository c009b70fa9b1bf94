# wistick

wistick is a cell library for the IHP SG13G2 1.2 V core row and the stick-diagram generator that draws it. Its cells are majority voters, dual-edge flip-flops, transient filters and triple-redundant registers for space payloads. They use the 3.78 um CoreSite of sg13g2_stdcell and abut its cells.

Each cell is built from two sources written apart from each other: an Hdl21 schematic in `cells/*.py` and a stick diagram in `cells/*.stk`. The stick compiler places the project's own KLayout PCells and wires them, and the kit's DRC and LVS decks judge the result through the `signoff` command.

## Set-up

A fresh machine needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), Python 3.11, KLayout, Magic, Netgen, ngspice and the machine's `signoff` command. Two commands do the rest:

| command | what it does |
|---|---|
| `make signoff` | makes the venv (Hdl21 7.0.0, ihp-hdl21 7.0.0, klayout, liberty-parser, pytest), builds and characterises every cell of the library under `build/` and runs `signoff run signoff/wistick.toml` |
| `make test` | makes the venv, builds and extracts the cells, and runs the unit tests |

`signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, the list of what is not built or not met yet, which CI prints.

The specification's rows are judged by signoff alone. Until a cell is drawn, signoff holds its schematic to them (the items `ROW/schematic`); the project's own commands print figures and judge none of its limits.

Hdl21 installs with the project, so the netlists come from Hdl21 and not from the klayout.db fallback.

## Cells

| cell | function | size | area | drawn checks |
|---|---|---|---|---|
| wi_maj3_1 | Y = AB + BC + CA, mirror core and output inverter | 4.32 um x 3.78 um (9 sites) | 16.33 um2 | drc, abutment, lvs, pex, lef, original pass |
| wi_dlyflt_1 | Y = A with pulses under the window removed: two inverters that sharpen A, a four-inverter delay chain into a C-element with a keeper, and an output inverter | 10.08 um x 3.78 um (21 sites) | 38.10 um2 | drc, abutment, lvs, pex, lef, original pass; window rows met from an ideal source and through sg13g2_buf_1 up to A's max_transition of 0.3 ns, `doc/wi_dlyflt.rst` |
| wi_detff_1 | dual-edge D flip-flop; each buffer keeps one clocked device per stage, where the brief asks for one per buffer (`plan:detff:split_*` in `signoff/pending`) | 24.96 um x 3.78 um (52 sites) | 94.35 um2 | drc, abutment, lvs, pex, lef, original pass; hold and write rows met on the extracted cell; not characterised yet, `doc/wi_detff.rst` |
| wi_tmrdet_1 | triple-redundant dual-edge D flip-flop: three wi_detff_1 copies into a wi_maj3_1 voter | schematic only | | not drawn; signoff holds the schematic to the seu rows: no 500 fC strike on any net of any copy flips Q at either CI corner, `doc/wi_tmrdet.rst` |

The areas are the figures `wi_maj3_1.area_um2` (2026-12-19), `wi_detff_1.area_um2` (2026-12-20) and `wi_dlyflt_1.area_um2` (2026-12-21) of `signoff run signoff/wistick.toml`. `doc/wi_detff.rst` (Layout) gives wi_detff_1's floor plan and its 17 Metal2 straps. `wistick build wi_maj3_1 --drive 2` and `wistick build wi_detff_1 --drive 2` write wi_maj3_2 and wi_detff_2 from the same sources; both are built in CI but not yet in sign-off. Every other cell of the architecture is still in `signoff/pending`.

Timing at one table point, 96.6 ps input slew and 23.4 fF load, from `lib/wistick_*.lib` as `make lib` wrote them from the extracted netlist, on 2026-12-20 for wi_maj3_1 and on 2026-12-21 for wi_dlyflt_1. signoff's arcs check simulated the tables again in the same run and passed.

| cell | corner | A to Y rise | A to Y fall | A | B | C |
|---|---|---|---|---|---|---|
| wi_maj3_1 | typ_1p20V_25C | 195.6 ps | 195.5 ps | 5.22 fF | 5.14 fF | 2.99 fF |
| wi_maj3_1 | slow_1p08V_125C | 299.6 ps | 299.2 ps | 5.03 fF | 4.95 fF | 2.89 fF |
| wi_dlyflt_1 | typ_1p20V_25C | 600.6 ps | 596.3 ps | 2.17 fF | | |
| wi_dlyflt_1 | slow_1p08V_125C | 958.9 ps | 939.9 ps | 2.11 fF | | |

The last three columns are the input pin capacitances. wi_dlyflt_1's delay is mostly its chain's, which also sets its window.

## CI time

`.ci/run` on a fresh clone with an empty HOME took 1826 s on 8 cores with the window bench driving wi_dlyflt_1 from an ideal source and through sg13g2_buf_1 with three wires (commit 8a1cd49, 2026-12-21); its signoff stage took 445 s and its corners stage 345 s, and the window bench runs about 120 transients at each of the nine corners. Before that change it took 1428 s on 8 cores (commit d9ab590, 2026-12-20). Before the layout of wi_detff_1 it took 1129 s on 8 cores and 2105 s pinned to two cores with `taskset -c 0,1` (both of commit bc2936f); the two-core run has not been repeated since. Each stage prints its time. wi_maj3_1 and wi_dlyflt_1 are the only characterised cells. The signoff stage holds the strike benches of wi_tmrdet_1 with the voter-tie fault and the qcrit search, about 25 CPU-minutes (`doc/wi_tmrdet.rst`, Count).

## Characterisation

`make lib` characterises every signed-off cell at the two CI corners of `signoff/wistick.limits.toml` on the netlists that `signoff extract` writes. Each job is one table of one cell at one corner and runs as its own ngspice session with one thread, in its own folder under `build/char/`. As many sessions run at once as there are cores. Inputs are straight ramps whose 20 % to 80 % time is the table's slew, delays are taken at 50 %, slews from 20 % to 80 %, and the time step is at most 5 ps. The delay tables use 5 of the kit's 7 slews and loads, with its end points. An arc whose output depends on other inputs is simulated in every side state that lets the output follow, and each table point keeps the slowest state. Leakage is the power of every source in each input state.

Each table point is one transient in which the pin rises and then falls. Each edge has a window of its ramp and a settling time of 1 ns + 25 ns/pF x load, so that the window grows with the slew and the load. An edge has settled when, at the end of its window, the output is within 1 % of VDD of its rail and the supply current, averaged over the window's last 0.2 ns, is within a margin of the supply's leakage current in the new input state (from the leakage job). The margin is the current that, flowing for as long again as the window, would carry 0.1 fJ: 59 nA for a 1.42 ns window at 1.2 V, 11 nA for an 8.7 ns one at 1.08 V. The current is averaged because a value at one time point can be far off: in the last picoseconds of a transient ngspice gave 30 nA into the supply of sg13g2_a21oi_1 where 10 ps earlier it gave the leakage. A point where either edge has not settled runs again with a settling time twice as long, up to four windows in all (eight times the first), and a point that has not settled in the fourth is an error that names it.

Internal energy is the supply's energy over the edge's window, less the leakage of the new input state over the window, less the charge that the load took from the supply: nothing on a falling output, and load x VDD x the output's swing over the window on a rising one. An input edge can give energy back to the supply through its own gate coupling, so an internal energy may be slightly negative; one below -(0.2 fJ + the pin's capacitance x VDD^2) is an error that names the point.

`tests/test_characterise.py` checks the accounting three ways: by hand; on a stand-in cell (`tests/cases/energy/rc_buf.spice`, ideal switches and a 2 kohm resistor charging 10 fF inside the cell), where every rising edge must give 10 fF x VDD^2 = 14.4 fJ within 2 % and every falling one zero; and at the heaviest point of wi_maj3_1 (0.0966 ns, 0.3 pF, slow_1p08V_125C, A with B high and C low), where the two edges together must lie within 5 % of one whole cycle integrated at a 1 ps step (`tests/cases/energy/maj3_cycle_1ps.sp`). On 2026-12-20 the stand-in gave 14.357 fJ to 14.398 fJ on the rise and at most 0.0002 fJ in magnitude on the fall over all 25 points, and wi_maj3_1 gave 3.70 fJ + 11.51 fJ = 15.21 fJ against 15.10 fJ for the whole cycle; that point took its second window.

Flip-flops are characterised by `wistick/sequential.py` (clock-to-output tables with the clock's energy, setup, hold and minimum pulse width searches of two sweep transients each, pin capacitance), shown so far on the extracted sg13g2_dfrbp_1 against the kit's Liberty by `benches/kit_flop_study.py`; `doc/characterisation.rst` gives the method and that comparison with its run.

`benches/kit_cells_study.py` characterises kit cells on the netlists that `signoff extract` writes and compares them with the kit's Liberty. Its run of 2026-12-20, from the sources of this commit, gave:

| cell | corner | median delay error | median slew error | energy, ours over the kit's | least internal energy |
|---|---|---|---|---|---|
| sg13g2_a21oi_1 | typ_1p20V_25C | -3.7 % | -2.6 % | 1.06 | -0.49 fJ, B1 falling output, 0.0966 ns, 1 fF |
| sg13g2_nand2_1 | typ_1p20V_25C | -2.9 % | -0.7 % | 1.10 | -0.41 fJ, A falling output, 0.0966 ns, 1 fF |
| sg13g2_inv_2 | typ_1p20V_25C | +2.2 % | +5.9 % | 1.05 | -1.60 fJ, A falling output, 0.0186 ns, 1 fF |
| sg13g2_a21oi_1 | slow_1p08V_125C | -3.3 % | -1.1 % | 1.06 | -0.29 fJ, B1 falling output, 0.0966 ns, 1 fF |
| sg13g2_nand2_1 | slow_1p08V_125C | -2.6 % | -0.3 % | 1.12 | -0.23 fJ, A falling output, 0.0966 ns, 1 fF |
| sg13g2_inv_2 | slow_1p08V_125C | -0.8 % | +0.5 % | 1.03 | -1.22 fJ, A falling output, 0.0966 ns, 1 fF |

The errors are medians over every point of our grid that the kit's tables hold (5 of 25 for sg13g2_inv_2, whose loads differ); the energy column is the sum of our rise and fall energies over the sum of the kit's at the same points. Before the settle rule and the accounting above, sg13g2_a21oi_1 gave down to -44 fJ at 0.18 pF and 0.3 pF at slow_1p08V_125C. The least energies now lie at the lightest load, on the edge where the input rises and couples charge into the supply.

The characteriser prints its transients and CPU time for each cell and corner. On 2026-12-20, on 8 cores, `make lib` ran 173 transients for wi_maj3_1 at typ_1p20V_25C and 231 at slow_1p08V_125C, 404 in all, in 6.2 CPU-minutes; before the settle rule it ran 306 in 2.9 CPU-minutes. The longer windows at heavy loads at the slow corner are most of the difference.

## Routed block

`wi_block` (`block/wi_block.v`) places the signed-off row cells among the kit's cells: three banks of eight sg13g2_dfrbp_1 voted bit by bit by wi_maj3_1 into a fourth bank, a parity chain of sg13g2_xor2_1 on the voted byte, and a wi_dlyflt_1 on each of four asynchronous inputs before its two-flop synchroniser. `make block` takes it through the OpenROAD flow scripts on the ihp-sg13g2 platform into `build/block/` with the platform's own routing tracks, a 110 um core and fill cells without decap, and signoff's routed check judges `build/block/6_final.odb` and `.gds` (DRC and LVS of the whole block, and every row cell used as now drawn).

On 2026-12-20 the flow took 72 s of wall time with NUM_CORES=4 for 2,537 instances, 12 of them wistick cells, and its detailed router ended with no violation. CI prints the time of its `block` stage: 90 s on 8 cores in the run of commit 915f2c7 below. `make block-timing` runs OpenSTA on the routed netlist and its SPEF with the kit's and the library's Liberty at 10 ns and gave, in ns, on 2026-12-21 with the wi_dlyflt_1 of that day:

| corner | worst setup slack | through a wistick cell | worst hold slack | through a wistick cell |
|---|---|---|---|---|
| typ_1p20V_25C | 7.436 | 7.436 | 0.212 | 0.340 |
| slow_1p08V_125C | 6.531 | 6.531 | 0.335 | 0.542 |

The SPEF is the flow's one extraction, used at both corners. The figures are a report, not a pass mark.

### Using the library in an ORFS design

A design adds the views and the three Tcl hooks that `block/config.mk` uses:

```make
WISTICK_HOME = /path/to/wistick
WISTICK_CELLS = wi_maj3_1 wi_dlyflt_1
export ADDITIONAL_LEFS += $(foreach cell,$(WISTICK_CELLS),$(WISTICK_HOME)/lef/$(cell).lef)
export ADDITIONAL_GDS += $(foreach cell,$(WISTICK_CELLS),$(WISTICK_HOME)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS += $(WISTICK_HOME)/lib/wistick_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS += $(WISTICK_HOME)/lib/wistick_slow_1p08V_125C.lib
export DONT_USE_CELLS += $(WISTICK_CELLS)
export PRE_FLOORPLAN_TCL = $(WISTICK_HOME)/block/pre_floorplan.tcl
export PRE_PDN_TCL = $(WISTICK_HOME)/block/pre_pdn.tcl
export POST_PDN_TCL = $(WISTICK_HOME)/block/post_pdn.tcl
```

The Liberty files go in the per-corner lists, because on this platform `ADDITIONAL_LIBS` does not reach `LIB_FILES`. The cells are instantiated in the netlist, never chosen by synthesis or the resizer, so they are in `DONT_USE_CELLS`. `pre_floorplan.tcl` sets dont_touch on every wistick instance: without it the flow's remove_buffers deletes wi_dlyflt_1, whose function is Y = A, and repair_timing may swap cells that it finds equivalent. The power grid's global connection skips dont_touch instances (ODB-0383) and would leave the cells' VDD and VSS pins without a net, so `pre_pdn.tcl` lifts dont_touch for the power grid and `post_pdn.tcl` sets it again. The GDS comes from `make build`.

## Commands

| command | result |
|---|---|
| `wistick stick cells/wi_maj3_1.stk --check` | one line for each rule conflict (file, line, column, rule, kit value, stick value); exit 0 clean, 1 conflicts, 2 unreadable |
| `wistick stick cells/wi_maj3_1.stk --places` | the cell's width and each pin's via access places on the routing grid |
| `wistick build wi_maj3_1 [--drive 2] [--out build]` | `netlist/CELL.spice`, `views/cdl/CELL.cdl`, `gds/CELL.gds` and `views/lef/CELL.lef` under the output folder |
| `wistick build wi_tmrdet_1 --schematic` | the netlist and CDL alone, for a cell that is not drawn yet; for wi_tmrdet_1 the CDL holds the copies and the voter as subcircuit calls |
| `make build` | every cell of `signoff/wistick.toml` into `build/`: the drawn cells whole, wi_detff_1 as netlist and CDL |
| `make corners` | `signoff run signoff/wistick_corners.toml`: the corners that CI does not characterise (ff at 1.32 V, -40 C; ss at -40 C; tt at 125 C; sf and fs at 1.08 V, -40 C and 125 C), where signoff holds the extracted wi_detff_1 to the hold and write rows and wi_dlyflt_1 to its window rows; it builds the layouts first, and no cell is characterised there yet |
| `make views` | `make lib`, then the views copied to `lef/`, `cdl/`, `lib/` and `verilog/` for commit |
| `make drc`, `make lvs` | `signoff run` with `--only drc` or `--only lvs` |
| `make pex` | `signoff extract`, the netlists in `build/extracted/` |
| `make lib` | the Liberty of each CI corner and the Verilog models under `build/views/` |
| `make check` | the stick check of every diagram in `cells/`, and the floating-net check of every schematic |
| `make pinaccess` | OpenROAD's pin access on every signed-off cell between sg13g2_inv_1 and sg13g2_nand2_1 in four flips, with the platform's and the kit's routing tracks |
| `wistick floating wi_detff_1` | the switch-level walk of every input vector and stored state; each gate-driving net without a path to a rail |
| `make function` | the function bench on the wi_detff_1 schematic at the keeper design corners; fails when a stored edge is wrong |
| `make benches` | the hold and write figures of the wi_detff_1 schematic at the keeper design corners, for studies; they are judged by signoff alone |
| `.venv/bin/python benches/clock_load_study.py` | the clock-load study of wi_detff_1 (about an hour on 8 cores): each variant's CLK pin, energy, clock-to-Q, setup, hold and benches, and the variant it picks |
| `.venv/bin/python benches/window.py --netlist build/extracted/wi_dlyflt_1.spice --corner tt --vdd 1.2 --temp 25 --dir DIR` | the window bench of wi_dlyflt_1 by hand at one corner: the 237.5 ps and 735 ps pulses and both thresholds from an ideal source and through sg13g2_buf_1 with three wires; signoff runs the same script as its window bench |
| `make study` | outside CI, at typ_1p20V_25C on the schematic: the critical charge of every net, stored value and clock phase of wi_detff_1 (`build/study/qcrit_table.txt`) and a random strike draw on wi_tmrdet_1, seed 1 and 200 draws (`build/study/draw.txt`) |
| `signoff sim signoff/wistick.toml seu --schematic` | the strike bench of wi_tmrdet_1 at both CI corners: strikes planned and made, flips of Q, upsets of the struck copy, and the voter strikes that a second register stores |
| `make energy` | the energy bench, wi_detff_1 against sg13g2_dfrbp_1 at typ_1p20V_25C, figures only |
| `.venv/bin/python benches/clock_pin.py --netlist build/extracted/sg13g2_dfrbp_1.spice --cell sg13g2_dfrbp_1 --dir DIR` | the CLK pin (charge over one rising ramp over VDD) of each netlist given, at typ_1p20V_25C; `signoff extract signoff/wistick.toml sg13g2_dfrbp_1` writes the kit cell's netlist |
| `.venv/bin/python benches/detff_columns.py` | the column orders of wi_detff_1, each checked against the schematic's devices, with the nets that must pass each keeper column against the Metal1 lines that fit, and the CLK strap length |
| `make decks` | the bench decks in `benches/` written again by their generators |
| `make block` | wi_block through the OpenROAD flow scripts into `build/block/` (the final database, GDS, netlist, DEF, SPEF and SDC there, the flow's own folders under it) |
| `make block-timing` | OpenSTA on the routed wi_block at both CI corners: worst setup and hold slack, overall and through a wistick cell |

In Python, `wistick.lib.cell("wi_maj3_1")` gives a cell with `netlist()`, `cdl()`, `layout()` and `lef()`. In KLayout the library "wistick" holds the PCells `wi_mosrow`, `wi_tgate`, `wi_c2inv` and `wi_keeper`; `scripts/pcell_demo.py` shows them under `klayout -zz -r` with `KLAYOUT_PATH` at the kit's klayout folder.

The stick format and the compiler are described in `doc/stick.rst`, the cells in their datasheets under `doc/`, and the review findings with their tests in `doc/design_review.rst`.

## Repository

| path | contents |
|---|---|
| `wistick/` | stick parser and check, the compiler (`wistick/compiler/`, one module for each step), PCells, schematic, LEF and Liberty writers, characteriser, pin-access run, command line |
| `cells/` | stick diagrams and schematic modules |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `block/` | wi_block's netlist, constraints, ORFS configuration, the Tcl hooks for users' flows and the timing script |
| `lef/`, `cdl/`, `lib/`, `verilog/` | committed views, compared with the rebuilt ones by signoff |
| `benches/` | bench decks and the generators that write them, and the command benches (window, seu, qcrit) |
| `doc/` | datasheets, the stick format, the design review table |
| `scripts/` | the PCell demonstration for KLayout |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
