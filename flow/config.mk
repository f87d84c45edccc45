# =============================================================================
# config.mk    ORFS settings of the gorelock control logic
# =============================================================================
GORELOCK_FLOW := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
GORELOCK_ROOT := $(patsubst %/,%,$(dir $(GORELOCK_FLOW)))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export PLATFORM                           = asap7
export DESIGN_NAME                        = gorelock_ctrl
export DESIGN_NICKNAME                    = gorelock_ctrl

export VERILOG_FILES                      = $(GORELOCK_ROOT)/rtl/gorelock_pkg.sv \
                                            $(filter-out %/gorelock_pkg.sv,$(sort $(wildcard $(GORELOCK_ROOT)/rtl/*.sv)))
export SDC_FILE                           = $(GORELOCK_FLOW)/gorelock_ctrl.sdc
export GORELOCK_SDC                       = $(GORELOCK_FLOW)/gorelock_ctrl.sdc

# Yosys' own Verilog reader stops at the package import of band_search.sv
export SYNTH_HDL_FRONTEND                 = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
export CORNER                             = WC
export CORNERS                            = slow fast
export SLOW_LIB_FILES                     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES                     = $(BC_NLDM_LIB_FILES)

# -----------------------------------------------------------------------------
# Floorplan, placement and routing
# -----------------------------------------------------------------------------
export DIE_AREA                           = 0 0 28 28
export CORE_AREA                          = 1.08 1.08 26.92 26.92
export PLACE_DENSITY                      = 0.72
export GPL_TIMING_DRIVEN                  = 0
export GPL_ROUTABILITY_DRIVEN             = 0

# One free site beside every cell: pin access ran about four times faster.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing left M6 and M7 unused, and the detailed router runs a
# fifth faster without them.
export MAX_ROUTING_LAYER                  = M5

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN                  = 10
export SKIP_CTS_REPAIR_TIMING             = 1
export POST_CTS_TCL                       = $(GORELOCK_FLOW)/post_cts.tcl

# -----------------------------------------------------------------------------
# Run cost
# -----------------------------------------------------------------------------
export NUM_CORES                          ?= 1
export SKIP_LAST_GASP                     = 1
export SKIP_REPORT_METRICS                = 1
export PWR_NETS_VOLTAGES                  =
export GND_NETS_VOLTAGES                  =
