# border-shift: the two set-up commands are `make build` and `make test`.
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
JOBS   ?= $(shell nproc)

.PHONY: build test clean lib corners libcheck release char-ci

LOCK   := requirements.lock
# pip's cache, and rustup's settings (pip runs `rustc --version` for its user agent), stay out of $HOME
PIP_ENV := PIP_CACHE_DIR=$(CURDIR)/build/tool-home/pip RUSTUP_HOME=$(CURDIR)/build/tool-home/rustup

$(BIN)/border-shift: pyproject.toml $(LOCK)
	$(PIP_ENV) $(PYTHON) -m venv $(VENV)
	$(PIP_ENV) $(BIN)/pip install --quiet -c $(LOCK) pip setuptools
	$(PIP_ENV) $(BIN)/pip install --quiet -c $(LOCK) --no-build-isolation -e '.[test]'
	touch $@

build: $(BIN)/border-shift
	$(BIN)/border-shift build --all --config core-boundary
	$(BIN)/border-shift build --all --config io-boundary

# The CI corners characterized afresh for tests/test_char.py, which compares them with lib/; rerun
# whenever a source of the cells or of the characterization has changed.
CHAR_CI := build/char-ci
SOURCES := $(shell find border_shift cells -type f -not -path '*/__pycache__/*')
$(CHAR_CI)/done: $(BIN)/border-shift $(SOURCES)
	rm -rf $(CHAR_CI)
	$(BIN)/border-shift char --corners tt,ss --out $(CHAR_CI)/lib --work $(CHAR_CI)/work
	touch $@

char-ci: $(CHAR_CI)/done

test: build char-ci
	$(BIN)/python -m pytest -n $(JOBS) -ra --durations=25 tests

lib: build
	$(BIN)/border-shift char --corners tt,ss

corners: build
	$(BIN)/border-shift char --corners ff,tt_n40C,tt_100C,tt_lvlow --keep-going
	$(MAKE) libcheck

# The independent check (border_shift/libcheck) of every flip-flop in every committed Liberty file;
# per-entry reports in build/libcheck/reports/, the counts in reports/libcheck.md.
LIBCHECK_OUT := build/libcheck/reports
libcheck: build
	@mkdir -p $(LIBCHECK_OUT); status=0; \
	printf '# libcheck: the flip-flops and the combinational input power of every Liberty file\n\n`make libcheck` (run by `make corners`); one line per file, per-entry reports in $(LIBCHECK_OUT)/.\n\n' > $(LIBCHECK_OUT)/summary.md; \
	for f in lib/*/*.lib; do \
	  name=$$(basename $$f .lib); \
	  $(BIN)/border-shift libcheck --lib $$f --report $(LIBCHECK_OUT)/$$name.md > $(LIBCHECK_OUT)/$$name.fail \
	    2> $(LIBCHECK_OUT)/$$name.progress || status=1; \
	  sed -n 's/^libcheck /* /p' $(LIBCHECK_OUT)/$$name.progress >> $(LIBCHECK_OUT)/summary.md; \
	  cat $(LIBCHECK_OUT)/$$name.fail; \
	done; cp $(LIBCHECK_OUT)/summary.md reports/libcheck.md; cat reports/libcheck.md; exit $$status

# Tags v<version> only while reports/unmet.md lists no figure not yet met.
UNMET   ?= reports/unmet.md
VERSION := $(shell sed -n 's/^version = "\(.*\)"/\1/p' pyproject.toml)
release: $(BIN)/border-shift
	$(BIN)/python -m border_shift.unmet release-check --file $(UNMET)
	git tag -a v$(VERSION) -m "border-shift $(VERSION)"

clean:
	rm -rf build
