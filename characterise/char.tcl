set here [file dirname [file normalize [info script]]]
source [file join $here description.tcl]
source [file join $here measure.tcl]
source [file join $here library.tcl]
source [file join $here clocked.tcl]

namespace eval char {
    # the four corner points of the table, as {transition load} indices
    variable corner_points {{0 0} {0 6} {6 0} {6 6}}
    # input edges start here, after the operating point
    variable start 50e-12

    # step control of the library's runs. ngspice takes the charge tolerance
    # of its truncation test as reltol times the larger of a node's charge and
    # chgtol, so chgtol must lie below the few fC on a cell's internal nodes,
    # or the test passes any step and only the largest step limits it.
    variable options {reltol=1e-4 method=gear trtol=1 chgtol=1e-16}
    variable largest_step 100e-12

    # the reference runs keep the deck of commit e1f5c69, whose largest step
    # was set from the load alone, at a fifth of its step
    variable reference_options {reltol=1e-4 method=gear}
    variable reference_share 0.2

    # side states that agree within this share at every search point are
    # swept as one class
    variable class_share 0.001
}

# logic

proc char::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        pin { return [dict get $values [lindex $tree 1]] }
        not { return [expr {![evaluate [lindex $tree 1] $values]}] }
        op {
            lassign $tree - operator terms
            set result [evaluate [lindex $terms 0] $values]
            foreach term [lrange $terms 1 end] {
                set value [evaluate $term $values]
                switch -- $operator {
                    & { set result [expr {$result & $value}] }
                    | { set result [expr {$result | $value}] }
                    ^ { set result [expr {$result ^ $value}] }
                }
            }
            return $result
        }
    }
    error "not an expression tree: $tree"
}

proc char::inputs {description} {
    return [dict keys [dict filter [dict get $description pins] script {name value} {
        expr {[lindex $value 0] eq "input"}
    }]]
}

# every assignment of the inputs other than pin, in binary order with the
# first input as the most significant bit
proc char::side_states {description pin} {
    set others [lsearch -all -inline -not -exact [inputs $description] $pin]
    set states {}
    set count [llength $others]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach name $others {
            dict set state $name [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

# the sense in which each output follows pin in a side state: a dict
# {OUTPUT positive|negative}, leaving out outputs that do not switch
proc char::senses {description pin state} {
    set result [dict create]
    dict for {output tree} [dict get $description functions] {
        set low [evaluate $tree [dict merge $state [list $pin 0]]]
        set high [evaluate $tree [dict merge $state [list $pin 1]]]
        if {$low == $high} { continue }
        dict set result $output [expr {$high ? "positive" : "negative"}]
    }
    return $result
}

proc char::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# the output's edge for an input edge in a sense
proc char::output_edge {sense edge} {
    return [expr {$sense eq "positive" ? $edge : [opposite $edge]}]
}

# netlist and deck

# the cell's subcircuit line: its name and ports, in order
proc char::ports {netlist cell} {
    set text [library::read_text $netlist]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [lindex $fields 1] eq $cell} {
            return [lrange $fields 2 end]
        }
    }
    error "$netlist: no subcircuit $cell"
}

proc char::node {port} {
    return [string tolower $port]
}

# the deck's fixed part: models, netlist, supplies, one source on each input,
# a load on each output and the cell
proc char::header {description netlist corner {settings library}} {
    set cell [dict get $description cell]
    set ports [ports $netlist $cell]
    set pins [dict get $description pins]
    set supplies [dict get $description supplies]
    foreach port $ports {
        if {![dict exists $pins $port] && ![dict exists $supplies $port]} {
            error "$netlist: port $port of $cell is neither a pin nor a supply of its description"
        }
    }
    foreach name [concat [dict keys $pins] [dict keys $supplies]] {
        if {$name ni $ports} {
            error "$netlist: $cell has no port $name, which its description declares"
        }
    }
    set vdd [dict get $corner vdd]
    lappend lines "* [dict get $description cell] at [dict get $corner name], written by characterise/char.tcl"
    lappend lines ".lib [library::models] [dict get $corner process]"
    lappend lines ".include [file normalize $netlist]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option [options $settings]"
    lappend lines "v_vdd vdd 0 $vdd"
    set nodes {}
    foreach port $ports {
        if {[dict exists $supplies $port]} {
            lappend nodes [expr {[dict get $supplies $port] in {power nwell} ? "vdd" : "0"}]
        } else {
            lappend nodes [node $port]
        }
    }
    foreach pin [inputs $description] {
        lappend lines "v_[node $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin [description::outputs $description] {
        lappend lines "c_[node $pin] [node $pin] 0 1f"
    }
    lappend lines "x_cell [join $nodes] $cell"
    return $lines
}

proc char::spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "* written by characterise/char.tcl, so that nothing depends on HOME"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "set num_threads=1"
    close $channel
}

