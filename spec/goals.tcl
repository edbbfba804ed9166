# spec/goals.tcl: the project's goals, one entry per figure.
#
# Read by spec/judge.tcl (`make unmet`), which finds each figure in the report
# named here, judges it and writes reports/unmet.md (every goal not met) and
# reports/goals.md (every goal, met or not). No measured value is written in
# this file: a goal names where its figure is measured, and a relative goal
# names the kit cell's figure in the same report that it is compared with.
#
#   goal ID {key value ...}
#
#   what     what the figure is (text)
#   report   the generated report the figure is measured in (repository path)
#   section  glob on the "#" heading the table sits under (default: any)
#   keys     {column glob ...}: the row, every named column matching its glob
#   column   the column holding the figure (its header text, exactly)
#   part     which " / "-separated value of the cell: 0, 1, ... or worse
#            (the largest); default: the whole cell
#   unit     the figure's unit (a unit word written in the cell must equal it)
#   op       <=, >= or is (the cell text, less a trailing "(...)" note,
#            matches the glob given as limit)
#   limit    an absolute goal, in the report's unit
#   factor, ref, refname
#            a relative goal: factor x the figure that ref locates; ref holds
#            only what differs from the figure's own locator (keys, column,
#            part, section); refname names the reference in the lists
#   verdict  glob of the report's own verdict line for this goal, if it has
#            one ("... meets the goal" / "... MISSES the goal"): the judge
#            stops with an error when that verdict disagrees with its own
#   note     shown beside the goal in the lists
#   kind     table (default) or mtbf (see the MTBF goals below)
#
# A figure the judge cannot find (report, table, column, row or value absent)
# makes its goal unmet, "not measured"; a row it finds but cannot parse is an
# error that names the report and the row.

# ---- Flip-flop goal of the flop issue, judged in reports/flops.md (tt 1.2 V 27 C)
goal ff_acff_clkq {
    what    "sehold_acff_x1 CLK->Q, worse of rise/fall, tt 1.2 V 27 C, FO4 load"
    report  reports/flops.md
    keys    {cell sehold_acff_x1}
    column  "CLK->Q rise / fall (ps)"
    part    worse
    unit    ps
    op      <=
    factor  1
    ref     {keys {cell sg13g2_dfrbp_1}}
    refname sg13g2_dfrbp_1
    verdict "- CLK->Q (worse of rise/fall):*"
}
goal ff_acff_clock_energy {
    what    "sehold_acff_x1 clock energy per edge, D held, cell + CLK pin, tt 1.2 V 27 C"
    report  reports/flops.md
    keys    {cell sehold_acff_x1}
    column  "clock energy per edge, D held: cell / + CLK pin (fJ)"
    part    1
    unit    fJ
    op      <=
    factor  1
    ref     {keys {cell sg13g2_dfrbp_1}}
    refname sg13g2_dfrbp_1
    verdict "- clock energy per edge, cell + CLK pin:*"
}
goal ff_acff_area {
    what    "sehold_acff_x1 area (LEF SIZE)"
    report  reports/flops.md
    keys    {cell sehold_acff_x1}
    column  "area (um2)"
    unit    um2
    op      <=
    factor  1
    ref     {keys {cell sg13g2_dfrbp_1}}
    refname sg13g2_dfrbp_1
    verdict "- area:*"
}

# ---- The X1 inverter against the kit's, reports/cells.md (tt 1.2 V 27 C)
goal inv_x1_area {
    what    "sehold_inv_x1 area (LEF SIZE)"
    report  reports/cells.md
    keys    {cell sehold_inv_x1}
    column  "area um2"
    unit    um2
    op      <=
    factor  1.5
    ref     {keys {cell sehold_inv_x1 "kit cell" sg13g2_inv_1} column "kit area um2"}
    refname sg13g2_inv_1
}
goal inv_x1_fo4 {
    what    "sehold_inv_x1 FO4 delay, mean of rise and fall, tt 1.2 V 27 C"
    report  reports/cells.md
    keys    {cell sehold_inv_x1}
    column  "tpd avg ps"
    unit    ps
    op      <=
    factor  1.05
    ref     {keys {cell sehold_inv_x1 "kit cell" sg13g2_inv_1} column "kit tpd avg ps"}
    refname sg13g2_inv_1
}

# ---- Synchronisers, reports/metastability.md: every corner/temperature the
# sweep is asked to measure (META_POINTS of mk/meta.mk, read from there, so
# that a point the report loses shows up as "not measured"); the
# synchronisers and their stage counts from the cell list (cells/cells.tcl:
# "sync WIDTH STYLE STAGES").
set ROOT [file normalize [file join [file dirname [info script]] ..]]
proc rfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }
if {![regexp -line {^META_POINTS\s*:=\s*(.*)$} [rfile $ROOT/mk/meta.mk] -> pts]} {
    error "spec/goals.tcl: no META_POINTS in mk/meta.mk"
}
set META_POINTS [lmap p $pts { split $p _ }]
namespace eval sehold {}
source $ROOT/cells/cells.tcl
set SYNCS {}; set SYNC2 {}
dict for {c spec} $sehold::CELLS {
    if {[lindex $spec 0] ne "sync"} continue
    lappend SYNCS $c
    if {[lindex $spec 3] == 2} { lappend SYNC2 $c }
}
proc tname {t} { string map {- m} $t }

