export DESIGN_NAME     = pr_tmctl
export DESIGN_NICKNAME = pr_tmctl
export PLATFORM        = ihp-sg13g2

TMCTL_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
TMCTL_ROOT := $(realpath $(TMCTL_DIR)/../..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# sources
export VERILOG_FILES = $(TMCTL_ROOT)/rtl/pr_tmctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TMCTL_DIR)/constraint.sdc

# the post-CTS hook re-reads the SDC, and SDC_FILE is no longer set there
export TMCTL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# synthesis maps to the typical view
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# the TopMetal ring needs 16.5 um outside the core and a core of 100 um or more
# the core's corners lie on the 0.48 by 3.78 um site grid
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20.16 22.68 129.6 128.52
export MAKE_TRACKS = $(TMCTL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TMCTL_DIR)/fastroute.tcl

# clock tree
# the kit's fanout limit of 8 holds on the clock net too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TMCTL_DIR)/post_cts.tcl

# repair
export HOLD_SLACK_MARGIN = 0.1

# finish
# the kit's decap cells are left out because, placed after routing, they are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
