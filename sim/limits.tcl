# sim/limits.tcl: just past every limit of sim/run_sim.tcl's judges (issue 12).
#
# usage: tclsh sim/limits.tcl tie|leak|logic [--corners tt,ss]
#
# Each case is a copy of the extracted netlist made at test time under
# build/sim/limits/<kind>/, run through sim/run_sim.tcl unchanged (same deck,
# same judge), and must come out as planned:
#   just past the limit  -> run_sim exit 1 and its FAIL line for that quantity
#                           (exit 2, a tool error, or another FAIL line does not count)
#   just inside          -> run_sim exit 0 (PASS)
# The limits are run_sim.tcl's own constants (sourced, never retyped):
#   tie  : TIE_HI / TIE_LO. The extracted tie cell gets an ideal voltage source
#          from its rail to Y (tiehi: VDD->Y, tielo: Y->VSS) of exactly
#          f * VDD, f = distance limit * (1 +- TIE_STEP): 2.1 % past, 1.9 % inside
#          for the 2 % limit, tie-high and tie-low, every corner of run_sim.
#   leak : LEAK_MAX. The extracted fill/tap cell gets an ideal current source
#          between its rails of LEAK_MAX * (1 +- LEAK_STEP) (1.1 nA past,
#          0.9 nA inside), drawn VDD->VSS and also VSS->VDD (the judge is |I(VDD)|).
#   logic: HI / LO, the logic levels of the logic cells (an output between them
#          is X and fails). The extracted cell's output net is renamed to an
#          internal net and the port driven by an ideal source
#          Y = VSS + lo*V(VDD,VSS) + (hi-lo)*V(internal,VSS): the function is kept
#          and the rails map to lo*VDD and hi*VDD. Planted high level
#          hi = 1 - (1-HI)*(1 +- LOGIC_STEP) (0.89 past, 0.91 inside, lo = 0) and
#          low level lo = LO*(1 +- LOGIC_STEP) (0.11 past, 0.09 inside, hi = 1);
#          inverter and buffer, every corner. Past: every sample where the model
#          wants the planted level is X (its FAIL line names the vector, the
#          output and its level), every other sample passes.
# The simulated value (ngspice's RESULT line in the case's ngspice.log) is
# printed beside the intended one and must sit on it (else the case is void: exit 2).
# Exit 0 all cases as planned, 1 a case not as planned, 2 tool error.

# the judge: its constants, netlist readers and printing (runs nothing when sourced)
source [file join [file dirname [file normalize [info script]]] run_sim.tcl]

namespace eval limits {
    variable here [file dirname [file normalize [info script]]]
    variable REPO $runsim::REPO
    variable TIE_STEP 0.05    ;# just past / inside: the tie limit (2 % of VDD) times 1 +- 0.05 -> 2.1 % / 1.9 %
    variable LEAK_STEP 0.10   ;# the supply current limit (1 nA) times 1 +- 0.10 -> 1.1 nA / 0.9 nA
    variable LOGIC_STEP 0.10  ;# a logic level's distance from its rail (0.1 VDD) times 1 +- 0.10 -> 0.89 / 0.91, 0.11 / 0.09 VDD
    variable LAND_TIE 1e-5    ;# the simulated level must sit within 1e-5 VDD of the intended one (ngspice prints 6 digits)
    variable LAND_LEAK 1e-4   ;# and the current within 0.01 % of the intended one
    # every tie cell with its level, every fill and tap cell: the manifest's
    # (cells/cells.tcl, sourced with run_sim.tcl)
    variable TIE_CELLS [concat {*}[lmap c [manifest::cells -kind tie] { list $c [dict get [manifest::get $c function] Y] }]]
    variable LEAK_CELLS [manifest::cells -kind fill,tap]
    variable LOGIC_CELLS {sehold_inv_x1 sehold_buf_x2}
    variable LAND_LOGIC 1e-5  ;# a planted sample must sit within 1e-5 VDD of the intended level
    # run_sim's logic sample line: "ok   vector 0 in A=0: Y = 1.2000 V -> 1, Verilog 1"
    variable SAMPLE_RE {^(ok  |FAIL) vector (\d+) in \S+=\S+: (\S+) = (\S+) V -> ([01X]), Verilog ([01])$}
}

# the case cannot be judged: exit 2, "limits: ERROR (case void, not a result): <msg>"
proc limits::void {msg} { return -code error -errorcode {SEHOLD VOID} $msg }

