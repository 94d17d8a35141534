export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = sky130hd

PROJECT = $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES = $(PROJECT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/ctrl.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both. The kit has no
# Liberty at 1.62 or 1.98 V, so the slow view at 1.60 V is pessimistic and the
# fast one at 1.95 V slightly optimistic for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# ten flops and their drivers; the core is wide enough for two met4 power straps
export DIE_AREA = 0 0 75 75
export CORE_AREA = 10 10 65 65
export PLACE_DENSITY = 0.5
export NUM_CORES = 2

# CLOCK TREE
# The phase latch puts a loop into ph1's fan-out. The tree builder's latency
# balancing follows it until the stack runs out (signal 11), so it is skipped.
# The ten flops hang on one tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# PORT BUFFERS
# every output drives a phase line of about 0.2 pF; the flow's own choice, a delay
# buffer, leaves a 2.4 ns edge there at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
