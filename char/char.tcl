# sehold characteriser: simulate one cell at one corner with ngspice and
# write its Liberty cell group.
#
#   tclsh char/char.tcl -cell CELL -corner CORNER -out FILE.frag
#                       [-work DIR] [-index lib|kit]
#
# -index kit uses the kit Liberty's table indices (calibration runs).
# Method (stated in the Liberty header and reports/liberty.md):
#  * inputs are linear ramps; a table slew s is the 20-80 % time, the ramp
#    runs 0-100 % in s/0.6; delays are 50 % in to 50 % out;
#  * each table point is its own cell instance with its own supply source in
#    one transient (all 49 points of a table in one ngspice run);
#  * energy = supply energy in a window minus leakage; for a rising output the
#    load's C*VDD^2 is taken off (OpenSTA adds switching power separately);
#  * pin capacitance = charge drawn from the input source over a transition
#    (at the mid-table point) / VDD;
#  * leakage = VDD * supply current, settled, per input state;
#  * setup/hold/min pulse width: the smallest value for which CLK->Q grows by
#    at most 10 % over its value with data 5 ns early (push-out criterion),
#    Q ends at the new value and crosses 50 % once; found by bracketing and
#    regula falsi / bisection to 2 ps (csearch).
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/liberty.tcl

namespace eval char {
    variable ctx [dict create]
}

