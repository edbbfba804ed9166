# xcheck/bench.tcl: the test benches of the independent suite.  Every bench
# is one instance of the cell between its own VDD and VSS sources (both
# measured), driven by linear ramps whose timing follows the thresholds the
# Liberty states.  Units here: ns, pF, V; waveforms come back in s, A.
namespace eval xb {
    # clock period of the flop benches (ns) and the first rising edge
    variable P 8.0
    variable T0 2.0
    # data change before the capture edge for unconstrained captures (ns)
    variable EARLY 3.0
    # time after the edge that Q is followed (ns); window starts P/4 before it
    variable AFTER 6.0
    # largest time step of decks that only time edges (the step control
    # refines every edge; 50 ps and 10 ps agree within 0.5 % on every timing
    # entry of sehold_tgff_x1, tt 27 C)
    variable MAXSTEP 50p
    # ... and of decks whose supply or pin charge is integrated: with gear,
    # the trapezoid integral of the dumped currents holds the simulator's
    # charge only for small steps (sehold_sync3_acff ff -40 C, CLK fall
    # energy with D held, D = 0 / 1: -1.334 / -0.717 fJ at 50 ps, -1.244 /
    # -0.620 at 10 ps, -1.230 / -0.611 at 5 ps, -1.228 / -0.604 at 2 ps:
    # the mean is 0.5 % off at 5 ps).  2 ps stopped ngspice ("timestep too
    # small") at a 1 ns ramp corner of sehold_sync2_acff; 3 and 5 ps did not.
    variable EMAXSTEP 5p
}

# Instance and sources shared by all benches of one cell: ctx holds cell,
# cond, net, ports.  conn: pin -> node; VDD/VSS get their own sources.
proc xb::inst {ctx conn} {
    set s "Vdd vdd 0 [dict get $ctx cond vdd]\nVss vss 0 0\n"
    append s "X1"
    foreach p [dict get $ctx ports] {
        switch -- $p {
            VDD { append s " vdd" }
            VSS { append s " vss" }
            default {
                if {[dict exists $conn $p]} { append s " [dict get $conn $p]" } else { append s " nc_$p" }
            }
        }
    }
    return "$s [dict get $ctx cell]\n"
}
proc xb::deck {ctx title body tend maxstep vecs} {
    set s [xsp::head [dict get $ctx cond] "[dict get $ctx cell] $title"]
    append s [dict get $ctx net] $body
    append s ".control\ntran 1p ${tend}n 0 ${maxstep}\nwrdata @DAT@ [join $vecs]\necho xcheck_end\n.endc\n.end\n"
    return $s
}
proc xb::frac {ctx} {
    set c [dict get $ctx cond]
    return [expr {[dict get $c slew_upper_threshold_pct_rise] - [dict get $c slew_lower_threshold_pct_rise]}]
}
proc xb::ramp {ctx v0 edges} {
    set vdd [dict get $ctx cond vdd]
    return [xsp::ramps [expr {$v0*$vdd}] [expr {(1-$v0)*$vdd}] $edges [frac $ctx]]
}
# 20-80 (lower-upper) time of the edge of vector n in direction dir after t0 (s)
proc xb::slew {ctx w n dir t0} {
    set c [dict get $ctx cond]; set vdd [dict get $c vdd]
    set lo [expr {[dict get $c slew_lower_threshold_pct_$dir]*$vdd}]
    set hi [expr {[dict get $c slew_upper_threshold_pct_$dir]*$vdd}]
    if {$dir eq "rise"} {
        set a [xsp::cross $w $n $lo rise $t0]; set b [xsp::cross $w $n $hi rise $t0]
    } else {
        set a [xsp::cross $w $n $hi fall $t0]; set b [xsp::cross $w $n $lo fall $t0]
    }
    if {$a eq {} || $b eq {}} { return {} }
    return [expr {$b - $a}]
}
proc xb::th {ctx which dir} {
    expr {[dict get $ctx cond ${which}_threshold_pct_$dir] * [dict get $ctx cond vdd]}
}
# internal energy (pJ) of a window: mean of the energy drawn from VDD and
# the energy returned into VSS, each less its leakage (mean current over the
# window's last 'lref' ns) and less the load's share cl*VDD^2/2
proc xb::energy {ctx w t0 t1 lref cl} {
    set vdd [dict get $ctx cond vdd]
    set a [expr {$t0*1e-9}]; set b [expr {$t1*1e-9}]; set r [expr {($t1-$lref)*1e-9}]
    set ed [expr {-[xsp::integ $w i(vdd) $a $b] + [xsp::mean $w i(vdd) $r $b]*($b-$a)}]
    set es [expr {[xsp::integ $w i(vss) $a $b] - [xsp::mean $w i(vss) $r $b]*($b-$a)}]
    return [expr {0.5*$vdd*($ed + $es)*1e12 - 0.5*$cl*$vdd*$vdd}]
}

