# One setup bisection of ilde_dfa_1 on its schematic, A rising against CLK
# rising, in one ngspice session driven through a pipe, and the cost of the
# whole set of constraints projected from it.
#
#   tclsh benches/dfa_setup.tcl            the bisection, then the report
#   tclsh benches/dfa_setup.tcl run        the bisection into build/dfa_setup
#   tclsh benches/dfa_setup.tcl report     reports/dfa_setup.md from the stored results

source [file join [file dirname [file normalize [info script]]] dfa.tcl]

namespace eval dfa_setup {
    variable folder [file join $dfa::root build dfa_setup]
    variable report [file join $dfa::root reports dfa_setup.md]
    variable sizing [file join $dfa::root build dfa_sizing]
    variable corner tt_025C_1v80
    # A rises with B and CIN low, so SUM rises and SUM_N holds
    variable rail A
    variable code 4
    variable output SUM
    variable other SUM_N
    variable clock_rise 1.2e-9
    # setup is the time from the rail's 50% point to CLK's, positive when
    # the rail comes first; the bracket is taken from the schematic
    variable bracket {-0.3e-9 0.3e-9}
    variable early 1e-9
    variable steps 8
    # evaluation ends when the output would reach 90% with the rail early,
    # plus this share
    variable pushout 0.1
    variable settled 0.9
    variable marker "@@ done"

    # the whole set: four kinds of constraint on each of six rails as 3 x 3
    # tables, and CLK's least high and low widths, at three corners
    variable kinds {{setup rise} {setup fall} {hold fall} {hold rise}}
    variable rail_count 6
    variable table_points 9
    variable widths 2
    variable corner_count 3
    variable budget 3000
}

# pass criterion

# the end of evaluation, from the reference run's time to 90%
proc dfa_setup::window {reference} {
    variable pushout
    if {$reference <= 0} { error "the reference run reaches 90% [format %.4g $reference] s after CLK" }
    return [expr {(1 + $pushout) * $reference}]
}

# a run passes when the output is within 10% of the supply at the end of
# evaluation and its partner stays below the switching point until then:
# {pass 0|1 level V peak V}
proc dfa_setup::judge {waves vdd clock end switching} {
    variable output
    variable other
    variable settled
    set stop [expr {$clock + $end}]
    set level [measure::at $waves "v([char::node $output])" $stop]
    set peak [dfa::extreme $waves "v([char::node $other])" 0 $stop max]
    set pass [expr {$level >= $settled * $vdd && $peak < $switching}]
    return [dict create pass $pass level $level peak $peak]
}

# the bracket after a step at its middle: {LATE EARLY}, the late end failing
# and the early end passing
proc dfa_setup::narrow {bracket pass} {
    lassign $bracket late early
    set middle [expr {($late + $early) / 2.0}]
    if {$pass} { return [list $late $middle] }
    return [list $middle $early]
}

proc dfa_setup::middle {bracket} {
    return [expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}]
}

# ngspice session

proc dfa_setup::open_session {folder} {
    set log [file join $folder ngspice.log]
    file delete $log
    set channel [open "|sh -c {cd '$folder' && exec ngspice -p deck.sp 2>&1}" r+]
    fconfigure $channel -buffering line -blocking 1
    return $channel
}

# sends one command and returns what ngspice printed until the marker; every
# line goes to the folder's log, which is checked for errors each time
proc dfa_setup::command {channel folder text} {
    variable marker
    puts $channel $text
    puts $channel "echo $marker"
    flush $channel
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "ngspice ended in $folder after: $text"
        }
        if {[string first $marker $line] >= 0 && ![string match "*echo $marker*" $line]} { break }
        lappend lines $line
    }
    set log [open [file join $folder ngspice.log] a]
    puts $log [join $lines \n]
    close $log
    char::check_log [file join $folder ngspice.log]
    return $lines
}

proc dfa_setup::close_session {channel} {
    puts $channel quit
    flush $channel
    catch {close $channel}
}

proc dfa_setup::rail_lines {setup vdd} {
    variable rail
    variable clock_rise
    set half [expr {[dfa::ramp] / 2.0}]
    set at [expr {$clock_rise - $setup}]
    set points [list 0 0 [expr {$at - $half}] 0 [expr {$at + $half}] $vdd]
    set clock [list 0 0 [expr {$clock_rise - $half}] 0 [expr {$clock_rise + $half}] $vdd]
    return [list "alter @v_[char::node $rail]\[pwl\] = [dfa::pwl $points]" "alter @v_clk\[pwl\] = [dfa::pwl $clock]"]
}

# one transient with the rail at setup; returns its waveform
proc dfa_setup::transient {channel folder index setup vdd stop} {
    variable output
    variable other
    variable rail
    lassign [char::timing [expr {[lindex $library::transitions 2] * 1e-9}] [dfa::load]] - step largest
    foreach line [rail_lines $setup $vdd] { command $channel $folder $line }
    command $channel $folder "tran $step $stop 0 $largest"
    set file [format step_%02d.txt $index]
    file delete [file join $folder $file]
    command $channel $folder "wrdata $file v(clk) v([char::node $rail]) v([char::node $output]) v([char::node $other])"
    command $channel $folder "destroy all"
    return [measure::read_wrdata [file join $folder $file]]
}

