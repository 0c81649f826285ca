namespace eval clocked {
    variable figures {delay transition energy}
}

# vectors

# one rail of each legal pair high, the first pair's first rail the most
# significant bit
proc clocked::vectors {description} {
    set pairs [dict get $description legal]
    if {$pairs eq ""} {
        error "[dict get $description cell] has no legal pairs"
    }
    set count [llength $pairs]
    set vectors {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector [dict create]
        set bit [expr {$count - 1}]
        foreach pair $pairs {
            set value [expr {($code >> $bit) & 1}]
            dict set vector [lindex $pair 0] $value
            dict set vector [lindex $pair 1] [expr {!$value}]
            incr bit -1
        }
        lappend vectors $vector
    }
    return $vectors
}

# outputs whose trees conduct
proc clocked::evaluates {description vector} {
    set result [dict create]
    dict for {output tree} [dict get $description functions] {
        dict set result $output [char::evaluate $tree $vector]
    }
    return $result
}

# runs

# evaluation and precharge each take the window of a static run
proc clocked::make_run {id code vector slew load} {
    set transition [expr {[lindex $library::transitions $slew] * 1e-9}]
    set capacitance [expr {[lindex $library::loads $load] * 1e-12}]
    lassign [char::timing $transition $capacitance] stop step largest
    set window [expr {$stop - $char::start}]
    set fall [expr {$char::start + $window}]
    return [dict create id $id file [format run_%04d.txt $id] code $code vector $vector \
        slew $slew load $load fall $fall stop [expr {$fall + $window}] step $step largest $largest]
}

proc clocked::runs {description} {
    set runs {}
    set id 0
    set code 0
    foreach vector [vectors $description] {
        for {set slew 0} {$slew < [llength $library::transitions]} {incr slew} {
            for {set load 0} {$load < [llength $library::loads]} {incr load} {
                lappend runs [make_run [incr id] $code $vector $slew $load]
            }
        }
        incr code
    }
    return $runs
}

proc clocked::run_lines {description run vdd} {
    set clock [char::node [dict get $description precharge]]
    set ramp [char::ramp [expr {[lindex $library::transitions [dict get $run slew]] * 1e-9}]]
    set start $char::start
    set fall [dict get $run fall]
    set lines {}
    lappend lines "alter @v_$clock\[pwl\] = \[ 0 0 $start 0 [expr {$start + $ramp}] $vdd $fall $vdd [expr {$fall + $ramp}] 0 \]"
    dict for {rail value} [dict get $run vector] {
        set level [expr {$value ? $vdd : 0}]
        lappend lines "alter @v_[char::node $rail]\[pwl\] = \[ 0 $level 1 $level \]"
    }
    set load [expr {[lindex $library::loads [dict get $run load]] * 1e-12}]
    set vectors [list "v($clock)"]
    foreach output [description::outputs $description] {
        lappend lines "alter c_[char::node $output] $load"
        lappend vectors "v([char::node $output])"
    }
    lappend vectors "i(v_vdd)" "i(v_$clock)"
    lappend lines "tran [dict get $run step] [dict get $run stop] 0 [dict get $run largest]"
    lappend lines "wrdata [dict get $run file] [join $vectors]"
    lappend lines "destroy all"
    return $lines
}

# measurement

# the samples of a waveform from one time to another, both included. wrdata
# prints ten digits, so a sample within a billionth of either end counts.
proc clocked::window {waves from to} {
    set times [measure::vector $waves time]
    set low [expr {$from - 1e-9 * abs($from)}]
    set first [lsearch -sorted -real -bisect $times $low]
    if {$first < 0 || [lindex $times $first] < $low} { incr first }
    set last [lsearch -sorted -real -bisect $times [expr {$to + 1e-9 * abs($to)}]]
    if {$last - $first < 1} {
        error "[dict get $waves path]: fewer than two samples from $from to $to s"
    }
    set data [dict create]
    foreach name [dict get $waves names] {
        dict set data $name [lrange [measure::vector $waves $name] $first $last]
    }
    return [dict replace $waves data $data]
}

