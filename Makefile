# eftrack: build the cells and their views under build/, then test and sign off

export PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python

.PHONY: all char views test pytest signoff clean platform block block-kit block-figures decks kit-study density-sweep stack-study \
	placements searches-tried

all: $(VENV)/.installed
	$(PYTHON) -m eftrack.build

# Liberty and Verilog from ngspice runs on the netlists that signoff extract writes; eftrack.toml lists
# every cell of central.toml and those drawn since
char: all
	signoff extract signoff/eftrack.toml
	$(PYTHON) -m eftrack.characterize
	$(PYTHON) -m eftrack.views.liberty
	$(PYTHON) -m eftrack.views.verilog

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# copy the built views over the committed ones
views: char kit-study
	mkdir -p lef lib verilog
	cp build/lef/eftrack.lef build/lef/eftrack_site.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/eftrack.v verilog/
	cp build/template/sg13g2_stdcell.yaml template/
	$(PYTHON) -m eftrack.block --release 0.1 -o block/busmux/busmux.v
	$(PYTHON) -m eftrack.block --release 0.2 -o block/busmux_0p2/busmux.v

# our decks over every built cell; any finding fails
decks: all
	$(PYTHON) -m eftrack.decks template build/gds

# the kit's library through our decks, against its own template read from the kit; findings are reported only
kit-study: $(VENV)/.installed
	$(PYTHON) -m eftrack.kit_template -o build/template/sg13g2_stdcell.yaml
	$(PYTHON) -m eftrack.decks.study -o build/reports/kit_template.md

test: char block block-kit decks kit-study pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q

# release 0.1 first, then the whole library
signoff: char block kit-study
	@echo "== signoff run signoff/central.toml"
	signoff run signoff/central.toml
	@echo "== signoff run signoff/eftrack.toml"
	signoff run signoff/eftrack.toml

clean:
	rm -rf build

# bus-multiplexer blocks of release 0.1 and 0.2, each from the row cells of its sign-off configuration, placed
# and routed on our own platform
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
BLOCK_RUN := build/block/busmux
BLOCK_0P2_RUN := build/block/busmux_0p2
KIT_RUN := build/block/busmux_kit
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
ORFS = env PDK=ihp-sg13g2 $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile

# one whole flow run, timed: config, run folder, results folder under results/
define flow
start=$$(date +%s) && \
$(ORFS) DESIGN_CONFIG=$(CURDIR)/$(1) WORK_HOME=$(CURDIR)/$(2) NUM_CORES=$(NUM_CORES) && \
echo $$(( $$(date +%s) - start )) > $(2)/flow_seconds
cp $(2)/results/$(3)/base/6_final.odb $(2)/results/$(3)/base/6_final.gds $(2)/
endef

# the kit's technology files and the kit platform's parasitics, copied for this build only, and the
# template's values for the platform scripts
platform: $(VENV)/.installed
	rm -rf build/platform
	mkdir -p build/platform
	$(PYTHON) -m eftrack.template --tcl build/platform/template.tcl
	cp $(KIT_TECH)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef build/platform/
	cp $(KIT_TECH)/libs.tech/klayout/tech/sg13g2.lyt $(KIT_TECH)/libs.tech/klayout/tech/sg13g2.lyp \
		$(KIT_TECH)/libs.tech/klayout/tech/sg13g2.map build/platform/
	cp $(KIT_PLATFORM)/setRC.tcl $(KIT_PLATFORM)/rcx_patterns.rules $(KIT_PLATFORM)/fastroute.tcl build/platform/

# Both netlists are written before either flow starts, so a refused one stops the build early.
block: char platform
	rm -rf $(BLOCK_RUN) $(BLOCK_0P2_RUN)
	$(PYTHON) -m eftrack.block --release 0.1 -o $(BLOCK_RUN)/busmux.v
	$(PYTHON) -m eftrack.block --release 0.2 -o $(BLOCK_0P2_RUN)/busmux.v
	$(call flow,block/busmux/config.mk,$(BLOCK_RUN),eftrack/busmux)
	$(call flow,block/busmux_0p2/config.mk,$(BLOCK_0P2_RUN),eftrack/busmux_0p2)

# the same netlist on the kit's cells, placed and routed on the kit's own platform
block-kit: $(VENV)/.installed
	rm -rf $(KIT_RUN)
	$(PYTHON) -m eftrack.block --release 0.1 --kit -o $(KIT_RUN)/busmux.v
	$(call flow,block/busmux/kit.mk,$(KIT_RUN),ihp-sg13g2/busmux_kit)

# the release 0.1 blocks' figures side by side and the release 0.2 block's, with power and IR drop from our
# own OpenSTA runs at the typ corner
block-figures: $(VENV)/.installed
	$(PYTHON) -m eftrack.block.figures $(BLOCK_RUN) $(KIT_RUN)
	$(PYTHON) -m eftrack.block.figures $(BLOCK_0P2_RUN)

# densest clean CORE_UTILIZATION of each block, one flow run per setting under build/sweep/ (not in CI)
SWEEP_RANGE ?= --start 40 --stop 80 --step 1
SWEEP_WORKERS ?= 4
SWEEP_CORES ?= 2
SWEEP = $(PYTHON) -m eftrack.block.sweep $(SWEEP_RANGE) --workers $(SWEEP_WORKERS) --cores $(SWEEP_CORES) \
	--flow-home $(FLOW_HOME)

density-sweep: char platform
	$(PYTHON) -m eftrack.block --release 0.1 -o $(BLOCK_RUN)/busmux.v
	$(PYTHON) -m eftrack.block --release 0.1 --kit -o $(KIT_RUN)/busmux.v
	$(PYTHON) -m eftrack.block --release 0.2 -o $(BLOCK_0P2_RUN)/busmux.v
	$(SWEEP) --side ours
	$(SWEEP) --side kit
	$(SWEEP) --side ours_0p2
	$(PYTHON) -m eftrack.block.sweep --write

# every placement search of cells/search/ again, into build/placements/ (not part of make test, which only
# rebuilds each picked draw); the picked files are to equal the committed placements in cells/
placements: $(VENV)/.installed
	$(PYTHON) -m eftrack.layout.search cells/search/*.yaml -o build/placements --workers $(NUM_CORES)
	for file in build/placements/*.yaml; do cmp $$file cells/$$(basename $$file); done

# the searches of cells/search/tried/, forms that picked nothing; each must end with none of its draws built, and
# prints its refusals by kind (not part of make test)
searches-tried: $(VENV)/.installed
	for space in cells/search/tried/*.yaml; do \
		! $(PYTHON) -m eftrack.layout.search $$space -o build/tried --workers $(NUM_CORES) || exit 1; done

# the output stack options of the three-state cells beside the kit's cells (not part of make test)
stack-study: char
	$(PYTHON) -m eftrack.build --folder cells/options --out build/options
	signoff extract cells/options/options.toml eftrack_ebufn_2_data_out eftrack_einvn_2_data_out eftrack_einvn_2_narrow_enable
	signoff extract signoff/eftrack.toml sg13g2_ebufn_2 sg13g2_einvn_2
	$(PYTHON) -m eftrack.characterize.stack -o build/reports/stack_study.md