# the time of the input's full swing for a 20% to 80% transition
proc char::ramp {transition} {
    return [expr {$transition / ($library::slew_high - $library::slew_low)}]
}

proc char::options {settings} {
    variable options
    variable reference_options
    switch -- $settings {
        library { return $options }
        reference { return $reference_options }
    }
    error "no step settings named $settings"
}

# simulated time, printing step and largest internal step of a run. The run
# lasts the ramp, then 1.5 ns and 120 ns a pF of load, in which the output
# settles within 2% of its rail at a slow corner and a slow internal node
# stops drawing current; every run measures energy, so the window is kept.
proc char::timing {transition load {settings library}} {
    variable start
    variable largest_step
    variable reference_share
    set ramp [ramp $transition]
    set stop [expr {$start + $ramp + 1.5e-9 + $load * 1.2e5}]
    set step [expr {max(0.5e-12, min(5e-12, $ramp / 20.0))}]
    switch -- $settings {
        library {
            return [list $stop $step $largest_step]
        }
        reference {
            # a twentieth of the output's edge at the typical corner (about
            # 20 ps and 8 ps a fF), as the deck of commit e1f5c69 had it
            set largest [expr {max(0.5e-12, min(20e-12, (20e-12 + $load * 8e3) / 20.0))}]
            set step [expr {min($step, $largest)}]
            return [list $stop [expr {$step * $reference_share}] [expr {$largest * $reference_share}]]
        }
    }
    error "no step settings named $settings"
}

# the control lines of one transient run
proc char::run_lines {description run vdd {settings library}} {
    variable start
    set pin [dict get $run pin]
    set edge [dict get $run edge]
    set transition [expr {[lindex $library::transitions [dict get $run slew]] * 1e-9}]
    set load [expr {[lindex $library::loads [dict get $run load]] * 1e-12}]
    set ramp [ramp $transition]
    lassign [timing $transition $load $settings] stop step largest
    set from [expr {$edge eq "rise" ? 0 : $vdd}]
    set to [expr {$edge eq "rise" ? $vdd : 0}]
    set lines {}
    lappend lines "alter @v_[node $pin]\[pwl\] = \[ 0 $from $start $from [expr {$start + $ramp}] $to \]"
    dict for {name value} [dict get $run state] {
        set level [expr {$value ? $vdd : 0}]
        lappend lines "alter @v_[node $name]\[pwl\] = \[ 0 $level 1 $level \]"
    }
    foreach output [description::outputs $description] {
        lappend lines "alter c_[node $output] $load"
    }
    lappend lines "tran $step $stop 0 $largest"
    set vectors [list "v([node $pin])"]
    foreach output [description::outputs $description] {
        lappend vectors "v([node $output])"
    }
    lappend vectors "i(v_vdd)" "i(v_[node $pin])"
    lappend lines "wrdata [dict get $run file] [join $vectors]"
    lappend lines "destroy all"
    return $lines
}

proc char::write_file {path text} {
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}

