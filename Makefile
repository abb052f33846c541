# border-shift: the two set-up commands are `make build` and `make test`.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

.PHONY: build test clean lib corners

$(BIN)/border-shift: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: $(BIN)/border-shift
	$(BIN)/border-shift build --all --config core-boundary
	$(BIN)/border-shift build --all --config io-boundary

test: build
	$(BIN)/python -m pytest -n $(JOBS) -ra --durations=25 tests

lib: build
	$(BIN)/border-shift char --corners tt,ss

corners: build
	$(BIN)/border-shift char --corners ff,tt_n40C,tt_100C,tt_lvlow --keep-going

clean:
	rm -rf build