proc dfa_setup::switching {} {
    variable sizing
    variable corner
    variable output
    set stored [dfa::read_results [file join $sizing $corner schematic results.tcl] {spec instances probes leakage cycles}]
    return [dict get $stored probes $output switching]
}

proc dfa_setup::run {} {
    variable folder
    variable corner
    variable code
    variable rail
    variable output
    variable bracket
    variable early
    variable steps
    variable clock_rise
    variable settled
    set corner_figures [library::corner $corner]
    set vdd [dict get $corner_figures vdd]
    set switching [switching]
    set levels [dfa::levels $code]
    if {[dict get $levels $rail] != 1 || ![dict get [dfa::rises $code] $output]} {
        error "vector [dfa::vector_name $code] does not raise $rail and $output"
    }
    file mkdir $folder
    char::spiceinit $folder
    set lines [char::header [dfa::description] $dfa::schematic $corner_figures]
    lset lines 0 "* $dfa::cell setup of $rail at $corner, written by benches/dfa_setup.tcl"
    char::write_file [file join $folder deck.sp] [join [concat $lines .end] \n]\n

    set begun [clock milliseconds]
    set channel [open_session $folder]
    command $channel $folder "set wr_singlescale"
    set loaded [clock milliseconds]
    command $channel $folder "set wr_vecnames"
    command $channel $folder "option numdgt=10"
    foreach pin $dfa::outputs { command $channel $folder "alter c_[char::node $pin] [dfa::load]" }
    foreach line [dfa::hold_lines [dict remove $levels $rail] $vdd] { command $channel $folder $line }

    # reference with the rail early
    set stop [expr {$clock_rise + 2e-9}]
    set waves [transient $channel $folder 0 $early $vdd $stop]
    set clock [dfa::first_crossing $waves v(clk) [expr {0.5 * $vdd}] rise 0 $stop]
    set reference [expr {[dfa::first_crossing $waves "v([char::node $output])" [expr {$settled * $vdd}] rise $clock $stop] - $clock}]
    set end [window $reference]
    set stop [expr {$clock + $end + 10e-12}]
    set records [list [list 0 $early reference [judge $waves $vdd $clock $end $switching]]]

    # the bracket's ends, then the bisection
    set index 0
    foreach {setup expected} [list [lindex $bracket 1] 1 [lindex $bracket 0] 0] {
        set verdict [judge [transient $channel $folder [incr index] $setup $vdd $stop] $vdd $clock $end $switching]
        lappend records [list $index $setup bracket $verdict]
        if {[dict get $verdict pass] != $expected} {
            close_session $channel
            error "the bracket's [expr {$expected ? "early" : "late"}] end at [format %.4g $setup] s [expr {$expected ? "fails" : "passes"}]"
        }
    }
    set current $bracket
    for {set count 0} {$count < $steps} {incr count} {
        set setup [middle $current]
        set verdict [judge [transient $channel $folder [incr index] $setup $vdd $stop] $vdd $clock $end $switching]
        lappend records [list $index $setup step $verdict]
        set current [narrow $current [dict get $verdict pass]]
    }
    close_session $channel
    set finished [clock milliseconds]
    set lines [list [list figures [dict create commit [dfa::commit {benches characterise cells/ilde_dfa_1}] switching $switching reference $reference end $end \
        bracket $current setup [lindex $current 1] transients [llength $records] \
        load [expr {($loaded - $begun) / 1000.0}] total [expr {($finished - $begun) / 1000.0}]]]]
    foreach record $records { lappend lines [list record $record] }
    char::write_file [file join $folder results.tcl] [join [concat [list "# written by benches/dfa_setup.tcl from $folder"] $lines] \n]\n
}

# cost

# transient runs of the whole set at all corners, at the measured runs a search
proc dfa_setup::projection {runs} {
    variable kinds
    variable rail_count
    variable table_points
    variable widths
    variable corner_count
    set searches [expr {[llength $kinds] * $rail_count * $table_points + $widths}]
    set corner [expr {$searches * $runs}]
    return [dict create searches $searches corner $corner total [expr {$corner * $corner_count}]]
}

proc dfa_setup::stored {} {
    variable folder
    set path [file join $folder results.tcl]
    set figures ""
    set records {}
    set number 0
    foreach line [split [library::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 2 || [lindex $line 0] ni {figures record}} {
            error "$path:$number: not a figures or record line"
        }
        if {[lindex $line 0] eq "figures"} { set figures [lindex $line 1] } else { lappend records [lindex $line 1] }
    }
    if {$figures eq ""} { error "$path: no figures line" }
    if {[llength $records] != [dict get $figures transients]} {
        error "$path: [llength $records] records, not [dict get $figures transients]"
    }
    return [dict create figures $figures records $records]
}

