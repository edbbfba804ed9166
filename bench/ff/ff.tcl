# bench/ff/ff.tcl: flip-flop characterisation on the extracted netlist (issue 3).
#
# tclsh bench/ff/ff.tcl CELL OUT [CORNER TEMP]      (default tt 27)
#   CELL: a sehold flop or synchroniser (pins D CLK Q VDD VSS) or a kit flop
#   (sg13g2_dfrbp_1, sg13g2_dfrbpq_1: RESET_B tied to VDD, Q_N open).
# OUT: a Tcl dict (text) with every number below; exit 1 and "ff: ERROR" on
# bad input or a failed simulation.
#
# Fixture (shared with bench/meta): CLK pin from sehold_inv_x2, D pin from
# sehold_inv_x1 (both extracted), fed by tanh sources with 50 ps 20-80 %
# edges; Q loaded by four sehold_inv_x1 inputs.
#  - CLK->Q rise/fall: D 1 ns before the edge (the master is transparent
#    1.7 ns before it); for an N-stage synchroniser
#    Q after N edges, timed from the last.
#  - setup (D rise/fall): smallest D-before-CLK offset at which the timing
#    metric stays within +10 % of nominal (bisection to SEARCH_TOL).
#  - hold (D rise/fall, the D edge after the clock): D goes to the other
#    value 1 ns before the edge and back at offset h after it (the edge the
#    hold is named by); smallest h with the metric within +10 %.
#    Offsets are measured at the pins (D 50 % to CLK 50 %).
#    The metric is CLK->Q for a flop. For a synchroniser the new D reaches Q
#    only N-1 cycles later, so the metric is the first stage's: CLK to its
#    slave latch's two nodes differing by VDD/2 (the slave is the second
#    cross-coupled pair from D, found by topology in the extracted netlist).
#  - CLK pin capacitance, energy, leakage: CLK driven directly by an ideal
#    source (50 ps edges, 4 ns period), D held at 0 and at 1:
#      C_clk  = charge into the CLK pin over an edge / VDD (mean of rise, fall)
#      E_edge = energy from the cell's VDD over one clock period / 2 (internal,
#               0 % data activity); E_pin = VDD x the charge a CLK driver
#               draws from its supply to charge the pin, per period / 2 (the
#               clock tree's share); both averaged over D = 0, 1
#      leakage = mean VDD current over the last 50 ns of 500 ns flat segments,
#               CLK high and CLK low, D 0 and 1 (mean and max of the four)
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]

namespace eval ff {
    variable TCLK0 0.2e-9
    variable TCLK  2.5e-9
    variable EARLY 1.0e-9
    variable TP    1.2e-9
    variable EDGE  50e-12
    variable SEARCH_TOL 0.05e-12
    variable PUSH 1.10
    variable OPTS ".option reltol=1e-4 method=trap abstol=1e-13 vntol=1e-7 chgtol=1e-17"
    variable MAXSTEP 5e-12
}

proc ff::stages {cell} { manifest::get $cell stages }

# The second cross-coupled pair from D: the first stage's slave latch.
proc ff::slave_pair {cell} {
    set pairs [sim::latch_pairs $cell]
    if {[llength $pairs] < 2} { sim::fail "$cell: fewer than two latch pairs found; cannot find the first stage's slave" }
    return [lrange [lindex $pairs 1] 0 1]
}

proc ff::pins {cell} {
    set n [sim::netlist $cell]
    set ports [dict get $n ports]
    foreach p {D CLK Q VDD VSS} {
        if {$p ni $ports} { sim::fail "$cell: no pin $p (pins: $ports)" }
    }
    set pins [dict create CLK clk D d Q q VDD vdd VSS vss]
    foreach p $ports {
        if {$p eq "RESET_B"} { dict set pins RESET_B vdd } elseif {$p eq "Q_N"} { dict set pins Q_N qn } \
        elseif {![dict exists $pins $p]} { sim::fail "$cell: pin $p has no bench connection" }
    }
    return $pins
}

proc ff::header {cell corner temp extra} {
    variable OPTS
    set vdd [sim::corner_vdd $corner]
    return "* ff bench: $cell $corner $temp C
.lib cornerMOSlv.lib mos_$corner
[sim::includes [concat [list $cell sehold_inv_x1 sehold_inv_x2] $extra]]
.temp $temp
$OPTS
VDD vdd 0 $vdd
VSS vss 0 0
"
}

proc ff::load4 {} {
    set s ""
    for {set i 0} {$i < 4} {incr i} { append s "[sim::inst L$i sehold_inv_x1 [list A q Y nc$i VDD vdd VSS vss]]\n" }
    return $s
}

