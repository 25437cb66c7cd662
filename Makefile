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

# Characterisation: our cells and their hd counterparts, at both corners
CORNERS := tt_025C_1v80 ss_100C_1v60
HD_CELLS := sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__and4_2
CHAR_CELLS := $(NAMES) $(HD_CELLS)
# Slowest runs first, so that make does not end on one long run
RESULTS := $(foreach corner,ss_100C_1v60 tt_025C_1v80,$(foreach cell,$(sort $(CHAR_CELLS)),build/char/$(corner)/$(cell)/result.tcl))
LIBS := $(CORNERS:%=build/lib/uxen__%.lib)
CHAR_SOURCES := $(filter-out char/datasheet.tcl,$(wildcard char/*.tcl)) char/functions.tsv cells/counterparts.tsv signoff/uxen.limits.toml

VERILOG := $(NAMES:%=build/verilog/%.v)

.PHONY: all cells extracted char libs verilog datasheets test unit signoff clean

all: cells char libs verilog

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

# The characteriser simulates exactly the netlists that signoff extracts
extracted: build/extracted/stamp
build/extracted/stamp: $(GDS) $(wildcard cells/*/*.cdl) signoff/uxen.toml
	signoff extract signoff/uxen.toml $(CHAR_CELLS)
	touch $@

# One ngspice run for each arc and for the leakage of every cell and corner
char: $(RESULTS)
comma := ,
space := $(subst ,, )
build/char/rules.mk: char/char.tcl char/logic.tcl char/project.tcl char/functions.tsv
	@mkdir -p build/char
	tclsh char/char.tcl makefile $(subst $(space),$(comma),$(CORNERS)) $(subst $(space),$(comma),$(CHAR_CELLS)) > $@
-include build/char/rules.mk

libs: $(LIBS)
define LIB_RULE
build/lib/uxen__$(1).lib: $(NAMES:%=build/char/$(1)/%/result.tcl) char/liberty.tcl $(LEF)
	tclsh char/liberty.tcl $(1) $$@ $(NAMES)
endef
$(foreach corner,$(CORNERS),$(eval $(call LIB_RULE,$(corner))))

# Specify blocks come from the committed tt Liberty, so that a rebuilt model
# equals the committed one whenever the committed Liberty is unchanged.
verilog: $(VERILOG)
define VERILOG_RULE
build/verilog/$(notdir $(1)).v: cells/$(1).v lib/uxen__tt_025C_1v80.lib char/specify.tcl
	tclsh char/specify.tcl lib/uxen__tt_025C_1v80.lib cells/$(1).v $$@
endef
$(foreach cell,$(CELLS),$(eval $(call VERILOG_RULE,$(cell))))

# Datasheets and the hd reference check are committed, so this target is run
# before a commit that changes a cell or the characteriser, not in CI.
datasheets: $(RESULTS) $(GDS)
	tclsh char/datasheet.tcl page $(NAMES)
	tclsh char/datasheet.tcl reference $(HD_CELLS)

unit: cells
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/run.tcl

signoff: cells
	signoff run signoff/uxen.toml

test: unit signoff

clean:
	rm -rf build