# runs ngspice on deck.sp in folder; an error, a missing run file or an
# error line in its log fails
proc char::simulate {folder files} {
    foreach file $files {
        file delete -force [file join $folder $file]
    }
    set log [file join $folder ngspice.log]
    set status [catch {exec sh -c "cd '$folder' && exec ngspice -b deck.sp >ngspice.log 2>&1"} message]
    if {$status} {
        error "ngspice failed in $folder: $message (see $log)"
    }
    check_log $log
    foreach file $files {
        if {![file isfile [file join $folder $file]]} {
            error "ngspice wrote no $file in $folder (see $log)"
        }
    }
}

proc char::check_log {log} {
    set text [library::read_text $log]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*error|\merror:|simulation interrupted|simulation\(s\) aborted|timestep too small|singular matrix|no convergence} $line]} {
            error "$log:$number: $line"
        }
    }
    return $text
}

# runs

proc char::make_run {id pin edge state slew load} {
    return [dict create id $id file [format run_%04d.txt $id] pin $pin edge $edge \
        state $state slew $slew load $load]
}

proc char::search_runs {description pin} {
    variable corner_points
    set runs {}
    set id 0
    foreach edge {rise fall} {
        foreach state [side_states $description $pin] {
            if {[dict size [senses $description $pin $state]] == 0} { continue }
            foreach point $corner_points {
                lassign $point slew load
                lappend runs [make_run [incr id] $pin $edge $state $slew $load]
            }
        }
    }
    return $runs
}

# measures one run: for each output that switches, its sense, delay and
# transition, and the run's internal energy shared among them; and the
# charge that the input source delivered
proc char::measure_run {description folder run vdd} {
    variable start
    set waves [measure::read_wrdata [file join $folder [dict get $run file]]]
    set pin [dict get $run pin]
    set edge [dict get $run edge]
    set load [expr {[lindex $library::loads [dict get $run load]] * 1e-12}]
    set end [lindex [measure::vector $waves time] end]
    set outputs [dict create]
    set rising 0
    dict for {output sense} [senses $description $pin [dict get $run state]] {
        set out_edge [output_edge $sense $edge]
        lassign [measure::edge $waves "v([node $pin])" $edge "v([node $output])" $out_edge $vdd \
            $library::slew_low $library::slew_high] delay transition
        dict set outputs $output [dict create sense $sense edge $out_edge delay $delay transition $transition]
        if {$out_edge eq "rise"} { incr rising }
    }
    # outputs that do not switch must end within 2% of their rail and stay
    # within measure::hold_share of it at every sample; the largest distance
    # of each from its rail is kept with the run
    set values [dict merge [dict get $run state] [list $pin [expr {$edge eq "rise"}]]]
    set held [dict create]
    dict for {output tree} [dict get $description functions] {
        if {[dict exists $outputs $output]} { continue }
        set level [expr {[evaluate $tree $values] ? "rise" : "fall"}]
        measure::settled $waves "v([node $output])" $level $vdd
        dict set held $output [measure::held $waves "v([node $output])" $level $vdd]
    }
    set supply [measure::charge $waves i(v_vdd) $start $end]
    set energy [expr {$supply * $vdd - $rising * $load * $vdd * $vdd}]
    set charge [measure::charge $waves "i(v_[node $pin])" $start $end]
    set share [expr {[dict size $outputs] ? $energy / [dict size $outputs] : 0.0}]
    dict for {output figures} $outputs {
        dict set outputs $output energy $share
    }
    return [dict merge $run [dict create outputs $outputs held $held energy $energy charge $charge]]
}

# copies of a class's representative join the results but not the count
proc char::run_folder {description netlist corner folder runs {settings library} {copies {}}} {
    set begun [clock milliseconds]
    set results [session $folder [header $description $netlist $corner $settings] $runs char::label \
        [list apply {{description settings run vdd} {char::run_lines $description $run $vdd $settings}} $description $settings] \
        [list char::measure_run $description $folder] [dict get $corner vdd]]
    lappend results {*}[copy_results $results $copies]
    set results [lsort -command {apply {{a b} {
        expr {[dict get $a id] - [dict get $b id]}
    }}} $results]
    write_results $folder $results [expr {([clock milliseconds] - $begun) / 1000.0}] [llength $runs]
    return $results
}

