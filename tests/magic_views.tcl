file mkdir $env(OUT)/gds $env(OUT)/lef

foreach mag $env(MAGS) {
    set cell [file rootname [file tail $mag]]
    load $mag
    select top cell
    gds datestamp 0
    gds write $env(OUT)/gds/$cell.gds
    lef write $env(OUT)/lef/$cell.lef
    puts "views: $cell"
}

quit -noprompt
