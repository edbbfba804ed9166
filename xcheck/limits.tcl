# xcheck/limits.tcl: prove that the suite fails where it should.
#
#   tclsh xcheck/limits.tcl -lib FILE [-jobs N] [-work DIR] [-cells "A B"]
#   tclsh xcheck/limits.tcl -reports [-jobs N] [-work DIR]
#
# 1. Runs xcheck on FILE (must pass) and keeps its rows.
# 2. Just past the limits: for one entry of every entry type (per cell
#    kind) it writes copies of FILE into WORK/limits/ with the checked value
#    moved to sim +- 1.01 x the tolerance band (each must FAIL on that
#    entry, naming cell, pin and entry) and to sim +- 0.99 x the band (each
#    must pass); a name entry (timing_sense, timing_type, a tie's function)
#    gets a wrong name (must FAIL).
# 3. The damaged copies of issue 11 (swapped cell_rise/cell_fall of
#    sehold_buf_x8, positive_unate on sehold_inv_x1, swapped setup/hold
#    tables of sehold_tgff_x1, doubled input capacitance of sehold_inv_x1,
#    leakage x10 on sehold_buf_x8, halved internal power of sehold_inv_x1)
#    must each FAIL on the named cell, pin and entry.
# Every copy is checked by xcheck itself (a separate process, as a user
# would run it); its simulations come from the cache of step 1, and a copy
# whose check needed a new simulation is an error (the verdict must rest on
# the same measurement).  Prints one line per case and "limits: N passed,
# M failed"; exit 1 on a failed case.
set XDIR [file dirname [file normalize [info script]]]
source $XDIR/liberty.tcl
source $XDIR/spice.tcl
source $XDIR/tolerances.tcl
source $XDIR/patch.tcl

namespace eval xl { variable ncase 0; variable nbad 0 }

proc xl::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc xl::spit {f t} { set h [open $f.tmp w]; puts -nonewline $h $t; close $h; file rename -force $f.tmp $f }

# Liberty path of a row's locator
proc xl::path {cell where} {
    set c [list cell $cell]
    switch -- [lindex $where 0] {
        cellattr { return [list [list $c] [lindex $where 1]] }
        pinattr  { return [list [list $c [list pin [lindex $where 1]]] [lindex $where 2]] }
        leak     { return [list [list $c [list leakage_power * when [lindex $where 1]]] value] }
        tattr    {
            lassign $where - pin rel type attr
            return [list [list $c [list pin $pin] [list timing * related_pin $rel timing_type $type]] $attr]
        }
        table    {
            lassign $where - pin sel key i j
            if {[lindex $sel 0] eq "timing"} {
                set g [list timing * related_pin [lindex $sel 1] timing_type [lindex $sel 2]]
            } else {
                set g [list internal_power *]
                if {[lindex $sel 1] ne ""} { lappend g related_pin [lindex $sel 1] }
                if {[lindex $sel 2] ne ""} { lappend g when [lindex $sel 2] }
            }
            return [list [list $c [list pin $pin] $g] $key $i $j]
        }
    }
    return -code error "xcheck: no locator '$where'"
}

# Add delta to the value a row's locator names
proc xl::shift {text cell where delta} {
    lassign [path $cell $where] p key i j
    if {[lindex $where 0] eq "table"} {
        return [xpatch::map_table $text $p $key [list apply {{i j delta rows} {
            if {[llength $rows] == 1 && $j == 0} { set j $i; set i 0 }
            lset rows $i $j [expr {[lindex $rows $i $j] + $delta}]
            return $rows
        }} $i $j $delta]]
    }
    set v [xpatch::get_attr $text $p $key]
    return [xpatch::set_attr $text $p $key [format %.7g [expr {$v + $delta}]]]
}

