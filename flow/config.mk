# Slice logic through the stock ORFS flow on ASAP7
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# The slice is built on the kit's LVT devices, and the logic takes the LVT cells with them.
# With RVT cells the checker's error count missed 1 GHz at the slow corner by 139 ps.
export PLATFORM        = asap7
export ASAP7_USE_VT    = LVT
export DESIGN_NAME     = bhalane_logic
export DESIGN_NICKNAME = bhalane_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_DIR)/bhalane_logic.sv \
    $(addprefix $(PROJECT_DIR)/rtl/, rx_logic.sv word_former.sv prbs_checker.sv \
        training_sequencer.sv delay_stepper.sv register_block.sv tx_word_path.sv prbs_generator.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Adders are left to abc. Mapped to the kit's full-adder cells, the checker's error count
# became a ripple chain that missed 1 GHz at the slow corner by 0.68 ns.
export ADDER_MAP_FILE =

# Synthesis sees the slow cells, repair sees both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# Placement, the tree and repair see the platform's wire RC doubled
export LAYER_PARASITICS_FILE = $(FLOW_DIR)/doubled_rc.tcl

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# Outputs are driven straight from their last gate, because a port buffer costs about
# 20 ps on the word lines to the 4:2 mux at the slow corner.
export BUFFER_PORTS_ARGS = -inputs

# Repair after the tree reads the SDC again, with the clocks propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BHALANE_SDC = $(SDC_FILE)

export SKIP_LAST_GASP = 1
