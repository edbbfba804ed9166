#!/usr/bin/env tclsh
# spec/gate.tcl: the goals' gate lines (tests/gate.d/goals.list).
#
#   tclsh spec/gate.tcl committed
#       reports/unmet.md and reports/goals.md, as committed (HEAD) and as in
#       the working tree, equal the ones spec/judge.tcl regenerates now.
#   tclsh spec/gate.tcl release
#       `make release` refuses (exit 1, printing the rows) while the list holds
#       a row and creates no tag. Run in a temporary clone of this repository
#       (with the working tree's files copied over it), so that no run can tag
#       this repository whatever the list holds: once with the project's own
#       goals and reports, once with a planted "not measured" goal and once
#       with a planted goal 1 % past its limit (both refused whatever the
#       project's list holds), once with a planted item one piece of
#       evidence short, once without TAG; then with every goal met (a figure
#       exactly at its goal, an item built, an option not built) it refuses
#       until the lists are committed in the clone and then tags there. This repository's tags are
#       compared before and after.
set repo [file normalize [file join [file dirname [info script]] ..]]
cd $repo
set base [expr {[info exists env(GATE_DIR)] ? $env(GATE_DIR) : [file join $repo build goals]}]
set W [file normalize [file join $base goals_[lindex $argv 0].[pid]]]
file delete -force $W
file mkdir $W
# a child make must not join the jobserver of a make this gate runs under
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain env($v) }

set nfail 0
proc check {name ok {detail ""}} {
    global nfail
    if {$ok} { puts "ok   $name" } else { incr nfail; puts "FAIL $name"; if {$detail ne ""} { puts $detail } }
}
proc rfile {path} { set f [open $path r]; fconfigure $f -encoding utf-8; set t [read $f]; close $f; return $t }
proc wfile {path text} { set f [open $path w]; fconfigure $f -encoding utf-8 -translation lf; puts -nonewline $f $text; close $f }
# run a command -> {exit-code output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc $out]
}
# the table rows of an unmet list
proc rows {text} {
    set r {}; set in 0
    foreach l [split $text \n] {
        if {[regexp {^\|[-|: ]+\|\s*$} $l]} { set in 1; continue }
        if {$in && [string match "|*" $l]} { lappend r $l; continue }
        set in 0
    }
    return $r
}

