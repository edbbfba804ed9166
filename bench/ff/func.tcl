# bench/ff/func.tcl: functional check of a flop / synchroniser on its
# extracted netlist against the Verilog model, cycle for cycle.
#
# tclsh bench/ff/func.tcl CELL CORNER [--netlist FILE] [--expect-fail]
#   CORNER tt: mos_tt 1.2 V 27 C;  ss: mos_ss 1.08 V 125 C
#   --netlist FILE   simulate FILE as CELL (a planted-fault copy)
#   --expect-fail    pass only if the netlist's Q differs from the model's
# Exit 0 pass, 1 check failed, 2 bad input or tool error.
#
# Stimulus: clock 200 MHz (period 5 ns, 50 % duty); D changes 2 ns after
# each rising edge (3 ns setup, 2 ns hold). D sequence: a directed part
# (runs, isolated 1 and 0, toggling every cycle) then RANDOM_N bits from a
# fixed-seed LCG. Retention: in cycles PAUSED both clock phases are
# stretched by PAUSE (200 us at ss, 20 us at tt: CORNERS): the high phase
# (master holding) after the edge and the low phase (slave holding) before
# the next edge. During each pause D is held at the complement of what the
# closed latch of the first stage stores: in the high phase D moves to !D(k)
# 2 ns after the edge and to its next value at the end of the pause; in the
# low phase D moves to the complement of the slave's value 1 ns after the
# falling edge (the open master follows it) and to D(k) 3 ns before the edge
# (the normal setup). A node that holds only on its capacitance (a keeper
# cut) then sees the other level across the off pass gate for the whole
# pause, and the pause is long enough at ss 1.08 V 125 C for its leakage to
# flip it (the planted keeper cuts of bench/ff/plant_keeper.tcl must fail:
# the gate's ff_keeper_cut_* lines). Q held in those cycles covers 0 and 1
# for every latency 1..3 (checked).
# Fixture: CLK pin from sehold_inv_x2 and D pin from sehold_inv_x1
# (extracted), fed by PWL sources with 50 ps ramps (breakpoints at every
# edge, so the long pauses can take large time steps); Q loaded by four
# sehold_inv_x1 inputs.
# Expected Q: the cell's module in views/verilog/sehold.v (kit cells: the
# kit's Verilog, read in place) run in Icarus Verilog on the same timeline,
# sampled 0.5 ns before each rising edge; never a typed table. The model
# itself must show the cell's latency (Q = D of N edges before) or the check
# stops: a wrong model would make the comparison vacuous.
# Extracted netlist: Q sampled at the same instants; >= 0.9 VDD is 1,
# <= 0.1 VDD is 0 (QHI, QLO), anything between fails. Compared on every cycle where the
# model's Q is 0 or 1 (the first N cycles are x until the pipeline fills).
set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]

namespace eval func {
    variable PERIOD 5e-9
    variable DSHIFT 2e-9
    variable EDGE 50e-12
    variable SEED 20260116
    variable RANDOM_N 32
    variable DIRECTED {0 0 1 1 1 0 0 0 1 0 1 0 1 1 0 1 0 0 1 0}
    # corner: clock-stop length (temperature: CHECK_TEMP of tcl/corners.tcl,
    # VDD: sim::corner_vdd). The stop is long at the hot slow corner, where a
    # dynamic node leaks fastest; at tt 27 C the leakage is far too small for
    # any stop a gate can afford to flip it.
    variable CORNERS {tt 20e-6 ss 200e-6}
    variable PAUSE ;# the running corner's clock-stop length (main)
    variable RELTOL {1e-5 1e-6}
    variable PAUSED {4 5 6 7 8 9 10 11}
    variable KITV {verilog/sg13g2_stdcell.v}
    # Q levels (fraction of VDD): >= QHI is 1, <= QLO is 0, between is X (bench/ff/limits.tcl reads them)
    variable QHI 0.9
    variable QLO 0.1
}

proc func::dseq {} {
    variable SEED; variable RANDOM_N; variable DIRECTED
    set s $SEED; set r {}
    for {set i 0} {$i < $RANDOM_N} {incr i} {
        set s [expr {(1103515245 * $s + 12345) % 2147483648}]
        lappend r [expr {($s >> 16) & 1}]
    }
    return [concat $DIRECTED $r]
}

proc func::stages {cell} { manifest::get $cell stages }

