# xcheck: re-measure a Liberty file by independent simulation.
#
#   tclsh xcheck/xcheck.tcl -lib FILE [-cells "A B"] [-points gate|full]
#                           [-jobs N] [-work DIR] [-netlists DIR] [-rows FILE]
#
# Reads what the file claims (cells, pins, function, timing_type,
# timing_sense, related_pin, table templates and indices, the thresholds
# and the header's stated method) and re-measures it on the extracted
# netlists (build/spice/<cell>.pex.spice) with the kit models.  One line per
# entry:  ok|FAIL cell pin entry point liberty=.. sim=.. ratio=..
# -points full: two table points (small, large) of every table entry;
# gate: the small one.  Constraints and pulse widths: one point each.
# Exit 0 when every entry is ok, 1 on a FAIL, 2 on a tool or input error.
# Shares no code with char/ or bench/ (see xcheck/README.md).
set XDIR [file dirname [file normalize [info script]]]
source $XDIR/liberty.tcl
source $XDIR/spice.tcl
source $XDIR/tolerances.tcl
source $XDIR/bench.tcl

namespace eval xc {
    variable rows {}
    variable nfail 0
}

# ---- output
proc xc::fmt {x} { if {[string is double -strict $x]} { format %.6g $x } else { return $x } }
# kind: tolerance kind, or "exact" for names (sense, type); where: locator
proc xc::row {cell pin entry point lib sim kind where {note {}}} {
    variable rows; variable nfail
    if {$kind eq "exact"} {
        set ok [expr {$lib eq $sim}]; set ratio -
    } elseif {$sim eq {} || ![string is double -strict $sim]} {
        set ok 0; set ratio -
    } else {
        set ok [xtol::ok $kind $lib $sim]
        set ratio [expr {$sim == 0 ? "-" : [format %.4f [expr {double($lib)/$sim}]]}]
    }
    if {!$ok} { incr nfail }
    set line "[expr {$ok ? "ok" : "FAIL"}] $cell $pin $entry $point liberty=[fmt $lib] sim=[fmt $sim] ratio=$ratio"
    if {$note ne {}} { append line "  ($note)" }
    puts $line; flush stdout
    lappend rows [list [expr {$ok ? "ok" : "FAIL"}] $cell $pin $entry $point $lib $sim $kind $where]
}
proc xc::note {msg} { puts "note: $msg"; flush stdout }

# A rise/fall pair whose two simulated values lie within one tolerance of
# each other cannot be told apart when swapped in the Liberty: say so.
proc xc::swapnote {cell pin what kind sim_a sim_b} {
    if {![string is double -strict $sim_a] || ![string is double -strict $sim_b]} return
    if {[xtol::ok $kind $sim_b $sim_a] || [xtol::ok $kind $sim_a $sim_b]} {
        note "$cell $pin $what: rise and fall differ by [fmt [expr {abs($sim_a-$sim_b)}]] (within the tolerance): a swap is harmless here and not detectable"
    }
}

# ---- Liberty helpers
# variables of a table's template
proc xc::tvars {lib tbl} {
    foreach g [dict get $lib groups] {
        if {[dict get $g type] in {lu_table_template power_lut_template} && [lindex [dict get $g args] 0] eq $tbl} {
            return [list [xlib::attr $g variable_1] [xlib::attr $g variable_2 {}]]
        }
    }
    xlib::fail "no template '$tbl'"
}
# the template name of a table in group g
proc xc::tname {g key} {
    foreach s [dict get $g groups] { if {[dict get $s type] eq $key} { return [lindex [dict get $s args] 0] } }
}
# value of table 'key' of group g at index positions i j, with the index
# values mapped to the named variables: returns {value var1 x1 var2 x2}
proc xc::tval {lib g key i j} {
    lassign [xlib::table $g $key] i1 i2 rows
    lassign [tvars $lib [tname $g $key]] v1 v2
    if {$i2 eq {}} { return [list [lindex $rows 0 $i] $v1 [lindex $i1 $i] {} {}] }
    return [list [lindex $rows $i $j] $v1 [lindex $i1 $i] $v2 [lindex $i2 $j]]
}
# the table positions to check: small {1 1}, large {n-2 n-2}
proc xc::points {g key mode} {
    lassign [xlib::table $g $key] i1 i2
    set n1 [llength $i1]; set n2 [expr {max(1, [llength $i2])}]
    set p [list small [list [expr {min(1, $n1-1)}] [expr {min(1, $n2-1)}]]]
    if {$mode eq "full"} { lappend p large [list [expr {max(0, $n1-2)}] [expr {max(0, $n2-2)}]] }
    return $p
}
proc xc::timings {pin} { xlib::groups $pin timing }
proc xc::ttype {t} { xlib::attr $t timing_type combinational }
# Is a Liberty 'when' expression true in state {pin 0|1 ...}?
proc xc::when_true {expr state} {
    if {$expr eq ""} { return 1 }
    set e [string map {& " && " | " || " ! " !"} $expr]
    foreach {p v} $state { regsub -all "\\m$p\\M" $e $v e }
    if {[regexp {[A-Za-z_]} $e]} { return -code error "xcheck: 'when' $expr names a pin not in state $state" }
    return [expr $e]
}
# state {pin v ...} of a leakage 'when' (a conjunction of pins)
proc xc::when_state {w} {
    set s {}
    foreach t [split $w &] {
        set t [string trim $t]
        if {[string index $t 0] eq "!"} { lappend s [string range $t 1 end] 0 } else { lappend s $t 1 }
    }
    return $s
}

