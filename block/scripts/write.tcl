# ---------------------------------------------------------------------------
# write.tcl : final database, DEF and netlists
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

load_step 6_fill
save_step 6_final
write_def $run/6_final.def
# the logic netlist leaves out the cells that have no logic
write_verilog -remove_cells [list $tap_cell $fill_cell] $run/6_final.v
write_verilog -include_pwr_gnd $run/6_final_pg.v
