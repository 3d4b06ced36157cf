# band_search through the stock OpenROAD flow (ORFS) on IHP SG13G2.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# run from the project's root (make flow). All output stays under WORK_HOME; nothing here is copied
# from the flow. Tool traps met on this machine: signoff help closing.

export DESIGN_NAME     = band_search
export DESIGN_NICKNAME = band_search
export PLATFORM        = ihp-sg13g2

JINVO_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(JINVO_FLOW)/../rtl/band_search.sv
export SDC_FILE      = $(JINVO_FLOW)/constraint.sdc
# The RTL is SystemVerilog (enum, casts, int loops): read it with the slang front end.
export SYNTH_HDL_FRONTEND = slang

# Output under the project's build/ unless the caller names another folder (the bench: $SIGNOFF_DIR).
export WORK_HOME ?= $(abspath $(JINVO_FLOW)/../build/flow)

# The logic has two clocks; ABC otherwise takes the first period it finds in the SDC (clk_ref, 40 ns)
# and maps the div8 counter (3.0 ns) for area. Map for the fast clock.
export ABC_CLOCK_PERIOD_IN_PS = 3000

# Timing at both Liberty corners: the flow repairs only what it times (signoff help closing).
# slow: 1.08 V, 125 C; fast: 1.32 V, -40 C. The 5% derate is set in the SDC.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: about 120 flops and 1,500 cells, some 19,000 um2 after synthesis. 40% utilisation leaves
# room for the clock trees, hold buffers and routing of a small block on five metals; the platform's
# 17.5 um core margin holds its power ring. Placement density a little under the platform's 0.65, for
# the router. The pins are left to the flow's pin placer.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# Liberty's fanout limit of 8 binds the clock trees too: leaves of 8 at most, and a root buffer
# distance so that div8's tree (33 sinks) is buffered at its root (signoff help closing).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing: tracks on the cells' grid (flow/flow.tcl), and the layer adjustment of 0.3 that served
# with them (signoff help closing) in place of the platform's FASTROUTE_TCL (0.05).
export MAKE_TRACKS = $(JINVO_FLOW)/flow.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Hold is repaired with a small margin over the derated corners, so the routed result keeps it.
export HOLD_SLACK_MARGIN = 0.05

# Repeatable: a fixed seed for the detailed router, and a fixed thread count (a CI runner shares
# its cores with the transistor benches).
export OR_SEED ?= 42
export NUM_CORES ?= 2

# No metal fill: the block is not streamed to a mask here, and fill only slows the run.
export USE_FILL = 0
