proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc fail {message} {
    puts stderr "sta: $message"
    exit 1
}

# runs a script with the tool's messages captured, echoes them, and stops on
# any warning or error, because OpenSTA goes on after a black box or an
# unknown SPEF pin and would report a path that is too fast. The one
# exception is the black box of a dynamic cell, which is kept in ::untimed
proc checked {what script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$text ne ""} { puts -nonewline $text }
    if {$failed} { fail "$what: $message" }
    set complaints {}
    foreach line [regexp -all -inline -line {^(?:Warning|Error).*$} $text] {
        set cell [black_box $line]
        if {$cell ne "" && [dynamic $cell]} {
            if {$cell ni $::untimed} { lappend ::untimed $cell }
            continue
        }
        lappend complaints $line
    }
    if {[llength $complaints]} { fail "$what: [join $complaints {; }]" }
    return $text
}

# the cell named by a black-box warning, or "" for any other line
proc black_box {line} {
    if {[regexp {^Warning(?: \d+)?: .*\ymodule (\S+) not found\. Creating black box for \S+\.$} $line -> cell]} {
        return $cell
    }
    return ""
}

# whether a cell's description gives it a precharge pin; a cell without a
# description is taken as static
proc dynamic {cell} {
    set path $::descriptions/$cell/$cell.tcl
    if {![file isfile $path]} { return 0 }
    if {[catch {description::read $path} description]} { fail "cannot tell whether $cell is dynamic: $description" }
    return [description::dynamic $description]
}

proc captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$failed} { fail $message }
    return $text
}

# the worst path from one edge of the start pins to one edge of the end pins,
# as {delay start end}, or {} when there is none
proc worst {from from_edge to to_edge} {
    set ends [find_timing_paths -path_delay max -group_path_count 1 \
                  -${from_edge}_from $from -${to_edge}_to $to]
    if {[llength $ends] == 0} { return {} }
    set end [lindex $ends 0]
    set points [get_property $end points]
    set arrival [get_property [lindex $points end] arrival]
    return [list $arrival [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]]]
}

source [file join [file dirname [file normalize [info script]]] .. characterise description.tcl]
source [file join [file dirname [file normalize [info script]]] worst.tcl]

set top [setting DESIGN_NAME ""]
if {$top eq ""} { fail "DESIGN_NAME is not set" }
set corner [setting CORNER tt_025C_1v80]
set liberty [setting LIBERTY lib/ilde__$corner.lib]
set netlist [setting BLOCK_NETLIST build/block/$top.v]
set spef [setting BLOCK_SPEF build/block/$top.spef]
set sdc [setting SDC_FILE ""]
set report [setting STA_REPORT build/block/sta_$corner.txt]
set input_transition [setting STA_INPUT_TRANSITION 0.0531329]
set output_load [setting STA_OUTPUT_LOAD 0.0033953]
# a block without a carry chain names neither end
set chain_from [setting STA_CHAIN_FROM ""]
set chain_to [setting STA_CHAIN_TO ""]
if {($chain_from eq "") != ($chain_to eq "")} {
    fail "the carry chain needs both ends, STA_CHAIN_FROM is '$chain_from' and STA_CHAIN_TO is '$chain_to'"
}
if {[llength $chain_to] > 1} { fail "the carry chain ends at one output, not at $chain_to" }
# port=value pairs held by case analysis, e.g. {B[0]=1 A[1]=1 B[1]=0}
set cases [setting STA_CASE ""]
# ports that carry no signal and have no parasitics
set supplies {VPWR VGND}
set descriptions [setting CELL_DESCRIPTIONS cells]
set untimed {}

if {$sdc eq ""} { fail "SDC_FILE is not set" }
foreach {what file} [list Liberty $liberty netlist $netlist SPEF $spef constraints $sdc] {
    if {![file isfile $file]} { fail "no $what file $file" }
}
file delete $report

# design
checked "reading $liberty" { read_liberty $liberty }
checked "reading $netlist" { read_verilog $netlist }
checked "linking $top" { link_design $top }
checked "reading $spef" { read_spef $spef }

# every signal driver annotated
set annotation [checked "parasitic annotation" { report_parasitic_annotation -report_unannotated }]
set unannotated {}
set listing 0
foreach line [split $annotation \n] {
    if {[regexp {^Found (\d+) (partially )?unannotated drivers\.$} $line]} {
        set listing 1
    } elseif {$listing && [regexp {^\s+(\S+)$} $line -> name] && $name ni $supplies} {
        lappend unannotated $name
    }
}
if {![regexp {Found \d+ unannotated drivers} $annotation]} {
    fail "cannot read the parasitic annotation report"
}
if {[llength $unannotated]} { fail "nets without parasitics: [join $unannotated {, }]" }