# ---------------------------------------------------------------- comb
# One input edge up, one down, output loaded by cl.  Returns a dict:
# sense_up/sense_dn (output edge after an input rise/fall: rise|fall|none),
# and per output edge: delay, slew, energy; cap_rise, cap_fall of the input.
proc xb::comb {ctx in out sl cl} {
    set full [expr {$sl / [frac $ctx]}]
    set H [expr {6.0 + 5*$full + 100*$cl}]
    set t1 [expr {1.0 + $full}]; set t2 [expr {$t1 + $H}]; set tend [expr {$t2 + $H}]
    set body "Vin nin 0 [ramp $ctx 0 [list [list $t1 $sl] [list $t2 $sl]]]\n"
    append body [inst $ctx [dict create $in nin $out nout]] "Cl nout 0 ${cl}p\n"
    set d [deck $ctx "$in->$out sl $sl cl $cl" $body $tend $xb::EMAXSTEP {v(nin) v(nout) i(vdd) i(vss) i(vin)}]
    set w [xsp::wave [dict get [xsp::run [list [list comb $d]]] comb] {v(nin) v(nout) i(vdd) i(vss) i(vin)}]
    set vdd [dict get $ctx cond vdd]
    set r [dict create]
    foreach edge {up dn} ti [list $t1 $t2] tn [list $t2 $tend] {
        set y0 [xsp::at $w v(nout) [expr {($ti - $full)*1e-9}]]
        set y1 [xsp::at $w v(nout) [expr {($tn - 0.3)*1e-9}]]
        set oe [expr {$y1 - $y0 > 0.5*$vdd ? "rise" : $y0 - $y1 > 0.5*$vdd ? "fall" : "none"}]
        dict set r sense_$edge $oe
        if {$oe eq "none"} continue
        set ie [expr {$edge eq "up" ? "rise" : "fall"}]
        set ta [xsp::cross $w v(nin) [th $ctx input $ie] $ie [expr {($ti - $full)*1e-9}]]
        set ty [xsp::cross $w v(nout) [th $ctx output $oe] $oe [expr {($ti - $full)*1e-9}]]
        dict set r delay_$oe [expr {($ty - $ta)*1e9}]
        dict set r slew_$oe [expr {[slew $ctx $w v(nout) $oe [expr {($ti - $full)*1e-9}]]*1e9}]
        dict set r energy_$oe [energy $ctx $w [expr {$ti - $full/2 - 0.5}] [expr {$tn - $full/2 - 0.5}] 0.5 $cl]
        set q [xsp::integ $w i(vin) [expr {($ti - $full/2 - 0.5)*1e-9}] [expr {($tn - $full/2 - 0.5)*1e-9}]]
        dict set r cap_$ie [expr {abs($q)/$vdd*1e12}]
    }
    return $r
}

# Leakage (pW) of a static input state {pin 0|1 ...}: operating point
proc xb::static_leak {ctx state} {
    set vdd [dict get $ctx cond vdd]
    set body {}; set conn [dict create]
    foreach {p v} $state { append body "V$p n$p 0 [expr {$v*$vdd}]\n"; dict set conn $p n$p }
    foreach p [dict get $ctx outs] { dict set conn $p o$p }
    append body [inst $ctx $conn]
    set s [xsp::head [dict get $ctx cond] "[dict get $ctx cell] leakage $state"]
    append s [dict get $ctx net] $body
    set vecs [concat {i(vdd)} [lmap p [dict get $ctx outs] { string cat v(o$p) }]]
    append s ".control\ntran 1n 10n\nop\nlet t = 0\nwrdata @DAT@ [join $vecs]\necho xcheck_end\n.endc\n.end\n"
    set f [dict get [xsp::run [list [list leak $s]]] leak]
    # an op dump: one row, t = 0 columns
    set ff [open $f]; set w [regexp -all -inline {\S+} [read $ff]]; close $ff
    set r [dict create leak [expr {-[lindex $w 1]*$vdd*1e12}]]
    set i 3
    foreach p [dict get $ctx outs] { dict set r v_$p [lindex $w $i]; incr i 2 }
    return $r
}

