# the slowest of the paths found for the pairs of edges, each given as
# {delay start from_edge end to_edge}. The first one found wins a tie.
proc worst_path {paths} {
    if {[llength $paths] == 0} { error "no path from an input to an output" }
    set best {}
    foreach path $paths {
        if {[llength $path] != 5 || ![string is double -strict [lindex $path 0]]} {
            error "cannot read the path {$path}"
        }
        if {$best eq "" || [lindex $path 0] > [lindex $best 0]} { set best $path }
    }
    return $best
}
