# eftrack: build the cells and their views under build/, then test and sign off

export PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all char views test pytest signoff clean platform block block-kit block-figures decks kit-study density-sweep stack-study

all: $(VENV)/.installed
	$(PYTHON) -m eftrack.build

# Liberty and Verilog from ngspice runs on the netlists that signoff extract writes
char: all
	signoff extract signoff/central.toml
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

signoff: char block kit-study
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# bus-multiplexer block: netlist from cells/library.yaml, placed and routed on our own platform
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
BLOCK_RUN := build/block/busmux
KIT_RUN := build/block/busmux_kit
KIT_TECH := $(PDK_ROOT)/ihp-sg13g2
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
ORFS = env PDK=ihp-sg13g2 $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile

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

block: char platform
	rm -rf $(BLOCK_RUN)
	$(PYTHON) -m eftrack.block --release 0.1 -o $(BLOCK_RUN)/busmux.v
	start=$$(date +%s) && \
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/block/busmux/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_RUN) NUM_CORES=$(NUM_CORES) && \
	echo $$(( $$(date +%s) - start )) > $(BLOCK_RUN)/flow_seconds
	cp $(BLOCK_RUN)/results/eftrack/busmux/base/6_final.odb $(BLOCK_RUN)/results/eftrack/busmux/base/6_final.gds $(BLOCK_RUN)/

# the same netlist on the kit's cells, placed and routed on the kit's own platform
block-kit: $(VENV)/.installed
	rm -rf $(KIT_RUN)
	$(PYTHON) -m eftrack.block --release 0.1 --kit -o $(KIT_RUN)/busmux.v
	start=$$(date +%s) && \
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/block/busmux/kit.mk WORK_HOME=$(CURDIR)/$(KIT_RUN) NUM_CORES=$(NUM_CORES) && \
	echo $$(( $$(date +%s) - start )) > $(KIT_RUN)/flow_seconds
	cp $(KIT_RUN)/results/ihp-sg13g2/busmux_kit/base/6_final.odb $(KIT_RUN)/results/ihp-sg13g2/busmux_kit/base/6_final.gds $(KIT_RUN)/

# both blocks' figures side by side, with power and IR drop from our own OpenSTA runs at the typ corner
block-figures: $(VENV)/.installed
	$(PYTHON) -m eftrack.block.figures $(BLOCK_RUN) $(KIT_RUN)

# densest clean CORE_UTILIZATION of each side, one flow run per setting under build/sweep/ (not in CI)
SWEEP_RANGE ?= --start 40 --stop 80 --step 1
SWEEP_WORKERS ?= 4
SWEEP_CORES ?= 2
SWEEP = $(PYTHON) -m eftrack.block.sweep $(SWEEP_RANGE) --workers $(SWEEP_WORKERS) --cores $(SWEEP_CORES) \
	--flow-home $(FLOW_HOME)

density-sweep: char platform
	$(PYTHON) -m eftrack.block --release 0.1 -o $(BLOCK_RUN)/busmux.v
	$(PYTHON) -m eftrack.block --release 0.1 --kit -o $(KIT_RUN)/busmux.v
	$(SWEEP) --side ours
	$(SWEEP) --side kit
	$(PYTHON) -m eftrack.block.sweep --write

# the output stack options of the three-state cells beside the kit's cells (not part of make test)
stack-study: char
	$(PYTHON) -m eftrack.build --folder cells/options --out build/options
	signoff extract cells/options/options.toml eftrack_ebufn_2_data_out eftrack_einvn_2_data_out eftrack_einvn_2_narrow_enable
	signoff extract signoff/eftrack.toml sg13g2_ebufn_2 sg13g2_einvn_2
	$(PYTHON) -m eftrack.characterize.stack -o build/reports/stack_study.md
