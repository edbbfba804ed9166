# Just past every limit (issue 12): the flop models' behavioural setup, hold
# and width checks (views/verilog/sehold.v, -DSEHOLD_BEHAV_CHECKS: the checks
# of sehold_checks.vh, the limits of sehold_specify.vh) judged at
# their limits. Sibling of char/check_behav.tcl, whose phases put the D edge
# at 0.5 x and 1.5 x each limit; this one puts it 1 ps inside and exactly on it.
#
#   tclsh char/check_behav_edges.tcl [-verilog FILE] [-cells "a b"] [-reps N] [-work DIR] [-invert 1]
#
# Runs tests/cases/lib/timing_checks_tb.v with -DSEHOLD_TB_EDGES per flop
# cell (the cells and latencies check_behav.tcl uses). Limits are the model's
# own parameters (dut.T_SETUP, T_HOLD, T_WIDTH_HI, T_WIDTH_LO, read by the
# bench as check_behav.tcl reads them; lib_verilog_delays_current holds them
# equal to the tt 27 C Liberty), each a whole number L of ps. For each check,
# REPS times at different absolute times:
#   past  D edge L - 1 ps before (setup) / after (hold) the rising CLK edge,
#         a CLK high (width_hi) or low (width_lo) phase L - 1 ps wide:
#         exactly one "SEHOLD_VIOLATION <that check>" line, no other check,
#         Q X then known again (the bench's TBFAIL lines);
#   at    the same, exactly L: no violation line, Q = D delayed by LAT edges.
# The model compares the elapsed time with "<" (read from its source and
# printed): an interval equal to the limit is no violation, as for the
# Verilog $setup/$hold/$width checks. A limit of 0 (Liberty value <= 0)
# cannot be passed: its "at" case (D edge in the same time step, after the
# clock edge) must be silent, and a second run with that limit forced to
# FORCE ns by defparam (as check_behav.tcl does) judges both sides there.
# -invert 1 expects the opposite of every case (past silent, at firing).
# Prints one line per cell, check and side; exit 0 all as expected, 1 a
# wrong outcome, 2 a tool error.
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source [file join $here .. tcl icarus.tcl]

namespace eval edges {
    variable FORCE 0.2
    variable CHECKS {setup hold width_hi width_lo}
    # the variable each check's comparison measures from, in the model source
    variable REF {setup t_d hold t_cr width_hi t_cr width_lo t_cf}
    variable PARAM {setup T_SETUP hold T_HOLD width_hi T_WIDTH_HI width_lo T_WIDTH_LO}
}

