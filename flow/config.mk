export DESIGN_NAME = honbit_seq
export DESIGN_NICKNAME = honbit_seq
export PLATFORM = ihp-sg13g2

# the benches' synthesised netlist is placed and routed as it stands
export VERILOG_FILES = $(HONBIT_ROOT)/rtl/honbit_seq.sv
export SYNTH_NETLIST_FILES = $(HONBIT_ROOT)/build/seq/honbit_seq.v
export SDC_FILE = $(HONBIT_ROOT)/flow/constraint.sdc

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the platform's power rings and TopMetal straps need a core about 100 um wide
export CORE_UTILIZATION = 8
export PLACE_DENSITY = 0.60

# The ports are left unbuffered, because the 45 port buffers drew about 150 nA from
# vddd in standby at ff, 0.75 V and 85 C.
export DONT_BUFFER_PORTS = 1

# the Liberty fanout limit of 8 holds for the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The registers that time the access are clocked from the clk pin (pin_clock.tcl),
# so the tree carries only the row address, data and reset registers. Its buffers
# are buf_1, which leak 37 nA less than buf_4 in standby at ff_hot and 0.75 V.
export CTS_BUF_LIST = sg13g2_buf_1
export POST_CTS_TCL = $(HONBIT_ROOT)/flow/pin_clock.tcl

# tracks on the cells' grid
export MAKE_TRACKS = $(HONBIT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(HONBIT_ROOT)/flow/fastroute.tcl

# decap cells beside routed nets break the metal rules, so only fill is used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
