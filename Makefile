# ------------------------------------------------------------------------------
# Makefile  Set-up, characterisation, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

# The machine's default PDK is another kit, so the kit is always named here.
export PDK := ihp-sg13g2

.PHONY: all setup lib drive net test views signoff clean

all: lib drive net

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

lib: setup
	$(BIN)/isowave ecsm cells.txt -o build/lib --jobs $(JOBS)

# Drive macromodels of the single-input cells, after lib so the transistor runs are cached
DRIVE_CELLS ?= sg13g2_inv_2 sg13g2_buf_8

drive: setup
	status=0; for cell in $(DRIVE_CELLS); do \
	    $(BIN)/isowave drive $$cell --jobs $(JOBS) || status=1; \
	done; exit $$status

# Net checks and pi models of the project's case and the extracted fixture
KIT_TYP_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
NET_CASES   ?= tests/cases/fanout_tree:tests/cases/fanout_tree.v \
               tests/fixtures/flow_counter/counter:tests/fixtures/flow_counter/counter_routed.v
SPEF_READS  := --spef tests/cases/fanout_tree.spef tests/cases/fanout_tree.v fanout_tree \
               --spef tests/fixtures/flow_counter/counter.spef tests/fixtures/flow_counter/counter_routed.v counter

net: setup
	status=0; for case in $(NET_CASES); do \
	    $(BIN)/isowave net $${case%%:*}.spef --check --reduce pi --liberty $(KIT_TYP_LIB) \
	        --netlist $${case#*:} || status=1; \
	done; exit $$status

test: setup
	$(BIN)/python -m pytest -q

views: setup
	$(BIN)/python -m isowave.views build/lib/*.lib $(SPEF_READS)

signoff: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run signoff/isowave.toml

clean:
	rm -rf build
