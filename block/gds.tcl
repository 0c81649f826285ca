proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

if {[catch {
    set top [setting DESIGN_NAME ""]
    if {$top eq ""} { error "DESIGN_NAME is not set" }
    set out [setting BLOCK_OUT build/block]
    set cells [setting CELLS ""]
    if {[llength $cells] == 0} { error "CELLS is empty" }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set techlef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    set def $out/$top.def
    set gds $out/$top.gds
    foreach file [list $techlef $def] {
        if {![file isfile $file]} { error "no file $file" }
    }
    file delete $gds

    # the cells' own layouts, loaded before the DEF names them
    foreach cell $cells {
        set mag cells/$cell/$cell.mag
        if {![file isfile $mag]} { error "no layout $mag" }
        addpath cells/$cell
        load $mag -fail
        if {[cellname list window] ne $cell} { error "magic loaded [cellname list window] in place of $cell" }
    }

    # the technology LEF gives the router's fixed vias. It is the only LEF
    # read, so that no cell is taken from an abstract
    lef read $techlef
    def read $def
    load $top
    if {[cellname list window] ne $top} { error "magic holds no $top after reading $def" }

    gds datestamp 0
    select top cell
    gds write $gds
    if {![file isfile $gds] || [file size $gds] == 0} { error "magic wrote no $gds" }
    puts "gds: $gds"
} message]} {
    puts stderr "gds: $message"
    exit 1
}
quit -noprompt
