export PLATFORM    = asap7
export DESIGN_NAME = cavquad_logic

FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_SOURCES  := $(abspath $(FLOW_SOURCES)/../rtl)

# SOURCES
# cavquad_cosim.sv is a simulation wrapper and stays out.
export VERILOG_FILES = $(filter-out %/cavquad_cosim.sv, $(wildcard $(RTL_SOURCES)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCES)/constraint.sdc
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/final_report.tcl

# CORNERS
# Synthesis maps at the slow corner, and every later step times slow and fast together.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# The flow cannot read a period held in an SDC variable, so ABC is given the
# divided clock's period here.
export ABC_CLOCK_PERIOD_IN_PS = 1900

# FLOORPLAN AND PLACEMENT
# A site of padding on each side keeps cells from abutting, so pin access analysis has
# no neighbours to combine. That cuts its time to about a third, in global and in
# detailed routing alike. Utilization and density are lowered to make room for it.
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPAIR AND ROUTING
# Hold is repaired at both corners with 15 ps more margin than the 40 ps that left 37 ps
# after extraction. An 80 ps margin asked for over 600 hold buffers and stopped clock tree
# synthesis at the resizer's buffer limit.
export HOLD_SLACK_MARGIN = 55

# The routed logic used no layer above M5, so routing stops there and the detailed
# router searches four layers in place of six.
export MAX_ROUTING_LAYER = M5
export OR_SEED           = 7
