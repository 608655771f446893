# Sequencer flow configuration

export DESIGN_NAME = aro_seq
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# sources and constraints
export VERILOG_FILES      = $(PROJECT_ROOT)/logic/aro_counter.sv $(PROJECT_ROOT)/logic/aro_seq.sv
export VERILOG_TOP_PARAMS = WINDOW_LOG2 12
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# Keep each counter as its own module through synthesis. Flattened together
# with the margin compare, the counters' enable-to-count paths missed setup at
# the slow corner on the 4.0 ns ring clock (-0.07 ns); kept apart they close.
# Slang names the two elaborated copies.
export SYNTH_KEEP_MODULES = aro_counter$$aro_seq.counter_a aro_counter$$aro_seq.counter_b

# slow and fast Liberty corners
# The cold slow library is the slower one for these cells, as for the rings.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

# Repair setup to 0.4 ns rather than to zero, so that the counters keep
# margin at the 4.0 ns ring clock after routing.
export TNS_END_PERCENT    = 100
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN  = 0.1
