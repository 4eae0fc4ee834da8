# eftrack: build the cells and their views under build/, then test and sign off

export PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all char views test pytest signoff clean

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
views: char
	mkdir -p lef lib verilog
	cp build/lef/eftrack.lef build/lef/eftrack_site.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/eftrack.v verilog/

test: char pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q

signoff: char
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
