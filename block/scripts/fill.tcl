# ---------------------------------------------------------------------------
# fill.tcl : JU_FILL1 in every gap of every row
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

load_step 5_route
filler_placement $fill_cell
check_placement -verbose
save_step 6_fill
