# bench/meta/meta.tcl: metastability of the first stage of one cell at one
# corner / temperature / D direction, measured with ngspice.
#
# tclsh bench/meta/meta.tcl CELL CORNER TEMP DIR OUT [tight]
#   CELL    one of meta::CELLS (the cells of bench meta in cells/cells.tcl)
#   CORNER  tt (1.2 V) | ss (1.08 V)    TEMP -40..150 (C)    DIR rise | fall
#   tight   tightened tolerances (reltol 1e-7, gear, 1 ps max step, 1e-21 s
#           bisection) to show that they do not move the result
# OUT is a Tcl dict (text); OUT.dat the sweep table. Exit 1 with "meta: ERROR"
# on bad input or a failed simulation (nothing written then).
#
# Fixture, the same for every cell: CLK pin driven by sehold_inv_x2 and D by
# sehold_inv_x1, each fed by a smooth (tanh) source with 50 ps 20-80 % edges
# (the resulting pin slews are measured and reported); Q carries four
# sehold_inv_x1 inputs (FO4 of an X1 inverter). Kit cells: RESET_B tied to
# VDD, Q_N open. Inside a synchroniser the first stage drives the next stage
# as laid out.
#
# Method:
#  1. Nominal run: D 1 ns before the capture edge; CLK->Q after the
#     cell's latency (1 edge for a flop, N for an N-stage synchroniser).
#  2. Bisection of the D source edge time td against the capture edge until
#     the bracket is narrower than BISECT_TOL; a step asks only which side
#     the first-stage master latch ends on. A failed simulation aborts.
#  3. Sweep |td - td0| from SWEEP_LO to SWEEP_HI on both sides; for each
#     point: resolution time = CLK pin 50 % -> the master's two nodes differ
#     by VDD/2 (Q is recorded beside it; the master is where tau is read, see
#     docs/metastability.md), and the side it resolved to (must match).
# The fits (bench/meta/fit.tcl) are made from the stored rows by
# bench/meta/report.tcl, so a change of the fit does not re-run ngspice.
set here [file dirname [file normalize [info script]]]
source [file join $here .. ff sim.tcl]

namespace eval meta {
    # the cells of the metastability bench (cells/cells.tcl: bench meta)
    variable CELLS [manifest::cells -from all -bench meta]
    variable TCLK0 0.2e-9     ;# initialising clock edge (source time)
    variable TCLK  2.5e-9     ;# capture clock edge (source time)
    variable TP    1.5e-9     ;# clock period of the extra edges of the nominal run
    variable EARLY 1.0e-9     ;# D lead of the nominal (captured) reference run
    variable LATE  0.5e-9     ;# D lag of the not-captured reference run
    variable EDGE  50e-12     ;# source 20-80 % edge
    variable SWEEP_LO 1e-17
    variable SWEEP_HI 1e-10
    variable PER_DECADE 3
    variable NORMAL {reltol 1e-6 method gear maxstep 5e-12 bisect 1e-20}
    variable TIGHT  {reltol 1e-7 method gear maxstep 1e-12 bisect 1e-21}
}

proc meta::stages {cell} { manifest::get $cell stages }

