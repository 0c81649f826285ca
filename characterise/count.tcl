# Transient counts under the largest-figure rule, replayed on search runs: a
# side state is swept when it gives the largest delay, transition or energy
# of an arc at one of the corner points, and the states of one class are
# swept through one member. The sweep reuses the search's corner points, so
# each swept class costs the table's other points.
#
#   tclsh characterise/count.tcl ROOT PIN...

set here [file dirname [file normalize [info script]]]
source [file join $here char.tcl]

namespace eval count {}

# the pairs {EDGE STATE} that give the largest value of a figure of an arc
# {OUTPUT SENSE EDGE} at a corner point; ties go to the pair met first
proc count::swept {results} {
    variable ::char::corner_points
    set figures [char::search_figures $results]
    set best [dict create]
    dict for {pair points} $figures {
        foreach point $corner_points {
            if {![dict exists $points $point]} {
                error "side state [lindex $pair 1] of [lindex $pair 0] has no search run at point $point"
            }
            dict for {output values} [dict get $points $point] {
                set arc [list $output [dict get $values sense] [dict get $values edge]]
                foreach figure {delay transition energy} {
                    set key [list $arc $figure $point]
                    set value [dict get $values $figure]
                    if {![dict exists $best $key] || $value > [lindex [dict get $best $key] 1]} {
                        dict set best $key [list $pair $value]
                    }
                }
            }
        }
    }
    set pairs {}
    dict for {key winner} $best {
        set pair [lindex $winner 0]
        if {$pair ni $pairs} { lappend pairs $pair }
    }
    return $pairs
}

# {pairs N swept N sweep N classes N classed_sweep N} for one pin's search
proc count::pin {results share} {
    set rows [llength $library::transitions]
    set columns [llength $library::loads]
    set others [expr {$rows * $columns - [llength $char::corner_points]}]
    set pairs [dict size [char::search_figures $results]]
    set swept [swept $results]
    set classes [char::classes $results $share]
    set representatives {}
    foreach pair $swept {
        set representative [dict get $classes $pair]
        if {$representative ni $representatives} { lappend representatives $representative }
    }
    return [dict create search [llength $results] pairs $pairs swept [llength $swept] \
        sweep [expr {[llength $swept] * $others}] classes [llength $representatives] \
        classed_sweep [expr {[llength $representatives] * $others}]]
}

proc count::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: count.tcl ROOT PIN..."
    }
    set root [lindex $arguments 0]
    set total [dict create search 0 sweep 0 classed_sweep 0]
    foreach pin [lrange $arguments 1 end] {
        set figures [pin [char::read_results [file join $root $pin.search]] $char::class_share]
        puts [format "%s: %d search runs, %d of %d input edges and side states swept (%d runs), %d classes (%d runs)" \
            $pin [dict get $figures search] [dict get $figures swept] [dict get $figures pairs] \
            [dict get $figures sweep] [dict get $figures classes] [dict get $figures classed_sweep]]
        foreach key {search sweep classed_sweep} {
            dict incr total $key [dict get $figures $key]
        }
    }
    puts [format "total: %d transient runs, %d through classes" \
        [expr {[dict get $total search] + [dict get $total sweep]}] \
        [expr {[dict get $total search] + [dict get $total classed_sweep]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {count::main $argv} message]} {
        puts stderr "count.tcl: $message"
        exit 1
    }
}
