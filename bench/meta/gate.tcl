# bench/meta/gate.tcl: the metastability checks of the CI gate.
#
# tclsh bench/meta/gate.tcl remeasure CELL CORNER TEMP [REPORT]
#     Re-measures CELL at CORNER/TEMP (D rise and fall in parallel, same method
#     as make metastability) and compares with the committed report's row.
# tclsh bench/meta/gate.tcl planted CELL CORNER TEMP [REPORT]
#     Checks the comparison itself, just past and just inside every limit:
#     the committed row against itself must agree; then copies of the report
#     (build/meta/gate/planted/) each move one number of the row, tau / T0 /
#     CLK->Q, rise / fall, up / down, by PLANT_OUT x its tolerance (1.1 x: must
#     be caught, for that quantity and direction only) and by PLANT_IN x
#     (0.9 x: must pass). The copy's row is parsed back and compared against
#     the committed row as remeasure compares a measurement with it.
#     The report prints tau with 2 decimals (ps), T0 with 3 significant digits
#     and CLK->Q with 1 decimal (ps); the copies are written with 6 decimals /
#     9 digits, so each planted number sits exactly at its intended distance
#     from the parsed committed number. (The remeasure compares a full-precision
#     measurement with those rounded numbers: the rounding moves the effective
#     limit by at most 0.005 ps of 82 ps = 0.006 % (tau), 0.0022 decade (T0),
#     0.05 ps (CLK->Q), each less than the 0.1 x tolerance between the 0.9 x and
#     1.1 x cases.)
#
# Tolerances (a re-run of the same deterministic method on another machine
# can differ in the last digits of ngspice's arithmetic, nothing more):
#   tau       within TOL_TAU (1 %), D rise and D fall
#   T0        within TOL_T0_DEC (0.1 decade) in log10, rise and fall; T0 is
#             exponentially sensitive to tau, 1 % of tau moves it ~25 %
#   CLK->Q    within TOL_TCQ (1 ps) for rise and fall
# Exit 0 pass, 1 fail, 2 bad input / tool error.
set here [file dirname [file normalize [info script]]]
source [file join $here meta.tcl]
source [file join $here report.tcl]

namespace eval gate {
    variable TOL_TAU 0.01
    variable TOL_T0_DEC 0.1
    variable TOL_TCQ 1e-12
    variable PLANT_OUT 1.1
    variable PLANT_IN 0.9
}

# Row of the report for cell/corner/temp -> dict tau_rise tau_fall T0_rise T0_fall tcq_rise tcq_fall
proc gate::row {report cell corner temp} {
    if {![file exists $report]} { sim::fail "report $report not found" }
    set f [open $report]; set t [read $f]; close $f
    foreach l [split $t \n] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[llength $c] < 8} continue
        if {[lindex $c 1] eq $cell && [lindex $c 2] eq "$corner [sim::corner_vdd $corner] V" && [lindex $c 3] eq $temp} {
            set r [dict create]
            foreach {col key scale} {4 tau 1e-12 5 T0 1 6 tcq 1e-12} {
                lassign [lmap x [split [lindex $c $col] /] {string trim $x}] a b
                if {![string is double -strict $a] || ![string is double -strict $b]} { sim::fail "report row for $cell $corner $temp: column $col '[lindex $c $col]' is not 'rise / fall'" }
                dict set r ${key}_rise [expr {$a*$scale}]; dict set r ${key}_fall [expr {$b*$scale}]
            }
            return $r
        }
    }
    sim::fail "no row for $cell $corner $temp in $report"
}

# Compare a measurement with a reference row; returns the list of mismatches.
proc gate::compare {m ref} {
    variable TOL_TAU; variable TOL_T0_DEC; variable TOL_TCQ
    set bad {}
    foreach d {rise fall} {
        set dt [expr {[dict get $m tau_$d]/[dict get $ref tau_$d] - 1}]
        puts [format "  tau %-4s measured %.3f ps, report %.3f ps (%+.2f %%, tolerance %.1f %%)" $d \
            [expr {[dict get $m tau_$d]*1e12}] [expr {[dict get $ref tau_$d]*1e12}] [expr {$dt*100}] [expr {$TOL_TAU*100}]]
        if {abs($dt) > $TOL_TAU} { lappend bad "tau ($d) differs by [format %+.2f [expr {$dt*100}]] %" }
        set dd [expr {log10([dict get $m T0_$d]) - log10([dict get $ref T0_$d])}]
        puts [format "  T0  %-4s measured %.3e s, report %.3e s (%+.3f decade, tolerance %.2f)" $d [dict get $m T0_$d] [dict get $ref T0_$d] $dd $TOL_T0_DEC]
        if {abs($dd) > $TOL_T0_DEC} { lappend bad "T0 ($d) differs by [format %+.3f $dd] decade" }
        set x [expr {[dict get $m tcq_$d] - [dict get $ref tcq_$d]}]
        puts [format "  CLK->Q %-4s measured %.1f ps, report %.1f ps (%+.2f ps, tolerance %.1f ps)" $d \
            [expr {[dict get $m tcq_$d]*1e12}] [expr {[dict get $ref tcq_$d]*1e12}] [expr {$x*1e12}] [expr {$TOL_TCQ*1e12}]]
        if {abs($x) > $TOL_TCQ} { lappend bad "CLK->Q ($d) differs by [format %+.2f [expr {$x*1e12}]] ps" }
    }
    return $bad
}

