export DESIGN_NAME     = isotol_logic
export DESIGN_NICKNAME = isotol_logic
export PLATFORM        = ihp-sg13g2

# ISOTOL_ROOT: the project's root, from flow/run.sh
export VERILOG_FILES      = $(ISOTOL_ROOT)/rtl/isotol_logic.sv
export SDC_FILE           = $(ISOTOL_ROOT)/flow/isotol_logic.sdc
export SYNTH_HDL_FRONTEND = slang
# no FSM recoding: SETTLE is decoded from the state bits as written
export SYNTH_ARGS         = -nofsm

# SLOW AND FAST CORNERS
# the stock flow repairs one corner unless given both
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# about 1800 um^2 of cells in a 60 um core; the stock ring needs the 17.5 um margin
export DIE_AREA      = 0 0 95 95
export CORE_AREA     = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.45
export MAKE_TRACKS   = $(ISOTOL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ISOTOL_ROOT)/flow/fastroute.tcl

# PORTS
# no port buffers: the ports meet the analog blocks and the isolation gates a few microns away
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# no decap cells: placed before detailed routing, fill cells alone are clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
