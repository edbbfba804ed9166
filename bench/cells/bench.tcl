# Cell bench (tclsh): write the ngspice deck for one cell, run it, parse it.
#
# usage: tclsh bench/cells/bench.tcl CELL NETLIST OUTDIR
#
# CELL is a sehold cell of the cell report (bench cells in cells/cells.tcl)
# or its kit counterpart (its kind and pins come from there). NETLIST is its
# C-extracted netlist: a sehold cell's .subckt CELL, or a kit cell's flat
# deck (build/kit/CELL.pex.spice, wrapped in .subckt with the kit CDL's pin
# order); the extracted sg13_lv_* subckt calls get pre_layout=0 (the model
# would otherwise add its own estimated parasitics on top of the extracted
# ones). Netlist preparation and ngspice run: tcl/spice.tcl (spice::prep,
# spice::run).
# Corner: mos_tt, VDD 1.20 V, 27 C.
#
# logic bench (FO4):
#   Vin: 0 -> 1.2 V ramp, 50 ps 0-100 %, at 100 ps, back at 1.1 ns.
#   Xdrv: one copy of the cell, driven by Vin, loaded by the DUT and three
#         more copies (so the DUT input has an FO4 slope from its own kind).
#   Xdut: the cell under test, input through a 0 V source Vm (the ammeter).
#   Xl1..Xl4: four copies of the same cell, their inputs on the DUT output,
#         their outputs open.
#   tpd_rise/fall: DUT input 50 % -> DUT output 50 %, output rising / falling.
#   tr/tf: DUT output 20-80 % slews.  cin: input capacitance of the DUT pin =
#   charge through Vm over each input transition / VDD, mean of rise and fall
#   (includes the Miller charge of the switching cell).
# tiehi/tielo bench: vout = output voltage, open; isc = current the output
#   delivers into a 0 V (tiehi) / 1.2 V (tielo) source (its drive).
# Writes OUTDIR/{deck.cir,cell.spice,.spiceinit,ngspice.log} and, last,
# OUTDIR/result.txt ("key value" per line, SI units).

proc die {msg} { puts stderr "bench: $msg"; exit 1 }

if {[llength $argv] != 3} { die "usage: tclsh bench/cells/bench.tcl CELL NETLIST OUTDIR" }
lassign $argv cell netlist outdir
set here [file dirname [file normalize [info script]]]
# the kit files this bench uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join $here .. .. tcl kit.tcl]
kit::require cells_bench
source [file join $here .. .. tcl spice.tcl]
set VDD 1.2

# --- the cell's kind and pins: its row of the cell report (cells/cells.tcl)
source [file join $here .. .. tcl manifest.tcl]
if {[catch {manifest::cells_row $cell} row]} { die $row }
lassign $row s kind i o kc ki ko
if {$s eq $cell} { set pin_in $i; set pin_out $o } else { set pin_in $ki; set pin_out $ko }
if {$kind ni {logic tiehi tielo}} { die "cell '$cell' has kind '$kind': nothing to simulate" }

# --- netlist: the one preparation (subckt ports, pre_layout=0; a kit cell's
# flat deck wrapped with the kit CDL's pin order)
if {![file readable $netlist]} { die "$cell: netlist '$netlist' not found" }
set popt {}
if {$s ne $cell} {
    if {[catch {spice::kit_ports $cell} kp]} { die $kp }
    set popt [list -ports $kp]
}
if {[catch {spice::prep $cell $netlist {*}$popt} net]} { die $net }
set ports [dict get $net ports]
if {$ports eq ""} { die "$cell: no '.subckt $cell' in $netlist" }
foreach p [list VDD VSS {*}[lsearch -all -inline -not [list $pin_in $pin_out] -]] {
    if {[lsearch -exact $ports $p] < 0} { die "$cell: port $p not in '.subckt $cell $ports'" }
}
foreach p $ports {
    if {$p ni [list VDD VSS $pin_in $pin_out]} { die "$cell: unexpected port '$p' in '.subckt $cell $ports'" }
}

