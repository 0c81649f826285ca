# Evaluates one Tcl script with the characteriser's procedures loaded and
# prints its result. An error leaves with status 1 and three lines on stderr
# (error, code, raised in), so that a test can tell an error that the product
# raised from a mistake in the script. Sourcing char.tcl does not run its main.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure.tcl library.tcl char.tcl} {
    source [file join $root characterise $file]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh characterise_probe.tcl SCRIPT"
    exit 2
}

if {[catch {uplevel #0 [lindex $argv 0]} result options]} {
    # the innermost call on the error stack is the procedure that raised it
    set raised ""
    foreach {kind call} [dict get $options -errorstack] {
        if {$kind eq "CALL"} {
            set raised [lindex $call 0]
            break
        }
    }
    puts stderr "error: $result"
    puts stderr "code: [dict get $options -errorcode]"
    puts stderr "raised in: $raised"
    exit 1
}
puts $result
