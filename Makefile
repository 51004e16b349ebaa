PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
LIBRARIES := hd hdll

# The fault builds run `python -m ciwave` in signoff's copy of the project
export PATH := $(abspath $(BIN)):$(PATH)

.PHONY: all build check nets proof plain test unit signoff median clean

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

proof: $(BIN)/ciwave
	$(BIN)/ciwave proof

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

# The proof, the kit netlists' median and the unit tests share the machine's cores, since the unit tests
# run in one process
test: $(BIN)/ciwave
	$(MAKE) build check nets
	$(MAKE) -j3 --output-sync=target proof plain unit
	$(MAKE) signoff

clean:
	rm -rf build
