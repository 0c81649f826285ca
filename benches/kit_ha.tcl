# ilde_ha_1 as now drawn, ilde_ha_1 as drawn before on one device row per well
# (commit d551337) and the kit's sky130_fd_sc_hd__ha_1, all three extracted by
# signoff, in one ngspice session for each corner.

namespace eval kit_ha {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench kit_ha
    variable extracted [file join $root build extracted]
    variable runs [file join $root build kit_ha]
    variable libraries [file join $root lib]
    variable report [file join $root reports kit_ha.md]
    variable cells {old ilde_ha_1_old new ilde_ha_1 kit sky130_fd_sc_hd__ha_1}
    variable pins {A B}
    variable outputs {SUM COUT}
    # last commit of the layout on one device row per well
    variable old_commit d551337
    variable sources {cells/ilde_ha_1/ilde_ha_1.mag cells/ilde_ha_1/ilde_ha_1.cdl lef/ilde_ha_1.lef}
    # signoff names its run folder after the configuration
    variable configuration [file join $runs kit_ha.toml]
    variable lvs_report [file join $root build signoff kit_ha report.json]
}

source [file join $kit_ha::root characterise char.tcl]
namespace eval kit_ha [list source [file join $kit_ha::root benches kit.tcl]]
package require json

proc kit_ha::logic {values} {
    set a [dict get $values A]
    set b [dict get $values B]
    return [dict create SUM [expr {$a ^ $b}] COUT [expr {$a & $b}]]
}

# netlists

# runs a tool from the project's root with its output in log
proc kit_ha::tool {log args} {
    variable root
    set here [pwd]
    cd $root
    try {
        exec {*}$args >& $log
    } trap CHILDSTATUS {} {
        error "[join $args] failed, see $log"
    } finally {
        cd $here
    }
}

proc kit_ha::configuration_text {folder} {
    set kit {$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd}
    set lines [list "# written by benches/kit_ha.tcl" \
        "include = \"signoff/ilde.toml\"" "" \
        {[[cell]]} \
        "name = \"ilde_ha_1_old\"" \
        "layout = \"$folder/ilde_ha_1_old.mag\"" \
        "schematic = \"$folder/ilde_ha_1_old.cdl\"" \
        "lef = \[\"$folder/ilde_ha_1_old.lef\", \"lef/ilde_15t.lef\"\]" "" \
        {[[cell]]} \
        "name = \"sky130_fd_sc_hd__ha_1\"" \
        "layout = \"$kit/mag/sky130_fd_sc_hd__ha_1.mag\"" \
        "schematic = \"$kit/cdl/sky130_fd_sc_hd.cdl\"" \
        "lef = \[\"$kit/lef/sky130_fd_sc_hd.lef\"\]"]
    return [join $lines \n]\n
}

# The old layout, schematic and LEF are taken out of git under the name
# ilde_ha_1_old, so that its extraction does not overwrite the current cell's.
# The configuration includes signoff/ilde.toml, so the old cell is extracted
# with the library's own settings, and its lvs run gives all three areas.
proc kit_ha::netlists {} {
    variable root
    variable runs
    variable old_commit
    variable sources
    variable configuration
    variable cells
    set folder [file join $runs old]
    file mkdir $folder

    tool [file join $runs make.log] make build/extracted/ilde_ha_1.spice build/extracted/sky130_fd_sc_hd__ha_1.spice

    foreach path $sources {
        set text [exec git -C $root show $old_commit:$path]
        regsub -all {\milde_ha_1\M} $text ilde_ha_1_old text
        char::write_file [file join $folder ilde_ha_1_old[file extension $path]] $text\n
    }
    char::write_file $configuration [configuration_text $folder]
    tool [file join $runs extract.log] signoff extract $configuration ilde_ha_1_old
    tool [file join $runs lvs.log] signoff run $configuration --only lvs

    set lines [list "# written by benches/kit_ha.tcl: where each netlist came from"]
    foreach {tag cell} $cells {
        char::ports [netlist $cell] $cell
        switch -- $tag {
            old { set commit $old_commit }
            new { set commit [layout_commit] }
            kit { set commit "" }
        }
        lappend lines [list $tag [dict create cell $cell commit $commit lengths [lengths [netlist $cell]]]]
    }
    char::write_file [file join $runs netlists.tcl] [join $lines \n]\n
}

