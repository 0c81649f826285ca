# ilde_dfa_1 after extraction: the clocked cycles and the leakage of the
# netlist that `signoff extract` writes, beside the same deck on the
# hand-written schematic and the kit's fa_1 figures from benches/kit_fa.tcl.
#
#   tclsh benches/dfa_extracted.tcl                 every corner, then the report
#   tclsh benches/dfa_extracted.tcl run CORNER      one corner into build/dfa_extracted/CORNER
#   tclsh benches/dfa_extracted.tcl report          reports/dfa_extracted.md from the stored results
#
# The extracted netlist is build/extracted/ilde_dfa_1.spice (`make extract`).

source [file join [file dirname [file normalize [info script]]] dfa_sizing.tcl]

namespace eval dfa_extracted {
    variable runs [file join $dfa::root build dfa_extracted]
    variable report [file join $dfa::root reports dfa_extracted.md]
    variable corners {tt_025C_1v80 ss_100C_1v80 fs_100C_1v80}
    variable extracted [file join $dfa::root build extracted ilde_dfa_1.spice]
    variable views {schematic extracted}
}

# The extracted tree nodes carry junction capacitance that only leakage
# charges, so with CLK high the supply current of the extracted cell falls
# for tens of microseconds. At tt and gmin 1e-12 S the two quarters of a 2 us
# hold differed by 12% in vector 0 and those of a 10 us hold by 3.3%, and at
# gmin 1e-15 S those of a 20 us hold still by 9% in vector 1, where the
# schematic settles within 200 ns. Both views are read after a 100 us hold,
# as long as the keeper's
set dfa::hold_time 100e-6

proc dfa_extracted::netlist {view} {
    variable extracted
    switch -- $view {
        schematic { return $dfa::schematic }
        extracted {
            if {![file exists $extracted]} {
                error "no $extracted: run `make extract` first"
            }
            return $extracted
        }
    }
    error "no view $view: schematic or extracted"
}

proc dfa_extracted::run_one {corner_name view} {
    variable runs
    set begun [clock milliseconds]
    set corner [library::corner $corner_name]
    set vdd [dict get $corner vdd]
    set netlist [netlist $view]
    set folder [file join $runs $corner_name $view]
    file delete -force $folder
    file mkdir $folder
    char::spiceinit $folder
    char::write_file [file join $folder deck.sp] [dfa::cycle_deck $corner $netlist]
    char::simulate $folder cycle.txt
    set leakage [dfa::read_leakage [file join $folder ngspice.log] $vdd]
    set cycles [dfa::cycle_figures [measure::read_wrdata [file join $folder cycle.txt]] $vdd]
    if {![info exists ::env(CHAR_KEEP_WAVES)] || $::env(CHAR_KEEP_WAVES) ne "1"} {
        file delete [file join $folder cycle.txt]
    }
    set lines [list [list view $view] [list netlist [file tail $netlist]] [list leakage $leakage] [list cycles $cycles]]
    dfa::write_results $folder benches/dfa_extracted.tcl $lines [expr {([clock milliseconds] - $begun) / 1000.0}]
}

proc dfa_extracted::run {corner} {
    variable views
    foreach view $views { run_one $corner $view }
}

# figures

proc dfa_extracted::stored {corner view} {
    variable runs
    return [dfa::read_results [file join $runs $corner $view results.tcl] {view netlist leakage cycles}]
}

# {worst_output O worst_delay D arcs A supply S clock C energy E held H leakage {GMIN {low P high P}}}
proc dfa_extracted::summary {stored} {
    set cycles [dict get $stored cycles]
    if {[llength $cycles] != 8} { error "[llength $cycles] cycles stored where there are 8" }
    set arcs [dfa_sizing::worst_arcs $cycles]
    set delays [dict create]
    dict for {output arc} $arcs { dict set delays $output [dict get $arc delay] }
    lassign [dfa::greatest $delays] worst_output worst_delay
    set supply [dfa::mean [lmap cycle $cycles { dict get $cycle supply }]]
    set clock [dfa::mean [lmap cycle $cycles { dict get $cycle clock }]]
    set result [dict create arcs $arcs worst_output $worst_output worst_delay $worst_delay \
        supply $supply clock $clock energy [expr {$supply + $clock}] held [dfa_sizing::lowest_held $cycles]]
    dict for {gmin states} [dict get $stored leakage] {
        dict for {clock_level powers} $states {
            dict set result leakage $gmin $clock_level [dfa::mean $powers]
        }
    }
    return $result
}

# the change from the schematic to the extracted netlist, in per cent
proc dfa_extracted::change {schematic extracted} {
    if {$schematic == 0} { error "a schematic figure of 0 has no relative change" }
    return [format %+.1f [expr {100.0 * ($extracted - $schematic) / $schematic}]]
}

