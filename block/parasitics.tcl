proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc fail {message} {
    puts stderr "parasitics: $message"
    exit 1
}

# net names that a SPEF file gives a *D_NET, with its name map applied
proc spef_nets {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    set section ""
    set nets {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\**} $line] && [regexp {^\*([A-Z_]+)} $line -> keyword]} {
            set section $keyword
        }
        if {$section eq "NAME_MAP" && [regexp {^(\*\d+)\s+(\S+)$} $line -> index name]} {
            dict set names $index [string map {\\ {}} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> net total]} {
            if {[dict exists $names $net]} { set net [dict get $names $net] }
            lappend nets $net
        }
    }
    return $nets
}

set top [setting DESIGN_NAME ""]
if {$top eq ""} { fail "DESIGN_NAME is not set" }
set odb [setting BLOCK_ODB build/block/$top.odb]
set spef [setting BLOCK_SPEF build/block/$top.spef]
set rules [setting RCX_RULES ""]
if {$rules eq ""} {
    set flow [setting FLOW_HOME ""]
    if {$flow eq ""} { fail "neither RCX_RULES nor FLOW_HOME is set" }
    set rules $flow/platforms/sky130hd/rcx_patterns.rules
}

if {![file isfile $odb]} { fail "no routed block $odb" }
if {![file isfile $rules]} { fail "no extraction rules $rules (set FLOW_HOME or RCX_RULES)" }
file delete $spef $spef.partial

read_db $odb
set block [ord::get_db_block]
if {$block eq "NULL" || [$block getName] ne $top} { fail "$odb holds no block $top" }

# extraction
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $spef.partial

# every signal net that joins two terminals must be in the file
if {![file isfile $spef.partial] || [file size $spef.partial] == 0} { fail "write_spef wrote nothing" }
set written [spef_nets $spef.partial]
set missing {}
set count 0
foreach net [$block getNets] {
    if {[$net getSigType] ne "SIGNAL"} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
    incr count
    if {[$net getName] ni $written} { lappend missing [$net getName] }
}
if {$count == 0} { fail "$top has no signal net" }
if {[llength $missing]} {
    fail "the SPEF names no parasitics of [join $missing {, }]"
}
file rename -force $spef.partial $spef
puts "parasitics: $count signal nets in $spef"