# the last commit of the current layout and schematic
proc kit_ha::layout_commit {} {
    variable root
    variable sources
    set hash [exec git -C $root log -1 --format=%h -- {*}$sources]
    if {[exec git -C $root status --porcelain -- {*}$sources] ne ""} {
        append hash " with local changes"
    }
    return $hash
}

# the gate lengths of a netlist's pfets, each once
proc kit_ha::lengths {netlist} {
    set found {}
    foreach line [split [library::read_text $netlist] \n] {
        if {![regexp {^\s*[xXmM]\S*\s.*\s\S*__pfet_\S+\s} $line]} { continue }
        if {![regexp {\ml=([0-9.eE+-]+)} $line - length] || ![string is double -strict $length]} {
            error "$netlist: a pfet without a length: $line"
        }
        lappend found [format %.3g $length]
    }
    if {$found eq ""} { error "$netlist: no pfet" }
    return [lsort -real -unique $found]
}

proc kit_ha::read_netlists {path} {
    variable cells
    set text [library::read_text $path]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 2 || ![dict exists $cells [lindex $line 0]]} {
            error "$path:$number: not a netlist line"
        }
        dict set found {*}$line
    }
    foreach {tag cell} $cells {
        if {![dict exists $found $tag]} { error "$path: no netlist of $tag" }
    }
    return $found
}

# each cell's area from signoff's lvs figures
proc kit_ha::areas {path} {
    variable cells
    if {[catch {json::json2dict [library::read_text $path]} report]} {
        error "$path: not a signoff report: $report"
    }
    if {![dict exists $report checks lvs status] || [dict get $report checks lvs status] ne "pass"} {
        error "$path: lvs did not pass"
    }
    set result [dict create]
    foreach {tag cell} $cells {
        if {![dict exists $report figures $cell.area_um2]} { error "$path: no figure $cell.area_um2" }
        set area [dict get $report figures $cell.area_um2]
        if {![string is double -strict $area]} { error "$path: $cell.area_um2 is '$area'" }
        dict set result $tag $area
    }
    return $result
}

# Liberty

# The ilde Liberty of a corner may be that of either layout while the
# library is rebuilt, so it goes to the cell whose area it gives: {TAG AREA},
# or {"" AREA} when neither matches, or {} when it holds no ilde_ha_1.
proc kit_ha::ilde_liberty {path areas} {
    set text [library::read_text $path]
    if {![dict exists [groups $text cell ilde_ha_1] ilde_ha_1]} { return {} }
    set area [liberty_area $path ilde_ha_1]
    foreach tag {new old} {
        if {abs($area - [dict get $areas $tag]) < 0.0005} { return [list $tag $area] }
    }
    return [list "" $area]
}

# report

proc kit_ha::ratio {new other} {
    return [format %.2f [expr {double($new) / $other}]]
}

proc kit_ha::ns {seconds} {
    return [format %.3f [expr {$seconds * 1e9}]]
}

# one corner's table: a label, the three cells, new/old and new/kit
proc kit_ha::rows {columns} {
    set rows {}
    foreach {label key scale digits} {
        "worst delay (ns)" {worst delay} 1e9 3
        "worst arc" {} {} {}
        "its transition (ns)" {worst transition} 1e9 3
        "A to SUM, worst (ns)" {paths {A SUM} delay} 1e9 3
        "A to COUT, worst (ns)" {paths {A COUT} delay} 1e9 3
        "B to SUM, worst (ns)" {paths {B SUM} delay} 1e9 3
        "B to COUT, worst (ns)" {paths {B COUT} delay} 1e9 3
        "energy per input change, mean (fJ)" total_mean 1e15 2
        "energy per input change, max (fJ)" total_max 1e15 2
        "internal energy, mean (fJ)" internal_mean 1e15 2
        "internal energy, max (fJ)" internal_max 1e15 2
        "A capacitance, mean (fF)" {capacitance A} 1e15 2
        "B capacitance, mean (fF)" {capacitance B} 1e15 2
        "leakage, mean of 4 states (pW)" leakage 1e12 1
        "Liberty worst at the point (ns)" liberty {} {}
        "bench against Liberty" apart {} {}
    } {
        set row [list $label]
        set values {}
        foreach figures $columns {
            if {$key eq ""} {
                lappend row [describe [dict get $figures worst]]
            } elseif {$scale eq ""} {
                lappend row [dict get $figures {*}$key]
            } else {
                set value [expr {[dict get $figures {*}$key] * $scale}]
                lappend values $value
                lappend row [format %.${digits}f $value]
            }
        }
        if {$values eq ""} {
            lappend row "" ""
        } else {
            lassign $values old new kit
            lappend row [ratio $new $old] [ratio $new $kit]
        }
        lappend rows $row
    }
    return $rows
}

