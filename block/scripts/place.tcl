# ---------------------------------------------------------------------------
# place.tcl : global and detailed placement
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

load_step 3_pdn
global_placement -density $place_density -skip_io
detailed_placement
check_placement -verbose
save_step 4_place
