PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# FUNCTION/CELL, one per layout source
CELLS := nand4/ux_nand4_1 and4/ux_and4_2
NAMES := $(notdir $(CELLS))
GDS := $(NAMES:%=build/gds/%.gds)
LEF := $(NAMES:%=build/lef/%.lef)
SOURCES := $(wildcard tech/*.tcl) tech/template.tsv $(wildcard cells/*/*.tcl)

.PHONY: all cells test unit signoff clean

all: cells

cells: $(GDS)

# GDS and LEF come from one Magic run, because the flattened cell's
# properties are not kept in a saved view.
define CELL_RULE
build/gds/$(notdir $(1)).gds build/lef/$(notdir $(1)).lef &: cells/$(1).tcl $(SOURCES)
	@mkdir -p build/log
	cd build && UX_SOURCE=../cells/$(1).tcl UX_BUILD=. \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../tech/build.tcl \
		< /dev/null > log/$(notdir $(1)).log 2>&1 \
		|| { tail -30 log/$(notdir $(1)).log; exit 1; }
	@grep -q "BUILD DONE" build/log/$(notdir $(1)).log \
		|| { tail -30 build/log/$(notdir $(1)).log; exit 1; }
endef
$(foreach cell,$(CELLS),$(eval $(call CELL_RULE,$(cell))))

unit: cells
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/run.tcl

signoff: cells
	signoff run signoff/uxen.toml

test: unit signoff

clean:
	rm -rf build
