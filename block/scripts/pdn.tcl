# ---------------------------------------------------------------------------
# pdn.tcl : Metal1 follow-pin rails strapped on Metal4 and Metal5
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

load_step 2_taps

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

set upper [lindex $strap_layers end]
define_pdn_grid -name core -voltage_domains CORE -pins $upper
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
foreach layer $strap_layers {
    add_pdn_stripe -grid core -layer $layer -width [dict get $strap_width $layer] \
        -pitch [dict get $strap_pitch $layer] -offset [dict get $strap_offset $layer]
}
add_pdn_connect -grid core -layers [list Metal1 [lindex $strap_layers 0]]
add_pdn_connect -grid core -layers $strap_layers
pdngen

save_step 3_pdn
