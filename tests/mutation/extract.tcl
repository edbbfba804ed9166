# Magic re-extraction of a (damaged or original) GDS, with the build's one
# extraction procedure (tcl/extract.tcl, extract::cell, as tcl/template.tcl's
# sehold::finish runs it):
#   CELL.lvs.spice  extract style ngspice(lvs); ext2spice lvs   (netgen LVS)
#   CELL.pex.spice  extract style ngspice(); C and coupling     (simulation)
# usage: MUT_GDS=x.gds MUT_CELL=top MUT_OUT=dir magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl
source [file join [file dirname [file normalize [info script]]] .. .. tcl extract.tcl]
foreach v {MUT_GDS MUT_CELL MUT_OUT} {
    if {![info exists ::env($v)]} { puts "ERROR: extract.tcl: $v not set"; quit -noprompt }
}
set gds [file normalize $::env(MUT_GDS)]
set c $::env(MUT_CELL)
set out [file normalize $::env(MUT_OUT)]
if {![file exists $gds]} { puts "ERROR: extract.tcl: no GDS $gds"; quit -noprompt }
file mkdir $out
gds read $gds
if {[lsearch [cellname list allcells] $c] < 0} { puts "ERROR: extract.tcl: cell $c not in $gds"; quit -noprompt }
if {[catch {extract::cell $c $out {lvs pex}} msg]} { puts "ERROR: extract.tcl: $msg"; quit -noprompt }
puts "extract.tcl: wrote $out/$c.lvs.spice $out/$c.pex.spice"
quit -noprompt
