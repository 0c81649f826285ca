# Hold of the ilde_dfa_1 schematic with CLK high for 100 us in every vector,
# without its keepers (the planted fault dfa_no_keeper) and with them.
#
#   tclsh benches/dfa_keeper_study.tcl                every case, then the report
#   tclsh benches/dfa_keeper_study.tcl run CASE       one case into build/dfa_keeper_study/CASE
#   tclsh benches/dfa_keeper_study.tcl report         reports/dfa_keeper_study.md from the stored results

source [file join [file dirname [file normalize [info script]]] dfa.tcl]

namespace eval dfa_keeper_study {
    variable runs [file join $dfa::root build dfa_keeper_study]
    variable report [file join $dfa::root reports dfa_keeper_study.md]
    # CASE {corner CORNER keepers 0|1 ?spec VARIANT?}, the variant as in
    # dfa::variant
    variable cases {
        no_keeper_sf_125C {corner sf_125C_1v80 keepers 0}
        keeper_sf_125C {corner sf_125C_1v80 keepers 1}
        no_keeper_ss_125C {corner ss_125C_1v80 keepers 0}
        keeper_ss_125C {corner ss_125C_1v80 keepers 1}
        no_keeper_precharge_0.15_sf_125C {corner sf_125C_1v80 keepers 0 spec {precharge 0.15}}
    }
    variable required no_keeper_sf_125C
    variable clock_rise 1e-9
    variable hold 100e-6
    # the first nanosecond after CLK rises is evaluation, not hold
    variable settle 1e-9
    variable largest 100e-9
}

proc dfa_keeper_study::folder {name} {
    variable runs
    return [file join $runs $name]
}

proc dfa_keeper_study::hold_file {code} {
    return hold_$code.txt
}