# ================================================================ comb cells
proc char::comb_tables {desc corner arc work} {
    variable SLEW; variable LOAD; variable TSTEP; variable SLEW_LO; variable SLEW_HI; variable DLY_TH
    lassign $arc in out sense
    set cell [dict get $desc name]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set vh [expr {$DLY_TH * $vdd}]; set vlo [expr {$SLEW_LO*$vdd}]; set vhi [expr {$SLEW_HI*$vdd}]
    set ports [dict get $desc ports]
    set t1 3.0; set t2 23.0; set tw 20.5; set tend 43.0
    set s [deck_head $corner [dict get $desc net] "$cell $in->$out $corner"]
    set m {}
    set ni [llength $SLEW]; set nj [llength $LOAD]
    for {set i 0} {$i < $ni} {incr i} {
        set sl [lindex $SLEW $i]
        for {set j 0} {$j < $nj} {incr j} {
            set cl [lindex $LOAD $j]
            set k ${i}_$j
            set conn [dict create VDD vdd_$k VSS vss_$k $in a_$k $out y_$k]
            foreach p $ports { if {![dict exists $conn $p]} { dict set conn $p n_${p}_$k } }
            append s "Vdd_$k vdd_$k 0 $vdd\nVss_$k vss_$k 0 0\n"
            append s "Va_$k a_$k 0 [pwl $vdd 0 [list [list $t1 $sl 1] [list $t2 $sl 0]]]\n"
            append s "[inst $k $cell $ports $conn]\nCl_$k y_$k 0 ${cl}p\n"
            set oe1 [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
            set oe2 [expr {$sense eq "negative_unate" ? "rise" : "fall"}]
            append m "meas tran d1_$k trig v(a_$k) val=$vh rise=1 targ v(y_$k) val=$vh $oe1=1\n"
            append m "meas tran d2_$k trig v(a_$k) val=$vh fall=1 targ v(y_$k) val=$vh $oe2=1\n"
            foreach w {1 2} oe [list $oe1 $oe2] td [list 0 $tw] {
                if {$oe eq "rise"} {
                    append m "meas tran s${w}_$k trig v(y_$k) val=$vlo rise=1 td=${td}n targ v(y_$k) val=$vhi rise=1 td=${td}n\n"
                } else {
                    append m "meas tran s${w}_$k trig v(y_$k) val=$vhi fall=1 td=${td}n targ v(y_$k) val=$vlo fall=1 td=${td}n\n"
                }
            }
            append m "meas tran e1_$k integ i(vdd_$k) from=0.5n to=${tw}n\n"
            append m "meas tran e2_$k integ i(vdd_$k) from=${tw}n to=[expr {$tend-0.5}]n\n"
            append m "meas tran q1_$k avg i(vdd_$k) from=[expr {$tw-2.5}]n to=${tw}n\n"
            append m "meas tran q2_$k avg i(vdd_$k) from=[expr {$tend-3}]n to=[expr {$tend-0.5}]n\n"
            append m "meas tran g1_$k integ i(vss_$k) from=0.5n to=${tw}n\n"
            append m "meas tran g2_$k integ i(vss_$k) from=${tw}n to=[expr {$tend-0.5}]n\n"
            append m "meas tran r1_$k avg i(vss_$k) from=[expr {$tw-2.5}]n to=${tw}n\n"
            append m "meas tran r2_$k avg i(vss_$k) from=[expr {$tend-3}]n to=[expr {$tend-0.5}]n\n"
            append m "meas tran c1_$k integ i(va_$k) from=0.5n to=${tw}n\n"
            append m "meas tran c2_$k integ i(va_$k) from=${tw}n to=[expr {$tend-0.5}]n\n"
            append m "meas tran f1_$k find v(y_$k) at=${tw}n\n"
            append m "meas tran f2_$k find v(y_$k) at=[expr {$tend-0.5}]n\n"
        }
    }
    append s ".control\ntran $TSTEP ${tend}n\n$m"
    append s "meas tran simend find v(a_0_0) at=[expr {$tend-0.1}]n\n.endc\n.end\n"
    set r [run_deck $work comb_${in}_$out $s]
    # collect
    set T [dict create]
    set oe1 [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
    for {set i 0} {$i < $ni} {incr i} {
        foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($key) {} }
        for {set j 0} {$j < $nj} {incr j} {
            set k ${i}_$j
            set cl [lindex $LOAD $j]
            # both outputs settled at the window ends
            set f1 [need $r f1_$k]; set f2 [need $r f2_$k]
            set exp1 [expr {$oe1 eq "rise" ? $vdd : 0}]; set exp2 [expr {$vdd - $exp1}]
            if {abs($f1-$exp1) > 0.02*$vdd || abs($f2-$exp2) > 0.02*$vdd} {
                fail "$cell $corner slew $i load $j: output not settled at window end ($f1, $f2 V)"
            }
            set d1 [expr {[need $r d1_$k]*1e9}]; set d2 [expr {[need $r d2_$k]*1e9}]
            set s1 [expr {[need $r s1_$k]*1e9}]; set s2 [expr {[need $r s2_$k]*1e9}]
            # internal energy: mean of the VDD and VSS energies of the window
            # (splits the cell's own node charging evenly over both edges),
            # less the load's share C*VDD^2/2
            set w1 [expr {($tw-0.5)*1e-9}]; set w2 [expr {($tend-0.5-$tw)*1e-9}]
            set e1 [expr {0.5*$vdd*(-([need $r e1_$k] - [need $r q1_$k]*$w1) + ([need $r g1_$k] - [need $r r1_$k]*$w1))*1e12 - 0.5*$cl*$vdd*$vdd}]
            set e2 [expr {0.5*$vdd*(-([need $r e2_$k] - [need $r q2_$k]*$w2) + ([need $r g2_$k] - [need $r r2_$k]*$w2))*1e12 - 0.5*$cl*$vdd*$vdd}]
            if {$oe1 eq "rise"} {
                lappend row(cell_rise) $d1; lappend row(cell_fall) $d2
                lappend row(rise_transition) $s1; lappend row(fall_transition) $s2
                lappend row(rise_power) $e1; lappend row(fall_power) $e2
            } else {
                lappend row(cell_fall) $d1; lappend row(cell_rise) $d2
                lappend row(fall_transition) $s1; lappend row(rise_transition) $s2
                lappend row(fall_power) $e1; lappend row(rise_power) $e2
            }
            if {$i == $::char::MID_SLEW && $j == $::char::MID_LOAD} {
                set crise [expr {-[need $r c1_$k]/$vdd*1e12}]
                set cfall [expr {[need $r c2_$k]/$vdd*1e12}]
            }
        }
        foreach key [array names row] { dict lappend T $key $row($key) }
    }
    dict set T cap_rise $crise
    dict set T cap_fall $cfall
    return $T
}

# Leakage of a combinational or tie cell per input state: {when value}...
proc char::comb_leakage {desc corner work} {
    variable LEAKT
    set cell [dict get $desc name]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set ins [dict get $desc inputs]
    set ports [dict get $desc ports]
    set n [llength $ins]
    set s [deck_head $corner [dict get $desc net] "$cell leakage $corner"]
    set m {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set conn [dict create VDD vdd_$v VSS 0]
        append s "Vdd_$v vdd_$v 0 $vdd\n"
        set when {}
        for {set b 0} {$b < $n} {incr b} {
            set p [lindex $ins $b]; set bit [expr {($v >> ($n-1-$b)) & 1}]
            append s "V${p}_$v in_${p}_$v 0 [expr {$bit*$vdd}]\n"
            dict set conn $p in_${p}_$v
            lappend when [expr {$bit ? $p : "!$p"}]
        }
        foreach p $ports { if {![dict exists $conn $p]} { dict set conn $p n_${p}_$v } }
        append s "[inst $v $cell $ports $conn]\n"
        append m "meas tran lk_$v avg i(vdd_$v) from=[expr {0.9*$LEAKT}] to=$LEAKT\n"
        set W($v) [join $when &]
    }
    append s ".control\ntran 0.1n $LEAKT 0 [expr {$LEAKT/20.0}]\n$m"
    append s "meas tran simend find v(vdd_0) at=$LEAKT\n.endc\n.end\n"
    set r [run_deck $work leak $s]
    set out {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        lappend out $W($v) [expr {-$vdd*[need $r lk_$v]*1e12}]
    }
    return $out
}

# ================================================================ flops
# Stimulus of one flop experiment.  Clock edges rise at t_k = T0 + k*P and
# fall P/2 later.  An N-stage cell (latency N) is flushed with the old data
# value by edges 0..N-1; the new value is captured by edge N and reaches Q
# at edge 2N-1 (tcap).  Modes:
#   setup x : D goes old->new x ns before edge N and stays
#   hold  x : D goes new P/2 before edge N and back to old x ns after it
#             (the Liberty files it under that edge back: cons_group)
#   mpwh  x : as setup P/2, the high pulse of edge 2N-1 is x ns wide
#   mpwl  x : as setup P/2, the low phase before edge 2N-1 is x ns wide
#   clkq  x : as setup x, but the clock stays high after edge 2N-1 and the
#             run goes on to tcap + 1.6 P, so the energy window of the
#             CLK->Q tables (tcap - P/4 .. tcap + 1.5 P) holds the whole Q
#             transition, also a slow one (large load, slow corner)
# Returns {clk_events d_events tcap tend}.
proc char::flop_seq {N dir cs ds mode x} {
    variable PERIOD
    set P $PERIOD; set T0 4.0
    set old [expr {$dir eq "rise" ? 0 : 1}]; set new [expr {1 - $old}]
    set tN [expr {$T0 + $N*$P}]
    set tcap [expr {$T0 + (2*$N-1)*$P}]
    set clk {}
    for {set k 0} {$k <= 2*$N-1} {incr k} {
        set tk [expr {$T0 + $k*$P}]
        set tf [expr {$tk + $P/2.0}]
        if {$mode eq "mpwh" && $k == 2*$N-1} { set tf [expr {$tk + $x}] }
        if {$mode eq "mpwl" && $k == 2*$N-2} { set tf [expr {$T0 + ($k+1)*$P - $x}] }
        lappend clk [list $tk $cs 1]
        if {$mode ne "clkq" || $k < 2*$N-1} { lappend clk [list $tf $cs 0] }
    }
    set tend [expr {$tcap + 0.75*$P}]
    switch -- $mode {
        clkq  { set dev [list [list [expr {$tN - $x}] $ds $new]]; set tend [expr {$tcap + 1.6*$P}] }
        setup { set dev [list [list [expr {$tN - $x}] $ds $new]] }
        hold  { set dev [list [list [expr {$tN - $P/2.0}] $ds $new] [list [expr {$tN + $x}] $ds $old]] }
        mpwh - mpwl { set dev [list [list [expr {$tN - $P/2.0}] $ds $new]] }
        default { fail "flop_seq: unknown mode '$mode'" }
    }
    return [list $clk $dev $tcap $tend $old]
}

# Netlist text of one flop experiment tagged k, and its measurements.
# Returns {netlist meas tend}.
proc char::flop_exp {desc corner k dir cs ds mode x load} {
    variable PERIOD; variable DLY_TH
    set cell [dict get $desc name]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set vh [expr {$DLY_TH*$vdd}]
    set N [dict get $desc latency]
    lassign [flop_seq $N $dir $cs $ds $mode $x] clk dev tcap tend old
    set C [dict get $desc clk]; set D [dict get $desc d]; set Q [dict get $desc q]
    set conn [dict create VDD vdd_$k VSS vss_$k $C c_$k $D d_$k $Q q_$k]
    set s "Vdd_$k vdd_$k 0 $vdd\nVss_$k vss_$k 0 0\n"
    append s "Vc_$k c_$k 0 [pwl $vdd 0 $clk]\n"
    append s "Vd_$k d_$k 0 [pwl $vdd $old $dev]\n"
    foreach {p v} [dict get $desc static] {
        append s "Vs${p}_$k s${p}_$k 0 [expr {$v*$vdd}]\n"; dict set conn $p s${p}_$k
    }
    foreach p [dict get $desc ports] { if {![dict exists $conn $p]} { dict set conn $p n_${p}_$k } }
    append s "[inst $k $cell [dict get $desc ports] $conn]\nCl_$k q_$k 0 ${load}p\n"
    set td [expr {$tcap - $PERIOD/4.0}]
    set m "meas tran dq_$k trig v(c_$k) val=$vh rise=1 td=${td}n targ v(q_$k) val=$vh $dir=1 td=${td}n\n"
    append m "meas tran qf_$k find v(q_$k) at=[expr {$tcap + 0.7*$PERIOD}]n\n"
    append m "meas tran g_$k when v(q_$k)=$vh cross=2 td=${td}n\n"
    return [list $s $m $tend $tcap]
}

# Run flop experiments, one deck each (a deck per experiment is faster than
# many instances in one transient); exps: list of {k dir cs ds mode x load}.
# extra: optional command called with {k tcap} returning more meas lines.
# Returns k -> results.
proc char::flop_run {desc corner work exps {extra {}}} {
    variable FTSTEP
    set items {}
    foreach e $exps {
        set k [lindex $e 0]
        lassign [flop_exp $desc $corner {*}$e] n m tend tcap
        if {$extra ne {}} { append m [{*}$extra $k $tcap] }
        set s [deck_head $corner [dict get $desc net] "[dict get $desc name] $k $corner"]
        append s $n ".control\ntran $FTSTEP ${tend}n\n$m"
        append s "meas tran simend find v(vdd_$k) at=[expr {$tend-0.05}]n\n.endc\n.end\n"
        lappend items [list $k $s]
    }
    return [run_batch $work $items]
}

# Judge an experiment against its reference CLK->Q delay: returns {pass h}
# where h = delay - PUSHOUT*ref when Q made a clean transition (else {}).
proc char::flop_judge {r k dir ref vdd} {
    variable PUSHOUT
    if {![dict exists $r dq_$k]} { return {0 {}} }
    set dq [dict get $r dq_$k]
    if {$dq <= 0} { return {0 {}} }
    set qf [need $r qf_$k]
    if {$dir eq "rise" ? ($qf < 0.9*$vdd) : ($qf > 0.1*$vdd)} { return {0 {}} }
    if {[dict exists $r g_$k]} { return {0 {}} }
    set h [expr {$dq - $PUSHOUT*$ref}]
    return [list [expr {$h <= 0}] $h]
}

# CLK->Q tables and Q internal energy (7x7: CLK slew x load)
proc char::flop_clkq {desc corner work} {
    variable SLEW; variable LOAD; variable D_SLEW; variable PERIOD; variable SLEW_LO; variable SLEW_HI
    set vdd [dict get $::char::CORNERS $corner vdd]
    set vlo [expr {$SLEW_LO*$vdd}]; set vhi [expr {$SLEW_HI*$vdd}]
    set exps {}
    foreach dir {rise fall} {
        for {set i 0} {$i < [llength $SLEW]} {incr i} {
            for {set j 0} {$j < [llength $LOAD]} {incr j} {
                lappend exps [list ${dir}_${i}_$j $dir [lindex $SLEW $i] $D_SLEW clkq [expr {$PERIOD/2.0}] [lindex $LOAD $j]]
            }
        }
    }
    set P $PERIOD
    set extra [list apply {{vlo vhi P k t} {
        set td [expr {$t - $P/4.0}]
        if {[string match rise_* $k]} {
            set m "meas tran s_$k trig v(q_$k) val=$vlo rise=1 td=${td}n targ v(q_$k) val=$vhi rise=1 td=${td}n\n"
        } else {
            set m "meas tran s_$k trig v(q_$k) val=$vhi fall=1 td=${td}n targ v(q_$k) val=$vlo fall=1 td=${td}n\n"
        }
        # energy window: P/4 before the edge to 1.5 P after it (the clock
        # stays high, clkq mode); leakage reference: the last 0.1 P of it
        append m "meas tran e_$k integ i(vdd_$k) from=${td}n to=[expr {$t + 1.5*$P}]n\n"
        append m "meas tran l_$k avg i(vdd_$k) from=[expr {$t + 1.4*$P}]n to=[expr {$t + 1.5*$P}]n\n"
        append m "meas tran es_$k integ i(vss_$k) from=${td}n to=[expr {$t + 1.5*$P}]n\n"
        append m "meas tran ls_$k avg i(vss_$k) from=[expr {$t + 1.4*$P}]n to=[expr {$t + 1.5*$P}]n\n"
        # Q must have settled before the leakage reference starts
        append m "meas tran qe_$k find v(q_$k) at=[expr {$t + 1.4*$P}]n\n"
        return $m
    }} $vlo $vhi $P]
    set R [flop_run $desc $corner $work $exps $extra]
    set T [dict create]
    for {set i 0} {$i < [llength $SLEW]} {incr i} {
        foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set row($key) {} }
        for {set j 0} {$j < [llength $LOAD]} {incr j} {
            set cl [lindex $LOAD $j]
            foreach dir {rise fall} {
                set k ${dir}_${i}_$j
                set r [dict get $R $k]
                if {![lindex [flop_judge $r $k $dir 1e9 $vdd] 0]} {
                    fail "[dict get $desc name] $corner: CLK->Q experiment $k did not capture"
                }
                lappend row(cell_$dir) [expr {[need $r dq_$k]*1e9}]
                lappend row(${dir}_transition) [expr {[need $r s_$k]*1e9}]
                set qe [need $r qe_$k]
                if {$dir eq "rise" ? ($qe < 0.99*$vdd) : ($qe > 0.01*$vdd)} {
                    fail "[dict get $desc name] $corner: CLK->Q experiment $k: Q not settled (${qe} V) at the end of the energy window"
                }
                set w [expr {1.75*$P*1e-9}]
                set e [expr {0.5*$vdd*(-([need $r e_$k] - [need $r l_$k]*$w) + ([need $r es_$k] - [need $r ls_$k]*$w))*1e12 - 0.5*$cl*$vdd*$vdd}]
                lappend row(${dir}_power) $e
            }
        }
        foreach key [array names row] { dict lappend T $key $row($key) }
    }
    return $T
}

