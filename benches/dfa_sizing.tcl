# Sizing of ilde_dfa_1 on its schematic: the committed cell and variants of
# its keepers, precharge and output pull-ups.
#
#   tclsh benches/dfa_sizing.tcl                      every corner and variant, then the report
#   tclsh benches/dfa_sizing.tcl run CORNER [NAME...]  one corner into build/dfa_sizing/CORNER
#   tclsh benches/dfa_sizing.tcl report               reports/dfa_sizing.md from the stored results

source [file join [file dirname [file normalize [info script]]] dfa.tcl]

namespace eval dfa_sizing {
    variable runs [file join $dfa::root build dfa_sizing]
    variable report [file join $dfa::root reports dfa_sizing.md]
    variable corners {tt_025C_1v80 ss_100C_1v80 fs_100C_1v80}
    # NAME {keeper {FORM L} precharge L pullup L}; an empty spec is the
    # committed schematic as it stands
    variable variants {
        schematic {}
        single_1.0_pre_0.15_out_0.15 {keeper {single 1.0} precharge 0.15 pullup 0.15}
        single_1.0_pre_0.15_out_0.18 {keeper {single 1.0} precharge 0.15 pullup 0.18}
        single_0.15_pre_0.15_out_0.18 {keeper {single 0.15} precharge 0.15 pullup 0.18}
        stacked_1.0_pre_0.15_out_0.18 {keeper {stacked 1.0} precharge 0.15 pullup 0.18}
        stacked_0.75_pre_0.15_out_0.18 {keeper {stacked 0.75} precharge 0.15 pullup 0.18}
        stacked_0.5_pre_0.18_out_0.18 {keeper {stacked 0.5} precharge 0.18 pullup 0.18}
    }
    variable kit_delay 0.599e-9
    variable kit_energy 28.71e-15
    variable kit_leakage 37.0e-12
    variable delay_share 0.35
    variable energy_share 3
    variable leakage_share 5
    # a keeper is acceptable when the weakest tree sinks at least this many
    # times the keeper's current at the switching point, at every corner
    variable least_ratio 3
}

# runs

proc dfa_sizing::folder {corner name} {
    variable runs
    return [file join $runs $corner $name]
}

proc dfa_sizing::run_one {corner_name name spec} {
    set begun [clock milliseconds]
    set corner [library::corner $corner_name]
    set vdd [dict get $corner vdd]
    set folder [folder $corner_name $name]
    file mkdir [file join $folder probe] [file join $folder cycle]
    set schematic [dfa::read_schematic $dfa::schematic]
    set instances [dfa::variant [dict get $schematic instances] $spec]
    set ports [dict get $schematic ports]
    set netlist [file join $folder $dfa::cell.cdl]
    char::write_file $netlist "* written by benches/dfa_sizing.tcl: cells/ilde_dfa_1/ilde_dfa_1.cdl as $name\n[dfa::subckt $dfa::cell $ports $instances]\n"
    char::write_file [file join $folder probe probe.cdl] [dfa::probe_netlist $ports $instances $name]

    set probe [file join $folder probe]
    char::spiceinit $probe
    char::write_file [file join $probe deck.sp] [dfa::probe_deck $corner [file join $probe probe.cdl] $ports]
    set files {}
    for {set code 0} {$code < 8} {incr code} { lappend files [dfa::probe_file $code] }
    char::simulate $probe $files
    set probes [dfa::probe_figures $probe $vdd]

    # a keeper that outdrives its tree stops evaluation, so such a variant
    # gets no cycle run
    set ratios [lmap output $dfa::outputs { dict get $probes $output ratio }]
    if {[tcl::mathfunc::min {*}$ratios] < 1} {
        set lines [list [list spec $spec] [list instances $instances] [list probes $probes] [list leakage {}] [list cycles {}]]
        dfa::write_results $folder benches/dfa_sizing.tcl $lines [expr {([clock milliseconds] - $begun) / 1000.0}]
        return
    }

    set cycle [file join $folder cycle]
    char::spiceinit $cycle
    char::write_file [file join $cycle deck.sp] [dfa::cycle_deck $corner $netlist]
    char::simulate $cycle cycle.txt
    set leakage [dfa::read_leakage [file join $cycle ngspice.log] $vdd]
    set cycles [dfa::cycle_figures [measure::read_wrdata [file join $cycle cycle.txt]] $vdd]
    if {![info exists ::env(CHAR_KEEP_WAVES)] || $::env(CHAR_KEEP_WAVES) ne "1"} {
        file delete [file join $cycle cycle.txt]
    }

    set lines [list [list spec $spec] [list instances $instances] [list probes $probes] \
        [list leakage $leakage] [list cycles $cycles]]
    dfa::write_results $folder benches/dfa_sizing.tcl $lines [expr {([clock milliseconds] - $begun) / 1000.0}]
}

