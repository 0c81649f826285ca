# draws cells/ilde_ha_1/ilde_ha_1.mag (or OUT/ilde_ha_1.mag) from the
# coordinates below; run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/ilde_ha_1/draw_ha_1.tcl
# coordinates are in um, on the 0.005 um grid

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

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc row_of {name} {
    return [dict get $::rows $name]
}

tech unlock *
units internal
snap internal
file mkdir $folder
if {[file exists $folder/$cell.mag]} { file delete $folder/$cell.mag }
load $cell -silent
cellname writeable $cell true

# wells, rails and their li1 strips
rect nwell -0.19 2.38 [expr {$width + 0.19}] 5.29
rect pwell 0.145 0.17 0.315 0.34
rect metal1 0 -0.33 $width 0.33
rect metal1 0 4.77 $width 5.43
rect locali 0 -0.085 $width 0.085
rect locali 0 5.015 $width 5.185
for {set x 0.145} {$x + 0.17 <= $width} {set x [expr {$x + 0.46}]} {
    rect viali $x -0.085 [expr {$x + 0.17}] 0.085
    rect viali $x 5.015 [expr {$x + 0.17}] 5.185
}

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
proc gate_contact {x1 x2} {
    rect poly [expr {$x1 - 0.05}] 2.075 [expr {$x2 + 0.05}] 2.405
    rect polycont $x1 2.155 $x2 2.325
}
gate_contact 0.40 0.57
gate_contact 0.88 1.05
gate_contact 1.36 1.53
gate_contact 2.04 2.21

# diffusion contacts
proc contact {layer x1 bottoms} {
    foreach y $bottoms {
        rect $layer $x1 $y [expr {$x1 + 0.17}] [expr {$y + 0.17}]
    }
}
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
proc pin {name number layer x1 y1 x2 y2 use class {shape ""}} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name FreeSans 200 0 0 0 c $layer
    port make $number
    port use $use
    port class $class
    if {$shape ne ""} { port shape $shape }
}
pin A 1 locali 0.145 2.155 0.315 2.325 signal input
pin B 2 locali 0.98 1.785 1.15 1.955 signal input
pin VGND 3 metal1 0.145 -0.085 0.315 0.085 ground bidirectional abutment
pin VNB 4 pwell 0.145 0.17 0.315 0.34 ground bidirectional
pin VPB 5 nwell 0.145 4.76 0.315 4.93 power bidirectional
pin VPWR 6 metal1 0.145 5.015 0.315 5.185 power bidirectional abutment
pin COUT 7 locali 1.525 1.445 1.695 1.615 signal output
pin SUM 8 locali 2.38 2.125 2.55 2.295 signal output

property FIXED_BBOX "0 0 [internal $width] [internal $height]"
property LEFclass CORE
property LEFsite ilde_15t
property LEFsymmetry "X Y"

# drc, then save
select top cell
box values [internal -0.5] [internal -0.5] [internal [expr {$width + 0.5}]] [internal 5.6]
drc check
drc catchup
set errors [drc listall why]
foreach {why places} $errors {
    puts "drc: $why ([llength $places])"
    foreach place $places { puts "  $place" }
}
save $folder/$cell

# magic 8.3 drops mask hints given through the property command, and a
# fixed timestamp keeps the layout the same from run to run
set path $folder/$cell.mag
set file [open $path r]
set text [read $file]
close $file
regsub -line {^timestamp .*$} $text "timestamp 1766178000" text
set hints "string MASKHINTS_NSDM 0 [internal -0.19] [internal $width] [internal 2.38]\n"
append hints "string MASKHINTS_PSDM 0 [internal 2.38] [internal $width] [internal 5.29]\n"
regsub -all -line {^string MASKHINTS_.*\n} $text "" text
set text [string map [list "<< end >>" "$hints<< end >>"] $text]
set file [open $path w]
puts -nonewline $file $text
close $file
if {[llength $errors]} {
    puts "draw: $cell has drc errors"
    exit 1
}
puts "draw: $cell written"
quit -noprompt
