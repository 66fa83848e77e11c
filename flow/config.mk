# ------------------------------------------------------------------------------
# config.mk: the controller (rtl/norva_ctrl.sv) through the kit's stock OpenROAD flow, sky130hd
# ------------------------------------------------------------------------------
# Read by $FLOW_HOME/Makefile through flow/run_flow.py (DESIGN_CONFIG); FLOW_ROOT is the project's root.
export DESIGN_NAME     = norva_ctrl
export DESIGN_NICKNAME = norva_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(FLOW_ROOT)/rtl/norva_ctrl.sv $(FLOW_ROOT)/rtl/norva_fb_counter.sv
export VERILOG_INCLUDE_DIRS = $(FLOW_ROOT)/rtl
export SDC_FILE           = $(FLOW_ROOT)/flow/constraint.sdc

# The kit's slow and fast Liberty: ss at 100 C and 1.60 V (below the IP's 1.71 V floor) and ff at -40 C and
# 1.95 V (above its 1.89 V ceiling); the flow repairs and reports both.
LIBDIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# A few hundred cells: a small die at 40 % utilisation, and a little hold margin for the repair.
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
