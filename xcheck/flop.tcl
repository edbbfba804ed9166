# xcheck/flop.tcl: clocked cells (sourced by xcheck.tcl).  The clock pin is
# the input with 'clock : true', the data pin the input with setup/hold
# arcs, Q the output with an edge arc.  The latency (edges from capture to
# Q) is measured, not read: a synchroniser's Liberty does not state it.
namespace eval xc {
    # search brackets (ns) and halvings: 4 ns / 2^11 = 2 ps, the middle of
    # the final bracket is within 1 ps of the boundary
    variable CONS_RANGE {-1.5 2.5}
    variable MPW_RANGE {0.02 4.02}
    variable STEPS 11
    # data slew while a clock arc is measured (ns): not a table variable
    variable DSLEW 0.05
}

proc xc::flop {ctx cg mode} {
    variable CONS_RANGE; variable MPW_RANGE; variable STEPS; variable DSLEW
    set cell [dict get $ctx cell]; set lib [dict get $ctx lib]
    set vdd [dict get $ctx cond vdd]
    set clk {}; set d {}; set q {}
    foreach p [xlib::pins $cg input] {
        set pg [xlib::pin $cg $p]
        if {[xlib::attr $pg clock false] eq "true"} { set clk $p; continue }
        foreach t [timings $pg] { if {[ttype $t] in {setup_rising hold_rising}} { set d $p } }
    }
    foreach p [xlib::pins $cg output] {
        foreach t [timings [xlib::pin $cg $p]] { if {[ttype $t] in {rising_edge falling_edge}} { set q $p; set qt $t } }
    }
    foreach {what v} [list "clock pin (clock : true)" $clk "data pin (setup/hold arcs)" $d "edge-timed output" $q] {
        if {$v eq {}} { xsp::fail "$cell: no $what" }
    }
    foreach p [xlib::pins $cg input] {
        if {$p ni [list $clk $d]} { xsp::fail "$cell: input $p is neither clock nor data: not supported" }
    }
    dict set ctx clk $clk; dict set ctx d $d; dict set ctx q $q
    set qg [xlib::pin $cg $q]; set cgp [xlib::pin $cg $clk]; set dg [xlib::pin $cg $d]

    # ---- latency, clock edge, sense
    set lat [xb::ff_latency $ctx]
    lassign [dict get $lat 1] n1 e1 c1 ok1
    lassign [dict get $lat 0] n0 e0 c0 ok0
    if {$n1 eq {} || $n1 ne $n0 || !$ok1 || !$ok0} {
        row $cell $q timing_type "from:$clk" [ttype $qt] "no clean capture (Q crossings $c1/$c0)" exact [list tattr $q $clk [ttype $qt] timing_type]
        return
    }
    dict set ctx latency $n1
    set etype [expr {$e1 eq "rise" && $e0 eq "rise" ? "rising_edge" : $e1 eq "fall" && $e0 eq "fall" ? "falling_edge" : "mixed"}]
    row $cell $q timing_type "from:$clk" [ttype $qt] $etype exact [list tattr $q $clk [ttype $qt] timing_type] "latency $n1 edge(s); Q moved once, on a CLK $e1 edge"
    # Q rises on one clock edge and falls on the same kind: not unate in CLK
    row $cell $q timing_sense "from:$clk" [xlib::attr $qt timing_sense {}] non_unate exact [list tattr $q $clk [ttype $qt] timing_sense] "Q rose and fell on CLK $e1 edges"
    if {[llength [xlib::groups $cg ff]] && $n1 != 1} {
        row $cell $q latency - 1 $n1 exact {} "an ff group promises one edge"
    }

    # ---- CLK->Q tables and the Q arc energy
    set items {}; set pts {}
    foreach {pname pos} [points $qt cell_rise $mode] {
        lassign $pos i j
        lassign [tval $lib $qt cell_rise $i $j] - v1 x1 v2 x2
        set cs [expr {$v1 eq "input_net_transition" ? $x1 : $x2}]
        set cl [expr {$v1 eq "input_net_transition" ? $x2 : $x1}]
        # Q edge energy is measured on these: the fine step
        foreach new {1 0} { lappend items [concat [xb::ff_item $ctx clkq_${pname}_$new $new clkq {} $cs $DSLEW $cl] $xb::EMAXSTEP] }
        lappend pts [list $pname $i $j $cs $cl]
    }
    set f [xb::ffruns $ctx $items]
    set N $n1
    set tq [xb::tedge [expr {2*$N - 1}]]
    foreach pt $pts {
        lassign $pt pname i j cs cl
        set ptxt "${pname}(sl=$cs,cl=$cl)"
        foreach new {1 0} dir {rise fall} {
            set w [xb::load_wave [dict get $f clkq_${pname}_$new]]
            lassign [xb::ff_judge $ctx $w $new] ok tcq qsl
            if {!$ok} { set tcq {}; set qsl {} }
            row $cell $q cell_$dir "$ptxt from:$clk" [lindex [tval $lib $qt cell_$dir $i $j] 0] $tcq delay [list table $q [list timing $clk [ttype $qt]] cell_$dir $i $j]
            row $cell $q ${dir}_transition "$ptxt from:$clk" [lindex [tval $lib $qt ${dir}_transition $i $j] 0] $qsl transition [list table $q [list timing $clk [ttype $qt]] ${dir}_transition $i $j]
            set sim($dir) $tcq
            # energy of the edge that moves Q: window P/4 before the edge to
            # the end of the run (the clock stays high), leakage from its
            # last 0.5 ns; the Liberty's claim is the sum of every
            # internal_power group that applies to this event
            set e [xb::energy $ctx $w [expr {$tq - $xb::P/4}] [expr {$tq + $xb::AFTER - 0.05}] 0.5 $cl]
            set state [list $clk 0 $d $new $q [expr {1-$new}]]
            set lv 0.0; set parts {}
            foreach ip [xlib::groups $qg internal_power] {
                if {[xlib::attr $ip related_pin ""] ne $clk || ![when_true [xlib::attr $ip when ""] $state]} continue
                set lv [expr {$lv + [lindex [tval $lib $ip ${dir}_power $i $j] 0]}]; lappend parts "$q ${dir}_power"
            }
            foreach ip [xlib::groups $cgp internal_power] {
                if {[when_true [xlib::attr $ip when ""] $state]} {
                    lassign [xlib::table $ip rise_power] pi1 - prows
                    if {![llength $pi1]} {
                        set pv [lindex $prows 0 0]
                    } else {
                        set ii [lsearch -exact -real $pi1 $cs]
                        if {$ii < 0} { xsp::fail "$cell: CLK power table has no index $cs" }
                        set pv [lindex [tval $lib $ip rise_power $ii 0] 0]
                    }
                    set lv [expr {$lv + $pv}]; lappend parts "$clk rise_power\[when [xlib::attr $ip when -]\]"
                }
            }
            row $cell $q ${dir}_power "$ptxt from:$clk" $lv $e power [list table $q [list internal_power $clk ""] ${dir}_power $i $j] "Q edge energy = [join $parts { + }]"
        }
        swapnote $cell $q "cell_rise/cell_fall $ptxt" delay $sim(rise) $sim(fall)
    }

    # ---- CLK energy with D held, CLK and D capacitance
    set cpw [lindex [xlib::groups $cgp internal_power] 0]
    lassign [xlib::table $cpw rise_power] pidx
    set pis [list 1]; if {$mode eq "full"} { lappend pis [expr {[llength $pidx] - 2}] }
    set mid [expr {[llength $pidx] / 2}]
    set items {}
    foreach ii [lsort -unique -integer [concat $pis $mid]] {
        foreach v {0 1} { lappend items [xb::ff_held_item $ctx held_${ii}_$v $v [lindex $pidx $ii]] }
    }
    # D toggles while CLK is low, from either level (D = Q = v held before):
    # away DT1 ns after the clock's last fall, back 20 ns later; each edge
    # gets a 10 ns window with its leakage from the window's last 2 ns (an
    # ACFF draws ~80 uA for most of a ns after a D edge: a 1.8 ns window
    # with a 0.5 ns reference was not settled and gave -6 fJ for 40 fJ)
    set dsl [lindex $pidx $mid]
    set td1 [expr {[xb::tedge $N] + $xb::P/2 + 6.0}]
    foreach v {0 1} {
        lappend items [list dpin_$v [xb::clock $N $dsl [expr {$xb::P/2}]] $v [list [list $td1 $dsl] [list [expr {$td1 + 20}] $dsl]] 0.0 [expr {$td1 + 30}] $xb::EMAXSTEP]
    }
    set f [xb::ffruns $ctx $items]
    set k [expr {$N + 1}]; set tk [xb::tedge $k]; set P $xb::P
    foreach ii [lsort -unique -integer [concat $pis $mid]] {
        set cs [lindex $pidx $ii]
        set er 0; set ef 0; set qr 0; set qf 0
        foreach v {0 1} {
            set w [xb::load_wave [dict get $f held_${ii}_$v]]
            set er [expr {$er + [xb::energy $ctx $w [expr {$tk - $P/4}] [expr {$tk + $P/4}] 0.5 0]/2}]
            set ef [expr {$ef + [xb::energy $ctx $w [expr {$tk + $P/4}] [expr {$tk + 3*$P/4}] 0.5 0]/2}]
            set qr [expr {$qr + abs([xsp::integ $w i(vc) [expr {($tk - $P/4)*1e-9}] [expr {($tk + $P/4)*1e-9}]])/$vdd*1e12/2}]
            set qf [expr {$qf + abs([xsp::integ $w i(vc) [expr {($tk + $P/4)*1e-9}] [expr {($tk + 3*$P/4)*1e-9}]])/$vdd*1e12/2}]
        }
        if {$ii in $pis} {
            foreach dir {rise fall} e [list $er $ef] {
                set lv 0.0; set ws {}
                foreach ip [xlib::groups $cgp internal_power] {
                    # D held at Q: the state where no Q edge happens
                    if {![when_true [xlib::attr $ip when ""] [list $clk [expr {$dir eq "rise" ? 0 : 1}] $d 0 $q 0]]} continue
                    lappend ws [xlib::attr $ip when ""]
                    lassign [xlib::table $ip ${dir}_power] pi1 - prows
                    set pv [expr {[llength $pi1] ? [lindex [tval $lib $ip ${dir}_power $ii 0] 0] : [lindex $prows 0 0]}]
                    set lv [expr {$lv + $pv}]
                }
                row $cell $clk ${dir}_power "sl=$cs D=Q held" $lv $e power [list table $clk [list internal_power {} [lindex $ws 0]] ${dir}_power $ii 0]
            }
        }
        if {$ii == $mid} {
            row $cell $clk rise_capacitance "sl=$cs" [xlib::attr $cgp rise_capacitance] $qr capacitance [list pinattr $clk rise_capacitance]
            row $cell $clk fall_capacitance "sl=$cs" [xlib::attr $cgp fall_capacitance] $qf capacitance [list pinattr $clk fall_capacitance]
            row $cell $clk capacitance "sl=$cs" [xlib::attr $cgp capacitance] [expr {($qr+$qf)/2}] capacitance [list pinattr $clk capacitance]
        }
    }
    # D pin: charge and energy of its rising and falling edge, mean of the
    # two starting levels (the Liberty states one number for both)
    foreach k {dr df er ef} { set $k 0.0 }
    foreach v {0 1} {
        set w [xb::load_wave [dict get $f dpin_$v]]
        # v = 0: the first window holds the rise; v = 1: the fall
        lassign [list [expr {$td1 - 1}] [expr {$td1 + 9}] [expr {$td1 + 19}] [expr {$td1 + 29}]] a1 b1 a2 b2
        set q1 [expr {abs([xsp::integ $w i(vd) [expr {$a1*1e-9}] [expr {$b1*1e-9}]])/$vdd*1e12/2}]
        set q2 [expr {abs([xsp::integ $w i(vd) [expr {$a2*1e-9}] [expr {$b2*1e-9}]])/$vdd*1e12/2}]
        set e1 [expr {[xb::energy $ctx $w $a1 $b1 2.0 0]/2}]
        set e2 [expr {[xb::energy $ctx $w $a2 $b2 2.0 0]/2}]
        if {$v == 0} { lassign [list $q1 $q2 $e1 $e2] r1 f1 re fe } else { lassign [list $q2 $q1 $e2 $e1] r1 f1 re fe }
        set dr [expr {$dr + $r1}]; set df [expr {$df + $f1}]; set er [expr {$er + $re}]; set ef [expr {$ef + $fe}]
    }
    row $cell $d rise_capacitance "sl=$dsl CLK low" [xlib::attr $dg rise_capacitance] $dr capacitance [list pinattr $d rise_capacitance]
    row $cell $d fall_capacitance "sl=$dsl CLK low" [xlib::attr $dg fall_capacitance] $df capacitance [list pinattr $d fall_capacitance]
    row $cell $d capacitance "sl=$dsl CLK low" [xlib::attr $dg capacitance] [expr {($dr+$df)/2}] capacitance [list pinattr $d capacitance]
    # the D pin's own internal_power (no related pin, no condition)
    foreach ip [xlib::groups $dg internal_power] {
        if {[xlib::attr $ip when ""] ne "" || [xlib::attr $ip related_pin ""] ne ""} continue
        foreach dir {rise fall} e [list $er $ef] {
            set ii [lsearch -exact -real [lindex [xlib::table $ip ${dir}_power] 0] $dsl]
            if {$ii < 0} { xsp::fail "$cell: $d power table has no index $dsl" }
            row $cell $d ${dir}_power "sl=$dsl CLK low" [lindex [tval $lib $ip ${dir}_power $ii 0] 0] $e power [list table $d [list internal_power {} {}] ${dir}_power $ii 0]
        }
    }

    # ---- setup, hold (keyed by the D edge: before the clock for setup,
    # after it for hold), min pulse width (max over both Q directions)
    set cload [dict get $ctx cond cload]
    set tsu {}; set tho {}
    foreach t [timings $dg] {
        if {[ttype $t] eq "setup_rising"} { set tsu $t }
        if {[ttype $t] eq "hold_rising"} { set tho $t }
    }
    set tmp {}
    foreach t [timings $cgp] { if {[ttype $t] eq "min_pulse_width"} { set tmp $t } }
    if {$tsu eq {} || $tho eq {}} { xsp::fail "$cell: $d has no setup_rising or hold_rising arc" }
    lassign [tval $lib $tsu rise_constraint 1 1] - v1 x1 v2 x2
    set ds [expr {$v1 eq "constrained_pin_transition" ? $x1 : $x2}]
    set cs [expr {$v1 eq "constrained_pin_transition" ? $x2 : $x1}]
    array set ref [refs $ctx $cs $ds $cload]
    set searches [list \
        [list setup_rise 1 setup $cs $ds $ref(1)] [list setup_fall 0 setup $cs $ds $ref(0)] \
        [list hold_rise 0 hold $cs $ds $ref(0)]   [list hold_fall 1 hold $cs $ds $ref(1)]]
    set res [xb::ff_search $ctx $searches {*}$CONS_RANGE $STEPS $cload]
    set pt "ds=$ds,cs=$cs"
    foreach mode {setup hold} t [list $tsu $tho] {
        foreach key {rise_constraint fall_constraint} e {rise fall} {
            set lv [lindex [tval $lib $t $key 1 1] 0]
            row $cell $d "${mode}_rising.$key" "$pt D $e [expr {$mode eq "setup" ? "before" : "after"}] CLK" $lv [dict get $res ${mode}_$e] constraint [list table $d [list timing $clk ${mode}_rising] $key 1 1]
        }
    }
    foreach e {rise fall} {
        set s [dict get $res setup_$e]; set h [dict get $res hold_$e]
        if {[string is double -strict $s] && [string is double -strict $h] && ([xtol::ok constraint $h $s] || [xtol::ok constraint $s $h])} {
            note "$cell $d: setup and hold ($e) lie within the tolerance of each other: filing one for the other is not detectable here"
        }
    }
    swapnote $cell $d "setup rise/fall" constraint [dict get $res setup_rise] [dict get $res setup_fall]
    swapnote $cell $d "hold rise/fall" constraint [dict get $res hold_rise] [dict get $res hold_fall]
    if {$tmp ne {}} {
        lassign [xlib::table $tmp rise_constraint] mi
        set mcs [lindex $mi 1]
        array set mref [refs $ctx $mcs $DSLEW $cload]
        set searches [list [list mpwh_1 1 mpwh $mcs $DSLEW $mref(1)] [list mpwh_0 0 mpwh $mcs $DSLEW $mref(0)] \
                           [list mpwl_1 1 mpwl $mcs $DSLEW $mref(1)] [list mpwl_0 0 mpwl $mcs $DSLEW $mref(0)]]
        set res [xb::ff_search $ctx $searches {*}$MPW_RANGE $STEPS $cload]
        foreach key {rise_constraint fall_constraint} m {mpwh mpwl} what {high low} {
            set a [dict get $res ${m}_1]; set b [dict get $res ${m}_0]
            set sv [expr {[string is double -strict $a] && [string is double -strict $b] ? max($a,$b) : "$a/$b"}]
            row $cell $clk "min_pulse_width.$key" "cs=$mcs $what" [lindex [tval $lib $tmp $key 1 0] 0] $sv mpw [list table $clk [list timing $clk min_pulse_width] $key 1 0] "Q rise [fmt $a], Q fall [fmt $b]"
        }
    }

    # ---- leakage per state {CLK D Q}
    leakage $ctx $cg [list xc::ff_leak $ctx]
}

