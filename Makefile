PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
NPROC := $(shell nproc)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

# FUNCTION/CELL, one per layout source
CELLS := nand4/ux_nand4_1 and4/ux_and4_2 clkmux2/ux_clkmux2_1 dly4/ux_dly4_1 dfrtp/ux_dfrtp_1 dfrtn/ux_dfrtn_1 \
	clkinv/ux_clkinv_2 clkbuf/ux_clkbuf_4 conb/ux_conb_1
NAMES := $(notdir $(CELLS))
GDS := $(NAMES:%=build/gds/%.gds)
LEF := $(NAMES:%=build/lef/%.lef)
SOURCES := $(wildcard tech/*.tcl) tech/template.tsv $(wildcard cells/*/*.tcl)

# Characterisation at both corners. `make` characterises our cells; their hd
# counterparts and the kit's flops feed only the datasheets and the hd
# reference, so they are characterised under `make datasheets`.
CORNERS := tt_025C_1v80 ss_100C_1v60
HD_CELLS := sky130_fd_sc_hd__nand4_1 sky130_fd_sc_hd__and4_2 sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__dlygate4sd3_1 \
	sky130_fd_sc_hd__clkinv_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__conb_1
# The kit's flops, on which the sequential characterisation is tested
HD_FLOPS := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtn_1
CHAR_CELLS := $(NAMES) $(HD_CELLS) $(HD_FLOPS)
# Slowest runs first, so that make does not end on one long run
result_paths = $(foreach corner,ss_100C_1v60 tt_025C_1v80,$(foreach cell,$(sort $(1)),build/char/$(corner)/$(cell)/result.tcl))
RESULTS := $(call result_paths,$(NAMES))
HD_RESULTS := $(call result_paths,$(HD_CELLS) $(HD_FLOPS))
LIBS := $(CORNERS:%=build/lib/uxen__%.lib)
CHAR_SOURCES := $(filter-out char/datasheet.tcl,$(wildcard char/*.tcl)) char/functions.tsv char/sequential.tsv cells/counterparts.tsv signoff/uxen.limits.toml

VERILOG := $(NAMES:%=build/verilog/%.v)

# Block: the ux variant binds our drawn cells and marks their hd
# counterparts dont_use
BLOCK_UX := build/block/ux/results/sky130hd/clkctrl_ux/base
COMMITTED_LEF := $(foreach cell,$(CELLS),cells/$(cell).lef)
UX_COUNTERPARTS := $(foreach name,$(NAMES),$(shell awk -F'\t' '$$1 == "$(name)" {print $$3}' cells/counterparts.tsv))
TIE_CELLS := "TIEHI_CELL_AND_PORT=ux_conb_1 HI" "TIELO_CELL_AND_PORT=ux_conb_1 LO"
BLOCK_SOURCES := block/rtl/clkctrl.v block/bind_ux.v $(wildcard block/flow/*)

.PHONY: all cells extracted char hd_char libs verilog datasheets block block_hd block_view swapped_view skew compare test unit signoff clean

all: cells char libs verilog block block_hd skew block_view compare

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
build/extracted/stamp: $(GDS) $(wildcard cells/*/*.cdl) signoff/uxen.toml signoff/library.toml
	signoff extract signoff/uxen.toml $(CHAR_CELLS)
	touch $@

# One ngspice run for each arc and for the leakage of every cell and corner
char: $(RESULTS)
hd_char: $(HD_RESULTS)
comma := ,
space := $(subst ,, )
build/char/rules.mk: Makefile char/char.tcl char/logic.tcl char/project.tcl char/sequential.tcl char/functions.tsv char/sequential.tsv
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
datasheets: $(RESULTS) $(HD_RESULTS) $(GDS)
	tclsh char/datasheet.tcl page $(NAMES)
	tclsh char/datasheet.tcl reference $(HD_CELLS)

# One flow run in its own folder with a fixed seed, serial at the top level
# because the flow's own Makefile is not written for -j. The tie cells go on the
# command line, because the platform sets them after the design config.
block: $(BLOCK_UX)/6_final.odb build/block/ux/binding.txt
$(BLOCK_UX)/6_final.odb: $(BLOCK_SOURCES) $(GDS) $(COMMITTED_LEF) lib/uxen__tt_025C_1v80.lib
	rm -rf build/block/ux
	mkdir -p build/block/ux
	cd build/block/ux && $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/flow/config.mk \
		VARIANT=ux UX_ROOT=$(CURDIR) NUM_CORES=$(NPROC) \
		UX_LEFS="$(abspath $(COMMITTED_LEF))" UX_GDS="$(abspath $(GDS))" UX_COUNTERPARTS="$(UX_COUNTERPARTS)" \
		$(TIE_CELLS) > ../ux.log 2>&1 || { tail -40 ../ux.log; exit 1; }
	@test -f $@ || { echo "the flow wrote no $@"; exit 1; }

# The hd variant: the same RTL, seed and flow settings with block/bind_hd.v,
# and no cell of ours
BLOCK_HD := build/block/hd/results/sky130hd/clkctrl_hd/base
block_hd: $(BLOCK_HD)/6_final.odb
$(BLOCK_HD)/6_final.odb: block/rtl/clkctrl.v block/bind_hd.v $(wildcard block/flow/*)
	rm -rf build/block/hd
	mkdir -p build/block/hd
	cd build/block/hd && $(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/flow/config.mk \
		VARIANT=hd UX_ROOT=$(CURDIR) NUM_CORES=$(NPROC) > ../hd.log 2>&1 || { tail -40 ../hd.log; exit 1; }
	@test -f $@ || { echo "the flow wrote no $@"; exit 1; }

build/block/ux/binding.txt: $(BLOCK_UX)/6_final.odb block/check_binding.tcl cells/counterparts.tsv
	tclsh block/check_binding.tcl $(BLOCK_UX)/6_final.v block/rtl/clkctrl.v block/bind_ux.v \
		cells/counterparts.tsv cells > $@ || { cat $@; exit 1; }
	@cat $@

# The routed block as a cell of its own for the pulse bench: its GDS with the
# top renamed and the I/O pins drawn, and its schematic from write_cdl
BLOCK_VIEW := build/block/ux/ux_clkctrl
HD_CDL := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
define BLOCK_VIEW_RECIPE
	$(PYTHON_EXE) block/view.py $(1)/6_final.gds $(BLOCK_VIEW).gds clkctrl ux_clkctrl
	VIEW_ODB=$(1)/6_final.odb VIEW_CDL=$(BLOCK_VIEW).cdl.written VIEW_MASTERS="$(HD_CDL) $(wildcard cells/*/ux_*.cdl)" \
		openroad -no_init -exit block/view.tcl > $(BLOCK_VIEW).cdl.log 2>&1 || { tail -20 $(BLOCK_VIEW).cdl.log; exit 1; }
	@grep -q "^view done" $(BLOCK_VIEW).cdl.log || { tail -20 $(BLOCK_VIEW).cdl.log; exit 1; }
	sed 's/^\.SUBCKT clkctrl /.SUBCKT ux_clkctrl /; s/^\.ENDS clkctrl$$/.ENDS ux_clkctrl/' \
		$(BLOCK_VIEW).cdl.written > $(BLOCK_VIEW).cdl
endef
block_view: $(BLOCK_VIEW).gds
$(BLOCK_VIEW).gds: $(BLOCK_UX)/6_final.odb block/view.py block/view.tcl $(wildcard cells/*/*.cdl)
	$(call BLOCK_VIEW_RECIPE,$(BLOCK_UX))

# The switch fault's build: the routed block's four ux_dfrtn_1 made
# ux_dfrtp_1 in place, and the block's views written again, without the flow
BLOCK_SWAPPED := build/block/ux/swapped
BLOCK_OBJECTS := build/block/ux/objects/sky130hd/clkctrl_ux/base
PLATFORM_GDS := $(FLOW_HOME)/platforms/sky130hd/gds/sky130_fd_sc_hd.gds
PLATFORM_LEF := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
swapped_view:
	SWAP_LEFS="$(BLOCK_OBJECTS)/klayout_tech.lef $(PLATFORM_LEF) $(COMMITTED_LEF)" \
		sh block/swap/run.sh $(BLOCK_UX) $(BLOCK_OBJECTS) $(BLOCK_SWAPPED) ux_dfrtn_1 ux_dfrtp_1 CLK_N=CLK $(PLATFORM_GDS) $(GDS)
	$(call BLOCK_VIEW_RECIPE,$(BLOCK_SWAPPED))

# Rise and fall arrival at clk_out at ss; a miss of the budget is listed in
# signoff/pending, so only a report without its verdict fails here
SS_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib lib/uxen__ss_100C_1v60.lib
skew: build/block/ux/skew.txt
build/block/ux/skew.txt: $(BLOCK_UX)/6_final.odb block/skew.tcl block/skew_verdict.tcl lib/uxen__ss_100C_1v60.lib
	SKEW_RESULTS=$(BLOCK_UX) SKEW_LIBS="$(SS_LIBS)" sta -no_init -exit block/skew.tcl > $@.log 2>&1
	@grep "^skew:" $@.log > $@ || true
	@grep -q "^skew: worst" $@ || { cat $@.log; exit 1; }
	@cat $@

# The ux and hd blocks side by side: placed cell area from each routed
# database and the arrivals at clk_out at both corners, with each variant's
# SPEF, and the ux paths simulated in ngspice with the same SPEF.
# doc/block_compare.md is the committed copy of the report.
COMPARE := build/block/compare
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib
compare: $(COMPARE)/report.md
$(COMPARE)/report.md: $(BLOCK_UX)/6_final.odb $(BLOCK_HD)/6_final.odb block/area.tcl block/skew.tcl block/skew_verdict.tcl \
		block/path_dump.tcl block/path_sim.tcl block/compare.tcl block/area_before.tsv tests/widths.tcl $(LIBS:build/%=%) $(COMMITTED_LEF) \
		build/extracted/stamp
	@mkdir -p $(COMPARE)
	AREA_ODB=$(BLOCK_UX)/6_final.odb openroad -no_init -exit block/area.tcl > $(COMPARE)/area_ux.txt 2>&1
	AREA_ODB=$(BLOCK_HD)/6_final.odb openroad -no_init -exit block/area.tcl > $(COMPARE)/area_hd.txt 2>&1
	$(foreach corner,$(CORNERS),SKEW_RESULTS=$(BLOCK_UX) SKEW_LIBS="$(call KIT_LIB,$(corner)) lib/uxen__$(corner).lib" \
		SKEW_PATHS=$(COMPARE)/paths_ux_$(corner).dump \
		sta -no_init -exit block/skew.tcl > $(COMPARE)/paths_ux_$(corner).txt 2>&1 || { cat $(COMPARE)/paths_ux_$(corner).txt; exit 1; }; \
		tclsh block/path_sim.tcl $(corner) $(COMPARE)/paths_ux_$(corner).dump $(BLOCK_UX)/6_final.spef \
		$(COMPARE)/path_sim_$(corner) > $(COMPARE)/path_sim_ux_$(corner).txt || exit 1; \
		SKEW_RESULTS=$(BLOCK_HD) SKEW_LIBS="$(call KIT_LIB,$(corner))" \
		sta -no_init -exit block/skew.tcl > $(COMPARE)/paths_hd_$(corner).txt 2>&1 || { cat $(COMPARE)/paths_hd_$(corner).txt; exit 1; };)
	tclsh block/compare.tcl $(COMPARE) "commit $$(git describe --always --dirty)" > $@.new
	mv $@.new $@
	@cat $@

unit: cells
	PYTHON_EXE=$(PYTHON_EXE) tclsh tests/run.tcl

signoff: cells
	signoff run signoff/uxen.toml

# The unit tests and then signoff, one after the other under -j too, each
# with its time, and then the pulse bench's cost, each fault's time and the
# bench's clk_a delays beside OpenSTA's (make compare must have run)
test:
	@start=$$(date +%s); $(MAKE) --no-print-directory unit || exit 1; \
		echo "== unit: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); $(MAKE) --no-print-directory signoff; status=$$?; \
		echo "== signoff: $$(( $$(date +%s) - start )) s"; \
		tclsh block/pulse/cost.tcl build/signoff/uxen || status=1; \
		tclsh block/second_timing.tcl $(COMPARE) build/signoff/uxen || status=1; exit $$status

clean:
	rm -rf build