proc dfa_keeper_study::hold_deck {corner netlist} {
    variable clock_rise
    variable hold
    variable largest
    set vdd [dict get $corner vdd]
    set lines [char::header [dfa::description] $netlist $corner]
    lset lines 0 "* $dfa::cell held with CLK high at [dict get $corner name], written by benches/dfa_keeper_study.tcl"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    foreach output $dfa::outputs {
        lappend lines "alter c_[char::node $output] [dfa::load]"
    }
    set vectors [list v(clk)]
    dict for {output node} $dfa::nodes {
        lappend vectors "v(x_cell.$node)" "v([char::node $output])"
    }
    set rise [expr {$clock_rise + [dfa::ramp]}]
    for {set code 0} {$code < 8} {incr code} {
        lappend lines "* vector [dfa::vector_name $code]" {*}[dfa::hold_lines [dfa::levels $code] $vdd]
        lappend lines "alter @v_clk\[pwl\] = [dfa::pwl [list 0 0 $clock_rise 0 $rise $vdd]]"
        lappend lines "tran 10p [expr {$rise + $hold}] 0 $largest" "wrdata [hold_file $code] [join $vectors]" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# every node's level through the hold in every vector in which it holds:
# {OUTPUT {CODE {lowest V final V below TIME}}}, below empty while the node
# stays above its switching point
proc dfa_keeper_study::holds {folder vdd switching} {
    variable clock_rise
    variable settle
    set result [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set waves [measure::read_wrdata [file join $folder [hold_file $code]]]
        set times [measure::vector $waves time]
        set from [expr {$clock_rise + [dfa::ramp] + $settle}]
        set end [lindex $times end]
        dict for {output node} $dfa::nodes {
            set name "v(x_cell.$node)"
            if {[dict get [dfa::rises $code] $output]} {
                if {[dfa::extreme $waves $name $from $end max] > 0.1 * $vdd} {
                    error "[dict get $waves path]: $node does not discharge in vector [dfa::vector_name $code]"
                }
                continue
            }
            set level [dict get $switching $output]
            set below ""
            foreach crossing [dfa::crossings_between $waves $name $level $from $end] {
                if {[lindex $crossing 1] eq "fall"} {
                    set below [expr {[lindex $crossing 0] - $clock_rise}]
                    break
                }
            }
            if {$below eq "" && [measure::at $waves $name $from] < $level} {
                error "[dict get $waves path]: $node is below its switching point when the hold starts in vector [dfa::vector_name $code]"
            }
            dict set result $output $code [dict create lowest [dfa::extreme $waves $name $from $end min] \
                final [lindex [measure::vector $waves $name] end] below $below]
        }
    }
    return $result
}

# the vector in which each node falls lowest, against its switching point
proc dfa_keeper_study::worst {holds switching} {
    set result [dict create]
    dict for {output codes} $holds {
        set lowest [dict create]
        dict for {code figures} $codes { dict set lowest $code [dict get $figures lowest] }
        lassign [dfa::least $lowest] code volts
        set level [dict get $switching $output]
        dict set result $output [dict create code $code lowest $volts switching $level \
            margin [expr {$volts - $level}] below [dict get $codes $code below]]
    }
    return $result
}

proc dfa_keeper_study::run_case {name} {
    variable cases
    if {![dict exists $cases $name]} { error "no case $name" }
    set begun [clock milliseconds]
    set corner [library::corner [dict get $cases $name corner]]
    set vdd [dict get $corner vdd]
    set folder [folder $name]
    set probe [file join $folder probe]
    set hold [file join $folder hold]
    file mkdir $probe $hold
    set schematic [dfa::read_schematic $dfa::schematic]
    set ports [dict get $schematic ports]
    set instances [dict get $schematic instances]
    set how [expr {[dict get $cases $name keepers] ? "as drawn" : "without its keepers"}]
    if {[dict exists $cases $name spec]} {
        set instances [dfa::variant $instances [dict get $cases $name spec]]
        append how ", variant [dict get $cases $name spec]"
    }
    set keepers [dict get $cases $name keepers]
    if {!$keepers} { set instances [dfa::without_keepers $instances] }
    set netlist [file join $folder $dfa::cell.cdl]
    char::write_file $netlist "* written by benches/dfa_keeper_study.tcl: cells/ilde_dfa_1/ilde_dfa_1.cdl $how\n[dfa::subckt $dfa::cell $ports $instances]\n"
    char::write_file [file join $probe probe.cdl] [dfa::probe_netlist $ports $instances $name]

    char::spiceinit $probe
    char::write_file [file join $probe deck.sp] [dfa::probe_deck $corner [file join $probe probe.cdl] $ports]
    char::simulate $probe [lmap code {0 1 2 3 4 5 6 7} { dfa::probe_file $code }]
    set probes [dfa::probe_figures $probe $vdd $keepers]
    set switching [dict create]
    dict for {output figures} $probes { dict set switching $output [dict get $figures switching] }

    char::spiceinit $hold
    char::write_file [file join $hold deck.sp] [hold_deck $corner $netlist]
    set files [lmap code {0 1 2 3 4 5 6 7} { hold_file $code }]
    char::simulate $hold $files
    set holds [holds $hold $vdd $switching]
    if {![info exists ::env(CHAR_KEEP_WAVES)] || $::env(CHAR_KEEP_WAVES) ne "1"} {
        foreach file $files { file delete [file join $hold $file] }
    }
    set lines [list [list case [dict get $cases $name]] [list probes $probes] [list holds $holds]]
    dfa::write_results $folder benches/dfa_keeper_study.tcl $lines [expr {([clock milliseconds] - $begun) / 1000.0}]
}

# report

proc dfa_keeper_study::stored {name} {
    return [dfa::read_results [file join [folder $name] results.tcl] {case probes holds}]
}

proc dfa_keeper_study::microseconds {seconds} {
    if {$seconds eq ""} { return never }
    return [dfa::significant [expr {$seconds * 1e6}]]
}

proc dfa_keeper_study::report {} {
    variable cases
    variable report
    variable required
    variable hold
    set lines [list "<!-- generated by benches/dfa_keeper_study.tcl from build/dfa_keeper_study/; do not edit -->" \
        "# Keeper study of ilde_dfa_1" ""]
    set all [lmap name [dict keys $cases] { stored $name }]
    lappend lines "The figures were made by `tclsh benches/dfa_keeper_study.tcl` on [dfa::commits $all], on the schematic cells/ilde_dfa_1/ilde_dfa_1.cdl with its keepers and without them (every pfet_01v8_hvt removed, as the planted fault dfa_no_keeper does). In each vector the rails are held at their levels, the cell precharges for 1 ns, and CLK rises and stays high for [microseconds $hold] us. Each node is watched in the four vectors in which it must hold, from 1 ns after CLK rises. Its switching point is that of its output inverter at the same corner, read as in the sizing bench. The tree leakage is the current that the node's tree sinks with the node at the supply, CLK high and the node's pull-ups removed."
    set misses {}
    dict for {name case} $cases {
        set stored [stored $name]
        set switching [dict create]
        dict for {output figures} [dict get $stored probes] { dict set switching $output [dict get $figures switching] }
        set worst [worst [dict get $stored holds] $switching]
        set keepers [expr {[dict get $case keepers] ? "with keepers" : "without keepers"}]
        if {[dict exists $case spec]} {
            set lengths [lmap {key value} [dict get $case spec] { string cat "$key L $value" }]
            append keepers ", [join $lengths {, }]"
        }
        lappend lines "" "## [dict get $case corner], $keepers" ""
        set rows {}
        dict for {output figures} $worst {
            set node [dfa::node_of $output]
            set leaks [dict get $stored probes $output leaks]
            set code [dict get $figures code]
            set leakiest [lindex [dfa::greatest $leaks] 0]
            lappend rows [list $node [dfa::vector_name $code] [format %.3f [dict get $figures lowest]] \
                [format %.3f [dict get $figures switching]] [format %+.3f [dict get $figures margin]] \
                [microseconds [dict get $figures below]] \
                "[dfa::significant [expr {[dict get $leaks $code] * 1e12}]] ([dfa::vector_name $leakiest])"]
            set fell [expr {[dict get $figures below] ne ""}]
            if {$name eq $required && !$fell} {
                lappend misses "$node holds at [format %.3f [dict get $figures lowest]] V in vector [dfa::vector_name $code]"
            }
        }
        lappend lines {*}[dfa::table {node "lowest vector (A B CIN)" "lowest level (V)" "switching point (V)" margin \
            "below it after (us)" "tree leakage in that vector, pA (leakiest by it)"} $rows]
        lappend lines "" "Lowest level in every holding vector, in V:" ""
        set rows {}
        dict for {output codes} [dict get $stored holds] {
            set row [list [dfa::node_of $output]]
            dict for {code figures} $codes {
                lappend row "[dfa::vector_name $code]: [format %.3f [dict get $figures lowest]]"
            }
            lappend rows $row
        }
        lappend lines {*}[dfa::table {node vector vector vector vector} $rows]
    }
    lappend lines "" "## Result" ""
    if {$misses eq ""} {
        lappend lines "Without keepers at [dict get $cases $required corner] every node falls below its switching point within [microseconds $hold] us, so the planted fault dfa_no_keeper can be caught there."
    } else {
        lappend lines "Without keepers at [dict get $cases $required corner] these nodes stay above their switching points, and dfa_no_keeper cannot be caught through them: [join $misses {; }]."
    }
    char::write_file $report [join $lines \n]\n
}

proc dfa_keeper_study::main {arguments} {
    variable cases
    set usage "usage: dfa_keeper_study.tcl \[run CASE | report\]"
    switch -- [lindex $arguments 0] {
        "" {
            foreach name [dict keys $cases] { run_case $name }
            report
        }
        run {
            if {[llength $arguments] != 2} { error $usage }
            run_case [lindex $arguments 1]
        }
        report {
            if {[llength $arguments] != 1} { error $usage }
            report
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dfa_keeper_study::main $argv} message]} {
        puts stderr "dfa_keeper_study.tcl: $message"
        exit 1
    }
}
