# The side states that the characteriser sweeps for each arc, read from the
# search folders of a make run, as a Markdown table for docs/characterisation.md.
#
#   tclsh characterise/states.tcl CHAR "CORNER ..." DESCRIPTION ...
#
# CHAR is the folder of the run folders (build/char). Each cell of the table
# names the states swept at one corner, each with the count of corner points
# at which it gives the largest delay (d), transition (t) and energy (e).

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]
source [file join $here liberty.tcl]

namespace eval states {}

proc states::won {largest state} {
    set marks {}
    foreach figure $char::figures letter {d t e} {
        set count 0
        dict for {point winner} [dict get $largest $figure] {
            if {$winner eq $state} { incr count }
        }
        if {$count} { lappend marks $letter$count }
    }
    return [join $marks " "]
}

proc states::table {char corners paths} {
    set lines [list "| cell | input | output | sense | output edge | [join $corners { | }] |" \
        "|---|---|---|---|---|[string repeat ---| [llength $corners]]"]
    foreach path $paths {
        set description [description::read $path]
        if {[dict get $description class] ne "core" || [description::dynamic $description]} { continue }
        set cell [dict get $description cell]
        foreach pin [char::inputs $description] {
            set chosen [dict create]
            foreach corner $corners {
                set search [char::read_results [file join $char $corner $cell $pin.search]]
                dict set chosen $corner [char::sweep_states $description $pin $search]
            }
            foreach arc [char::arcs $description $pin] {
                lassign $arc output sense out_edge
                set row [list $cell $pin $output $sense $out_edge]
                foreach corner $corners {
                    set choice [dict get $chosen $corner $arc]
                    set names {}
                    foreach state [dict get $choice states] {
                        lappend names "[liberty::when $state] ([won [dict get $choice largest] $state])"
                    }
                    lappend row [join $names ", "]
                }
                lappend lines "| [join $row { | }] |"
            }
        }
    }
    return [join $lines \n]
}


if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh characterise/states.tcl CHAR \"CORNER ...\" DESCRIPTION ..."
        exit 2
    }
    if {[catch {states::table [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} text]} {
        puts stderr "states: $text"
        exit 1
    }
    puts $text
}