# one run, each edge on its own window
proc clocked::measure_run {description folder run vdd} {
    set waves [measure::read_wrdata [file join $folder [dict get $run file]]]
    set clock "v([char::node [dict get $description precharge]])"
    set current "i(v_[char::node [dict get $description precharge]])"
    set load [expr {[lindex $library::loads [dict get $run load]] * 1e-12}]
    set start $char::start
    set fall [dict get $run fall]
    set end [lindex [measure::vector $waves time] end]
    if {$end < [dict get $run stop] * (1 - 1e-9)} {
        error "[dict get $waves path]: ends at $end s, short of [dict get $run stop] s"
    }
    set evaluation [window $waves 0 $fall]
    set precharge [window $waves $fall $end]

    set outputs [dict create]
    set held [dict create]
    dict for {output conducts} [evaluates $description [dict get $run vector]] {
        set name "v([char::node $output])"
        if {!$conducts} {
            measure::settled $waves $name fall $vdd
            dict set held $output [measure::held $waves $name fall $vdd]
            continue
        }
        foreach edge {rise fall} part [list $evaluation $precharge] {
            lassign [measure::edge $part $clock $edge $name $edge $vdd $library::slew_low $library::slew_high] delay transition
            dict set outputs $output $edge [dict create delay $delay transition $transition]
        }
    }
    if {[dict size $outputs] == 0} {
        error "[dict get $waves path]: no output evaluates in vector [dict get $run vector]"
    }

    set count [dict size $outputs]
    set rise_energy [expr {[measure::charge $waves i(v_vdd) $start $fall] * $vdd - $count * $load * $vdd * $vdd}]
    set fall_energy [expr {[measure::charge $waves i(v_vdd) $fall $end] * $vdd}]
    foreach output [dict keys $outputs] {
        dict set outputs $output rise energy [expr {$rise_energy / $count}]
        dict set outputs $output fall energy [expr {$fall_energy / $count}]
    }

    # the pin takes charge on its rise and gives it back on its fall
    set pin_rise [expr {[measure::charge $waves $current $start $fall] * $vdd}]
    set pin_fall [expr {-[measure::charge $waves $current $fall $end] * $vdd}]
    foreach edge {rise fall} energy [list $pin_rise $pin_fall] {
        if {$energy <= 0} {
            error "[dict get $waves path]: the clock pin's energy on its $edge is [format %.4g $energy] J"
        }
    }
    return [dict merge $run [dict create outputs $outputs held $held \
        energy [dict create rise $rise_energy fall $fall_energy] pin [dict create rise $pin_rise fall $pin_fall]]]
}

# tables

# every vector must have exactly one run at every grid point
proc clocked::complete {description results} {
    set codes [llength [vectors $description]]
    set seen [dict create]
    foreach result $results {
        set key [list [dict get $result code] [dict get $result slew] [dict get $result load]]
        if {[dict exists $seen $key]} {
            error "vector [lindex $key 0] has two runs at point [lrange $key 1 2]"
        }
        if {[lindex $key 0] < 0 || [lindex $key 0] >= $codes} {
            error "run [dict get $result id] is of vector [lindex $key 0], which the cell does not have"
        }
        dict set seen $key 1
    }
    for {set code 0} {$code < $codes} {incr code} {
        for {set slew 0} {$slew < [llength $library::transitions]} {incr slew} {
            for {set load 0} {$load < [llength $library::loads]} {incr load} {
                if {![dict exists $seen [list $code $slew $load]]} {
                    error "vector $code has no run at point $slew $load"
                }
            }
        }
    }
}

