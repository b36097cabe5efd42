# ------------------------------------------------------------------------
# Makefile  build, test and sign off the sg13dp library
# ------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
CELLS  := sg13dp_xor2_1

SOURCES := $(wildcard sg13dp/*.py sg13dp/pcells/*.py)
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

.PHONY: all build views signoff test clean

all: signoff

build: $(GDS) $(LEF)

# ========================================================================
# Python environment
# ========================================================================
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# ========================================================================
# Views
# ========================================================================
build/gds/%.gds: $(VENV)/ready $(SOURCES)
	$(PY) -m sg13dp.layout $* --out build/gds

build/lef/%.lef: build/gds/%.gds cells/%.func.v $(VENV)/ready
	$(PY) -m sg13dp.abstract $* --gds $< --func cells/$*.func.v --out $@

views: build
	mkdir -p lef
	cp $(LEF) lef/

# ========================================================================
# Sign-off and tests
# ========================================================================
signoff: build
	TIMEFORMAT='signoff run: %R s wall'; time signoff run signoff/sg13dp.toml | tee build/signoff.out

test: $(VENV)/ready
	$(PY) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
