# Magic batch: C-extract kit reference cells from the kit GDS the same way
# tcl/template.tcl extracts sehold cells (style ngspice(), local, capacitance,
# coupling, cthresh 0, rthresh 0). Env: KIT_GDS, KIT_CELLS (space list), OUTDIR.
# KIT_CDL gives each cell's pin order: the extracted top-level netlist is
# wrapped in ".subckt <cell> <pins>" (its nets carry the pin label names).
# Writes OUTDIR/<cell>.pex.spice (via temp names). Never commit the outputs.
# the kit files this extraction uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join [file dirname [file normalize [info script]]] .. .. tcl kit.tcl]
kit::require kit_extract
set gdsf $env(KIT_GDS)
set pinorder [dict create]
set f [open $env(KIT_CDL)]
while {[gets $f line] >= 0} {
    if {[regexp -nocase {^\.SUBCKT\s+(\S+)\s+(.*)$} $line -> n pins]} { dict set pinorder $n $pins }
}
close $f
set out  $env(OUTDIR)
file mkdir $out
set tmp $out/tmp.[pid]
file mkdir $tmp
cd $tmp
gds readonly true
gds read $gdsf
foreach c $env(KIT_CELLS) {
    if {[lsearch [cellname list allcells] $c] < 0} {
        puts stderr "ERROR kit_extract: cell '$c' not in $gdsf"
        exit 1
    }
    load $c
    select top cell
    extract style ngspice()
    extract do local
    extract do capacitance
    extract do coupling
    extract all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice -o $c.raw.spice
    if {![file exists $c.raw.spice] || ![dict exists $pinorder $c]} {
        puts stderr "ERROR kit_extract: $c: no netlist written or no pin order in $env(KIT_CDL)"
        exit 1
    }
    set f [open $c.raw.spice]; set body [read $f]; close $f
    set pins [dict get $pinorder $c]
    foreach p $pins {
        if {![regexp "\\m[string map {\[ \\[ \] \\]} $p]\\M" $body]} {
            puts stderr "ERROR kit_extract: $c: pin $p not found in the extracted netlist"
            exit 1
        }
    }
    set f [open $c.pex.spice w]
    puts $f "* Magic C-extracted from the kit GDS by bench/cells/kit_extract.tcl\n.subckt $c $pins\n$body\n.ends $c"
    close $f
}
foreach c $env(KIT_CELLS) { file rename -force $c.pex.spice $out/$c.pex.spice }
cd $out
file delete -force $tmp
quit -noprompt
