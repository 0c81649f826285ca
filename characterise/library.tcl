# Settings of the ILDE library's characterisation: units, thresholds and the
# table grid. The grid is that of sky130_fd_sc_hd__fa_1 in the kit's Liberty,
# so that the library's adders and the kit's can be read at the same points.

namespace eval library {
    variable name ilde
    # input_net_transition, ns, measured 20% to 80%
    variable transitions {0.01 0.0230506 0.0531329 0.1224745 0.2823108 0.6507428 1.5}
    # total_output_net_capacitance, pF
    variable loads {0.0005 0.0013029 0.0033953 0.0088477 0.0230561 0.0600815 0.1565651}
    # thresholds as shares of the supply
    variable delay_level 0.5
    variable slew_low 0.2
    variable slew_high 0.8
    variable max_transition 1.5
    # grid point at which the Verilog model's specify delays are read: 53 ps
    # and 3.4 fF, where the kit's fa_1 is quoted
    variable specify_point {2 2}
    variable models {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
}

# a corner's process, temperature and supply from its name, as the kit spells
# them: tt_025C_1v80, ss_100C_1v80, ff_n40C_1v95
proc library::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n[0-9]{2}|[0-9]{3})C_([0-9])v([0-9]{2})$} $name - process degrees volts hundredths]} {
        error "$name is not a corner name such as tt_025C_1v80"
    }
    set temp [scan [string trimleft $degrees n] %d]
    if {[string index $degrees 0] eq "n"} { set temp [expr {-$temp}] }
    return [dict create name $name process $process temp $temp vdd [expr {$volts + [scan $hundredths %d] / 100.0}]]
}

# a whole file; a missing one is the caller's error
proc library::read_text {path} {
    if {![file isfile $path]} {
        return -code error "cannot read $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc library::models {} {
    variable models
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $models]
    if {![file isfile $path]} {
        error "cannot find the kit's models at $path"
    }
    return $path
}