# Run xcheck on a copy; returns {rc output}
proc xl::xcheck {lib cells work} {
    set rc [catch {exec tclsh $::XDIR/xcheck.tcl -lib $lib -cells $cells -work $work -jobs 1 -points gate 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    return [list $code $out]
}

# Judge one case: want FAIL (the named line must fail) or ok (all lines ok)
proc xl::judge {name want lib cell pin entry work} {
    variable ncase; variable nbad
    incr ncase
    lassign [xcheck $lib $cell $work] rc out
    set why {}
    if {![regexp {xcheck: 0 decks run} $out]} { set why "the copy needed new simulations" }
    if {$rc == 2} { set why "xcheck error: [lindex [split $out \n] end]" }
    set hit [regexp -line "^FAIL $cell $pin $entry " $out]
    if {$why eq {}} {
        if {$want eq "FAIL" && !$hit} { set why "no FAIL line for $cell $pin $entry" }
        if {$want eq "ok" && $rc != 0} { set why "failed: [join [regexp -all -inline -line {^FAIL .*$} $out] {; }]" }
    }
    if {$why eq {}} {
        puts "ok   $name: $want[expr {$want eq "FAIL" ? " ([lindex [regexp -inline -line "^FAIL $cell $pin $entry .*$" $out] 0])" : ""}]"
    } else {
        incr nbad
        puts "BAD  $name: wanted $want: $why"
    }
    flush stdout
}

proc xl::main {argv} {
    set opt [dict create -jobs 1 -work {} -cells {}]
    if {[lindex $argv 0] eq "-reports"} { return [reports [lrange $argv 1 end]] }
    foreach {k v} $argv {
        if {$k ni {-lib -jobs -work -cells}} { xsp::fail "unknown option '$k' (use -lib -jobs -work -cells, or -reports -jobs -work)" }
        dict set opt $k $v
    }
    if {![dict exists $opt -lib]} { xsp::fail "missing -lib FILE (or -reports)" }
    set lib [file normalize [dict get $opt -lib]]
    set work [expr {[dict get $opt -work] ne {} ? [dict get $opt -work] : "[file dirname $::XDIR]/build/xcheck"}]
    set work [file normalize $work]
    set dir $work/limits/[file rootname [file tail $lib]]
    file delete -force $dir; file mkdir $dir
    # 1. the original
    set args [list -lib $lib -work $work -jobs [dict get $opt -jobs] -rows $dir/rows.txt -points gate]
    if {[dict get $opt -cells] ne {}} { lappend args -cells [dict get $opt -cells] }
    puts "limits: xcheck on [file tail $lib]"; flush stdout
    if {[catch {exec tclsh $::XDIR/xcheck.tcl {*}$args > $dir/original.log 2>@1}]} {
        puts [xl::slurp $dir/original.log]
        xsp::fail "xcheck of the original [file tail $lib] did not pass ($dir/original.log)"
    }
    set rows [split [string trim [slurp $dir/rows.txt]] \n]
    set text [slurp $lib]
    set cls [xlib::load $lib]
    # cell kind per cell, from its rows
    foreach r $rows {
        lassign $r st cell pin entry point lv sv kind where
        if {$entry in {timing_sense timing_type} && [string match from:CLK $point]} { set K($cell) flop }
        if {![info exists K($cell)]} { set K($cell) other }
    }
    # 2. one entry per entry type and cell kind
    set seen [dict create]; set n 0
    foreach r $rows {
        lassign $r st cell pin entry point lv sv kind where
        if {$where eq {} || $st ne "ok"} continue
        # one case per entry type: per cell kind, and per pin role of a flop
        # (the Q arc's power is not the clock pin's)
        set tag "$entry/[expr {$K($cell) eq "flop" ? "flop/$pin" : "[lindex $where 0]/[expr {$pin eq "-" ? "cell" : "pin"}]"}]"
        if {[dict exists $seen $tag]} continue
        dict set seen $tag 1
        if {$kind eq "exact"} {
            set wrong [dict get {negative_unate positive_unate positive_unate negative_unate non_unate positive_unate
                                 rising_edge falling_edge falling_edge rising_edge combinational three_state_enable} $lv]
            lassign [path $cell $where] p key
            spit $dir/c[incr n].lib [xpatch::set_attr $text $p $key $wrong]
            judge "$cell $pin $entry claimed $wrong" FAIL $dir/c$n.lib $cell $pin $entry $work
            continue
        }
        if {$kind eq "level"} {
            lassign [path $cell $where] p key
            set fn [xpatch::get_attr $text $p $key]
            spit $dir/c[incr n].lib [xpatch::set_attr $text $p $key [expr {1 - $fn}]]
            judge "$cell $pin tie function $fn -> [expr {1-$fn}]" FAIL $dir/c$n.lib $cell $pin $entry $work
            continue
        }
        set band [xtol::band $kind $sv]
        foreach f {1.01 -1.01 0.99 -0.99} {
            set target [expr {$sv + $f*$band}]
            spit $dir/c[incr n].lib [shift $text $cell $where [expr {$target - $lv}]]
            judge "$cell $pin $entry $point at sim[expr {$f > 0 ? "+" : "-"}][format %.2f [expr {abs($f)}]]x band ([format %.4g $target])" \
                [expr {abs($f) > 1 ? "FAIL" : "ok"}] $dir/c$n.lib $cell $pin $entry $work
        }
    }
    # 3. the damaged copies of issue 11
    damaged $text $dir $work $cls
    puts "limits: $xl::ncase cases, [expr {$xl::ncase - $xl::nbad}] as wanted"
    puts "limits: [expr {$xl::ncase - $xl::nbad}] passed, $xl::nbad failed"
    return [expr {$xl::nbad ? 1 : 0}]
}

proc xl::damaged {text dir work cls} {
    set have [xlib::cells $cls]
    set cases {}
    # swapped delay tables
    lappend cases sehold_buf_x8 {buf_x8 cell_rise <-> cell_fall} Y cell_rise \
        {xpatch::swap_tables $text {{cell sehold_buf_x8} {pin Y} {timing * related_pin A}} cell_rise {{cell sehold_buf_x8} {pin Y} {timing * related_pin A}} cell_fall}
    lappend cases sehold_inv_x1 {inv_x1 timing_sense positive_unate} Y timing_sense \
        {xpatch::set_attr $text {{cell sehold_inv_x1} {pin Y} {timing * related_pin A}} timing_sense positive_unate}
    lappend cases sehold_tgff_x1 {tgff_x1 setup <-> hold tables} D setup_rising.rise_constraint \
        {set t [xpatch::swap_tables $text {{cell sehold_tgff_x1} {pin D} {timing * timing_type setup_rising}} rise_constraint {{cell sehold_tgff_x1} {pin D} {timing * timing_type hold_rising}} rise_constraint]
         xpatch::swap_tables $t {{cell sehold_tgff_x1} {pin D} {timing * timing_type setup_rising}} fall_constraint {{cell sehold_tgff_x1} {pin D} {timing * timing_type hold_rising}} fall_constraint}
    lappend cases sehold_inv_x1 {inv_x1 input capacitance x2} A capacitance \
        {set t $text
         foreach k {capacitance rise_capacitance fall_capacitance} {
             set p {{cell sehold_inv_x1} {pin A}}
             set t [xpatch::set_attr $t $p $k [expr {2*[xpatch::get_attr $t $p $k]}]]
         }
         set t}
    lappend cases sehold_buf_x8 {buf_x8 leakage_power x10} - leakage_power \
        {set t $text
         foreach w {A !A} {
             set p [list {cell sehold_buf_x8} [list leakage_power * when $w]]
             set t [xpatch::set_attr $t $p value [expr {10*[xpatch::get_attr $t $p value]}]]
         }
         set t}
    lappend cases sehold_inv_x1 {inv_x1 internal_power x0.5} Y rise_power \
        {set p {{cell sehold_inv_x1} {pin Y} {internal_power * related_pin A}}
         xpatch::scale_table [xpatch::scale_table $text $p rise_power 0.5] $p fall_power 0.5}
    set n 0
    foreach {cell name pin entry script} $cases {
        if {$cell ni $have} { puts "limits: $cell not in this Liberty: damage '$name' not applicable"; continue }
        spit $dir/d[incr n].lib [eval $script]
        judge "damaged: $name" FAIL $dir/d$n.lib $cell $pin $entry $work
    }
}

# ---- the report figures (xcheck/reports.tcl): copies of reports/cells.md
# and reports/flops.md with one figure of every kind moved to sim +-1.01 x
# its band (must FAIL, naming cell and figure) and +-0.99 x (must pass)
proc xl::reports {argv} {
    set root [file dirname $::XDIR]
    set opt [dict create -jobs 1 -work $root/build/xcheck/reports]
    foreach {k v} $argv {
        if {$k ni {-jobs -work}} { xsp::fail "unknown option '$k' (with -reports: -jobs -work)" }
        dict set opt $k $v
    }
    set work [file normalize [dict get $opt -work]]
    set dir $work/limits; file delete -force $dir; file mkdir $dir
    puts "limits: reports.tcl on reports/cells.md and reports/flops.md"; flush stdout
    if {[catch {exec tclsh $::XDIR/reports.tcl -jobs [dict get $opt -jobs] -work $work -rows $dir/rows.txt > $dir/original.log 2>@1}]} {
        puts [slurp $dir/original.log]
        xsp::fail "reports.tcl on the committed reports did not pass ($dir/original.log)"
    }
    set src [dict create cells.md [slurp $root/reports/cells.md] flops.md [slurp $root/reports/flops.md]]
    set seen [dict create]; set n 0
    foreach r [split [string trim [slurp $dir/rows.txt]] \n] {
        lassign $r st rep cell fig rv sv kind scale col pos
        if {[dict exists $seen $rep/$fig]} continue
        dict set seen $rep/$fig 1
        set band [expr {[xtol::band $kind [expr {$sv*$scale}]] / $scale}]
        foreach f {1.01 -1.01 0.99 -0.99} {
            set v [format %.6g [expr {$sv + $f*$band}]]
            # a folder per copy: the report is named by its file name
            file mkdir $dir/r[incr n]
            set copy $dir/r$n/$rep
            spit $copy [report_set [dict get $src $rep] $cell $col $pos $v]
            set args [list -cells $cell -work $work -jobs 1 \
                -cells-report [expr {$rep eq "cells.md" ? $copy : "$root/reports/cells.md"}] \
                -flops-report [expr {$rep eq "flops.md" ? $copy : "$root/reports/flops.md"}]]
            report_judge "$rep $cell $fig at sim[expr {$f > 0 ? "+" : "-"}][format %.2f [expr {abs($f)}]]x band ($v)" \
                [expr {abs($f) > 1 ? "FAIL" : "ok"}] $args $rep $cell $fig
        }
    }
    puts "limits: $xl::ncase cases, [expr {$xl::ncase - $xl::nbad}] as wanted"
    puts "limits: [expr {$xl::ncase - $xl::nbad}] passed, $xl::nbad failed"
    return [expr {$xl::nbad ? 1 : 0}]
}
# The report text with the figure of cell in column col (part pos of
# "a / b", or the whole cell for pos -1) set to v
proc xl::report_set {text cell col pos v} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines "^\\|\\s*$cell\\s*\\|"]
    if {$i < 0} { xsp::fail "no row of $cell" }
    # the table's header: the first line of its block
    for {set h $i} {$h > 0 && [string match |* [lindex $lines [expr {$h-1}]]]} {incr h -1} {}
    set head [lmap c [lrange [split [lindex $lines $h] |] 1 end-1] { string trim $c }]
    set k [lsearch -exact $head $col]
    if {$k < 0} { xsp::fail "no column '$col'" }
    set cells [split [lindex $lines $i] |]
    set old [string trim [lindex $cells [expr {$k+1}]]]
    if {$pos >= 0} { set parts [lmap x [split $old /] { string trim $x }]; lset parts $pos $v; set new [join $parts " / "] } else { set new $v }
    lset cells [expr {$k+1}] " $new "
    lset lines $i [join $cells |]
    return [join $lines \n]
}
proc xl::report_judge {name want argl rep cell fig} {
    variable ncase; variable nbad
    incr ncase
    set rc [catch {exec tclsh $::XDIR/reports.tcl {*}$argl 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
    set why {}
    if {![regexp {reports: 0 decks run} $out]} { set why "the copy needed new simulations" }
    if {$code == 2} { set why "reports.tcl error: [lindex [split $out \n] end]" }
    set line [lindex [regexp -inline -line "^FAIL $rep $cell $fig .*$" $out] 0]
    if {$why eq {}} {
        if {$want eq "FAIL" && $line eq {}} { set why "no FAIL line for $cell $fig" }
        if {$want eq "ok" && $code != 0} { set why "failed: [join [regexp -all -inline -line {^FAIL .*$} $out] {; }]" }
    }
    if {$why eq {}} { puts "ok   $name: $want[expr {$line ne {} ? " ($line)" : ""}]" } else { incr nbad; puts "BAD  $name: wanted $want: $why" }
    flush stdout
}

if {[info script] eq $argv0} { xsp::entry limits xl::main $argv }
