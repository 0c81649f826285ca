# draws cells/ilde_dfa_1/ilde_dfa_1.mag (or OUT/ilde_dfa_1.mag); run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc cells/ilde_dfa_1/draw_dfa_1.tcl
# coordinates are in um, on the 0.005 um grid

source magic/draw.tcl

set cell ilde_dfa_1
if {[info exists env(OUT)]} { set folder $env(OUT) } else { set folder cells/$cell }
set width 11.04

# rows
set outer {0.235 0.655}
set inner {1.62 2.04}
set pullup {2.56 3.56}
set keeper {4.31 4.73}

proc lo {span} { return [lindex $span 0] }
proc hi {span} { return [lindex $span 1] }

# diffusion contact on a row's centre line
proc row_contact {type x row} {
    set y [expr {([lo $row] + [hi $row]) / 2 - 0.085}]
    rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.08}] [expr {$x + 0.085}] [expr {$y + 0.25}]
}

# poly contact and pad
proc poly_pad {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# wiring: wires on the layer's least width, vias with a 0.29 x 0.23 met1 pad; the fills
# close the notches left where a wire meets a contact off its centre line
proc wire {layer points} {
    set half [expr {$layer eq "li" ? 0.085 : 0.07}]
    set type [expr {$layer eq "li" ? "locali" : "metal1"}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        rect $type [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc via {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc fill {type boxes} {
    foreach {x1 y1 x2 y2} $boxes { rect $type $x1 $y1 $x2 $y2 }
}

begin_cell $cell $folder $width

# tree columns, shared by both n rows
#   A_N B_N | CIN_N B_N A_N A B | CIN B A | CLK CLK
set columns {1.89 2.31 3.25 3.67 4.09 4.51 4.93 5.87 6.29 6.71 7.65 8.07}
foreach x $columns {
    rect scnmos [expr {$x - 0.075}] [lo $outer] [expr {$x + 0.075}] [hi $outer]
    rect scnmos [expr {$x - 0.075}] [lo $inner] [expr {$x + 0.075}] [hi $inner]
}

# outer row, carry trees
foreach {a b} {1.555 2.645  2.915 5.265  5.535 8.405} {
    rect ndiff $a [lo $outer] $b [hi $outer]
}
# cfoot ccn cfoot | ccn cout_n_node can cfoot cc cfoot | cc cout_node ca cfoot cfoot VGND cfoot
foreach x {1.68 2.10 2.52 3.04 3.46 4.30 4.72 5.14 5.66 6.08 6.92 7.44 7.86 8.28} {
    row_contact ndiffc $x $outer
}

# inner row, sum tree
foreach {a b} {1.555 2.645  2.915 5.265  5.535 7.045  7.315 8.405} {
    rect ndiff $a [lo $inner] $b [hi $inner]
}
# sum_node sx1 sc1 | sfoot sc0 sx0 sum_n_node sx1 sc0 | sfoot sc1 sx0 sum_node | sfoot VGND sfoot
foreach x {1.68 2.10 2.52 3.04 3.46 3.88 4.30 4.72 5.14 5.66 6.08 6.50 6.92 7.44 7.86 8.28} {
    row_contact ndiffc $x $inner
}

# VGND of the feet; the riser above feeds the long keeper devices' gates
rect locali 7.775 -0.085 7.945 0.61
rect locali 7.775 0.28 7.945 1.995
rect locali 7.775 1.665 7.945 3.90

# column poly; nested poly bridges join each input's two columns, so the inputs need no
# wiring, and the enclosed CIN_N and CIN columns end in pads under the bridges
set bottom [expr {[lo $outer] - 0.13}]
foreach {x top} {1.89 3.52  2.31 3.07  3.25 2.65  3.67 3.07  4.09 3.52
                 4.51 3.52  4.93 3.07  5.87 2.65  6.29 3.07  6.71 3.52  7.65 2.485  8.07 2.485} {
    rect poly [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $top
}
foreach {x1 x2 single middle top} {1.815 4.165 2.99 2.53 3.45  4.435 6.785 5.75 5.29 6.21} {
    rect poly [expr {$x1 + 0.42}] 2.92 [expr {$x2 - 0.42}] 3.07
    rect poly $x1 3.37 $x2 3.52
    poly_pad $single 2.485
    poly_pad $middle 2.995
    rect poly [expr {$x1 + 0.42}] 2.83 $middle 3.16
    poly_pad $top 3.445
}
rect poly 2.855 2.32 3.325 2.65
rect poly 5.615 2.32 5.945 2.65
# clock columns
rect poly 7.575 2.32 8.51 2.65
poly_pad 8.51 2.485

# output inverter pairs; the gate pads sit under the n devices, pushed outward to clear
# the source strap between them
proc output_pair {x0} {
    global inner pullup
    rect ndiff $x0 [lo $inner] [expr {$x0 + 1.15}] [hi $inner]
    rect pdiff $x0 [lo $pullup] [expr {$x0 + 1.15}] [hi $pullup]
    foreach dx {0.125 0.575 1.025} {
        set x [expr {$x0 + $dx}]
        row_contact ndiffc $x $inner
        rect pdiffc [expr {$x - 0.085}] 2.68 [expr {$x + 0.085}] 2.85
        rect pdiffc [expr {$x - 0.085}] 3.27 [expr {$x + 0.085}] 3.44
    }
    foreach dx {0.125 1.025} {
        set x [expr {$x0 + $dx}]
        rect locali [expr {$x - 0.085}] 1.665 [expr {$x + 0.085}] 3.52
    }
    set x [expr {$x0 + 0.575}]
    rect locali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 1.995
    rect locali [expr {$x - 0.085}] 2.60 [expr {$x + 0.085}] 5.10
    foreach {dx side} {0.35 -1 0.80 1} {
        set x [expr {$x0 + $dx}]
        rect scnmos [expr {$x - 0.075}] [lo $inner] [expr {$x + 0.075}] [hi $inner]
        rect scpmos [expr {$x - 0.09}] [lo $pullup] [expr {$x + 0.09}] [hi $pullup]
        rect poly [expr {$x - 0.075}] 1.16 [expr {$x + 0.075}] 2.35
        rect poly [expr {$x - 0.09}] 2.35 [expr {$x + 0.09}] [expr {[hi $pullup] + 0.13}]
        poly_pad [expr {$x + 0.13 * $side}] 1.325
    }
}
# SUM and COUT_N left, SUM_N and COUT right
output_pair 0.135
output_pair 9.755

# keeper strip: precharge (p), keeper switch (k) and long device (l) for each node
set strip {
    j 0.26 VPWR  g p CLK  j 0.87 sum_node  g k SUM  j 0.27 -  g l VGND  j 0.27 VPWR  g l VGND
    j 0.27 -  g k COUT_N  j 0.36 cout_n_node  g p CLK  j 0.27 VPWR  g p CLK  j 0.36 sum_n_node
    g k SUM_N  j 0.27 -  g l VGND  j 0.27 VPWR  g l VGND  j 0.27 -  g k COUT  j 0.87 cout_node
    g p CLK  j 0.26 VPWR
}
set length {p 0.18 k 0.15 l 0.75}
set device {p scpmos k scpmoshvt l scpmoshvt}
set x 0.925
set gates {}
set count [expr {[llength $strip] / 3}]
set i 0
foreach {kind a b} $strip {
    if {$kind eq "j"} {
        if {$b ne "-"} {
            if {$i == 0} {
                set xc [expr {$x + 0.125}]
            } elseif {$i == $count - 1} {
                set xc [expr {$x + $a - 0.125}]
            } else {
                set xc [expr {$x + $a / 2}]
            }
            rect pdiffc [expr {$xc - 0.085}] 4.435 [expr {$xc + 0.085}] 4.605
            set top [expr {$b eq "VPWR" ? 5.10 : 4.685}]
            rect locali [expr {$xc - 0.085}] 4.355 [expr {$xc + 0.085}] $top
        }
        set x [expr {$x + $a}]
    } else {
        set l [dict get $length $a]
        rect [dict get $device $a] $x [lo $keeper] [expr {$x + $l}] [hi $keeper]
        rect poly $x [expr {[lo $keeper] - 0.13}] [expr {$x + $l}] [expr {[hi $keeper] + 0.13}]
        lappend gates $x [expr {$x + $l}]
        set x [expr {$x + $l}]
    }
    incr i
}
rect pdiff 0.925 [lo $keeper] $x [hi $keeper]

# keeper gate pads; the end pads move inward, clear of the output pairs' gates
set stem [expr {[lo $keeper] - 0.13}]
proc keeper_pad {x} {
    rect poly [expr {$x - 0.135}] 3.825 [expr {$x + 0.135}] 4.155
    rect polycont [expr {$x - 0.085}] 3.905 [expr {$x + 0.085}] 4.075
    rect locali [expr {$x - 0.085}] 3.825 [expr {$x + 0.085}] 4.155
}
foreach {i pad} {0 1.37  1 2.31  4 4.77  7 6.27  10 8.73  11 9.67} {
    set a [lindex $gates [expr {2 * $i}]]
    set b [lindex $gates [expr {2 * $i + 1}]]
    if {$pad < $a || $pad > $b} {
        rect poly [expr {min($a, $pad - 0.135)}] [expr {$stem - 0.15}] [expr {max($b, $pad + 0.135)}] $stem
        rect poly [expr {$pad - 0.135}] 4.155 [expr {$pad + 0.135}] [expr {$stem - 0.1}]
    } else {
        rect poly $a 4.155 $b $stem
    }
    keeper_pad $pad
}
foreach {i pad kind} {2 3.54 l  5 5.52 p  8 7.50 l} {
    set a [lindex $gates [expr {2 * $i}]]
    set b [lindex $gates [expr {2 * $i + 3}]]
    if {$kind eq "l"} {
        rect poly [expr {$pad - 0.45}] [expr {$stem - 0.15}] [expr {$pad + 0.45}] $stem
    } else {
        rect poly $a [expr {$stem - 0.15}] $b $stem
    }
    rect poly [expr {$pad - 0.135}] 4.155 [expr {$pad + 0.135}] [expr {$stem - 0.1}]
    keeper_pad $pad
}

# wiring. It was first laid out on a 0.035 um grid by a maze router used while the cell
# was planned; that router is not part of the project, and this script is the wiring's
# source, edited here by hand since (sx0's upper run, SUM_N's via and li1 to its keeper, the
# COUT_N jog, A_N's landing pad and A's li1)
# sx1
via 2.17 1.685
wire m1 {2.17 1.685  3.885 1.685  3.885 1.405}
via 3.885 1.405
wire li {3.885 1.405  3.885 1.3  4.725 1.3  4.725 1.685}
fill locali {2.045 1.625 2.085 1.665  2.185 1.77 2.225 1.805}
fill metal1 {3.74 1.52 3.815 1.615}
# sx0
wire li {3.92 1.965  3.92 2.665  4.76 2.665  4.76 3.29}
via 4.76 3.29
wire m1 {4.76 3.29  5.81 3.29  5.81 3.015  6.44 3.015}
via 6.44 3.015
wire li {6.44 3.015  6.44 1.965}
fill locali {6.38 1.845 6.415 1.88  6.525 1.995 6.56 2.025}
# sc1
wire li {2.52 1.965  2.52 2.56  2.17 2.56  2.17 3.435  2.905 3.435  2.905 3.015  3.885 3.015  3.885 3.645}
via 3.885 3.645
wire m1 {3.885 3.645  3.885 3.715  5.18 3.715}
via 5.18 3.715
wire li {5.18 3.715  5.18 3.505  5.845 3.505  5.845 2.91  6.09 2.91  6.09 1.965}
# sc0
wire li {3.535 1.965  3.535 2.455}
via 3.535 2.455
wire m1 {3.535 2.455  5.11 2.455}
via 5.11 2.455
wire li {5.11 2.455  5.11 1.965}
fill locali {3.545 1.845 3.585 1.88  3.405 1.995 3.45 2.025}
# sfoot
wire li {3.115 1.965  3.115 2.035}
via 3.115 2.035
wire m1 {3.115 2.035  5.6 2.035}
via 5.6 2.035
wire li {5.6 2.035  5.6 1.965}
wire m1 {5.6 2.035  7.385 2.035}
via 7.385 2.035
wire li {7.385 2.035  7.385 1.965}
wire m1 {7.385 2.035  8.225 2.035}
via 8.225 2.035
wire li {8.225 2.035  8.225 1.965}
fill locali {3.125 1.845 3.165 1.88  5.54 1.845 5.575 1.88  7.32 1.845 7.355 1.88  8.16 1.845 8.195 1.88  2.985 1.995 3.03 2.025  5.685 1.995 5.72 2.025  7.47 1.995 7.5 2.025  8.31 1.995 8.34 2.025}
# cc
wire li {4.795 0.6  4.795 0.95  5.075 0.95  5.075 1.09  5.6 1.09  5.6 0.6}
fill locali {4.805 0.465 4.845 0.515  4.845 0.47 4.85 0.515  5.54 0.47 5.575 0.515  5.685 0.61 5.72 0.65  4.665 0.65 4.71 0.655  4.66 0.61 4.71 0.65}
# ccn
wire li {2.135 0.6  2.135 0.985  2.975 0.985  2.975 0.6}
fill locali {2.185 0.47 2.205 0.515  2.915 0.47 2.955 0.515  2.025 0.61 2.05 0.65  3.06 0.61 3.095 0.65}
# cfoot
via 1.75 0.6
wire m1 {1.75 0.6  1.75 0.635  2.485 0.635}
via 2.485 0.635
wire li {2.485 0.635  2.485 0.6}
wire m1 {2.485 0.635  2.485 0.67  4.27 0.67}
via 4.27 0.67
wire li {4.27 0.67  4.27 0.6}
wire m1 {4.27 0.67  4.27 0.705  5.215 0.705  5.215 0.6}
via 5.215 0.6
wire m1 {5.215 0.635  6.86 0.635}
via 6.86 0.635
wire li {6.86 0.635  6.86 0.6}
wire li {7 0.355  7.385 0.355}
via 7.49 0.6
wire m1 {7.49 0.6  8.225 0.6}
via 8.225 0.6
fill locali {1.765 0.47 1.81 0.515  2.41 0.47 2.435 0.515  4.195 0.47 4.215 0.515  5.225 0.465 5.265 0.515  5.265 0.47 5.27 0.515  6.8 0.47 6.835 0.515  7.525 0.47 7.555 0.515  8.16 0.47 8.195 0.515  1.62 0.61 1.665 0.65  2.57 0.61 2.59 0.65  4.355 0.61 4.375 0.65  6.945 0.61 6.98 0.65  7.375 0.61 7.405 0.65  8.31 0.61 8.34 0.65  5.085 0.65 5.13 0.655  5.08 0.61 5.13 0.65}
# sum_node
wire li {1.75 1.965  1.75 2.665  1.82 2.665  1.82 4.38}
wire li {1.645 1.685  1.645 0.985}
via 1.645 0.985
wire m1 {1.645 0.985  0.35 0.985}
via 0.35 0.985
wire li {0.35 0.985  0.35 1.16}
wire m1 {1.645 0.985  1.645 1.02  2.94 1.02  2.94 0.95  3.745 0.95  3.745 1.055  6.125 1.055}
via 6.125 1.055
wire li {6.125 1.055  6.125 1.405  6.86 1.405  6.86 1.685}
fill locali {6.945 1.625 6.98 1.665  6.8 1.77 6.835 1.805  1.765 1.845 1.805 1.88  1.625 1.995 1.665 2.025}
# sum_n_node
wire li {4.375 1.685  4.375 1.65}
via 4.375 1.65
wire m1 {4.375 1.65  9.905 1.65  9.905 1.405}
via 9.905 1.405
via 8.855 1.65
wire li {8.855 1.65  8.855 2.98}
via 8.855 2.98
wire m1 {8.855 2.98  7 2.98}
via 7 2.98
wire li {7 2.98  7 4.415  6.09 4.415}
fill locali {4.245 1.625 4.29 1.665  4.385 1.77 4.425 1.805}
fill metal1 {9.76 1.52 9.835 1.58}
# cout_node
wire li {6.16 0.6  6.51 0.6  6.51 1.055  6.58 1.055}
via 6.58 1.055
wire m1 {6.58 1.055  10.675 1.055}
via 10.675 1.055
wire li {10.675 1.055  10.675 1.16}
via 9.205 1.055
wire li {9.205 1.055  9.205 4.38}
fill locali {6.165 0.46 6.21 0.47  6.165 0.47 6.22 0.515  6.03 0.65 6.075 0.66  6.02 0.61 6.075 0.65}
# cout_n_node
wire li {3.395 0.6  3.395 0.915  3.36 0.915  3.36 1.3}
via 3.36 1.3
wire m1 {3.36 1.3  2.03 1.3  2.03 1.335  1.12 1.335}
via 1.12 1.335
wire m1 {1.68 1.335  1.68 3.05  0.875 3.05  0.875 3.75  2.73 3.75  2.73 3.785}
via 2.73 3.785
wire li {2.73 3.785  2.73 4.24}
via 2.73 4.24
wire m1 {2.73 4.24  2.73 4.415  3.92 4.415  3.92 4.45}
via 3.92 4.45
wire li {3.92 4.45  3.92 4.73  4.97 4.73  4.97 4.66}
fill locali {3.335 0.47 3.375 0.515  3.48 0.61 3.515 0.65  4.905 4.54 4.94 4.575  5.055 4.685 5.085 4.72}
# SUM
wire li {0.21 3.505  0.21 4.1  0.245 4.1}
via 0.245 4.1
wire m1 {0.245 4.1  2.24 4.1}
via 2.24 4.1
fill locali {0.145 3.38 0.175 3.42  0.295 3.52 0.325 3.56}
# SUM_N
via 9.8 3.505
wire m1 {9.8 3.505  6.66 3.505}
via 6.66 3.505
wire li {6.66 3.505  6.66 3.91  6.335 3.91}
fill locali {9.745 3.38 9.795 3.42  9.75 3.37 9.795 3.38  9.885 3.52 9.935 3.56  9.885 3.56 9.93 3.57}
# COUT
wire li {10.71 3.505  10.71 3.855}
via 10.71 3.855
wire m1 {10.71 3.855  8.785 3.855}
via 8.785 3.855
fill locali {10.655 3.38 10.695 3.42  10.795 3.52 10.835 3.56  8.665 3.79 8.7 3.825  8.815 3.94 8.845 3.97}
# COUT_N
wire li {1.225 3.4  1.26 3.4}
via 1.26 3.4
wire m1 {1.26 3.4  2.885 3.4  2.885 3.155  4.235 3.155}
via 4.235 3.155
wire li {4.235 3.155  4.235 3.75  4.76 3.75  4.76 3.855}
# CLK
wire li {8.435 2.63  8.365 2.63  8.365 4.24}
via 8.365 4.24
wire m1 {8.365 4.24  9.59 4.24}
via 9.59 4.24
wire li {9.59 4.24  9.59 4.135}
wire m1 {8.365 4.24  8.365 4.1  5.635 4.1}
via 5.635 4.1
wire li {5.635 4.1  5.6 4.1}
wire m1 {5.635 4.1  4.795 4.1  4.795 3.995  3.465 3.995  3.465 4.065  3.185 4.065}
via 3.185 4.065
wire li {3.185 4.065  3.185 4.59  2.17 4.59  2.17 4.485}
via 2.17 4.485
wire m1 {2.17 4.485  2.17 4.555  1.435 4.555  1.435 4.485}
via 1.435 4.485
wire li {1.435 4.485  1.4 4.485  1.4 4.135}
fill locali {8.38 2.505 8.425 2.545  8.52 2.65 8.56 2.685  5.605 3.995 5.65 4.015  9.535 4.01 9.585 4.05  9.54 4.005 9.585 4.01  5.47 4.155 5.515 4.175  9.675 4.155 9.725 4.19  9.675 4.19 9.72 4.195}
fill metal1 {3.33 3.95 3.395 3.995}
# VGND
wire li {7.805 3.855  7.56 3.855}
wire li {7.84 3.89  7.84 4.45}
via 7.84 4.45
wire m1 {7.84 4.45  5.215 4.45  5.215 4.38  4.41 4.38}
via 4.41 4.38
wire li {4.41 4.38  4.41 4.1  3.605 4.1}
fill locali {7.585 3.94 7.755 4.155}

# A_N's met1 landing pad: the internal met1 around its li1 pad leaves the router no met1
# escape from an mcon there (COUT_N below, sc1 east, cout_n_node west), so the pin carries
# its own met1, which the router reaches from met2. The mcon sits west of the pin's access
# point, on a li1 tongue, so that the point stays on bare li1 for the pin label; the met1 is
# wide enough for the minimum met1 area
rect locali 3.195 3.485 3.535 3.655
rect viali 3.195 3.485 3.365 3.655
rect metal1 3.165 3.425 3.46 3.715

# ports, in the schematic's order
# A's li1 reaches up to enclose the li1 of an mcon on its access point at y = 3.57, which
# the router needs inside the pin; SUM_N's li1 above keeps 0.17 um from it, and SUM_N's via
# east of it leaves room for the router's via to met2 on that mcon
rect locali 6.125 3.485 6.295 3.655
pin A 1 locali 6.125 3.485 6.295 3.610 signal input
pin A_N 2 locali 3.365 3.530 3.535 3.655 signal input
pin B 3 locali 5.205 2.830 5.375 2.975 signal input
pin B_N 4 locali 2.445 2.830 2.615 2.975 signal input
pin CIN 5 locali 5.665 2.465 5.835 2.635 signal input
pin CIN_N 6 locali 2.905 2.465 3.075 2.635 signal input
pin CLK 7 locali 8.425 2.465 8.595 2.635 clock input
pin COUT 12 locali 10.725 2.125 10.865 2.295 signal output
pin COUT_N 13 locali 1.075 2.125 1.235 2.295 signal output
pin SUM 14 locali 0.175 2.125 0.315 2.295 signal output
pin SUM_N 15 locali 9.805 2.125 9.965 2.295 signal output
supply_pins 8
node_label sum_node 1.715 4.355 1.885 4.685
node_label sum_n_node 5.930 4.355 6.100 4.685
node_label cout_node 9.155 4.355 9.325 4.685
node_label cout_n_node 4.940 4.355 5.110 4.685

finish_cell $cell $folder $width
quit -noprompt