proc char::label {run} {
    return "[dict get $run pin] [dict get $run edge] [dict get $run state] slew [dict get $run slew] load [dict get $run load]"
}

# one ngspice session over the runs of a folder. label, lines and measure are
# command prefixes: label gives a run's comment line, lines its deck lines and
# measure its figures, the last two called with the run and the supply
proc char::session {folder header runs label lines measure vdd} {
    file mkdir $folder
    spiceinit $folder
    set deck $header
    lappend deck ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    set files {}
    foreach run $runs {
        lappend deck "* run [dict get $run id]: [{*}$label $run]"
        lappend deck {*}[{*}$lines $run $vdd]
        lappend files [dict get $run file]
    }
    lappend deck ".endc" ".end"
    write_file [file join $folder deck.sp] [join $deck \n]\n
    simulate $folder $files
    set results [lmap run $runs { {*}$measure $run $vdd }]
    # the waveforms are large and measured; only the figures stay, unless
    # CHAR_KEEP_WAVES is set to 1 for a look at them
    if {![info exists ::env(CHAR_KEEP_WAVES)] || $::env(CHAR_KEEP_WAVES) ne "1"} {
        foreach file $files {
            file delete [file join $folder $file]
        }
    }
    return $results
}

# the second line counts the runs simulated in the folder, which leaves out
# the copies of a class's representative
proc char::write_results {folder results seconds {count ""}} {
    if {$count eq ""} { set count [llength $results] }
    set lines [list "# written by characterise/char.tcl: one measured run a line" \
        "# $count transient runs in $seconds s"]
    foreach result $results {
        lappend lines [list run $result]
    }
    write_file [file join $folder results.tcl] [join $lines \n]\n
}

proc char::read_results {folder} {
    set path [file join $folder results.tcl]
    set text [library::read_text $path]
    set results {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 2 || [lindex $line 0] ne "run"} {
            error "$path:$number: not a run line"
        }
        lappend results [lindex $line 1]
    }
    if {$results eq ""} {
        error "$path: no runs"
    }
    return $results
}