# every instance a library cell with an arc from each input its function
# reads, or a dynamic cell that the Liberty lacks. OpenSTA gives a black box
# the library cell NULL
set missing {}
foreach instance [get_cells *] {
    set cell [get_lib_cells -quiet -of_objects $instance]
    if {$cell eq "" || $cell eq "NULL"} {
        if {[get_property $instance ref_name] in $untimed} { continue }
        lappend missing "[get_full_name $instance] has no library cell"
        continue
    }
    foreach pin [get_pins -of_objects $instance] {
        if {[get_property $pin direction] ne "output"} { continue }
        set port [get_lib_pins -quiet [get_full_name $cell]/[get_property $pin lib_pin_name]]
        set function [expr {$port eq "" ? "" : [$port function]}]
        if {$function eq ""} {
            lappend missing "[get_full_name $pin] has no function"
            continue
        }
        foreach input [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]] {
            set from [get_pins -quiet [get_full_name $instance]/$input]
            if {$from eq "" || [llength [get_timing_edges -from $from -to $pin]] == 0} {
                lappend missing "no arc [get_full_name $instance]/$input to [get_full_name $pin]"
            }
        }
    }
}
if {[llength $missing]} { fail [join $missing {; }] }

# constraints
checked "reading $sdc" { read_sdc $sdc }
set inputs [all_inputs]
set outputs [all_outputs]
set_input_transition $input_transition $inputs
set_load $output_load $outputs
set held {}
foreach pair $cases {
    if {![regexp {^([^=]+)=([01])$} $pair -> name value]} { fail "STA_CASE holds $pair, not PORT=0 or PORT=1" }
    set port [get_ports -quiet $name]
    if {$port eq "" || [get_property $port direction] ne "input"} { fail "STA_CASE names $name, which is no input port" }
    set_case_analysis $value $port
    lappend held $name
}

# paths
set lines {}
set texts {}
set found {}
foreach from_edge {rise fall} {
    foreach to_edge {rise fall} {
        set path [worst $inputs $from_edge $outputs $to_edge]
        if {$path eq ""} { continue }
        lassign $path delay start end
        lappend found [list $delay $start $from_edge $end $to_edge]
    }
}
if {[catch {worst_path $found} best]} { fail $best }
lassign $best delay start from_edge end to_edge
lappend lines [format "path: worst %s %s %s %s %.6f ns" $start $from_edge $end $to_edge $delay]
lappend texts [captured { report_checks -${from_edge}_from [get_ports $start] -${to_edge}_to [get_ports $end] \
    -fields {slew cap input_pins} -digits 4 }]

# the carry chain is positive unate, so each edge of its input reaches its end with the same edge
foreach edge [expr {$chain_to eq "" ? {} : {rise fall}}] {
    set found 0
    foreach name $chain_from {
        if {$name in $held} { continue }
        set path [worst [get_ports $name] $edge [get_ports $chain_to] $edge]
        if {$path eq ""} { fail "no $edge path from $name to $chain_to" }
        lassign $path delay start end
        lappend lines [format "path: chain %s %s %s %s %.6f ns" $start $edge $end $edge $delay]
        lappend texts [captured { report_checks -${edge}_from [get_ports $name] -${edge}_to [get_ports $chain_to] \
            -fields {slew cap input_pins} -digits 4 }]
        incr found
    }
    if {$found == 0} { fail "every start of the carry chain ($chain_from) is held by STA_CASE" }
}

# report
set heading [list \
    "sta: $top at $corner" \
    "liberty: $liberty" \
    "netlist: $netlist" \
    "spef: $spef" \
    "constraints: $sdc" \
    "input transition: $input_transition ns" \
    "output load: $output_load pF" \
    "case analysis: [expr {[llength $cases] ? $cases : "none"}]" \
    "carry chain: [expr {$chain_to eq "" ? "none named" : "$chain_from to $chain_to"}]"]
foreach cell [lsort $untimed] { lappend heading "not timed: $cell (no Liberty yet)" }
file mkdir [file dirname $report]
set channel [open $report w]
puts $channel [join [concat $heading $lines] \n]
puts $channel ""
puts -nonewline $channel [join $texts ""]
close $channel
puts [join $lines \n]
foreach cell [lsort $untimed] { puts "sta: not timed: $cell (no Liberty yet)" }
puts "sta: report in $report"