# Event timeline: per cycle k the rising edge, D change, falling edge and
# the sample instant before the edge. Returns {edges dch falls samples tstop}.
proc func::timeline {n} {
    variable PERIOD; variable DSHIFT; variable PAUSE; variable PAUSED
    set half [expr {$PERIOD/2}]
    set t $half
    set edges {}; set dch {}; set falls {}; set samples {}
    for {set k 0} {$k < $n} {incr k} {
        set p [expr {$k in $PAUSED ? $PAUSE : 0.0}]
        # low phase before edge k is stretched by p
        set e [expr {$t + $p}]
        lappend samples [expr {$e - 0.5e-9}]
        lappend edges $e
        # high phase after edge k is stretched by p (D moves after the pause)
        lappend dch [expr {$e + $p + $DSHIFT}]
        lappend falls [expr {$e + $p + $half}]
        set t [expr {$e + $p + $PERIOD}]
    }
    return [list $edges $dch $falls $samples [expr {$t - $half}]]
}

# D as a list of {time level} events in time order: the change to D(k+1)
# after each edge, and in the paused cycles the moves to the complement of
# the stored value (see the header).
proc func::dwave {seq} {
    variable PERIOD; variable DSHIFT; variable PAUSED
    set n [llength $seq]
    lassign [timeline $n] edges dch falls
    set ev {}
    for {set k 0} {$k < $n} {incr k} {
        set v [lindex $seq $k]
        if {$k in $PAUSED} {
            set e [lindex $edges $k]
            if {$k > 0} {
                # low phase before edge k: the slave stores D(k-1)
                lappend ev [list [expr {[lindex $falls [expr {$k-1}]] + $DSHIFT/2}] [expr {1 - [lindex $seq [expr {$k-1}]]}]]
                lappend ev [list [expr {$e - ($PERIOD - $DSHIFT)}] $v]
            }
            # high phase after edge k: the master stores D(k)
            lappend ev [list [expr {$e + $DSHIFT}] [expr {1 - $v}]]
        }
        if {$k+1 < $n} { lappend ev [list [lindex $dch $k] [lindex $seq [expr {$k+1}]]] }
    }
    set ev [lsort -real -index 0 $ev]
    # the stimulus must keep D steady for the setup and hold windows of 3 ns
    # and 2 ns around every edge, or the model and the cell may disagree
    foreach e $edges {
        foreach x $ev {
            if {[lindex $x 0] > $e - ($PERIOD - $DSHIFT) + 1e-15 && [lindex $x 0] < $e + $DSHIFT - 1e-15} {
                sim::fail "D moves at [lindex $x 0] s, inside the setup/hold window of the edge at $e s"
            }
        }
    }
    return $ev
}

# Expected Q per cycle from Icarus Verilog.
proc func::model {cell seq rundir} {
    set root $sim::root
    set files [list $root/views/verilog/sehold.v]
    set extra ""
    if {[sim::is_kit $cell]} {
        set files [list $sim::kitdir/verilog/sg13g2_stdcell.v $sim::kitdir/verilog/sg13g2_udp.v]
        set extra ", .RESET_B(1'b1)"
    }
    foreach f $files { if {![file exists $f]} { sim::fail "Verilog model file $f not found" } }
    set vf [lindex $files 0]
    set fh [open $vf]; set vt [read $fh]; close $fh
    if {![regexp "module\\s+$cell\\M" $vt]} { sim::fail "no module $cell in $vf: the Verilog model is missing" }
    set n [llength $seq]
    lassign [timeline $n] edges dch falls samples
    # events: time (ps, integer) and statement, in time order
    set ev {}
    for {set k 0} {$k < $n} {incr k} {
        lappend ev [list [expr {round([lindex $samples $k]*1e12)}] 0 "\$display(\"Q $k %b\", q);"]
        lappend ev [list [expr {round([lindex $edges $k]*1e12)}] 1 "clk = 1;"]
        lappend ev [list [expr {round([lindex $falls $k]*1e12)}] 3 "clk = 0;"]
    }
    foreach e [dwave $seq] { lappend ev [list [expr {round([lindex $e 0]*1e12)}] 2 "d = [lindex $e 1];"] }
    set ev [lsort -integer -index 0 [lsort -integer -index 1 $ev]]
    set body ""; set now 0
    foreach e $ev {
        lassign $e t o st
        append body "    #[expr {$t - $now}] $st\n"
        set now $t
    }
    set tb "`timescale 1ps/1ps
module tb;
  reg clk = 0; reg d = [lindex $seq 0]; wire q;
  $cell dut (.D(d), .CLK(clk), .Q(q)$extra);
  initial begin
$body    \$finish;
  end
endmodule
"
    file mkdir $rundir
    set f [open $rundir/tb.v w]; puts $f $tb; close $f
    # SEHOLD_BEHAV_CHECKS: the models' behavioural setup/hold/width checks
    # (Icarus does not run specify-block checks); the stimulus must not trip them
    source [file join $root tcl icarus.tcl]
    if {[catch {icarus::run $rundir tb [list $rundir/tb.v {*}$files] -defines SEHOLD_BEHAV_CHECKS} out]} { sim::fail $out }
    if {[regexp -line {^.*SEHOLD_VIOLATION.*$} $out v]} { sim::fail "the stimulus violates the model's timing checks: $v" }
    set q {}
    foreach l [split $out \n] { if {[regexp {^Q (\d+) ([01xz])} $l -> k v]} { lappend q $v } }
    if {[llength $q] != $n} { sim::fail "model printed [llength $q] samples, expected $n:\n$out" }
    return $q
}

