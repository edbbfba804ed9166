#!/usr/bin/env tclsh
# spec/itemtest.tcl: the items of spec/goals.tcl judged on copies of the
# repository made here at test time (gate line goals_items_limits).
#
# Each case copies what the judge reads (the spec, the cell list, the views,
# the CDL, the datasheets, the gate lists, the block design, the reports and
# the make files) into its own folder, changes one thing, and runs
# spec/judge.tcl on the copy with the copy's own spec:
#   - the plain copy is judged exactly as the repository (every status equal);
#   - claims without evidence stay unmet: a 'status built' key in an item is
#     refused (exit 2, naming the key, nothing written); an unbuilt cell put
#     into the build list alone, its gate lines present but commented out, a
#     datasheet alone: each leaves the item NOT BUILT, naming what is missing;
#   - a copy of the evidence makes the judge call an item built: a throw-away
#     cell (sehold_gatecell, a renamed copy of sehold_tgff_x1) declared in the
#     spec copy, with its CDL, LEF macro, every Liberty file, Verilog model,
#     datasheet, gate lines and block instance; and, for items of the brief
#     still to come, a double-height SITE, a spacing report made by a make
#     target, the planted-fault and CI gate lines;
#   - just past: the same evidence with one piece short (each kind of piece,
#     and each way a piece can fall short) leaves its item NOT BUILT and names
#     that piece, while the item beside it stays built.
# Prints one line per check and "N passed, N failed"; exit 1 on a failure.
set repo [file normalize [file join [file dirname [info script]] ..]]
set base [expr {[info exists env(GATE_DIR)] ? $env(GATE_DIR) : [file join $repo build goals]}]
set W [file normalize [file join $base itemtest.[pid]]]
file delete -force $W
file mkdir $W

