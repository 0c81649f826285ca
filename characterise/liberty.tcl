# Liberty from the characteriser's run folders.
#
#   tclsh characterise/liberty.tcl cell DESCRIPTION LEF CORNER ROOT
#   tclsh characterise/liberty.tcl library CORNER OUTPUT ROOT...
#
# cell gathers ROOT/PIN.search, ROOT/PIN.sweep and ROOT/leakage into the
# cell's group, ROOT/cell.lib, and the specify delays of its Verilog model,
# ROOT/specify.tcl. library joins the groups of one corner under the header.

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

# the grid as simulated, not rounded as the table values are
proc liberty::index {values} {
    return "\"[join [lmap value $values { format %.10g $value }] {, }]\""
}

# a 7 x 7 table in Liberty's values() form, rows by input transition
proc liberty::table_lines {name template table scale indent} {
    set pad [string repeat " " $indent]
    lappend lines "$pad$name (\"$template\") \{"
    lappend lines "$pad    index_1([index $library::transitions]);"
    lappend lines "$pad    index_2([index $library::loads]);"
    set rows {}
    foreach row $table {
        lappend rows "\"[join [lmap value $row { number [expr {$value * $scale}] }] {, }]\""
    }
    lappend lines "$pad    values([join $rows ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

# the runs of one side state and input edge as tables of each output's
# delay, transition and energy: {OUTPUT {delay TABLE transition TABLE energy TABLE}}
proc liberty::tables {results edge state where} {
    set rows [llength $library::transitions]
    set columns [llength $library::loads]
    set found [dict create]
    foreach result $results {
        if {[dict get $result edge] ne $edge || [dict get $result state] ne $state} { continue }
        set point [list [dict get $result slew] [dict get $result load]]
        if {[dict exists $found $point]} {
            error "$where: two runs of $edge $state at point $point"
        }
        dict set found $point [dict get $result outputs]
    }
    set tables [dict create]
    for {set slew 0} {$slew < $rows} {incr slew} {
        for {set load 0} {$load < $columns} {incr load} {
            if {![dict exists $found [list $slew $load]]} {
                error "$where: no run of $edge $state at point $slew $load"
            }
            dict for {output figures} [dict get $found [list $slew $load]] {
                foreach figure {delay transition energy} {
                    dict lappend tables $output/$figure [dict get $figures $figure]
                }
            }
        }
    }
    set result [dict create]
    dict for {key values} $tables {
        lassign [split $key /] output figure
        if {[llength $values] != $rows * $columns} {
            error "$where: $output switches at only [llength $values] points of $edge $state"
        }
        set table {}
        for {set slew 0} {$slew < $rows} {incr slew} {
            lappend table [lrange $values [expr {$slew * $columns}] [expr {($slew + 1) * $columns - 1}]]
        }
        dict set result $output $figure $table
    }
    return $result
}

# at each grid point, each figure's largest value over the candidates (the
# tables of one output in each side state swept): the delay of the slowest
# state, the transition of the state with the slowest edge and the energy of
# the state that draws the most, which may be three different states
proc liberty::largest_points {candidates} {
    set result [lindex $candidates 0]
    foreach candidate [lrange $candidates 1 end] {
        foreach figure {delay transition energy} {
            dict set result $figure [maximum [dict get $result $figure] [dict get $candidate $figure]]
        }
    }
    return [dict filter $result key delay transition energy]
}

proc liberty::maximum {a b} {
    return [lmap row_a $a row_b $b { lmap x $row_a y $row_b { expr {max($x, $y)} } }]
}

# the load at which the largest transition of any row reaches the library's
# highest, by interpolation along the load index; the last load if none does
proc liberty::max_capacitance {transition_tables} {
    set limit [expr {$library::max_transition * 1e-9}]
    set result [lindex $library::loads end]
    foreach table $transition_tables {
        foreach row $table {
            set previous_load ""
            foreach load $library::loads value $row {
                if {$value >= $limit} {
                    if {$previous_load eq ""} {
                        set at $load
                    } else {
                        set at [expr {$previous_load + ($limit - $previous_value) * ($load - $previous_load) / ($value - $previous_value)}]
                    }
                    set result [expr {min($result, $at)}]
                    break
                }
                set previous_load $load
                set previous_value $value
            }
        }
    }
    return $result
}

proc liberty::area {lef cell} {
    set text [library::read_text $lef]
    if {![regexp "MACRO $cell\\s.*?\\mSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text - width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "$lef: no SIZE of $cell"
    }
    return [expr {$width * $height}]
}

proc liberty::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# the function in Liberty's syntax, with every operator group in parentheses
proc liberty::function {tree} {
    switch -- [lindex $tree 0] {
        pin { return [lindex $tree 1] }
        not { return "!([function [lindex $tree 1]])" }
        op {
            lassign $tree - operator terms
            set text [join [lmap term $terms { function $term }] $operator]
            return "($text)"
        }
    }
}

proc liberty::cell {path lef corner_name root} {
    set description [description::read $path]
    set corner [library::corner $corner_name]
    set vdd [dict get $corner vdd]
    set cell [dict get $description cell]
    set inputs [char::inputs $description]
    set outputs [description::outputs $description]

    # arcs of every input
    set timing [dict create]
    set power [dict create]
    set capacitance [dict create]
    set transients 0
    set seconds 0.0
    foreach pin $inputs {
        set search [char::read_results [file join $root $pin.search]]
        set sweep [char::read_results [file join $root $pin.sweep]]
        foreach folder [list $pin.search $pin.sweep] {
            lassign [char::read_time [file join $root $folder]] count time
            incr transients $count
            set seconds [expr {$seconds + $time}]
        }
        # the sweep leaves out the four corner points, whose search runs
        # the tables take
        set where "[file join $root $pin.search] and [file join $root $pin.sweep]"
        set runs [concat $search $sweep]
        dict for {arc choice} [char::sweep_states $description $pin $search] {
            lassign $arc output sense out_edge
            set candidates {}
            foreach state [dict get $choice states] {
                set tables [tables $runs [dict get $choice edge] $state $where]
                if {![dict exists $tables $output]} {
                    error "$where: $output does not switch in [dict get $choice edge] $state"
                }
                lappend candidates [dict get $tables $output]
            }
            set figures [largest_points $candidates]
            dict set timing $output $pin $sense $out_edge [dict create \
                delay [dict get $figures delay] transition [dict get $figures transition] \
                states [dict get $choice states]]
            set energy [dict get $figures energy]
            if {[dict exists $power $output $pin $out_edge]} {
                set energy [maximum [dict get $power $output $pin $out_edge] $energy]
            }
            dict set power $output $pin $out_edge $energy
        }

        # charge over swing at the fastest transition and least load, the
        # largest of the side states
        foreach edge {rise fall} {
            set largest ""
            foreach result $search {
                if {[dict get $result edge] ne $edge || [dict get $result slew] != 0 || [dict get $result load] != 0} { continue }
                set value [expr {($edge eq "rise" ? 1 : -1) * [dict get $result charge] / $vdd}]
                if {$largest eq "" || $value > $largest} { set largest $value }
            }
            if {$largest eq ""} {
                error "[file join $root $pin.search]: no $edge run at the first grid point"
            }
            dict set capacitance $pin $edge $largest
        }
    }

    # leakage of every input state
    set leakage {}
    set path_leakage [file join $root leakage results.tcl]
    foreach line [split [library::read_text $path_leakage] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 3 || [lindex $line 0] ne "state"
                || ![string is double -strict [lindex $line 2]]} {
            error "$path_leakage: not a leakage line: $line"
        }
        lappend leakage [lrange $line 1 2]
    }
    if {[llength $leakage] != (1 << [llength $inputs])} {
        error "$path_leakage: [llength $leakage] states where [llength $inputs] inputs make [expr {1 << [llength $inputs]}]"
    }

    # cell group
    set mean 0.0
    foreach entry $leakage { set mean [expr {$mean + [lindex $entry 1]}] }
    set mean [expr {$mean / [llength $leakage]}]
    lappend lines "    cell (\"$cell\") \{"
    lappend lines "        /* [dict get $corner name]: $transients transient runs */"
    lappend lines "        area : [number [area $lef $cell]];"
    lappend lines "        cell_leakage_power : [number [expr {$mean * 1e9}]];"
    foreach entry $leakage {
        lassign $entry state value
        lappend lines "        leakage_power () \{" \
            "            value : [number [expr {$value * 1e9}]];" \
            "            when : \"[when $state]\";" \
            "        \}"
    }
    dict for {supply kind} [dict get $description supplies] {
        set type [dict get {power primary_power ground primary_ground nwell nwell pwell pwell} $kind]
        lappend lines "        pg_pin (\"$supply\") \{" "            pg_type : \"$type\";" \
            "            voltage_name : \"$supply\";"
        if {$kind in {nwell pwell}} {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }
    set power_pin [lindex [dict keys [dict filter [dict get $description supplies] value power]] 0]
    set ground_pin [lindex [dict keys [dict filter [dict get $description supplies] value ground]] 0]
    foreach pin $inputs {
        set rise [dict get $capacitance $pin rise]
        set fall [dict get $capacitance $pin fall]
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [number [expr {0.5 * ($rise + $fall) * 1e12}]];" \
            "            rise_capacitance : [number [expr {$rise * 1e12}]];" \
            "            fall_capacitance : [number [expr {$fall * 1e12}]];" \
            "            max_transition : [number $library::max_transition];" \
            "            related_power_pin : \"$power_pin\";" \
            "            related_ground_pin : \"$ground_pin\";" \
            "        \}"
    }
    set specify [dict create]
    lassign $library::specify_point row column
    foreach output $outputs {
        set transitions {}
        dict for {pin senses} [dict get $timing $output] {
            dict for {sense edges} $senses {
                foreach out_edge {rise fall} {
                    lappend transitions [dict get $edges $out_edge transition]
                }
            }
        }
        lappend lines "        pin (\"$output\") \{" \
            "            direction : \"output\";" \
            "            function : \"[function [dict get $description functions $output]]\";" \
            "            max_capacitance : [number [max_capacitance $transitions]];" \
            "            related_power_pin : \"$power_pin\";" \
            "            related_ground_pin : \"$ground_pin\";"
        dict for {pin edges} [dict get $power $output] {
            lappend lines "            internal_power () \{" "                related_pin : \"$pin\";"
            foreach out_edge {rise fall} {
                lappend lines {*}[table_lines ${out_edge}_power power_outputs_7x7 [dict get $edges $out_edge] 1e12 16]
            }
            lappend lines "            \}"
        }
        dict for {pin senses} [dict get $timing $output] {
            dict for {sense edges} $senses {
                lappend lines "            timing () \{" \
                    "                related_pin : \"$pin\";" \
                    "                timing_sense : \"${sense}_unate\";" \
                    "                timing_type : \"combinational\";"
                foreach out_edge {rise fall} {
                    set states [lmap state [dict get $edges $out_edge states] { when $state }]
                    if {[llength $states] == 1} {
                        set comment "/* side state [lindex $states 0] */"
                    } else {
                        set comment "/* largest figure of each point over side states [join $states {, }] */"
                    }
                    lappend lines "                $comment"
                    lappend lines {*}[table_lines cell_$out_edge delay_7x7 [dict get $edges $out_edge delay] 1e9 16]
                    lappend lines {*}[table_lines ${out_edge}_transition delay_7x7 [dict get $edges $out_edge transition] 1e9 16]
                    set entry [expr {[lindex [dict get $edges $out_edge delay] $row $column] * 1e9}]
                    if {![dict exists $specify $pin $output $out_edge] || $entry > [dict get $specify $pin $output $out_edge]} {
                        dict set specify $pin $output $out_edge $entry
                    }
                }
                lappend lines "            \}"
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"

    char::write_file [file join $root cell.lib] [join $lines \n]\n
    puts "time: characterise $cell $corner_name $transients transients [format %.0f $seconds] s"
    set specify_lines [list "# written by characterise/liberty.tcl: delays in ns at transition [lindex $library::transitions $row] ns and load [lindex $library::loads $column] pF"]
    dict for {pin outputs} $specify {
        dict for {output edges} $outputs {
            lappend specify_lines [list $pin $output [number [dict get $edges rise]] [number [dict get $edges fall]]]
        }
    }
    char::write_file [file join $root specify.tcl] [join $specify_lines \n]\n
}

proc liberty::header {corner} {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set transitions [index $library::transitions]
    set loads [index $library::loads]
    set lines [list \
        "/* generated by characterise/liberty.tcl from ngspice runs on the extracted cells; do not edit */" \
        "library (\"${library::name}__$name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    input_threshold_pct_rise : [number [expr {100 * $library::delay_level}]];" \
        "    input_threshold_pct_fall : [number [expr {100 * $library::delay_level}]];" \
        "    output_threshold_pct_rise : [number [expr {100 * $library::delay_level}]];" \
        "    output_threshold_pct_fall : [number [expr {100 * $library::delay_level}]];" \
        "    slew_lower_threshold_pct_rise : [number [expr {100 * $library::slew_low}]];" \
        "    slew_lower_threshold_pct_fall : [number [expr {100 * $library::slew_low}]];" \
        "    slew_upper_threshold_pct_rise : [number [expr {100 * $library::slew_high}]];" \
        "    slew_upper_threshold_pct_fall : [number [expr {100 * $library::slew_high}]];" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : [number $library::max_transition];" \
        "    default_input_pin_cap : 0;" \
        "    default_output_pin_cap : 0;" \
        "    default_inout_pin_cap : 0;" \
        "    default_fanout_load : 1;" \
        "    default_cell_leakage_power : 0;" \
        "    default_leakage_power_density : 0;" \
        "    nom_process : 1;" \
        "    nom_temperature : [number [dict get $corner temp]];" \
        "    nom_voltage : [number $vdd];" \
        "    voltage_map (\"VPWR\", [number $vdd]);" \
        "    voltage_map (\"VPB\", [number $vdd]);" \
        "    voltage_map (\"VGND\", 0);" \
        "    voltage_map (\"VNB\", 0);" \
        "    default_operating_conditions : \"$name\";" \
        "    operating_conditions (\"$name\") \{" \
        "        process : 1;" \
        "        temperature : [number [dict get $corner temp]];" \
        "        voltage : [number $vdd];" \
        "    \}" \
        "    lu_table_template (\"delay_7x7\") \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1($transitions);" \
        "        index_2($loads);" \
        "    \}" \
        "    power_lut_template (\"power_outputs_7x7\") \{" \
        "        variable_1 : input_transition_time;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1($transitions);" \
        "        index_2($loads);" \
        "    \}"]
    return $lines
}

proc liberty::library {corner_name output roots} {
    set corner [library::corner $corner_name]
    set lines [header $corner]
    foreach root $roots {
        lappend lines [string trimright [library::read_text [file join $root cell.lib]] \n]
    }
    lappend lines "\}"
    char::write_file $output [join $lines \n]\n
}

proc liberty::main {arguments} {
    set usage "usage: liberty.tcl cell DESCRIPTION LEF CORNER ROOT\n       liberty.tcl library CORNER OUTPUT ROOT..."
    switch -- [lindex $arguments 0] {
        cell {
            if {[llength $arguments] != 5} { error $usage }
            cell {*}[lrange $arguments 1 end]
        }
        library {
            if {[llength $arguments] < 4} { error $usage }
            library [lindex $arguments 1] [lindex $arguments 2] [lrange $arguments 3 end]
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "liberty.tcl: $message"
        exit 1
    }
}
