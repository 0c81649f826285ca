# Procedures shared by the ilde_dfa_1 benches: the schematic and its variants,
# the probe deck that reads switching points and the keeper contest, and the
# clocked cycle deck.

source [file join [file dirname [file dirname [file normalize [info script]]]] characterise char.tcl]

namespace eval dfa {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell ilde_dfa_1
    variable schematic [file join $root cells ilde_dfa_1 ilde_dfa_1.cdl]
    variable rails {A A_N B B_N CIN CIN_N}
    variable outputs {SUM SUM_N COUT COUT_N}
    # the dynamic node behind each output, as the schematic names it
    variable nodes {SUM sum_node SUM_N sum_n_node COUT cout_node COUT_N cout_n_node}
    # grid point (2, 2): 53 ps and 3.4 fF, where the kit quotes its adders
    variable point {2 2}
    variable sweep_step 0.005
    variable gmins {1e-12 1e-15}

    # clocked cycles, in s from the start of each cycle: the rails rise in
    # precharge, CLK rises at half the period and falls at its end, and the
    # rails fall in the next precharge, so both rails of a pair are low
    # between vectors as in a row
    variable period 4e-9
    variable rail_rise 0.6e-9
    variable rail_fall 0.3e-9
    variable margin 0.1e-9
    variable step 1e-12
    # cycle 0 warms up with the last vector, and the trailing cycle repeats
    # the first, so cycles 1 to 8 are one period of a repeating sequence
    variable sequence {7 0 1 2 3 4 5 6 7 0}

    # CLK-high leakage is read after evaluation, because an operating point
    # of the held nodes can land on the keeper loop's metastable point. The
    # supply current is integrated over the third and the fourth quarter of
    # the hold, and the two must agree within hold_settle. A bench may set a
    # longer hold; the largest time step is a 2000th of it
    variable hold_time 200e-9
    variable hold_settle 0.05
}

# logic

proc dfa::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 7} {
        error "'$code' is not a vector code from 0 to 7"
    }
    return [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
}

proc dfa::vector_name {code} {
    return [join [bits $code] ""]
}

# rail levels of a vector, A as the most significant bit
proc dfa::levels {code} {
    lassign [bits $code] a b c
    return [dict create A $a A_N [expr {!$a}] B $b B_N [expr {!$b}] CIN $c CIN_N [expr {!$c}]]
}

# 1 for each output that rises in the vector's evaluation
proc dfa::rises {code} {
    lassign [bits $code] a b c
    set sum [expr {$a ^ $b ^ $c}]
    set carry [expr {($a & $b) | ($a & $c) | ($b & $c)}]
    return [dict create SUM $sum SUM_N [expr {!$sum}] COUT $carry COUT_N [expr {!$carry}]]
}

proc dfa::node_of {output} {
    variable nodes
    if {![dict exists $nodes $output]} { error "$output is not an output of the cell" }
    return [dict get $nodes $output]
}

proc dfa::description {} {
    variable cell
    variable rails
    variable outputs
    set pins [dict create]
    foreach pin [concat $rails CLK] { dict set pins $pin {input 0} }
    foreach pin $outputs { dict set pins $pin {output 0} }
    return [dict create cell $cell class core pins $pins \
        supplies {VPWR power VGND ground VPB nwell VNB pwell} functions {}]
}

# schematic

