# Sequencer flow settings

# Name the design and its sources
export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

LEOC_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))../..)
export VERILOG_FILES = $(LEOC_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(LEOC_ROOT)/flow/sequencer/constraint.sdc

# Choose the corners
# Both views are taken at -40 C, where the kit's flops switch slowest in ss
# and fastest in ff, so the fast view is the harder hold case in the
# specification's range although the analog fast corner is hot.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Size the die
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Repair timing with margin
# Hold is repaired to 0.2 ns rather than to zero, which leaves room for the
# change from the flow's estimated wires to the extracted ones.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.1
