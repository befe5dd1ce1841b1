export DESIGN_NAME = goguard_block
export PLATFORM = ihp-sg13g2

block_source := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

ifeq ($(BLOCK_BUILD),)
  $(error BLOCK_BUILD is not set: give the absolute path of the build folder)
endif
export PLATFORM_DIR = $(BLOCK_BUILD)/platform/ihp-sg13g2

# cells
export SC_LEF = $(PLATFORM_DIR)/lef/goguard.lef
export GDS_FILES = $(PLATFORM_DIR)/gds/goguard.gds $(PLATFORM_DIR)/gds/goguard_mcml.gds
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/goguard_typ_1p20V_25C.lib $(PLATFORM_DIR)/lib/goguard_mcml_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export SLOW_LIB_FILES = $(wildcard $(PLATFORM_DIR)/lib/goguard_slow_1p08V_125C.lib $(PLATFORM_DIR)/lib/goguard_mcml_slow_1p08V_125C.lib)
export FAST_LIB_FILES =
export PLACE_SITE = GR_SITE
export TIEHI_CELL_AND_PORT = GR_TIEHL H
export TIELO_CELL_AND_PORT = GR_TIEHL L
export ABC_DRIVER_CELL = GR_INV_X1
export MIN_BUF_CELL_AND_PORTS =
export DONT_USE_CELLS = GR_TAP
# GR_FILL1 takes over once it is drawn
export FILL_CELLS = GR_TAP

# MCML macros
export ADDITIONAL_LEFS = $(PLATFORM_DIR)/lef/goguard_mcml.lef
export MCML_HALO = 2.4
export MACRO_PLACE_HALO = $(MCML_HALO) $(MCML_HALO)
export MACRO_PLACEMENT_TCL = $(block_source)/macros.tcl
# a buffer on an MCML output reads both levels as 1 and one on IREF forces the
# mirror node to a rail, so every net on an MCML pin is dont_touch before floorplan
export POST_SYNTH_TCL = $(block_source)/dont_touch.tcl

# netlist, given to the flow without Yosys
export SYNTH_NETLIST_FILES = $(block_source)/goguard_block.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(block_source)/goguard_block.sdc

# twenty rows of 5.04 um in a core 129.6 um wide, with room outside it for the TopMetal ring; the MCML
# macros take three bands at the top and the row cells the rows below
export DIE_AREA = 0 0 169.92 141.12
export CORE_AREA = 20.16 20.16 149.76 120.96
export MAKE_TRACKS = $(block_source)/make_tracks.tcl
export TAPCELL_TCL = $(block_source)/tapcell.tcl
export PDN_TCL = $(block_source)/pdn.tcl
# the flow's own supply check is switched off, and the MCML supply pins must not float
export POST_PDN_TCL = $(block_source)/pdn_check.tcl
export PLACE_DENSITY = 0.60

# repair_tie_fanout would split the tie into one GR_TIEHL per output, each with the other output open
export SKIP_REPAIR_TIE_FANOUT = 1

# no buffer, clock buffer or diode in the library yet
export REMOVE_ABC_BUFFERS = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export PRE_RESIZE_TCL = $(block_source)/pre_resize.tcl
export PRE_CTS_TCL = $(block_source)/pre_cts.tcl

export OR_SEED = 1
