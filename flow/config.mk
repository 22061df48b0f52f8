# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings for frost_search
# ----------------------------------------------------------------------------

FROST_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
FROST_ROOT := $(patsubst %/,%,$(dir $(FROST_FLOW)))

# ---------------------------------------------------------------- design
export DESIGN_NAME        = frost_search
export DESIGN_NICKNAME    = frost_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FROST_ROOT)/rtl/frost_search.sv
export SDC_FILE           = $(FROST_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Logic is mapped for the faster clock, not for the first period in the SDC.
export ABC_CLOCK_PERIOD_IN_PS = 2220

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ---------------------------------------------------------------- floorplan
# The power ring sits 20 um inside the die and needs a core of 100 um or
# more. A 160 um core puts the cells at about 58 % utilisation.
export DIE_AREA           = 0 0 200 200
export CORE_AREA          = 20 20 180 180
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(FROST_FLOW)/make_tracks.tcl

# ---------------------------------------------------------------- clock tree
# Liberty limits every net, clock nets too, to a fanout of 8.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---------------------------------------------------------------- route
export FASTROUTE_TCL      = $(FROST_FLOW)/fastroute.tcl

# ---------------------------------------------------------------- finish
# fillers only, no decap
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
