# Synchronisers (issue 3): N flip-flop stages of one style (acff or tgff) in
# one cell, chained inside it, one CLK pin, D in, Q out; no reset, no scan.
# See docs/flops.md (circuits, placement and the first stage's widths).
#
# Stage s (1..N) is the flop's own placement (cells/ff.tcl: acff_rows,
# tgff_rows) shifted right by (s-1) x 18 contact columns, its nets
# renamed NET<s>. A stage before the last has no output inverter: the next
# stage's input inverter reads its slave node S<s> directly (S = Q of a
# flop), so nothing but wire lies between the stages. The first stage's
# device chains may be widened (sizing), see sehold::sync_sizing.

namespace eval sehold {
    # per style: row procedure, routing order of the flop's nets, columns per
    # stage, clock column, CLK pin (x y0 y1) and its Metal2 keep-out (a later
    # stage's clock strap and keep-out are the same), the Metal3 join (height,
    # Metal2 landing's y range and width: the ACFF puts it into the clock
    # column's bottom keep-out, where the flop leaves Metal2 free, 0.42 wide
    # so that it holds M2.d 0.144 um2 while staying 0.355 from the rail edge
    # (power-grid via stacks, docs/template.md); the Metal3 bar is part of
    # the CLK pin), Q column of the last stage
    variable SYNC_STYLE [dict create \
        acff {rows acff_rows order {DB DBB M MB N1 N2 S SB CLK D Q} cols 18 clkcol 8  clk {4.80 0.42 4.59} clkkeep {4.70 -0.10 4.90 0.71} strap {0.42 4.59} m3 {0.565 0.36 0.71 0.42} qcol 19} \
        tgff {rows tgff_rows order {CB CP DB M MB S SB XN XP YN YP CLK D Q} cols 18 clkcol 10 clk {5.76 1.375 3.245} clkkeep {5.66 1.20 5.86 3.42} strap {1.375 3.245} m3 {2.06 1.81 2.31} qcol 19} \
    ]
}

# First-stage chain widths: dict style -> {row k0 width ...}; the widths
# replace those of the flop's chains that start at column k0 of that row.
# Chosen by measuring tau on the extracted sync2 cell (docs/flops.md,
# "First-stage widths").
namespace eval sehold {
    variable SYNC_FIRST [dict create \
        acff {n 12 0.74 p 4 0.80 p 9 0.80} \
        tgff {n 0 0.44 p 0 0.80} \
    ]
}
proc sehold::sync_sizing {style} {
    variable SYNC_FIRST
    if {[info exists SYNC_FIRST] && [dict exists $SYNC_FIRST $style]} { return [dict get $SYNC_FIRST $style] }
    return {}
}

proc sehold::sync_rename {tok s last off} {
    lassign [split $tok /] net pad
    # a pad on column K moves with the stage
    if {[regexp {^c(\d+)$} $pad -> k]} { set pad c[expr {$k + $off}] }
    if {$net in {VSS VDD}} {
        set n $net
    } elseif {$net eq "CLK"} {
        # a later stage's clock is routed inside its stage as a net of its
        # own and joined to CLK on Metal3
        set n [expr {$s == 1 ? "CLK" : "CLK_$s"}]
    } elseif {$net eq "D"} {
        set n [expr {$s == 1 ? "D" : "S[expr {$s-1}]"}]
    } elseif {$net eq "Q"} {
        set n Q
    } else {
        set n $net$s
    }
    return [expr {$pad eq "" ? $n : "$n/$pad"}]
}

