yosys -import

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set top ilde_block
set cells [setting CELLS ""]
set models [setting VERILOG_DIR build/verilog]
set source [setting BLOCK_SOURCE block/ilde_block.v]
set netlist [setting BLOCK_NETLIST build/block/ilde_block.synth.v]

if {[llength $cells] == 0} { error "synth: CELLS is empty" }
if {![file isfile $source]} { error "synth: no block source $source" }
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

read_verilog $source
hierarchy -check -top $top
flatten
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
