# ---------------------------------------------------------------------------
# route.tcl : global and detailed routing on Metal2 to Metal5
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

load_step 4_place
set bottom [lindex $route_layers 0]
set top    [lindex $route_layers end]
set_routing_layers -signal $bottom-$top

global_route -verbose
detailed_route -output_drc $run/5_route_drc.rpt -verbose 1 -droute_end_iter 64

# a route left with violations stops the flow
set violations [detailed_route_num_drvs]
if {$violations > 0} {
    error "route: $violations violations left, see $run/5_route_drc.rpt"
}
save_step 5_route