# the run count and time that a results file gives in its second line
proc char::read_time {folder} {
    set path [file join $folder results.tcl]
    set line [lindex [split [library::read_text $path] \n] 1]
    if {![regexp {^# ([0-9]+) transient runs in ([0-9.]+) s$} $line - count seconds]} {
        error "$path: no line of transient runs and time"
    }
    return [list $count $seconds]
}

# side states

# the arcs of pin: {OUTPUT SENSE OUTPUT_EDGE} for every output edge that some
# side state makes
proc char::arcs {description pin} {
    set arcs {}
    foreach state [side_states $description $pin] {
        dict for {output sense} [senses $description $pin $state] {
            foreach out_edge {rise fall} {
                set arc [list $output $sense $out_edge]
                if {$arc ni $arcs} { lappend arcs $arc }
            }
        }
    }
    return $arcs
}

# the figures of an arc, each of which takes at every grid point the largest
# value over the side states swept
namespace eval char {
    variable figures {delay transition energy}
}

# the side states to sweep for each arc, from the search runs. An arc has no
# when, so its tables must cover every side state that sensitises it: at each
# grid point each figure takes the largest value over the states swept, the
# delay of the slowest state, the transition of the state with the slowest
# edge and the energy of the state that draws the most. A state is swept when
# it gives the largest delay, transition or energy at any of the four corner
# points; ties go to the state met first. The states are listed in the order
# in which the search met them. Returns {ARC {edge INPUT_EDGE states {STATE
# ...} largest {FIGURE {POINT STATE ...} ...}}}, where largest names the state
# that won each figure at each corner point.
proc char::sweep_states {description pin results} {
    variable corner_points
    variable figures
    set chosen [dict create]
    foreach arc [arcs $description $pin] {
        lassign $arc output sense out_edge
        set edge [expr {$sense eq "positive" ? $out_edge : [opposite $out_edge]}]
        # {STATE {POINT {delay D transition T energy E}}}, in the order met
        set found [dict create]
        foreach result $results {
            if {[dict get $result edge] ne $edge} { continue }
            if {![dict exists $result outputs $output]} { continue }
            if {[dict get $result outputs $output sense] ne $sense} { continue }
            set point [list [dict get $result slew] [dict get $result load]]
            if {$point ni $corner_points} { continue }
            set state [dict get $result state]
            if {[dict exists $found $state $point]} {
                error "side state $state of $pin $edge has two runs at corner point $point"
            }
            dict set found $state $point [dict filter [dict get $result outputs $output] key {*}$figures]
        }
        if {[dict size $found] == 0} {
            error "no search run of $pin $edge makes $output $out_edge"
        }
        dict for {state points} $found {
            foreach point $corner_points {
                if {![dict exists $points $point]} {
                    error "side state $state of $pin $edge has [dict size $points] corner points, not [llength $corner_points]"
                }
            }
        }
        set largest [dict create]
        set winners {}
        foreach figure $figures {
            foreach point $corner_points {
                set winner ""
                dict for {state points} $found {
                    set value [dict get $points $point $figure]
                    if {$winner eq "" || $value > $winner_value} {
                        set winner $state
                        set winner_value $value
                    }
                }
                dict set largest $figure $point $winner
                if {$winner ni $winners} { lappend winners $winner }
            }
        }
        # in the order met, not the order won
        set states {}
        foreach state [dict keys $found] {
            if {$state in $winners} { lappend states $state }
        }
        dict set chosen $arc [dict create edge $edge states $states largest $largest]
    }
    return $chosen
}

# the runs of the sweep: every edge and side state that some arc sweeps, at
# every grid point but the four corner points, whose search runs the tables
# take as they are
proc char::sweep_runs {description pin chosen} {
    variable corner_points
    set runs {}
    set done {}
    set id 0
    dict for {arc choice} $chosen {
        foreach state [dict get $choice states] {
            set key [list [dict get $choice edge] $state]
            if {$key in $done} { continue }
            lappend done $key
            for {set slew 0} {$slew < [llength $library::transitions]} {incr slew} {
                for {set load 0} {$load < [llength $library::loads]} {incr load} {
                    if {[list $slew $load] in $corner_points} { continue }
                    lappend runs [make_run [incr id] $pin [dict get $choice edge] $state $slew $load]
                }
            }
        }
    }
    return $runs
}

# classes of side states

# the figures of each input edge and side state at the search's points:
# {{EDGE STATE} {{SLEW LOAD} OUTPUTS}}
proc char::search_figures {results} {
    set figures [dict create]
    foreach result $results {
        set pair [list [dict get $result edge] [dict get $result state]]
        set point [list [dict get $result slew] [dict get $result load]]
        if {[dict exists $figures $pair $point]} {
            error "two search runs of [dict get $result pin] [join $pair] at point $point"
        }
        dict set figures $pair $point [dict get $result outputs]
    }
    return $figures
}

# whether two states agree within share at every point: the same outputs
# switch in the same senses, and each delay, transition and energy lies
# within share of the larger of the two
proc char::agree {a b share} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return 0 }
    dict for {point outputs} $a {
        set others [dict get $b $point]
        if {[lsort [dict keys $outputs]] ne [lsort [dict keys $others]]} { return 0 }
        dict for {output figures} $outputs {
            set other [dict get $others $output]
            foreach key {sense edge} {
                if {[dict get $figures $key] ne [dict get $other $key]} { return 0 }
            }
            foreach key {delay transition energy} {
                set x [dict get $figures $key]
                set y [dict get $other $key]
                if {abs($x - $y) > $share * max(abs($x), abs($y))} { return 0 }
            }
        }
    }
    return 1
}

