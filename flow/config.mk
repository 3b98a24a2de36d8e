export DESIGN_NAME = howvane_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/rtl/, howvane_pkg.sv synchroniser.sv clock_reset.sv \
  edge_counter.sv window.sv slip_catcher.sv watchdog.sv sequencer.sv registers.sv howvane_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/howvane_logic.sdc

# SLOW AND FAST CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
# A margin of 4 um keeps the edge pins on met3 clear of the via stacks under the outer power straps.
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# SYNTHESIS
# ABC aims at div8, the fastest clock, and maps the edge counters' adders itself.
export ABC_CLOCK_PERIOD_IN_PS = 3333
export ADDER_MAP_FILE :=

# REPORTS
# The bench times the routed block itself, so the flow's own stage reports and its IR-drop
# analysis are left out. Neither step writes to the layout.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# CLOCK TREE
# Timing is repaired once the SDC has been read again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOWVANE_SDC = $(SDC_FILE)
