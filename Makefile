# ------------------------------------------------------------------------------
# Makefile  Set-up, characterisation, tests and sign-off
# ------------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

# The machine's default PDK is another kit, so the kit is always named here.
export PDK := ihp-sg13g2

.PHONY: all setup lib drive test views signoff clean

all: lib drive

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

test: setup
	$(BIN)/python -m pytest -q

views: setup
	$(BIN)/python -m isowave.views build/lib/*.lib

signoff: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run signoff/isowave.toml

clean:
	rm -rf build