# nedges: rising clock edges from the capture edge on (1 = capture only,
# CLK then stays high so the master is never reopened).
proc meta::deck {ctx td tstop nedges} {
    variable TCLK0; variable TCLK; variable EDGE; variable TP
    dict with ctx {}
    set vdd [sim::corner_vdd $corner]
    set n [sim::netlist $cell]
    set pins [dict create CLK clk D d Q q VDD vdd VSS vss]
    if {[sim::is_kit $cell]} {
        dict set pins RESET_B vdd
        if {"Q_N" in [dict get $n ports]} { dict set pins Q_N qn }
    }
    # pin waveforms; the sources carry their complements (inverter drivers)
    set clk "[sim::step $TCLK0 $EDGE]-[sim::step [expr {$TCLK0+0.6e-9}] $EDGE]+[sim::step $TCLK $EDGE]"
    for {set k 1} {$k < $nedges} {incr k} {
        set tr [expr {$TCLK + $k*$TP}]
        append clk "-[sim::step [expr {$tr - $TP/2}] $EDGE]+[sim::step $tr $EDGE]"
    }
    if {$dir eq "rise"} { set ds "$vdd*(1-[sim::step $td $EDGE])" } else { set ds "$vdd*[sim::step $td $EDGE]" }
    set h [expr {$vdd / 2.0}]
    set last [expr {$nedges + 1}]
    set d "* metastability: $cell $corner $temp C, D $dir, td=$td
.lib cornerMOSlv.lib mos_$corner
[sim::includes [list $cell sehold_inv_x1 sehold_inv_x2]]
.temp $temp
.option reltol=[dict get $opts reltol] method=[dict get $opts method] abstol=1e-13 vntol=1e-7 chgtol=1e-17
VDD vdd 0 $vdd
VSS vss 0 0
BCLK clks 0 V=$vdd*(1-($clk))
BD ds 0 V=$ds
[sim::inst CI sehold_inv_x2 {A clks Y clk VDD vdd VSS vss}]
[sim::inst DI sehold_inv_x1 {A ds Y d VDD vdd VSS vss}]
[sim::inst DUT $cell $pins]
"
    for {set i 0} {$i < 4} {incr i} {
        append d "[sim::inst L$i sehold_inv_x1 [list A q Y nc$i VDD vdd VSS vss]]\n"
    }
    set tstop [format %.2e [expr {ceil($tstop * 1e11) / 1e11}]]
    set tm [expr {$tstop - 2e-12}]
    append d "EMD md 0 xdut.[lindex $master 0] xdut.[lindex $master 1] 1
.tran 1e-12 $tstop 0 [dict get $opts maxstep]
.meas tran dfin find v(md) at=$tm
.meas tran qfin find v(q) at=$tm
.meas tran tres_p trig v(clk) val=$h rise=2 targ v(md) val=$h cross=last
.meas tran tres_n trig v(clk) val=$h rise=2 targ v(md) val=-$h cross=last
.meas tran tcq trig v(clk) val=$h rise=$last targ v(q) val=$h cross=last
.meas tran tdc trig v(d) val=$h cross=1 targ v(clk) val=$h rise=2
.meas tran clk_tr trig v(clk) val=[expr {0.2*$vdd}] rise=2 targ v(clk) val=[expr {0.8*$vdd}] rise=2
[expr {$dir eq "rise" ? ".meas tran d_tr trig v(d) val=[expr {0.2*$vdd}] rise=1 targ v(d) val=[expr {0.8*$vdd}] rise=1" : ".meas tran d_tr trig v(d) val=[expr {0.8*$vdd}] fall=1 targ v(d) val=[expr {0.2*$vdd}] fall=1"}]
.end
"
    return $d
}

# One simulation at D source time td. Returns the measurements plus
#   state  +1: master ended on the side early D puts it (captured), -1: not
#   tres   resolution time (s) or nan if the master never crossed (D far late)
# tstop grows until the master has resolved and Q had 0.6 ns to follow.
proc meta::sim1 {ctx td {nedges 1} {needq 1}} {
    variable TCLK; variable TP
    dict with ctx {}
    set tstop [expr {$TCLK + ($nedges-1)*$TP + 1.0e-9}]
    # start from the stop time the previous run needed (the runs close in on
    # the balance point, so the next one needs about as long)
    if {[info exists ::meta::hint] && $::meta::hint > $tstop} { set tstop $::meta::hint }
    for {set k 0} {$k < 5} {incr k} {
        set name [format "s%04d" [incr ::meta::nrun]]
        set r [sim::run $rundir $name [deck $ctx [format %.20e $td] $tstop $nedges]]
        foreach key {dfin qfin} {
            if {![dict exists $r $key]} { sim::fail "$cell $corner $temp $dir: measurement $key missing (log $rundir/$name.log)" }
        }
        set df [dict get $r dfin]
        if {abs($df) > $half} {
            set key [expr {$df > 0 ? "tres_p" : "tres_n"}]
            if {![dict exists $r $key] || !$needq} break
            if {$TCLK + [dict get $r $key] + 0.6e-9 < $tstop} break
        }
        set tstop [expr {$tstop + 1.0e-9 * (1 << $k)}]
    }
    if {abs($df) <= $half} { sim::fail "$cell $corner $temp $dir td=$td: master not resolved by tstop=$tstop s" }
    set s [expr {$df > 0 ? 1 : -1}]
    set key [expr {$s > 0 ? "tres_p" : "tres_n"}]
    dict set r tres nan
    if {[dict exists $r $key]} { dict set r tres [dict get $r $key] }
    dict set r state [expr {$s * $refsign}]
    dict set r run $name
    if {[dict get $r tres] ne "nan"} { set ::meta::hint [expr {$TCLK + [dict get $r tres] + 0.8e-9}] }
    # keep only the latest run's files (for a failure message)
    if {[info exists ::meta::last]} { file delete {*}$::meta::last }
    set ::meta::last [list $rundir/$name.sp $rundir/$name.log]
    return $r
}

proc meta::fmt {x} { format %.6g $x }

proc meta::check_args {cell corner temp dir tight} {
    variable CELLS
    if {$cell ni $CELLS} { sim::fail "unknown cell '$cell' (known: [join $CELLS {, }])" }
    if {$corner ni {tt ss}} { sim::fail "unknown corner '$corner' (tt or ss)" }
    sim::check_temp $temp
    if {$dir ni {rise fall}} { sim::fail "D direction '$dir' must be rise or fall" }
    if {$tight ni {"" tight}} { sim::fail "6th argument '$tight' must be 'tight' or absent" }
}