# ---------------------------------------------------------------- flops
# Clock edges {t slew} of a run: rising edges at T0 + k P (k = 0..last),
# each falling P/2 later except after the last one (the clock then stays
# high), with optional overrides: hi_w (width of the last high pulse, after
# which the clock stays low) and lo_w (width of the low phase before the
# last edge).
proc xb::clock {last cs {hi_w {}} {lo_w {}}} {
    variable P; variable T0
    set e {}
    for {set k 0} {$k <= $last} {incr k} {
        set t [expr {$T0 + $k*$P}]
        lappend e [list $t $cs]
        if {$k < $last} {
            set tf [expr {$t + $P/2.0}]
            if {$lo_w ne {} && $k == $last-1} { set tf [expr {$t + $P - $lo_w}] }
            lappend e [list $tf $cs]
        } elseif {$hi_w ne {}} {
            lappend e [list [expr {$t + $hi_w}] $cs]
        }
    }
    return $e
}
proc xb::tedge {k} { variable P; variable T0; expr {$T0 + $k*$P} }

# many runs at once (decks in parallel): items {title clk d0 dedges load
# tend ?maxstep?} (default MAXSTEP: timing only)
proc xb::ffruns {ctx items} {
    set C [dict get $ctx clk]; set D [dict get $ctx d]; set Q [dict get $ctx q]
    set vecs {v(nc) v(nd) v(nq) i(vdd) i(vss) i(vc) i(vd)}
    set decks {}
    foreach it $items {
        lassign $it title clk d0 dedges load tend ms
        if {$ms eq {}} { set ms $xb::MAXSTEP }
        set body "Vc nc 0 [ramp $ctx 0 $clk]\nVd nd 0 [ramp $ctx $d0 $dedges]\n"
        append body [inst $ctx [dict create $C nc $D nd $Q nq]] "Cl nq 0 ${load}p\n"
        lappend decks [list $title [deck $ctx $title $body $tend $ms $vecs]]
    }
    set files [xsp::run $decks]
    set out [dict create]
    foreach it $items { dict set out [lindex $it 0] [dict get $files [lindex $it 0]] }
    return $out
}
proc xb::load_wave {f} { xsp::wave $f {v(nc) v(nd) v(nq) i(vdd) i(vss) i(vc) i(vd)} }

# Latency and clock edge: D -> new in the high phase after edge 3; Q must
# move once, shortly after a rising edge k; latency = k - 3.  Returns
# {latency edge q_dir} per new value, edge = rise|fall|none.
proc xb::ff_latency {ctx} {
    variable P
    set vdd [dict get $ctx cond vdd]
    set items {}
    foreach new {1 0} {
        lappend items [list lat$new [clock 8 0.05] [expr {1-$new}] [list [list [expr {[tedge 3] + $P/4}] 0.05]] 0.005 [expr {[tedge 8] + 2}]]
    }
    set f [ffruns $ctx $items]
    set out [dict create]
    foreach new {1 0} {
        set w [load_wave [dict get $f lat$new]]
        set from [expr {([tedge 3] + $P/4)*1e-9}]
        set n [xsp::ncross $w v(nq) [expr {$vdd/2}] $from [expr {([tedge 8] + 2)*1e-9}]]
        set tq [xsp::cross $w v(nq) [expr {$vdd/2}] any $from]
        set lat {}; set edge none
        if {$n == 1} {
            for {set k 4} {$k <= 8} {incr k} {
                set t [expr {[tedge $k]*1e-9}]
                if {$tq >= $t && $tq < $t + $P/2*1e-9} { set lat [expr {$k - 3}]; set edge rise }
                if {$tq >= $t + $P/2*1e-9 && $tq < $t + $P*1e-9} { set edge fall }
            }
        }
        set q1 [xsp::at $w v(nq) [expr {([tedge 8] + 1.9)*1e-9}]]
        dict set out $new [list $lat $edge $n [expr {abs($q1 - $new*$vdd) < 0.1*$vdd}]]
    }
    return $out
}

