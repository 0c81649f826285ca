# writes OUT/gds/CELL.gds and OUT/lef/CELL.lef for each entry of $env(CELLS),
# a cell name under cells/ or the path of a .mag file
set kit sky130A

proc layout_of {entry} {
    if {[file extension $entry] eq ".mag"} { return $entry }
    return cells/$entry/$entry.mag
}

proc cell_of {entry} {
    return [file rootname [file tail [layout_of $entry]]]
}

proc kit_of {mag} {
    set file [open $mag r]
    set header [split [read $file 4096] "\n"]
    close $file
    if {[lindex $header 0] ne "magic"} { error "$mag is not a magic layout" }
    foreach line $header {
        if {[lindex $line 0] eq "tech"} { return [lindex $line 1] }
        if {[string match "<<*" $line]} { break }
    }
    error "$mag names no technology"
}

# magic replaces a layout it cannot read (a format error or another
# technology) by a new empty cell and reports it only in its messages, so
# the messages of each load are kept and searched
proc keep_messages {args} {
    lappend ::messages [lindex $args end]
    uplevel 1 [list magic_puts {*}$args]
}

proc load_layout {mag} {
    set ::messages {}
    rename ::puts ::magic_puts
    rename ::keep_messages ::puts
    set status [catch {load $mag -fail} result]
    rename ::puts ::keep_messages
    rename ::magic_puts ::puts
    if {$status} { error $result }
    foreach message $::messages {
        if {[regexp -nocase {error|creating new cell|has technology|no file} $message]} {
            error "magic could not read $mag: [string trim $message]"
        }
    }
}

proc write_views {entry out kit} {
    set mag [layout_of $entry]
    set cell [cell_of $entry]
    if {![file isfile $mag]} { error "no layout $mag" }
    set found [kit_of $mag]
    if {$found ne $kit} { error "$mag is drawn in $found, not $kit" }

    load_layout $mag
    set loaded [cellname list window]
    if {$loaded ne $cell} { error "magic loaded $loaded in place of $cell" }
    if {[tech name] ne $kit} { error "magic switched to technology [tech name]" }

    select top cell
    gds write $out/gds/$cell.gds
    lef write $out/lef/$cell.lef
    foreach view [list $out/gds/$cell.gds $out/lef/$cell.lef] {
        if {![file isfile $view] || [file size $view] == 0} { error "magic wrote no $view" }
    }
}

if {[catch {
    if {[info exists env(OUT)]} { set out $env(OUT) } else { set out build }
    if {![info exists env(CELLS)] || [llength $env(CELLS)] == 0} { error "CELLS is empty" }
    file mkdir $out/gds $out/lef

    # old views go first, so a failed run leaves none to be taken as new
    foreach entry $env(CELLS) {
        set cell [cell_of $entry]
        file delete $out/gds/$cell.gds $out/lef/$cell.lef
    }

    # magic writes its own timestamp into gds, so fix it for repeatable output
    gds datestamp 0

    set failed {}
    foreach entry $env(CELLS) {
        set cell [cell_of $entry]
        if {[catch {write_views $entry $out $kit} message]} {
            puts stderr "views: $cell failed: $message"
            file delete $out/gds/$cell.gds $out/lef/$cell.lef
            lappend failed $cell
        } else {
            puts "views: $cell"
        }
    }
    if {[llength $failed]} { error "no views of [join $failed {, }]" }
} message]} {
    puts stderr "views: $message"
    exit 1
}
quit -noprompt
