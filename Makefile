# Bupal: `make` builds every cell that has a folder: layout, schematic and LEF, the
# extracted netlist, Liberty at the locked corners and Verilog; `make test` runs the CI
# stages (Bupal architecture, section 11); `make views` copies the built views into
# views/ to be committed.

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export OMP_NUM_THREADS := 1

CELLS := $(patsubst cells/%/recipe.py,%,$(wildcard cells/*/recipe.py))
PKG := $(wildcard bupal/*.py)
views = build/gds/$(1).gds build/cdl/$(1).cdl build/lef/$(1).lef

.DELETE_ON_ERROR:
.PHONY: all cells extract lib verilog views test clean $(CELLS)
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

# The netlist with parasitics that the characteriser and signoff simulate.
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	rm -f $@
	signoff extract signoff/bupal.toml $*

# One characteriser run for every corner: its ngspice decks share one worker pool.
$(LIBS) &: $(NETS) $(CELLS:%=build/lef/%.lef) $(PKG) $(wildcard cells/*/recipe.py)
	rm -f $(LIBS)
	$(PYTHON) -m bupal char $(CELLS)

$(VERILOG) &: $(foreach c,$(CELLS),cells/$(c)/$(c).v) $(LIBS) $(PKG)
	rm -f $(VERILOG)
	$(PYTHON) -m bupal views --out build

# The committed views (Bupal architecture, section 9); signoff's rebuilt check compares them.
views: $(LIBS) verilog cells
	mkdir -p views/lib views/lef views/verilog
	cp $(LIBS) views/lib/
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(VERILOG) views/verilog/

# One grouped rule per cell: one generator run writes all three views; old views go first, so
# a failed run leaves none for signoff to judge. `make CELL` remakes one cell alone, as a
# fault's build does (Bupal design review, R8).
define cell_rule
$(call views,$(1)) &: $(filter-out %/__pycache__,$(wildcard cells/$(1)/*)) tech/rules.toml $(PKG)
	rm -f $(call views,$(1))
	$$(PYTHON) -m bupal gen $(1) --out build
$(1): $(call views,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call cell_rule,$(c))))

# Stages build, characterise, views, variant, pytest, signoff; each runs whatever an
# earlier one did.
test:
	@PYTHON='$(PYTHON)' bash .ci/stages

clean:
	rm -rf build
