# sehold block flow: standalone OpenROAD Tcl (not ORFS).
# Inputs (environment):
#   SEHOLD_KIT_TECH_LEF  kit tech LEF (layers, vias)
#   SEHOLD_LEF           "views/lef/sehold_tech.lef views/lef/sehold.lef"
#   SEHOLD_LIB           Liberty file
#   SEHOLD_CDL           cell CDL files (for write_cdl), space separated
#   SEHOLD_VERILOG SEHOLD_SDC SEHOLD_TOP  the design
#   SEHOLD_OUT           output directory (build/block/<top>)
#   SEHOLD_RCX           OpenRCX rules file for extract_parasitics
#   SEHOLD_UTIL          core utilisation in percent (default 45)
#   SEHOLD_THREADS       threads (default 2)
# Writes into SEHOLD_OUT: <top>.def <top>.odb <top>.cdl <top>.spef <top>.v
# flow.rpt (numbers for the report) and drt.rpt (router violations).
# Any failed step stops with an error naming it.
# what each cell is: the manifest (cells/cells.tcl)
source [file join [file dirname [file normalize [info script]]] .. tcl manifest.tcl]
proc need {var} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts stderr "flow.tcl: environment variable $var is not set"; exit 1
    }
    return $::env($var)
}
proc stage {name} { puts "\n======== $name ([clock format [clock seconds] -format %T])" }
proc bail {msg} { puts stderr "flow.tcl: FAILED: $msg"; exit 1 }

set top     [need SEHOLD_TOP]
set out     [need SEHOLD_OUT]
set lib     [need SEHOLD_LIB]
set util    [expr {[info exists ::env(SEHOLD_UTIL)] ? $::env(SEHOLD_UTIL) : 45}]
set threads [expr {[info exists ::env(SEHOLD_THREADS)] ? $::env(SEHOLD_THREADS) : 2}]
# the kit files come from block/run_flow.sh (which checks them with tcl/kit.tcl); a missing one is a tool error
foreach v {SEHOLD_KIT_TECH_LEF SEHOLD_RCX} { if {![file readable [need $v]]} { puts stderr "flow.tcl: kit file missing: $::env($v)"; exit 2 } }
foreach f [list [need SEHOLD_KIT_TECH_LEF] {*}[need SEHOLD_LEF] $lib [need SEHOLD_VERILOG] \
               [need SEHOLD_SDC] [need SEHOLD_RCX] {*}[need SEHOLD_CDL]] {
    if {![file readable $f]} { bail "input file '$f' is not readable" }
}
file mkdir $out
set_thread_count $threads

stage "read"
read_lef $::env(SEHOLD_KIT_TECH_LEF)
foreach f $::env(SEHOLD_LEF) { read_lef $f }
read_liberty $lib
read_verilog $::env(SEHOLD_VERILOG)
link_design $top
read_sdc $::env(SEHOLD_SDC)
# Every logic cell in the design needs a Liberty cell, or STA would treat it
# as a black box and its paths would vanish. No exception.
set nolib {}
foreach inst [[ord::get_db_block] getInsts] {
    set m [[$inst getMaster] getName]
    if {[get_lib_cells -quiet */$m] eq "" && $m ni $nolib} { lappend nolib $m }
}
if {[llength $nolib]} { bail "cells without a Liberty cell in $lib: [join $nolib {, }]" }
source [file join [file dirname [info script]] rc.tcl]

stage "floorplan"
# Rows alternate R0 / MX: a sehold cell has VSS at its bottom edge, so in a
# flipped (MX) row its VDD is at the bottom; the rail check verifies this.
initialize_floorplan -site sehold_site -utilization $util -aspect_ratio 1.0 \
    -core_space {5.04 5.04 4.8 4.8}
make_tracks
# Every sehold cell carries its own substrate/well rings, so no periodic tap
# is needed; sehold_tap is placed only as the end cap of every row.
place_endcaps -left_edge sehold_tap -right_edge sehold_tap -prefix ENDCAP_

stage "pdn"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
# Metal1 rails on the cell rails (0.48 wide, on every row boundary) and
# vertical Metal4 stripes above, connected down through Via1..Via3.
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 20.16 -offset 4.8
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

