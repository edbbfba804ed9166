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
# synchronisers and their stage counts from the cell manifest (cells/cells.tcl,
# tcl/manifest.tcl).
set ROOT [file normalize [file join [file dirname [info script]] ..]]
proc rfile {path} { set f [open $path]; set t [read $f]; close $f; return $t }
if {![regexp -line {^META_POINTS\s*:=\s*(.*)$} [rfile $ROOT/mk/meta.mk] -> pts]} {
    error "spec/goals.tcl: no META_POINTS in mk/meta.mk"
}
set META_POINTS [lmap p $pts { split $p _ }]
# the corners written to views/lib (LIB_CORNERS of tcl/corners.tcl)
source $ROOT/tcl/corners.tcl
set LIB_CORNERS $corners::LIB_CORNERS
source $ROOT/tcl/manifest.tcl
set SYNCS [manifest::cells -kind sync]
set SYNC2 [lmap c $SYNCS { expr {[manifest::get $c stages] == 2 ? $c : [continue]} }]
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
# (the corners written to views/lib: LIB_CORNERS of tcl/corners.tcl)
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

# =============================================================================
# ---- Items of the brief: every cell, view, report, planted fault and CI check
# the brief asks for, each with the evidence that proves it built (the item
# syntax and the evidence types: spec/evidence.tcl). An item is built when every
# piece of its evidence holds in the files a user would look at; nothing else
# (no status word, no note) can make it so. An unbuilt item is a row of
# reports/unmet.md naming the evidence missing; an option (the brief's
# "Options") is listed apart and does not hold a release.
#
#   item ID {kind K what TEXT evidence {{TYPE ARG ...} ...} ?option 1? ?note TEXT?}
#   kind: cell view meta report fault ci template

# The template heights the brief sets: SITE 0.48 x 5.04 um; hardened cells
# double-height on a SITE of their own.
set H1 5.04
set H2 10.08
# The temperatures of per-temperature reports: those the metastability sweep
# runs at tt (META_POINTS of mk/meta.mk: the users' -40 C to 150 C)
set TEMPS [lmap pt $META_POINTS { expr {[lindex $pt 0] eq "tt" ? [lindex $pt 1] : [continue]} }]

