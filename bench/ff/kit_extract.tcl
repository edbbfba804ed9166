# Magic batch script: extract one kit standard cell (reference only) from the
# kit GDS with C parasitics, into the build tree. Never copied into the repo.
#   env KIT_CELL=<sg13g2_cell> KIT_OUT=<path/to/cell.pex.spice>
# The kit GDS carries pin labels but no Magic ports, so ext2spice writes a
# bare deck; the .subckt wrapper is added by bench/ff/sim.tcl (netlist prep)
# with the pin order of the kit CDL.
# the kit files this extraction uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join [file dirname [file normalize [info script]]] .. .. tcl kit.tcl]
kit::require kit_extract
set cell $env(KIT_CELL)
set out  $env(KIT_OUT)
set gds  $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
set rc 0
if {[catch {
    set tmp [file dirname $out]/tmp.$cell.[pid]
    file mkdir $tmp
    cd $tmp
    gds read $gds
    if {[lsearch [cellname list allcells] $cell] < 0} { error "cell $cell not in $gds" }
    load $cell
    select top cell
    extract style ngspice()
    extract do local
    extract do capacitance
    extract do coupling
    extract all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $cell.pex.spice
    if {![file exists $cell.pex.spice]} { error "ext2spice wrote nothing for $cell" }
    file rename -force $cell.pex.spice $out
    cd ..
    file delete -force $tmp
} msg]} {
    puts stderr "ERROR: kit_extract $cell: $msg"
    set rc 1
}
exit $rc
