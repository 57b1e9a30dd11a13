# siatra_trim through the kit's stock OpenROAD flow ($FLOW_HOME), sky130hd.
# Run by flow/run.sh; every path is absolute, so the flow reads the project from
# wherever it runs and writes only under WORK_HOME.

FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
SIATRA_ROOT     := $(abspath $(FLOW_CONFIG_DIR)..)
SC_HD_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = siatra_trim
export DESIGN_NICKNAME = siatra_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SIATRA_ROOT)/rtl/siatra_trim.sv
export SDC_FILE           = $(SIATRA_ROOT)/flow/siatra_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and timing at the kit's libraries nearest VDIG's ends: slow is ss, 1.60 V,
# 100 C, for VDIG's 1.62 V floor at the hot end (105 C); fast is ff, 1.95 V, -40 C, for
# its 1.98 V ceiling cold. The kit has no 105 C or 1.98 V library: 5 C and 30 mV short,
# beside 77 ns of setup slack and the 5% derate. Synthesis maps on the typical library.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 110 cells (17 flops) after synthesis: a loose core keeps placement and routing
# clean, and the die (about 3,800 um2) stays large enough for the platform's power straps.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# Hold is repaired to 100 ps above zero, so the derated sign-off read keeps a margin
export HOLD_SLACK_MARGIN = 0.1
