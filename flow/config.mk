export DESIGN_NAME = track_select
export DESIGN_NICKNAME = track_select
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = logic/track_select.sv
export SDC_FILE = flow/track_select.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The core is sized from the synthesised cell area (about 10700 um2).
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# TIMING
# The stock flow repairs every corner listed here, slow (1.08 V, 125 C) and fast (1.32 V, -40 C).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty limits fanout to 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid, where the platform's took over a minute of pin access.
export MAKE_TRACKS = $(abspath flow/tracks.tcl)
export OR_SEED = 1
