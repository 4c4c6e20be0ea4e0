export DESIGN_NAME = coquad_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(COQUAD_ROOT)/rtl/coquad_trim.sv
export SDC_FILE = $(COQUAD_ROOT)/flow/coquad_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the operating range
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
