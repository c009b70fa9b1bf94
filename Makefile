PYTHON311 ?= $(firstword $(wildcard /root/.pyenv/versions/3.11*/bin/python3.11) $(shell command -v python3.11))
VENV := .venv
PY := $(VENV)/bin/python
WISTICK := $(VENV)/bin/wistick
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

# cells in sign-off, and the committed views built for them
CELLS := wi_maj3_1 wi_dlyflt_1
# drawn cells not characterised yet: layout, LEF and CDL only
LAYOUT_ONLY := wi_detff_1
DRAWN := $(CELLS) $(LAYOUT_ONLY)
# cells in sign-off whose layout is not drawn yet: netlist and CDL only, so that signoff holds the schematic to the rows
SCHEMATIC_CELLS := wi_tmrdet_1
# cells whose schematic exists, checked for floating gate-driving nets
SCHEMATICS := wi_maj3_1 wi_maj3_2 wi_detff_1 wi_detff_2 wi_dlyflt_1
VIEWS := lef cdl lib verilog
CONFIG := signoff/wistick.toml
CORNERS_CONFIG := signoff/wistick_corners.toml
LIMITS := signoff/wistick.limits.toml

.PHONY: venv build pex lib views drive2 check pinaccess function benches schematics corners study energy decks block block-check block-timing drc lvs signoff test clean

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	test -n "$(PYTHON311)" || { echo "no python3.11 found"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e ".[test]"
	touch $@

build: venv
	rm -rf build/views/lef build/views/cdl build/gds build/netlist build/extracted
	for cell in $(DRAWN); do $(WISTICK) build $$cell --out build || exit 1; done
	$(MAKE) --no-print-directory schematics

pex: build
	signoff extract $(CONFIG) $(DRAWN)

lib: pex
	rm -rf build/views/lib build/views/verilog build/char
	$(WISTICK) lib $(CELLS) --limits $(LIMITS) --out build

views: lib
	for view in $(VIEWS); do cp build/views/$$view/* $$view/; done

drive2: venv
	$(WISTICK) build wi_maj3_1 --drive 2 --out build/drive2
	$(WISTICK) build wi_detff_1 --drive 2 --out build/drive2

check: venv
	for stk in cells/*.stk; do $(WISTICK) stick $$stk --check || exit 1; done
	$(WISTICK) floating $(SCHEMATICS)

pinaccess: build
	$(PY) -m wistick.pinaccess --lef $(foreach cell,$(DRAWN),build/views/lef/$(cell).lef) --cells $(DRAWN) --out build/pinaccess

# the schematic's own functional check at the keeper design corners: every stored edge right
function: venv
	$(WISTICK) bench benches/function.sp --cell wi_detff_1 --zero mismatches --figure mismatches --figure edges \
		--out build

# figures of the hold and write benches on the schematic at the keeper design corners, for a study; signoff
# holds the rows (make signoff, make corners)
benches: venv
	$(WISTICK) bench benches/hold.sp benches/write.sp --cell wi_detff_1 \
		--figure worst_rail_distance_pct --figure worst_phase_pct --out build

# netlist and CDL of the cells not drawn yet
schematics: venv
	for cell in $(SCHEMATIC_CELLS); do $(WISTICK) build $$cell --schematic --out build || exit 1; done

# signoff at the corners that CI does not characterise, the hold and write rows on the extracted wi_detff_1
corners: build
	signoff run $(CORNERS_CONFIG)

# outside CI: the critical charge of every net, stored value and clock phase of wi_detff_1, and a random strike draw
# on wi_tmrdet_1, each at typ_1p20V_25C on the schematic that signoff converts for its run, for the datasheets
STUDY := build/study
SIM_RUN = build/signoff/wistick.sim.$(1)/spec/$(1)/typ_1p20V_25C
study: schematics
	rm -rf $(STUDY) && mkdir -p $(STUDY)/qcrit $(STUDY)/draw
	signoff sim $(CONFIG) qcrit --schematic --corner typ_1p20V_25C > $(STUDY)/qcrit_sim.log
	SIGNOFF_HEADER=$(call SIM_RUN,qcrit)/header.spice SIGNOFF_NETLIST=$(call SIM_RUN,qcrit)/cells.spice \
		SIGNOFF_VDD=1.2 SIGNOFF_DIR=$(STUDY)/qcrit $(PY) benches/qcrit.py --table > $(STUDY)/qcrit_table.txt
	signoff sim $(CONFIG) seu --schematic --corner typ_1p20V_25C > $(STUDY)/seu_sim.log
	SIGNOFF_HEADER=$(call SIM_RUN,seu)/header.spice SIGNOFF_NETLIST=$(call SIM_RUN,seu)/cells.spice \
		SIGNOFF_VDD=1.2 SIGNOFF_DIR=$(STUDY)/draw $(PY) benches/seu.py --seed 1 --draws 200 > $(STUDY)/draw.txt

energy: venv
	$(WISTICK) bench benches/energy.sp --cell wi_detff_1 --corner typ_1p20V_25C --temp 25 --out build \
		--include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

decks: venv
	for maker in benches/make_*.py; do $(PY) $$maker || exit 1; done

# wi_block through the OpenROAD flow scripts on ihp-sg13g2, with the library added as block/config.mk adds it
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/wi_block/base
NPROC := $(shell nproc)

block: build
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	cd $(BLOCK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$(NPROC) > flow.log 2>&1 || { tail -30 flow.log; exit 1; }
	for suffix in odb gds v def spef sdc; do cp $(BLOCK_RESULTS)/6_final.$$suffix $(BLOCK)/ || exit 1; done

# every wistick cell of the source in the routed netlist, cell by cell, every signed-off row cell in the source
# or listed as missing in signoff/pending, and every wistick supply pin on its net in the final database
block-check: venv
	$(PY) -m wistick.block count --source block/wi_block.v --routed $(BLOCK)/6_final.v
	$(PY) -m wistick.block cells --source block/wi_block.v --config $(CONFIG) --pending signoff/pending
	$(PY) -m wistick.block supplies $(BLOCK)/6_final.odb

# worst setup and hold slack of the routed block through the wistick cells, at each CI corner; a report only
block-timing:
	for corner in typ_1p20V_25C slow_1p08V_125C; do \
		CORNER=$$corner KIT_LIB=$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$$corner.lib \
		WISTICK_LIB=lib/wistick_$$corner.lib BLOCK=$(BLOCK) \
		sta -no_init -no_splash -exit block/timing.tcl > $(BLOCK)/timing_$$corner.log 2>&1 || exit 1; \
		grep "^$$corner " $(BLOCK)/timing_$$corner.log; \
	done

drc: build
	signoff run $(CONFIG) --only drc

lvs: build
	signoff run $(CONFIG) --only lvs

signoff: lib
	signoff run $(CONFIG)

test: pex
	$(PY) -m pytest -q

clean:
	rm -rf build