# What a cell of each kind must show: its pins (the manifest's pins of the
# kind, cells/cells.tcl KINDS, named by the brief and its issues), the Liberty
# content that makes it that kind of cell (regexps on its cell group), and
# whether its Verilog model carries a specify block. Fill and tap cells are
# judged alike (phys).
set TT {timing_type\s*:\s*"?}
set KIND [dict create \
    comb    [dict create specify 1 lib [list "timing arc from A" {related_pin\s*:\s*"A"}]] \
    tie     [dict create specify 0 lib [list "constant function on Y" {function\s*:\s*"[01]"}]] \
    phys    [dict create specify 0 lib {}] \
    flop    [dict create specify 1 lib [list "ff group" {\mff\s*\(} \
                "setup arc" ${TT}setup_rising "hold arc" ${TT}hold_rising "CLK->Q arc" ${TT}rising_edge]] \
    sync    [dict create specify 1 lib [list \
                "setup arc" ${TT}setup_rising "hold arc" ${TT}hold_rising "CLK->Q arc" ${TT}rising_edge]] \
    rsync   [dict create specify 1 lib [list "RESET_B->Q clear arc" ${TT}clear \
                "recovery of RESET_B" ${TT}recovery_rising "removal of RESET_B" ${TT}removal_rising \
                "minimum pulse width" ${TT}min_pulse_width "CLK->Q arc" ${TT}rising_edge]] \
    rfilter [dict create specify 1 lib [list \
                "arc from RESET_B_IN" {related_pin\s*:\s*"RESET_B_IN"}]] \
]
set PHYS {fill phys tap phys}
dict for {k v} $sehold::KINDS {
    set pins {}
    foreach {n dir role} [concat [dict get $v pins] $sehold::SUPPLIES] { lappend pins $n }
    dict set KIND [expr {[dict exists $PHYS $k] ? [dict get $PHYS $k] : $k}] pins $pins
}

# The brief's cells. First those still to come, named as the brief and their
# issues ask for them: this declaration is the requirement, and it stays the
# one judged once cells/cells.tcl builds the cell (its kind, stages and height
# are what the cell must show). Then every other cell cells/cells.tcl builds
# (Release 1), of its declared kind, stages and height.
set BRIEF {}
set DECLARED {}
foreach {c k st h opt what} [list \
    sehold_rsync2_tgff    rsync   2 $H1 0 "reset synchroniser, TGFF stages: asynchronous assert, release on the second CLK edge (Release 2, issue 18)" \
    sehold_rsync2_acff    rsync   2 $H1 0 "reset synchroniser, ACFF stages with a clear that wins in both clock phases (Release 2, issue 18)" \
    sehold_rfilter        rfilter 0 $H1 0 "reset filter: a low pulse shorter than t_reject never reaches RESET_B_OUT (Release 2, issue 19)" \
    sehold_diceacff_x1    flop    1 $H2 0 "DICE-ACFF flip-flop, the first paper's, double height (Release 2, issue 27)" \
    sehold_sync2_diceacff sync    2 $H2 0 "DICE-ACFF two-stage synchroniser, double height (Release 2, issue 28)" \
    sehold_bcdmracff_x1   flop    1 $H2 1 "BCDMR-ACFF flip-flop, the first paper's Fig. 3 (an option of Release 3)" \
] {
    dict set DECLARED $c [dict create kind $k stages $st height $h option $opt what $what]
}
foreach c [manifest::cells] {
    if {[dict exists $DECLARED $c]} continue
    set b [lindex [manifest::get $c builder] 0]
    set k [manifest::get $c kind]
    if {[dict exists $PHYS $k]} { set k [dict get $PHYS $k] }
    if {![dict exists $KIND $k]} { error "spec/goals.tcl: kind '$k' of $c (cells/cells.tcl) has no requirement here (KIND), and $c is not declared among the brief's cells" }
    dict set BRIEF $c [dict create kind $k stages [manifest::get $c stages] \
        height [manifest::get $c height] option 0 what "$k cell of Release 1 (cells/cells.tcl builder $b)"]
}
set BRIEF [dict merge $BRIEF $DECLARED]
proc brief {args} {
    # brief ?-kinds K? ?-height H? ?-options 0|1?: the brief's cells that match
    global BRIEF
    set o [dict merge {-kinds * -height * -options 0} $args]
    set r {}
    dict for {c d} $BRIEF {
        if {[dict get $o -kinds] ne "*" && [dict get $d kind] ni [dict get $o -kinds]} continue
        if {[dict get $o -height] ne "*" && [dict get $d height] != [dict get $o -height]} continue
        if {[dict get $d option] && ![dict get $o -options]} continue
        lappend r $c
    }
    return $r
}
proc word {c} { return "\\m$c\\M" }

dict for {c d} $BRIEF {
    set k [dict get $KIND [dict get $d kind]]
    set pins [dict get $k pins]
    set opt [dict get $d option]
    # the cell: built by make, its hand schematic, its LEF on the right site,
    # both LVS flows and the extracted-netlist function at tt and ss, and used
    # in the gate's block
    item cell_$c [list kind cell option $opt what "$c: [dict get $d what]" evidence [list \
        [list built $c] [list cdl $c $pins] [list lef $c $pins [dict get $d height]] \
        [list gate lvs_klayout_$c [word $c]] [list gate lvs_netgen_$c [word $c]] \
        [list gate [list ff_func_tt_$c sim_tt_$c] [word $c]] [list gate [list ff_func_ss_$c sim_ss_$c] [word $c]] \
        [list block $c]]]
    # its views: Liberty at every corner of views/lib, Verilog (with specify), datasheet
    item views_$c [list kind view option $opt what "$c views: Liberty at every corner, Verilog model[expr {[dict get $k specify] ? " with specify" : ""}], datasheet" \
        evidence [list [list liberty $c $LIB_CORNERS [dict get $k lib]] [list verilog $c [dict get $k specify]] [list datasheet $c]]]
    # a synchroniser's (and a reset synchroniser's release) metastability rows at every point of the sweep
    if {[dict get $d kind] in {sync rsync}} {
        set rows [lmap pt $META_POINTS { list cell $c corner "[lindex $pt 0] *" "T (C)" [lindex $pt 1] }]
        item meta_$c [list kind meta option $opt what "$c metastability rows (tau, T0[expr {[dict get $d kind] eq "rsync" ? " of the RESET_B release" : ""}]) at every point of META_POINTS" \
            evidence [list [list rows reports/metastability.md {"tau rise / fall (ps)" "T0 rise / fall (s)"} $rows]]]
    }
}

# The double-height template: a SITE of its own, twice the single height
item template_double_height [list kind template what "double-height template for hardened cells: a SITE of its own, ground on both outer rails, one shared N-well (issue 27)" \
    evidence [list [list site $H2]]]

# Reports
set rows {}
foreach c [concat [brief -kinds flop] sg13g2_dfrbp_1] {
    foreach a {0 10 25 100} { lappend rows [list cell $c "alpha (%)" $a] }
}
item report_power [list kind report what "power versus data activity: eight flops on one clock buffer, alpha 0/10/25/100 % (the first paper's Fig. 11, 12; issue 30)" evidence [list \
    {report reports/power.md power} [list rows reports/power.md {"energy per cycle per flop (fJ)"} $rows]]]

set rows {}
foreach c [concat [brief -kinds {flop sync rsync}] sg13g2_dfrbp_1] {
    set st [expr {[dict exists $BRIEF $c] ? [dict get $BRIEF $c stages] : 1}]
    for {set s 1} {$s <= $st} {incr s} {
        foreach t $TEMPS { lappend rows [list cell $c stage $s corner "tt *" "T (C)" $t] }
    }
}
item report_qcrit [list kind report what "critical charge of every storage node of every flop and synchroniser stage, at every temperature (Release 3, issue 25)" evidence [list \
    {report reports/upset.md upset} [list rows reports/upset.md {node "Qcrit (fC)"} $rows]]]

set rows {}
foreach c [brief -height $H2] {
    for {set s 1} {$s <= [dict get $BRIEF $c stages]} {incr s} {
        foreach {corner t} {tt 27 ss -40 ss 150} { lappend rows [list cell $c stage $s corner "$corner *" "T (C)" $t] }
    }
}
item report_shmoo [list kind report what "DICE critical pairs and their shmoo maps, every stage of every hardened cell (the first paper's Fig. 8, 9; issue 28)" evidence [list \
    {report reports/upset.md upset} [list rows reports/upset.md {pair "min Q1 + Q2 (fC)"} $rows]]]

item report_spacing [list kind report what "critical-pair drain spacing measured by a Tcl tool, ranked by the first paper's Eq. 1, 2, 4 with its 65 nm constants as inputs (Release 3, issue 29)" evidence [list \
    {report reports/spacing.md spacing} [list rows reports/spacing.md {pair "edge distance (um)" "Eq. 4 rate (relative)"} [lmap c [brief -height $H2] {list cell $c}]]]]

item report_block_mixed [list kind report what "sehold cells placed and routed in one core beside the kit's cells: kit DRC and LVS of the merged GDS (issue 15)" evidence [list \
    {report reports/block_mixed.md report-block-mixed} \
    {rows reports/block_mixed.md value {{item {kit DRC*}} {item {kit LVS*}}}}]]

set ev {}
foreach c [brief -height $H2] { lappend ev [list gate spacing_rule_$c [word $c]] }
item rule_spacing [list kind template what "a critical-pair spacing rule of our own, met by every hardened cell and enforced in the gate (Release 3, issue 29)" evidence $ev]

# Planted faults CI must catch: a gate line that plants the fault and requires
# the check to fail on it
item fault_ring_gap [list kind fault what "a broken guard ring: the ring check must fail on a copy with a gap" evidence [list \
    {gate mut6_ring_gap} {rows reports/mutation.md result {{test mut6_ring_gap}} value PASS}]]
set ev [list {gate mut7_sync_d_clk_swapped} {rows reports/mutation.md result {{test mut7_sync_d_clk_swapped}} value PASS}]
foreach c $SYNC2 { lappend ev [list gate ff_planted_swap_$c "[word $c].*--expect-fail"] }
item fault_sync2_dclk_swap [list kind fault what "D and CLK swapped on every sync2: the function check must fail on the copy" evidence $ev]
set ev {}
foreach c [brief -height $H2] {
    lappend ev [list gate dice_xcut_lvs_klayout_$c "[word $c].*--expect-mismatch"] [list gate dice_xcut_lvs_netgen_$c "[word $c].*--expect-mismatch"] \
        [list gate dice_xcut_upset_$c "[word $c].*--expect-fail"]
}
item fault_dice_xcut [list kind fault what "a DICE cross-coupling net cut: both LVS flows and the single-node immunity check must fail, every hardened cell (issue 28)" evidence $ev]
set ev {}
foreach c [brief -height $H2] { lappend ev [list gate spacing_planted_below_rule_$c "[word $c].*--expect-fail"] }
item fault_spacing_below_rule [list kind fault what "a critical pair moved below our spacing rule: the spacing check must fail on the copy (issue 29)" evidence $ev]

# CI
item ci_liberty_current [list kind ci what "CI proves the committed Liberty equals the regenerated one (the brief asks it of every landing; issue 16)" evidence [list \
    {gate lib_committed_equals_regenerated}]]

# Options of Release 3
set ev {}
foreach c [brief -kinds sync] { lappend ev [list liberty $c $LIB_CORNERS {"MTBF user attribute" {\mmtbf}}] }
item option_liberty_mtbf [list kind view option 1 what "MTBF tables in the Liberty, every synchroniser, every corner (an option of Release 3)" evidence $ev]