# Timing deck. dwave: list of {time level} D pin changes after t=0 (start level d0).
# nedges: capture edges from TCLK on, period TP. mode: q | slave.
proc ff::tdeck {ctx d0 dchanges nedges} {
    variable TCLK0; variable TCLK; variable TP; variable EDGE; variable MAXSTEP
    dict with ctx {}
    set vdd [sim::corner_vdd $corner]
    set h [expr {$vdd/2.0}]
    set clk "[sim::step $TCLK0 $EDGE]-[sim::step [expr {$TCLK0+0.6e-9}] $EDGE]+[sim::step $TCLK $EDGE]"
    for {set k 1} {$k < $nedges} {incr k} {
        set tr [expr {$TCLK + $k*$TP}]
        append clk "-[sim::step [expr {$tr - $TP/2}] $EDGE]+[sim::step $tr $EDGE]"
    }
    set dw "$d0"
    set lev $d0
    foreach ch $dchanges {
        lassign $ch t l
        if {$l == $lev} continue
        append dw [expr {$l > $lev ? "+" : "-"}] [sim::step [format %.15e $t] $EDGE]
        set lev $l
    }
    set tstop [expr {$TCLK + ($nedges-1)*$TP + 1.5e-9}]
    set last [expr {$nedges + 1}]
    set d [header $cell $corner $temp {}]
    append d "BCLK clks 0 V=$vdd*(1-($clk))
BD ds 0 V=$vdd*(1-($dw))
[sim::inst CI sehold_inv_x2 {A clks Y clk VDD vdd VSS vss}]
[sim::inst DI sehold_inv_x1 {A ds Y d VDD vdd VSS vss}]
[sim::inst DUT $cell $pins]
[load4]"
    if {$slave ne ""} {
        append d "ESL sl 0 xdut.[lindex $slave 0] xdut.[lindex $slave 1] 1\n"
        append d ".meas tran sfin find v(sl) at=[expr {$tstop - 2e-12}]\n"
        append d ".meas tran tsl_p trig v(clk) val=$h rise=$last targ v(sl) val=$h cross=last\n"
        append d ".meas tran tsl_n trig v(clk) val=$h rise=$last targ v(sl) val=-$h cross=last\n"
    }
    append d ".tran 1e-12 $tstop 0 $MAXSTEP
.meas tran qfin find v(q) at=[expr {$tstop - 2e-12}]
.meas tran tcq trig v(clk) val=$h rise=$last targ v(q) val=$h cross=last
.meas tran tclk when v(clk)=$h rise=2
.meas tran tq_tr trig v(q) val=[expr {0.2*$vdd}] rise=last targ v(q) val=[expr {0.8*$vdd}] rise=last
.meas tran tq_tf trig v(q) val=[expr {0.8*$vdd}] fall=last targ v(q) val=[expr {0.2*$vdd}] fall=last
"
    # D pin crossings, in order
    set k 0
    foreach ch $dchanges { incr k; append d ".meas tran td$k when v(d)=$h cross=$k\n" }
    append d ".end\n"
    return $d
}

# Run a timing deck; returns {ok metric tdlist}: ok 1 if the new value was
# captured (Q = D for a flop; slave on the captured side for a sync).
proc ff::trun {ctx name d0 dchanges nedges dnew} {
    dict with ctx {}
    set vdd [sim::corner_vdd $corner]
    set r [sim::run $rundir $name [tdeck $ctx $d0 $dchanges $nedges]]
    set tds {}
    for {set k 1} {[dict exists $r td$k]} {incr k} { lappend tds [dict get $r td$k] }
    set tclk [expr {[dict exists $r tclk] ? [dict get $r tclk] : "nan"}]
    if {$slave eq ""} {
        set q [dict get $r qfin]
        set ok [expr {abs($q - $dnew*$vdd) < 0.1*$vdd}]
        set m [expr {$ok && [dict exists $r tcq] ? [dict get $r tcq] : 1.0}]
    } else {
        set s [dict get $r sfin]
        set side [expr {$s > 0 ? 1 : -1}]
        set key [expr {$side > 0 ? "tsl_p" : "tsl_n"}]
        set ok [expr {[dict exists $ctx slsign $dnew] ? ($side * [dict get $ctx slsign $dnew] > 0) : 1}]
        set m [expr {$ok && [dict exists $r $key] ? [dict get $r $key] : 1.0}]
        dict set r slside $side
    }
    dict set r ok $ok; dict set r metric $m; dict set r tds $tds; dict set r tclkpin $tclk
    return $r
}

