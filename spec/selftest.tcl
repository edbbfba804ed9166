#!/usr/bin/env tclsh
# spec/selftest.tcl: the judge's own limits, on a goals file and reports made
# here at test time (gate line goals_judge_limits).
#
#   - a figure exactly at its goal is met, 1 % past it on the wrong side is
#     not, for <= and >=, absolute and relative (same row, other column; other
#     row), for a " / " part and the worse part, and for the MTBF goal
#     computed from tau/T0 with the report's formula; an MTBF read from the
#     report's table whose whole-number log10 equals the goal's is decided on
#     the formula (10^0.7 years: not met, 10^1.3 years: met);
#   - a figure missing from its report (row, column, report, empty cell,
#     reference) is listed as "not measured", never dropped;
#   - an unparseable row, a unit mismatch, a wrong cell count, two matching
#     rows, an MTBF table that disagrees with the report's own formula and a
#     report verdict that disagrees with the judge each stop the judge with
#     exit 2 and a message naming the report and row, writing nothing.
# Prints one line per case and "N passed, N failed"; exit 1 on a failure.
set repo [file normalize [file join [file dirname [info script]] ..]]
set base [expr {[info exists env(GATE_DIR)] ? $env(GATE_DIR) : [file join $repo build goals]}]
set W [file normalize [file join $base selftest.[pid]]]
file delete -force $W
file mkdir $W
set JUDGE [file join $repo spec judge.tcl]
set YEAR 3.15576e7

source [file join $repo spec testlib.tcl]

