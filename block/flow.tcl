# ----------------------------------------------------------------------
# flow.tcl  Place and route of the dais block in OpenROAD
# ----------------------------------------------------------------------
# Run from the repository root: openroad -exit -no_init block/flow.tcl

proc fail {message} {
    puts stderr "block/flow.tcl: $message"
    exit 1
}

proc microns {value} {
    return [ord::microns_to_dbu $value]
}

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set tech_lef     $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set site_lef     tech/dais_site.lef
set cell_lefs    [lsort [glob -nocomplain lef/*.lef]]
set liberty      lib/dais_tt_1p20V_25C.lib
set netlist      build/block/dais_block.v
set sdc          block/dais_block.sdc
set out          build/block
set top          dais_block
set tap          dais_tap

set site         dais_site
set utilisation  0.35
set margin       3.36           ;# whole Metal1 and Metal2 pitches
set tap_distance 20
set strap_width  1.20
set strap_pitch  12.00
set strap_offset 2.00
set strap_gap    2.80
set threads      2

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------
foreach path [list $tech_lef $site_lef $liberty $netlist $sdc] {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
}
if {![llength $cell_lefs]} {
    fail "lef/ holds no cell LEF"
}
file mkdir $out
set_thread_count $threads

read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty $liberty

# Masters of the netlist
set source [open $netlist]
set text [read $source]
close $source
foreach {whole master} [regexp -all -inline -line {^\s*(\w+)\s+\w+\s*\($} $text] {
    if {[[ord::get_db] findMaster $master] eq "NULL"} {
        fail "$netlist names $master, which no LEF under lef/ holds"
    }
}
if {[[ord::get_db] findMaster $tap] eq "NULL"} {
    fail "the tap cell $tap has no LEF under lef/"
}

read_verilog $netlist
link_design $top
read_sdc $sdc

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------
foreach lib [[ord::get_db] getLibs] {
    if {[set found [$lib findSite $site]] ne "NULL"} {
        set site_object $found
    }
}
set site_width  [expr {[$site_object getWidth] / double($dbu)}]
set row_height  [expr {[$site_object getHeight] / double($dbu)}]

set cell_area 0.0
foreach inst [$block getInsts] {
    set master    [$inst getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
set core_goal   [expr {$cell_area / $utilisation}]
set rows        [expr {max(2, round(sqrt($core_goal) / $row_height))}]
set sites       [expr {int(ceil($core_goal / ($rows * $row_height) / $site_width))}]
set core_width  [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width   [expr {$core_width + 2 * $margin}]
set die_height  [expr {$core_height + 2 * $margin}]

# The floorplanner snaps the core's lower edge to a whole row height, which
# would cost a row of margin, so the die, rows and core are set directly.
$block setDieArea [odb::new_Rect 0 0 [microns $die_width] [microns $die_height]]
for {set index 0} {$index < $rows} {incr index} {
    set orient [expr {$index % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block ROW_$index $site_object [microns $margin] \
        [microns [expr {$margin + $index * $row_height}]] $orient HORIZONTAL $sites [microns $site_width]
}
$block setCoreArea [odb::new_Rect [microns $margin] [microns $margin] \
    [microns [expr {$margin + $core_width}]] [microns [expr {$margin + $core_height}]]]

# Tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_pitch 0.48 -y_pitch 0.42 -x_offset 0 -y_offset 0
}

# ----------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------
# A 20 um distance puts one tap in each short row and keeps every cell
# within the 20 um of LU.a and LU.b, which the routed check runs.
tapcell -tapcell_master $tap -distance $tap_distance

# ----------------------------------------------------------------------
# Power grid
# ----------------------------------------------------------------------
add_global_connection -net VDD  -pin_pattern {^VDD$}  -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS  -pin_pattern {^VSS$}  -ground
global_connect

# VDD track of every row
foreach mpin [[[[ord::get_db] findMaster $tap] findMTerm VDD] getMPins] {
    foreach box [$mpin getGeometry] {
        if {[[$box getTechLayer] getName] eq "Metal2"} {
            set track_bottom [$box yMin]
            set track_top    [$box yMax]
        }
    }
}
if {![info exists track_bottom]} {
    fail "$tap has no VDD track on Metal2"
}

# The track lies at half height, so a flipped row keeps it in place. pdngen
# lays stripes only in a layer's preferred direction, and Metal2 is
# vertical, so the horizontal VDD tracks are drawn here across each whole
# row. They also bridge the gaps that the missing fill cells leave, and
# pdngen then stacks Via2, Metal3 and Via3 from them to the VDD straps.
set vdd_wire [odb::dbSWire_create [$block findNet VDD] ROUTED]
set metal2   [[ord::get_db_tech] findLayer Metal2]
foreach row [$block getRows] {
    set y [lindex [$row getOrigin] 1]
    odb::dbSBox_create $vdd_wire $metal2 [microns $margin] [expr {$y + $track_bottom}] \
        [microns [expr {$margin + $core_width}]] [expr {$y + $track_top}] STRIPE
}

set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDD
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe  -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe  -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch \
    -offset $strap_offset -spacing $strap_gap -nets {VSS VDDH VDD}
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal2 Metal4}
pdngen

# Every row's track must reach a strap
foreach row [$block getRows] {
    set low  [expr {[lindex [$row getOrigin] 1] + $track_bottom}]
    set high [expr {[lindex [$row getOrigin] 1] + $track_top}]
    set stacks 0
    foreach wire [[$block findNet VDD] getSWires] {
        foreach box [$wire getWires] {
            if {![$box isVia] || [$box yMin] < $low || [$box yMax] > $high} {
                continue
            }
            set via [$box getBlockVia]
            if {$via eq "NULL"} {
                set via [$box getTechVia]
            }
            if {[[$via getBottomLayer] getName] eq "Metal2"} {
                incr stacks
            }
        }
    }
    if {$stacks == 0} {
        fail "the VDD track of [$row getName] reaches no VDD strap"
    }
}

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 1.0 -min_distance 0.96
global_placement -density [expr {$utilisation + 0.1}]
detailed_placement
check_placement -verbose

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
if {[catch {global_route -verbose} message]} {
    fail "global route failed, so the floorplan is too tight: $message"
}
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set violations [drt::detailed_route_num_drvs]
if {$violations > 0} {
    fail "detailed route left $violations violations, listed in $out/route_drc.rpt"
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------
write_def     $out/$top.def
write_db      $out/$top.odb
write_verilog $out/${top}_routed.v

# Figures
set placed_area 0.0
set tap_area    0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area   [expr {[$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
    if {[$master getName] eq $tap} {
        set tap_area [expr {$tap_area + $area}]
    } else {
        set placed_area [expr {$placed_area + $area}]
    }
}
report_wire_length -net [get_nets *] -detailed_route -file $out/wire_length.txt
set wire_length 0.0
set lengths [open $out/wire_length.txt]
foreach line [split [read $lengths] "\n"] {
    if {[string match "drt:*" $line]} {
        set wire_length [expr {$wire_length + [lindex $line 2]}]
    }
}
close $lengths
set core_area [expr {$core_width * $core_height}]
set figures [open $out/figures.txt w]
puts $figures [format "die_width_um      = %.2f" $die_width]
puts $figures [format "die_height_um     = %.2f" $die_height]
puts $figures [format "die_area_um2      = %.2f" [expr {$die_width * $die_height}]]
puts $figures [format "core_area_um2     = %.2f" $core_area]
puts $figures [format "rows              = %d"   $rows]
puts $figures [format "cell_area_um2     = %.2f" $placed_area]
puts $figures [format "tap_area_um2      = %.2f" $tap_area]
puts $figures [format "utilisation_pct   = %.1f" [expr {100 * ($placed_area + $tap_area) / $core_area}]]
puts $figures [format "wire_length_um    = %.2f" $wire_length]
puts $figures [format "router_violations = %d"   $violations]
close $figures
