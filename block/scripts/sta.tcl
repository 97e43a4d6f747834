# ---------------------------------------------------------------------------
# sta.tcl : extraction and OpenSTA of the routed block at one corner
# ---------------------------------------------------------------------------
source [file dirname [info script]]/common.tcl

foreach name {CORNER CORNER_LIB RCX_RULES BLOCK_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta: $name is not set"
    }
}
set corner $::env(CORNER)

load_step 6_final
read_liberty $::env(CORNER_LIB)
read_sdc $::env(BLOCK_SDC)

# parasitics of the routed wires
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $run/6_final_$corner.spef
read_spef $run/6_final_$corner.spef

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $run/sta_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4 >> $run/sta_$corner.rpt
report_check_types -max_slew -max_capacitance -violators >> $run/sta_$corner.rpt

# slack of every output, INF where nothing constrains it
set out [open $run/sta_$corner.txt w]
puts $out "corner $corner"
set names {}
foreach port [get_ports -filter "direction == output"] {
    lappend names [get_full_name $port]
}
foreach name [lsort -dictionary $names] {
    set port [get_ports $name]
    puts $out [format "endpoint %s setup %s hold %s" $name \
        [get_property $port slack_max] [get_property $port slack_min]]
}
puts $out "max_slew_violations [sta::max_slew_violation_count]"
puts $out "max_capacitance_violations [sta::max_capacitance_violation_count]"
close $out

# arrivals along the check path, for the second simulation
lassign $check_path from to
set out [open $run/path_$corner.txt w]
foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay max -${edge}_from [get_ports $from] -to [get_ports $to]]
    if {[llength $ends] != 1} {
        error "sta: no single $edge path from $from to $to"
    }
    foreach point [get_property [lindex $ends 0] points] {
        puts $out "$edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
}
close $out
