# ----------------------------------------------------------------------
# timing.tcl  OpenSTA report of the routed block at one corner
# ----------------------------------------------------------------------
# Run from the repository root: CORNER=tt sta -no_splash -exit block/timing.tcl

set libraries {
    tt lib/dais_tt_1p20V_25C.lib
    ss lib/dais_ss_1p08V_125C.lib
}
set corner  $::env(CORNER)
set netlist build/block/dais_block_routed.v
set report  build/block/timing_$corner.rpt

if {![dict exists $libraries $corner]} {
    puts stderr "block/timing.tcl: no Liberty for corner $corner"
    exit 1
}
foreach path [list [dict get $libraries $corner] $netlist block/dais_block.sdc] {
    if {![file isfile $path]} {
        puts stderr "block/timing.tcl: $path is missing"
        exit 1
    }
}

read_liberty [dict get $libraries $corner]
read_verilog $netlist
link_design dais_block
read_sdc block/dais_block.sdc

sta::redirect_file_begin $report
puts "dais_block at corner $corner, [dict get $libraries $corner]"
puts ""
report_checks -path_delay max -group_path_count 4 -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 3
report_tns -digits 3
sta::redirect_file_end