proc func::main {argv} {
    variable PERIOD; variable DSHIFT; variable EDGE; variable CORNERS; variable PAUSED; variable PAUSE
    set expfail 0; set netfile ""
    set args {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --expect-fail { set expfail 1 }
            --netlist { set netfile [lindex $argv [incr i]] }
            default { if {[string match -* $a]} { sim::fail "unknown option '$a'" }; lappend args $a }
        }
    }
    if {[llength $args] != 2} { sim::fail "usage: func.tcl CELL tt|ss \[--netlist FILE\] \[--expect-fail\]" }
    lassign $args cell corner
    if {![dict exists $CORNERS $corner]} { sim::fail "unknown corner '$corner' (tt or ss)" }
    set PAUSE [dict get $CORNERS $corner]
    set temp [dict get $::corners::CHECK_TEMP $corner]
    set vdd [sim::corner_vdd $corner]
    if {$netfile ne ""} { sim::override $cell $netfile }
    # one run folder per netlist: the mutation tests check copies that share
    # the file name (<dir>/CELL.pex.spice) in parallel gate lines, so the tag
    # holds the whole path (m3 and m7 deleted each other's decks mid-run)
    set tag [expr {$netfile eq "" ? "" : ".[file rootname [file tail $netfile]].[format %08x [zlib crc32 [file normalize $netfile]]]"}]
    set rundir $sim::build/ff/func/$cell.$corner$tag
    file delete -force $rundir
    set seq [dseq]
    set n [llength $seq]
    set N [stages $cell]
    set q [model $cell $seq $rundir]
    # the model must show the latency: Q(k) = D(k-N)
    for {set k $N} {$k < $n} {incr k} {
        if {[lindex $q $k] ne [lindex $seq [expr {$k-$N}]]} {
            sim::fail "Verilog model of $cell: cycle $k Q=[lindex $q $k], but D $N cycle(s) before was [lindex $seq [expr {$k-$N}]]: model latency is not $N"
        }
    }
    # the retention pauses must hold both a 0 and a 1 at Q
    set held {}
    foreach k $PAUSED { if {$k < $n} { lappend held [lindex $q $k] [lindex $q [expr {$k+1}]] } }
    if {0 ni $held || 1 ni $held} { sim::fail "the retention cycles $PAUSED hold Q values {$held} only: choose cycles that hold both 0 and 1" }
    # extracted netlist
    set pins [dict create CLK clk D d Q q VDD vdd VSS vss]
    set ports [dict get [sim::netlist $cell] ports]
    foreach p {D CLK Q VDD VSS} { if {$p ni $ports} { sim::fail "$cell netlist has no pin $p (pins: $ports)" } }
    if {"RESET_B" in $ports} { dict set pins RESET_B vdd }
    if {"Q_N" in $ports} { dict set pins Q_N qn }
    lassign [timeline $n] edges dch falls samples tstop
    # PWL sources (complements: the drivers invert), 50 ps ramps centred on the event
    set r2 [expr {$EDGE/2}]
    set cw "0 $vdd"
    foreach e $edges f $falls {
        append cw " [format %.12e [expr {$e-$r2}]] $vdd [format %.12e [expr {$e+$r2}]] 0"
        append cw " [format %.12e [expr {$f-$r2}]] 0 [format %.12e [expr {$f+$r2}]] $vdd"
    }
    set lev [lindex $seq 0]
    set dw "0 [expr {(1-$lev)*$vdd}]"
    foreach e [dwave $seq] {
        lassign $e t nl
        if {$nl == $lev} continue
        append dw " [format %.12e [expr {$t-$r2}]] [expr {(1-$lev)*$vdd}] [format %.12e [expr {$t+$r2}]] [expr {(1-$nl)*$vdd}]"
        set lev $nl
    }
    set d "* functional check $cell $corner