# the cell's subcircuit: {ports {PORT ...} instances {{name d g s b model w l} ...}}
proc dfa::read_schematic {path} {
    variable cell
    set ports ""
    set instances {}
    set inside 0
    set number 0
    foreach line [split [library::read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {$fields eq "" || [string index [lindex $fields 0] 0] eq "*"} { continue }
        set keyword [string tolower [lindex $fields 0]]
        if {$inside == 0} {
            if {$keyword eq ".subckt" && [lindex $fields 1] eq $cell} {
                set ports [lrange $fields 2 end]
                set inside 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 2
            break
        }
        if {![string match x* $keyword] || [llength $fields] < 6} {
            error "$path:$number: not a device line: $line"
        }
        lassign $fields name d g s b model
        set instance [dict create name $name d $d g $g s $s b $b model $model]
        foreach field [lrange $fields 6 end] {
            if {![regexp -nocase {^(w|l)=(.+)$} $field - key value] || ![string is double -strict $value] || $value <= 0} {
                error "$path:$number: $name has '$field'"
            }
            dict set instance [string tolower $key] $value
        }
        if {![dict exists $instance w] || ![dict exists $instance l]} {
            error "$path:$number: $name lacks w or l"
        }
        lappend instances $instance
    }
    if {$inside == 0} { error "$path: no subcircuit $cell" }
    if {$inside == 1} { error "$path: subcircuit $cell has no .ENDS" }
    if {$instances eq ""} { error "$path: subcircuit $cell holds no device" }
    return [dict create ports $ports instances $instances]
}

proc dfa::kind {model} {
    switch -- $model {
        sky130_fd_pr__nfet_01v8 - sky130_fd_pr__special_nfet_01v8 { return n }
        sky130_fd_pr__pfet_01v8 { return p }
        sky130_fd_pr__pfet_01v8_hvt - sky130_fd_pr__special_pfet_01v8_hvt { return hvt }
    }
    error "$model is not a device of the template"
}

# the part a device plays, from its model and connections
proc dfa::role {instance} {
    variable nodes
    set dynamic [dict values $nodes]
    set d [dict get $instance d]
    set g [dict get $instance g]
    set s [dict get $instance s]
    set on_node [expr {$d in $dynamic || $s in $dynamic}]
    switch -- [kind [dict get $instance model]] {
        n {
            if {$g in $dynamic} { return pulldown }
            if {$g eq "CLK"} { return foot }
            if {$g ni {VPWR VGND}} { return tree }
        }
        p {
            if {$g eq "CLK" && $on_node} { return precharge }
            if {$g in $dynamic} { return pullup }
        }
        hvt {
            if {$on_node} {
                return [expr {"VPWR" in [list $d $s] ? "keeper" : "switch"}]
            }
            if {$g eq "VGND"} { return long }
        }
    }
    error "cannot tell the part that [dict get $instance name] plays"
}

proc dfa::other_end {instance net} {
    if {[dict get $instance d] eq $net} { return [dict get $instance s] }
    if {[dict get $instance s] eq $net} { return [dict get $instance d] }
    error "[dict get $instance name] does not touch $net"
}

# the devices of each node: {OUTPUT {precharge NAME pullup NAME pulldown NAME
# keeper {NAME ...}}}; a node without all of them fails
proc dfa::parts {instances} {
    variable nodes
    set result [dict create]
    dict for {output node} $nodes {
        set found [dict create keeper {}]
        foreach instance $instances {
            set role [role $instance]
            set name [dict get $instance name]
            set touches [expr {$node in [list [dict get $instance d] [dict get $instance s]]}]
            if {$role eq "precharge" && $touches} { dict lappend found precharge $name }
            if {$role in {pullup pulldown} && [dict get $instance g] eq $node} {
                if {$output ni [list [dict get $instance d] [dict get $instance s]]} {
                    error "$name is gated by $node but does not drive $output"
                }
                dict lappend found $role $name
            }
            if {$role eq "keeper" && $touches} {
                if {[dict get $instance g] ne $output} { error "keeper $name of $node is not gated by $output" }
                dict lappend found keeper $name
            }
            if {$role eq "switch" && $touches} {
                if {[dict get $instance g] ne $output} { error "keeper switch $name of $node is not gated by $output" }
                set middle [other_end $instance $node]
                set long {}
                foreach other $instances {
                    if {[role $other] eq "long" && $middle in [list [dict get $other d] [dict get $other s]]} {
                        lappend long [dict get $other name]
                    }
                }
                if {[llength $long] != 1} {
                    error "keeper switch $name of $node has [llength $long] long devices above it, not one"
                }
                dict lappend found keeper $name {*}$long
            }
        }
        foreach role {precharge pullup pulldown} {
            if {![dict exists $found $role] || [llength [dict get $found $role]] != 1} {
                error "$node has [expr {[dict exists $found $role] ? [llength [dict get $found $role]] : 0}] $role devices, not one"
            }
            dict set found $role [lindex [dict get $found $role] 0]
        }
        dict set result $output $found
    }
    return $result
}

# variants

proc dfa::with_length {instances role length} {
    if {![string is double -strict $length] || $length <= 0} { error "'$length' is not a length in um" }
    set count 0
    set result {}
    foreach instance $instances {
        if {[role $instance] eq $role} {
            dict set instance l $length
            incr count
        }
        lappend result $instance
    }
    if {$count == 0} { error "no $role device to set" }
    return $result
}

# each stacked keeper replaced by one device from the node to VPWR
proc dfa::single_keepers {instances width length} {
    set replace [dict create]
    dict for {output found} [parts $instances] {
        set keeper [dict get $found keeper]
        foreach name $keeper { dict set replace $name "" }
        dict set replace [lindex $keeper 0] [dict create name [lindex $keeper 0] d [node_of $output] g $output \
            s VPWR b VPB model sky130_fd_pr__pfet_01v8_hvt w $width l $length]
    }
    return [lmap instance $instances {
        set name [dict get $instance name]
        if {![dict exists $replace $name]} {
            set instance
        } elseif {[dict get $replace $name] eq ""} {
            continue
        } else {
            dict get $replace $name
        }
    }]
}

proc dfa::without_keepers {instances} {
    set result [lsearch -all -inline -not -regexp $instances {model sky130_fd_pr__(special_)?pfet_01v8_hvt\M}]
    if {[llength $result] == [llength $instances]} { error "no keeper to remove" }
    return $result
}

# a schematic in a variant: keeper {stacked L}, {single L} or none; precharge
# L; pullup L. Missing keys keep the schematic's own devices.
proc dfa::variant {instances spec} {
    dict for {key value} $spec {
        switch -- $key {
            keeper {
                lassign $value form length
                switch -- $form {
                    stacked { set instances [with_length $instances long $length] }
                    single { set instances [single_keepers $instances 0.42 $length] }
                    none { set instances [without_keepers $instances] }
                    default { error "unknown keeper form '$form'" }
                }
            }
            precharge - pullup { set instances [with_length $instances $key $value] }
            default { error "unknown variant key '$key'" }
        }
    }
    return $instances
}

proc dfa::subckt {name ports instances} {
    set lines [list ".SUBCKT $name [join $ports]"]
    foreach instance $instances {
        lappend lines "[dict get $instance name] [dict get $instance d] [dict get $instance g] [dict get $instance s]\
            [dict get $instance b] [dict get $instance model] w=[dict get $instance w] l=[dict get $instance l]"
    }
    lappend lines ".ENDS"
    return [join $lines \n]
}

# probes: the node made a port, with either its pull-ups or its tree
# removed. The other nodes lose their keepers, because with CLK high each
# keeper loop has three operating points and the sweep stalls on them.
proc dfa::others_without_keepers {instances node} {
    set dropped {}
    dict for {output found} [parts $instances] {
        if {[node_of $output] ne $node} { lappend dropped {*}[dict get $found keeper] }
    }
    return [lmap instance $instances {
        if {[dict get $instance name] in $dropped} { continue }
        set instance
    }]
}

proc dfa::tree_probe {instances node} {
    set instances [others_without_keepers $instances $node]
    return [component [lmap instance $instances {
        if {[kind [dict get $instance model]] ne "n" && $node in [list [dict get $instance d] [dict get $instance s]]} {
            continue
        }
        set instance
    }] $node]
}

proc dfa::keeper_probe {instances node} {
    set instances [others_without_keepers $instances $node]
    return [component [lmap instance $instances {
        if {[kind [dict get $instance model]] eq "n" && $node in [list [dict get $instance d] [dict get $instance s]]} {
            continue
        }
        set instance
    }] $node]
}

# the devices whose channels connect to node through nets other than the
# supplies, and those that node gates; the rest only slow the sweep
proc dfa::component {instances node} {
    set nets [list $node]
    set kept [dict create]
    set grown 1
    while {$grown} {
        set grown 0
        foreach instance $instances {
            set name [dict get $instance name]
            if {[dict exists $kept $name]} { continue }
            set ends [list [dict get $instance d] [dict get $instance s]]
            if {[dict get $instance g] eq $node || [lindex $ends 0] in $nets || [lindex $ends 1] in $nets} {
                dict set kept $name 1
                set grown 1
                foreach net $ends {
                    if {$net ni {VPWR VGND} && $net ni $nets} { lappend nets $net }
                }
            }
        }
    }
    return [lmap instance $instances {
        if {![dict exists $kept [dict get $instance name]]} { continue }
        set instance
    }]
}

proc dfa::probe_netlist {ports instances origin} {
    variable cell
    variable nodes
    parts $instances
    set blocks [list "* written by benches/dfa.tcl: probes of $origin"]
    dict for {output node} $nodes {
        lappend blocks [subckt ${cell}_tree_$node [concat $ports $node] [tree_probe $instances $node]]
        lappend blocks [subckt ${cell}_keeper_$node [concat $ports $node] [keeper_probe $instances $node]]
    }
    return [join $blocks \n]\n
}

proc dfa::deck_head {title corner netlist} {
    return [list "* $title" ".lib [library::models] [dict get $corner process]" \
        ".include [file normalize $netlist]" ".temp [dict get $corner temp]" ".option reltol=1e-4 method=gear"]
}

proc dfa::pwl {points} {
    return "\[ [join $points] \]"
}

proc dfa::hold_lines {levels vdd} {
    set lines {}
    dict for {pin value} $levels {
        set level [expr {$value ? $vdd : 0}]
        lappend lines "alter @v_[char::node $pin]\[pwl\] = [pwl [list 0 $level 1 $level]]"
    }
    return $lines
}

# probe deck

# the nets of a probe instance: rails and CLK shared, the node and its
# output its own, the other outputs grounded, since nothing inside reaches them
proc dfa::probe_nets {ports tag node output} {
    variable outputs
    set nets {}
    foreach port [concat $ports $node] {
        if {$port in {VPWR VPB}} {
            lappend nets vdd
        } elseif {$port in {VGND VNB}} {
            lappend nets 0
        } elseif {$port eq "CLK"} {
            lappend nets clk
        } elseif {$port eq $node} {
            lappend nets ${tag}_$node
        } elseif {$port eq $output} {
            lappend nets ${tag}_${node}_[char::node $port]
        } elseif {$port in $outputs} {
            lappend nets 0
        } else {
            lappend nets [char::node $port]
        }
    }
    return $nets
}

proc dfa::probe_file {code} {
    return probe_$code.txt
}

proc dfa::probe_vectors {} {
    variable nodes
    set vectors {v(probe)}
    dict for {output node} $nodes {
        lappend vectors "i(v_tree_$node)" "v(tree_${node}_[char::node $output])" "i(v_keeper_$node)"
    }
    return $vectors
}

proc dfa::probe_deck {corner netlist ports} {
    variable cell
    variable rails
    variable nodes
    variable sweep_step
    set vdd [dict get $corner vdd]
    set lines [deck_head "probes of $cell at [dict get $corner name], written by benches/dfa.tcl" $corner $netlist]
    lappend lines "v_vdd vdd 0 $vdd" "v_clk clk 0 $vdd" "v_probe probe 0 0"
    foreach pin $rails {
        lappend lines "v_[char::node $pin] [char::node $pin] 0 pwl(0 0 1 0)"
    }
    dict for {output node} $nodes {
        lappend lines "v_tree_$node probe tree_$node 0"
        lappend lines "x_tree_$node [join [probe_nets $ports tree $node $output]] ${cell}_tree_$node"
        lappend lines "v_keeper_$node probe keeper_$node 0"
        lappend lines "v_low_$node keeper_${node}_[char::node $output] 0 0"
        lappend lines "x_keeper_$node [join [probe_nets $ports keeper $node $output]] ${cell}_keeper_$node"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    for {set code 0} {$code < 8} {incr code} {
        lappend lines "* vector [vector_name $code]" {*}[hold_lines [levels $code] $vdd]
        lappend lines "dc v_probe 0 $vdd $sweep_step" "wrdata [probe_file $code] [join [probe_vectors]]" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the value of ys at x, by linear interpolation over rising xs
proc dfa::interpolate {xs ys x} {
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the sweep from [lindex $xs 0] to [lindex $xs end]"
    }
    set index [lsearch -sorted -real -bisect $xs $x]
    if {$index >= [llength $xs] - 1} { return [lindex $ys end] }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    if {$x1 == $x0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# the input at which an inverter's output crosses its input, the first time
# the output falls through it
proc dfa::switching_point {inputs outputs} {
    set differences [lmap in $inputs out $outputs { expr {$out - $in} }]
    foreach crossing [measure::crossings $inputs $differences 0.0] {
        lassign $crossing at sense
        if {$sense eq "fall"} { return $at }
    }
    error "the output never falls through the input"
}

# each node's switching point, the tree's current at it in every vector that
# discharges the node, the keeper's current at it with the keeper fully on,
# and the tree's leakage at the supply in every vector that holds the node.
# Without keepers only the switching point and the leakage are read.
proc dfa::probe_figures {folder vdd {keepers 1}} {
    variable nodes
    set result [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set sweep($code) [measure::read_wrdata [file join $folder [probe_file $code]] v-sweep]
    }
    dict for {output node} $nodes {
        set volts [measure::vector $sweep(0) v(probe)]
        if {abs([lindex $volts end] - $vdd) > 1e-6 || abs([lindex $volts 0]) > 1e-6} {
            error "[dict get $sweep(0) path]: the sweep runs from [lindex $volts 0] to [lindex $volts end] V, not 0 to $vdd V"
        }
        set switching [switching_point $volts [measure::vector $sweep(0) "v(tree_${node}_[char::node $output])"]]
        set keeper [expr {-[interpolate $volts [measure::vector $sweep(0) "i(v_keeper_$node)"] $switching]}]
        if {$keepers && $keeper <= 0} {
            error "[dict get $sweep(0) path]: the keeper of $node draws [format %.3g $keeper] A from the node at its switching point"
        }
        set trees [dict create]
        set leaks [dict create]
        for {set code 0} {$code < 8} {incr code} {
            set currents [measure::vector $sweep($code) "i(v_tree_$node)"]
            if {[dict get [rises $code] $output]} {
                set current [interpolate [measure::vector $sweep($code) v(probe)] $currents $switching]
                if {$current <= 0} {
                    error "[dict get $sweep($code) path]: the tree of $node sinks [format %.3g $current] A at its switching point"
                }
                dict set trees $code $current
            } else {
                dict set leaks $code [lindex $currents end]
            }
        }
        lassign [least $trees] weakest tree
        dict set result $output [dict create node $node switching $switching trees $trees weakest $weakest \
            tree $tree leaks $leaks]
        if {$keepers} {
            dict set result $output keeper $keeper
            dict set result $output ratio [expr {$tree / $keeper}]
        }
    }
    return $result
}

# the key with the least value; ties go to the first
proc dfa::least {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value < $lowest} {
            set best $key
            set lowest $value
        }
    }
    if {$best eq ""} { error "nothing to choose the least from" }
    return [list $best $lowest]
}

proc dfa::greatest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > $highest} {
            set best $key
            set highest $value
        }
    }
    if {$best eq ""} { error "nothing to choose the greatest from" }
    return [list $best $highest]
}

proc dfa::mean {values} {
    if {[llength $values] == 0} { error "no values to average" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# cycle deck

proc dfa::ramp {} {
    variable point
    return [char::ramp [expr {[lindex $library::transitions [lindex $point 0]] * 1e-9}]]
}

proc dfa::load {} {
    variable point
    return [expr {[lindex $library::loads [lindex $point 1]] * 1e-12}]
}

# times of cycle k: {start clk_rise clk_fall marker}, each edge at its 50% point
proc dfa::cycle_times {k} {
    variable period
    variable margin
    set start [expr {$k * $period}]
    set rise [expr {$start + $period / 2.0}]
    return [dict create start $start rise $rise fall [expr {$start + $period}] marker [expr {$rise - $margin}]]
}

proc dfa::edge_points {points at from to} {
    set half [expr {[ramp] / 2.0}]
    lappend points [expr {$at - $half}] $from [expr {$at + $half}] $to
    return $points
}

# the pwl points of every input over the sequence
proc dfa::cycle_sources {vdd} {
    variable rails
    variable sequence
    variable rail_rise
    variable rail_fall
    set points [dict create CLK {0 0}]
    foreach pin $rails { dict set points $pin {0 0} }
    set k 0
    foreach code $sequence {
        set times [cycle_times $k]
        dict set points CLK [edge_points [dict get $points CLK] [dict get $times rise] 0 $vdd]
        dict set points CLK [edge_points [dict get $points CLK] [dict get $times fall] $vdd 0]
        dict for {pin value} [levels $code] {
            if {!$value} { continue }
            set up [expr {[dict get $times start] + $rail_rise}]
            set down [expr {[dict get $times fall] + $rail_fall}]
            dict set points $pin [edge_points [dict get $points $pin] $up 0 $vdd]
            dict set points $pin [edge_points [dict get $points $pin] $down $vdd 0]
        }
        incr k
    }
    return $points
}

proc dfa::cycle_stop {} {
    variable sequence
    return [expr {[dict get [cycle_times [expr {[llength $sequence] - 1}]] marker] + 0.05e-9}]
}

proc dfa::cycle_vectors {} {
    variable rails
    variable nodes
    set vectors [list v(clk)]
    foreach pin $rails { lappend vectors "v([char::node $pin])" }
    dict for {output node} $nodes {
        lappend vectors "v([char::node $output])" "v(x_cell.$node)"
    }
    lappend vectors i(v_vdd) i(v_clk)
    return $vectors
}

proc dfa::node_echo {} {
    variable nodes
    return [join [lmap node [dict values $nodes] { string cat "\$&v(x_cell." $node ")" }]]
}

proc dfa::cycle_deck {corner netlist} {
    variable cell
    variable nodes
    variable outputs
    variable gmins
    variable step
    variable hold_time
    set vdd [dict get $corner vdd]
    set description [description]
    set lines [char::header $description $netlist $corner]
    lset lines 0 "* $cell clocked at [dict get $corner name], written by benches/dfa.tcl"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"
    foreach output $outputs {
        lappend lines "alter c_[char::node $output] [load]"
    }

    # leakage, CLK low at the operating point and CLK high after evaluation
    set late [expr {$hold_time / 2.0}]
    set middle [expr {$hold_time * 0.75}]
    set rise [expr {1e-9 + [ramp]}]
    foreach gmin $gmins {
        lappend lines "option gmin=$gmin"
        for {set code 0} {$code < 8} {incr code} {
            lappend lines {*}[hold_lines [dict merge [levels $code] {CLK 0}] $vdd]
            lappend lines "op" "echo \"leakage $gmin low $code \$&i(v_vdd) [node_echo]\"" "destroy all"
            lappend lines "alter @v_clk\[pwl\] = [pwl [list 0 0 1e-9 0 $rise $vdd]]"
            # the run ends a step past the hold, so that the reads at its end
            # lie inside the run
            set hold_step [expr {$hold_time / 2000.0}]
            lappend lines "tran 10p [expr {$hold_time + $hold_step}] 0 $hold_step"
            lappend lines "meas tran early integ i(v_vdd) from=$late to=$middle"
            lappend lines "meas tran late integ i(v_vdd) from=$middle to=$hold_time"
            set index 0
            foreach node [dict values $nodes] {
                lappend lines "meas tran node$index find v(x_cell.$node) at=$hold_time"
                incr index
            }
            lappend lines "echo \"leakage $gmin high $code \$&early \$&late \$&node0 \$&node1 \$&node2 \$&node3\"" "destroy all"
        }
    }

    # the clocked sequence
    lappend lines "option gmin=[lindex $gmins 0]"
    dict for {pin points} [cycle_sources $vdd] {
        lappend lines "alter @v_[char::node $pin]\[pwl\] = [pwl $points]"
    }
    lappend lines "tran $step [cycle_stop] 0 $step" "wrdata cycle.txt [join [cycle_vectors]]" "destroy all"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# leakage power in every vector: {GMIN {low {POWER ...} high {POWER ...}}},
# each state checked for precharged or evaluated nodes
proc dfa::read_leakage {log vdd} {
    variable gmins
    variable hold_time
    variable hold_settle
    variable outputs
    set text [char::check_log $log]
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^leakage\M} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields - gmin clock code
        set expected [expr {$clock eq "low" ? 9 : 10}]
        if {[llength $fields] != $expected || $gmin ni $gmins || $clock ni {low high}
                || ![string is integer -strict $code] || $code < 0 || $code > 7
                || [lsearch -not -regexp [lrange $fields 4 end] {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}] >= 0} {
            error "$log:$number: not a leakage line: $line"
        }
        if {[dict exists $found $gmin $clock $code]} {
            error "$log:$number: a second leakage of vector $code with CLK $clock at gmin $gmin"
        }
        if {$clock eq "low"} {
            set power [expr {-[lindex $fields 4] * $vdd}]
            set volts [lrange $fields 5 end]
        } else {
            set span [expr {$hold_time / 4.0}]
            set early [expr {-[lindex $fields 4] / $span * $vdd}]
            set power [expr {-[lindex $fields 5] / $span * $vdd}]
            if {abs($power - $early) > $hold_settle * abs($power)} {
                error "$log:$number: the supply has not settled with CLK high in vector $code ([format %.4g $early] W, then [format %.4g $power] W)"
            }
            set volts [lrange $fields 6 end]
        }
        foreach output $outputs volt $volts {
            set low [expr {$clock eq "high" && [dict get [rises $code] $output]}]
            if {($low && $volt > 0.1 * $vdd) || (!$low && $volt < 0.9 * $vdd)} {
                error "$log:$number: [node_of $output] is at $volt V with CLK $clock in vector $code"
            }
        }
        if {$power <= 0} {
            error "$log:$number: the supply takes power with CLK $clock in vector $code"
        }
        dict set found $gmin $clock $code $power
    }
    set result [dict create]
    foreach gmin $gmins {
        foreach clock {low high} {
            set powers {}
            for {set code 0} {$code < 8} {incr code} {
                if {![dict exists $found $gmin $clock $code]} {
                    error "$log: no leakage of vector $code with CLK $clock at gmin $gmin"
                }
                lappend powers [dict get $found $gmin $clock $code]
            }
            dict set result $gmin $clock $powers
        }
    }
    return $result
}

# crossings of a waveform between two times
proc dfa::crossings_between {waves name level from to} {
    set times [measure::vector $waves time]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [expr {min([llength $times] - 1, [lsearch -sorted -real -bisect $times $to] + 1)}]
    set found {}
    foreach crossing [measure::crossings [lrange $times $first $last] [lrange [measure::vector $waves $name] $first $last] $level] {
        if {[lindex $crossing 0] >= $from && [lindex $crossing 0] <= $to} { lappend found $crossing }
    }
    return $found
}

proc dfa::first_crossing {waves name level sense from to} {
    foreach crossing [crossings_between $waves $name $level $from $to] {
        if {[lindex $crossing 1] eq $sense} { return [lindex $crossing 0] }
    }
    error "[dict get $waves path]: $name does not [expr {$sense eq "rise" ? "rise" : "fall"}] through $level V between [format %.4g $from] and [format %.4g $to] s"
}

proc dfa::extreme {waves name from to which} {
    set times [measure::vector $waves time]
    set first [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
    set last [lsearch -sorted -real -bisect $times $to]
    set values [lrange [measure::vector $waves $name] $first $last]
    if {$values eq ""} { error "[dict get $waves path]: no point of $name between $from and $to s" }
    return [tcl::mathfunc::$which {*}$values]
}

# the figures of every measured cycle: its vector, the delay and transition of
# each output that rises, the delay of its fall in precharge, the energy drawn
# from VPWR over the whole cycle and at CLK while it is high, and the lowest
# level of each node that must hold
proc dfa::cycle_figures {waves vdd} {
    variable sequence
    variable nodes
    set half [expr {0.5 * $vdd}]
    set low [expr {$library::slew_low * $vdd}]
    set high [expr {$library::slew_high * $vdd}]
    set edge [ramp]
    set cycles {}
    for {set k 1} {$k < [llength $sequence] - 1} {incr k} {
        set code [lindex $sequence $k]
        set times [cycle_times $k]
        set next [cycle_times [expr {$k + 1}]]
        set from [dict get $times marker]
        set to [dict get $next marker]
        set fall_from [expr {[dict get $times fall] - $edge}]
        set clock_rise [first_crossing $waves v(clk) $half rise $from $fall_from]
        set clock_fall [first_crossing $waves v(clk) $half fall $fall_from $to]
        set arcs [dict create]
        set held [dict create]
        dict for {output node} $nodes {
            set name "v([char::node $output])"
            if {[dict get [rises $code] $output]} {
                set up [first_crossing $waves $name $half rise $clock_rise $clock_fall]
                set transition [expr {[first_crossing $waves $name $high rise $clock_rise $clock_fall]
                    - [first_crossing $waves $name $low rise $clock_rise $clock_fall]}]
                if {[extreme $waves $name [expr {$clock_fall - $edge}] $clock_fall max] < 0.98 * $vdd} {
                    error "[dict get $waves path]: $output does not settle high before CLK falls in cycle $k"
                }
                set down [first_crossing $waves $name $half fall $clock_fall $to]
                dict set arcs $output [dict create delay [expr {$up - $clock_rise}] transition $transition \
                    precharge [expr {$down - $clock_fall}]]
            } else {
                set peak [extreme $waves $name $from $to max]
                if {$peak > 0.1 * $vdd} {
                    error "[dict get $waves path]: $output reaches [format %.3f $peak] V in cycle $k, where it must stay low"
                }
                dict set held $output [extreme $waves "v(x_cell.$node)" $clock_rise $clock_fall min]
            }
            if {[extreme $waves $name [expr {$to - 0.1e-9}] $to max] > 0.02 * $vdd} {
                error "[dict get $waves path]: $output is not low at the end of cycle $k"
            }
        }
        set supply [expr {[measure::charge $waves i(v_vdd) $from $to] * $vdd}]
        set clock [expr {[measure::charge $waves i(v_clk) [expr {$clock_rise - $edge}] [expr {$clock_fall - $edge}]] * $vdd}]
        if {$supply <= 0 || $clock <= 0} {
            error "[dict get $waves path]: cycle $k draws [format %.4g $supply] J from VPWR and [format %.4g $clock] J at CLK"
        }
        lappend cycles [dict create cycle $k code $code arcs $arcs held $held supply $supply clock $clock]
    }
    return $cycles
}

# a folder's results file: one {KEYWORD VALUE} a line after comments
proc dfa::write_results {folder generator lines seconds} {
    set header [list "# written by $generator from $folder" "# [format %.1f $seconds] s" \
        [list commit [commit {benches characterise cells/ilde_dfa_1}]]]
    char::write_file [file join $folder results.tcl] [join [concat $header $lines] \n]\n
}

# the commits that a report's runs were made on, in words
proc dfa::commits {stored} {
    set found {}
    foreach results $stored {
        set commit [dict get $results commit]
        if {$commit ni $found} { lappend found $commit }
    }
    if {[llength $found] == 1} { return "commit [lindex $found 0]" }
    return "commits [join $found {, }]"
}

proc dfa::read_results {path keywords} {
    set text [library::read_text $path]
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line] || [llength $line] != 2 || [lindex $line 0] ni [concat commit $keywords]} {
            error "$path:$number: not a [join [concat commit $keywords] {, }] line"
        }
        if {[dict exists $result [lindex $line 0]]} {
            error "$path:$number: a second [lindex $line 0] line"
        }
        dict set result {*}$line
    }
    foreach keyword [concat commit $keywords] {
        if {![dict exists $result $keyword]} { error "$path: no $keyword line" }
    }
    return $result
}

proc dfa::commit {paths} {
    variable root
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain -- {*}$paths] ne ""} {
        append hash " with [join $paths {, }] changed"
    }
    return $hash
}

proc dfa::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    return $lines
}

# three significant figures without an exponent
proc dfa::significant {value} {
    if {$value == 0} { return 0 }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}
