# tclsh bench/ff/check_cells.tcl WHAT "KNOWN CELLS" CELL... : every requested
# cell must be one the bench knows (KNOWN CELLS: the manifest's cells of the
# bench) and be declared in cells/cells.tcl (a sehold cell: laid out; a kit
# cell: read from the kit). A missing flop stops the target with a clear
# message instead of being skipped.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl manifest.tcl]
lassign $argv what known
set cells [lrange $argv 2 end]
set bad 0
if {![llength $cells]} { puts stderr "$what: ERROR: no cells given (the cell list is empty)"; exit 1 }
foreach c $cells {
    if {$c ni $known} {
        puts stderr "$what: ERROR: unknown cell '$c' (known: [join $known {, }])"; set bad 1; continue
    }
    if {![manifest::has $c]} {
        puts stderr "$what: ERROR: cell '$c' is not laid out yet (not in cells/cells.tcl), so it cannot be measured. Set the cell list variable named above to a subset to run the others; the report then names what is missing."
        set bad 1
    }
}
exit $bad