# Reference CLK->Q delays (data P/2 early) for every point {dir ds cs}
proc char::flop_refs {desc corner work pts} {
    variable PERIOD; variable LOAD; variable MID_LOAD
    set exps {}; set n 0
    foreach p $pts {
        lassign $p dir ds cs
        lappend exps [list r$n $dir $cs $ds setup [expr {$PERIOD/2.0}] [lindex $LOAD $MID_LOAD]]
        set key(r$n) $p; incr n
    }
    set R [flop_run $desc $corner $work $exps]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set out [dict create]
    foreach k [array names key] {
        set r [dict get $R $k]
        if {![lindex [flop_judge $r $k [lindex $key($k) 0] 1e9 $vdd] 0]} {
            fail "[dict get $desc name] $corner: reference experiment $key($k) did not capture"
        }
        dict set out $key($k) [need $r dq_$k]
    }
    return $out
}

# Search the limit x* of each point {mode dir ds cs}: the experiment passes
# for x >= x*.  All points advance in lock step, one experiment per point and
# round: first steps of doubling size from a start value until the limit is
# bracketed, then regula falsi on h = delay - PUSHOUT*ref where both ends
# have a delay (bisection otherwise, or when one end stuck twice), until the
# bracket is CTOL wide.  Returns point -> x* (the smallest passing x found).
proc char::csearch {desc corner work name pts range refs} {
    variable CTOL; variable LOAD; variable MID_LOAD
    set vdd [dict get $::char::CORNERS $corner vdd]
    set load [lindex $LOAD $MID_LOAD]
    foreach p $pts {
        set st($p) [dict create lo {} hi {} hlo {} hhi {} step 0.1 last {} same 0 done 0]
    }
    for {set round 0} {1} {incr round} {
        if {$round > 40} { fail "$name: search did not converge" }
        set exps {}; set which [dict create]; set n 0
        foreach p $pts {
            set S $st($p)
            if {[dict get $S done]} continue
            lassign [dict get $range [lindex $p 0]] x0 xmin xmax
            dict with S {
                if {$lo eq {} && $hi eq {}} {
                    set x $x0
                } elseif {$lo eq {}} {
                    if {$hi <= $xmin} { set done 1 } else { set x [expr {max($xmin, $hi - $step)}]; set step [expr {$step*2}] }
                } elseif {$hi eq {}} {
                    set x [expr {$lo + $step}]; set step [expr {$step*2}]
                    if {$x > $xmax} { fail "[dict get $desc name] $corner $name: no pass up to $xmax ns at $p" }
                } elseif {$hi - $lo <= $CTOL} {
                    set done 1
                } else {
                    set w [expr {$hi - $lo}]
                    if {$hlo ne {} && $hhi ne {} && $same < 2 && $hlo != $hhi} {
                        set x [expr {$hi - $hhi*$w/($hhi - $hlo)}]
                        set x [expr {min($hi - 0.05*$w, max($lo + 0.05*$w, $x))}]
                    } else {
                        set x [expr {($lo + $hi)/2.0}]; set same 0
                    }
                }
            }
            set st($p) $S
            if {[dict get $S done]} continue
            lassign $p mode dir ds cs
            lappend exps [list x$n $dir $cs $ds $mode $x $load]
            dict set which x$n [list $p $x]; incr n
        }
        if {$n == 0} break
        puts "  csearch $name round $round: $n experiments"; flush stdout
        set R [flop_run $desc $corner $work $exps]
        dict for {k px} $which {
            lassign $px p x
            lassign $p mode dir ds cs
            lassign [flop_judge [dict get $R $k] $k $dir [dict get $refs [list $dir $ds $cs]] $vdd] ok h
            set S $st($p)
            dict with S {
                set side [expr {$ok ? "hi" : "lo"}]
                if {$side eq $last} { incr same } else { set same 0 }
                set last $side
                if {$ok} {
                    if {$lo ne {} && $x <= $lo} { fail "$name at $p: pass at $x ns below a fail at $lo ns (not monotonic)" }
                    set hi $x; set hhi $h
                } else {
                    if {$hi ne {} && $x >= $hi} { fail "$name at $p: fail at $x ns above a pass at $hi ns (not monotonic)" }
                    set lo $x; set hlo $h
                }
            }
            set st($p) $S
        }
    }
    set out [dict create]
    foreach p $pts { dict set out $p [dict get $st($p) hi] }
    return $out
}