proc dfa_sizing::run {corner names} {
    variable variants
    if {$names eq ""} { set names [dict keys $variants] }
    foreach name $names {
        if {![dict exists $variants $name]} { error "no variant $name" }
        run_one $corner $name [dict get $variants $name]
    }
}

# figures

proc dfa_sizing::stored {corner name} {
    return [dfa::read_results [file join [folder $corner $name] results.tcl] {spec instances probes leakage cycles}]
}

# the worst rise of each output over the cycles in which it rises:
# {OUTPUT {delay D code C transition T precharge P}}
proc dfa_sizing::worst_arcs {cycles} {
    set result [dict create]
    foreach output $dfa::outputs {
        set delays [dict create]
        foreach cycle $cycles {
            if {[dict exists $cycle arcs $output]} {
                dict set delays [dict get $cycle code] [dict get $cycle arcs $output delay]
            }
        }
        lassign [dfa::greatest $delays] code delay
        foreach cycle $cycles {
            if {[dict get $cycle code] == $code} { set arc [dict get $cycle arcs $output] }
        }
        set precharge [tcl::mathfunc::max {*}[lmap cycle $cycles {
            if {![dict exists $cycle arcs $output]} { continue }
            dict get $cycle arcs $output precharge
        }]]
        dict set result $output [dict create delay $delay code $code transition [dict get $arc transition] precharge $precharge]
    }
    return $result
}

# the lowest level a holding node reaches in any cycle: {OUTPUT {volts V code C}}
proc dfa_sizing::lowest_held {cycles} {
    set result [dict create]
    foreach output $dfa::outputs {
        set levels [dict create]
        foreach cycle $cycles {
            if {[dict exists $cycle held $output]} {
                dict set levels [dict get $cycle code] [dict get $cycle held $output]
            }
        }
        lassign [dfa::least $levels] code volts
        dict set result $output [dict create volts $volts code $code]
    }
    return $result
}

proc dfa_sizing::summary {stored} {
    set ratios [dict create]
    dict for {output figures} [dict get $stored probes] { dict set ratios $output [dict get $figures ratio] }
    lassign [dfa::least $ratios] ratio_output ratio
    set cycles [dict get $stored cycles]
    if {$cycles eq ""} {
        if {$ratio >= 1} { error "a variant with a tree-to-keeper ratio of [format %.2f $ratio] has no cycles" }
        return [dict create ratio_output $ratio_output ratio $ratio evaluates 0]
    }
    set arcs [worst_arcs $cycles]
    set delays [dict create]
    dict for {output arc} $arcs { dict set delays $output [dict get $arc delay] }
    lassign [dfa::greatest $delays] worst_output worst_delay
    set supply [dfa::mean [lmap cycle $cycles { dict get $cycle supply }]]
    set clock [dfa::mean [lmap cycle $cycles { dict get $cycle clock }]]
    set result [dict create evaluates 1 arcs $arcs worst_output $worst_output worst_delay $worst_delay \
        ratio_output $ratio_output ratio $ratio supply $supply clock $clock energy [expr {$supply + $clock}] \
        held [lowest_held $cycles]]
    dict for {gmin states} [dict get $stored leakage] {
        dict for {clock_level powers} $states {
            dict set result leakage $gmin $clock_level [dfa::mean $powers]
        }
    }
    return $result
}

# the shortest long device whose least ratio reaches least_ratio at every
# corner; candidates {LENGTH {CORNER RATIO ...}}, empty when none does
proc dfa_sizing::keeper_choice {candidates} {
    variable least_ratio
    set chosen ""
    dict for {length ratios} $candidates {
        if {[tcl::mathfunc::min {*}[dict values $ratios]] < $least_ratio} { continue }
        if {$chosen eq "" || $length < $chosen} { set chosen $length }
    }
    return $chosen
}