proc dfa_extracted::corner_section {corner figures} {
    set schematic [dict get $figures $corner schematic]
    set extracted [dict get $figures $corner extracted]
    set rows {}
    foreach output $dfa::outputs {
        set a [dict get $schematic arcs $output]
        set b [dict get $extracted arcs $output]
        lappend rows [list "CLK to $output, slowest (ps)" [dfa_sizing::ps [dict get $a delay]] \
            [dfa_sizing::ps [dict get $b delay]] [change [dict get $a delay] [dict get $b delay]] \
            [dfa::vector_name [dict get $b code]]]
    }
    foreach output $dfa::outputs {
        set a [dict get $schematic arcs $output]
        set b [dict get $extracted arcs $output]
        lappend rows [list "CLK fall to $output fall, slowest (ps)" [dfa_sizing::ps [dict get $a precharge]] \
            [dfa_sizing::ps [dict get $b precharge]] [change [dict get $a precharge] [dict get $b precharge]] -]
    }
    foreach {key label} {supply "energy per cycle from VPWR (fJ)" clock "energy per cycle at CLK (fJ)" energy "energy per cycle, both (fJ)"} {
        lappend rows [list $label [dfa_sizing::fj [dict get $schematic $key]] [dfa_sizing::fj [dict get $extracted $key]] \
            [change [dict get $schematic $key] [dict get $extracted $key]] -]
    }
    foreach level {low high} {
        set a [dict get $schematic leakage 1e-12 $level]
        set b [dict get $extracted leakage 1e-12 $level]
        lappend rows [list "mean leakage, CLK $level (pW)" [dfa_sizing::pw $a] [dfa_sizing::pw $b] [change $a $b] -]
    }
    foreach output $dfa::outputs {
        set a [dict get $schematic held $output]
        set b [dict get $extracted held $output]
        lappend rows [list "lowest held node behind $output (V)" [format %.3f [dict get $a volts]] \
            [format %.3f [dict get $b volts]] [change [dict get $a volts] [dict get $b volts]] \
            [dfa::vector_name [dict get $b code]]]
    }
    return [concat [list "### $corner" ""] [dfa::table {figure schematic extracted "change (%)" "vector (A B CIN) of the extracted figure"} $rows]]
}

proc dfa_extracted::report {} {
    variable report
    variable corners
    variable views
    set figures [dict create]
    set all {}
    foreach corner $corners {
        foreach view $views {
            set results [stored $corner $view]
            lappend all $results
            dict set figures $corner $view [summary $results]
        }
    }
    set lines [list "<!-- generated by benches/dfa_extracted.tcl from build/dfa_extracted/; do not edit -->" \
        "# ilde_dfa_1 after extraction" ""]
    lappend lines "The figures were made by `tclsh benches/dfa_extracted.tcl` on [dfa::commits $all]. The same clocked deck of benches/dfa.tcl runs on the hand-written schematic cells/ilde_dfa_1/ilde_dfa_1.cdl and on the netlist that `signoff extract` writes from the layout (build/extracted/ilde_dfa_1.spice, with its wire capacitance). The deck, the edges of [format %.1f [expr {[lindex $library::transitions 2] * 1e3}]] ps and the loads of [format %.2f [expr {[dfa::load] * 1e15}]] fF are those of reports/dfa_sizing.md, which describes them. Leakage is at ngspice's default gmin of 1e-12 S."
    lappend lines "" "## Targets at tt_025C_1v80, extracted" ""
    lappend lines "The kit's figures are those of its extracted sky130_fd_sc_hd__fa_1 on the same models, edge and load, in reports/kit_fa.md (benches/kit_fa.tcl): a worst delay of [dfa_sizing::ps $dfa_sizing::kit_delay] ps, [dfa_sizing::fj $dfa_sizing::kit_energy] fJ mean energy per input change and [dfa_sizing::pw $dfa_sizing::kit_leakage] pW mean leakage."
    lappend lines "" {*}[dfa_sizing::target_section [dict get $figures tt_025C_1v80 extracted]]
    lappend lines "" "## Schematic and extracted netlist" ""
    foreach corner $corners {
        lappend lines {*}[corner_section $corner $figures] ""
    }
    char::write_file $report [join [lrange $lines 0 end-1] \n]\n
}

# command line

proc dfa_extracted::main {arguments} {
    variable corners
    set usage "usage: dfa_extracted.tcl \[run CORNER | report\]"
    switch -- [lindex $arguments 0] {
        "" {
            if {[llength $arguments] != 0} { error $usage }
            foreach corner $corners { run $corner }
            report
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
    if {[catch {dfa_extracted::main $argv} message]} {
        puts stderr "dfa_extracted.tcl: $message"
        exit 1
    }
}
