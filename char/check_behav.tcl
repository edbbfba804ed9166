# Gate check: the behavioural timing checks of every registered flop and
# synchroniser model in views/verilog/sehold.v (compiled with
# -DSEHOLD_BEHAV_CHECKS: the checks of sehold_checks.vh; Icarus ignores the
# specify block's $setup/$hold/$width) fire on a violation and stay silent on
# a clean run.
#
#   tclsh char/check_behav.tcl [-verilog FILE] [-cells "a b"]
#
# Runs tests/cases/lib/timing_checks_tb.v per cell and judges its output:
#   phase clean                  no SEHOLD_VIOLATION line
#   phase setup/hold/width_hi/width_lo
#                                at least one violation line, all of that check
#   (a check whose limit is 0, i.e. its Liberty value is <= 0, cannot be
#   violated: its phase must stay silent, and a second run with that limit
#   forced to 0.2 ns by defparam must then pass all phases)
#   no TBFAIL line (Q = D delayed by the latency on the clean run, X after each
#   violation, known again after recovery), and TBDONE printed.
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source [file join $here .. tcl icarus.tcl]

namespace eval behav {
    # limit (ns) forced onto a check whose real limit is 0
    variable FORCE 0.2
}

# One bench run; returns {errors nolimit}.  force: list of checks whose
# limit is forced to FORCE ns by defparam.
proc behav::run {vf cell lat work tag force} {
    variable FORCE
    set tb $::char::root/tests/cases/lib/timing_checks_tb.v
    set defs [list SEHOLD_BEHAV_CHECKS CELL=$cell LAT=$lat]
    foreach k $force { lappend defs FORCE_[string toupper $k]=$FORCE }
    # the includes of the model's own folder first (a copy given by -verilog)
    if {[catch {icarus::run $work/$cell.$tag tb [list $tb $vf] -defines $defs -incdirs [list [file dirname $vf]]} out]} {
        return [list [list $out] {}]
    }
    set f [open $work/$cell.$tag.log w]; puts $f $out; close $f
    set errs {}; set nolimit {}
    set phase {}
    set seen [dict create]
    foreach line [split $out \n] {
        if {[regexp {^NOLIMIT (\w+)} $line -> k]} { lappend nolimit $k; continue }
        if {[regexp {^PHASE (\w+)} $line -> phase]} { dict set seen $phase {}; continue }
        if {[regexp {^TBFAIL (.*)} $line -> m]} { lappend errs "phase '$phase': $m"; continue }
        if {[regexp {^SEHOLD_VIOLATION (\w+)} $line -> kind]} {
            if {$phase eq {}} { lappend errs "violation before the first phase: $line"; continue }
            dict lappend seen $phase $kind
        }
    }
    if {[string first TBDONE $out] < 0} { lappend errs "the bench did not finish (no TBDONE)" }
    foreach ph {clean setup hold width_hi width_lo} {
        if {![dict exists $seen $ph]} { lappend errs "phase '$ph' missing"; continue }
        set ks [dict get $seen $ph]
        if {$ph eq "clean" || $ph in $nolimit} {
            if {[llength $ks]} { lappend errs "phase '$ph' printed violations on a clean run: [lsort -unique $ks]" }
        } else {
            if {![llength $ks]} { lappend errs "no $ph violation reported on a $ph violation" }
            set other [lsearch -all -inline -not -exact $ks $ph]
            if {[llength $other]} { lappend errs "phase '$ph' also reported: [lsort -unique $other]" }
        }
    }
    if {[dict exists $seen end] && [llength [dict get $seen end]]} { lappend errs "violations after the last phase" }
    foreach k $force { if {$k in $nolimit} { lappend errs "forced limit of $k did not take effect" } }
    return [list $errs $nolimit]
}

# Run with the model's limits; a check whose limit is 0 (Liberty value <= 0:
# that violation cannot happen) is proven again with the limit forced.
proc behav::check_cell {vf cell lat work} {
    variable FORCE
    lassign [run $vf $cell $lat $work real {}] errs nolimit
    set note {}
    if {[llength $nolimit] && ![llength $errs]} {
        lassign [run $vf $cell $lat $work forced $nolimit] e2 n2
        foreach e $e2 { lappend errs "(forced [join $nolimit ,] = $FORCE ns) $e" }
        set note "; limit 0 (cannot be violated): [join $nolimit ,], checks proven with a forced $FORCE ns limit"
    }
    return [list $errs $note]
}

proc behav::main {argv} {
    set opt [dict create -verilog $::char::root/views/verilog/sehold.v -cells {}]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { char::fail "unknown option '$k' (use -verilog -cells)" }
        dict set opt $k $v
    }
    set vf [dict get $opt -verilog]
    if {![file exists $vf]} { char::fail "-verilog: $vf not found" }
    set cells [dict get $opt -cells]
    if {$cells eq {}} {
        foreach c [split [string trim [exec tclsh $::char::root/tcl/manifest.tcl list]] \n] {
            if {[dict get [char::describe $c] kind] eq "flop"} { lappend cells $c }
        }
    }
    if {![llength $cells]} { char::fail "no flop cells registered" }
    set work $::char::root/build/char/behav
    file mkdir $work
    set bad 0
    foreach cell $cells {
        set lat [dict get [char::describe $cell] latency]
        lassign [check_cell $vf $cell $lat $work] errs note
        if {[llength $errs]} {
            incr bad
            puts "FAIL $cell (latency $lat):"
            foreach e $errs { puts "     $e" }
        } else {
            set f [open $work/$cell.real.log]; set lim [lindex [regexp -inline -line {^LIMITS.*$} [read $f]] 0]; close $f
            puts "ok   $cell: each check fires on its violation, none on the clean run ($lim$note)"
        }
    }
    if {$bad} { puts "FAIL: $bad of [llength $cells] flop models (logs in $work/)"; return 1 }
    puts "PASS: behavioural timing checks of [llength $cells] flop models"
    return 0
}

if {[catch {behav::main $argv} rc]} { puts stderr "ERROR: $rc"; exit 2 }
exit $rc
