# Magic batch script: C-extract kit standard cells from the kit GDS for the
# characteriser's calibration (into build/, never committed).
#   SEHOLD_KIT_CELLS="sg13g2_inv_1 sg13g2_dfrbp_1" SEHOLD_KIT_OUT=build/char/kit \
#   magic -dnull -noconsole -rcfile <kit magicrc> char/kit_extract.tcl
# the kit files this extraction uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join [file dirname [file normalize [info script]]] .. tcl kit.tcl]
kit::require kit_extract
set out [file normalize $env(SEHOLD_KIT_OUT)]
set tmp $out/tmp.[pid]
file mkdir $tmp
set rc 0
if {[catch {
    cd $tmp
    gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
    foreach c $env(SEHOLD_KIT_CELLS) {
        load $c
        select top cell
        extract style ngspice()
        extract do local
        extract do capacitance
        extract do coupling
        extract all
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice -o $c.pex.spice
        if {![file exists $c.pex.spice]} { error "$c: no netlist written" }
    }
    foreach c $env(SEHOLD_KIT_CELLS) { file rename -force $c.pex.spice $out/$c.pex.spice }
} msg]} { puts stderr "ERROR: $msg"; set rc 1 }
cd $out
file delete -force $tmp
exit $rc