proc kit_ha::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return $lines
}

proc kit_ha::report {} {
    variable runs
    variable libraries
    variable report
    variable corners
    variable cells
    variable agreement
    variable lvs_report
    variable pins
    set areas [areas $lvs_report]
    set netlists [read_netlists [file join $runs netlists.tcl]]
    set names {}
    foreach {tag cell} $cells { lappend names $cell }

    set failures {}
    set notes {}
    set tables {}
    foreach corner $corners {
        set results [read_results [file join $runs $corner results.tcl]]
        set library [file join $libraries ilde__$corner.lib]
        lassign [ilde_liberty $library $areas] owner liberty_area
        set columns {}
        foreach {tag cell} $cells {
            set figures [summary $results $tag]
            dict set figures liberty none
            dict set figures apart none
            if {$tag eq $owner} {
                lassign [compare $figures $library ilde_ha_1] figures share
                if {abs($share) > $agreement} {
                    lappend failures "$cell at $corner is [dict get $figures apart] from its Liberty"
                }
            }
            lappend columns $figures
        }
        lappend notes [liberty_note $library $owner $liberty_area]
        dict set tables $corner [dict create columns $columns leakage [dict get $results leakage]]
    }

    set old_commit [dict get $netlists old commit]
    set new_commit [dict get $netlists new commit]
    set lines [list "<!-- generated by benches/kit_ha.tcl from the signoff extractions of ilde_ha_1 at $old_commit (old) and at $new_commit (new) and of sky130_fd_sc_hd__ha_1; do not edit -->" \
        "# ilde_ha_1 beside its old layout and sky130_fd_sc_hd__ha_1" ""]
    lappend lines "ilde_ha_1 was redrawn from 10 sites on one device row per well to 6 sites on two device rows per well, with its pull-ups lengthened from 0.15 to 0.18 um and the n1 device of the oai21's pull-down stack moved from the top to the bottom of the stack. Here the old layout (ilde_ha_1_old), the new one (ilde_ha_1) and the kit's sky130_fd_sc_hd__ha_1 are simulated side by side, and new/old and new/kit are the ratios of the new cell's figures to the others'."
    lappend lines "" "All three netlists are written by `signoff extract`. The new cell and the kit's come from signoff/ilde.toml. The old cell's layout, schematic and LEF are taken from commit $old_commit, renamed ilde_ha_1_old, and extracted through build/kit_ha/kit_ha.toml, which includes signoff/ilde.toml so that the same settings apply. The areas are the `area_um2` figures of `signoff run build/kit_ha/kit_ha.toml --only lvs`."
    lappend lines "" "The three cells share one ngspice deck for each corner, each with its own supply, input sources and loads. Every input edge is a straight ramp of [transition_ns] ns from 20% to 80%, and each output carries [load_ff] fF, the third transition and third load of the kit's fa_1 tables, as in reports/kit_fa.md. Both A and B rise and fall in both states of the other input, which gives 8 transient runs a cell and corner. The figures are measured by the procedures of benches/kit.tcl, which benches/kit_fa.tcl also uses. Energy is drawn from the cell's VPWR and VPB source less its static current, and internal energy also leaves out CV2 of the load for each rising output. Leakage is the supply power at the operating point of each of the 4 input states."
    lappend lines "" "The figures were made by `tclsh benches/kit_ha.tcl` on commit [commit]." ""

    set rows {}
    foreach {tag cell} $cells {
        set netlist [dict get $netlists $tag]
        set source [expr {$tag eq "kit" ? "the kit's sky130_fd_sc_hd" : "cells/ilde_ha_1 at [dict get $netlist commit]"}]
        lappend rows [list $cell $source [dict get $areas $tag] [join [dict get $netlist lengths] {, }]]
    }
    lappend lines {*}[table {cell netlist "area (um2)" "pfet length (um)"} $rows]
    lappend lines "" "The new cell takes [ratio [dict get $areas new] [dict get $areas old]] of the old cell's area and [ratio [dict get $areas new] [dict get $areas kit]] of the kit's."

    foreach corner $corners {
        set columns [dict get $tables $corner columns]
        lappend lines "" "## $corner" ""
        lappend lines {*}[table [concat figure $names new/old new/kit] [rows $columns]]
        lappend lines "" [lindex $notes [lsearch $corners $corner]]
        lappend lines "" "Every arc, as delay and in parentheses output transition, in ns:" ""
        set rows {}
        set arcs [lmap figures $columns { dict get $figures arcs }]
        for {set index 0} {$index < [llength [lindex $arcs 0]]} {incr index} {
            set arc [lindex $arcs 0 $index]
            set row [list [describe $arc]]
            foreach list $arcs {
                set other [lindex $list $index]
                if {[describe $other] ne [describe $arc]} { error "the cells' arcs at $corner are not in one order" }
                lappend row "[ns [dict get $other delay]] ([ns [dict get $other transition]])"
            }
            lappend rows $row
        }
        lappend lines {*}[table [concat arc $names] $rows]

        lappend lines "" "Supply power in each input state, in pW:" ""
        set rows {}
        for {set code 0} {$code < [state_count]} {incr code} {
            set row [list [state_name [state $pins $code]]]
            set values {}
            foreach {tag cell} $cells {
                lappend values [expr {[lindex [dict get $tables $corner leakage $tag] $code] * 1e12}]
                lappend row [format %.1f [lindex $values end]]
            }
            lassign $values old new kit
            lappend rows [concat $row [ratio $new $old] [ratio $new $kit]]
        }
        lappend lines {*}[table [concat state $names new/old new/kit] $rows]
    }

    set percent [expr {round(100 * $agreement)}]
    lappend lines "" "The Liberty figure is the largest cell_rise or cell_fall entry of the cell at the same grid point over all its timing groups. lib/ may hold the Liberty of either layout of ilde_ha_1, so its entry is given to the cell whose area it states, and that cell must agree with it within $percent%, because both simulate the same netlist. The kit's Liberty is not read, because its ha_1 tables put the third load at 3.402 fF (COUT) and 3.535 fF (SUM) rather than at the 3.395 fF of fa_1's tables that the bench uses."
    char::write_file $report [join $lines \n]\n
    if {$failures ne ""} {
        error "bench and Liberty differ by more than $percent%: [join $failures {; }]"
    }
}

