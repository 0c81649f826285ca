proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# every logic cell must lie within 15 um of a tap along each of its two
# wells. Rows that share a rail share the well beside it, so a tap in the
# next row serves that well too
proc check_taps {block tap reach} {
    set dbu [$block getDefUnits]
    set wells {}
    foreach row [$block getRows] {
        set bottom [lindex [$row getOrigin] 1]
        set top [expr {$bottom + [[$row getSite] getHeight]}]
        if {[$row getOrient] eq "R0"} {
            dict set wells $bottom [list "p $bottom" "n $top"]
        } else {
            dict set wells $bottom [list "n $bottom" "p $top"]
        }
    }
    set taps {}
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] getName] ne $tap} { continue }
        set box [$instance getBBox]
        foreach well [dict get $wells [$box yMin]] {
            dict lappend taps $well [list [$box xMin] [$box xMax]]
        }
    }
    set far {}
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master getType] ne "CORE"} { continue }
        set box [$instance getBBox]
        foreach well [dict get $wells [$box yMin]] {
            set nearest inf
            foreach span [expr {[dict exists $taps $well] ? [dict get $taps $well] : {}}] {
                lassign $span left right
                set distance [expr {max(0, $left - [$box xMin], [$box xMax] - $right)}]
                set nearest [expr {min($nearest, $distance)}]
            }
            if {$nearest > $reach * $dbu} {
                lappend far "[$instance getName] ([lindex $well 0]-well, [expr {$nearest == inf ? "no tap" : "[expr {$nearest / double($dbu)}] um"}])"
            }
        }
    }
    return $far
}

set top [setting DESIGN_NAME ""]
set site ilde_15t
set tap ilde_tap_1
set fills {ilde_fill_4 ilde_fill_1}
set out [setting BLOCK_OUT build/block]
set netlist [setting BLOCK_NETLIST $out/$top.synth.v]
set cells [setting CELLS ""]
set utilisation_percent [setting CORE_UTILIZATION ""]
if {$top eq ""} { fail "DESIGN_NAME is not set" }
if {[llength $cells] == 0} { fail "CELLS is empty" }
if {![string is double -strict $utilisation_percent] || $utilisation_percent <= 0 || $utilisation_percent > 100} {
    fail "CORE_UTILIZATION is '$utilisation_percent', not a percentage above 0 and at most 100"
}
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }

# the cells' LEF as make has just written it, never the committed copy in
# lef/, which is older after a layout change until update-views
set lefs [lmap cell $cells { string cat build/lef/$cell.lef }]
set techlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

foreach file [list $techlef lef/$site.lef $netlist {*}$lefs] {
    if {![file isfile $file]} { fail "no file $file" }
}
file mkdir $out
foreach view {odb def v} { file delete $out/$top.$view }

# design
read_lef $techlef
read_lef lef/$site.lef
foreach lef $lefs { read_lef $lef }
read_verilog $netlist
link_design $top

set block [ord::get_db_block]
set dbu [$block getDefUnits]
set site_width 0.46
set row_height 5.10

# floorplan
# the core's corner sits a whole number of met2 and met1 pitches from the
# die's, so that pins at x = 0.23 + 0.46 i and y = 0.17 + 0.34 j lie on tracks
set utilisation [expr {$utilisation_percent / 100.0}]
set margin_x [expr {10 * $site_width}]
set margin_y $row_height
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / double($dbu * $dbu)}]
}
if {$cell_area <= 0} { fail "$top has no instance" }
set core_area [expr {$cell_area / $utilisation}]
set rows [expr {max(4, round(sqrt($core_area) / $row_height))}]
set sites [expr {int(ceil($core_area / ($rows * $row_height) / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site $site \
    -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]
make_tracks

# taps
# tapcell puts its first tap one distance into a row, so a row shorter than
# that would get none. The tap therefore also ends every row.
tapcell -distance 14 -tapcell_master $tap -endcap_master $tap

# supply
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins met4
add_pdn_stripe -grid core -layer met1 -width 0.66 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -spacing 1.6 -pitch 13.8 -offset 2.3
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# pins and placement
set_routing_layers -signal met1-met4
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
if {[catch {check_placement -verbose} message]} { fail "check_placement: $message" }
filler_placement $fills
global_connect
if {[catch {check_placement -verbose} message]} { fail "check_placement after fill: $message" }
set far [check_taps $block $tap 15]
if {[llength $far]} { fail "cells lie over 15 um from a tap: [join $far {, }]" }
set used {}
foreach instance [$block getInsts] { dict incr used [[$instance getMaster] getName] }
foreach master [list $tap {*}$fills] {
    if {![dict exists $used $master]} { fail "the block holds no $master" }
}

# routing
global_route
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} { fail "the router left $violations violations, see $out/route_drc.rpt" }

# views
write_db $out/$top.odb
write_def $out/$top.def
write_verilog -remove_cells [list $tap {*}$fills] $out/$top.v

# figures for reports/block.md
proc figure {name value} { puts "figure: $name $value" }
proc um {value} { return [format %.2f [expr {$value / double([[ord::get_db_block] getDefUnits])}]] }
set die [$block getDieArea]
set core [$block getCoreArea]
figure die_um "[um [$die dx]] x [um [$die dy]]"
figure core_um "[um [$core dx]] x [um [$core dy]]"
figure rows $rows
figure sites_per_row $sites
figure core_area_um2 [format %.1f [expr {$core_width * $core_height}]]
set areas {}
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    dict incr areas [$master getType] [expr {[$master getWidth] * [$master getHeight]}]
}
set filled [expr {[dict get $areas CORE] + [dict get $areas CORE_WELLTAP]}]
figure utilisation_pct [format %.1f [expr {100.0 * $filled / ([$core dx] * [$core dy])}]]
foreach master [lsort [dict keys $used]] { figure "cells $master" [dict get $used $master] }
figure router_violations $violations
