# Stock flow on ASAP7 for the control logic; VERILOG_FILES comes from benches/flow.py

export PLATFORM            = asap7
export DESIGN_NAME         = ninebandclock_logic
export DESIGN_NICKNAME     = ninebandclock_logic

# SystemVerilog through the slang front end that Yosys has built in
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(NBC_FLOW_DIR)/ninebandclock_logic.sdc

# synthesis at the slow corner; timing repair at slow and fast together (the stock flow repairs only the
# corners it is given)
export CORNER              = WC
export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES      = $(BC_NLDM_LIB_FILES)

# about 3,000 cells in a square core; placed at 0.45 rather than the platform's 0.60, which cut the
# detailed router's time by a seventh, with the slacks within 10 ps
export CORE_UTILIZATION    = 40
export CORE_ASPECT_RATIO   = 1
export CORE_MARGIN         = 2
export PLACE_DENSITY       = 0.45

# hold repaired to 10 ps beyond zero, so that the sign-off timing after extraction keeps its margin
export HOLD_SLACK_MARGIN   = 10
export SETUP_SLACK_MARGIN  = 10

# one thread: the flow bench is one worker among the eight
export NUM_CORES           = 1
