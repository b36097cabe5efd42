# ------------------------------------------------------------------------
# Makefile  build, test and sign off the sg13dp library
# ------------------------------------------------------------------------
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
VENV   := build/venv
PY     := $(VENV)/bin/python
ROW_CELLS := sg13dp_xor2_1 sg13dp_xnor2_1 sg13dp_fa_1 sg13dp_gp_1 sg13dp_updn_1
BLOCKS    := sg13dp_jdriver
CELLS     := $(ROW_CELLS) $(BLOCKS)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

SOURCES   := $(wildcard sg13dp/*.py sg13dp/pcells/*.py)
CHAR      := $(wildcard sg13dp/char/*.py) sg13dp/abstract.py sg13dp/tech.py signoff/sg13dp.limits.toml
GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIB       := $(CORNERS:%=build/lib/sg13dp_%.lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
TYPICAL   := build/lib/sg13dp_typ_1p20V_25C.lib
BLOCK_RUN := build/block/results/ihp-sg13g2/sg13dp_block/base
BLOCK_DB  := $(BLOCK_RUN)/6_final.odb

.PHONY: all build block views signoff test comparison clean

all: signoff

build: $(GDS) $(LEF) $(EXTRACTED) $(LIB) $(VERILOG) $(BLOCK_DB)

block: $(BLOCK_DB)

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

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/sg13dp.toml $* --out build/signoff/extract

# one run writes the Liberty of every corner, for the row cells only
$(LIB) &: $(ROW_CELLS:%=build/extracted/%.spice) $(ROW_CELLS:%=build/gds/%.gds) \
          $(ROW_CELLS:%=cells/%.func.v) $(CHAR) $(VENV)/ready
	$(PY) -m sg13dp.char $(ROW_CELLS) --out build/lib

build/verilog/%.v: $(TYPICAL) cells/%.func.v sg13dp/verilog.py sg13dp/libread.py
	$(PY) -m sg13dp.verilog $* --lib $(TYPICAL) --func cells/$*.func.v --out $@

$(BLOCKS:%=build/lef/%.lef): build/lef/%.lef: build/gds/%.gds cells/%.func.v $(VENV)/ready
	$(PY) -m sg13dp.abstract $* --block --gds $< --func cells/$*.func.v --out $@

$(BLOCKS:%=build/verilog/%.v): build/verilog/%.v: cells/%.func.v sg13dp/verilog.py $(VENV)/ready
	$(PY) -m sg13dp.verilog $* --no-timing --func cells/$*.func.v --out $@

# ========================================================================
# Routed block
# ========================================================================
# Every run starts from an empty folder, so its wall time is that of a
# clean clone.
$(BLOCK_DB): $(ROW_CELLS:%=build/gds/%.gds) $(ROW_CELLS:%=build/lef/%.lef) $(LIB) $(wildcard block/*)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "block: FLOW_HOME does not hold ORFS" >&2; exit 1; }
	rm -rf build/block
	mkdir -p build/block
	TIMEFORMAT='block flow: %R s wall'; time $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
	  > build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log; exit 1; }

views: build
	mkdir -p lef lib verilog
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

comparison: build
	$(PY) -m sg13dp.compare --lib-dir build/lib --run "$(RUN)" --out doc/comparison.rst

# ========================================================================
# Sign-off and tests
# ========================================================================
signoff: build
	TIMEFORMAT='signoff run: %R s wall'; time signoff run signoff/sg13dp.toml | tee build/signoff.out

test: build
	$(PY) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
