# Measurements on ngspice waveforms, as wrdata writes them with wr_singlescale
# and wr_vecnames: a header of vector names, then one row of numbers per time
# point, time first. Every procedure raises an error when it cannot measure;
# none returns a zero or a guess in place of a figure.

source [file join [file dirname [info script]] library.tcl]

namespace eval measure {}

# returns a dict: names {time v(a) ...} and data {NAME {values ...}}; a dc
# sweep's file starts with scale v-sweep instead of time
proc measure::read_wrdata {path {scale time}} {
    set text [library::read_text $path]
    set lines [split [string trimright $text \n] \n]
    if {[llength $lines] < 3} {
        error "$path: fewer than two time points"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale || [llength $names] < 2} {
        error "$path: the first line is no header of vector names starting with $scale"
    }
    set count [llength $names]
    foreach name $names { set column($name) {} }
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path:$number: [llength $fields] fields where the header names $count"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path:$number: '$field' is not a number"
            }
            lappend column($name) $field
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "$path:$number: $scale goes back from $last to $time"
        }
        set last $time
    }
    set data [dict create]
    foreach name $names { dict set data $name $column($name) }
    return [dict create path $path names $names data $data]
}

proc measure::vector {waves name} {
    if {![dict exists $waves data $name]} {
        error "[dict get $waves path]: no vector $name"
    }
    return [dict get $waves data $name]
}

