# ---------------------------------------------------------------------------
# taps.tcl : well ties by tapcell at the rule file's distance
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

load_step 1_floorplan
tapcell -distance $tap_distance -tapcell_master $tap_cell
save_step 2_taps