# Clock and data pin: passive energy, capacitance (7 slews)
proc char::flop_passive {desc corner work} {
    variable SLEW; variable PERIOD; variable MID_SLEW; variable TSTEP
    set cell [dict get $desc name]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set N [dict get $desc latency]
    set P $PERIOD; set T0 4.0
    set C [dict get $desc clk]; set D [dict get $desc d]; set Q [dict get $desc q]
    set ports [dict get $desc ports]
    set s [deck_head $corner [dict get $desc net] "$cell passive $corner"]
    set m {}
    # clock toggles with D constant (both values); D toggles with CLK low
    set tk [expr {$T0 + $N*$P}]
    set td0 [expr {$T0 + ($N+1)*$P}]
    set tend [expr {$td0 + $P}]
    for {set i 0} {$i < [llength $SLEW]} {incr i} {
        set sl [lindex $SLEW $i]
        foreach dv {0 1} {
            set k ${i}_$dv
            set clk {}
            for {set ed 0} {$ed <= $N} {incr ed} {
                set t [expr {$T0 + $ed*$P}]
                lappend clk [list $t $sl 1] [list [expr {$t + $P/2.0}] $sl 0]
            }
            set conn [dict create VDD vdd_$k VSS vss_$k $C c_$k $D d_$k $Q q_$k]
            append s "Vdd_$k vdd_$k 0 $vdd\nVss_$k vss_$k 0 0\nVc_$k c_$k 0 [pwl $vdd 0 $clk]\n"
            # D toggles after the last clock edge (CLK low)
            set dev [list [list $td0 $sl [expr {1-$dv}]] [list [expr {$td0 + $P/2.0}] $sl $dv]]
            append s "Vd_$k d_$k 0 [pwl $vdd $dv $dev]\n"
            foreach {p v} [dict get $desc static] {
                append s "Vs${p}_$k s${p}_$k 0 [expr {$v*$vdd}]\n"; dict set conn $p s${p}_$k
            }
            foreach p $ports { if {![dict exists $conn $p]} { dict set conn $p n_${p}_$k } }
            append s "[inst $k $cell $ports $conn]\n"
            # leakage reference: just before the windows
            append m "meas tran l_$k avg i(vdd_$k) from=[expr {$tk - 0.24*$P}]n to=[expr {$tk - 0.18*$P}]n\n"
            append m "meas tran ls_$k avg i(vss_$k) from=[expr {$tk - 0.24*$P}]n to=[expr {$tk - 0.18*$P}]n\n"
            append m "meas tran ecr_$k integ i(vdd_$k) from=[expr {$tk - $P/4.0}]n to=[expr {$tk + $P/4.0}]n\n"
            append m "meas tran gcr_$k integ i(vss_$k) from=[expr {$tk - $P/4.0}]n to=[expr {$tk + $P/4.0}]n\n"
            append m "meas tran ecf_$k integ i(vdd_$k) from=[expr {$tk + $P/4.0}]n to=[expr {$tk + 0.75*$P}]n\n"
            append m "meas tran gcf_$k integ i(vss_$k) from=[expr {$tk + $P/4.0}]n to=[expr {$tk + 0.75*$P}]n\n"
            append m "meas tran edr_$k integ i(vdd_$k) from=[expr {$td0 - $P/4.0}]n to=[expr {$td0 + $P/4.0}]n\n"
            append m "meas tran gdr_$k integ i(vss_$k) from=[expr {$td0 - $P/4.0}]n to=[expr {$td0 + $P/4.0}]n\n"
            append m "meas tran edf_$k integ i(vdd_$k) from=[expr {$td0 + $P/4.0}]n to=[expr {$td0 + 0.75*$P}]n\n"
            append m "meas tran gdf_$k integ i(vss_$k) from=[expr {$td0 + $P/4.0}]n to=[expr {$td0 + 0.75*$P}]n\n"
            append m "meas tran qcr_$k integ i(vc_$k) from=[expr {$tk - $P/4.0}]n to=[expr {$tk + $P/4.0}]n\n"
            append m "meas tran qcf_$k integ i(vc_$k) from=[expr {$tk + $P/4.0}]n to=[expr {$tk + 0.75*$P}]n\n"
            append m "meas tran qd1_$k integ i(vd_$k) from=[expr {$td0 - $P/4.0}]n to=[expr {$td0 + $P/4.0}]n\n"
            append m "meas tran qd2_$k integ i(vd_$k) from=[expr {$td0 + $P/4.0}]n to=[expr {$td0 + 0.75*$P}]n\n"
            append m "meas tran qs_$k find v(q_$k) at=[expr {$tend - 0.1}]n\n"
        }
    }
    append s ".control\ntran $TSTEP ${tend}n\n$m"
    append s "meas tran simend find v(vdd_0_0) at=[expr {$tend-0.05}]n\n.endc\n.end\n"
    set r [run_deck $work passive $s]
    set T [dict create]
    set w [expr {$P/2.0*1e-9}]
    for {set i 0} {$i < [llength $SLEW]} {incr i} {
        foreach key {clk_rise clk_fall d_rise d_fall} { set acc($key) 0 }
        foreach dv {0 1} {
            set k ${i}_$dv
            set qs [need $r qs_$k]
            if {abs($qs - $dv*$vdd) > 0.1*$vdd} { fail "$cell $corner passive $k: Q is $qs V, expected [expr {$dv*$vdd}]" }
            set l [need $r l_$k]; set ls [need $r ls_$k]
            # mean of the VDD and VSS energies of each window, less leakage
            foreach {key dn gn} {clk_rise ecr gcr clk_fall ecf gcf a edr gdr b edf gdf} {
                set ee [expr {0.5*$vdd*(-([need $r ${dn}_$k] - $l*$w) + ([need $r ${gn}_$k] - $ls*$w))*1e12}]
                if {$key in {a b}} { set $key $ee } else { set e($key) $ee }
            }
            # the D energy pair: rise and fall of D (dv=0: rise first)
            if {$dv == 0} { set e(d_rise) $a; set e(d_fall) $b } else { set e(d_fall) $a; set e(d_rise) $b }
            foreach key {clk_rise clk_fall d_rise d_fall} { set acc($key) [expr {$acc($key) + $e($key)/2.0}] }
            if {$i == $MID_SLEW} {
                lappend cc(clk_rise) [expr {-[need $r qcr_$k]/$vdd*1e12}]
                lappend cc(clk_fall) [expr {[need $r qcf_$k]/$vdd*1e12}]
                set q1 [need $r qd1_$k]; set q2 [need $r qd2_$k]
                if {$dv == 0} { lappend cc(d_rise) [expr {-$q1/$vdd*1e12}]; lappend cc(d_fall) [expr {$q2/$vdd*1e12}] } \
                else { lappend cc(d_fall) [expr {$q1/$vdd*1e12}]; lappend cc(d_rise) [expr {-$q2/$vdd*1e12}] }
            }
        }
        foreach key {clk_rise clk_fall d_rise d_fall} { dict lappend T pw_$key $acc($key) }
    }
    foreach key {clk_rise clk_fall d_rise d_fall} {
        dict set T cap_$key [expr {([lindex $cc($key) 0] + [lindex $cc($key) 1])/2.0}]
    }
    return $T
}