# ---- per kind
proc xc::leakage {ctx cg leakfn} {
    set cell [dict get $ctx cell]
    set states [xlib::groups $cg leakage_power]
    set sims {}
    foreach lp $states {
        set w [xlib::attr $lp when ""]
        lappend sims [list $w [xlib::attr $lp value] [{*}$leakfn [when_state $w]]]
    }
    if {![llength $sims]} {
        # no per-state groups: the one static state
        row $cell - cell_leakage_power static [xlib::attr $cg cell_leakage_power] [{*}$leakfn {}] leakage {cellattr cell_leakage_power}
        return
    }
    set by [lsort -real -index 2 $sims]
    foreach {what s} [list smallest [lindex $by 0] largest [lindex $by end]] {
        lassign $s w lv sv
        row $cell - leakage_power "$what:[expr {$w eq "" ? "-" : $w}]" $lv $sv leakage [list leak $w]
        if {[llength $by] == 1} break
    }
    set vals [lmap s $sims { lindex $s 2 }]
    set agg [dict get $ctx cond leak_agg]
    set mean [expr {[tcl::mathop::+ {*}$vals] / double([llength $vals])}]
    set min [tcl::mathfunc::min {*}$vals]; set max [tcl::mathfunc::max {*}$vals]
    set sim [dict get [dict create mean $mean minimum $min maximum $max] $agg]
    row $cell - cell_leakage_power $agg [xlib::attr $cg cell_leakage_power] $sim leakage {cellattr cell_leakage_power}
    foreach o {mean minimum maximum} v [list $mean $min $max] {
        if {$o ne $agg && [xtol::ok leakage $v $sim]} { note "$cell cell_leakage_power: the $o ([fmt $v]) lies within the tolerance of the $agg: filing one for the other is not detectable here" }
    }
}

proc xc::comb {ctx cg mode} {
    variable rows
    set cell [dict get $ctx cell]; set lib [dict get $ctx lib]
    foreach out [xlib::pins $cg output] {
        set pg [xlib::pin $cg $out]
        foreach t [timings $pg] {
            set in [xlib::attr $t related_pin]
            foreach {pname pos} [points $t cell_rise $mode] {
                lassign $pos i j
                lassign [tval $lib $t cell_rise $i $j] - v1 x1 v2 x2
                set sl [expr {$v1 eq "input_net_transition" ? $x1 : $x2}]
                set cl [expr {$v1 eq "input_net_transition" ? $x2 : $x1}]
                set r [xb::comb $ctx $in $out $sl $cl]
                set pt "${pname}(sl=$sl,cl=$cl)"
                if {$pname eq "small"} {
                    set su [dict get $r sense_up]; set sd [dict get $r sense_dn]
                    set sense [expr {$su eq "rise" && $sd eq "fall" ? "positive_unate" : $su eq "fall" && $sd eq "rise" ? "negative_unate" : $su ne "none" && $sd ne "none" ? "non_unate" : "none"}]
                    row $cell $out timing_sense "from:$in" [xlib::attr $t timing_sense {}] $sense exact [list tattr $out $in [ttype $t] timing_sense]
                    row $cell $out timing_type "from:$in" [ttype $t] [expr {$sense eq "none" ? "none" : "combinational"}] exact [list tattr $out $in [ttype $t] timing_type]
                }
                foreach key {cell_rise cell_fall rise_transition fall_transition} m {delay_rise delay_fall slew_rise slew_fall} kind {delay delay transition transition} {
                    set lv [lindex [tval $lib $t $key $i $j] 0]
                    set sv [expr {[dict exists $r $m] ? [dict get $r $m] : {}}]
                    row $cell $out $key "$pt from:$in" $lv $sv $kind [list table $out [list timing $in [ttype $t]] $key $i $j]
                }
                swapnote $cell $out "cell_rise/cell_fall $pt" delay [dict get $r delay_rise] [dict get $r delay_fall]
                # internal power of the same arc at the same point
                foreach ip [xlib::groups $pg internal_power] {
                    if {[xlib::attr $ip related_pin ""] ne $in} continue
                    foreach key {rise_power fall_power} m {energy_rise energy_fall} {
                        set lv [lindex [tval $lib $ip $key $i $j] 0]
                        row $cell $out $key "$pt from:$in" $lv [dict get $r $m] power [list table $out [list internal_power $in ""] $key $i $j]
                    }
                }
            }
            # input capacitance at the table's middle point
            lassign [xlib::table $t cell_rise] i1 i2
            set mi [expr {[llength $i1]/2}]; set mj [expr {[llength $i2]/2}]
            lassign [tval $lib $t cell_rise $mi $mj] - v1 x1 v2 x2
            set r [xb::comb $ctx $in $out [expr {$v1 eq "input_net_transition" ? $x1 : $x2}] [expr {$v1 eq "input_net_transition" ? $x2 : $x1}]]
            set ip [xlib::pin $cg $in]
            set cr [dict get $r cap_rise]; set cf [dict get $r cap_fall]
            row $cell $in rise_capacitance mid [xlib::attr $ip rise_capacitance] $cr capacitance [list pinattr $in rise_capacitance]
            row $cell $in fall_capacitance mid [xlib::attr $ip fall_capacitance] $cf capacitance [list pinattr $in fall_capacitance]
            row $cell $in capacitance mid [xlib::attr $ip capacitance] [expr {($cr+$cf)/2}] capacitance [list pinattr $in capacitance]
        }
    }
    leakage $ctx $cg [list apply {{ctx st} { dict get [xb::static_leak $ctx $st] leak }} $ctx]
}

