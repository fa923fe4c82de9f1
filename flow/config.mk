# Calibration logic on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = nephold_cal
export DESIGN_NICKNAME = nephold_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/nephold_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/nephold_cal.sdc

# Repair both timing corners
# The ss file at 1.60 V and 100 C bounds the slow corners (1.71 V, 85 C), and
# the ff file at 1.95 V and -40 C bounds the fast one (1.89 V, 0 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold past zero, so the timing of one corner at a time keeps a margin
export HOLD_SLACK_MARGIN = 0.1

# Small die
# A 50 um core holds the 117 cells at about 55 % utilization and still spans
# a met4 and a met5 stripe of the platform's grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# Leave the ports unbuffered
# Every output already drives a kit inverter pair in nephold_cal_io, and a port
# buffer costs the comparator enable about 0.15 ns at the slow corner.
export DONT_BUFFER_PORTS = 1

# Repeatable run on a shared machine
export NUM_CORES = 2
export OR_SEED = 7
