# cutwell_seq on the stock ihp-sg13g2 flow

export DESIGN_NAME = cutwell_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CUTWELL_ROOT)/rtl/cutwell_seq.sv
export SDC_FILE = $(CUTWELL_ROOT)/flow/cutwell_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Time and repair both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan wide enough for the kit's TopMetal1 straps (offset 13.6 um and 40 um of strap)
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.5

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One OpenROAD thread
export NUM_CORES = 1
