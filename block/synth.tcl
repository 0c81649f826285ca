yosys -import

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

# a constant as Yosys writes it in RTLIL (1'0, 4'0101, 1'x)
proc constant {signal} {
    return [regexp {(?:^|[ \{])\d+'[01xzm-]+(?:$|[ \}])} $signal]
}

proc verilog_name {signal} {
    set name [string map {"\\" "" " \[" "\["} [string trim $signal]]
    return [regsub -all {(\d+)'([01xzm-]+)} $name {\1'b\2}]
}

# every net and cell pin that a constant drives, from the RTLIL of the
# flattened top, as "the net NAME" or "the pin INSTANCE/PIN" with its value
proc constants {top} {
    set found {}
    set instance ""
    foreach line [split [tee -q -s result.string dump $top] "\n"] {
        set line [string trim $line]
        if {[regexp {^cell \S+ (\S+)$} $line -> name]} {
            set instance [verilog_name $name]
        } elseif {$line eq "end"} {
            set instance ""
        } elseif {$instance ne "" && [regexp {^connect (\S+) (.+)$} $line -> pin signal]} {
            if {[constant $signal]} { lappend found "the pin $instance/[verilog_name $pin] to [verilog_name $signal]" }
        } elseif {[regexp {^connect (.+)$} $line -> both] && [constant $both]} {
            if {[regexp {^((?:\\\S+|\$\S+)(?: \[[0-9:]+\])?|\{[^\}]*\}) (.+)$} $both -> net signal]} {
                lappend found "the net [verilog_name $net] to [verilog_name $signal]"
            } else {
                lappend found "the nets of [verilog_name $both]"
            }
        }
    }
    return $found
}

set top [setting DESIGN_NAME ""]
set cells [setting CELLS ""]
set models [setting VERILOG_DIR build/verilog]
set sources [setting VERILOG_FILES ""]
set tie ilde_conb_1
if {$top eq ""} { error "synth: DESIGN_NAME is not set" }
set netlist [setting BLOCK_NETLIST build/block/$top.synth.v]

if {[llength $cells] == 0} { error "synth: CELLS is empty" }
if {[llength $sources] == 0} { error "synth: VERILOG_FILES is empty" }
foreach source $sources {
    if {![file isfile $source]} { error "synth: no Verilog file $source" }
}
file delete $netlist

# library cells are read as black boxes. Cells without logic (taps, fills)
# have no model, so an instance of one fails in hierarchy below
set read 0
foreach cell $cells {
    set model $models/$cell.v
    if {![file isfile $model]} { continue }
    read_verilog -lib $model
    incr read
}
if {$read == 0} { error "synth: no Verilog model of a library cell in $models" }

foreach source $sources { read_verilog $source }
hierarchy -check -top $top
flatten

# constants
# The router cannot reach a net that a constant drives (DRT-0305), so a
# constant is tied by the tie cell, and refused while the library lacks it.
set tied [constants $top]
if {[llength $tied] && $tie ni $cells} {
    error "synth: $top ties [join $tied {, }], but the library has no tie cell yet ($tie)"
}
if {[llength $tied]} {
    hilomap -singleton -hicell $tie HI -locell $tie LO
    set left [constants $top]
    if {[llength $left]} {
        error "synth: $top ties [join $left {, }], which $tie cannot give"
    }
}
opt_clean -purge

# every instance must be a library cell
set everything [split [string trim [tee -q -s result.string select -list $top/t:*]] "\n"]
if {[llength $everything] == 0} { error "synth: $top has no instance" }
set known {}
foreach cell $cells {
    lappend known {*}[split [string trim [tee -q -s result.string select -list $top/t:$cell]] "\n"]
}
set strangers {}
foreach instance $everything {
    if {$instance in $known} { continue }
    regexp {cell \\?(\S+) \\?(\S+)} [tee -q -s result.string dump $instance] -> type name
    lappend strangers "$name ($type)"
}
if {[llength $strangers]} {
    error "synth: $top holds instances that are no cell of the library: [join $strangers {, }]"
}

file mkdir [file dirname $netlist]
write_verilog -noattr -noexpr -nohex -nodec $netlist
puts "synth: [llength $everything] instances of library cells in $netlist"
