# procedures shared by the cells' draw scripts, which magic runs from the
# project root; coordinates are in um, on the 0.005 um grid

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

# diffusion contacts of one column, each 0.17 um square
proc contact {layer x1 bottoms} {
    foreach y $bottoms {
        rect $layer $x1 $y [expr {$x1 + 0.17}] [expr {$y + 0.17}]
    }
}

# poly contact with its pad, 0.05 um of poly beside the licon and 0.08 above and below
proc gate_contact {x1 y1} {
    set x2 [expr {$x1 + 0.17}]
    set y2 [expr {$y1 + 0.17}]
    rect poly [expr {$x1 - 0.05}] [expr {$y1 - 0.08}] [expr {$x2 + 0.05}] [expr {$y2 + 0.08}]
    rect polycont $x1 $y1 $x2 $y2
}

proc pin {name number layer x1 y1 x2 y2 use class {shape ""}} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name FreeSans 200 0 0 0 c $layer
    port make $number
    port use $use
    port class $class
    if {$shape ne ""} { port shape $shape }
}

# a net name on li1 that is no port, for benches that probe the extracted netlist
proc node_label {name x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name FreeSans 200 0 0 0 c locali
}

# a new cell with the template's wells, rails, li1 strips and rail mcons
proc begin_cell {cell folder width} {
    tech unlock *
    units internal
    snap internal
    file mkdir $folder
    if {[file exists $folder/$cell.mag]} { file delete $folder/$cell.mag }
    load $cell -silent
    cellname writeable $cell true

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
}

# the template's supply ports, numbered after the signal ports before them
proc supply_pins {first} {
    pin VGND $first metal1 0.145 -0.085 0.315 0.085 ground bidirectional abutment
    pin VNB [expr {$first + 1}] pwell 0.145 0.17 0.315 0.34 ground bidirectional
    pin VPB [expr {$first + 2}] nwell 0.145 4.76 0.315 4.93 power bidirectional
    pin VPWR [expr {$first + 3}] metal1 0.145 5.015 0.315 5.185 power bidirectional abutment
}

# properties, drc and save; exits 1 after saving when magic finds an error
proc finish_cell {cell folder width} {
    property FIXED_BBOX "0 0 [internal $width] [internal 5.10]"
    property LEFclass CORE
    property LEFsite ilde_15t
    property LEFsymmetry "X Y"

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
}
