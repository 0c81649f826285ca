namespace eval description {
    variable classes {core welltap spacer}
    variable directions {input output}
    variable kinds {power ground nwell pwell}
}

proc description::fail {where message} {
    error "$where: $message"
}

# returns a dict of cell, class, pins {NAME {direction line}}, supplies {NAME kind},
# functions {PIN tree}, precharge (the clock pin of a dynamic cell, or empty) and
# legal {{RAIL RAIL} ...}, with pins and supplies in the order of the file
proc description::read {path} {
    variable classes
    variable directions
    variable kinds

    if {![file isfile $path]} {
        error "cannot read $path: no such file"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set folder [file tail [file dirname [file normalize $path]]]
    if {[file tail $path] ne "$folder.tcl"} {
        fail $path "a description must be named CELL/CELL.tcl"
    }

    set cell ""
    set class ""
    set pins [dict create]
    set supplies [dict create]
    set functions [dict create]
    set function_lines [dict create]
    set precharge ""
    set legal {}
    set legal_line 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![string is list $line]} { fail $where "unbalanced braces or quotes" }
        set keyword [lindex $line 0]
        set count [llength $line]

        switch -- $keyword {
            cell {
                if {$count != 2} { fail $where "expected: cell NAME" }
                if {$cell ne ""} { fail $where "a second cell line" }
                set cell [lindex $line 1]
                if {![regexp {^[a-z][a-z0-9_]*$} $cell]} { fail $where "$cell is not a cell name" }
                if {$cell ne $folder} { fail $where "cell $cell does not match its folder $folder" }
            }
            class {
                if {$count != 2} { fail $where "expected: class [join $classes |]" }
                if {$class ne ""} { fail $where "a second class line" }
                set class [lindex $line 1]
                if {$class ni $classes} { fail $where "unknown class $class" }
            }
            pin - supply {
                lassign $line - name kind
                set allowed [expr {$keyword eq "pin" ? $directions : $kinds}]
                if {$count != 3} { fail $where "expected: $keyword NAME [join $allowed |]" }
                if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} { fail $where "$name is not a pin name" }
                if {[dict exists $pins $name] || [dict exists $supplies $name]} {
                    fail $where "$name is declared twice"
                }
                if {$kind ni $allowed} { fail $where "unknown $keyword kind $kind" }
                if {$keyword eq "pin"} {
                    dict set pins $name [list $kind $number]
                } else {
                    dict set supplies $name $kind
                }
            }
            function {
                if {$count != 3} { fail $where "expected: function PIN {EXPRESSION}" }
                lassign $line - pin expression
                if {![dict exists $pins $pin]} { fail $where "function of $pin, which is not a declared pin" }
                if {[lindex [dict get $pins $pin] 0] ne "output"} {
                    fail $where "function of $pin, which is not an output"
                }
                if {[dict exists $functions $pin]} { fail $where "a second function of $pin" }
                set inputs [dict keys [dict filter $pins script {name value} {
                    expr {[lindex $value 0] eq "input"}
                }]]
                if {[catch {parse $expression $inputs} tree]} {
                    fail $where "function of $pin {$expression}: $tree"
                }
                dict set functions $pin $tree
                dict set function_lines $pin $number
            }
            precharge {
                if {$count != 2} { fail $where "expected: precharge PIN" }
                if {$precharge ne ""} { fail $where "a second precharge line" }
                set pin [lindex $line 1]
                if {![dict exists $pins $pin]} { fail $where "precharge pin $pin is not a declared pin" }
                if {[lindex [dict get $pins $pin] 0] ne "input"} { fail $where "precharge pin $pin is not an input" }
                set precharge $pin
            }
            legal {
                if {$count < 2} { fail $where "expected: legal {RAIL RAIL} ..." }
                if {$legal_line} { fail $where "a second legal line" }
                set paired {}
                foreach pair [lrange $line 1 end] {
                    if {![string is list $pair] || [llength $pair] != 2} {
                        fail $where "legal pair {$pair} does not name two rails"
                    }
                    if {[lindex $pair 0] eq [lindex $pair 1]} {
                        fail $where "legal pair {$pair} names [lindex $pair 0] twice"
                    }
                    foreach rail $pair {
                        if {![dict exists $pins $rail]} {
                            fail $where "legal pair {$pair} names $rail, which is not a declared pin"
                        }
                        if {[lindex [dict get $pins $rail] 0] ne "input"} {
                            fail $where "legal pair {$pair} names $rail, which is not an input"
                        }
                        if {$rail in $paired} { fail $where "$rail is in two legal pairs" }
                        lappend paired $rail
                    }
                }
                set legal [lrange $line 1 end]
                set legal_line $number
            }
            default {
                fail $where "unknown keyword $keyword"
            }
        }
    }

    if {$cell eq ""} { fail $path "no cell line" }
    if {$class eq ""} { fail $path "no class line" }
    set outputs 0
    dict for {pin value} $pins {
        lassign $value direction number
        if {$direction ne "output"} { continue }
        incr outputs
        if {![dict exists $functions $pin]} { fail $path:$number "output $pin has no function" }
    }
    if {$class eq "core" && $outputs == 0} { fail $path "a core cell without an output" }
    if {$class ne "core" && [dict size $pins] > 0} { fail $path "a $class cell with signal pins" }

    # dynamic cells
    if {$legal_line && $precharge eq ""} {
        fail $path:$legal_line "legal pairs in a cell without a precharge line"
    }
    if {$precharge ne ""} {
        set rails [concat {*}$legal]
        if {$precharge in $rails} {
            fail $path:$legal_line "legal pairs name $precharge, the precharge pin"
        }
        dict for {pin tree} $functions {
            set where $path:[dict get $function_lines $pin]
            set symbols [symbols $tree]
            if {$precharge in $symbols} {
                fail $where "function of $pin uses $precharge, the precharge pin"
            }
            foreach {operator name} {! {a negation} ^ ^} {
                if {$operator in $symbols} {
                    fail $where "function of $pin uses $name, and a dynamic cell allows only & and |"
                }
            }
        }
        if {$legal_line} {
            dict for {pin value} $pins {
                lassign $value direction number
                if {$direction eq "input" && $pin ne $precharge && $pin ni $rails} {
                    fail $path:$number "input $pin is in no legal pair"
                }
            }
        }
    }

    return [dict create cell $cell class $class pins $pins supplies $supplies functions $functions \
        precharge $precharge legal $legal]
}