# The standard capture: latency N, flush edges 0..N-1 with D old, capture
# edge N, Q edge 2N-1.  mode: clkq | setup | hold | mpwh | mpwl, x (ns).
# Returns the item for ffruns.
proc xb::ff_item {ctx title new mode x cs ds load} {
    variable EARLY; variable AFTER
    set N [dict get $ctx latency]
    set kq [expr {2*$N - 1}]
    set tc [tedge $N]
    set old [expr {1 - $new}]
    switch -- $mode {
        clkq  { set clk [clock $kq $cs]; set dd [list [list [expr {$tc - $EARLY}] $ds]] }
        setup { set clk [clock $kq $cs]; set dd [list [list [expr {$tc - $x}] $ds]] }
        hold  { set clk [clock $kq $cs]; set dd [list [list [expr {$tc - $EARLY}] $ds] [list [expr {$tc + $x}] $ds]] }
        mpwh  { set clk [clock $kq $cs $x]; set dd [list [list [expr {$tc - $EARLY}] $ds]] }
        mpwl  { set clk [clock $kq $cs {} $x]; set dd [list [list [expr {$tc - $EARLY}] $ds]] }
    }
    return [list $title $clk $old $dd $load [expr {[tedge $kq] + $AFTER}]]
}
# Judge a capture run: Q crosses 50 % once after the capture edge, in the
# direction of 'new', and ends there; returns {ok tcq(ns) qslew(ns)}.
proc xb::ff_judge {ctx w new} {
    variable P; variable AFTER
    set N [dict get $ctx latency]
    set vdd [dict get $ctx cond vdd]
    set kq [expr {2*$N - 1}]
    set tq [tedge $kq]
    set dir [expr {$new ? "rise" : "fall"}]
    set from [expr {([tedge $N] - $P/2)*1e-9}]
    set end [expr {($tq + $AFTER)*1e-9}]
    set n [xsp::ncross $w v(nq) [expr {$vdd/2}] $from $end]
    set qe [xsp::at $w v(nq) [expr {$end - 0.05e-9}]]
    if {$n != 1 || abs($qe - $new*$vdd) > 0.1*$vdd} { return {0 {} {}} }
    set tclk [xsp::cross $w v(nc) [th $ctx input rise] rise [expr {($tq - $P/4)*1e-9}]]
    set tqx [xsp::cross $w v(nq) [th $ctx output $dir] $dir [expr {($tq - $P/4)*1e-9}]]
    if {$tqx eq {} || $tclk eq {}} { return {0 {} {}} }
    set sl [slew $ctx $w v(nq) $dir [expr {($tq - $P/4)*1e-9}]]
    return [list 1 [expr {($tqx - $tclk)*1e9}] [expr {$sl eq {} ? {} : $sl*1e9}]]
}

# Bisection of the pass/fail boundary of each search {key new mode cs ds ref}
# in lock step: pass for x >= x*; bracket [lo hi] (ns) checked first, then
# 'steps' halvings.  Returns key -> x* (mid of the final bracket) or an
# error text when the bracket does not hold the boundary.
proc xb::ff_search {ctx searches lo hi steps load} {
    set po [dict get $ctx cond pushout]
    foreach s $searches { set B([lindex $s 0]) [list $lo $hi] }
    set out [dict create]
    # round 0: both ends
    set items {}
    foreach s $searches {
        lassign $s key new mode cs ds
        lappend items [ff_item $ctx ${key}_lo $new $mode $lo $cs $ds $load]
        lappend items [ff_item $ctx ${key}_hi $new $mode $hi $cs $ds $load]
    }
    set f [ffruns $ctx $items]
    set live {}
    foreach s $searches {
        lassign $s key new mode cs ds ref
        set pl [pass $ctx [load_wave [dict get $f ${key}_lo]] $new $ref $po]
        set ph [pass $ctx [load_wave [dict get $f ${key}_hi]] $new $ref $po]
        if {$pl} { dict set out $key "below $lo" } elseif {!$ph} { dict set out $key "above $hi" } else { lappend live $s }
    }
    for {set i 0} {$i < $steps && [llength $live]} {incr i} {
        set items {}
        foreach s $live {
            lassign $s key new mode cs ds
            lassign $B($key) a b
            lappend items [ff_item $ctx ${key}_$i $new $mode [expr {($a+$b)/2.0}] $cs $ds $load]
        }
        set f [ffruns $ctx $items]
        foreach s $live {
            lassign $s key new mode cs ds ref
            lassign $B($key) a b
            set m [expr {($a+$b)/2.0}]
            if {[pass $ctx [load_wave [dict get $f ${key}_$i]] $new $ref $po]} { set B($key) [list $a $m] } else { set B($key) [list $m $b] }
        }
    }
    foreach s $live {
        lassign $B([lindex $s 0]) a b
        dict set out [lindex $s 0] [expr {($a+$b)/2.0}]
    }
    return $out
}
proc xb::pass {ctx w new ref po} {
    lassign [ff_judge $ctx $w $new] ok tcq
    expr {$ok && $tcq <= $po*$ref}
}

# Clock with D held at v: edges 0..N+1 then a last falling edge; returns the
# waveform file and the window times of the rise (edge N+1) and the fall.
proc xb::ff_held_item {ctx title v cs} {
    variable P
    set N [dict get $ctx latency]
    set k [expr {$N + 1}]
    set clk [clock [expr {$k + 1}] $cs]
    set tend [expr {[tedge [expr {$k + 1}]] - 0.1}]
    return [list $title $clk $v {} 0.0 $tend $xb::EMAXSTEP]
}