proc sehold::sync {name nsites style nstages} {
    variable SYNC_STYLE; variable F_PITCH
    if {![dict exists $SYNC_STYLE $style]} { fail "$name: synchroniser style '$style' must be acff or tgff" }
    if {![string is integer -strict $nstages] || $nstages < 2} { fail "$name: stages '$nstages' must be an integer >= 2" }
    set st [dict get $SYNC_STYLE $style]
    set x0 0.72
    set rows [dict create n {} p {}]
    set order {}
    set pins {}
    set m3nets {}; set m3xs {}
    set snets [dict create]
    set skeep {}
    set sizing [sync_sizing $style]
    foreach {row k0 w} $sizing {
        if {$row ni {n p}} { fail "$name: first-stage sizing row '$row' must be n or p" }
    }
    for {set s 1} {$s <= $nstages} {incr s} {
        set last [expr {$s == $nstages}]
        set off [expr {($s-1) * [dict get $st cols]}]
        set base [[dict get $st rows]]
        foreach row {n p} {
            foreach ch [dict get $base $row] {
                lassign $ch k0 w seq
                if {!$last && [lsearch -glob $seq Q*] >= 0} continue
                if {$s == 1} {
                    foreach {r k ww} $sizing { if {$r eq $row && $k == $k0} { set w $ww } }
                }
                set nseq {}
                foreach t $seq { lappend nseq [sync_rename $t $s $last $off] }
                dict lappend rows $row [list [expr {$k0 + $off}] $w $nseq]
                foreach t $nseq {
                    set n [lindex [split $t /] 0]
                    if {$n ni {VSS VDD} && $n ni $order} { lappend order $n; dict lappend snets $s $n }
                }
            }
        }
        set cx [expr {$x0 + ($off + [dict get $st clkcol]) * $F_PITCH}]
        lappend m3nets [expr {$s == 1 ? "CLK" : "CLK_$s"}]; lappend m3xs $cx
        if {$s == 1} {
            lassign [dict get $st clk] px py0 py1
            lappend pins [list CLK $px $py0 $py1 input]
        } else {
            lassign [dict get $st strap] py0 py1
            lappend pins [list CLK_$s $cx $py0 $py1 strap]
            lassign [dict get $st clkkeep] ka kb kc kd
            set dx [expr {$cx - [lindex [dict get $st clk] 0]}]
            lappend skeep [list [expr {$ka+$dx}] $kb [expr {$kc+$dx}] $kd]
            # the previous stage's slave node on the strip where a flop has
            # its D pin (joining the input inverter's two gate pads)
            lappend pins [list S[expr {$s-1}] [expr {0.48 + $off * $F_PITCH}] 1.375 3.245 strap]
        }
    }
    # the sizing must name chains that exist
    foreach {r k ww} $sizing {
        set hit 0
        foreach ch [dict get [[dict get $st rows]] $r] { if {[lindex $ch 0] == $k} { set hit 1 } }
        if {!$hit} { fail "$name: first-stage sizing names no $r chain at column $k" }
    }
    # Q pin: the 0.48 um grid line nearest the last stage's Q column
    set qx [expr {$x0 + (($nstages-1) * [dict get $st cols] + [dict get $st qcol]) * $F_PITCH}]
    set qp [expr {ceil($qx / 0.48) * 0.48}]
    lappend pins [list D 0.48 1.375 3.245 input] [list Q $qp 1.91 2.71 output]
    set keep [concat $skeep [list {0.38 -0.10 0.58 5.14} [dict get $st clkkeep] \
                  [list [expr {$qp-0.10}] -0.10 [expr {$qp+0.10}] 5.14]]]
    set need [expr {int(ceil(($qp + 0.48) / 0.48 - 1e-9))}]
    if {$nsites < $need} { fail "$name: $nsites sites are too narrow for $nstages $style stages (need $need)" }
    # each stage is routed inside its own x range (the boundary runs just
    # right of the strip where the next stage's input arrives), one stage
    # after the other; the stages' clock columns are joined on Metal3 at a
    # channel routing level
    set regions {}
    for {set s 1} {$s <= $nstages} {incr s} {
        set xa [expr {$s == 1 ? 0 : 0.48 + ($s-1) * [dict get $st cols] * $F_PITCH + 0.15}]
        set xb [expr {$s == $nstages ? $nsites * 0.48 : 0.48 + $s * [dict get $st cols] * $F_PITCH + 0.15}]
        # the flop's own routing order, renamed
        set nets {}
        foreach n [dict get $st order] {
            set rn [sync_rename $n $s [expr {$s == $nstages}] 0]
            if {$rn in [dict get $snets $s] || $rn eq "CLK_$s"} { lappend nets $rn }
        }
        foreach n [dict get $snets $s] { if {$n ni $nets} { lappend nets $n } }
        lappend regions [list $xa $xb $nets]
    }
    ff_build $name $nsites $x0 $rows $pins $keep $order [list [concat [list $m3nets $m3xs] [dict get $st m3]]] $regions
}