proc dfa_setup::report {} {
    variable report
    variable corner
    variable rail
    variable code
    variable output
    variable other
    variable steps
    variable pushout
    variable settled
    variable kinds
    variable rail_count
    variable table_points
    variable widths
    variable corner_count
    variable budget
    set stored [stored]
    set figures [dict get $stored figures]
    set runs [dict get $figures transients]
    set running [expr {[dict get $figures total] - [dict get $figures load]}]
    set each [expr {$running / $runs}]
    set projected [projection $runs]
    set ps [list apply {{seconds} { format %.1f [expr {$seconds * 1e12}] }}]

    set lines [list "<!-- generated by benches/dfa_setup.tcl from build/dfa_setup/; do not edit -->" \
        "# Setup bisection of ilde_dfa_1" ""]
    lappend lines "The figures were made by `tclsh benches/dfa_setup.tcl` on commit [dict get $figures commit], on the schematic cells/ilde_dfa_1/ilde_dfa_1.cdl at $corner, in one ngspice session that Tcl drives through a pipe, so the kit's models load once. $rail rises with the other rails of vector [dfa::vector_name $code] (A B CIN) already at their levels, and CLK rises at a fixed time. The setup is the time from $rail's 50% point to CLK's, positive when $rail comes first. Every edge is a ramp of [format %.1f [expr {[lindex $library::transitions 2] * 1e3}]] ps from 20% to 80%, every output carries [format %.2f [expr {[dfa::load] * 1e15}]] fF, and the time step is the characteriser's for that point."
    lappend lines "" "A reference run with $rail [format %g [expr {[lindex [dict get $stored records] 0 1] * 1e9}]] ns early gives the time from CLK's 50% point to $output at [expr {round(100 * $settled)}]% of the supply, [{*}$ps [dict get $figures reference]] ps. Evaluation is taken to end [expr {round(100 * $pushout)}]% later, [{*}$ps [dict get $figures end]] ps after CLK. A run passes when $output is within [expr {round(100 * (1 - $settled))}]% of the supply at that time and $other stays below the output inverter's switching point ([format %.3f [dict get $figures switching]] V, from the sizing bench) until then. The bisection starts from a bracket whose ends are checked, and takes $steps steps."
    lappend lines ""
    set rows {}
    foreach record [dict get $stored records] {
        lassign $record index setup kind verdict
        lappend rows [list $index $kind [{*}$ps $setup] [expr {[dict get $verdict pass] ? "pass" : "fail"}] \
            [format %.3f [dict get $verdict level]] [format %.3f [dict get $verdict peak]]]
    }
    lappend lines {*}[dfa::table [list run kind "setup (ps)" verdict "$output at the end (V)" "$other peak (V)"] $rows]
    lassign [dict get $figures bracket] late early
    lappend lines "" "The setup of $rail rising is [{*}$ps $early] ps, within [{*}$ps [expr {$early - $late}]] ps. The bisection took $runs transient runs in [format %.1f [dict get $figures total]] s, of which [format %.1f [dict get $figures load]] s loaded the models, so a run cost [format %.2f $each] s."
    lappend lines "" "## Cost of the constraints" ""
    lappend lines "The set that ilde_dfa_1 needs at each corner is setup of each data rail's rise and fall and hold of its fall against CLK rising, and hold of its rise against CLK falling, each a 3 x 3 table for each of the $rail_count rails, with CLK's least high and low widths. At $runs runs a search this comes to the counts below, taking every search to cost what the measured one did and one side state a table."
    lappend lines ""
    set corner_runs [dict get $projected corner]
    set rows [list \
        [list "searches a corner" [dict get $projected searches] "[llength $kinds] kinds x $rail_count rails x $table_points points + $widths widths"] \
        [list "transient runs a corner" $corner_runs "[format %.0f [expr {100.0 * $corner_runs / $budget}]]% of the $budget a cell and corner"] \
        [list "transient runs, $corner_count corners" [dict get $projected total] "[format %.1f [expr {[dict get $projected total] * $each / 60.0}]] min on one core, [format %.1f [expr {[dict get $projected total] * $each / 120.0}]] min on two, at $corner's cost a run"]]
    lappend lines {*}[dfa::table {figure count note} $rows]
    char::write_file $report [join $lines \n]\n
}

proc dfa_setup::main {arguments} {
    set usage "usage: dfa_setup.tcl \[run | report\]"
    switch -- [lindex $arguments 0] {
        "" {
            if {[llength $arguments] != 0} { error $usage }
            run
            report
        }
        run - report {
            if {[llength $arguments] != 1} { error $usage }
            [lindex $arguments 0]
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dfa_setup::main $argv} message]} {
        puts stderr "dfa_setup.tcl: $message"
        exit 1
    }
}