proc xc::tie {ctx cg} {
    set cell [dict get $ctx cell]
    set vdd [dict get $ctx cond vdd]
    set r [xb::static_leak $ctx {}]
    foreach out [xlib::pins $cg output] {
        set fn [xlib::attr [xlib::pin $cg $out] function]
        if {$fn ni {0 1}} { row $cell $out function - $fn "not a constant" exact {}; continue }
        set v [dict get $r v_$out]
        row $cell $out level "open" [expr {$fn*$vdd}] $v level [list pinattr $out function] "tolerance [fmt [expr {0.02*$vdd}]] V"
    }
    leakage $ctx $cg [list apply {{ctx st} { dict get [xb::static_leak $ctx $st] leak }} $ctx]
}

proc xc::fill {ctx cg} {
    set cell [dict get $ctx cell]
    set r [xb::static_leak $ctx {}]
    row $cell - supply_power "VDD=[dict get $ctx cond vdd]" [xlib::attr $cg cell_leakage_power] [dict get $r leak] leakage {cellattr cell_leakage_power} \
        "supply current [fmt [expr {[dict get $r leak]/[dict get $ctx cond vdd]}]] pA"
}

source $XDIR/flop.tcl

# More than one cell and job: each cell is checked by its own xcheck
# process (one ngspice job each), JOBS at a time; their outputs are printed
# in cell order and their rows, FAIL and deck counts summed.
proc xc::cells_parallel {opt cells t0} {
    set dir $xsp::WORK/cells
    file delete -force $dir; file mkdir $dir
    xsp::run {}
    set queue $cells; set running {}
    set base [list -lib [dict get $opt -lib] -points [dict get $opt -points] -jobs 1 -work $xsp::WORK]
    if {[dict get $opt -netlists] ne {}} { lappend base -netlists [dict get $opt -netlists] }
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $xsp::JOBS && [llength $queue]} {
            set c [lindex $queue 0]; set queue [lrange $queue 1 end]
            exec sh -c "tclsh [list $::XDIR/xcheck.tcl] [join [lmap a [concat $base -cells $c -rows $dir/$c.rows] {string cat ' $a '}]] > $dir/$c.log 2>&1; echo \$? > $dir/$c.rc" &
            lappend running $c
        }
        after 100
        foreach c $running {
            if {[file exists $dir/$c.rc]} {
                set running [lsearch -all -inline -not -exact $running $c]
                puts "xcheck: $c checked ([expr {[clock seconds] - $t0}] s)"; flush stdout
            }
        }
    }
    variable rows; variable nfail
    set nrun 0; set ncached 0; set err 0
    foreach c $cells {
        set f [open $dir/$c.log]; set log [read $f]; close $f
        set f [open $dir/$c.rc]; set rc [string trim [read $f]]; close $f
        foreach line [split [string trim $log] \n] {
            if {[regexp {^xcheck: (\d+) decks run, (\d+) from the cache} $line -> a b]} { incr nrun $a; incr ncached $b; continue }
            if {[regexp {^xcheck: .*(cells, points|entries \(|done \()} $line]} continue
            puts $line
        }
        if {$rc ni {0 1}} { incr err; continue }
        set f [open $dir/$c.rows]; foreach r [split [string trim [read $f]] \n] { lappend rows $r; if {[lindex $r 0] eq "FAIL"} { incr nfail } }; close $f
    }
    if {$err} { xsp::fail "$err cell check(s) stopped with an error (logs in $dir)" }
    return [finish $opt $nrun $ncached $t0]
}
# The closing lines (and the rows file); returns the exit code
proc xc::finish {opt nrun ncached t0} {
    variable rows; variable nfail
    xsp::write_rows [dict get $opt -rows] $rows
    set n [llength $rows]
    puts "xcheck: $nrun decks run, $ncached from the cache"
    puts "xcheck: [expr {$n - $nfail}] ok, $nfail FAIL of $n entries ([expr {[clock seconds] - $t0}] s)"
    return [expr {$nfail ? 1 : 0}]
}

# ---- main
proc xc::main {argv} {
    variable nfail; variable rows
    set opt [dict create -cells {} -points full -jobs 1 -work {} -netlists {} -rows {}]
    foreach {k v} $argv {
        if {![dict exists $opt $k] && $k ne "-lib"} { xsp::fail "unknown option '$k' (use -lib -cells -points -jobs -work -netlists -rows)" }
        dict set opt $k $v
    }
    if {![dict exists $opt -lib]} { xsp::fail "missing -lib FILE" }
    if {[dict get $opt -points] ni {gate full}} { xsp::fail "-points must be gate or full, not '[dict get $opt -points]'" }
    if {![string is integer -strict [dict get $opt -jobs]] || [dict get $opt -jobs] < 1} { xsp::fail "-jobs must be a whole number >= 1" }
    xsp::kit_check
    set libf [dict get $opt -lib]
    set lib [xlib::load $libf]
    set cond [xlib::conditions $lib]
    if {[dict get $cond slew_derate] != 1} { xsp::fail "$libf: slew_derate_from_library [dict get $cond slew_derate] is not supported (1 only)" }
    set root [file dirname $::XDIR]
    set netdir [expr {[dict get $opt -netlists] ne {} ? [dict get $opt -netlists] : "$root/build/spice"}]
    set work [expr {[dict get $opt -work] ne {} ? [dict get $opt -work] : "$root/build/xcheck"}]
    set xsp::WORK [file normalize $work]
    set xsp::JOBS [dict get $opt -jobs]
    set cells [xlib::cells $lib]
    if {[dict get $opt -cells] ne {}} {
        foreach c [dict get $opt -cells] { if {$c ni $cells} { xsp::fail "-cells: $c is not in $libf" } }
        set cells [dict get $opt -cells]
    }
    puts "xcheck: [file tail $libf] ([dict get $cond model], [dict get $cond vdd] V, [dict get $cond temp] C), [llength $cells] cells, points [dict get $opt -points], $xsp::JOBS jobs"; flush stdout
    set t0 [clock seconds]
    if {$xsp::JOBS > 1 && [llength $cells] > 1} {
        return [cells_parallel $opt $cells $t0]
    }
    foreach cell $cells {
        set cg [xlib::cell $lib $cell]
        lassign [xsp::netlist $cell $netdir/$cell.pex.spice] net ports
        set ctx [dict create cell $cell cond $cond net $net ports $ports lib $lib outs [xlib::pins $cg output]]
        foreach p [concat [xlib::pins $cg] VDD VSS] {
            if {$p ni $ports} { xsp::fail "$cell: Liberty pin $p is not a port of $netdir/$cell.pex.spice ($ports)" }
        }
        set clocked 0
        foreach p [xlib::pins $cg output] {
            foreach t [timings [xlib::pin $cg $p]] { if {[ttype $t] in {rising_edge falling_edge}} { set clocked 1 } }
        }
        set ins [xlib::pins $cg input]; set outs [xlib::pins $cg output]
        if {$clocked} {
            flop $ctx $cg [dict get $opt -points]
        } elseif {![llength $ins] && ![llength $outs]} {
            fill $ctx $cg
        } elseif {![llength $ins]} {
            tie $ctx $cg
        } else {
            comb $ctx $cg [dict get $opt -points]
        }
        puts "xcheck: $cell done ([expr {[clock seconds] - $t0}] s)"; flush stdout
    }
    return [finish $opt $xsp::NRUN $xsp::NCACHED $t0]
}

if {[info script] eq $argv0} { xsp::entry xcheck xc::main $argv }
