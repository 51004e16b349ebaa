PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
LIBRARIES := hd hdll

# The fault builds run `python -m ciwave` in signoff's copy of the project
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all build check nets plain test unit signoff median clean

all: build

$(BIN)/ciwave: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

build: $(BIN)/ciwave
	$(BIN)/ciwave build

check: $(BIN)/ciwave
	$(BIN)/ciwave check

nets: $(BIN)/ciwave
	$(BIN)/ciwave nets

unit: $(BIN)/ciwave
	$(BIN)/python -m pytest -q

signoff:
	@status=0; for library in $(LIBRARIES); do \
	  signoff run signoff/$$library.toml || status=1; \
	done; exit $$status

median: $(BIN)/ciwave
	$(BIN)/ciwave median

plain: $(BIN)/ciwave
	$(BIN)/ciwave median --plain

test: build check nets plain unit signoff

clean:
	rm -rf build