.lib cornerMOSlv.lib mos_$corner
[sim::includes [list $cell sehold_inv_x1 sehold_inv_x2]]
.temp $temp
.option reltol=@RELTOL@ method=gear
VDD vdd 0 $vdd
VSS vss 0 0
VCLK clks 0 PWL($cw)
VD ds 0 PWL($dw)
[sim::inst CI sehold_inv_x2 {A clks Y clk VDD vdd VSS vss}]
[sim::inst DI sehold_inv_x1 {A ds Y d VDD vdd VSS vss}]
[sim::inst DUT $cell $pins]
"
    for {set i 0} {$i < 4} {incr i} { append d "[sim::inst L$i sehold_inv_x1 [list A q Y nc$i VDD vdd VSS vss]]\n" }
    append d ".tran 1e-11 [format %.6e $tstop] 0 50e-9\n"
    for {set k 0} {$k < $n} {incr k} {
        append d ".meas tran qs$k find v(q) at=[format %.12e [lindex $samples $k]]\n"
    }
    append d ".end\n"
    # A node that drifts through a threshold deep in a long pause can make
    # ngspice cut its step below the resolution of the absolute time (about
    # 1e-3 s) and abort ("Timestep too small"); such a run is repeated once at
    # the next tighter tolerance, which is said in the output. Any other
    # failure, or a second abort, is an error.
    variable RELTOL
    set tol [lindex $RELTOL 0]
    if {[catch {sim::run $rundir func [string map [list @RELTOL@ $tol] $d]} r]} {
        if {![string match "*Timestep too small*" $r]} { sim::fail $r }
        set tol [lindex $RELTOL 1]
        puts "note: ngspice stopped at reltol [lindex $RELTOL 0] (Timestep too small); repeated at reltol $tol"
        set r [sim::run $rundir func [string map [list @RELTOL@ $tol] $d]]
    }
    variable QHI; variable QLO
    set sim {}
    for {set k 0} {$k < $n} {incr k} {
        if {![dict exists $r qs$k]} { sim::fail "sample qs$k missing (log $rundir/func.log)" }
        set v [dict get $r qs$k]
        lappend sim [expr {$v >= $QHI*$vdd ? 1 : ($v <= $QLO*$vdd ? 0 : "X")}]
        lappend volts $v
    }
    set bad {}; set cmp 0
    for {set k 0} {$k < $n} {incr k} {
        set e [lindex $q $k]
        if {$e ni {0 1}} continue
        incr cmp
        if {[lindex $sim $k] ne $e} { lappend bad "cycle $k: model Q=$e, extracted Q=[lindex $sim $k] ([format %.3f [lindex $volts $k]] V)" }
    }
    puts "cell $cell, corner $corner ($vdd V, $temp C), clock [expr {1e-6/$PERIOD}] MHz, [llength $seq] cycles, latency $N, clock stopped [expr {$::func::PAUSE*1e6}] us in each phase of cycles $PAUSED"
    puts "D          : [join $seq {}]"
    puts "model Q    : [join $q {}]"
    puts "extracted Q: [join $sim {}]"
    puts "compared $cmp cycles, [llength $bad] mismatches"
    foreach b [lrange $bad 0 9] { puts "  $b" }
    if {$cmp < $n - $N - 1} { sim::fail "only $cmp cycles compared out of $n" }
    if {$expfail} {
        if {[llength $bad]} { puts "PASS: the planted fault is caught ([llength $bad] mismatching cycles)"; return 0 }
        puts "FAIL: expected a mismatch (planted fault), but the extracted Q equals the model's on every cycle"
        return 1
    }
    if {[llength $bad]} { puts "FAIL: extracted $cell differs from its Verilog model"; return 1 }
    puts "PASS: extracted $cell matches its Verilog model cycle for cycle"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {func::main $argv} rc]} {
        puts stderr "func: ERROR: $rc"
        exit 2
    }
    exit $rc
}