# run the judge on GOALS (text) with the fixture folder as root
# -> {rc output status-dict unmet-text}
proc judge_run {tag goals} {
    global W JUDGE
    set d [file join $W $tag]
    file mkdir $d
    wfile $d/goals.tcl $goals
    file delete -force $d/unmet.md $d/goals.md
    set rc [catch {exec tclsh $JUDGE -goals $d/goals.tcl -root $W -unmet $d/unmet.md -status $d/goals.md 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    set st {}
    set un ""
    if {[file exists $d/goals.md]} {
        foreach l [split [rfile $d/goals.md] \n] {
            if {[regexp {^\| (met|NOT MET|not measured) \| (\S+) \|} $l -> s id]} { dict set st $id $s }
        }
    }
    if {[file exists $d/unmet.md]} { set un [rfile $d/unmet.md] }
    return [list $rc $out $st $un [file exists $d/unmet.md] [file exists $d/goals.md]]
}

# ---- the fixture reports
wfile $W/fix.md {# Fixture report

## Table A

| cell | delay (ps) | slack ns | area um2 | kit area um2 | tau rise / fall (ps) | result |
|---|---|---|---|---|---|---|
| le_at | 100.0 | 5.000 ns | 15.0 | 10.0 | 50.0 / 40.0 | PASS |
| le_past | 101.0 | 4.950 ns | 15.15 | 10.0 | 40.0 / 50.5 | FAIL (2 of 9) |
| ge_past | 99.0 | - | 15.0 | 10.0 | 40.0 / 30.0 | PASS |
| noise | 115 | - | 115 | 100 | 40.0 / 30.0 | PASS |
| noise_past | 116.15 | - | 116.15 | 100 | 40.0 / 30.0 | PASS |
| ref | 200.0 | 10.0 ns | 30.0 | - | 100.0 / 80.0 | PASS |

## Table B

| item | value |
|---|---|
| violations | 0 violations |
}
wfile $W/bad.md {# Reports that cannot be parsed

| cell | delay (ps) | area um2 |
|---|---|---|
| text | abc | 1.0 |
| short | 1.0 |
| twice | 1.0 | 2.0 |
| twice | 1.0 | 2.0 |
| unit | 3.0 ns | 2.0 |

- verdict A: 1 against 2: MISSES the goal (x <= y).
}

# goal helpers (the judge's goal syntax)
proc tg {id args} { return "goal $id [list [dict merge {report fix.md column {delay (ps)} unit ps} $args]]\n" }

set G ""
# absolute <=: at the goal / 1 % past it
append G [tg abs_le_at      what a keys {cell le_at}   op <= limit 100]
append G [tg abs_le_past    what a keys {cell le_past} op <= limit 100]
# absolute >=: at the goal / 1 % below it (a unit word in the cell)
append G [tg abs_ge_at      what a keys {cell le_at}   column {slack ns} unit ns op >= limit 5]
append G [tg abs_ge_past    what a keys {cell le_past} column {slack ns} unit ns op >= limit 5]
# relative <=, same row, another column: 1.5 x kit area
append G [tg rel_le_at      what a keys {cell le_at}   column {area um2} unit um2 op <= factor 1.5 ref {column {kit area um2}} refname kit]
append G [tg rel_le_past    what a keys {cell le_past} column {area um2} unit um2 op <= factor 1.5 ref {column {kit area um2}} refname kit]
# relative, another row: 0.5 x ref's delay (<=) and 0.5 x ref's delay (>=)
append G [tg relrow_le_at   what a keys {cell le_at}   op <= factor 0.5 ref {keys {cell ref}} refname ref]
append G [tg relrow_le_past what a keys {cell le_past} op <= factor 0.5 ref {keys {cell ref}} refname ref]
append G [tg relrow_ge_at   what a keys {cell le_at}   op >= factor 0.5 ref {keys {cell ref}} refname ref]
append G [tg relrow_ge_past what a keys {cell ge_past} op >= factor 0.5 ref {keys {cell ref}} refname ref]
# factor x reference not exact in binary: 1.15 x 100 = 114.99999999999999
append G [tg noise_at       what a keys {cell noise}      column {area um2} unit um2 op <= factor 1.15 ref {column {kit area um2}} refname kit]
append G [tg noise_past     what a keys {cell noise_past} column {area um2} unit um2 op <= factor 1.15 ref {column {kit area um2}} refname kit]
# a " / " part: 0.5 x ref's part (tau fall 40.0 <= 0.5 x 80.0; 50.5 past it)
append G [tg part_at        what a keys {cell le_at}   column {tau rise / fall (ps)} part 1 op <= factor 0.5 ref {keys {cell ref}} refname ref]
append G [tg part_past      what a keys {cell le_past} column {tau rise / fall (ps)} part 1 op <= factor 0.5 ref {keys {cell ref}} refname ref]
# the worse part: max(50.0, 40.0) <= 50 ; max(40.0, 50.5) <= 50
append G [tg worse_at       what a keys {cell le_at}   column {tau rise / fall (ps)} part worse op <= limit 50]
append G [tg worse_past     what a keys {cell le_past} column {tau rise / fall (ps)} part worse op <= limit 50]
# is: a glob on the text, less a trailing (...) note
append G [tg is_met         what a keys {cell le_at}   column result unit {} op is limit PASS]
append G [tg is_unmet       what a keys {cell le_past} column result unit {} op is limit PASS]
append G [tg is_table_b     what a keys {item violations} column value unit violations op <= limit 0]
# not measured: row, column, report, empty cell, reference row, reference cell
append G [tg nm_row         what a keys {cell nosuch}  op <= limit 100]
append G [tg nm_column      what a keys {cell le_at}   column {nosuch (ps)} op <= limit 100]
append G [tg nm_report      what a report nosuch.md keys {cell le_at} op <= limit 100]
append G [tg nm_empty       what a keys {cell noise}   column {slack ns} unit ns op >= limit 0]
append G [tg nm_ref_row     what a keys {cell le_at}   op <= factor 1 ref {keys {cell nosuch}} refname nosuch]
append G [tg nm_ref_empty   what a keys {cell ref}     column {area um2} unit um2 op <= factor 1 ref {column {kit area um2}} refname kit]

set expect {
    abs_le_at met abs_le_past {NOT MET} abs_ge_at met abs_ge_past {NOT MET}
    rel_le_at met rel_le_past {NOT MET} relrow_le_at met relrow_le_past {NOT MET}
    relrow_ge_at met relrow_ge_past {NOT MET} noise_at met noise_past {NOT MET}
    part_at met part_past {NOT MET}
    worse_at met worse_past {NOT MET} is_met met is_unmet {NOT MET} is_table_b met
    nm_row {not measured} nm_column {not measured} nm_report {not measured}
    nm_empty {not measured} nm_ref_row {not measured} nm_ref_empty {not measured}
}

# ---- MTBF: a metastability-like report with tau / T0 rows, the formula line,
# and an MTBF table for another fc (so the judge computes from tau/T0); T0 set
# so that MTBF = 10 years exactly (at) and 10 / 1.01 years (1 % short)
set fc 200e6; set fd 50e6; set tr [expr {1 / $fc}]
set tau 100e-12
proc t0for {years} {
    global tr tau fc fd YEAR
    # MTBF = exp(tr/tau) / (T0 fc fd) with equal directions
    return [format %.15e [expr {exp($tr / $tau) / ($fc * $fd * $years * $YEAR)}]]
}
set t0at [t0for 10.0]
set t0past [t0for [expr {10.0 / 1.01}]]
# the table's whole-number log10 is 1 (the goal's) for both: 10^0.7 and 10^1.3 years
set t0lo [t0for [expr {10 ** 0.7}]]
set t0hi [t0for [expr {10 ** 1.3}]]
set formula {**MTBF = 1 / (fc fd W(tr)), W(tr) = 1/2 (T0_rise exp(-tr/tau_rise) + T0_fall exp(-tr/tau_fall))**}
proc metarep {path mtbfhead mtbfrows} {
    global t0at t0past t0lo t0hi formula
    wfile $path "# Metastability fixture

- Fit: ... $formula, which is ...

| cell | corner | T (C) | tau rise / fall (ps) | T0 rise / fall (s) |
|---|---|---|---|---|
| s_at | tt 1.2 V | 27 | 100.00 / 100.00 | $t0at / $t0at |
| s_past | tt 1.2 V | 27 | 100.00 / 100.00 | $t0past / $t0past |
| s_bound | tt 1.2 V | 27 | 100.00 / 100.00 | $t0at (one side) / $t0at |
| s_tab | tt 1.2 V | 27 | 100.00 / 100.00 | 1.0e-20 / 1.0e-20 |
| s_amb_lo | tt 1.2 V | 27 | 100.00 / 100.00 | $t0lo / $t0lo |
| s_amb_hi | tt 1.2 V | 27 | 100.00 / 100.00 | $t0hi / $t0hi |

## MTBF example: $mtbfhead

log10(MTBF / years), with tr = (N - 1) clock periods to resolve for an N-stage synchroniser.

| synchroniser | stages | tt 27 C |
|---|---|---|
$mtbfrows"
}
# s_tab: tau 100 ps, T0 1e-20 s: log10(MTBF/years) = (50/ln10 - log10(1e-20 * 1e16)) - log10(YEAR) = 21.71 + 4 - 7.499 = 18.2
metarep $W/meta.md {fc = 100.0 MHz, fd = 50.0 MHz} "| s_at | 2 | 1 |\n| s_tab | 2 | 18 |"
metarep $W/meta2.md {fc = 200.0 MHz, fd = 50.0 MHz} "| s_tab | 2 | 18 |\n| s_at | 2 | 9 |\n| s_amb_lo | 2 | 1 |\n| s_amb_hi | 2 | 1 |"
proc mg {id cell {rep meta.md}} {
    return "goal $id [list [list kind mtbf what m report $rep cell $cell corner tt temp 27 fc 200e6 fd 50e6 periods 1 unit years op >= limit 10]]\n"
}
append G [mg mtbf_at s_at] [mg mtbf_past s_past] [mg mtbf_bound s_bound] [mg mtbf_table s_tab meta2.md] [mg nm_mtbf nosuch]
append G [mg mtbf_amb_lo s_amb_lo meta2.md] [mg mtbf_amb_hi s_amb_hi meta2.md]
lappend expect mtbf_amb_lo {NOT MET} mtbf_amb_hi met
lappend expect mtbf_at met mtbf_past {NOT MET} mtbf_bound {NOT MET} mtbf_table met nm_mtbf {not measured}

# ---- the main run
lassign [judge_run main $G] rc out st un
check "main run exits 0" [expr {$rc == 0}] "rc=$rc: $out"
foreach {id want} $expect {
    set got [expr {[dict exists $st $id] ? [dict get $st $id] : "(absent)"}]
    check "$id: $want" [expr {$got eq $want}] "got '$got'"
    # reports/unmet.md: every goal not met (not measured included) has its row, no met goal has one
    set inlist [regexp -line "^\\| $id \\|" $un]
    check "$id [expr {$want eq "met" ? "absent from" : "listed in"}] unmet.md" [expr {$inlist == ($want ne "met")}]
}
check "every goal is in the status list" [expr {[dict size $st] == [llength $expect] / 2}] "[dict size $st] of [expr {[llength $expect] / 2}]"
foreach id {nm_row nm_column nm_report nm_empty nm_mtbf} {
    check "$id says 'not measured' in unmet.md" [regexp -line "^\\| $id \\|.*not measured" $un]
}
set gm [rfile $W/main/goals.md]
check "MTBF read from the report's table when its heading has this fc, fd" [regexp -line {^\| met \| mtbf_table \|.*report's table} $gm]
check "MTBF computed with the report's formula when the table is for another fc" [regexp -line {^\| met \| mtbf_at \|.*computed: meta.md line \d+: the MTBF table is for fc = 100.0 MHz} $gm]
check "MTBF formula line cited" [regexp -line {^MTBF rows use the report.s own formula \(meta.md line 3, meta2.md line 3\): MTBF = 1 / \(fc fd W\(tr\)\)} $gm]

# ---- errors: each stops the judge (exit 2), names the report and row, writes nothing
proc bg {id args} { return "goal $id [list [dict merge {what e report bad.md column {delay (ps)} unit ps op <= limit 1} $args]]\n" }
wfile $W/verdict.md "| cell | area um2 |\n|---|---|\n| v | 1.0 |\n\n- verdict A: 1 against 2: MISSES the goal (x <= y).\n"
set errors [list \
    unparseable   [bg e keys {cell text}] \
        {bad.md line 5 (row '| text | abc | 1.0 |'), column 'delay (ps)': 'abc' cannot be parsed as a number} \
    cellcount     [bg e keys {cell short}] \
        {bad.md line 6: row '| short | 1.0 |' cannot be parsed: 2 cells under a header of 3} \
    tworows       [bg e keys {cell twice}] \
        {bad.md lines 7, 8: 2 rows match cell twice} \
    unitmismatch  [bg e keys {cell unit}] \
        {bad.md line 9 (row '| unit | 3.0 ns | 2.0 |'), column 'delay (ps)': '3.0 ns' is in ns, the goal is in ps} \
    verdict       [bg e report verdict.md keys {cell v} column {area um2} unit um2 limit 2 verdict {- verdict A:*}] \
        {verdict.md line 5: the report's own verdict (unmet) disagrees with the judge's (met)} \
    mtbfdisagree  [mg e s_at meta2.md] \
        {meta2.md line 21: MTBF table value 9 (log10 years) disagrees with the report's formula (line 3) on its own tau/T0 row (line 7): 1.00} \
    unknownkey    [bg e keys {cell text} limit_ignored 0] \
        {goal e: unknown key 'limit_ignored'} \
    refnoname     "goal e [list {what e report bad.md keys {cell text} column {delay (ps)} op <= factor 1 ref {keys {cell x}}}]" \
        {goal e: relative goal without 'refname'} \
]
foreach {name goals want} $errors {
    lassign [judge_run err_$name $goals] rc out st un wu ws
    check "error $name: exit 2" [expr {$rc == 2}] "rc=$rc: $out"
    check "error $name: message names the report and row" [expr {[string first $want $out] >= 0}] "want '$want' in: $out"
    check "error $name: nothing written" [expr {!$wu && !$ws}]
}

puts "judge limits: $npass passed, $nfail failed"
if {$nfail == 0} { file delete -force $W } else { puts "fixtures kept in $W" }
exit [expr {$nfail ? 1 : 0}]
