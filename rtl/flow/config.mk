export DESIGN_NAME = righolt_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(RIGHOLT_ROOT)/rtl/righolt_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RIGHOLT_ROOT)/rtl/flow/righolt_seq.sdc

# slow and fast corners below the supply's 1.7 V and above its 1.9 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.25
export SETUP_SLACK_MARGIN = 0.5

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5