# First-stage tau <= 0.5 x sg13g2_dfrbp_1's at the same corner and temperature,
# for each D direction.
foreach cell $SYNCS {
    foreach pt $META_POINTS {
        lassign $pt corner temp
        foreach dir {rise fall} part {0 1} {
            goal tau_${cell}_${corner}_[tname $temp]_$dir [list \
                what    "$cell first-stage tau, D $dir, $corner $temp C" \
                report  reports/metastability.md \
                keys    [list cell $cell corner "$corner *" "T (C)" $temp] \
                column  "tau rise / fall (ps)" \
                part    $part \
                unit    ps \
                op      <= \
                factor  0.5 \
                ref     [list keys [list cell sg13g2_dfrbp_1 corner "$corner *" "T (C)" $temp]] \
                refname "sg13g2_dfrbp_1 ($corner $temp C)"]
        }
    }
}

# Two-stage synchroniser MTBF >= 10 years at fc 200 MHz, fd 50 MHz, one clock
# period to resolve. kind mtbf: the report's own MTBF table when its heading
# states this fc and fd and its row has periods + 1 stages (the table rounds
# log10(MTBF / years) to a whole number: where that rounding could decide the
# goal, the judge decides on the report's formula instead); else computed
# from the cell's tau and T0 rows with the report's formula, whose line the
# lists cite. The table and the formula must agree (an error otherwise).
foreach cell $SYNC2 {
    foreach pt $META_POINTS {
        lassign $pt corner temp
        goal mtbf_${cell}_${corner}_[tname $temp] [list \
            kind    mtbf \
            what    "$cell MTBF, fc 200 MHz, fd 50 MHz, 1 clock period to resolve, $corner $temp C" \
            report  reports/metastability.md \
            cell    $cell \
            corner  $corner \
            temp    $temp \
            fc      200e6 \
            fd      50e6 \
            periods 1 \
            unit    years \
            op      >= \
            limit   10]
    }
}

# ---- Liberty: full `make lib` of all corners on 8 cores
goal lib_wall_time {
    what    "make -j8 lib, all corners, wall time on 8 cores (<= 45 min)"
    report  reports/liberty.md
    keys    {run "make -j8 lib*"}
    column  "wall time (s)"
    unit    s
    op      <=
    limit   2700
    note    "No report holds this time: `make lib` prints its wall time but reports/liberty.md does not record it (the README's table of measured times has a run shared with the metastability sweep, which is no measurement of make lib on 8 cores)."
}

# ---- The block, reports/block.md
goal block_drc {
    what    "block cdc_bank: kit DRC violations (run_drc.py --no_density)"
    report  reports/block.md
    keys    {item "kit DRC*"}
    column  value
    unit    violations
    op      <=
    limit   0
}
goal block_lvs {
    what    "block cdc_bank: kit LVS (deep) matches"
    report  reports/block.md
    keys    {item "kit LVS*"}
    column  value
    op      is
    limit   "match: yes*"
}
goal block_route {
    what    "block cdc_bank: detailed-route violations"
    report  reports/block.md
    keys    {item "detailed-route violations"}
    column  value
    op      <=
    limit   0
}
goal block_setup_slack {
    what    "block cdc_bank: worst setup slack (OpenSTA, extracted SPEF)"
    report  reports/block.md
    keys    {item "worst setup slack"}
    column  value
    unit    ns
    op      >=
    limit   0
}
goal block_hold_slack {
    what    "block cdc_bank: worst hold slack (OpenSTA, extracted SPEF)"
    report  reports/block.md
    keys    {item "worst hold slack"}
    column  value
    unit    ns
    op      >=
    limit   0
}
goal block_rail_check {
    what    "block cdc_bank: rail check"
    report  reports/block.md
    keys    {item "rail check"}
    column  value
    op      is
    limit   "pass*"
}

# ---- Independent re-simulation of every Liberty corner, reports/xcheck.md
# (the corners written to views/lib: LIB_CORNERS of char/common.tcl)
if {![regexp {variable LIB_CORNERS \{([^\}]*)\}} [rfile $ROOT/char/common.tcl] -> LIB_CORNERS]} {
    error "spec/goals.tcl: no LIB_CORNERS in char/common.tcl"
}
foreach lib $LIB_CORNERS {
    goal xcheck_$lib [list \
        what   "xcheck of views/lib/sehold_$lib.lib: entries that FAIL" \
        report reports/xcheck.md \
        keys   [list Liberty sehold_$lib.lib] \
        column FAIL \
        op     <= \
        limit  0]
}

# ---- Mutation tests, reports/mutation.md
# (every line of tests/gate.d/mutation.list)
set MUTATIONS {}
foreach l [split [rfile $ROOT/tests/gate.d/mutation.list] \n] {
    if {[regexp {^(mut\w+)\|} $l -> t]} { lappend MUTATIONS $t }
}
foreach t $MUTATIONS {
    goal mutation_$t [list \
        what   "mutation test $t (make mutation-report)" \
        report reports/mutation.md \
        keys   [list test $t] \
        column result \
        op     is \
        limit  PASS]
}
