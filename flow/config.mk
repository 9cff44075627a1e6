# ORFS design configuration of sulpipe_digital on sky130hd, read by the stock flow in $(FLOW_HOME)
# (flow/run.sh runs it with WORK_HOME = build/flow). Paths count from the repository root, ROOT.
export DESIGN_NAME     = sulpipe_digital
export DESIGN_NICKNAME = sulpipe_digital
export PLATFORM        = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/sulpipe_digital.sv
export SDC_FILE      = $(ROOT)/flow/sulpipe_digital.sdc
# SDC_FILE is unset by the flow's clock-tree step; the POST_CTS hook reads the SDC again under this name.
export SULPIPE_SDC   = $(ROOT)/flow/sulpipe_digital.sdc

# SystemVerilog through the read_slang front end built into Yosys (ORFS's SYNTH_HDL_FRONTEND = slang).
export SYNTH_HDL_FRONTEND = slang

# Two corners, repaired together: the slowest and the fastest Liberty at the logic's supply range
# (VDDD 1.6 V slow, 1.95 V fast). At 1.6 V the sky130_fd_sc_hd cells are slower cold than hot
# (inv_1 rise at the table's middle point: 0.187 ns at -40 C against 0.158 ns at 100 C), and at
# 1.95 V faster hot than cold (0.060 ns at 100 C against 0.065 ns at -40 C).
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan: a few hundred cells. A fixed square core with room for the power grid's straps.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.55

# Clock trees. The raw phases run on while EN is low, so whatever they drive sets the sleep current:
# only the two gated clocks get a tree (from their AND gates), of small buffers; PHI1 and PHI2 drive
# the synchroniser, the gate latches and the AND gates (three to four pins each) straight from
# the ports, with no buffer and no latency-balancing delay cells on them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -clk_nets {gclk1 gclk2} \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} \
    -root_buf sky130_fd_sc_hd__clkbuf_4

# Port budgets follow the clock tree: the SDC is read again once the tree is built, and the
# timing repair runs then (POST_CTS_TCL), not in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ABC's delay target in ps (the flow would read the SDC's "-period 100" as 100 ps).
export ABC_CLOCK_PERIOD_IN_PS = 100000
