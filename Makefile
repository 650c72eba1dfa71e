PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export OMP_NUM_THREADS := 1

RECIPES := $(wildcard cells/*/recipe.py)
CELLS := $(patsubst cells/%/recipe.py,%,$(RECIPES))
# python -m bupal, with cli's top-level imports
CLI := $(addprefix bupal/,__init__.py __main__.py cli.py generate.py cdl.py lef.py sizing.py template.py \
  draw.py errors.py recipes.py rules.py)
# recipes import blocks
GEN := $(CLI) bupal/blocks.py bupal/compose.py
CHAR := $(CLI) bupal/blocks.py bupal/char.py bupal/liberty.py bupal/spice.py bupal/logic.py
VIEWS := $(CLI) bupal/blocks.py bupal/verilog.py bupal/libread.py bupal/spice.py bupal/logic.py
views = build/gds/$(1).gds build/cdl/$(1).cdl build/lef/$(1).lef

.DELETE_ON_ERROR:
.PHONY: all cells extract lib verilog views block test loop clean $(CELLS)
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(CORNERS:%=build/lib/bupal_%.lib)
NETS := $(CELLS:%=build/extracted/%.spice)
# kit cells the loop's benches drive and load with
KIT_NETS := build/extracted/sg13g2_inv_1.spice

all: cells extract lib verilog
cells: $(foreach c,$(CELLS),$(call views,$(c)))
ifeq ($(CELLS),)
	@echo "make: no cell has a folder (cells/*/recipe.py)" >&2; exit 1
endif
extract: $(NETS) $(KIT_NETS)
lib: $(LIBS)
VERILOG := $(CELLS:%=build/verilog/%.v)
verilog: $(VERILOG)

# extracted netlists
$(KIT_NETS):
	signoff extract signoff/bupal.toml $(basename $(notdir $@))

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

# the block: ORFS from scratch into build/block on the built library, zero route violations,
# the kit's Activ and GatPoly fill on the final GDS ([routed] gds), OpenSTA at both corners
BLOCK := build/block
BLOCK_RUN := ihp-sg13g2/bupal_adder8/base
BLOCK_ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(abspath block/config.mk) WORK_HOME=$(abspath $(BLOCK))
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$(1).lib
BLOCK_RESULTS := $(BLOCK)/results/$(BLOCK_RUN)
BLOCK_STA = STA_TOP=bupal_adder8 STA_NETLIST=$(BLOCK_RESULTS)/6_final.v STA_SDC=$(BLOCK_RESULTS)/6_final.sdc \
  STA_SPEF=$(BLOCK_RESULTS)/6_final.spef \
  STA_LIBERTY="$(call KIT_LIB,$(1)) build/lib/bupal_$(1).lib" \
  sta -no_init -no_splash -exit block/sta.tcl > $(BLOCK)/sta_$(1).txt && cat $(BLOCK)/sta_$(1).txt
# TMPDIR=/tmp: yosys-abc hangs where TMPDIR is long
block:
	@test -n "$(FLOW_HOME)" -a -f "$(FLOW_HOME)/Makefile" || { echo "make block: FLOW_HOME ($(FLOW_HOME)) has no ORFS Makefile" >&2; exit 1; }
	@for f in $(LIBS) $(foreach c,$(CELLS),build/lef/$(c).lef build/gds/$(c).gds) $(foreach c,$(CORNERS),$(call KIT_LIB,$(c))); do \
	  test -f $$f || { echo "make block: $$f missing" >&2; exit 1; }; done
	rm -rf $(BLOCK)
	TMPDIR=/tmp $(BLOCK_ORFS) finish
	tclsh block/route_check.tcl $(BLOCK)/reports/$(BLOCK_RUN)/5_route_drc.rpt $(BLOCK)/logs/$(BLOCK_RUN)/5_2_route.log
	$(PYTHON) block/fill.py $(BLOCK_RESULTS)/6_final.gds $(BLOCK)/final_filled.gds
	$(call BLOCK_STA,typ_1p20V_25C)
	$(call BLOCK_STA,slow_1p08V_125C)

# ci stages
test:
	@PYTHON='$(PYTHON)' bash .ci/stages

clean:
	rm -rf build