stage "global placement"
global_placement -density [expr {$util/100.0 + 0.15}] -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density [expr {$util/100.0 + 0.15}]
detailed_placement
if {[catch {check_placement -verbose} msg]} { bail "check_placement after placement: $msg" }

stage "clock tree"
set n_regs [llength [all_registers]]
if {$n_regs == 0} {
    bail "design has no registers: no clock tree to build and no clocked path to time"
} else {
    clock_tree_synthesis -buf_list {sehold_buf_x2 sehold_buf_x8} -root_buf sehold_buf_x8 \
        -sink_clustering_enable
}
set_propagated_clock [all_clocks]
detailed_placement
if {[catch {check_placement -verbose} msg]} { bail "check_placement after CTS: $msg" }
estimate_parasitics -placement
report_checks -path_delay min_max -format full_clock_expanded

stage "fill"
filler_placement [lreverse [manifest::cells -kind fill]]
global_connect
if {[catch {check_placement -verbose} msg]} { bail "check_placement after fill: $msg" }

stage "global route"
write_db $out/$top.preroute.odb
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
global_route -congestion_iterations 50 -verbose

stage "detailed route"
detailed_route -output_drc $out/drt.rpt -droute_end_iter 64 -verbose 1
set drv [detailed_route_num_drvs]
if {$drv != 0} { bail "detailed_route left $drv violations (see $out/drt.rpt)" }

stage "write"
# Layout products are written BEFORE extract_parasitics: in OpenROAD 26Q2
# extract_parasitics drops the router's min-area patches (RECT segments) from
# the wires in the database, which leaves Metal2 islands below 0.144 um2
# (kit DRC M2.d) in anything written after it.
write_def $out/$top.def.tmp
write_db $out/$top.odb.tmp
# Netlist for STA: physical-only cells (fill, tap) have no timing view.
# physical-only cells: the fill and tap cells of the manifest
set PHYS [manifest::cells -kind fill,tap]
set phys {}
foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] { if {[$m getName] in $PHYS} { lappend phys [$m getName] } }
}
write_verilog -remove_cells $phys $out/$top.v.tmp
write_cdl -masters $::env(SEHOLD_CDL) $out/$top.cdl.tmp

stage "extract"
extract_parasitics -ext_model_file $::env(SEHOLD_RCX)
write_spef $out/$top.spef.tmp
report_checks -path_delay min_max -format full_clock_expanded

# Numbers for the report, one "key value" per line.
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
set n_inst 0; set n_std 0; set a_std 0.0; set a_phys 0.0; set counts [dict create]
foreach inst [$block getInsts] {
    incr n_inst
    set m [$inst getMaster]
    set a [expr {[$m getWidth] * [$m getHeight] / double($dbu*$dbu)}]
    dict incr counts [$m getName]
    if {[$m getName] in $PHYS} { set a_phys [expr {$a_phys + $a}] } else { incr n_std; set a_std [expr {$a_std + $a}] }
}
set core_a [expr {[$core dx] * [$core dy] / double($dbu*$dbu)}]
report_wire_length -net * -detailed_route -file $out/wirelength.csv
set wl 0.0
set fh [open $out/wirelength.csv]
foreach line [split [read $fh] \n] {
    if {[regexp {^drt: \S+ ([0-9.]+) } $line -> l]} { set wl [expr {$wl + $l}] }
}
close $fh
set r [open $out/flow.rpt.tmp w]
puts $r "die_um [format %.2f [expr {[$die dx]/double($dbu)}]] [format %.2f [expr {[$die dy]/double($dbu)}]]"
puts $r "core_um [format %.2f [expr {[$core dx]/double($dbu)}]] [format %.2f [expr {[$core dy]/double($dbu)}]]"
puts $r "instances $n_inst"
puts $r "logic_instances $n_std"
puts $r "utilisation_pct [format %.1f [expr {100.0*$a_std/$core_a}]]"
puts $r "wirelength_um [format %.1f $wl]"
puts $r "drt_violations $drv"
dict for {m c} $counts { puts $r "master $m $c" }
close $r
foreach f [list $top.spef $top.def $top.odb $top.v $top.cdl flow.rpt] { file rename -force $out/$f.tmp $out/$f }
puts "flow.tcl: done"
exit 0