proc gate::main {argv} {
    lassign $argv mode cell corner temp report
    if {$report eq ""} { set report [file join $sim::root reports metastability.md] }
    if {$mode ni {remeasure planted}} { sim::fail "mode '$mode' must be remeasure or planted" }
    meta::check_args $cell $corner $temp rise ""
    set ref [row $report $cell $corner $temp]
    set dir [file join $sim::build meta gate]
    file mkdir $dir
    if {$mode eq "remeasure"} {
        # both directions at once (2 cores on CI)
        set cmd ""
        foreach d {rise fall} {
            set out [file join $dir case ${cell}__${corner}_${temp}__$d.txt]
            file mkdir [file dirname $out]
            file delete $out
            append cmd "tclsh [file join $::here meta.tcl] $cell $corner $temp $d $out > $out.log 2>&1 & "
        }
        catch {exec bash -c "$cmd wait"}
        foreach d {rise fall} {
            set out [file join $dir case ${cell}__${corner}_${temp}__$d.txt]
            if {![file exists $out]} {
                set f [open $out.log]; set l [read $f]; close $f
                sim::fail "re-measurement $cell $corner $temp $d failed:\n$l"
            }
        }
        set p [rpt::point $dir $cell ${corner}_$temp]
        set m [dict create tau_rise [dict get $p tau_rise] tau_fall [dict get $p tau_fall] \
            T0_rise [dict get $p T0_rise] T0_fall [dict get $p T0_fall] \
            tcq_rise [dict get $p cases rise tcq_nom] tcq_fall [dict get $p cases fall tcq_nom]]
        puts "re-measured $cell $corner $temp against $report:"
        set bad [compare $m $ref]
        if {[llength $bad]} { puts "FAIL: [join $bad {; }]"; return 1 }
        puts "PASS: re-measurement agrees with the committed report"
        return 0
    }
    # planted
    puts "committed row against itself:"
    set bad [compare $ref $ref]
    if {[llength $bad]} { puts "FAIL: the comparison rejects identical numbers: [join $bad {; }]"; return 1 }
    set f [open $report]; set t [read $f]; close $f
    variable TOL_TAU; variable TOL_T0_DEC; variable TOL_TCQ; variable PLANT_OUT; variable PLANT_IN
    set pdir [file join $dir planted]
    file delete -force $pdir; file mkdir $pdir
    # quantity: report column, name in compare's messages, tolerance, scale and unit to print the step
    set qs [list tau 4 tau $TOL_TAU 100 % T0 5 T0 $TOL_T0_DEC 1 decade tcq 6 CLK->Q $TOL_TCQ 1e12 ps]
    set nok 0; set nbad 0
    foreach {q col label tol scale unit} $qs {
        foreach d {rise fall} {
            foreach sign {+1 -1} {
                foreach {kind k} [list past $PLANT_OUT inside $PLANT_IN] {
                    set x [dict get $ref ${q}_$d]
                    set step [expr {$sign * $k * $tol}]
                    switch $q {
                        tau { set v [expr {$x * (1 + $step)}]; set txt [format %.6f [expr {$v*1e12}]] }
                        T0  { set v [expr {$x * pow(10, $step)}]; set txt [format %.9e $v] }
                        tcq { set v [expr {$x + $step}]; set txt [format %.6f [expr {$v*1e12}]] }
                    }
                    # the copy: only this number of the row changes
                    set out {}; set n 0
                    foreach l [split $t \n] {
                        set c [split $l |]
                        if {[llength $c] >= 8 && [string trim [lindex $c 1]] eq $cell && [string trim [lindex $c 3]] eq $temp
                            && [string trim [lindex $c 2]] eq "$corner [sim::corner_vdd $corner] V"} {
                            set ab [lmap y [split [lindex $c $col] /] {string trim $y}]
                            lset ab [expr {$d eq "rise" ? 0 : 1}] $txt
                            lset c $col " [join $ab { / }] "
                            set l [join $c |]; incr n
                        }
                        lappend out $l
                    }
                    if {$n != 1} { sim::fail "planting: found $n rows for $cell $corner $temp" }
                    set name ${q}_${d}_[expr {$sign > 0 ? "up" : "down"}]_$kind
                    set planted [file join $pdir $name.md]
                    set f [open $planted w]; puts -nonewline $f [join $out \n]; close $f
                    set what [format "%s %s %s%g x tolerance (%+g %s)" $label $d [expr {$sign > 0 ? "+" : "-"}] $k [expr {$step*$scale}] $unit]
                    puts "$name: $what, written $txt [expr {$q eq {T0} ? {s} : {ps}}] into [file tail $planted], against the committed row:"
                    set bad [compare [row $planted $cell $corner $temp] $ref]
                    if {$kind eq "inside"} {
                        set ok [expr {[llength $bad] == 0}]
                        set why [expr {$ok ? "passes" : "NOT passed: [join $bad {; }]"}]
                    } else {
                        # caught for this quantity and direction only, with the planted sign
                        set want "$label ($d) differs by [expr {$sign > 0 ? {+} : {-}}]"
                        set ok [expr {[llength $bad] == 1 && [string first $want [lindex $bad 0]] == 0}]
                        set why [expr {$ok ? "caught: [lindex $bad 0]" : "NOT caught as planned: [expr {[llength $bad] ? [join $bad {; }] : {no mismatch}}]"}]
                    }
                    puts "  [expr {$ok ? {ok  } : {FAIL}}] $name $why"
                    if {$ok} { incr nok } else { incr nbad }
                }
            }
        }
    }
    if {$nbad} { puts "FAIL: $nbad of [expr {$nok+$nbad}] planted cases not as planned (copies in $pdir)"; return 1 }
    puts "PASS: $nok planted cases as planned: $PLANT_OUT x tolerance caught for the quantity and direction planted, $PLANT_IN x passes (copies in $pdir)"
    return 0
}

if {[catch {gate::main $argv} rc]} {
    puts stderr "meta gate: ERROR: $rc"
    exit 2
}
exit $rc
