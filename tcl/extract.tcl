# C-only extraction of the cell named in UNCEFF_CELL, run in its work folder

if {[catch {
    set cell $env(UNCEFF_CELL)

    # load the copy in the work folder, never the kit's own file
    load ./$cell
    select top cell

    # ports and boundary for the cell view
    set layout [open $cell.layout w]
    set index [port first]
    while {$index != -1} {
        puts $layout "port $index [port $index name] [port $index class] [port $index use]"
        set index [port $index next]
    }
    if {![catch {property FIXED_BBOX} fixed] && [llength $fixed] == 4} {
        units internal
        box values {*}$fixed
        units microns
        puts $layout "boundary [box values]"
    }
    close $layout

    # extract path keeps the .ext out of the folder the cell came from
    extract path .
    extract no resistance
    extract do capacitance
    extract do coupling
    extract all

    # lvs comes first, because it resets cthresh and would drop every capacitor
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh infinite
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
} message]} {
    puts stderr "extract.tcl: $message"
    exit 1
}
quit -noprompt
