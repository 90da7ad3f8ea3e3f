export DESIGN_NAME = rudbio_ctrl
export PLATFORM = sky130hd

flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/rudbio_ctrl.sv)
export SDC_FILE = $(flow_dir)/rudbio_ctrl.sdc

# The flow drops SDC_FILE before clock tree synthesis, and the post-CTS hook reads the SDC again.
export CTRL_SDC_FILE = $(SDC_FILE)

# CORNERS
kit_lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# DETERMINISM
export OR_SEED = 7
