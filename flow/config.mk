ISLDSM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = isldsm_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ISLDSM_FLOW)/../rtl/isldsm_ctrl.sv
export SDC_FILE = $(ISLDSM_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, with some hold margin
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
