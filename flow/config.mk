export DESIGN_NAME     = sukmatch_ctrl
export DESIGN_NICKNAME = sukmatch_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SUKMATCH_ROOT)/rtl/sukmatch_pkg.sv $(SUKMATCH_ROOT)/rtl/sukmatch_ctrl.sv
export SDC_FILE      = $(SUKMATCH_ROOT)/flow/constraint.sdc

# The controller imports its package inside the module, which read_verilog
# rejects, so synthesis reads the RTL through slang.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# ss at 100 C and 1.60 V covers the macro's slowest supply and temperature,
# ff at -40 C and 1.95 V its fastest.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
