PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
SETUP := $(VENV)/installed
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tia_fb tia_amp tia_bias tia_dec tia
JOBS ?= $(shell nproc)

export PDK := ihp-sg13g2

.PHONY: all setup tables size size-commit schematic netlist layout signoff pytest test pending clean

all: signoff

# PYTHON ENVIRONMENT

setup: $(SETUP)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# GM/ID TABLES

tables: | $(SETUP)
	@start=$$(date +%s); $(PY) -m kakrxsizer tables --jobs $(JOBS) || exit 1; \
	echo "make tables took $$(( $$(date +%s) - start )) s with $(JOBS) jobs"

# SIZING

size: tables
	@start=$$(date +%s); mkdir -p build/design; $(PY) -m kakrxsizer size || exit 1; \
	echo "make size took $$(( $$(date +%s) - start )) s"

size-commit: size
	cp build/design/tia.toml design/tia.toml

# VIEWS

schematic: | $(SETUP)
	$(PY) -m kakrxsizer schematic

# xschem exits 1 without a netlist where HOME has no .xschem folder, and runs started in
# the same second clash unless undo is kept in memory. The top cell finds the symbols of
# its subcells through the library path.
netlist: schematic
	mkdir -p build/netlist "$$HOME/.xschem"
	cd build/netlist && for cell in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o "$$PWD" -N $$cell.spice ../../xschem/$$cell.sch || exit 1; \
	  test -s $$cell.spice || { echo "netlist of $$cell is missing"; exit 1; }; \
	  ! grep -q 'IS MISSING' $$cell.spice || { echo "netlist of $$cell lacks a subcell"; exit 1; }; \
	done
	$(PY) -m kakrxsizer nodeset

include layout/layout.mk

# SIGN-OFF

# ngspice stops on a few mismatch samples of the wake bench, which signoff then voids. Our
# own check runs each of them again with a shorter step limit (doc/cells.rst).
signoff: netlist layout extracted size
	@start=$$(date +%s); status=0; signoff run signoff/tia.toml || status=$$?; \
	echo "signoff run signoff/tia.toml took $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(PY) -m kakrxsizer rerun wake || status=1; \
	echo "the stopped wake runs took $$(( $$(date +%s) - start )) s to run again"; exit $$status

pending:
	@echo "Pending (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending | sed 's/^/  /'

pytest: tables netlist layout extracted
	$(PY) -m pytest -q

test: pytest signoff pending

clean:
	rm -rf build