proc description::dynamic {description} {
    return [expr {[dict get $description precharge] ne ""}]
}

proc description::outputs {description} {
    return [dict keys [dict filter [dict get $description pins] script {name value} {
        expr {[lindex $value 0] eq "output"}
    }]]
}

# expression trees
#   {pin NAME}  {not TREE}  {op OPERATOR {TREE TREE ...}}

# pins and operators of a tree, with ! for a negation
proc description::symbols {tree} {
    switch -- [lindex $tree 0] {
        pin { return [list [lindex $tree 1]] }
        not { return [list ! {*}[symbols [lindex $tree 1]]] }
        op {
            lassign $tree - operator terms
            set found [list $operator]
            foreach term $terms { lappend found {*}[symbols $term] }
            return $found
        }
    }
}

proc description::tokens {expression} {
    set tokens {}
    set rest $expression
    while {[set rest [string trimleft $rest " "]] ne ""} {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            lappend tokens $name
            set rest [string range $rest [string length $name] end]
            continue
        }
        set char [string index $rest 0]
        if {[string first $char "!~&|^()"] < 0} {
            error "illegal character '$char'"
        }
        lappend tokens $char
        set rest [string range $rest 1 end]
    }
    if {$tokens eq ""} { error "empty expression" }
    return $tokens
}

proc description::parse {expression inputs} {
    variable tokens [tokens $expression]
    variable position 0
    variable pins $inputs
    set tree [parse_sum]
    if {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token eq ")"} { error "unbalanced parentheses" }
        error "unexpected '$token'"
    }
    return $tree
}

# Liberty ranks ^ above & while Verilog ranks & above ^, so operators may be
# mixed only with parentheses, which read the same in both
proc description::parse_sum {} {
    variable tokens
    variable position
    set terms [list [parse_term]]
    set operator ""
    while {[set token [lindex $tokens $position]] in {& | ^}} {
        if {$operator ne "" && $token ne $operator} {
            error "$operator and $token mixed without parentheses"
        }
        set operator $token
        incr position
        lappend terms [parse_term]
    }
    if {$operator eq ""} { return [lindex $terms 0] }
    return [list op $operator $terms]
}

proc description::parse_term {} {
    variable tokens
    variable position
    variable pins
    set token [lindex $tokens $position]
    incr position
    switch -regexp -- $token {
        {^[!~]$} {
            return [list not [parse_term]]
        }
        {^\($} {
            set tree [parse_sum]
            if {[lindex $tokens $position] ne ")"} { error "unbalanced parentheses" }
            incr position
            return $tree
        }
        {^[A-Za-z_]} {
            if {$token ni $pins} { error "$token is not an input pin" }
            return [list pin $token]
        }
        {^$} {
            error "expression ends after an operator"
        }
        default {
            error "unexpected '$token'"
        }
    }
}
