export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/sar_ctrl.sdc

# timing corners, with hold margin for the repair
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl

# floorplan: a core sized for its cells, so that the clock nets stay short
export CORE_UTILIZATION = 65
export PLACE_DENSITY    = 0.75

# the inputs buffered, so that the comparator drives one cell input; the outputs straight from their flops
export BUFFER_PORTS_ARGS = -inputs

# Clock tree: none. clk drives the eight clock-gate cells and no more (the Liberty's fanout limit of eight), each
# gate one inverter (dout's two, five flops each) and each inverter at most eight flops, over a few tens of um;
# buffers would add their own power and nothing that the timing needs. CTS is pointed at ckc, the comparator clock
# output, which has no sink, so it builds no tree; pre_cts.tcl keeps the flow from cloning each branch's inverter
# next to every flop that it clocks.
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl
export CTS_ARGS    = -clk_nets ckc -buf_list sg13g2_buf_1 -root_buf sg13g2_buf_1

# routing tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers only: no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
