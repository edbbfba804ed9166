# The sehold cell manifest: every cell is declared here once, and every list,
# Make variable, bench, characteriser branch, report and gate line asks this
# declaration (through tcl/manifest.tcl; Python through its JSON export,
# scripts/manifest.py). No other file decides from a cell's name what it is.
# Adding a cell: docs/adding-a-cell.md.
#
#   cell NAME key value ...       a sehold cell, built by `make` in this order
#   kitcell NAME key value ...    a kit cell read as a reference (never copied)
#
# Keys (a kind's defaults, in KINDS below, fill in what a cell leaves out):
#   kind      comb tie fill tap flop sync, and Release 2's rsync (reset
#             synchroniser) and rfilter (reset filter), not built yet
#   builder   the layout builder and its arguments (cells/*.tcl):
#             {inv SITES NF WN WP} {buf SITES NF1 WN1 WP1 NF2 WN2 WP2}
#             {tie SITES hi|lo WN WP} {fill SITES} {tap SITES}
#             {acff SITES} {tgff SITES} {sync SITES STYLE STAGES}
#   pins      signal pins in port order, {NAME DIRECTION ROLE ...}; direction
#             input | output, role data | clock | reset | output; the supplies
#             VDD and VSS (inout, role supply) follow every cell's signal pins
#   function  {OUTPUT EXPRESSION ...} in Liberty syntax ({} for a synchroniser:
#             no single-flop function)
#   ff        the Liberty ff group {IQ IQN next_state D clocked_on CLK}, or {}
#   latency   clock edges from D to Q (0 for a cell without a clock)
#   stages    flip-flop stages in the cell (0 without a clock)
#   style     flip-flop style of the stages: acff | tgff | {}
#             (style, stages and latency of a built flop or synchroniser are
#             read from its builder's arguments, never declared twice)
#   reset     {PIN low|high} of an asynchronous reset, or {} (benches hold it
#             inactive)
#   unused    output pins the benches leave open (a kit flop's Q_N)
#   drive     drive strength (X1 = 1): the gate's FO4 load is 4 x drive
#   kit       the kit's counterpart in reports/liberty.md and reports/cells.md,
#             {} for none; kitpins {IN OUT} its pins in cells.md ("-" none)
#   benches   the benches and gate lines that apply:
#             lvs        KLayout and netgen LVS (tests/gate.d/cells.list)
#             sim        sim/ exhaustive logic / tie / supply-current check
#             func       bench/ff/func.tcl against the Verilog model, tt and ss
#             keeper     stage-1 keeper cut must fail (cdl *.KEEPER lines)
#             swap       D and CLK swapped in the netlist must fail
#             cells      reports/cells.md beside its kit cell
#             flops      reports/flops.md (bench/ff)
#             meta       reports/metastability.md (bench/meta)
#             lib        the Liberty (char/)
#             cal        characteriser calibration on kit cells
#             block      placed in the gate's block (tests/cases/block)
#   site      the LEF SITE; height its height (um)
# Device widths in um. X1 matches the kit's inv_1 drive (Wn 0.74, Wp 1.12);
# larger drives fold the same finger (nf > 1). See docs/cells.md.
namespace eval sehold {
    variable MANIFEST [dict create]
    variable KIT_CELLS [dict create]
    variable SUPPLIES {VDD inout supply VSS inout supply}
    variable KINDS [dict create \
        comb {pins {A input data Y output output} latency 0 stages 0 benches {lvs sim cells lib}} \
        tie  {pins {Y output output} latency 0 stages 0 drive 1 benches {lvs sim cells lib}} \
        fill {pins {} latency 0 stages 0 benches {lvs sim cells lib}} \
        tap  {pins {} latency 0 stages 0 benches {lvs sim cells lib}} \
        flop {pins {D input data CLK input clock Q output output} latency 1 stages 1
              ff {IQ IQN next_state D clocked_on CLK} function {Q IQ} drive 1
              benches {lvs func keeper flops meta lib block}} \
        sync {pins {D input data CLK input clock Q output output} ff {} function {} latency 2 stages 2 drive 1
              benches {lvs func keeper flops meta lib block}} \
        rsync {pins {CLK input clock RESET_B input reset Q output output} latency 2 stages 2 drive 1
              reset {RESET_B low} benches {lvs func flops meta lib block}} \
        rfilter {pins {RESET_B_IN input reset RESET_B_OUT output output} latency 0 stages 0 drive 1
              benches {lvs lib block}} \
    ]
    variable DEFAULTS {builder {} function {} ff {} style {} reset {} unused {} drive {}
                       kit {} kitpins {- -} site sehold_site height 5.04}
}

