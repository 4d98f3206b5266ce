# cells drawn whole by lclayout, cells drawn as slices and joined, and the cells that have
# specification rows, benches and Liberty views
WHOLE := dor8_1
SLICED := dpe8_1
CELLS := $(WHOLE) $(SLICED)
CHARACTERISED := dor8_1
CELL ?= dor8_1
SLICES := first middle last

PYTHON_SYSTEM ?= python3.11
VENV := .venv
PYTHON := $(VENV)/bin/python

# the row cells of the library, each routed beside its own kit-only control by make route-trial
LIBRARY := $(shell $(PYTHON_SYSTEM) -c 'import tomllib; print(*tomllib.load(open("signoff/fendo.toml", "rb"))["library"]["cells"])')

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

BUILD := build

# runs a command and prints how long it took
TIMED = bash -c 'begin=$$(date +%s); "$$@"; status=$$?; echo "=== step $$0: $$(( $$(date +%s) - begin )) s"; exit $$status'

.PHONY: all venv kpex-venv kpex cells route benches extract lib vectors equivalent datasheets views place probe route-trial test pytest signoff area pending loop clean $(CELLS)

all: cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# one cell: render, draw from the committed placement and routing, digest of the raw layout, finish, abstract
$(WHOLE): %: venv
	$(PYTHON) -m fendo.render $@ --schematic $(BUILD)/schematic/$@.spice --lclayout $(BUILD)/lclayout/$@.sp
	$(PYTHON) -m fendo.draw $@ $(BUILD)/lclayout/$@.sp $(BUILD)/raw --routing cells/$@/routing.json
	$(PYTHON) -m fendo.digest $@ $(BUILD)/raw/$@.gds $(BUILD)/digest/$@.digest
	$(PYTHON) -m fendo.finish $@ $(BUILD)/raw/$@.gds $(BUILD)/gds/$@.gds --schematic $(BUILD)/schematic/$@.spice
	$(PYTHON) -m fendo.lef $@ $(BUILD)/gds/$@.gds $(BUILD)/lef/$@.lef --schematic $(BUILD)/schematic/$@.spice

# a sliced cell: its slice placements written afresh for signoff to hold against the committed ones,
# then each slice drawn from its committed placement and routing, and the slices joined
$(SLICED): %: venv
	$(PYTHON) tools/dpe_place.py $@ --out $(BUILD)/placement/$@
	$(PYTHON) -m fendo.dpe $@ --schematic $(BUILD)/schematic/$@.spice --slices $(BUILD)/lclayout/$@
	for part in $(SLICES); do \
		$(PYTHON) -m fendo.draw $@_$$part $(BUILD)/lclayout/$@/$@_$$part.sp $(BUILD)/raw/$@ \
			--placement cells/$@/slices/$$part.placement.json --routing cells/$@/slices/$$part.routing.json \
			|| exit 1; \
	done
	$(PYTHON) -m fendo.join $@ $(BUILD)/raw/$@ $(BUILD)/raw/$@.gds
	$(PYTHON) -m fendo.digest $@ $(BUILD)/raw/$@.gds $(BUILD)/digest/$@.digest
	$(PYTHON) -m fendo.finish $@ $(BUILD)/raw/$@.gds $(BUILD)/gds/$@.gds --schematic $(BUILD)/schematic/$@.spice
	$(PYTHON) -m fendo.lef $@ $(BUILD)/gds/$@.gds $(BUILD)/lef/$@.lef --schematic $(BUILD)/schematic/$@.spice

cells: $(CELLS)

# sign-off decks of every cell, rendered from benches/templates
benches: venv
	for cell in $(CHARACTERISED); do $(PYTHON) -m fendo.bench $$cell --out $(BUILD)/benches || exit 1; done

# the netlists that sign-off simulates, for the characteriser, the loop and the kit equivalents;
# a folder of its own, because signoff empties its out folder first
KIT_EQUIVALENTS = sg13g2_nor4_1 sg13g2_nand2_1 sg13g2_or4_1 sg13g2_or2_1

# a layout that is missing is drawn first; make cells draws every one again
$(BUILD)/gds/%.gds:
	$(MAKE) $*

extract: venv $(CELLS:%=$(BUILD)/gds/%.gds)
	signoff extract signoff/fendo.toml $(CELLS) $(KIT_EQUIVALENTS) --out $(BUILD)/signoff/extract

# Liberty at tt and ss from the extracted netlists, then the specify block of each Verilog model
# from the typical library
lib: extract
	mkdir -p $(BUILD)/verilog
	for cell in $(CHARACTERISED); do \
		$(PYTHON) -m fendo.characterise $$cell --jobs 2 --out $(BUILD)/lib || exit 1; \
		cp cells/$$cell/$$cell.v $(BUILD)/verilog/$$cell.v; \
		$(PYTHON) -m fendo.verilog $$cell --lib $(BUILD)/lib/fendo_typ_1p20V_25C.lib --model $(BUILD)/verilog/$$cell.v || exit 1; \
	done
	for cell in $(filter-out $(CHARACTERISED),$(CELLS)); do cp cells/$$cell/$$cell.v $(BUILD)/verilog/$$cell.v; done