# Flop leakage per state of CLK, D, Q
proc char::flop_leakage {desc corner work} {
    variable PERIOD; variable TSTEP; variable LEAKT
    set cell [dict get $desc name]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set N [dict get $desc latency]
    set P $PERIOD; set T0 4.0; set sl 0.05
    set C [dict get $desc clk]; set D [dict get $desc d]; set Q [dict get $desc q]
    set ports [dict get $desc ports]
    set s [deck_head $corner [dict get $desc net] "$cell leakage $corner"]
    set m {}
    set tl [expr {$T0 + ($N-1)*$P}]
    set tend [expr {$tl + 2*$P}]
    set out {}
    foreach c {0 1} {
        foreach dv {0 1} {
            foreach qv {0 1} {
                set k $c$dv$qv
                set clk {}
                for {set e 0} {$e < $N} {incr e} {
                    set t [expr {$T0 + $e*$P}]
                    lappend clk [list $t $sl 1]
                    if {$e < $N-1 || !$c} { lappend clk [list [expr {$t + $P/2.0}] $sl 0] }
                }
                set dev {}
                if {$dv != $qv} { lappend dev [list [expr {$tl + $P/4.0}] $sl $dv] }
                set conn [dict create VDD vdd_$k VSS 0 $C c_$k $D d_$k $Q q_$k]
                append s "Vdd_$k vdd_$k 0 $vdd\nVc_$k c_$k 0 [pwl $vdd 0 $clk]\nVd_$k d_$k 0 [pwl $vdd $qv $dev]\n"
                foreach {p v} [dict get $desc static] {
                    append s "Vs${p}_$k s${p}_$k 0 [expr {$v*$vdd}]\n"; dict set conn $p s${p}_$k
                }
                foreach p $ports { if {![dict exists $conn $p]} { dict set conn $p n_${p}_$k } }
                append s "[inst $k $cell $ports $conn]\n"
                append m "meas tran lk_$k avg i(vdd_$k) from=[expr {0.9*$LEAKT}] to=$LEAKT\n"
                append m "meas tran qs_$k find v(q_$k) at=$LEAKT\n"
                set when [list [expr {$c ? $C : "!$C"}] [expr {$dv ? $D : "!$D"}] [expr {$qv ? $Q : "!$Q"}]]
                set W($k) [join $when &]
            }
        }
    }
    append s ".control\ntran $TSTEP $LEAKT 0 [expr {$LEAKT/20.0}]\n$m"
    append s "meas tran simend find v(vdd_000) at=$LEAKT\n.endc\n.end\n"
    set r [run_deck $work leak $s]
    foreach k [lsort [array names W]] {
        set qv [string index $k 2]
        set qs [need $r qs_$k]
        if {abs($qs - $qv*$vdd) > 0.1*$vdd} { fail "$cell $corner leakage state $W($k): Q is $qs V" }
        lappend out $W($k) [expr {-$vdd*[need $r lk_$k]*1e12}]
    }
    return $out
}

