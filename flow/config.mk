# omega_logic on sky130hd through the stock ORFS flow
export DESIGN_NAME = omega_logic
export DESIGN_NICKNAME = omega_logic
export PLATFORM = sky130hd

PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Sources
export VERILOG_FILES = $(addprefix $(PROJECT)/rtl/, omega_sync.sv omega_reset_sync.sv omega_bus_crossing.sv \
	omega_apb_regs.sv omega_sequencer.sv omega_fb_domain.sv omega_logic.sv)
export SDC_FILE = $(PROJECT)/flow/omega_logic.sdc

# Yosys's own SystemVerilog reader stops at the return inside gray_to_binary, so the flow reads the RTL with slang.
export SYNTH_HDL_FRONTEND = slang

# Mapped to the kit's full-adder cells, the FB counter and the window count's subtraction ripple, and missed by
# 1.9 ns at the slow corner in a first run, so adders are left to ABC like the rest of the logic. ABC stays on,
# because -noabc helps only adder-heavy logic on sky130hd.
export ADDER_MAP_FILE :=

# Corners
# The IP runs at 1.71 to 1.89 V from -40 to 125 C. The kit has no 125 C view, and at 1.60 V its cells are slower
# cold than at 100 C (inv_2 is 22% slower at -40 C in its tables), so the slow corner is ss at -40 C and 1.60 V,
# below the lowest supply. The fast corner is ff at -40 C and 1.95 V, above the highest supply, where the
# registers' clock-to-output is shortest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair
# Repair after the tree runs in our own hook, with the SDC sourced again once the tree is built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
export OMEGA_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Reports
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_report.tcl
