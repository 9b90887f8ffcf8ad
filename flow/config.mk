# ------------------------------------------------------------------------------
# config.mk  ---  ORFS settings of the wake-up sequencer
# ------------------------------------------------------------------------------

KITREL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KITREL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME        = kitrel_sequencer
export DESIGN_NICKNAME    = kitrel_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KITREL_FLOW)/../rtl/kitrel_sequencer.sv
export SDC_FILE           = $(KITREL_FLOW)/constraint.sdc

# The slang front end built into yosys reads the RTL, so that the parameter
# check (a generate if with $error) stops elaboration as it does in simulation.
export SYNTH_HDL_FRONTEND = slang

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KITREL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(KITREL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The die holds one met4 and one met5 stripe of the platform grid.
export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45
export PLACE_DENSITY      = 0.5

export TNS_END_PERCENT    = 100

# Ports
# Left to itself, buffer_ports takes a delay cell (dlymetal6s2s_1), which
# costs REN about 0.1 ns of its half period at the slow corner.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2