# the largest value of each figure at each point, and its vector; ties go to
# the run met first. Returns {arcs {OUTPUT {EDGE {FIGURE {POINT VALUE}
# winners {FIGURE {POINT CODE}}}}} pin {EDGE {POINT VALUE}}}
proc clocked::largest {results} {
    variable figures
    set arcs [dict create]
    set pin [dict create]
    foreach result $results {
        set point [list [dict get $result slew] [dict get $result load]]
        set code [dict get $result code]
        dict for {output edges} [dict get $result outputs] {
            dict for {edge values} $edges {
                foreach figure $figures {
                    set value [dict get $values $figure]
                    if {![dict exists $arcs $output $edge $figure $point]
                            || $value > [dict get $arcs $output $edge $figure $point]} {
                        dict set arcs $output $edge $figure $point $value
                        dict set arcs $output $edge winners $figure $point $code
                    }
                }
            }
        }
        foreach edge {rise fall} {
            set value [dict get $result pin $edge]
            if {![dict exists $pin $edge $point] || $value > [dict get $pin $edge $point]} {
                dict set pin $edge $point $value
            }
        }
    }
    return [dict create arcs $arcs pin $pin]
}

proc clocked::tables {description results} {
    complete $description $results
    set tables [largest $results]
    foreach output [description::outputs $description] {
        if {![dict exists $tables arcs $output]} {
            error "no vector evaluates $output"
        }
    }
    return [dict replace $tables vectors [llength [vectors $description]]]
}

# rows of transitions, columns of loads
proc clocked::rows {table} {
    set rows {}
    for {set slew 0} {$slew < [llength $library::transitions]} {incr slew} {
        set row {}
        for {set load 0} {$load < [llength $library::loads]} {incr load} {
            if {![dict exists $table [list $slew $load]]} {
                error "table has no entry at point $slew $load"
            }
            lappend row [dict get $table [list $slew $load]]
        }
        lappend rows $row
    }
    return $rows
}

proc clocked::write_tables {folder tables} {
    set lines [list "# written by characterise/char.tcl from the runs in results.tcl: clock arcs in s and J, each entry the largest over the vectors, and the vector that gave it" \
        [list vectors [dict get $tables vectors]]]
    dict for {output edges} [dict get $tables arcs] {
        dict for {edge values} $edges {
            foreach figure $clocked::figures {
                lappend lines [list arc $output $edge $figure [rows [dict get $values $figure]]]
                lappend lines [list vector $output $edge $figure [rows [dict get $values winners $figure]]]
            }
        }
    }
    foreach edge {rise fall} {
        lappend lines [list pin $edge energy [rows [dict get $tables pin $edge]]]
    }
    char::write_file [file join $folder tables.tcl] [join $lines \n]\n
}

# the folder

proc clocked::run_folder {description netlist corner folder} {
    set begun [clock milliseconds]
    set results [char::session $folder [char::header $description $netlist $corner] [runs $description] \
        clocked::label [list clocked::run_lines $description] [list clocked::measure_run $description $folder] \
        [dict get $corner vdd]]
    set tables [tables $description $results]
    char::write_results $folder $results [expr {([clock milliseconds] - $begun) / 1000.0}]
    write_tables $folder $tables
    return $tables
}

proc clocked::label {run} {
    return "vector [dict get $run code] [dict get $run vector] slew [dict get $run slew] load [dict get $run load]"
}

# corner entries in ps and fJ
proc clocked::corner_lines {cell corner tables} {
    set lines {}
    dict for {output edges} [dict get $tables arcs] {
        dict for {edge values} $edges {
            foreach figure $clocked::figures {
                set scale [expr {$figure eq "energy" ? 1e15 : 1e12}]
                set entries [lmap point $char::corner_points {
                    format %.1f [expr {[dict get $values $figure $point] * $scale}]
                }]
                lappend lines "clock: $cell $corner $output $edge $figure [join $entries { }]"
            }
        }
    }
    foreach edge {rise fall} {
        set entries [lmap point $char::corner_points {
            format %.2f [expr {[dict get $tables pin $edge $point] * 1e15}]
        }]
        lappend lines "clock: $cell $corner pin $edge energy [join $entries { }]"
    }
    return $lines
}