proc sehold::declare {table name args} {
    variable KINDS; variable DEFAULTS; variable MANIFEST; variable KIT_CELLS
    if {[llength $args] % 2} { error "cells/cells.tcl: $name: odd key/value list" }
    if {![dict exists $args kind]} { error "cells/cells.tcl: $name: no kind" }
    set kind [dict get $args kind]
    if {![dict exists $KINDS $kind]} {
        error "cells/cells.tcl: $name: unknown kind '$kind' (known: [join [dict keys $KINDS] {, }])"
    }
    if {[dict exists $MANIFEST $name] || [dict exists $KIT_CELLS $name]} {
        error "cells/cells.tcl: $name declared twice"
    }
    set rec [dict merge $DEFAULTS [dict get $KINDS $kind] $args]
    # a flop's style and a synchroniser's style and stages are its builder's
    # arguments ({acff SITES}, {sync SITES STYLE STAGES}): read from there
    set b [dict get $rec builder]
    if {$b ne {} && $kind in {flop sync}} {
        foreach k {style stages latency} {
            if {[dict exists $args $k]} { error "cells/cells.tcl: $name: $k comes from the builder {$b}, do not declare it" }
        }
        if {$kind eq "flop"} { dict set rec style [lindex $b 0] }
        if {$kind eq "sync"} {
            dict set rec style [lindex $b 2]
            dict set rec stages [lindex $b 3]
            dict set rec latency [lindex $b 3]
        }
    }
    dict set $table $name $rec
}
proc sehold::cell {name args} { declare MANIFEST $name {*}$args }
proc sehold::kitcell {name args} { declare KIT_CELLS $name {*}$args }

# ---- Release 1 -----------------------------------------------------------
sehold::cell sehold_inv_x1  kind comb builder {inv  4 1 0.74 1.12} function {Y !A} drive 1 kit sg13g2_inv_1 kitpins {A Y}
sehold::cell sehold_inv_x2  kind comb builder {inv  5 2 0.74 1.12} function {Y !A} drive 2 kit sg13g2_inv_2 kitpins {A Y}
sehold::cell sehold_inv_x4  kind comb builder {inv  7 4 0.74 1.12} function {Y !A} drive 4 kit sg13g2_inv_4 kitpins {A Y}
sehold::cell sehold_buf_x2  kind comb builder {buf  7 1 0.50 0.74 2 0.74 1.12} function {Y A} drive 2 kit sg13g2_buf_2 kitpins {A X}
sehold::cell sehold_buf_x8  kind comb builder {buf 15 2 0.74 1.12 8 0.74 1.12} function {Y A} drive 8 kit sg13g2_buf_8 kitpins {A X}
sehold::cell sehold_tiehi   kind tie  builder {tie  4 hi 0.50 0.66} function {Y 1} kit sg13g2_tiehi kitpins {- L_HI}
sehold::cell sehold_tielo   kind tie  builder {tie  4 lo 0.50 0.66} function {Y 0} kit sg13g2_tielo kitpins {- L_LO}
sehold::cell sehold_fill_1  kind fill builder {fill 1} kit sg13g2_fill_1
sehold::cell sehold_fill_2  kind fill builder {fill 2} kit sg13g2_fill_2
sehold::cell sehold_fill_4  kind fill builder {fill 4} kit sg13g2_fill_4
sehold::cell sehold_tap     kind tap  builder {tap  2}
sehold::cell sehold_acff_x1 kind flop builder {acff 23} kit sg13g2_dfrbpq_1 \
    benches {lvs func swap keeper flops meta lib block}
sehold::cell sehold_tgff_x1 kind flop builder {tgff 23} kit sg13g2_dfrbpq_1 \
    benches {lvs func swap keeper flops meta lib block}
sehold::cell sehold_sync2_acff kind sync builder {sync 42 acff 2} kit sg13g2_dfrbpq_1 \
    benches {lvs func swap keeper flops meta lib block}
sehold::cell sehold_sync3_acff kind sync builder {sync 61 acff 3} kit sg13g2_dfrbpq_1
sehold::cell sehold_sync2_tgff kind sync builder {sync 42 tgff 2} kit sg13g2_dfrbpq_1 \
    benches {lvs func swap keeper flops meta lib block}
sehold::cell sehold_sync3_tgff kind sync builder {sync 61 tgff 3} kit sg13g2_dfrbpq_1

# ---- Kit cells the benches measure beside ours (read from the kit, never copied)
sehold::kitcell sg13g2_inv_1  kind comb function {Y !A} drive 1 benches {cal}
sehold::kitcell sg13g2_dfrbp_1 kind flop pins {D input data CLK input clock RESET_B input reset Q output output Q_N output output} \
    reset {RESET_B low} unused {Q_N} benches {cal flops meta}
sehold::kitcell sg13g2_dfrbpq_1 kind flop pins {D input data CLK input clock RESET_B input reset Q output output} \
    reset {RESET_B low} benches {flops}