# Reference CLK->Q (ns) with data early, per new value {1 t1 0 t0}: the
# push-out criterion's base at CLK slew cs, D slew ds, load
proc xc::refs {ctx cs ds load} {
    set items {}
    foreach new {1 0} { lappend items [xb::ff_item $ctx ref_$new $new clkq {} $cs $ds $load] }
    set f [xb::ffruns $ctx $items]
    set out {}
    foreach new {1 0} {
        lassign [xb::ff_judge $ctx [xb::load_wave [dict get $f ref_$new]] $new] ok t
        if {!$ok} { xsp::fail "[dict get $ctx cell]: reference capture of D=$new (CLK slew $cs, D slew $ds) failed" }
        lappend out $new $t
    }
    return $out
}

# Leakage (pW) of a flop state {CLK c D v Q q}: flush Q to q, leave CLK at
# c, move D to v, then hold for a long time (slow internal nodes).
proc xc::ff_leak {ctx state} {
    set N [dict get $ctx latency]
    set C [dict get $ctx clk]; set D [dict get $ctx d]; set Q [dict get $ctx q]
    foreach p [list $C $D $Q] { if {![dict exists $state $p]} { xsp::fail "[dict get $ctx cell]: leakage state '$state' does not set $p" } }
    set c [dict get $state $C]; set v [dict get $state $D]; set qv [dict get $state $Q]
    set last [expr {$N - 1}]
    set clk [xb::clock $last 0.05 [expr {$c ? {} : $xb::P/2}]]
    set t [xb::tedge $last]
    set dd [expr {$v != $qv ? [list [list [expr {$t + $xb::P/4 + ($c ? 0 : $xb::P/2)}] 0.05]] : {}}]
    set vdd [dict get $ctx cond vdd]
    set body "Vc nc 0 [xb::ramp $ctx 0 $clk]\nVd nd 0 [xb::ramp $ctx $qv $dd]\n"
    append body [xb::inst $ctx [dict create $C nc $D nd $Q nq]]
    set s [xsp::head [dict get $ctx cond] "[dict get $ctx cell] leakage $state"]
    append s [dict get $ctx net] $body
    append s ".control\ntran 1n 20m 0 0.5m\nwrdata @DAT@ i(vdd) v(nq)\necho xcheck_end\n.endc\n.end\n"
    set w [xsp::wave [dict get [xsp::run [list [list leak $s]]] leak] {i(vdd) v(nq)}]
    set qe [xsp::at $w v(nq) 0.02]
    if {abs($qe - $qv*$vdd) > 0.1*$vdd} { xsp::fail "[dict get $ctx cell]: leakage state $state: Q is $qe V" }
    return [expr {-[xsp::mean $w i(vdd) 0.018 0.02]*$vdd*1e12}]
}
