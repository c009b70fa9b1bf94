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
| wi_detff_1 | dual-edge D flip-flop | schematic only | | not drawn; signoff holds the schematic to the hold and write rows, `doc/wi_detff.rst` |

The area is the figure `wi_maj3_1.area_um2` of `signoff run signoff/wistick.toml`, run on 2026-12-19 from the sources of this commit. `wistick build wi_maj3_1 --drive 2` writes wi_maj3_2 from the same sources; it is built in CI but not yet in sign-off. Every other cell of the architecture is still in `signoff/pending`.

Timing at one table point, 96.6 ps input slew and 23.4 fF load, from `lib/wistick_*.lib` as `make lib` wrote them on 2026-12-19 from the extracted netlist. signoff's arcs check simulated the tables again in the same run and passed.

| cell | corner | A to Y rise | A to Y fall | A | B | C |
|---|---|---|---|---|---|---|
| wi_maj3_1 | typ_1p20V_25C | 195.6 ps | 195.5 ps | 5.22 fF | 5.14 fF | 2.99 fF |
| wi_maj3_1 | slow_1p08V_125C | 299.6 ps | 299.2 ps | 5.03 fF | 4.95 fF | 2.89 fF |

The last three columns are the input pin capacitances.

## Characterisation

`make lib` characterises every signed-off cell at the two CI corners of `signoff/wistick.limits.toml` on the netlists that `signoff extract` writes. Each job is one table of one cell at one corner and runs as its own ngspice session with one thread, in its own folder under `build/char/`. As many sessions run at once as there are cores. Inputs are straight ramps whose 20 % to 80 % time is the table's slew, delays are taken at 50 %, slews from 20 % to 80 %, and the time step is at most 5 ps. The delay tables use 5 of the kit's 7 slews and loads, with its end points. An arc whose output depends on other inputs is simulated in every side state that lets the output follow, and each table point keeps the slowest state. Internal energy is the supply energy of each edge less leakage and, on a rising output, the load's CV2. Leakage is the power of every source in each input state.

The characteriser prints its transients and CPU time for each cell and corner. On 2026-12-19, on 8 cores, `make lib` ran 153 transients for wi_maj3_1 at each corner, 306 in all, in 2.9 CPU-minutes.

## Commands

| command | result |
|---|---|
| `wistick stick cells/wi_maj3_1.stk --check` | one line for each rule conflict (file, line, column, rule, kit value, stick value); exit 0 clean, 1 conflicts, 2 unreadable |
| `wistick stick cells/wi_maj3_1.stk --places` | the cell's width and each pin's via access places on the routing grid |
| `wistick build wi_maj3_1 [--drive 2] [--out build]` | `netlist/CELL.spice`, `views/cdl/CELL.cdl`, `gds/CELL.gds` and `views/lef/CELL.lef` under the output folder |
| `wistick build wi_detff_1 --schematic` | the netlist and CDL alone, for a cell that is not drawn yet |
| `make build` | every cell of `signoff/wistick.toml` into `build/`: the drawn cells whole, wi_detff_1 as netlist and CDL |
| `make corners` | `signoff run signoff/wistick_corners.toml`: the corners that CI does not characterise (ff at 1.32 V, -40 C; ss at -40 C; tt at 125 C; sf and fs at 1.08 V, -40 C and 125 C), where signoff holds the wi_detff_1 schematic to the hold and write rows; no cell is characterised there yet |
| `make views` | `make lib`, then the views copied to `lef/`, `cdl/`, `lib/` and `verilog/` for commit |
| `make drc`, `make lvs` | `signoff run` with `--only drc` or `--only lvs` |
| `make pex` | `signoff extract`, the netlists in `build/extracted/` |
| `make lib` | the Liberty of each CI corner and the Verilog models under `build/views/` |
| `make check` | the stick check of every diagram in `cells/`, and the floating-net check of every schematic |
| `make pinaccess` | OpenROAD's pin access on every signed-off cell between sg13g2_inv_1 and sg13g2_nand2_1 in four flips, with the platform's and the kit's routing tracks |
| `wistick floating wi_detff_1` | the switch-level walk of every input vector and stored state; each gate-driving net without a path to a rail |
| `make function` | the function bench on the wi_detff_1 schematic at the keeper design corners; fails when a stored edge is wrong |
| `make benches` | the hold and write figures of the wi_detff_1 schematic at the keeper design corners, for studies; they are judged by signoff alone |
| `make energy` | the energy bench, wi_detff_1 against sg13g2_dfrbp_1 at typ_1p20V_25C, figures only |
| `make decks` | the bench decks in `benches/` written again by their generators |

In Python, `wistick.lib.cell("wi_maj3_1")` gives a cell with `netlist()`, `cdl()`, `layout()` and `lef()`. In KLayout the library "wistick" holds the PCell `wi_mosrow`; `scripts/pcell_demo.py` shows it under `klayout -zz -r` with `KLAYOUT_PATH` at the kit's klayout folder.

The stick format and the compiler are described in `doc/stick.rst`, the cells in their datasheets under `doc/`, and the review findings with their tests in `doc/design_review.rst`.

## Repository

| path | contents |
|---|---|
| `wistick/` | stick parser and check, the compiler (`wistick/compiler/`, one module for each step), PCells, schematic, LEF and Liberty writers, characteriser, pin-access run, command line |
| `cells/` | stick diagrams and schematic modules |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `lef/`, `cdl/`, `lib/`, `verilog/` | committed views, compared with the rebuilt ones by signoff |
| `benches/` | bench decks and the generators that write them |
| `doc/` | datasheets, the stick format, the design review table |
| `scripts/` | the PCell demonstration for KLayout |
| `tests/` | unit tests; `tests/cases/` holds inputs written for them, `tests/faults/` the planted faults |
