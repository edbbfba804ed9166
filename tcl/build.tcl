# Batch entry: magic -dnull -noconsole -rcfile <kit magicrc> tcl/build.tcl
# with env SEHOLD_CELL (cell name) and SEHOLD_BUILD (build directory).
set here [file dirname [file normalize [info script]]]
source $here/template.tcl
foreach f [lsort [glob $here/../cells/*.tcl]] { source $f }
# SEHOLD_EXTRA: extra cell-list files (used by tests/cases to feed bad input)
if {[info exists env(SEHOLD_EXTRA)]} { foreach f $env(SEHOLD_EXTRA) { source $f } }

# Build one cell of the manifest with its builder (cells/cells.tcl)
proc sehold::build {name builddir} {
    variable MANIFEST
    if {![dict exists $MANIFEST $name]} {
        fail "unknown cell '$name' (known: [join [dict keys $MANIFEST] {, }])"
    }
    set spec [dict get $MANIFEST $name builder]
    sehold::[lindex $spec 0] $name {*}[lrange $spec 1 end]
    finish $builddir
}
set rc 0
if {[catch {sehold::build $env(SEHOLD_CELL) $env(SEHOLD_BUILD)} msg]} {
    puts stderr "ERROR: $msg\n$::errorInfo"
    foreach t [glob -nocomplain $env(SEHOLD_BUILD)/tmp.$env(SEHOLD_CELL).*] { file delete -force $t }
    set rc 1
}

exit $rc