# the logic check's vectors of the dpe cells, and the block's Fendo netlist
vectors: venv
	$(PYTHON) tools/dpe_vectors.py --out $(BUILD)/vectors/dpe_vectors.toml
	mkdir -p $(BUILD)/block
	$(PYTHON) block/gen_pe64.py --out $(BUILD)/block/pe64_fendo.v

# delays and switching power of the kit equivalents beside dor8_1
equivalent: extract
	$(PYTHON) -m fendo.equivalent --out $(BUILD)/equivalent

# copy freshly built schematics, abstracts, raw-layout digests, slice placements, benches, Liberty and
# Verilog models over the committed ones
views: cells benches lib vectors
	for cell in $(CELLS); do \
		cp $(BUILD)/schematic/$$cell.spice cells/$$cell/$$cell.spice; \
		cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; \
		cp $(BUILD)/digest/$$cell.digest cells/$$cell/$$cell.digest; \
		cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; \
	done
	for cell in $(SLICED); do cp $(BUILD)/placement/$$cell/*.placement.json cells/$$cell/slices/; done
	for cell in $(CHARACTERISED); do cp $(BUILD)/benches/$${cell}_*.sp benches/; done
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/vectors/dpe_vectors.toml signoff/
	cp $(BUILD)/block/pe64_fendo.v block/

# lclayout's own placer, for a cell that it can place; the result is committed
place: venv
	$(PYTHON) -m fendo.render $(CELL) --schematic $(BUILD)/schematic/$(CELL).spice --lclayout $(BUILD)/lclayout/$(CELL).sp
	$(PYTHON) -m fendo.draw $(CELL) $(BUILD)/lclayout/$(CELL).sp $(BUILD)/place --place

# lclayout's own router on the committed placement; its routing is kept for every later build
route: venv
ifneq ($(filter $(CELL),$(SLICED)),)
	$(PYTHON) -m fendo.dpe $(CELL) --schematic $(BUILD)/schematic/$(CELL).spice --slices $(BUILD)/lclayout/$(CELL) --rules
	for part in $(SLICES); do \
		$(PYTHON) -m fendo.draw $(CELL)_$$part $(BUILD)/lclayout/$(CELL)/$(CELL)_$$part.sp $(BUILD)/route \
			--placement cells/$(CELL)/slices/$$part.placement.json --record cells/$(CELL)/slices/$$part.routing.json \
			--rules $(BUILD)/lclayout/$(CELL)/$(CELL)_$$part.rules.json || exit 1; \
	done
else
	$(PYTHON) -m fendo.render $(CELL) --schematic $(BUILD)/schematic/$(CELL).spice --lclayout $(BUILD)/lclayout/$(CELL).sp
	$(PYTHON) -m fendo.draw $(CELL) $(BUILD)/lclayout/$(CELL).sp $(BUILD)/route --record cells/$(CELL)/routing.json
endif

# the stamp beside signoff's report gives the datasheets the date and commit of the run
SIGNOFF_RUN = signoff run signoff/fendo.toml && $(PYTHON) -m fendo.runstamp $(BUILD)/signoff/fendo/report.json

signoff: cells block
	$(SIGNOFF_RUN)

# pin access of every cell in eight rows, at every Metal2 track phase and in both flips
probe: cells
	for cell in $(CELLS); do \
		$(PYTHON) -m fendo.probe $$cell --lef $(BUILD)/lef/$$cell.lef --out $(BUILD)/probe/$$cell || exit 1; \
	done

# for every cell of the library, a small block of kit cells and the cell, routed beside the same block with
# kit gates in its place
route-trial: cells
	for cell in $(LIBRARY); do \
		$(PYTHON) -m fendo.route_trial --cell $$cell --lef $(BUILD)/lef/$$cell.lef --out $(BUILD)/route_trial/$$cell \
			|| exit 1; \
	done

# the pe64 block placed and routed twice, from the Fendo netlist and from the RTL on kit cells alone,
# each into a routed database, DEF, netlist and merged GDS under build/block
BLOCK_CELLS := dor8_1 dpe8_1
BLOCK_ITERATIONS ?= 20
BLOCK_THREADS ?= 2
BLOCK_FLOW = BLOCK_TOP=pe64 BLOCK_THREADS=$(BLOCK_THREADS) openroad -no_init -exit block/flow.tcl

.PHONY: block block-fendo block-kit block-report

block: block-fendo

# the Fendo block may take five iterations more than the kit block, and its GDS is merged even when
# violations are left, so that signoff's routed check can show them
block-fendo: venv block-kit $(BLOCK_CELLS:%=$(BUILD)/gds/%.gds)
	mkdir -p $(BUILD)/block/fendo
	rm -f $(BUILD)/block/fendo/pe64.def $(BUILD)/block/fendo/pe64.odb $(BUILD)/block/fendo/pe64.gds
	limit=$$($(PYTHON) -m fendo.route_trial --limit $(BUILD)/block/kit/openroad.log) || exit 1; \
	BLOCK_NETLIST=block/pe64_fendo.v BLOCK_LEFS="$(BLOCK_CELLS:%=$(BUILD)/lef/%.lef)" \
		BLOCK_LIBS=lib/fendo_typ_1p20V_25C.lib BLOCK_OUT=$(BUILD)/block/fendo BLOCK_ITERATIONS=$$limit \
		$(BLOCK_FLOW) > $(BUILD)/block/fendo/openroad.log 2>&1; status=$$?; \
	grep "^block:" $(BUILD)/block/fendo/openroad.log; \
	if [ -f $(BUILD)/block/fendo/pe64.def ]; then \
		$(PYTHON) block/merge_gds.py $(BUILD)/block/fendo/pe64.def $(BUILD)/block/fendo/pe64.gds \
			$(foreach cell,$(BLOCK_CELLS),--lef $(BUILD)/lef/$(cell).lef --gds $(BUILD)/gds/$(cell).gds) || exit 1; \
	fi; \
	$(PYTHON) -m fendo.route_trial --compare $(BUILD)/block/kit/openroad.log $(BUILD)/block/fendo/openroad.log \
		&& exit $$status

block-kit: venv
	mkdir -p $(BUILD)/block/kit
	KIT_NETLIST=$(BUILD)/block/kit/pe64_kit.v yosys -q -l $(BUILD)/block/kit/synth.log -c block/synth_kit.tcl
	BLOCK_NETLIST=$(BUILD)/block/kit/pe64_kit.v BLOCK_LEFS= BLOCK_LIBS= BLOCK_OUT=$(BUILD)/block/kit \
		BLOCK_ITERATIONS=$(BLOCK_ITERATIONS) $(BLOCK_FLOW) > $(BUILD)/block/kit/openroad.log 2>&1 \
		|| { tail -n 40 $(BUILD)/block/kit/openroad.log; exit 1; }
	grep "^block:" $(BUILD)/block/kit/openroad.log
	$(PYTHON) block/merge_gds.py $(BUILD)/block/kit/pe64.def $(BUILD)/block/kit/pe64.gds

# area and transistor count of both routed blocks, with the paper's figures beside the encoder's
block-report: venv
	$(PYTHON) block/report.py --fendo $(BUILD)/block/fendo --kit $(BUILD)/block/kit

kpex-venv:
	bash tools/kpex_venv.sh

# klayout-pex's wiring capacitance of dyn and Z against Magic's
kpex: extract kpex-venv
	$(PYTHON) -m fendo.kpex dor8_1 --gds $(BUILD)/gds/dor8_1.gds --magic $(BUILD)/extracted/dor8_1.spice --out $(BUILD)/kpex/dor8_1

# datasheets from the views and the figures of the last sign-off run, equivalents and kpex
datasheets: equivalent kpex
	for cell in $(CELLS); do $(PYTHON) -m fendo.datasheet $$cell || exit 1; done

pytest: venv kpex-venv
	$(PYTHON) -m pytest -q

# stands in for the spec check's area row, which measures every layer's bounding box
area: venv
	for cell in $(CHARACTERISED); do $(PYTHON) -m fendo.area $$cell || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# A check whose failure stands in signoff/pending is reported as open and does not stop the run.
# Pin access spends seconds on every blocked pin, so the tests stop the probe after its first pass,
# which already decides a failing cell; make probe names every blocked pin.
PROBE_PASSES = --passes 1
# OpenROAD's pin access spends about 40 s on two threads on each placement of the 78-site dpe8_1, so
# the tests probe it in rows 2 and 5 at x phase 0 (its four orientations, and the rows where an earlier
# abstract found no valid access pattern); make probe runs all 112 cases, and signoff/pending keeps
# the row probe-cases:dpe8_1 until the tests can afford them
PROBE_CASES_dpe8_1 = --rows 2,5 --phases 0

test: venv
	@$(TIMED) cells $(MAKE) cells benches vectors extract
	@$(TIMED) lib $(MAKE) lib
	@$(TIMED) block $(MAKE) block
	@$(TIMED) signoff bash -c '$(SIGNOFF_RUN)'
	@$(TIMED) area $(MAKE) area
	@$(TIMED) probe bash -c '$(foreach cell,$(CELLS),$(PYTHON) -m fendo.pending probe:$(cell) -- \
		$(PYTHON) -m fendo.probe $(cell) --lef $(BUILD)/lef/$(cell).lef --out $(BUILD)/probe/$(cell) \
		$(PROBE_PASSES) $(PROBE_CASES_$(cell)) || exit 1;)'
	@$(TIMED) route-trial bash -c '$(foreach cell,$(LIBRARY),$(PYTHON) -m fendo.pending route_trial:$(cell) -- \
		$(PYTHON) -m fendo.route_trial --cell $(cell) --lef $(BUILD)/lef/$(cell).lef --out $(BUILD)/route_trial/$(cell) \
		|| exit 1;)'
	@$(TIMED) pytest $(MAKE) pytest
	@$(MAKE) --no-print-directory pending

# the sizing loop: the least-area sizing that meets the cell's rows at tt and ss after extraction
loop: venv
	$(PYTHON) -m fendo.loop $(CELL)

clean:
	rm -rf $(BUILD)