# Smallest x in [lo, hi] with good(x) (monotone: good at hi, bad at lo).
proc ff::bisect {lo hi good} {
    variable SEARCH_TOL
    if {![{*}$good $hi]} { sim::fail "search: not within +10 % even at the relaxed end ($hi s)" }
    if {[{*}$good $lo]} { sim::fail "search: still within +10 % at the tight end ($lo s); widen the bracket" }
    while {$hi - $lo > $SEARCH_TOL} {
        set mid [expr {($lo+$hi)/2.0}]
        if {[{*}$good $mid]} { set hi $mid } else { set lo $mid }
    }
    return $hi
}

proc ff::setup_good {ctx dnew nom s} {
    variable TCLK; variable PUSH
    set r [trun $ctx su [expr {1-$dnew}] [list [list [expr {$TCLK - $s}] $dnew]] 1 $dnew]
    set ::ff::lastrun $r
    expr {[dict get $r ok] && [dict get $r metric] <= $PUSH * $nom}
}

proc ff::hold_good {ctx dnew nom h} {
    variable TCLK; variable PUSH
    set r [trun $ctx ho [expr {1-$dnew}] [list [list [expr {$TCLK - $::ff::EARLY}] $dnew] [list [expr {$TCLK + $h}] [expr {1-$dnew}]]] 1 $dnew]
    set ::ff::lastrun $r
    expr {[dict get $r ok] && [dict get $r metric] <= $PUSH * $nom}
}

# CLK cap, energy, leakage with an ideal CLK source on the pin.
proc ff::power {ctx dval} {
    variable EDGE
    dict with ctx {}
    set vdd [sim::corner_vdd $corner]
    # edges: rise 1,5,9,13,17 ns, fall 3,7,11,15 ns and 517 ns. Three edges
    # fill a synchroniser's pipeline with D before the measured period
    # (12.5-16.5 ns: rise at 13, fall at 15); then flat 17-517 ns (CLK high)
    # and 517-1017 ns (CLK low): internal nodes behind off devices settle over
    # tens of ns, so leakage is read over the last 50 ns of each segment.
    # Max step 0.2 ns: with 2 ns, gear stepped onto the smooth CLK edge of
    # sehold_sync2_tgff too late and stopped ("timestep too small" at 0.82 ns
    # on the clock inverter output); 0.2 ns and 0.5 ns give the same energies
    # and leakages to 5 digits.
    set clk "[sim::step 1e-9 $EDGE]"
    foreach {f r} {3 5 7 9 11 13 15 17} { append clk "-[sim::step ${f}e-9 $EDGE]+[sim::step ${r}e-9 $EDGE]" }
    append clk "-[sim::step 517e-9 $EDGE]"
    set d [header $cell $corner $temp {}]
    append d "BCLK clkx 0 V=$vdd*($clk)
VCLKM clkx clk 0
VDP d 0 [expr {$dval*$vdd}]
VDDC vddc 0 $vdd
[sim::inst DUT $cell [dict replace $pins VDD vddc]]
[load4]
.option abstol=1e-15 method=gear
.tran 1e-11 1017e-9 0 2e-10
.meas tran qdd integ i(VDDC) from=12.5e-9 to=16.5e-9
.meas tran qrise integ i(VCLKM) from=12.5e-9 to=14.5e-9
.meas tran qfall integ i(VCLKM) from=14.5e-9 to=16.5e-9
.meas tran ileak_hi avg i(VDDC) from=460e-9 to=510e-9
.meas tran ileak_lo avg i(VDDC) from=960e-9 to=1010e-9
.meas tran qchk find v(q) at=1010e-9
.end
"
    set r [sim::run $rundir pw$dval $d]
    foreach k {qdd qrise qfall ileak_hi ileak_lo qchk} {
        if {![dict exists $r $k]} { sim::fail "$cell: power bench measurement $k missing (log $rundir/pw$dval.log)" }
    }
    # D held: Q must hold D throughout
    if {abs([dict get $r qchk] - $dval*$vdd) > 0.1*$vdd} { sim::fail "$cell: with D held at $dval, Q is [dict get $r qchk] V at the end of the power bench" }
    return [dict create \
        e_cycle [expr {-[dict get $r qdd] * $vdd}] \
        c_rise [expr {abs([dict get $r qrise]) / $vdd}] c_fall [expr {abs([dict get $r qfall]) / $vdd}] \
        e_pin [expr {$vdd * abs([dict get $r qrise])}] \
        ileak_hi [expr {-[dict get $r ileak_hi]}] ileak_lo [expr {-[dict get $r ileak_lo]}]]
}

