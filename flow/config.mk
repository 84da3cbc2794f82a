export DESIGN_NAME = tripsense_ctrl
export DESIGN_NICKNAME = tripsense_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/tripsense_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/tripsense_ctrl.sdc

# synthesis
# No SYNTH_HDL_FRONTEND, so Yosys reads the RTL with its own Verilog reader,
# because its SystemVerilog reader takes no flop with both an asynchronous
# clear and preset, which t_a_hi and t_a_lo are.
# The generic synth skips its abc pass, and the flow maps through abc_new.
export SYNTH_ARGS = -noabc
# The adders are wrapped as operators and mapped as Sklansky trees. As
# Brent-Kung trees, the product's 37-bit sum missed 8 ns at the slow corner
# by 2.8 ns. Wrapped operators need the hierarchical mode of OpenROAD.
export SYNTH_WRAPPED_OPERATORS = 1
export SYNTH_WRAPPED_ADDERS = SKLANSKY
export SYNTH_WRAPPED_MULTIPLIERS = BASE
export OPENROAD_HIERARCHICAL = 1

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
# Every port of the control meets a kit buffer on the analog side or the
# host's own flop, so the flow's buffer on each port is left out.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 65
export PLACE_DENSITY = 0.75

# clock trees
# Eighteen gated clock nets each get a tree, so the trees take the kit's
# smaller clock buffers. The flow's insertion-delay balancing and dummy loads
# put four delay buffers and spare loads on the always-running clk root, which
# took about a fifth of the conversion's energy, so both are left out.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
	-buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
