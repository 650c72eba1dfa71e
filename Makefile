PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export OMP_NUM_THREADS := 1

RECIPES := $(wildcard cells/*/recipe.py)
CELLS := $(patsubst cells/%/recipe.py,%,$(RECIPES))
# python -m bupal, with cli's top-level imports
CLI := $(addprefix bupal/,__init__.py __main__.py cli.py cdl.py lef.py sizing.py template.py \
  draw.py errors.py recipes.py rules.py)
# recipes import blocks
GEN := $(CLI) bupal/blocks.py
CHAR := $(CLI) bupal/blocks.py bupal/char.py bupal/liberty.py bupal/spice.py bupal/logic.py
VIEWS := $(CLI) bupal/blocks.py bupal/verilog.py bupal/libread.py bupal/spice.py bupal/logic.py
views = build/gds/$(1).gds build/cdl/$(1).cdl build/lef/$(1).lef

.DELETE_ON_ERROR:
.PHONY: all cells extract lib verilog views test loop clean $(CELLS)
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=build/lib/bupal_%.lib)
NETS := $(CELLS:%=build/extracted/%.spice)

all: cells extract lib verilog
cells: $(foreach c,$(CELLS),$(call views,$(c)))
ifeq ($(CELLS),)
	@echo "make: no cell has a folder (cells/*/recipe.py)" >&2; exit 1
endif
extract: $(NETS)
lib: $(LIBS)
VERILOG := $(CELLS:%=build/verilog/%.v)
verilog: $(VERILOG)

# extracted netlists
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	rm -f $@
	signoff extract signoff/bupal.toml $*

# one run, every corner
$(LIBS) &: $(NETS) $(CELLS:%=build/lef/%.lef) $(CHAR) $(RECIPES)
	rm -f $(LIBS)
	$(PYTHON) -m bupal char $(CELLS)

# verilog views
$(VERILOG) &: $(foreach c,$(CELLS),cells/$(c)/$(c).v) $(LIBS) $(VIEWS) $(RECIPES)
	rm -f $(VERILOG)
	$(PYTHON) -m bupal views --out build

# committed views
views: $(LIBS) verilog cells
	mkdir -p views/lib views/lef views/verilog
	cp $(LIBS) views/lib/
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(VERILOG) views/verilog/

# one rule per cell, as a fault's build uses
define cell_rule
$(call views,$(1)) &: $(filter-out %/__pycache__,$(wildcard cells/$(1)/*)) tech/rules.toml $(GEN)
	rm -f $(call views,$(1))
	$$(PYTHON) -m bupal gen $(1) --out build
$(1): $(call views,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call cell_rule,$(c))))

# sizing loop of one cell: make loop CELL=cpl_xor2_1 SEED=1 BUDGET=40 [WORKERS=4] [WRITE=1]
loop:
	@test -n "$(CELL)" -a -n "$(SEED)" -a -n "$(BUDGET)" || { echo "make loop: needs CELL=, SEED= and BUDGET=" >&2; exit 2; }
	$(PYTHON) -m bupal loop $(CELL) --seed $(SEED) --budget $(BUDGET) $(if $(WORKERS),--workers $(WORKERS)) $(if $(WRITE),--write)

# ci stages
test:
	@PYTHON='$(PYTHON)' bash .ci/stages

clean:
	rm -rf build