proc meta::main {argv} {
    variable TCLK; variable SWEEP_LO; variable SWEEP_HI; variable PER_DECADE
    variable NORMAL; variable TIGHT; variable EARLY; variable LATE
    if {[llength $argv] < 5 || [llength $argv] > 6} {
        sim::fail "usage: meta.tcl CELL CORNER TEMP rise|fall OUT \[tight\]"
    }
    lassign $argv cell corner temp dir out tight
    check_args $cell $corner $temp $dir $tight
    set opts [expr {$tight eq "tight" ? $TIGHT : $NORMAL}]
    set vdd [sim::corner_vdd $corner]
    set t0 [clock milliseconds]
    set ::meta::nrun 0
    set rundir [file rootname $out].run
    file delete -force $rundir
    set master [sim::master_pair $cell]
    set ctx [dict create cell $cell corner $corner temp $temp dir $dir opts $opts \
                 rundir $rundir half [expr {$vdd/2.0}] refsign 1 master $master]
    set N [stages $cell]
    # 1. nominal: D EARLY before the edge, N clock edges -> CLK->Q
    set early [sim1 $ctx [expr {$TCLK - $EARLY}] $N]
    dict set ctx refsign [dict get $early state]
    if {![dict exists $early tcq]} { sim::fail "$cell $corner $temp $dir: Q did not follow D after $N clock edge(s) (log $rundir/[dict get $early run].log)" }
    set expq [expr {$dir eq "rise" ? $vdd : 0.0}]
    if {abs([dict get $early qfin] - $expq) > 0.1*$vdd} {
        sim::fail "$cell $corner $temp $dir: Q ends at [dict get $early qfin] V, not D, after $N clock edge(s)"
    }
    set late [sim1 $ctx [expr {$TCLK + $LATE}]]
    if {[dict get $late state] != -1} {
        sim::fail "$cell $corner $temp $dir: D [expr {$LATE*1e12}] ps after CLK still lands on the captured side; no balance point in the bracket"
    }
    # 2. bisection: lo = captured (early D), hi = not captured
    set lo [expr {$TCLK - $EARLY}]; set hi [expr {$TCLK + $LATE}]
    set nb 0
    while {$hi - $lo > [dict get $opts bisect]} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {$mid <= $lo || $mid >= $hi} break
        set r [sim1 $ctx $mid 1 0]
        if {[dict get $r state] > 0} { set lo $mid } else { set hi $mid }
        incr nb
    }
    set td0 [expr {($lo + $hi) / 2.0}]
    set bracket [expr {$hi - $lo}]
    # 3. sweep both sides
    set rows {}
    set nd [expr {int(round(log10($SWEEP_HI / $SWEEP_LO) * $PER_DECADE))}]
    set dt0pin nan
    foreach side {-1 1} {
        for {set i 0} {$i <= $nd} {incr i} {
            set off [expr {$SWEEP_LO * pow(10.0, double($i) / $PER_DECADE)}]
            set td [expr {$td0 + $side * $off}]
            set r [sim1 $ctx $td]
            if {[dict get $r state] != -$side} {
                sim::fail "$cell $corner $temp $dir: offset [fmt [expr {$side*$off}]] s from the balance point landed on the wrong side; the balance point is not resolved to that offset"
            }
            if {[dict get $r tres] eq "nan"} {
                # D this late no longer moves the master across VDD/2: end of that side
                if {$side > 0 && $off > 1e-13} break
                sim::fail "$cell $corner $temp $dir: no master resolution crossing at offset [fmt [expr {$side*$off}]] s (log $rundir/[dict get $r run].log)"
            }
            if {$i == 0 && $side < 0} { set dt0pin [dict get $r tdc] }
            set tcq nan
            if {[dict exists $r tcq]} { set tcq [dict get $r tcq] }
            lappend rows [list [expr {$side < 0 ? "cap" : "nocap"}] $off [dict get $r tres] $tcq]
        }
    }
    set ms [expr {[clock milliseconds] - $t0}]
    set res [dict create cell $cell corner $corner vdd $vdd temp $temp dir $dir \
        tight [expr {$tight eq "tight"}] opts $opts master $master master_cdl [sim::cdl_master $cell] stages $N \
        td0 [format %.20e $td0] bracket $bracket bisect_steps $nb \
        tcq_nom [dict get $early tcq] dt0_pin $dt0pin \
        clk_slew [dict get $early clk_tr] d_slew [dict get $early d_tr] \
        runs $::meta::nrun wall_s [expr {$ms/1000.0}] rows $rows]
    file delete -force $rundir
    set tmp $out.tmp[pid]
    set f [open $tmp w]; puts $f $res; close $f
    file rename -force $tmp $out
    return $res
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {meta::main $argv} msg]} {
        puts stderr "meta: ERROR: $msg"
        if {[info exists ::env(META_DEBUG)]} { puts stderr $::errorInfo }
        exit 1
    }
    puts "meta: $argv: done"
}
