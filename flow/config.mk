# OpenROAD-flow-scripts configuration of tx_logic on asap7: stock flow, slow corner for synthesis,
# slow and fast corners for repair. flow/run.sh gives it to $(FLOW_HOME)/Makefile as DESIGN_CONFIG.
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export PLATFORM     = asap7
export DESIGN_NAME ?= tx_logic
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE    ?= $(PROJECT_DIR)/flow/tx_logic.sdc

# the platform defaults to the fast corner; synthesise at the slow one
export CORNER = WC
# repair at both corners, not only the synthesis one (recursive: the platform sets the lists later)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# sign-off applies 5% early/late derate the flow doesn't see: repair past it
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# the specification builds the slice on low-threshold devices: the logic uses the LVT cells
export ASAP7_USE_VT = LVT
# no full-adder cell mapping: it made the counters and code sums ripple chains of FAx1 (-0.25 ns at slow);
# left to ABC, they are mapped for delay
export ADDER_MAP_FILE =

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
# pins on the edge that faces what they connect to (analog column east, digital west)
export IO_CONSTRAINTS = $(PROJECT_DIR)/flow/pins.tcl
export PLACE_DENSITY = 0.70   # with the padding below: shorter nets, routing clean one pass sooner than at 0.60

# CPU time of the flow, most of it detailed routing (flow notes in doc/design_notes.rst):
# two free sites either side of every cell: pin access 7x faster, fewer M1/M2 spacing repairs
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
# M6 and M7 carried 19 um of 18 mm of routing: a smaller search graph for the detailed router
export MAX_ROUTING_LAYER = M5
# report_metrics' stage reports feed no figure; the final cell table is printed apart from them
export SKIP_REPORT_METRICS = 1