proc limits::rfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# Copy the extracted netlist SRC to DST with LINE added inside subckt CELL.
proc limits::plant {src dst cell line} {
    if {![file isfile $src]} { void "extracted netlist not found: $src (run make first)" }
    set out {}; set n 0
    foreach s [split [rfile $src] \n] {
        lappend out $s
        set w [regexp -all -inline {\S+} $s]
        if {[llength $w] > 1 && [string tolower [lindex $w 0]] eq ".subckt" &&
            [string tolower [lindex $w 1]] eq [string tolower $cell]} {
            lappend out $line
            incr n
        }
    }
    if {$n != 1} { void "found $n .subckt $cell lines in $src" }
    runsim::wfile $dst [join $out \n]
}

# Run the judge on one copy: {exit-code log results}. The log (its stdout, then
# its stderr) is also written to OUTDIR.log; the results are read from
# OUTDIR/ngspice.log as the judge reads them (spice::results).
proc limits::run_case {name cell corner pex outdir} {
    variable here
    set o $outdir.stdout; set e $outdir.stderr
    set rc 0
    if {[catch {exec [info nameofexecutable] [file join $here run_sim.tcl] $cell $corner \
                    --pex $pex --out $outdir > $o 2> $e < /dev/null} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { void "$name: could not run sim/run_sim.tcl: $msg" }
        set rc [lindex $ec 2]
    }
    set log [rfile $o][rfile $e]
    file delete $o $e
    runsim::wfile $outdir.log $log
    set lp [file join $outdir ngspice.log]
    set res [dict create]
    if {[file isfile $lp]} {
        set res [dict filter [spice::results [rfile $lp]] script {k v} { string is double -strict $v }]
    }
    return [list $rc $log $res]
}

proc limits::fails {log} {
    lsearch -all -inline [split $log \n] FAIL*
}

# As planned? want_fail: exit 1, exactly one FAIL line of the quantity + the summary FAIL.
proc limits::judge {name rc log want_fail reason_re} {
    set fails [fails $log]
    if {$want_fail} {
        set hit [lmap l $fails { expr {[regexp $reason_re $l] ? $l : [continue]} }]
        set other [lmap l $fails { expr {$l ni $hit && ![string match "FAIL: *" $l] ? $l : [continue]} }]
        if {$rc == 1 && [llength $hit] == 1 && ![llength $other]} {
            return [list 1 "caught: [lindex $hit 0]"]
        }
        return [list 0 "NOT caught as planned: run_sim exit $rc (want 1), FAIL lines [runsim::pylist $fails]"]
    }
    if {$rc == 0 && ![llength $fails] && [regexp -line {^PASS} $log]} {
        return [list 1 "passes: [lindex [lsearch -all -inline [split $log \n] PASS*] 0]"]
    }
    return [list 0 "does NOT pass: run_sim exit $rc, FAIL lines [runsim::pylist $fails]"]
}

proc limits::tie_cases {work corners} {
    variable REPO; variable TIE_CELLS; variable TIE_STEP; variable LAND_TIE
    set rows {}
    foreach cell [lsort [dict keys $TIE_CELLS]] {
        set val [dict get $TIE_CELLS $cell]
        # distance from the rail, fraction of VDD
        set limit [expr {$val eq "1" ? 1.0 - $runsim::TIE_HI : $runsim::TIE_LO}]
        set pex [file join $REPO build/spice/$cell.pex.spice]
        foreach corner $corners {
            set vdd [lindex [dict get $runsim::CORNERS $corner] 1]
            foreach {kind k} [list past [expr {1 + $TIE_STEP}] inside [expr {1 - $TIE_STEP}]] {
                set f [expr {$limit * $k}]
                set d [expr {$f * $vdd}]
                set name ${cell}_${corner}_$kind
                set src [expr {$val eq "1" ? [format "VPLANT VDD Y %.12g" $d] : [format "VPLANT Y VSS %.12g" $d]}]
                set dst [file join $work $name.pex.spice]
                plant $pex $dst $cell "[format {* planted: Y %.3f %% of VDD from its rail} [expr {$f * 100}]]\n$src"
                lassign [run_case $name $cell $corner $dst [file join $work $name]] rc log res
                if {$rc == 2 || ![dict exists $res s_y_0]} {
                    void "$name: run_sim exit $rc, no simulated Y level:\n[string range $log end-1999 end]"
                }
                set y [dict get $res s_y_0]
                set got [expr {$val eq "1" ? ($vdd - $y) / $vdd : $y / $vdd}]
                if {abs($got - $f) > $LAND_TIE} {
                    void [format "%s: simulated Y = %.6g V is %.5f %% of VDD from the rail, planted %.5f %%" \
                        $name $y [expr {$got * 100}] [expr {$f * 100}]]
                }
                # run_sim's tie FAIL line: "FAIL vector 0 in -=-: Y = <V> V -> X, Verilog <val>"
                lassign [judge $name $rc $log [expr {$kind eq "past"}] \
                    "^FAIL vector 0 in -=-: Y = \[0-9.\]+ V -> X, Verilog $val\$"] ok why
                puts [format "%s %-26s Y = %.6g V = %.3f %% of VDD (%.2f V) from %s (limit %.1f %%, planted %.3f %%): %s" \
                    [expr {$ok ? "ok  " : "FAIL"}] $name $y [expr {$got * 100}] $vdd [expr {$val eq "1" ? "VDD" : "VSS"}] \
                    [expr {$limit * 100}] [expr {$f * 100}] $why]
                lappend rows $ok
            }
        }
    }
    return $rows
}

proc limits::leak_cases {work corners} {
    variable REPO; variable LEAK_CELLS; variable LEAK_STEP; variable LAND_LEAK
    set rows {}
    foreach cell $LEAK_CELLS {
        set pex [file join $REPO build/spice/$cell.pex.spice]
        foreach corner $corners {
            foreach {kind k} [list past [expr {1 + $LEAK_STEP}] inside [expr {1 - $LEAK_STEP}]] {
                set i [expr {$runsim::LEAK_MAX * $k}]
                foreach {way a b} {vdd2vss VDD VSS vss2vdd VSS VDD} {
                    set name ${cell}_${corner}_${kind}_$way
                    set dst [file join $work $name.pex.spice]
                    plant $pex $dst $cell [format "* planted: %.3f nA %s->%s\nIPLANT %s %s %.12g" [expr {$i * 1e9}] $a $b $a $b $i]
                    lassign [run_case $name $cell $corner $dst [file join $work $name]] rc log res
                    if {$rc == 2 || ![dict exists $res ivdd]} {
                        void "$name: run_sim exit $rc, no simulated I(VDD):\n[string range $log end-1999 end]"
                    }
                    set got [dict get $res ivdd]
                    if {abs(abs($got) - $i) > $LAND_LEAK * $i} {
                        void [format "%s: simulated I(VDD) = %.6g A, planted %.6g A" $name $got $i]
                    }
                    # run_sim's leak FAIL line: "FAIL I(VDD) = <A> A at <V> V (bound <A> A)"
                    lassign [judge $name $rc $log [expr {$kind eq "past"}] {^FAIL I\(VDD\) = \S+ A at }] ok why
                    puts [format "%s %-36s I(VDD) = %+.4g nA (limit %.3g nA, planted %.3f nA %s->%s): %s" \
                        [expr {$ok ? "ok  " : "FAIL"}] $name [expr {$got * 1e9}] [expr {$runsim::LEAK_MAX * 1e9}] \
                        [expr {$i * 1e9}] $a $b $why]
                    lappend rows $ok
                }
            }
        }
    }
    return $rows
}

# Copy SRC to DST with each output port P of CELL renamed inside the subckt to
# the internal net P_core and P driven by an ideal source mapping VSS..VDD on
# P_core to LO..HI (fractions of VDD).
proc limits::plant_output {src dst cell outs lo hi} {
    if {![file isfile $src]} { void "extracted netlist not found: $src (run make first)" }
    set text [rfile $src]
    foreach p $outs {
        if {[regexp "(^|\\s)[regsub -all {\W} $p {\\&}]_core(\\s|\$)" $text]} { void "$src: net ${p}_core already exists" }
    }
    set out {}; set n 0; set inside 0
    set renamed [dict create]
    foreach p $outs { dict set renamed $p 0 }
    foreach s [runsim::logical_lines $src] {
        set w [regexp -all -inline {\S+} $s]
        if {[llength $w] > 1 && [string tolower [lindex $w 0]] eq ".subckt" &&
            [string tolower [lindex $w 1]] eq [string tolower $cell]} {
            incr n
            set inside 1
            set miss [lmap p $outs { expr {$p ni [lrange $w 2 end] ? $p : [continue]} }]
            if {[llength $miss]} { void "$src: outputs [runsim::pylist $miss] are not ports of .subckt $cell" }
            lappend out $s
            foreach p $outs {
                set core ${p}_core
                lappend out [format "* planted: %s = ideal source of %s_core, rails mapped to %.6g and %.6g VDD" $p $p $lo $hi]
                lappend out [format "BPLANT_%s %s VSS V = %.12g*V(VDD,VSS) + %.12g*V(%s,VSS)" $p $p $lo [expr {$hi - $lo}] $core]
            }
            continue
        }
        if {$inside && [llength $w] && [string match .ends* [string tolower [lindex $w 0]]]} {
            set inside 0
        } elseif {$inside && [llength $w] && ![string match {\**} [lindex $w 0]]} {
            # element line: rename the output net (parameters carry '=' and never match)
            set k 0
            foreach tok $w {
                if {[dict exists $renamed $tok]} {
                    lset w $k ${tok}_core
                    dict incr renamed $tok
                }
                incr k
            }
            set s [join $w]
        }
        lappend out $s
    }
    if {$n != 1} { void "found $n .subckt $cell lines in $src" }
    set left [lmap p $outs { expr {[dict get $renamed $p] ? [continue] : $p} }]
    if {[llength $left]} { void "$src: output net(s) [runsim::pylist $left] not found in the body of $cell" }
    runsim::wfile $dst [join $out \n]\n
}

proc limits::logic_cases {work corners} {
    variable REPO; variable LOGIC_CELLS; variable LOGIC_STEP; variable LAND_LOGIC; variable SAMPLE_RE
    set rows {}
    foreach cell $LOGIC_CELLS {
        set pex [file join $REPO build/spice/$cell.pex.spice]
        set cdl [file join $REPO build/cdl/$cell.cdl]
        lassign [runsim::subckt $cdl $cell] - info -
        set outs [lmap p [dict keys $info] { expr {[dict get $info $p] eq "O" ? $p : [continue]} }]
        set ins [lmap p [dict keys $info] { expr {[dict get $info $p] eq "I" ? $p : [continue]} }]
        if {![llength $outs] || ![llength $ins]} {
            void "$cell: not a logic cell (pins [dict map {k v} $info { set v }])"
        }
        foreach corner $corners {
            set vdd [lindex [dict get $runsim::CORNERS $corner] 1]
            foreach level {1 0} {
                foreach {kind k} [list past [expr {1 + $LOGIC_STEP}] inside [expr {1 - $LOGIC_STEP}]] {
                    if {$level eq "1"} {
                        set f [expr {1.0 - (1.0 - $runsim::HI) * $k}]   ;# planted high level, fraction of VDD
                        set lo 0.0; set hi $f; set limit $runsim::HI
                    } else {
                        set f [expr {$runsim::LO * $k}]                 ;# planted low level
                        set lo $f; set hi 1.0; set limit $runsim::LO
                    }
                    set name ${cell}_${corner}_[expr {$level eq "1" ? "high" : "low"}]_$kind
                    set dst [file join $work $name.pex.spice]
                    plant_output $pex $dst $cell $outs $lo $hi
                    lassign [run_case $name $cell $corner $dst [file join $work $name]] rc log res
                    if {$rc == 2} { void "$name: run_sim exit 2:\n[string range $log end-1999 end]" }
                    set samples {}
                    foreach l [split $log \n] {
                        if {[regexp $SAMPLE_RE $l m g1 g2 g3 g4 g5 g6]} { lappend samples [list $l $g1 $g2 $g3 $g4 $g5 $g6] }
                    }
                    set planted [lmap m $samples { expr {[lindex $m 6] eq $level ? $m : [continue]} }]
                    set nres [llength [lmap r [dict keys $res] { expr {[string match i_* $r] ? [continue] : $r} }]]
                    if {![llength $planted] || [llength $samples] != $nres} {
                        void "$name: run_sim sample lines [llength $samples], ngspice output samples [dict size $res], at the planted level [llength $planted]"
                    }
                    set levels {}
                    foreach m $planted {
                        set y [dict get $res s_[string tolower [lindex $m 3]]_[lindex $m 2]]
                        if {abs($y / $vdd - $f) > $LAND_LOGIC} {
                            void [format "%s: vector %s: simulated %s = %.6g V = %.6f VDD, planted %.6f VDD" \
                                $name [lindex $m 2] [lindex $m 3] $y [expr {$y / $vdd}] $f]
                        }
                        lappend levels $y
                    }
                    set fails [fails $log]
                    if {$kind eq "past"} {
                        # caught: exactly the samples at the planted level fail, as X, and the summary
                        set summ [lmap l $fails { expr {[regexp "^FAIL: $cell at $corner: \\d+ samples vs Verilog" $l] ? $l : [continue]} }]
                        set hit [lmap l $fails {
                            expr {[regexp $SAMPLE_RE $l - - - - - g5 g6] && $g6 eq $level && $g5 eq "X" ? $l : [continue]}
                        }]
                        set other [lmap l $fails { expr {$l ni $hit && $l ni $summ ? $l : [continue]} }]
                        set ok [expr {$rc == 1 && [llength $summ] == 1 && ![llength $other] && [llength $hit] == [llength $planted]}]
                        foreach m $planted {
                            set want "FAIL vector [lindex $m 2] in"
                            if {![llength [lmap h $hit { expr {[string match "$want*" $h] ? $h : [continue]} }]]} { set ok 0 }
                        }
                        set why [expr {$ok ? "caught: [llength $hit] sample(s) X, e.g. [lindex $hit 0]"
                                           : "NOT caught as planned: run_sim exit $rc (want 1), FAIL lines [runsim::pylist $fails]"}]
                    } else {
                        lassign [judge $name $rc $log 0 {}] ok why
                    }
                    puts [format "%s %-30s %s level %s = %s V = %s VDD (%.2f V; limit %s %.2f, planted %.4f): %s" \
                        [expr {$ok ? "ok  " : "FAIL"}] $name [expr {$level eq "1" ? "high" : "low"}] \
                        [expr {[llength $outs] == 1 ? [lindex $outs 0] : [runsim::pylist $outs]}] \
                        [join [lmap y $levels { format %.6g $y }] /] [join [lmap y $levels { format %.6f [expr {$y / $vdd}] }] /] \
                        $vdd [expr {$level eq "1" ? ">=" : "<="}] $limit $f $why]
                    lappend rows $ok
                }
            }
        }
    }
    return $rows
}

proc limits::usage {} {
    set out {}
    foreach l [split [rfile [info script]] \n] {
        if {![string match #* $l]} break
        lappend out [string range $l 2 end]
    }
    return [join $out \n]
}

proc limits::main {argv} {
    variable REPO
    set kinds {tie leak logic}
    if {[llength $argv] < 1 || [lindex $argv 0] ni $kinds} { puts [usage]; return 2 }
    set corners [dict keys $runsim::CORNERS]
    if {[llength $argv] == 3 && [lindex $argv 1] eq "--corners"} {
        set corners [split [lindex $argv 2] ,]
        set bad [lmap c $corners { expr {[dict exists $runsim::CORNERS $c] ? [continue] : $c} }]
        if {[llength $bad]} {
            puts "limits: ERROR: unknown corner(s) [runsim::pylist $bad] (run_sim has [runsim::pylist [dict keys $runsim::CORNERS]])"
            return 2
        }
    } elseif {[llength $argv] != 1} { puts [usage]; return 2 }
    set kind [lindex $argv 0]
    set work [file join $REPO build/sim/limits $kind]
    file delete -force $work
    file mkdir $work
    puts [format "run_sim.tcl limits: TIE_HI %g, TIE_LO %g, HI %g, LO %g (fraction of VDD), LEAK_MAX %g A; corners %s" \
        $runsim::TIE_HI $runsim::TIE_LO $runsim::HI $runsim::LO $runsim::LEAK_MAX [join $corners {, }]]
    set rows [${kind}_cases $work $corners]
    set nbad [llength [lsearch -all $rows 0]]
    puts [format "%s: %d of %d %s limit cases as planned (past the limit caught, inside passes); copies in %s" \
        [expr {$nbad ? "FAIL" : "PASS"}] [expr {[llength $rows] - $nbad}] [llength $rows] $kind [runsim::relpath $work $REPO]]
    return [expr {$nbad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    runsim::command limits::main $argv "limits: ERROR (case void, not a result)"
}
