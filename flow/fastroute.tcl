# flow/fastroute.tcl: the global router's settings for oscsampclk_ctrl (config.mk's FASTROUTE_TCL,
# in place of the asap7 platform's fastroute.tcl, which the stock flow's floorplan step sources).
#
# The platform's script hard-codes the layer adjustment (0.25: each layer's capacity seen by the
# global router cut by a quarter, M2 to M7); this one takes it from config.mk's
# ROUTING_LAYER_ADJUSTMENT, so that the design states it and can trade it against the detailed
# router's work (a route that the global router spreads over more room leaves the detailed router
# fewer violations to mend in its first iteration, which drive its run time). The layers are the
# platform's: signals on M2 to M7, the clock on M4 to M7.

if {![info exists ::env(ROUTING_LAYER_ADJUSTMENT)] || $::env(ROUTING_LAYER_ADJUSTMENT) eq ""} {
  error "flow/fastroute.tcl: ROUTING_LAYER_ADJUSTMENT is not set (flow/config.mk states it)"
}
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) \
  $::env(ROUTING_LAYER_ADJUSTMENT)
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
