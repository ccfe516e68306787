# oscsampclk_ctrl through the stock OpenROAD flow for asap7 ($FLOW_HOME): the design's settings.
# flow/run.sh passes this file as DESIGN_CONFIG (an absolute path); FLOW_SRC is its folder.
export FLOW_SRC := $(abspath $(dir $(DESIGN_CONFIG)))
export PLATFORM    = asap7
export DESIGN_NAME = oscsampclk_ctrl
export DESIGN_NICKNAME = oscsampclk_ctrl

# The logic as the benches simulate it: every module of rtl/, read by Yosys's built-in slang
# front end.
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SRC)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# The kit's super-low-threshold (SLVT) cells: every path from sgn has half a cycle (the logic acts
# on the falling edge), which the regular-threshold cells miss by 1.8 ns at the slow corner
# (docs/failures/flow-rvt-half-cycle.md).
export ASAP7_USE_VT = SLVT

# Synthesis maps onto the slow (WC) libraries; placement, the tree and routing repair timing at
# both of the kit's corners at once: slow = SS 0.63 V 100 C, fast = FF 0.77 V 0 C (the kit's
# Liberty, its nom_temperature and nom_voltage; the stock flow repairs one corner unless it is
# given both).
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# A small block: about 40 % of the core in cells leaves the router room and the hold buffers
# space; 2 um of margin for the pins. A density of 0.50 at the adjustment of 0.50 left the
# detailed router more violations than 0.60 (docs/failures/flow-router-time.md).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One site of room on each side of every cell in detailed placement (and in the placement repairs
# of the tree and the global route step after it): no two cells abut, so the pin access of the
# global route step solves each cell's access points nearly alone, 44 s of CPU in place of 208 s
# at two threads, and the detailed router's 0th iteration left 977 violations in place of 1153
# (its iterations 21:07 of CPU against 21:57 in a run beside it); 0 violations, the setup slacks
# 3.1 ps (slow) and 2.8 ps (fast) smaller, hold 0.5 ps larger (slow) and 0.9 ps smaller (fast)
# than the unpadded layout's (docs/failures/flow-cpu.md, 2026-12-21).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Hold repaired to 20 ps beyond zero and setup to 20 ps, so that the final timing with the
# extracted parasitics (which the repairs before routing only estimate) keeps both above zero.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# The global router's settings: flow/fastroute.tcl (in place of the platform's, which hard-codes a
# layer adjustment of 0.25) with the adjustment stated here; the layers stay the platform's. At
# 0.70 the global router spreads the routes onto M4 to M7 and leaves M2 and M3, where the pins
# are, room: the detailed router took 11:47 of its iterations at two threads against 19:45 at
# 0.25 and 17:22 at 0.50, every slack as large or larger and 0 violations; at 0.80 the global
# route ended congested (GRT-0116) and the flow stopped there (docs/failures/flow-router-time.md).
# The global route used about half of M2 to M4 as it saw them at 0.70: logic that grows much may
# need a smaller adjustment, and the flow says so by failing, not by a worse layout.
export FASTROUTE_TCL            = $(FLOW_SRC)/fastroute.tcl
export ROUTING_LAYER_ADJUSTMENT = 0.70

# The detailed router takes the access points to the cells' pins from the database, where the
# global route step's pin_access left them (and brought them up to date for the cells that its
# repairs added or moved), in place of finding them all again (-no_pin_access): the same routed
# wires and parasitics to the byte (6_final.spef, every slack the same) without the router's own
# pin access: 232 s of CPU at two threads on the unpadded layout, 36 s on the padded one above
# (docs/failures/flow-cpu.md, 2026-12-21). The other arguments are those the stock flow passes
# when DETAILED_ROUTE_ARGS is not set (which replaces them all): its end iteration (the stock 64),
# verbosity 1 and a DRC report every 5 iterations.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 \
                             -drc_report_iter_step 5 -no_pin_access

# What no bench reads is not made: no report of metrics at each step (report_metrics; the
# router's own metrics, 5_2_route.json, stay), no IR-drop analysis of the power grid in the final
# report (the platform names VDD and VSS), and no images of the layout at its end
# (flow/final_report_end.tcl).
export SKIP_REPORT_METRICS   = 1
export PWR_NETS_VOLTAGES     =
export GND_NETS_VOLTAGES     =
export POST_FINAL_REPORT_TCL = $(FLOW_SRC)/final_report_end.tcl