# the least ratio of every stacked keeper length over the variants that
# have it: {LENGTH {CORNER RATIO}}
proc dfa_sizing::keeper_candidates {stored summaries} {
    variable corners
    variable variants
    set candidates [dict create]
    foreach corner $corners {
        dict for {name spec} $variants {
            set long ""
            foreach instance [dict get $stored $corner $name instances] {
                if {[dfa::role $instance] eq "long"} { set long [dict get $instance l] }
            }
            if {$long eq ""} { continue }
            set ratio [dict get $summaries $corner $name ratio]
            if {![dict exists $candidates $long $corner] || $ratio < [dict get $candidates $long $corner]} {
                dict set candidates $long $corner $ratio
            }
        }
    }
    return $candidates
}

proc dfa_sizing::keeper_section {stored summaries} {
    variable corners
    variable least_ratio
    set candidates [keeper_candidates $stored $summaries]
    set lines [list "## Keeper length" ""]
    lappend lines "The long device of the stacked keeper is the shortest studied length at which the weakest tree still sinks at least $least_ratio times the keeper's current at the switching point, at every corner."
    lappend lines ""
    set rows {}
    foreach length [lsort -real [dict keys $candidates]] {
        set row [list $length]
        foreach corner $corners { lappend row [format %.2f [dict get $candidates $length $corner]] }
        lappend rows $row
    }
    lappend lines {*}[dfa::table [concat {"long device L (um)"} $corners] $rows]
    set chosen [keeper_choice $candidates]
    set committed ""
    foreach instance [dict get $stored [lindex $corners 0] schematic instances] {
        if {[dfa::role $instance] eq "long"} { set committed [dict get $instance l] }
    }
    lappend lines ""
    if {$chosen eq ""} {
        lappend lines "No studied length reaches a ratio of $least_ratio at every corner."
    } elseif {$committed ne "" && $chosen == $committed} {
        lappend lines "The rule gives L = $chosen um, which the committed schematic has."
    } else {
        lappend lines "The rule gives L = $chosen um, but the committed schematic has [expr {$committed eq "" ? "no stacked keeper" : "L = $committed um"}]."
    }
    return $lines
}

# report

proc dfa_sizing::ps {seconds} { return [format %.1f [expr {$seconds * 1e12}]] }
proc dfa_sizing::fj {joules} { return [format %.1f [expr {$joules * 1e15}]] }
proc dfa_sizing::pw {watts} { return [dfa::significant [expr {$watts * 1e12}]] }

# a variant in words, from the devices it was run with
proc dfa_sizing::describe {instances} {
    set lengths [dict create]
    foreach instance $instances {
        set role [dfa::role $instance]
        if {$role in {keeper long precharge pullup}} { dict set lengths $role [dict get $instance l] }
    }
    foreach role {precharge pullup} {
        if {![dict exists $lengths $role]} { error "no $role device among the variant's devices" }
    }
    if {[dict exists $lengths long]} {
        set keeper "stacked keeper L [dict get $lengths long]"
    } elseif {[dict exists $lengths keeper]} {
        set keeper "single keeper L [dict get $lengths keeper]"
    } else {
        error "no keeper among the variant's devices"
    }
    return "$keeper, precharge L [dict get $lengths precharge], pull-up L [dict get $lengths pullup]"
}

