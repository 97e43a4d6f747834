# ---------------------------------------------------------------------------
# common.tcl : settings and helpers of every block step
# ---------------------------------------------------------------------------
foreach name {BLOCK_SETUP BLOCK_CONFIG BLOCK_RUN TECH_LEF CELL_LEFS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "block flow: $name is not set"
    }
}
source $::env(BLOCK_SETUP)
source $::env(BLOCK_CONFIG)
set run $::env(BLOCK_RUN)

proc read_views {} {
    read_lef $::env(TECH_LEF)
    foreach lef $::env(CELL_LEFS) {
        read_lef $lef
    }
}

proc load_step {name} {
    read_db $::run/$name.odb
}

proc save_step {name} {
    write_db $::run/$name.odb
}