switch -- [lindex $argv 0] {
committed {
    lassign [run tclsh spec/judge.tcl -unmet $W/unmet.md -status $W/goals.md] rc out
    puts $out
    check "spec/judge.tcl regenerates the lists" [expr {$rc == 0}]
    if {$rc == 0} {
        foreach p {reports/unmet.md reports/goals.md} {
            set new [rfile $W/[file tail $p]]
            lassign [run git ls-files --error-unmatch -- $p] trc
            check "$p is tracked" [expr {$trc == 0}]
            # the committed bytes, through a file (exec would decode them in the system encoding)
            set cf $W/committed.[file tail $p]
            lassign [run git show HEAD:$p > $cf] src
            check "$p committed (HEAD) equals the regenerated one" \
                [expr {$src == 0 && [rfile $cf] eq $new}] \
                [lindex [run diff -u [expr {$src == 0 ? $cf : "/dev/null"}] $W/[file tail $p]] 1]
            set work [expr {[file exists $p] ? [rfile $p] : ""}]
            check "$p in the working tree equals the regenerated one" [expr {$work eq $new}] \
                [lindex [run diff -u $p $W/[file tail $p]] 1]
        }
    }
}
release {
    set tags0 [lindex [run git for-each-ref refs/tags] 1]
    set C $W/clone
    lassign [run git clone -q --no-hardlinks $repo $C] rc out
    check "temporary clone" [expr {$rc == 0}] $out
    if {$rc != 0} { exit 1 }
    # the working tree's files over the clone (what the gate is asked about)
    foreach f [split [exec git ls-files -co --exclude-standard] \n] {
        if {$f eq "" || ![file isfile $f]} continue
        file mkdir [file dirname $C/$f]
        file copy -force $f $C/$f
    }
    foreach f [split [exec git ls-files -d] \n] { if {$f ne ""} { file delete -force $C/$f } }
    check "the clone is another repository" \
        [expr {[exec git -C $C rev-parse --absolute-git-dir] ne [exec git rev-parse --absolute-git-dir]}]

    # 1. the project's own goals and reports
    lassign [run make -C $C --no-print-directory release TAG=gate-release-own] rc out
    set own [rows [rfile $C/reports/unmet.md]]
    if {[llength $own]} {
        check "own list ([llength $own] rows): make release exits 1" [expr {$rc == 1 || $rc == 2}] "rc=$rc\n$out"
        check "own list: refusal printed" [string match "*REFUSED*" $out] $out
        set missing {}
        foreach r $own { if {[string first $r $out] < 0} { lappend missing $r } }
        check "own list: every row printed" [expr {![llength $missing]}] "not printed:\n[join $missing \n]"
        check "own list: no tag created" [expr {[exec git -C $C tag -l] eq ""}] [exec git -C $C tag -l]
    } else {
        puts "note: the project's list is empty: its refusal is not shown by case 1 (cases 2 and 3 plant rows)"
    }

    # 2. a planted goal whose figure is not measured; 3. one 1 % past its limit;
    # an item one piece of evidence short
    file mkdir $C/reports
    wfile $C/reports/planted.md "| cell | delay (ps) |\n|---|---|\n| x | 101.0 |\n"
    set planted [dict create \
        notmeasured {goal planted_nm {what "a figure no report holds" report reports/nosuch.md keys {cell x} column {delay (ps)} op <= limit 100}} \
        onepercent  {goal planted_past {what "a figure 1 % past its goal" report reports/planted.md keys {cell x} column {delay (ps)} unit ps op <= limit 100}} \
        unbuilt     {item planted_unbuilt {kind cell what "a cell of the brief with one piece of its evidence missing" evidence {{gate goals_judge_limits} {built sehold_nosuch}}}}]
    dict for {name goals} $planted {
        wfile $C/spec/goals.tcl "$goals\n"
        lassign [run make -C $C --no-print-directory release TAG=gate-release-$name] rc out
        set id [lindex $goals 1]
        check "planted $name: make release exits non-zero" [expr {$rc != 0}] "rc=$rc\n$out"
        check "planted $name: refusal printed with the row" \
            [expr {[string match "*REFUSED*" $out] && [regexp -line "^\\| $id \\|" $out]}] $out
        check "planted $name: no tag created" [expr {[exec git -C $C tag -l] eq ""}] [exec git -C $C tag -l]
    }
    # 4. no TAG
    lassign [run make -C $C --no-print-directory release] rc out
    check "no TAG: refused" [expr {$rc != 0 && [string match "*no tag given*" $out]}] $out
    check "no tag created in the clone" [expr {[exec git -C $C tag -l] eq ""}]
    # 5. every goal met (a planted figure exactly at its limit): refused while
    # the regenerated lists are not committed, then tagged once they are
    # (with an item built, and an option not built: an option does not hold a release)
    wfile $C/spec/goals.tcl "goal planted_met {what \"a figure exactly at its goal\" report reports/planted.md keys {cell x} column {delay (ps)} unit ps op <= limit 101}
item planted_built {kind fault what \"a gate line\" evidence {{gate goals_judge_limits}}}
item planted_option {kind cell option 1 what \"an option not built\" evidence {{built sehold_nosuch}}}\n"
    lassign [run make -C $C --no-print-directory release TAG=gate-release-met] rc out
    check "all met, lists not committed: refused" [expr {$rc != 0 && [string match "*REFUSED*" $out]}] $out
    check "all met, lists not committed: no tag" [expr {[exec git -C $C tag -l] eq ""}] [exec git -C $C tag -l]
    lassign [run git -C $C add -A] rc out
    lassign [run git -C $C -c user.name=sehold-gate -c user.email=gate@localhost commit -q -m "gate: every goal met"] rc out
    check "all met: committed in the clone" [expr {$rc == 0}] $out
    lassign [run make -C $C --no-print-directory release TAG=gate-release-met] rc out
    check "all met, lists committed: make release tags" \
        [expr {$rc == 0 && [exec git -C $C tag -l] eq "gate-release-met"}] "rc=$rc\n$out"
    check "this repository's tags unchanged" [expr {[lindex [run git for-each-ref refs/tags] 1] eq $tags0}]
}
default {
    puts stderr "usage: tclsh spec/gate.tcl committed|release"
    exit 2
}
}
if {$nfail == 0} { file delete -force $W }
puts "goals gate [lindex $argv 0]: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
