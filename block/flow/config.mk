# ORFS configuration of the clock-control block. VARIANT (ux or hd) and
# UX_ROOT come from the project's Makefile; the tie cells are given on the
# make command line, because the platform sets them after this file is read.

export DESIGN_NAME = clkctrl
export DESIGN_NICKNAME = clkctrl_$(VARIANT)
export PLATFORM = sky130hd

export VERILOG_FILES = $(UX_ROOT)/block/rtl/clkctrl.v $(UX_ROOT)/block/bind_$(VARIANT).v
export SDC_FILE = $(UX_ROOT)/block/flow/clkctrl.sdc

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.55
export OR_SEED = 17

export PRE_FLOORPLAN_TCL = $(UX_ROOT)/block/flow/keep_bound.tcl
export PRE_GLOBAL_PLACE_TCL = $(UX_ROOT)/block/flow/keep_bound.tcl

ifeq ($(VARIANT),ux)
export ADDITIONAL_LEFS = $(UX_LEFS)
export ADDITIONAL_LIBS = $(UX_ROOT)/lib/uxen__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(UX_GDS)
export DONT_USE_CELLS += $(UX_COUNTERPARTS)
endif

export PRE_CTS_TCL = $(UX_ROOT)/block/flow/release_bound.tcl
export POST_CTS_TCL = $(UX_ROOT)/block/flow/keep_bound.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# CTS builds trees on the switch's two stage clocks only. clk_a feeds the
# bound clock inverter of the control flops, whose input CTS would rewire
# and which repair_clock_inverters would replace by clones.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clk_b b_div_mux.X}
ifeq ($(VARIANT),ux)
export CTS_ARGS += -buf_list ux_clkbuf_4 -root_buf ux_clkbuf_4
else
export CTS_ARGS += -buf_list sky130_fd_sc_hd__clkbuf_4 -root_buf sky130_fd_sc_hd__clkbuf_4
endif
