# ORFS design config of busx. `border-shift block busx` sets BS_CONFIG, CORE_UTILIZATION (%),
# PLACE_DENSITY and BS_TAP_DISTANCE; everything else is fixed here.
export BS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export DESIGN_NAME = busx
export DESIGN_NICKNAME = busx
export PLATFORM = bs-$(BS_CONFIG)
export PLATFORM_DIR = $(BS_ROOT)/platform/$(BS_CONFIG)
export VERILOG_FILES = $(BS_ROOT)/designs/busx/busx.v
export SDC_FILE = $(BS_ROOT)/designs/busx/constraint.sdc

# Clock period (ns) per configuration, set by the ss corner: the longest path is the parity tree
# (LCFF, five DCVSL XOR2, the DCVSL mux) at about 6.7 ns (core) and 11.6 ns (io) at ss.
ifeq ($(BS_CONFIG),io-boundary)
export BUSX_CLOCK_PERIOD ?= 12.0
else
export BUSX_CLOCK_PERIOD ?= 7.5
endif

export CORE_UTILIZATION ?= 55
export CORE_MARGIN ?= 4
export PLACE_DENSITY ?= 0.63
# Flat netlist (one level of names for netgen and the dont_touch rule of keep.tcl).
export SYNTH_HIERARCHICAL = 0
# Only clk_h (VDDH, behind u_clk_ls) gets a clock tree; clk_l's loads are level-converting clock
# pins that a VDDH buffer must not drive.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} -clk_nets clk_h
# The tie cell is placed by hand (u_id); the flow must not replace it by per-load copies.
export SKIP_REPAIR_TIE_FANOUT = 1
