# writes build/gds/CELL.gds and build/lef/CELL.lef for each cell in $env(CELLS)
file mkdir build/gds build/lef
set failed 0

foreach cell $env(CELLS) {
    set mag cells/$cell/$cell.mag
    if {![file exists $mag]} {
        puts stderr "views: no layout $mag"
        set failed 1
        continue
    }
    load $mag
    select top cell

    # magic writes its own timestamp into gds, so fix it for repeatable output
    gds datestamp 0
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
    puts "views: $cell"
}

if {$failed} { exit 1 }
quit -noprompt
