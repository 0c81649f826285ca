# writes OUT/gds/CELL.gds and OUT/lef/CELL.lef for each entry of $env(CELLS),
# a cell name under cells/ or the path of a .mag file
if {[info exists env(OUT)]} { set out $env(OUT) } else { set out build }
file mkdir $out/gds $out/lef
set failed 0

foreach entry $env(CELLS) {
    if {[file extension $entry] eq ".mag"} {
        set mag $entry
    } else {
        set mag cells/$entry/$entry.mag
    }
    if {![file exists $mag]} {
        puts stderr "views: no layout $mag"
        set failed 1
        continue
    }
    set cell [file rootname [file tail $mag]]
    load $mag
    select top cell

    # magic writes its own timestamp into gds, so fix it for repeatable output
    gds datestamp 0
    gds write $out/gds/$cell.gds
    lef write $out/lef/$cell.lef
    puts "views: $cell"
}

if {$failed} { exit 1 }
quit -noprompt
