# border-shift ORFS platform, shared by both configurations (included by <config>/config.mk,
# which sets BS_CONFIG). Kit-side files are used where they lie in $(FLOW_HOME), by reference.
# Cell views come from the repository: committed LEF (lef/<config>), GDS built by
# `border-shift build` (build/<config>), Liberty (lib/<config>).
export BS_ROOT      := $(abspath $(PLATFORM_DIR)/../..)
export BS_COMMON    := $(BS_ROOT)/platform/common
export HS_DIR       ?= $(FLOW_HOME)/platforms/sky130hs
export HD_DIR       ?= $(FLOW_HOME)/platforms/sky130hd
export BS_LIB_DIR   ?= $(BS_ROOT)/lib/$(BS_CONFIG)
export BS_GDS_DIR   ?= $(BS_ROOT)/build/$(BS_CONFIG)

export PROCESS = 130
export TECH_LEF = $(HS_DIR)/lef/sky130_fd_sc_hs.tlef
# Every committed cell LEF starts with SITE bs_site, so the first one declares the site for the rest.
BS_LEFS := $(sort $(wildcard $(BS_ROOT)/lef/$(BS_CONFIG)/*.lef))
export SC_LEF = $(firstword $(BS_LEFS))
export ADDITIONAL_LEFS += $(wordlist 2,$(words $(BS_LEFS)),$(BS_LEFS))
# Liberty per corner; `border-shift block` sets BS_LIB_TT / BS_LIB_SS, else the 25 C tt / ss libs of `border-shift char`.
# Synthesis reads tt; placement, CTS and routing repair timing at both corners (hold at ss too).
export BS_LIB_TT ?= $(firstword $(wildcard $(BS_LIB_DIR)/*__tt_025C_*.lib))
export BS_LIB_SS ?= $(firstword $(wildcard $(BS_LIB_DIR)/*__ss_025C_*.lib))
export LIB_FILES = $(BS_LIB_TT) $(ADDITIONAL_LIBS)
export CORNERS = tt ss
# Hold is repaired on estimated (placement, global-route) parasitics; the extracted SPEF of the
# routed block differs by a few ps, so repair with a margin.
export HOLD_SLACK_MARGIN ?= 0.1
export TT_LIB_FILES = $(BS_LIB_TT) $(ADDITIONAL_LIBS)
export SS_LIB_FILES = $(BS_LIB_SS) $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(BS_GDS_DIR)/bs_*.gds)) $(ADDITIONAL_GDS)

# Cells synthesis and the resizer must not pick: physical cells, tie, level-converting cells
# (a VDDL input only on a level-converting pin) and the dual-rail DCVSL gates (both rails wired by hand).
export DONT_USE_CELLS += bs_tap_1 bs_fill_1 bs_fill_2 bs_decap_4 bs_conb_1 \
  bs_lsbuf_dcvsl_1 bs_lsbuf_dcvsl_4 bs_lsbufiso_1 bs_lcff_* \
  bs_dcvsl_nand2_1 bs_dcvsl_xor2_1 bs_dcvsl_mux2_1 bs_dcvsl_maj3_1
# Decap first: filler_placement fills each gap with the widest cell that fits.
export FILL_CELLS ?= bs_decap_4 bs_fill_2 bs_fill_1
export TIEHI_CELL_AND_PORT = bs_conb_1 HI
export TIELO_CELL_AND_PORT = bs_conb_1 LO
export MIN_BUF_CELL_AND_PORTS = bs_buf_2 A X
export ABC_DRIVER_CELL = bs_buf_2
export ABC_LOAD_IN_FF = 5
export PLACE_SITE = bs_site

export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(HS_DIR)/make_tracks.tcl
export FASTROUTE_TCL ?= $(HS_DIR)/fastroute.tcl
export RCX_RULES ?= $(HS_DIR)/rcx_patterns.rules
export FILL_CONFIG ?= $(HS_DIR)/fill.json
# The hs .lyt's old routing-suffix tags are ignored by KLayout 0.30: use hd's (same sky130 GDS map).
export KLAYOUT_TECH_FILE = $(HD_DIR)/sky130hd.lyt
export KLAYOUT_DRC_FILE ?= $(HD_DIR)/drc/sky130hd.lydrc

export TAP_CELL_NAME = bs_tap_1
export TAPCELL_TCL ?= $(BS_COMMON)/tapcell.tcl
export PDN_TCL ?= $(BS_COMMON)/pdn.tcl
# Dont-use cells also for the timing repair inside floorplan.tcl.
export PRE_FLOORPLAN_TCL ?= $(BS_COMMON)/dont_use.tcl
# Hand-placed buffers/inverters/ties (u_*) and the VDDL-domain nets are kept as written.
export POST_SYNTH_TCL ?= $(BS_COMMON)/keep.tcl
# Level-converting cells go under the VDDL straps right after global placement.
export POST_GLOBAL_PLACE_TCL ?= $(BS_COMMON)/vddl_snap.tcl
# VDDH buffers must never sit on a VDDL net: no port buffering, no VDDH clock tree on clk_l.
export DONT_BUFFER_PORTS = 1

export CTS_BUF_LIST ?= bs_buf_8 bs_buf_2
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER = met5

export PLACE_DENSITY ?= 0.60
export PWR_NETS_VOLTAGES ?= VDD $(BS_VDDH) VDDL $(BS_VDDL)
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
