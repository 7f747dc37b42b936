export DESIGN_NAME = bit_recovery
export PLATFORM = sky130hd

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT ?= /opt/pdk
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/bit_recovery.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The flow erases SDC_FILE before clock tree synthesis, so post_cts.tcl reads the
# constraints again under this name.
export BIT_RECOVERY_SDC = $(SDC_FILE)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = bit_recovery_clock_gate
export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/clock_gate.tcl

# Left to itself, the flow takes the SDC's period in nanoseconds for picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000000

# CORNERS
# The kit has no 0 C or 70 C views. At 1.6 V the -40 C view is slower than the 100 C one,
# and at 1.95 V it is the faster, so the two bound the specified range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA = 0 0 90 90
export CORE_AREA = 5 5 85 85
export PLACE_DENSITY = 0.5

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# CLOCK TREE
# Every tree buffer switches on each clock in a block whose budget is tens of nanoamperes,
# so the tree is built from the small clock buffer.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
