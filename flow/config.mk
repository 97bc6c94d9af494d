export DESIGN_NAME = petal_cal
export PLATFORM    = ihp-sg13g2

export PETAL_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export PETAL_ROOT := $(patsubst %/,%,$(dir $(PETAL_FLOW)))
export PETAL_SDC  := $(PETAL_FLOW)/petal_cal.sdc

export VERILOG_FILES      = $(PETAL_ROOT)/rtl/petal_cal.sv
export SDC_FILE           = $(PETAL_SDC)
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 1

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(PETAL_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the tree's mean arrival, so the SDC is read again once the tree exists.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PETAL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTING
export FASTROUTE_TCL = $(PETAL_FLOW)/fastroute.tcl

# Decap cells next to routed wires break spacing, so fill uses plain filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