# ================================================================ Liberty text
proc char::table {ind name tmpl idx1 idx2 rows fmt} {
    set s "$ind$name ($tmpl) \{\n"
    append s "$ind  index_1 (\"[join_fmt ft $idx1]\");\n"
    if {$idx2 ne {}} { append s "$ind  index_2 (\"[join_fmt [lindex $fmt 1] $idx2]\");\n" }
    append s "$ind  values ( \\\n"
    set rl {}
    if {$idx2 eq {}} { set rows [list $rows] }
    foreach r $rows { lappend rl "$ind    \"[join_fmt [lindex $fmt 0] $r]\"" }
    append s [join $rl ", \\\n"] " \\\n$ind  );\n$ind\}\n"
    return $s
}

proc char::pg_pins {} {
    return "    pg_pin (VDD) \{\n      pg_type : primary_power;\n      voltage_name : \"VDD\";\n    \}\n    pg_pin (VSS) \{\n      pg_type : primary_ground;\n      voltage_name : \"VSS\";\n    \}\n"
}
proc char::pin_pg {} { return "      related_power_pin : \"VDD\";\n      related_ground_pin : \"VSS\";\n" }

proc char::leak_text {leaks} {
    set sum 0; set n 0; set s {}
    foreach {w v} $leaks {
        set sum [expr {$sum + $v}]; incr n
        append s "    leakage_power () \{\n      when : \"$w\";\n      value : [fl $v];\n    \}\n"
    }
    return [list [expr {$n ? $sum/$n : 0}] $s]
}

proc char::frag_comb {desc corner} {
    variable SLEW; variable LOAD; variable ctx
    set cell [dict get $desc name]
    set work [dict get $ctx work]
    set leaks [comb_leakage $desc $corner $work]
    lassign [leak_text $leaks] avg ltext
    set s "  cell ($cell) \{\n    area : [dict get $desc area];\n    cell_leakage_power : [fl $avg];\n$ltext[pg_pins]"
    set caps [dict create]
    set outtext {}
    foreach arc [dict get $desc arcs] {
        lassign $arc in out sense
        set T [comb_tables $desc $corner $arc $work]
        dict set caps $in [list [dict get $T cap_rise] [dict get $T cap_fall]]
        set t "      timing () \{\n        related_pin : \"$in\";\n        timing_sense : $sense;\n        timing_type : combinational;\n"
        foreach key {cell_rise rise_transition cell_fall fall_transition} {
            append t [table "        " $key delay_template $SLEW $LOAD [dict get $T $key] {ft fc}]
        }
        append t "      \}\n      internal_power () \{\n        related_pin : \"$in\";\n"
        foreach key {rise_power fall_power} {
            append t [table "        " $key power_template $SLEW $LOAD [dict get $T $key] {fe fc}]
        }
        append t "      \}\n"
        dict append outtext $out $t
    }
    foreach in [dict get $desc inputs] {
        lassign [dict get $caps $in] cr cf
        append s "    pin ($in) \{\n      direction : input;\n[pin_pg]      capacitance : [fc [expr {($cr+$cf)/2.0}]];\n      rise_capacitance : [fc $cr];\n      fall_capacitance : [fc $cf];\n      max_transition : [ft [lindex $SLEW end]];\n    \}\n"
    }
    foreach out [dict get $desc outputs] {
        append s "    pin ($out) \{\n      direction : output;\n[pin_pg]      function : \"[dict get $desc function $out]\";\n      max_capacitance : [fc [lindex $LOAD end]];\n      max_transition : [ft [lindex $SLEW end]];\n"
        append s [dict get $outtext $out] "    \}\n"
    }
    append s "  \}\n"
    return $s
}

proc char::frag_tie {desc corner} {
    variable ctx
    set cell [dict get $desc name]
    set leaks [comb_leakage $desc $corner [dict get $ctx work]]
    lassign [leak_text $leaks] avg ltext
    set s "  cell ($cell) \{\n    area : [dict get $desc area];\n    cell_footprint : \"tie[expr {[dict get $desc tie] ? {hi} : {lo}}]\";\n    dont_touch : true;\n    cell_leakage_power : [fl $avg];\n[pg_pins]"
    append s "    pin (Y) \{\n      direction : output;\n[pin_pg]      function : \"[dict get $desc function Y]\";\n    \}\n  \}\n"
    return $s
}

proc char::frag_fill {desc corner} {
    variable ctx
    set cell [dict get $desc name]
    set avg 0
    if {[dict get $desc ndev] > 0} {
        lassign [leak_text [comb_leakage $desc $corner [dict get $ctx work]]] avg
    }
    set s "  cell ($cell) \{\n    area : [dict get $desc area];\n"
    if {[dict get $desc tap]} {
        append s "    cell_footprint : \"tap\";\n"
    } else {
        append s "    cell_footprint : \"fill\";\n    is_filler_cell : true;\n"
    }
    append s "    dont_touch : true;\n    dont_use : true;\n    cell_leakage_power : [fl $avg];\n[pg_pins]  \}\n"
    return $s
}

