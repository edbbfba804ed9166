# Magic batch script: C-extract kit reference cells (sg13g2_*, read only) from
# the kit GDS at run time into one folder, build/kit/ (never committed). The
# one Make rule is $(B)/kit/%.pex.spice (mk/kit.mk); its consumers are the
# flop benches and the metastability sweep (bench/ff/sim.tcl), the
# characteriser's calibration (char/) and the cell report (bench/cells/).
#   KIT_CELLS="sg13g2_inv_1 sg13g2_dfrbp_1" KIT_OUT=build/kit \
#   magic -dnull -noconsole -rcfile <kit magicrc> tcl/kit_extract.tcl
# Writes KIT_OUT/CELL.pex.spice (extract::cell, tcl/extract.tcl: via temporary
# names), Magic's plain output: the kit GDS carries pin labels but no Magic
# ports, so the deck is flat; the netlist preparation wraps it in .subckt with
# the kit CDL's pin order (tcl/spice.tcl: spice::prep -ports [spice::kit_ports CELL]).
# Exit 1 with "ERROR: ..." on a failure, 2 when kit files are missing.
set here [file dirname [file normalize [info script]]]
# the kit files this extraction uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join $here kit.tcl]
kit::require kit_extract
source [file join $here extract.tcl]
set rc 0
if {[catch {
    foreach v {KIT_CELLS KIT_OUT} {
        if {![info exists env($v)] || [string trim $env($v)] eq ""} { error "$v not set" }
    }
    set out [file normalize $env(KIT_OUT)]
    set gds $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    gds read $gds
    foreach c $env(KIT_CELLS) {
        if {![string match sg13g2_* $c]} { error "'$c' is not a kit cell (sg13g2_*)" }
        if {[lsearch -exact [cellname list allcells] $c] < 0} { error "cell $c not in $gds" }
        extract::cell $c $out pex
        puts "kit_extract: wrote $out/$c.pex.spice"
    }
} msg]} {
    puts stderr "ERROR: kit_extract: $msg"
    set rc 1
}
exit $rc