# times at which a waveform crosses level, with the sense of each crossing,
# by linear interpolation between time points: {{TIME rise|fall} ...}.
# A point exactly on the level counts once, as the end of the segment that
# reaches it from the other side.
proc measure::crossings {times values level} {
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    set side [expr {$previous_v < $level ? -1 : ($previous_v > $level ? 1 : 0)}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set now [expr {$v < $level ? -1 : ($v > $level ? 1 : 0)}]
        if {$now != 0 && $side != 0 && $now != $side && $previous_v != $level} {
            set at [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / double($v - $previous_v)}]
            lappend result [list $at [expr {$now > 0 ? "rise" : "fall"}]]
        } elseif {$now == 0 && $side != 0 && $previous_v != $level} {
            lappend result [list $t [expr {$side < 0 ? "rise" : "fall"}]]
        }
        if {$now != 0} { set side $now }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# the last crossing of level in the given sense; an error if there is none
proc measure::last_crossing {waves name level sense} {
    set times [vector $waves time]
    set found ""
    foreach crossing [crossings $times [vector $waves $name] $level] {
        lassign $crossing at direction
        if {$direction eq $sense} { set found $at }
    }
    if {$found eq ""} {
        error "[dict get $waves path]: $name never [expr {$sense eq "rise" ? "rises" : "falls"}] through $level V"
    }
    return $found
}

# the waveform's last value must lie within share of vdd of the rail that its
# edge ends at
proc measure::settled {waves name sense vdd {share 0.02}} {
    set final [lindex [vector $waves $name] end]
    set target [expr {$sense eq "rise" ? $vdd : 0.0}]
    if {abs($final - $target) > $share * $vdd} {
        error "[dict get $waves path]: $name ends at $final V, not within [expr {100 * $share}]% of $target V"
    }
    return $final
}

# a switching waveform's first value, the operating point before its edge,
# must lie within share of vdd of the rail that its edge starts from
proc measure::started {waves name sense vdd {share 0.02}} {
    set first [lindex [vector $waves $name] 0]
    set rail [expr {$sense eq "rise" ? 0.0 : $vdd}]
    if {abs($first - $rail) > $share * $vdd} {
        error "[dict get $waves path]: $name starts at $first V, not within [format %g [expr {100 * $share}]]% of $rail V,\
            the rail that its [expr {$sense eq "rise" ? "rise" : "fall"}] starts from"
    }
    return $first
}

# the share of vdd by which an output that must hold may move at any sample:
# 10%, 0.18 V at 1.8 V. A fanout gate then sees at most 0.18 V of drive,
# under half the threshold of a 0.42 um nfet_01v8 or pfet_01v8 at 1.8 V
# drain (0.40 V at least, pfet_01v8 at fs 100 C) and at most 0.03% of its
# on-current, so no fanout switches on it. The adders' held outputs move by
# up to 58 mV (ilde_fa_1, COUT at ss 100 C, fastest edge, lightest load), the
# coupling of the input edge through the cell; an output that goes past the
# bound is one that switched or half switched where its function holds it.
# docs/characterisation.md gives the figures.
namespace eval measure {
    variable hold_share 0.1
}

# every sample of a waveform that must hold at the rail of sense (rise: vdd,
# fall: 0) must lie within share of vdd of that rail. Returns the largest
# distance from the rail, in V.
proc measure::held {waves name sense vdd {share ""}} {
    variable hold_share
    if {$share eq ""} { set share $hold_share }
    set rail [expr {$sense eq "rise" ? $vdd : 0.0}]
    set worst 0.0
    set worst_time ""
    foreach t [vector $waves time] v [vector $waves $name] {
        set distance [expr {abs($v - $rail)}]
        if {$worst_time eq "" || $distance > $worst} {
            set worst $distance
            set worst_time $t
            set worst_value $v
        }
    }
    if {$worst > $share * $vdd} {
        error "[dict get $waves path]: $name must hold at $rail V but is at $worst_value V at $worst_time s,\
            more than [format %g [expr {100 * $share}]]% of $vdd V from its rail"
    }
    return $worst
}

# delay from the input's 50% crossing to the output's, and the output's
# transition from its lower to its upper threshold (20% and 80% of vdd), both
# taken on the output's last crossing of each level, so that a glitch before
# the final edge does not count. Returns {delay transition} in seconds.
proc measure::edge {waves input in_sense output out_sense vdd {low 0.2} {high 0.8}} {
    settled $waves $input $in_sense $vdd
    settled $waves $output $out_sense $vdd
    started $waves $input $in_sense $vdd
    started $waves $output $out_sense $vdd
    set t_in [last_crossing $waves $input [expr {0.5 * $vdd}] $in_sense]
    set t_mid [last_crossing $waves $output [expr {0.5 * $vdd}] $out_sense]
    set t_low [last_crossing $waves $output [expr {$low * $vdd}] $out_sense]
    set t_high [last_crossing $waves $output [expr {$high * $vdd}] $out_sense]
    if {$out_sense eq "rise"} {
        set transition [expr {$t_high - $t_low}]
    } else {
        set transition [expr {$t_low - $t_high}]
    }
    if {$transition <= 0} {
        error "[dict get $waves path]: $output crosses [expr {$low * 100}]% and [expr {$high * 100}]% out of order"
    }
    return [list [expr {$t_mid - $t_in}] $transition]
}

# trapezoidal integral of a vector over [from, to], which must lie inside
# the waveform
proc measure::integral {waves name from to} {
    set times [vector $waves time]
    set values [vector $waves $name]
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $from >= $to} {
        error "[dict get $waves path]: cannot integrate $name from $from to $to s"
    }
    set sum 0.0
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set a [expr {max($previous_t, $from)}]
        set b [expr {min($t, $to)}]
        if {$b > $a && $t > $previous_t} {
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $sum
}

# the value of a vector at a time, by linear interpolation. Where two samples
# share a time, as at a step, the earlier one is taken, the value that the
# waveform reaches from before that time.
proc measure::at {waves name time} {
    set times [vector $waves time]
    set values [vector $waves $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "[dict get $waves path]: $name has no value at $time s"
    }
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_t} { return $v }
            return [expr {$previous_v + ($v - $previous_v) * ($time - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [lindex $values end]
}

# charge that a source delivers into the circuit over [from, to], less its
# static current, which is taken as the mean of its values at from and to.
# ngspice counts a source's current positive from its + node through the
# source, so the charge delivered is the negative integral.
proc measure::charge {waves current from to} {
    set static [expr {0.5 * ([at $waves $current $from] + [at $waves $current $to])}]
    set total [integral $waves $current $from $to]
    return [expr {-($total - $static * ($to - $from))}]
}