# Progress on long runs: one line per phase into the log, with the elapsed time.
proc char::step {desc corner msg} {
    variable T_START
    if {![info exists T_START]} { set T_START [clock seconds] }
    puts "\[char\] [dict get $desc name] $corner: $msg ([expr {[clock seconds] - $T_START}] s)"
    flush stdout
}

# The setup_rising or hold_rising timing group of pin D.  Liberty keys a
# constraint by the edge of the constrained pin (D) that the check is about:
# for setup the D edge before the clock, for hold the D edge after it.  A
# search point {mode dir ds cs} names the Q direction 'dir' (D goes old ->
# new before the edge, flop_seq); in hold mode D then moves back new -> old
# after the edge, so its D edge is the opposite of 'dir'.
proc char::cons_group {desc res mode} {
    variable CSLEW
    set s "      timing () \{\n        related_pin : \"[dict get $desc clk]\";\n        timing_type : ${mode}_rising;\n"
    foreach key {rise_constraint fall_constraint} dedge {rise fall} {
        set dir [expr {$mode eq "hold" ? ($dedge eq "rise" ? "fall" : "rise") : $dedge}]
        set rows {}
        foreach ds $CSLEW {
            set row {}
            foreach cs $CSLEW { lappend row [dict get $res [list $mode $dir $ds $cs]] }
            lappend rows $row
        }
        append s [table "        " $key constraint_template $CSLEW $CSLEW $rows {ft ft}]
    }
    return "$s      \}\n"
}

# -only hold: re-run only the hold searches and put the new hold_rising group
# into a copy of an existing fragment of the same cell and corner (base);
# every other line of the base is kept as it is.
proc char::frag_flop_hold {desc corner base} {
    variable CSLEW; variable ctx
    set work [dict get $ctx work]
    if {![file exists $base]} { fail "-base $base: no such fragment" }
    set f [open $base]; set btext [read $f]; close $f
    set cell [dict get $desc name]
    if {[string first "  cell ($cell) \{" $btext] != 0} { fail "-base $base: not a fragment of cell $cell" }
    set start [string first "      timing () \{\n        related_pin : \"[dict get $desc clk]\";\n        timing_type : hold_rising;\n" $btext]
    if {$start < 0} { fail "-base $base: no hold_rising group of $cell" }
    set end [string first "\n      \}\n" $btext $start]
    set cpts {}
    foreach dir {rise fall} { foreach ds $CSLEW { foreach cs $CSLEW { lappend cpts [list $dir $ds $cs] } } }
    step $desc $corner "reference CLK->Q for the hold searches"
    set refs [flop_refs $desc $corner $work $cpts]
    step $desc $corner "hold searches ([llength $cpts] points)"
    set res [csearch $desc $corner $work cons [lmap p $cpts {list hold {*}$p}] {hold {0.0 -3.0 5.0}} $refs]
    return "[string range $btext 0 [expr {$start-1}]][cons_group $desc $res hold][string range $btext [expr {$end+9}] end]"
}

proc char::frag_flop {desc corner} {
    variable SLEW; variable LOAD; variable CSLEW; variable D_SLEW; variable ctx
    set cell [dict get $desc name]
    set work [dict get $ctx work]
    set C [dict get $desc clk]; set D [dict get $desc d]; set Q [dict get $desc q]
    step $desc $corner "leakage"
    set leaks [flop_leakage $desc $corner $work]
    step $desc $corner "CLK->Q tables"
    set TQ [flop_clkq $desc $corner $work]
    step $desc $corner "pin capacitance and clock power"
    set TP [flop_passive $desc $corner $work]
    # references for the constraint and pulse-width searches
    set cpts {}; set mpts {}
    foreach dir {rise fall} {
        foreach ds $CSLEW { foreach cs $CSLEW { lappend cpts [list $dir $ds $cs] } }
        foreach cs $CSLEW { lappend mpts [list $dir $D_SLEW $cs] }
    }
    step $desc $corner "reference CLK->Q for the constraint searches"
    set refs [flop_refs $desc $corner $work [lsort -unique [concat $cpts $mpts]]]
    step $desc $corner "setup, hold and pulse-width searches ([expr {2*[llength $cpts] + 2*[llength $mpts]}] points)"
    set pts {}
    foreach mode {setup hold} { foreach p $cpts { lappend pts [list $mode {*}$p] } }
    foreach mode {mpwh mpwl} { foreach p $mpts { lappend pts [list $mode {*}$p] } }
    set res [csearch $desc $corner $work cons $pts {setup {0.0 -3.0 5.0} hold {0.0 -3.0 5.0} mpwh {0.2 0.01 4.5} mpwl {0.2 0.01 4.5}} $refs]
    lassign [leak_text $leaks] avg ltext
    set s "  cell ($cell) \{\n    area : [dict get $desc area];\n"
    if {[dict get $desc ff] eq {}} {
        append s "    dont_use : true;\n"
    }
    append s "    cell_leakage_power : [fl $avg];\n$ltext[pg_pins]"
    if {[dict get $desc ff] ne {}} {
        set ff [dict get $desc ff]
        lassign $ff iq iqn
        append s "    ff ($iq, $iqn) \{\n      next_state : \"[dict get $ff next_state]\";\n      clocked_on : \"[dict get $ff clocked_on]\";\n    \}\n"
    }
    # CLK
    set cr [dict get $TP cap_clk_rise]; set cf [dict get $TP cap_clk_fall]
    append s "    pin ($C) \{\n      direction : input;\n      clock : true;\n[pin_pg]      capacitance : [fc [expr {($cr+$cf)/2.0}]];\n      rise_capacitance : [fc $cr];\n      fall_capacitance : [fc $cf];\n      max_transition : [ft [lindex $SLEW end]];\n"
    append s "      timing () \{\n        related_pin : \"$C\";\n        timing_type : min_pulse_width;\n"
    foreach key {rise_constraint fall_constraint} mode {mpwh mpwl} {
        set row {}
        foreach cs $CSLEW {
            set w 0
            foreach dir {rise fall} { set w [expr {max($w, [dict get $res [list $mode $dir $D_SLEW $cs]])}] }
            lappend row $w
        }
        append s [table "        " $key mpw_template $CSLEW {} $row {ft}]
    }
    # Clock pin energy (measured with D = Q held) and the CLK->Q arc energy
    # (the whole edge with Q switching) must not both count on an edge that
    # switches Q.  A flop with a Q function does as the kit's cells: the CLK
    # rise energy applies when D = Q (no switch), zero when D != Q (the Q
    # arc then holds all of it).  A synchroniser has no function of D and Q
    # that tells whether Q switches: its Q arc energy is the edge's energy
    # less the clock rise energy at the same CLK slew, so CLK + Q sums to the
    # edge's energy.
    if {[dict get $desc ff] ne {}} {
        append s "      \}\n      internal_power () \{\n        when : \"($D&$Q)|(!$D&!$Q)\";\n"
        append s [table "        " rise_power passive_template $SLEW {} [dict get $TP pw_clk_rise] {fe}]
        append s [table "        " fall_power passive_template $SLEW {} [dict get $TP pw_clk_fall] {fe}]
        append s "      \}\n      internal_power () \{\n        when : \"($D&!$Q)|(!$D&$Q)\";\n"
        append s "        rise_power (scalar) \{\n          values (\"0\");\n        \}\n"
        append s [table "        " fall_power passive_template $SLEW {} [dict get $TP pw_clk_fall] {fe}]
    } else {
        append s "      \}\n      internal_power () \{\n"
        append s [table "        " rise_power passive_template $SLEW {} [dict get $TP pw_clk_rise] {fe}]
        append s [table "        " fall_power passive_template $SLEW {} [dict get $TP pw_clk_fall] {fe}]
        foreach key {rise_power fall_power} {
            set rows {}
            foreach row [dict get $TQ $key] ec [dict get $TP pw_clk_rise] {
                lappend rows [lmap e $row {expr {$e - $ec}}]
            }
            dict set TQ $key $rows
        }
    }
    append s "      \}\n    \}\n"
    # D
    set cr [dict get $TP cap_d_rise]; set cf [dict get $TP cap_d_fall]
    append s "    pin ($D) \{\n      direction : input;\n"
    if {[dict get $desc ff] ne {}} { append s "      nextstate_type : data;\n" }
    append s "[pin_pg]      capacitance : [fc [expr {($cr+$cf)/2.0}]];\n      rise_capacitance : [fc $cr];\n      fall_capacitance : [fc $cf];\n      max_transition : [ft [lindex $SLEW end]];\n"
    foreach mode {setup hold} { append s [cons_group $desc $res $mode] }
    append s "      internal_power () \{\n"
    append s [table "        " rise_power passive_template $SLEW {} [dict get $TP pw_d_rise] {fe}]
    append s [table "        " fall_power passive_template $SLEW {} [dict get $TP pw_d_fall] {fe}]
    append s "      \}\n    \}\n"
    # other static inputs (calibration cells): capacitance not characterised
    foreach p [dict get $desc inputs] {
        if {$p in [list $C $D]} continue
        append s "    pin ($p) \{\n      direction : input;\n[pin_pg]    \}\n"
    }
    # Q
    set fn [dict get $desc function]
    append s "    pin ($Q) \{\n      direction : output;\n[pin_pg]"
    if {[dict exists $fn $Q]} { append s "      function : \"[dict get $fn $Q]\";\n" }
    append s "      max_capacitance : [fc [lindex $LOAD end]];\n      max_transition : [ft [lindex $SLEW end]];\n"
    append s "      timing () \{\n        related_pin : \"$C\";\n        timing_type : rising_edge;\n        timing_sense : non_unate;\n"
    foreach key {cell_rise rise_transition cell_fall fall_transition} {
        append s [table "        " $key delay_template $SLEW $LOAD [dict get $TQ $key] {ft fc}]
    }
    append s "      \}\n      internal_power () \{\n        related_pin : \"$C\";\n"
    foreach key {rise_power fall_power} {
        append s [table "        " $key power_template $SLEW $LOAD [dict get $TQ $key] {fe fc}]
    }
    append s "      \}\n    \}\n  \}\n"
    return $s
}

