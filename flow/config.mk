FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ronsel_fe
export DESIGN_NICKNAME = ronsel_fe
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/ronsel_fe.sv
export SDC_FILE = $(FLOW_DIR)ronsel_fe.sdc
export SYNTH_HDL_FRONTEND = slang

# Without -noabc the adders become slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# No adder map: the kit's full and half adder cells, which the flow would extract from every
# 4-bit compare and sum, are slow at the slow corner, and the front end's sums are all short.
export ADDER_MAP_FILE =

# ABC builds every 4-bit compare as a ripple of maj3 cells, each about 0.85 ns at the slow
# corner, three of them on the DEM cycle and one compare in the half cycle before hu_d.
export DONT_USE_CELLS = sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4

# SLOW AND FAST CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export TNS_END_PERCENT = 100

# Spare sites beside each cell for the router's pin access, because abutted cells left thousands of met1 shorts
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CLOCK TREE AND PORTS
# Each gated clock has under 60 sinks in a block about 150 um across, so the tree is built from
# clkbuf_4 and clkbuf_8 without dummy loads, and the free-running synchronisers are not delayed to
# match the gated trees: the default tree of clkbuf_16 drew over a third of the block's power.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
  -sink_clustering_size 60 -sink_clustering_max_diameter 300 \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# The core buffers every input that the front end drives, so the ports get no buffers of their own.
export DONT_BUFFER_PORTS = 1

# No pins on the right edge: the power grid's last met4 strap runs along it, and its vias' met3
# pads left eleven met3 spacing violations against the pins there that detailed routing could
# not clear.
export PLACE_PINS_ARGS = -exclude right:*