proc ff::main {argv} {
    variable TCLK; variable EARLY
    if {[llength $argv] ni {2 4}} { sim::fail "usage: ff.tcl CELL OUT \[CORNER TEMP\]" }
    lassign $argv cell out corner temp
    if {$corner eq ""} { set corner tt; set temp 27 }
    sim::corner_vdd $corner
    sim::check_temp $temp
    set t0 [clock milliseconds]
    set rundir [file rootname $out].run
    file delete -force $rundir
    set pins [pins $cell]
    set N [stages $cell]
    set slave [expr {$N > 1 ? [slave_pair $cell] : ""}]
    set ctx [dict create cell $cell corner $corner temp $temp rundir $rundir pins $pins slave $slave]
    set res [dict create cell $cell corner $corner temp $temp vdd [sim::corner_vdd $corner] stages $N \
        area [dict get [sim::netlist $cell] area] slave $slave]
    # nominal CLK->Q after N edges
    foreach dnew {1 0} name {rise fall} {
        set r [trun $ctx nom$name [expr {1-$dnew}] [list [list [expr {$TCLK - $EARLY}] $dnew]] $N $dnew]
        if {$slave eq ""} {
            set ok [dict get $r ok]
        } else {
            set ok [expr {abs([dict get $r qfin] - $dnew*[sim::corner_vdd $corner]) < 0.1*[sim::corner_vdd $corner]}]
        }
        if {!$ok || ![dict exists $r tcq]} { sim::fail "$cell: Q does not follow D $name after $N clock edge(s) (log $rundir/nom$name.log)" }
        dict set res tcq_$name [dict get $r tcq]
        dict set res q_slew_$name [dict get $r [expr {$dnew ? "tq_tr" : "tq_tf"}]]
    }
    # nominal timing metric with one capture edge (= CLK->Q for a flop)
    set nomm [dict create]
    foreach dnew {1 0} name {rise fall} {
        set r [trun $ctx m$name [expr {1-$dnew}] [list [list [expr {$TCLK - $EARLY}] $dnew]] 1 $dnew]
        if {$slave ne ""} { dict set ctx slsign $dnew [dict get $r slside] }
        set r [trun $ctx m$name [expr {1-$dnew}] [list [list [expr {$TCLK - $EARLY}] $dnew]] 1 $dnew]
        if {![dict get $r ok] || [dict get $r metric] >= 1.0} { sim::fail "$cell: no nominal timing for D $name (log $rundir/m$name.log)" }
        dict set nomm $dnew [dict get $r metric]
        dict set res metric_nom_$name [dict get $r metric]
    }
    # setup and hold
    foreach dnew {1 0} name {rise fall} {
        set nom [dict get $nomm $dnew]
        set s [bisect -300e-12 $EARLY [list ff::setup_good $ctx $dnew $nom]]
        setup_good $ctx $dnew $nom $s
        set r $::ff::lastrun
        dict set res setup_$name [expr {[dict get $r tclkpin] - [lindex [dict get $r tds] 0]}]
        # hold is named by the D edge after the clock (Liberty's key): D goes
        # to dnew before the edge and back to 1-dnew after it
        set h [bisect [expr {-$EARLY}] 500e-12 [list ff::hold_good $ctx $dnew $nom]]
        hold_good $ctx $dnew $nom $h
        set r $::ff::lastrun
        dict set res hold_[expr {$dnew ? "fall" : "rise"}] [expr {[lindex [dict get $r tds] 1] - [dict get $r tclkpin]}]
    }
    # power
    set p0 [power $ctx 0]; set p1 [power $ctx 1]
    foreach k {c_rise c_fall e_cycle e_pin ileak_hi ileak_lo} {
        dict set res ${k}_d0 [dict get $p0 $k]; dict set res ${k}_d1 [dict get $p1 $k]
    }
    dict set res c_clk [expr {([dict get $p0 c_rise]+[dict get $p0 c_fall]+[dict get $p1 c_rise]+[dict get $p1 c_fall])/4.0}]
    dict set res e_edge [expr {([dict get $p0 e_cycle]+[dict get $p1 e_cycle])/4.0}]
    dict set res e_pin_edge [expr {([dict get $p0 e_pin]+[dict get $p1 e_pin])/4.0}]
    set lk [list [dict get $p0 ileak_hi] [dict get $p0 ileak_lo] [dict get $p1 ileak_hi] [dict get $p1 ileak_lo]]
    dict set res leak_mean [expr {[tcl::mathop::+ {*}$lk]/4.0 * [sim::corner_vdd $corner]}]
    dict set res leak_max [expr {[tcl::mathfunc::max {*}$lk] * [sim::corner_vdd $corner]}]
    dict set res wall_s [expr {([clock milliseconds]-$t0)/1000.0}]
    file delete -force $rundir
    set tmp $out.tmp[pid]
    set f [open $tmp w]; puts $f $res; close $f
    file rename -force $tmp $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ff::main $argv} msg]} {
        puts stderr "ff: ERROR: $msg"
        if {[info exists ::env(FF_DEBUG)]} { puts stderr $::errorInfo }
        exit 1
    }
    puts "ff: $argv: done"
}
