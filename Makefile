# ============================================================================
# Makefile : set-up, sample run and tests
# ============================================================================

PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin

.PHONY: setup run test heldout fit-probe field-check derates-check path-check waveform

$(BIN)/derate: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e ".[test,dask]"
	touch $@

setup: $(BIN)/derate

run: setup
	$(BIN)/derate run

test: setup
	$(BIN)/python -m pytest -q

# The module form imports the package of this tree, also in a copy of it.
heldout: setup
	$(BIN)/python -m derate.cli heldout

# The cubic and piecewise models at each cell's worst tt held-out places, at tt, ss and ff.
fit-probe: setup
	$(BIN)/python -m derate.cli fit-probe

field-check: setup
	$(BIN)/python -m derate.cli field check cards/field_default_tt.toml tests/cases/field_card_nugget.toml

derates-check: setup
	$(BIN)/python -m derate.cli derates --netlist tests/cases/derates_test.v \
	    --placement tests/cases/derates_test.csv --sdc tests/cases/derates_test.sdc

path-check: setup
	$(BIN)/python -m derate.cli path-check

# The driver waveform table, cards/driver_waveform.csv, and signoff/derate.waveform.toml from it.
waveform: setup
	$(BIN)/python -m derate.cli waveform
