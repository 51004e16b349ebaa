PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
LIBRARIES := hd hdll
# Corners with tables but no Liberty yet, and every corner the table checks cover
TABLE_CORNERS := ss_n40C_1v44 ff_100C_1v95
CHECK_CORNERS := tt_025C_1v80 $(TABLE_CORNERS)

# The fault builds run `python -m ciwave` in signoff's copy of the project
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all build tables check nets test unit signoff clean

all: build

$(BIN)/ciwave: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

build: $(BIN)/ciwave
	$(BIN)/ciwave build

tables: $(BIN)/ciwave
	$(BIN)/ciwave tables --corner $(TABLE_CORNERS)

check: $(BIN)/ciwave
	$(BIN)/ciwave check --corner $(CHECK_CORNERS)

nets: $(BIN)/ciwave
	$(BIN)/ciwave nets

unit: $(BIN)/ciwave
	$(BIN)/python -m pytest -q

signoff:
	@status=0; for library in $(LIBRARIES); do \
	  signoff run signoff/$$library.toml || status=1; \
	done; exit $$status

test: build tables check nets unit signoff

clean:
	rm -rf build
