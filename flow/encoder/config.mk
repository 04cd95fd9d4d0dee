# DESIGN
export DESIGN_NAME     = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(ROCTAN_ROOT)/rtl/encoder.sv
export SDC_FILE           = $(ROCTAN_ROOT)/flow/encoder/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners it is given, so both are listed.
export CORNERS = slow fast

# FLOORPLAN
# The power ring needs a core of about 100 um, far more than the cells need.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.35

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

# FILL
# Decap cells break rule M1.b, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export NUM_CORES = 2
export OR_SEED   = 1