proc dfa_sizing::variant_section {stored summaries} {
    variable variants
    variable corners
    set lines [list "## Variants" ""]
    lappend lines "Each variant differs from the committed schematic only in the devices its name gives. The delay is the slowest CLK rise to output rise over the four outputs and eight vectors, the precharge time the slowest CLK fall to output fall, the ratio the least tree-to-keeper ratio over the four nodes, the energy the mean over the eight cycles from VPWR and at CLK, and the leakage the mean of the eight vectors at ngspice's default gmin of 1e-12 S."
    lappend lines ""
    set rows {}
    foreach corner $corners {
        dict for {name spec} $variants {
            set figures [dict get $summaries $corner $name]
            set label [describe [dict get $stored $corner $name instances]]
            if {$name eq "schematic"} { set label "committed: $label" }
            if {![dict get $figures evaluates]} {
                lappend rows [list $corner $label "does not evaluate" - [format %.2f [dict get $figures ratio]] - - - - -]
                continue
            }
            set precharge [tcl::mathfunc::max {*}[lmap {output arc} [dict get $figures arcs] { dict get $arc precharge }]]
            lappend rows [list $corner $label [ps [dict get $figures worst_delay]] [ps $precharge] \
                [format %.2f [dict get $figures ratio]] [fj [dict get $figures supply]] [fj [dict get $figures clock]] \
                [fj [dict get $figures energy]] [pw [dict get $figures leakage 1e-12 low]] [pw [dict get $figures leakage 1e-12 high]]]
        }
    }
    lappend lines {*}[dfa::table {corner variant "CLK to output (ps)" "CLK to precharge (ps)" "least ratio" "VPWR (fJ)" "CLK (fJ)" \
        "energy per cycle (fJ)" "leakage, CLK low (pW)" "leakage, CLK high (pW)"} $rows]
    return $lines
}

proc dfa_sizing::corner_section {corner stored figures} {
    set lines [list "### $corner" ""]
    set rows {}
    dict for {output probe} [dict get $stored probes] {
        set arc [dict get $figures arcs $output]
        set held [dict get $figures held $output]
        lappend rows [list $output [dict get $probe node] [ps [dict get $arc delay]] [dfa::vector_name [dict get $arc code]] \
            [ps [dict get $arc transition]] [ps [dict get $arc precharge]] [format %.3f [dict get $probe switching]] \
            "[format %.1f [expr {[dict get $probe tree] * 1e6}]] ([dfa::vector_name [dict get $probe weakest]])" \
            [format %.2f [expr {[dict get $probe keeper] * 1e6}]] [format %.2f [dict get $probe ratio]] \
            "[format %.3f [dict get $held volts]] ([dfa::vector_name [dict get $held code]])"]
    }
    lappend lines {*}[dfa::table {output node "CLK to output (ps)" "slowest vector" "transition (ps)" \
        "precharge fall (ps)" "switching point (V)" "tree at it (uA)" "keeper at it (uA)" ratio \
        "lowest held node (V)"} $rows]
    lappend lines ""
    set rows {}
    foreach cycle [dict get $stored cycles] {
        lappend rows [list [dfa::vector_name [dict get $cycle code]] [fj [dict get $cycle supply]] [fj [dict get $cycle clock]]]
    }
    lappend rows [list mean [fj [dict get $figures supply]] [fj [dict get $figures clock]]]
    lappend lines {*}[dfa::table {"vector (A B CIN)" "VPWR (fJ)" "CLK (fJ)"} $rows]
    lappend lines ""
    set rows {}
    dict for {gmin states} [dict get $stored leakage] {
        foreach clock_level {low high} {
            set powers [dict get $states $clock_level]
            lappend rows [concat [list "CLK $clock_level, gmin $gmin S"] [lmap power $powers { pw $power }] [list [pw [dfa::mean $powers]]]]
        }
    }
    set header {state}
    for {set code 0} {$code < 8} {incr code} { lappend header [dfa::vector_name $code] }
    lappend header mean
    lappend lines "Leakage in pW for each vector (A B CIN):" "" {*}[dfa::table $header $rows]
    return $lines
}

proc dfa_sizing::target_section {figures} {
    variable kit_delay
    variable kit_energy
    variable kit_leakage
    variable delay_share
    variable energy_share
    variable leakage_share
    set delay [dict get $figures worst_delay]
    set energy [dict get $figures energy]
    set leakage [dict get $figures leakage 1e-12 low]
    set rows [list \
        [list "CLK to output, slowest (ps)" [ps $delay] "at most $delay_share x [ps $kit_delay] = [ps [expr {$delay_share * $kit_delay}]]" \
            [expr {$delay <= $delay_share * $kit_delay ? "met" : "missed"}]] \
        [list "energy per cycle, VPWR and CLK (fJ)" [format %.1f [expr {$energy * 1e15}]] \
            "at most $energy_share x [format %.2f [expr {$kit_energy * 1e15}]] = [format %.1f [expr {$energy_share * $kit_energy * 1e15}]]" \
            [expr {$energy <= $energy_share * $kit_energy ? "met" : "missed"}]] \
        [list "mean leakage, CLK low (pW)" [pw $leakage] "at most $leakage_share x [pw $kit_leakage] = [pw [expr {$leakage_share * $kit_leakage}]]" \
            [expr {$leakage <= $leakage_share * $kit_leakage ? "met" : "missed"}]]]
    return [dfa::table {figure "ilde_dfa_1" target result} $rows]
}