# instance line: map in -> $a, out -> $y
proc inst {name a y} {
    global ports pin_in pin_out cell
    set nodes {}
    foreach p $ports {
        if {$p eq $pin_in} { lappend nodes $a } elseif {$p eq $pin_out} { lappend nodes $y } else { lappend nodes $p }
    }
    return "X$name [join $nodes] $cell"
}

file mkdir $outdir
foreach g [glob -nocomplain $outdir/result.txt] { file delete $g }
set f [open $outdir/cell.spice w]; puts -nonewline $f [dict get $net text]; close $f

set d {}
lappend d "* $kind bench of $cell (bench/cells/bench.tcl), mos_tt, 1.20 V, 27 C"
lappend d ".lib cornerMOSlv.lib mos_tt" ".include cell.spice" ".temp 27" ".option reltol=1e-4"
lappend d "Vdd VDD 0 $VDD" "Vss VSS 0 0"
set keys {}
if {$kind eq "logic"} {
    lappend d "Vin in 0 PULSE(0 $VDD 100p 50p 50p 950p 2n)"
    lappend d [inst drv in a]
    lappend d "Vm a a_dut 0"
    lappend d [inst dut a_dut y]
    foreach k {1 2 3} { lappend d [inst s$k a s$k] }
    foreach k {1 2 3 4} { lappend d [inst l$k y o$k] }
    set lo [expr {0.2*$VDD}]; set mid [expr {0.5*$VDD}]; set hi [expr {0.8*$VDD}]
    lappend d ".tran 0.5p 2.2n"
    lappend d ".meas tran tpd_rise trig v(a_dut) val=$mid cross=1 targ v(y) val=$mid rise=1"
    lappend d ".meas tran tpd_fall trig v(a_dut) val=$mid cross=2 targ v(y) val=$mid fall=1"
    lappend d ".meas tran tr trig v(y) val=$lo rise=1 targ v(y) val=$hi rise=1"
    lappend d ".meas tran tf trig v(y) val=$hi fall=1 targ v(y) val=$lo fall=1"
    lappend d ".meas tran q1 integ i(Vm) from=50p to=1.05n"
    lappend d ".meas tran q2 integ i(Vm) from=1.05n to=2.05n"
    set keys {tpd_rise tpd_fall tr tf q1 q2}
} else {
    set force [expr {$kind eq "tiehi" ? 0 : $VDD}]
    lappend d [inst open - y1]
    lappend d [inst short - y2]
    lappend d "Vf y2 0 $force"
    lappend d ".tran 1p 100p"
    lappend d ".meas tran vout find v(y1) at=90p"
    lappend d ".meas tran isc find i(Vf) at=90p"
    set keys {vout isc}
}
lappend d ".end"

# --- run (OUTDIR/deck.cir, OUTDIR/.spiceinit, log OUTDIR/ngspice.log)
if {[catch {spice::run $outdir deck.cir [join $d \n] -log ngspice.log -need $keys -strict 0} vals]} {
    die "$cell: $vals"
}
set res [list "cell $cell" "kind $kind"]
if {$kind eq "logic"} {
    set q1 [expr {abs([dict get $vals q1])}]; set q2 [expr {abs([dict get $vals q2])}]
    foreach k {tpd_rise tpd_fall tr tf} { lappend res "$k [dict get $vals $k]" }
    lappend res "tpd_avg [expr {([dict get $vals tpd_rise] + [dict get $vals tpd_fall]) / 2.0}]"
    lappend res "cin_rise_fall [expr {$q1 / $VDD}] [expr {$q2 / $VDD}]"
    lappend res "cin [expr {($q1 + $q2) / 2.0 / $VDD}]"
} else {
    lappend res "vout [dict get $vals vout]" "isc [expr {abs([dict get $vals isc])}]"
}
set f [open $outdir/result.txt.tmp w]; puts $f [join $res \n]; close $f
file rename -force $outdir/result.txt.tmp $outdir/result.txt
puts "bench: $cell: [join [lrange $res 2 end] {; }]"