# Side states of one input edge whose figures agree within share at every
# point of the search form a class, which is swept through its member with
# the largest delays there (summed over outputs and points; ties go to the
# state met first). A state joins the first class all of whose members it
# agrees with. Returns {{EDGE STATE} {EDGE REPRESENTATIVE}} for every state
# of the search.
proc char::classes {results share} {
    variable corner_points
    set figures [search_figures $results]
    set classes {}
    dict for {pair points} $figures {
        foreach point $corner_points {
            if {![dict exists $points $point]} {
                error "side state [lindex $pair 1] of [lindex $pair 0] has no search run at point $point"
            }
        }
        set placed 0
        for {set index 0} {$index < [llength $classes]} {incr index} {
            set members [lindex $classes $index]
            if {[lindex $members 0 0] ne [lindex $pair 0]} { continue }
            set all 1
            foreach member $members {
                if {![agree [dict get $figures $member] $points $share]} { set all 0; break }
            }
            if {$all} {
                lset classes $index [linsert $members end $pair]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend classes [list $pair] }
    }
    set result [dict create]
    foreach members $classes {
        set best ""
        foreach member $members {
            set total 0.0
            dict for {point outputs} [dict get $figures $member] {
                dict for {output values} $outputs {
                    set total [expr {$total + [dict get $values delay]}]
                }
            }
            if {$best eq "" || $total > $best_total} {
                set best $member
                set best_total $total
            }
        }
        foreach member $members {
            dict set result $member $best
        }
    }
    return $result
}

# the runs that sweep runs through their classes: each run of a member
# becomes a run of its class's representative at the same point, made once.
# Returns {RUNS COPIES}, where each copy {RUN REPRESENTATIVE} names a member's
# run and the pair whose run at its point stands for it.
proc char::through_classes {runs classes} {
    set id 0
    foreach run $runs { set id [expr {max($id, [dict get $run id])}] }
    set made [dict create]
    foreach run $runs {
        set pair [list [dict get $run edge] [dict get $run state]]
        if {![dict exists $classes $pair]} {
            error "side state [dict get $run state] of [dict get $run pin] [dict get $run edge] has no search runs"
        }
        if {[dict get $classes $pair] eq $pair} {
            dict set made [list {*}$pair [dict get $run slew] [dict get $run load]] $run
        }
    }
    set fresh {}
    set copies {}
    foreach run $runs {
        set pair [list [dict get $run edge] [dict get $run state]]
        set representative [dict get $classes $pair]
        if {$representative eq $pair} {
            lappend fresh $run
            continue
        }
        set key [list {*}$representative [dict get $run slew] [dict get $run load]]
        if {![dict exists $made $key]} {
            set stand [make_run [incr id] [dict get $run pin] [lindex $representative 0] [lindex $representative 1] \
                [dict get $run slew] [dict get $run load]]
            dict set made $key $stand
            lappend fresh $stand
        }
        lappend copies [list $run $representative]
    }
    return [list $fresh $copies]
}

# the measured results of copies, each the result of its representative at
# its point under the member's own id, file and state
proc char::copy_results {results copies} {
    set found [dict create]
    foreach result $results {
        dict set found [list [dict get $result edge] [dict get $result state] [dict get $result slew] [dict get $result load]] $result
    }
    set copied {}
    foreach copy $copies {
        lassign $copy run representative
        set key [list {*}$representative [dict get $run slew] [dict get $run load]]
        if {![dict exists $found $key]} {
            error "no run of [join $representative] at point [lrange $key 2 3] to stand for [dict get $run state]"
        }
        lappend copied [dict merge [dict get $found $key] [dict create id [dict get $run id] file [dict get $run file] \
            state [dict get $run state] through [lindex $representative 1]]]
    }
    return $copied
}

# leakage

proc char::leakage_folder {description netlist corner folder} {
    file mkdir $folder
    spiceinit $folder
    set vdd [dict get $corner vdd]
    set pins [inputs $description]
    set lines [header $description $netlist $corner]
    lappend lines ".control"
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set bit [expr {$count - 1}]
        set state {}
        foreach pin $pins {
            set value [expr {($code >> $bit) & 1}]
            incr bit -1
            lappend state $pin $value
            set level [expr {$value ? $vdd : 0}]
            lappend lines "alter @v_[node $pin]\[pwl\] = \[ 0 $level 1 $level \]"
        }
        lappend lines "op" "echo \"leakage $code \$&i(v_vdd)\""
    }
    lappend lines ".endc" ".end"
    write_file [file join $folder deck.sp] [join $lines \n]\n
    simulate $folder {}
    set results [read_leakage [file join $folder ngspice.log] $pins $vdd]
    set lines [list "# written by characterise/char.tcl: leakage power in W of each input state"]
    foreach result $results {
        lappend lines [list state [dict get $result state] [dict get $result power]]
    }
    write_file [file join $folder results.tcl] [join $lines \n]\n
    return $results
}