proc dfa_sizing::report {} {
    variable report
    variable corners
    variable variants
    set stored [dict create]
    set summaries [dict create]
    foreach corner $corners {
        dict for {name spec} $variants {
            set results [stored $corner $name]
            dict set stored $corner $name $results
            dict set summaries $corner $name [summary $results]
        }
    }
    set lines [list "<!-- generated by benches/dfa_sizing.tcl from build/dfa_sizing/; do not edit -->" \
        "# Sizing of ilde_dfa_1" ""]
    set all {}
    dict for {corner names} $stored { dict for {name results} $names { lappend all $results } }
    lappend lines "The figures were made by `tclsh benches/dfa_sizing.tcl` on [dfa::commits $all], on the schematic cells/ilde_dfa_1/ilde_dfa_1.cdl and variants of it, in ngspice with the kit's combined models. Every edge is a straight ramp of [format %.1f [expr {[lindex $library::transitions 2] * 1e3}]] ps from 20% to 80% and every output carries [format %.2f [expr {[dfa::load] * 1e15}]] fF."
    lappend lines "" "Each cycle lasts [format %g [expr {$dfa::period * 1e9}]] ns. The rails of the vector rise [format %g [expr {$dfa::rail_rise * 1e9}]] ns into precharge, CLK rises at half the period and falls at its end, and the rails fall [format %g [expr {$dfa::rail_fall * 1e9}]] ns later, so every rail is low between vectors. The eight vectors run in order after a cycle of vector 111, and each cycle's VPWR energy is taken from [format %g [expr {$dfa::margin * 1e12}]] ps before its CLK rise to the same point of the next cycle. CLK energy is the charge that the CLK source delivers from the start of its rise to the start of its fall, times the supply."
    lappend lines "" "The switching point is where the output inverter's output equals its input, on a copy of the cell whose node is driven and whose pull-ups on that node are removed. The tree current is read on the same copy with CLK high, at the switching point, in the vector that sinks least of those that discharge the node. The keeper current is read on a copy without the node's tree, with the node at the switching point and the output held at 0 V, so the keeper is fully on as it is before the output moves."
    lappend lines "" "Leakage is the VPWR and VPB current times the supply in each vector. CLK low is the cell's standing state, because a stopped clock is held low, and the leakage target is judged there. With CLK low it is an operating point. With CLK high it is read [format %g [expr {$dfa::hold_time * 1e9 / 2}]] to [format %g [expr {$dfa::hold_time * 1e9}]] ns after CLK rises, because the held nodes make the operating point ambiguous."
    lappend lines "" {*}[variant_section $stored $summaries]
    lappend lines "" {*}[keeper_section $stored $summaries]
    lappend lines "" "## Committed schematic" ""
    foreach corner $corners {
        lappend lines {*}[corner_section $corner [dict get $stored $corner schematic] [dict get $summaries $corner schematic]] ""
    }
    lappend lines "## Targets at tt_025C_1v80" "" {*}[target_section [dict get $summaries tt_025C_1v80 schematic]]
    char::write_file $report [join $lines \n]\n
}

# command line

proc dfa_sizing::main {arguments} {
    variable corners
    set usage "usage: dfa_sizing.tcl \[run CORNER \[NAME...\] | report\]"
    switch -- [lindex $arguments 0] {
        "" {
            foreach corner $corners { run $corner {} }
            report
        }
        run {
            if {[llength $arguments] < 2} { error $usage }
            run [lindex $arguments 1] [lrange $arguments 2 end]
        }
        report {
            if {[llength $arguments] != 1} { error $usage }
            report
        }
        default { error $usage }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dfa_sizing::main $argv} message]} {
        puts stderr "dfa_sizing.tcl: $message"
        exit 1
    }
}
