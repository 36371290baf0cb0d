export PLATFORM = asap7
export DESIGN_NAME = mdll_ctrl
export DESIGN_NICKNAME = mdll_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# parallel-prefix adders from yosys in place of the platform's full-adder chains, whose ripple
# through the trim arithmetic does not close at 250 MHz on the slow library
export ADDER_MAP_FILE =

# abc maps for area: the slack at the slow corner stays near 1 ns, and the router's CPU follows the
# cell count
export ABC_AREA = 1

# synthesis on the slow library; timing repair over slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# two sites of padding either side of each cell in global placement and one in detailed
# placement: the router's pin access on asap7 drops from 80 to 105 CPU-seconds to 11 and 14
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