# the leakage power of each input state, in W, from the log of the leakage
# deck: {{state {PIN VALUE ...} power WATTS} ...} in binary order
proc char::read_leakage {log pins vdd} {
    set text [check_log $log]
    set count [llength $pins]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^leakage\M} $line]} { continue }
        if {![regexp {^leakage (0|[1-9][0-9]*) (\S+)\s*$} $line - code current] || $code >= (1 << $count)} {
            error "$log:$number: cannot read '$line'"
        }
        if {![string is double -strict $current] || [string match -nocase *nan* $current]
                || [string match -nocase *inf* $current]} {
            error "$log:$number: leakage of state $code is '$current'"
        }
        if {[dict exists $found $code]} {
            error "$log:$number: a second leakage of state $code"
        }
        dict set found $code [expr {-$current * $vdd}]
    }
    set results {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        if {![dict exists $found $code]} {
            error "$log: no leakage of state $code"
        }
        set bit [expr {$count - 1}]
        set state {}
        foreach pin $pins {
            lappend state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend results [dict create state $state power [dict get $found $code]]
    }
    return $results
}

# command line

proc char::main {arguments} {
    set usage "usage: char.tcl search|sweep DESCRIPTION NETLIST CORNER PIN ROOT\n       char.tcl leakage|clock DESCRIPTION NETLIST CORNER ROOT"
    set command [lindex $arguments 0]
    switch -- $command {
        search - sweep {
            if {[llength $arguments] != 6} { error $usage }
            lassign $arguments - path netlist corner_name pin root
        }
        leakage - clock {
            if {[llength $arguments] != 5} { error $usage }
            lassign $arguments - path netlist corner_name root
        }
        default { error $usage }
    }
    set description [description::read $path]
    set corner [library::corner $corner_name]
    if {$command eq "leakage"} {
        leakage_folder $description $netlist $corner [file join $root leakage]
        return
    }
    if {$command eq "clock"} {
        if {![description::dynamic $description]} {
            error "[dict get $description cell] is static and has no clock arcs"
        }
        set folder [file join $root clock]
        set tables [clocked::run_folder $description $netlist $corner $folder]
        set cell [dict get $description cell]
        lassign [read_time $folder] count seconds
        puts "time: characterise $cell clock arcs $corner_name $count transients [format %.0f $seconds] s"
        puts [join [clocked::corner_lines $cell $corner_name $tables] \n]
        return
    }
    if {$pin ni [inputs $description]} {
        error "$pin is not an input of [dict get $description cell]"
    }
    set search [file join $root $pin.search]
    if {$command eq "search"} {
        set runs [search_runs $description $pin]
        if {$runs eq ""} { error "$pin switches no output of [dict get $description cell]" }
        run_folder $description $netlist $corner $search $runs
    } else {
        variable class_share
        set measured [read_results $search]
        set chosen [sweep_states $description $pin $measured]
        lassign [through_classes [sweep_runs $description $pin $chosen] [classes $measured $class_share]] runs copies
        run_folder $description $netlist $corner [file join $root $pin.sweep] $runs library $copies
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char.tcl: $message"
        exit 1
    }
}
