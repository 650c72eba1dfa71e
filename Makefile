# Bupal: `make` builds every cell that has a folder; `make test` runs the CI stages
# (Bupal architecture, section 11).

PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
export OMP_NUM_THREADS := 1

CELLS := $(patsubst cells/%/recipe.py,%,$(wildcard cells/*/recipe.py))
PKG := $(wildcard bupal/*.py)
views = build/gds/$(1).gds build/cdl/$(1).cdl build/lef/$(1).lef

.DELETE_ON_ERROR:
.PHONY: all test clean $(CELLS)

all: $(foreach c,$(CELLS),$(call views,$(c)))
ifeq ($(CELLS),)
	@echo "make: no cell has a folder (cells/*/recipe.py)" >&2; exit 1
endif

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

# Stages build, variant, pytest, signoff; each runs whatever an earlier one did.
test:
	@PYTHON='$(PYTHON)' bash .ci/stages

clean:
	rm -rf build
