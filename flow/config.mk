# startup_cal on the stock flow, sky130hd
export DESIGN_NAME = startup_cal
export DESIGN_NICKNAME = startup_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/startup_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/startup_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# about 150 cells; a core of three met4 straps
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.5