source [file join $repo spec testlib.tcl]
# replace the one occurrence of OLD in FILE by NEW; a missing anchor is a failure of the test itself
proc edit {file old new} {
    set t [rfile $file]
    set i [string first $old $t]
    if {$i < 0 || [string first $old $t [expr {$i + 1}]] >= 0} { error "itemtest: anchor not found once in $file: $old" }
    wfile $file [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
}
# the same, for the first OLD after MARKER
proc edit_after {file marker old new} {
    set t [rfile $file]
    set m [string first $marker $t]
    set i [expr {$m < 0 ? -1 : [string first $old $t $m]}]
    if {$i < 0} { error "itemtest: anchor not found in $file after $marker: $old" }
    wfile $file [string replace $t $i [expr {$i + [string length $old] - 1}] $new]
}
proc append_file {file text} { wfile $file "[rfile $file]$text" }

# ---- the base copy: what the judge reads
set B $W/base
foreach p {spec cells tcl/manifest.tcl tcl/corners.tcl tcl/lef.tcl cdl views docs/datasheets reports mk tests/gate.d tests/cases/block block/flow.tcl Makefile char/common.tcl} {
    file mkdir [file dirname $B/$p]
    file copy $repo/$p $B/$p
}

proc judge {dir} {
    # -> {rc output status-dict reason-dict}
    set rc [catch {exec tclsh $dir/spec/judge.tcl -goals $dir/spec/goals.tcl -root $dir \
        -unmet $dir/out.unmet.md -status $dir/out.goals.md 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    set st {}; set why {}
    if {[file exists $dir/out.goals.md]} {
        foreach l [split [rfile $dir/out.goals.md] \n] {
            if {[regexp {^\| (met|NOT MET|not measured|built|NOT BUILT|option, not built) \| (\S+) \|} $l -> s id]} {
                dict set st $id $s
                dict set why $id $l
            }
        }
    }
    return [list $rc $out $st $why]
}
proc case {name} {
    global B W
    set d $W/$name
    file delete -force $d
    file copy $B $d
    return $d
}

# ---- the throw-away cell's evidence, a renamed copy of sehold_tgff_x1 in every view
set TC sehold_gatecell
set REF sehold_tgff_x1
# the brace-matched group that starts at index I of T
proc group {t i} {
    set n 0
    for {set k [string first "\{" $t $i]} {$k < [string length $t]} {incr k} {
        switch -- [string index $t $k] "\{" { incr n } "\}" { if {[incr n -1] == 0} { return [string range $t $i $k] } }
    }
    error "itemtest: unbalanced group"
}
# declare CELL in the copy's manifest as a copy of REF's declaration
proc declare_cell {d cell} {
    global REF
    set t [rfile $d/cells/cells.tcl]
    if {![regexp -line "^sehold::cell $REF .*\$" $t line]} { error "itemtest: no declaration of $REF in cells/cells.tcl" }
    wfile $d/cells/cells.tcl "$t\n[string map [list $REF $cell] [string trimright $line { \\}]]\n"
}
proc plant_cell {d {skip {}}} {
    global TC REF
    set map [list $REF $TC]
    # the spec copy declares it among the brief's cells still to come
    edit $d/spec/goals.tcl "foreach {c k st h opt what} \[list \\\n" \
        "foreach {c k st h opt what} \[list \\\n    $TC flop 1 \$H1 0 \"throw-away cell of spec/itemtest.tcl\" \\\n"
    if {"built" ni $skip} {
        declare_cell $d $TC
    }
    if {"cdl" ni $skip} { wfile $d/cdl/$TC.cdl [string map $map [rfile $d/cdl/$REF.cdl]] }
    if {"lef" ni $skip} {
        set t [rfile $d/views/lef/sehold.lef]
        regexp -indices "\nMACRO $REF\n.*?\nEND $REF\n" $t m
        edit $d/views/lef/sehold.lef "\nEND LIBRARY" "[string map $map [string range $t {*}$m]]\nEND LIBRARY"
    }
    if {"liberty" ni $skip} {
        foreach f [glob $d/views/lib/*.lib] {
            set t [rfile $f]
            set g [group $t [string first "cell ($REF)" $t]]
            set e [string last "\}" $t]
            wfile $f "[string range $t 0 $e-1]  [string map $map $g]\n[string range $t $e end]"
        }
    }
    if {"verilog" ni $skip} {
        set t [rfile $d/views/verilog/sehold.v]
        regexp -indices "\nmodule $REF .*?\nendmodule\n" $t m
        append_file $d/views/verilog/sehold.v [string map $map [string range $t {*}$m]]
        # its numbers, as make verilog-delays writes them
        set g [rfile $d/views/verilog/sehold_specify.vh]
        set defs [join [regexp -all -inline -line "^`define ${REF}_.*\$" $g] \n]
        edit $d/views/verilog/sehold_specify.vh "\n`endif" "\n[string map $map $defs]\n`endif"
    }
    if {"datasheet" ni $skip} { wfile $d/docs/datasheets/$TC.md [string map $map [rfile $d/docs/datasheets/$REF.md]] }
    if {"gate" ni $skip} {
        set L ""
        foreach n [list lvs_klayout_$TC lvs_netgen_$TC ff_func_tt_$TC ff_func_ss_$TC] { append L "$n|true $TC\n" }
        wfile $d/tests/gate.d/zz_gatecell.list $L
    }
    if {"block" ni $skip} { append_file $d/tests/cases/block/cdc_bank.v "  $TC u_gatecell (.D(a), .CLK(b), .Q(c));\n" }
}
# evidence of items of the brief still to come (double-height SITE, spacing report, faults, CI)
proc plant_brief {d {skip {}}} {
    if {"site" ni $skip} {
        edit $d/views/lef/sehold_tech.lef "\nEND LIBRARY" "\nSITE sehold_dh_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 10.080 ;\nEND sehold_dh_site\n\nEND LIBRARY"
    }
    if {"report" ni $skip} {
        set r "# Critical-pair spacing\n\nGenerated by `make spacing`; do not edit.\n\n| cell | pair | edge distance (um) | Eq. 4 rate (relative) |\n|---|---|---|---|\n"
        foreach c {sehold_diceacff_x1 sehold_sync2_diceacff} {
            append r "| $c | N1/N3 | 2.10 | [expr {"rowval" in $skip && $c eq "sehold_sync2_diceacff" ? "-" : "1.0"}] |\n"
        }
        if {"generated" in $skip} { set r [string map {"Generated by `make spacing`" "Written by hand"} $r] }
        wfile $d/reports/spacing.md $r
        if {"target" ni $skip} { wfile $d/mk/spacing.mk "spacing:\n\ttclsh tcl/spacing.tcl\n" }
    }
    set L ""
    foreach c {sehold_diceacff_x1 sehold_sync2_diceacff} {
        set flag [expr {"expectfail" in $skip ? "" : " --expect-fail"}]
        append L "spacing_planted_below_rule_$c|true $c$flag\n"
    }
    append L "lib_committed_equals_regenerated|true\n"
    wfile $d/tests/gate.d/zz_brief.list $L
}

# the status and line of an item in a judged copy
proc st {res id} { expr {[dict exists [lindex $res 2] $id] ? [dict get [lindex $res 2] $id] : "(absent)"} }
proc why {res id} { expr {[dict exists [lindex $res 3] $id] ? [dict get [lindex $res 3] $id] : ""} }

# ---- 1. the plain copy is judged as the repository is
set d [case plain]
set r [judge $d]
check "plain copy: judge exits 0" [expr {[lindex $r 0] == 0}] [lindex $r 1]
set mine [lindex [judge [case plain_again]] 2]
set real {}
foreach l [split [rfile $repo/reports/goals.md] \n] {
    if {[regexp {^\| (met|NOT MET|not measured|built|NOT BUILT|option, not built) \| (\S+) \|} $l -> s id]} { dict set real $id $s }
}
check "plain copy: every status equals reports/goals.md ([dict size $real] goals and items)" \
    [expr {[dict size $real] > 0 && [lsort -stride 2 $real] eq [lsort -stride 2 [lindex $r 2]]}]
check "plain copy: judged twice alike" [expr {$mine eq [lindex $r 2]}]
foreach id {cell_sehold_rsync2_tgff template_double_height report_spacing fault_spacing_below_rule ci_liberty_current} {
    check "plain copy: $id NOT BUILT" [expr {[st $r $id] eq "NOT BUILT"}] [st $r $id]
}
check "plain copy: the Release 1 cell sehold_tgff_x1 built" [expr {[st $r cell_$REF] eq "built" && [st $r views_$REF] eq "built"}]

# ---- 2. the full copy of the evidence: built
set d [case full]
plant_cell $d
plant_brief $d
set r [judge $d]
check "full evidence: judge exits 0" [expr {[lindex $r 0] == 0}] [lindex $r 1]
foreach id [list cell_$TC views_$TC template_double_height report_spacing fault_spacing_below_rule ci_liberty_current] {
    check "full evidence: $id built" [expr {[st $r $id] eq "built"}] "[st $r $id]: [why $r $id]"
}

# ---- 3. claims without evidence stay unmet
set d [case claim_status]
edit $d/spec/goals.tcl "item template_double_height \[list kind template" "item template_double_height \[list status built kind template"
set r [judge $d]
check "claim by a status key: refused (exit 2)" [expr {[lindex $r 0] == 2}] "rc=[lindex $r 0]"
check "claim by a status key: the error names the key" [string match "*item template_double_height: unknown key 'status'*" [lindex $r 1]] [lindex $r 1]
check "claim by a status key: nothing written" [expr {![file exists $d/out.unmet.md] && ![file exists $d/out.goals.md]}]

set d [case claim_buildlist]
declare_cell $d sehold_rsync2_tgff
set r [judge $d]
check "claim by the build list alone: cell_sehold_rsync2_tgff NOT BUILT" [expr {[st $r cell_sehold_rsync2_tgff] eq "NOT BUILT"}] [st $r cell_sehold_rsync2_tgff]
check "claim by the build list alone: 1 of 8 pieces found, the LEF named missing" \
    [string match "*1 of 8 pieces of evidence found*views/lef/sehold.lef has no MACRO sehold_rsync2_tgff*" [why $r cell_sehold_rsync2_tgff]] [why $r cell_sehold_rsync2_tgff]

set d [case claim_commented]
set L ""
foreach n {lvs_klayout lvs_netgen ff_func_tt ff_func_ss} { append L "# ${n}_sehold_rsync2_tgff|true sehold_rsync2_tgff\n" }
wfile $d/tests/gate.d/zz_claim.list $L
set r [judge $d]
check "claim by commented-out gate lines: NOT BUILT, named commented out" \
    [expr {[st $r cell_sehold_rsync2_tgff] eq "NOT BUILT" && [string match "*gate line lvs_klayout_sehold_rsync2_tgff is commented out*" [why $r cell_sehold_rsync2_tgff]]}] [why $r cell_sehold_rsync2_tgff]

set d [case claim_datasheet]
wfile $d/docs/datasheets/sehold_rsync2_tgff.md [string map [list $REF sehold_rsync2_tgff] [rfile $d/docs/datasheets/$REF.md]]
set r [judge $d]
check "claim by a datasheet alone: views_sehold_rsync2_tgff NOT BUILT with 1 of 3 found" \
    [expr {[st $r views_sehold_rsync2_tgff] eq "NOT BUILT" && [string match "*1 of 3 pieces*" [why $r views_sehold_rsync2_tgff]]}] [why $r views_sehold_rsync2_tgff]

# ---- 4. just past: one piece short, each kind and each way
# {case-name {skip-for-plant_cell} {edit-script} item reason-glob other-item}
proc short {name skip script item glob other} {
    global TC
    set d [case short_$name]
    plant_cell $d $skip
    plant_brief $d
    if {$script ne ""} { uplevel #0 [list set d $d]; uplevel #0 $script }
    set r [judge $d]
    check "one short ($name): $item NOT BUILT, naming it" \
        [expr {[st $r $item] eq "NOT BUILT" && [string match $glob [why $r $item]]}] "[st $r $item]: [why $r $item]"
    check "one short ($name): $other still built" [expr {[st $r $other] eq "built"}] "[st $r $other]: [why $r $other]"
}
set C cell_$TC; set V views_$TC
short built     built     "" $C "*cells/cells.tcl does not declare $TC*" $V
short cdl_none  cdl       "" $C "*cdl/$TC.cdl (the hand schematic) does not exist*" $V
short cdl_pin   {}        {edit $d/cdl/$TC.cdl "$TC D CLK Q VDD VSS" "$TC D CLK VDD VSS"} $C "*cdl/$TC.cdl: .SUBCKT $TC has pins D CLK VDD VSS*" $V
short lef_none  lef       "" $C "*views/lef/sehold.lef has no MACRO $TC*" $V
short lef_pin   {}        {edit_after $d/views/lef/sehold.lef "MACRO $TC\n" "  PIN D\n" "  PIN DX\n"} $C "*MACRO $TC has pins*DX*" $V
short lef_site  {}        {edit $d/spec/goals.tcl "$TC flop 1 \$H1 0" "$TC flop 1 \$H2 0"} $C "*MACRO $TC is on SITE sehold_site, 5.040 um high, the item needs 10.08 um*" template_double_height
short lib_none  liberty   "" $V "*views/lib/sehold_CORNER.lib of every corner (7) has no cell $TC*" $C
short lib_corner {}       {set f [lindex [lsort [glob $d/views/lib/*.lib]] 0]; wfile $f [string map [list "cell ($TC)" "cell (${TC}_x)"] [rfile $f]]} $V "*views/lib/sehold_{ff_1p32V_m40C}.lib has no cell $TC*" $C
short lib_arc   {}        {foreach f [glob $d/views/lib/*.lib] { set t [rfile $f]; set i [string first "cell ($TC)" $t]; wfile $f "[string range $t 0 $i-1][string map {hold_rising hold_falling} [string range $t $i end]]" }} $V "*has no hold arc in cell $TC*" $C
short vlog_none verilog   "" $V "*views/verilog/*.v has no module $TC*" $C
short vlog_spec {}        {set t [rfile $d/views/verilog/sehold.v]; set i [string last "module $TC " $t]; wfile $d/views/verilog/sehold.v "[string range $t 0 $i-1][string map {specify specifx} [string range $t $i end]]"} $V "*module $TC has no specify block*" $C
short vlog_num  {}        {edit $d/views/verilog/sehold_specify.vh "`define ${TC}_CLK_Q " "`define ${TC}_CLK_QX "} $V "*the specify block of module $TC names `${TC}_CLK_Q, defined neither in views/verilog/sehold.v nor in a file it includes*" $C
short ds_none   datasheet "" $V "*docs/datasheets/$TC.md does not exist*" $C
short ds_head   {}        {edit $d/docs/datasheets/$TC.md "# $TC\n" "# ${TC}_x\n"} $V "*does not start with '# $TC'*" $C
short gate_none {}        {edit $d/tests/gate.d/zz_gatecell.list "lvs_netgen_$TC|" "lvs_netgen_${TC}x|"} $C "*no gate line lvs_netgen_$TC in tests/gate.d/\*.list*" $V
short gate_cmd  {}        {edit $d/tests/gate.d/zz_gatecell.list "ff_func_ss_$TC|true $TC" "ff_func_ss_$TC|true ${TC}x"} $C "*gate line ff_func_ss_$TC (tests/gate.d/zz_gatecell.list:4) does not match*" $V
short gate_off  {}        {edit $d/tests/gate.d/zz_gatecell.list "ff_func_tt_$TC|" "# ff_func_tt_$TC|"} $C "*gate line ff_func_tt_$TC is commented out*" $V
short block     block     "" $C "*the gate's block (tests/cases/block/\*.v, block/flow.tcl, reports/block.md) does not use $TC*" $V
# ... and the double-height macro just inside: declared double height, on the 10.08 um SITE
set d [case dh_inside]
plant_cell $d
plant_brief $d
edit $d/spec/goals.tcl "$TC flop 1 \$H1 0" "$TC flop 1 \$H2 0"
edit_after $d/views/lef/sehold.lef "MACRO $TC\n" "  SITE sehold_site ;" "  SITE sehold_dh_site ;"
edit_after $d/views/lef/sehold.lef "MACRO $TC\n" " BY 5.040 ;" " BY 10.080 ;"
set r [judge $d]
check "double height just inside: cell_$TC on the 10.08 um SITE built" [expr {[st $r cell_$TC] eq "built"}] "[st $r cell_$TC]: [why $r cell_$TC]"
short dh_size   {}        {edit $d/spec/goals.tcl "$TC flop 1 \$H1 0" "$TC flop 1 \$H2 0"; edit_after $d/views/lef/sehold.lef "MACRO $TC\n" "  SITE sehold_site ;" "  SITE sehold_dh_site ;"} $C "*MACRO $TC SIZE is not 10.08 um high*" $V
short site      {}        {edit $d/views/lef/sehold_tech.lef "SIZE 0.480 BY 10.080" "SIZE 0.480 BY 10.040"} template_double_height "*has no SITE 10.08 um high*" report_spacing
short rep_gen   {}        {plant_brief $d generated} report_spacing "*reports/spacing.md does not say within its first 10 lines that it is generated by `make spacing`*" template_double_height
short rep_target {}       {file delete $d/mk/spacing.mk} report_spacing "*no make target 'spacing' in Makefile or mk/\*.mk*" template_double_height
short rep_row   {}        {plant_brief $d rowval} report_spacing "*reports/spacing.md lacks 1 of 2 rows with a figure in 'pair', 'edge distance (um)', 'Eq. 4 rate (relative)': cell sehold_sync2_diceacff*" template_double_height
short fault_flag {}       {plant_brief $d expectfail} fault_spacing_below_rule "*does not match*--expect-fail*" report_spacing

puts "items: $npass passed, $nfail failed"
if {$nfail == 0} { file delete -force $W } else { puts "copies kept in $W" }
exit [expr {$nfail ? 1 : 0}]
