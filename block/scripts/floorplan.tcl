# ---------------------------------------------------------------------------
# floorplan.tcl : rows of the site, tracks and pins
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

read_views
read_verilog $::env(BLOCK_NETLIST)
link_design $design

initialize_floorplan -die_area $die_area -core_area $core_area -site $site_name
make_block_tracks

# pins on the die edges
place_pins -hor_layers [dict get $pin_layers hor] -ver_layers [dict get $pin_layers ver]

save_step 1_floorplan