# The comparison operator of each check in module CELL of the model source
# (its includes read from DIRS, the first that holds them, as Icarus does).
proc edges::operators {text cell dirs} {
    variable REF; variable PARAM
    if {![regexp "module $cell \\(.*?\nendmodule" $text body]} { char::fail "module $cell not in the model" }
    foreach {inc name} [regexp -all -inline {`include\s+"([^"]+)"} $body] {
        set p {}
        foreach d $dirs { if {[file exists $d/$name]} { set p $d/$name; break } }
        if {$p eq {}} { char::fail "$cell: include file $name not found in $dirs" }
        set f [open $p]; set body [string map [list $inc [read $f]] $body]; close $f
    }
    set ops {}
    foreach k [dict keys $PARAM] {
        # a plain real comparison, or lt_ps(elapsed, limit): both in whole ps
        set re [format {\$realtime - %s (<=?) %s( - [0-9.eE+-]+)?\)} [dict get $REF $k] [dict get $PARAM $k]]
        set rp [format {lt_ps\(\$realtime - %s, %s\)} [dict get $REF $k] [dict get $PARAM $k]]
        set found [regexp -all -inline $re $body]
        set nps [llength [regexp -all -inline $rp $body]]
        if {[llength $found] == 3 && !$nps} {
            dict set ops $k "elapsed [lindex $found 1] limit[lindex $found 2]"
        } elseif {![llength $found] && $nps == 1} {
            dict set ops $k "elapsed < limit in whole ps"
        } else { char::fail "$cell: no single '\$realtime - [dict get $REF $k] < [dict get $PARAM $k]' comparison" }
    }
    return $ops
}

# One bench run: dict with limits (ps), per phase the violation lines, errors.
proc edges::run {vf cell lat reps work tag force} {
    variable FORCE
    set tb $::char::root/tests/cases/lib/timing_checks_tb.v
    set defs [list SEHOLD_BEHAV_CHECKS SEHOLD_TB_EDGES REPS=$reps CELL=$cell LAT=$lat]
    foreach k $force { lappend defs FORCE_[string toupper $k]=$FORCE }
    if {[catch {icarus::run $work/$cell.$tag tb [list $tb $vf] -defines $defs -incdirs [list [file dirname $vf]]} out]} {
        puts "edges: $cell: $out"; exit 2
    }
    set f [open $work/$cell.$tag.log w]; puts $f $out; close $f
    set r [dict create errs {} nolimit {} phases {} limits {} done 0 tbfail {}]
    set phase {}
    foreach line [split $out \n] {
        if {[regexp {^EDGES reps \d+ limits_ps setup (\d+) hold (\d+) width_hi (\d+) width_lo (\d+)} $line -> a b c d]} {
            dict set r limits [dict create setup $a hold $b width_hi $c width_lo $d]
        } elseif {[regexp {^NOLIMIT (\w+)} $line -> k]} {
            dict lappend r nolimit $k
        } elseif {[regexp {^PHASE (\w+)} $line -> phase]} {
            dict set r phases $phase {}
        } elseif {[regexp {^TBFAIL (.*)} $line -> m]} {
            # kept with its phase: judged there (Q after a wrong violation is a consequence)
            if {$phase eq {}} { dict lappend r errs "before the first phase: $m"; continue }
            set tf [expr {[dict exists $r tbfail $phase] ? [dict get $r tbfail $phase] : {}}]
            dict set r tbfail $phase [linsert $tf end $m]
        } elseif {[regexp {^SEHOLD_VIOLATION (\w+) \S+: (.*)$} $line -> kind m]} {
            if {$phase eq {}} { dict lappend r errs "violation before the first phase: $line"; continue }
            set v [dict get $r phases $phase]; lappend v [list $kind $m]
            dict set r phases $phase $v
        } elseif {$line eq "TBDONE"} { dict set r done 1 }
    }
    if {![dict get $r done]} { dict lappend r errs "the bench did not finish (no TBDONE)" }
    if {[dict get $r limits] eq {}} { dict lappend r errs "no EDGES line (bench not built with SEHOLD_TB_EDGES?)" }
    foreach k $force { if {$k in [dict get $r nolimit]} { dict lappend r errs "forced limit of $k did not take effect" } }
    return $r
}

# Violations or TBFAIL lines in phases no case judges (rest_<k>, end; a
# violation in a phase skipped for a 0 limit cannot occur: no such phase).
proc edges::unjudged {r} {
    set out {}
    dict for {ph v} [dict get $r phases] {
        if {[regexp {^(setup|hold|width_hi|width_lo)_(at|past)_\d+$} $ph]} continue
        foreach x $v { lappend out "phase '$ph': unexpected violation [join $x { }]" }
        if {[dict exists $r tbfail $ph]} { foreach m [dict get $r tbfail $ph] { lappend out "phase '$ph': TBFAIL $m" } }
    }
    return $out
}

# Judge the phases of CHECK in run R; returns {ok line}.
proc edges::judge {r check side reps invert op} {
    set lim [dict get $r limits $check]
    set d [expr {$side eq "past" ? $lim - 1 : $lim}]
    set fire [expr {($side eq "past") != $invert}]
    set good 0; set bad {}
    for {set k 0} {$k < $reps} {incr k} {
        set ph ${check}_${side}_$k
        if {![dict exists $r phases $ph]} { lappend bad "$ph missing"; continue }
        set v [dict get $r phases $ph]
        set mine [lsearch -all -inline -index 0 -exact $v $check]
        set other [lsearch -all -inline -index 0 -not -exact $v $check]
        set tf [expr {[dict exists $r tbfail $ph] ? [dict get $r tbfail $ph] : {}}]
        if {$fire} { set ok [expr {[llength $mine] == 1 && ![llength $other]}] } else { set ok [expr {![llength $v]}] }
        if {$ok && ![llength $tf]} { incr good; if {![info exists shown]} { set shown [expr {[llength $v] ? [lindex $v 0 1] : "silent"}] } } \
        else {
            set w "rep $k: [expr {[llength $v] ? [join [lmap x $v {join $x { }}] { | }] : {silent}}]"
            if {[llength $tf]} { append w " (then TBFAIL [join $tf {; }])" }
            lappend bad $w
        }
    }
    set what [dict get {setup "D edge %d ps before CLK rose" hold "D edge %d ps after CLK rose"
                        width_hi "CLK high %d ps" width_lo "CLK low %d ps"} $check]
    set line [format "%-8s %-4s [format $what $d] (limit %d ps; the model fires on $op) x%d: expected %s; %d of %d as expected" \
                  $check $side $lim $reps [expr {$fire ? "exactly one $check violation" : "silent"}] $good $reps]
    if {[info exists shown]} { append line "; e.g. [expr {$shown eq "silent" ? "no line" : "\"$shown\""}]" }
    if {[llength $bad]} { append line "\n         wrong: [join [lrange $bad 0 3] "\n         wrong: "][expr {[llength $bad] > 4 ? "\n         ... [expr {[llength $bad] - 4}] more" : ""}]" }
    return [list [expr {![llength $bad]}] $line]
}

proc edges::main {argv} {
    variable CHECKS; variable FORCE
    set opt [dict create -verilog $::char::root/views/verilog/sehold.v -cells {} -reps 20 \
                 -work $::char::root/build/limits/behav_edges -invert 0]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts "edges: unknown option '$k' (use -verilog -cells -reps -work -invert)"; exit 2 }
        dict set opt $k $v
    }
    set vf [dict get $opt -verilog]
    if {![file exists $vf]} { puts "edges: -verilog: $vf not found"; exit 2 }
    set reps [dict get $opt -reps]; set invert [expr {[dict get $opt -invert] ? 1 : 0}]
    set cells [dict get $opt -cells]
    if {$cells eq {}} {
        foreach c [split [string trim [exec tclsh $::char::root/tcl/manifest.tcl list]] \n] {
            if {[dict get [char::describe $c] kind] eq "flop"} { lappend cells $c }
        }
    }
    if {![llength $cells]} { puts "edges: no flop cells registered"; exit 2 }
    set work [dict get $opt -work]
    file mkdir $work
    set f [open $vf]; set text [read $f]; close $f
    set nbad 0; set n 0
    set t0 [clock milliseconds]
    foreach cell $cells {
        set lat [dict get [char::describe $cell] latency]
        set ops [operators $text $cell [list [file dirname $vf] $::icarus::INCDIR]]
        set r [run $vf $cell $lat $reps $work real {}]
        set nolimit [dict get $r nolimit]
        puts "     $cell (latency $lat): limits [dict get $r limits] ps; the model fires on [join [lmap k $CHECKS {format "%s: %s" $k [dict get $ops $k]}] {, }]"
        foreach e [dict get $r errs] { incr nbad; puts "FAIL $cell: $e" }
        foreach e [unjudged $r] { incr nbad; puts "FAIL $cell: $e" }
        foreach check $CHECKS {
            foreach side {past at} {
                if {$side eq "past" && $check in $nolimit} continue
                incr n
                lassign [judge $r $check $side $reps $invert [dict get $ops $check]] ok line
                if {!$ok} { incr nbad }
                puts "[expr {$ok ? {ok  } : {FAIL}}] $cell $line"
            }
        }
        if {[llength $nolimit]} {
            # a limit of 0 cannot be passed; both sides judged with it forced to FORCE ns
            set r2 [run $vf $cell $lat $reps $work forced $nolimit]
            foreach e [concat [dict get $r2 errs] [unjudged $r2]] { incr nbad; puts "FAIL $cell (forced [join $nolimit ,] = $FORCE ns): $e" }
            foreach check $nolimit {
                foreach side {past at} {
                    incr n
                    lassign [judge $r2 $check $side $reps $invert [dict get $ops $check]] ok line
                    if {!$ok} { incr nbad }
                    puts "[expr {$ok ? {ok  } : {FAIL}}] $cell (limit 0 in the model, forced to $FORCE ns) $line"
                }
            }
        }
    }
    puts "check_behav_edges: [llength $cells] flop models, $n cases x $reps absolute times[expr {$invert ? { (expectations inverted)} : {}}], $nbad wrong, [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s (logs in $work/)"
    return [expr {$nbad ? 1 : 0}]
}

if {[catch {edges::main $argv} rc]} { puts "ERROR: $rc"; exit 2 }
exit $rc
