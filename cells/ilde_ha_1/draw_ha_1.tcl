# draws cells/ilde_ha_1/ilde_ha_1.mag (or OUT/ilde_ha_1.mag) from the
# coordinates below; run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/ilde_ha_1/draw_ha_1.tcl
# coordinates are in um, on the 0.005 um grid

source magic/draw.tcl

set cell ilde_ha_1
if {[info exists env(OUT)]} { set folder $env(OUT) } else { set folder cells/$cell }
set width 2.76
set height 5.10

# device rows: outer n, inner n, inner p, outer p
set rows {
    n_outer {0.235 0.885}
    n_inner {1.315 1.965}
    p_inner {2.56 3.56}
    p_outer {3.865 4.865}
}
# short rows hold the nand2 and the COUT inverter, long rows the oai21 and the SUM inverter
set row_ends {
    n_outer 2.61
    n_inner 1.91
    p_inner 1.91
    p_outer 2.61
}

# gate columns: centre, and the rows in which each makes a device
set columns {
    A  {0.485 {n_outer n_inner p_inner p_outer}}
    B  {0.965 {n_outer n_inner p_inner p_outer}}
    n1 {1.445 {n_outer n_inner p_inner p_outer}}
    xn {2.06  {n_outer p_outer}}
}
set n_length 0.15
set p_length 0.18

proc row_of {name} {
    return [dict get $::rows $name]
}

begin_cell $cell $folder $width

# diffusion
dict for {name span} $rows {
    lassign $span bottom top
    set layer [expr {[string match n_* $name] ? "ndiff" : "pdiff"}]
    rect $layer 0.135 $bottom [dict get $row_ends $name] $top
}

# poly columns: 0.15 in the p-well and beside the short p row, widened
# to the pull-up length over the outer p row
foreach {name column} $columns {
    lassign $column centre used
    set half_n [expr {$n_length / 2}]
    set half_p [expr {$p_length / 2}]
    if {$name eq "xn"} {
        rect poly [expr {$centre - $half_n}] 0.105 [expr {$centre + $half_n}] 3.70
        rect poly [expr {$centre - $half_p}] 3.70 [expr {$centre + $half_p}] 4.995
    } else {
        rect poly [expr {$centre - $half_n}] 0.105 [expr {$centre + $half_n}] 2.24
        rect poly [expr {$centre - $half_p}] 2.24 [expr {$centre + $half_p}] 4.995
    }
    foreach row $used {
        lassign [row_of $row] bottom top
        if {[string match n_* $row]} {
            rect scnmos [expr {$centre - $half_n}] $bottom [expr {$centre + $half_n}] $top
        } else {
            rect scpmos [expr {$centre - $half_p}] $bottom [expr {$centre + $half_p}] $top
        }
    }
}

# gate contacts, all in the lane between the inner rows
gate_contact 0.40 2.155
gate_contact 0.88 2.155
gate_contact 1.36 2.155
gate_contact 2.04 2.155

# diffusion contacts
# outer n row: x2 | NOA | xn | NOB | x2 | NO | VGND | NS | SUM
contact ndiffc 0.175 {0.335}
contact ndiffc 0.64 {0.675}
contact ndiffc 1.105 {0.335}
contact ndiffc 1.67 {0.335 0.675}
contact ndiffc 2.38 {0.335 0.675}
# inner n row: n1 | NA | x1 | NB | VGND | NC | COUT
contact ndiffc 0.175 {1.395}
contact ndiffc 1.105 {1.355}
contact ndiffc 1.70 {1.435}
# inner p row: VPWR | PA | n1 | PB | VPWR | PC | COUT
contact pdiffc 0.175 {2.78 3.12}
contact pdiffc 0.64 {2.70}
contact pdiffc 1.105 {3.12}
contact pdiffc 1.70 {2.70}
# outer p row: VPWR | POA | x3 | POB | xn | PO | VPWR | PS | SUM
contact pdiffc 0.175 {4.00 4.34}
contact pdiffc 1.105 {3.95}
contact pdiffc 1.67 {4.00 4.34}
contact pdiffc 2.38 {4.00 4.34}

# li1
# x2, joined under the outer n row's contacts
rect locali 0.175 0.255 0.345 0.585
rect locali 1.105 0.255 1.275 0.585
rect locali 0.175 0.255 1.275 0.425
# xn: outer n row, right-hand stripe, lane over the inner p row, outer p row
rect locali 0.64 0.595 0.81 0.925
rect locali 2.04 0.595 2.21 3.63
rect locali 1.105 3.46 2.21 3.63
rect locali 1.105 3.46 1.275 4.20
# VGND: outer n row to the rail, lane to the inner n row
rect locali 1.67 0 1.84 1.185
rect locali 1.105 1.015 1.84 1.185
rect locali 1.105 1.015 1.275 1.605
# SUM
rect locali 2.38 0.255 2.55 4.59
# n1: inner n row and inner p row, joined on met1
rect locali 0.175 1.315 0.345 1.645
rect locali 0.64 2.62 0.81 2.95
rect locali 1.36 2.075 1.53 2.405
# COUT, widened over the inner n row to reach its access point
rect locali 1.70 1.355 1.87 2.95
rect locali 1.525 1.445 1.87 1.615
# VPWR: left stripe, lane over the inner p row, outer p row
rect locali 0.175 2.70 0.345 5.10
rect locali 0.175 3.12 1.355 3.29
rect locali 1.67 3.92 1.84 5.10
# A and B
rect locali 0.40 2.075 0.57 2.405
rect locali 0.145 2.155 0.57 2.325
rect locali 0.88 2.075 1.05 2.405
rect locali 0.88 2.155 1.15 2.325
rect locali 0.98 1.785 1.15 2.325

# met1: n1 and xn
rect viali 0.175 1.395 0.345 1.565
rect viali 0.64 2.70 0.81 2.87
rect viali 1.36 2.235 1.53 2.405
rect metal1 0.115 1.365 0.84 1.595
rect metal1 0.61 1.365 0.84 2.93
rect metal1 0.61 2.205 1.59 2.435
rect viali 0.64 0.675 0.81 0.845
rect viali 2.04 0.675 2.21 0.845
rect metal1 0.58 0.645 2.27 0.875

# ports, in the schematic's order
pin A 1 locali 0.145 2.155 0.315 2.325 signal input
pin B 2 locali 0.98 1.785 1.15 1.955 signal input
supply_pins 3
pin COUT 7 locali 1.525 1.445 1.695 1.615 signal output
pin SUM 8 locali 2.38 2.125 2.55 2.295 signal output

finish_cell $cell $folder $width
quit -noprompt