# ================================================================ main
proc char::main {argv} {
    variable ctx; variable SLEW; variable LOAD; variable CSLEW; variable CORNERS; variable root
    set opt [dict create -index lib -work {} -only {} -base {}]
    foreach {k v} $argv {
        if {$k ni {-cell -corner -out -work -index -only -base}} { fail "unknown option '$k' (use -cell -corner -out -work -index -only -base)" }
        dict set opt $k $v
    }
    foreach k {-cell -corner -out} { if {![dict exists $opt $k]} { fail "missing option $k" } }
    set corner [dict get $opt -corner]
    if {![dict exists $CORNERS $corner]} { fail "unknown corner '$corner' (known: [join [dict keys $CORNERS] {, }])" }
    switch -- [dict get $opt -index] {
        lib {}
        kit {
            # the kit Liberty's own indices (calibration)
            set k [liberty::kit_indices]
            set SLEW [dict get $k slew]; set LOAD [dict get $k load]; set CSLEW [dict get $k cslew]
        }
        default { fail "-index must be lib or kit, not '[dict get $opt -index]'" }
    }
    set cell [dict get $opt -cell]
    set desc [describe $cell]
    set work [dict get $opt -work]
    if {$work eq {}} { set work $root/build/char/$corner/$cell }
    file delete -force $work
    dict set ctx work $work
    dict set desc area [area $cell [dict get $desc lef]]
    set ports_flat [concat [dict get $desc inputs] [dict get $desc outputs] [dict get $desc extra_outputs] VDD VSS]
    lassign [prep_netlist $cell [dict get $desc source] $ports_flat] net ports nd
    dict set desc net $net; dict set desc ports $ports; dict set desc ndev $nd
    foreach p [concat [dict get $desc inputs] [dict get $desc outputs] VDD VSS] {
        if {$p ni $ports} { fail "$cell: pin '$p' is not a port of [dict get $desc source] (ports: $ports)" }
    }
    set t0 [clock milliseconds]
    switch -- [dict get $opt -only] {
        {} { set frag [frag_[dict get $desc kind] $desc $corner] }
        hold {
            if {[dict get $desc kind] ne "flop"} { fail "-only hold: $cell is not a clocked cell" }
            if {[dict get $opt -base] eq {}} { fail "-only hold needs -base FRAG (the fragment to update)" }
            set frag [frag_flop_hold $desc $corner [dict get $opt -base]]
        }
        default { fail "-only must be hold, not '[dict get $opt -only]'" }
    }
    set out [dict get $opt -out]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts -nonewline $f $frag; close $f
    file rename -force $out.tmp $out
    puts "char: $cell $corner done in [format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s"
}

if {[info script] eq $argv0} {
    # the kit files the characteriser uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
    source [file join $here .. tcl kit.tcl]
    kit::require char
    if {[catch {char::main $argv} msg]} {
        puts stderr "ERROR: $msg"
        if {$::errorCode ne "SEHOLD"} { puts stderr $::errorInfo }
        exit 1
    }
}
