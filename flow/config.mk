# Controller flow settings

export DESIGN_NAME = sabuf_ctrl
export PLATFORM = ihp-sg13g2

# Sources
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../logic/sabuf_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Kit Liberty
# The kit's views are a newer revision than the platform's copies, so the flow reads the kit's.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# Repair corners
# Without CORNERS the flow repairs the typical view only, and hold at the fast corner goes unrepaired.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree
# Liberty's fanout limit of 8 binds the clock tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid; these put Metal1 to Metal5 on it.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill
# Decap cells are left out: filled after detailed routing, their metal is not checked against the route.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