proc kit_ha::liberty_note {library owner area} {
    variable root
    set path [string map [list $root/ ""] $library]
    switch -- $owner {
        new { set note "$path holds the Liberty of the new layout (area $area um2), so the new cell is compared with it." }
        old { set note "$path still holds the Liberty of the old layout (area $area um2), so the new cell is compared with no Liberty, and the old cell is compared with its own." }
        "" {
            if {$area eq ""} {
                set note "$path holds no ilde_ha_1, so neither layout is compared with a Liberty."
            } else {
                set note "$path gives ilde_ha_1 an area of $area um2, which is neither layout's, so neither is compared with it."
            }
        }
    }
    return $note
}

# command line

proc kit_ha::main {arguments} {
    variable corners
    set usage "usage: kit_ha.tcl \[netlists | run CORNER | report\]"
    switch -- [lindex $arguments 0] {
        "" {
            if {[llength $arguments] != 0} { error $usage }
            netlists
            foreach corner $corners { run $corner }
            report
        }
        netlists {
            if {[llength $arguments] != 1} { error $usage }
            netlists
        }
        run {
            if {[llength $arguments] != 2} { error $usage }
            run [lindex $arguments 1]
        }
        report {
            if {[llength $arguments] != 1} { error $usage }
            report
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_ha::main $argv} message]} {
        puts stderr "kit_ha.tcl: $message"
        exit 1
    }
}
