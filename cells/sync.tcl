# Synchronisers (issue 3): N flip-flop stages of one style (acff or tgff) in
# one cell, chained inside it, one CLK pin, D in, Q out; no reset, no scan.
# See docs/flops.md (circuits, placement and the first stage's widths).
#
# Stage s (1..N) is the flop's own placement (the style's rows,
# cells/ff_styles.tcl) shifted right by (s-1) x cols contact columns, its
# nets renamed NET<s>. A stage before the last has no output inverter: the
# next stage's input inverter reads its slave node (the style's slave, S<s>)
# directly (S = Q of a flop), so nothing but wire lies between the stages.
# The first stage's device chains may be widened (sizing), see
# sehold::sync_sizing. Everything else a stage needs (pins, keep-outs,
# clock column, routing order, the Metal3 clock join) is the style's.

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

proc sehold::sync {name nsites style nstages} {
    variable SITE_W
    set st [ff_style $name synchroniser $style]
    if {![string is integer -strict $nstages] || $nstages < 2} { fail "$name: stages '$nstages' must be an integer >= 2" }
    set sizing [sync_first_widths $name $style $st]
    set qx [ff_q_x $st [expr {($nstages-1) * [dict get $st cols]}]]
    set need [expr {int(ceil(($qx + $SITE_W) / $SITE_W - 1e-9))}]
    if {$nsites < $need} { fail "$name: $nsites sites are too narrow for $nstages $style stages (need $need)" }
    ff_build $name $nsites [dict create x0 [dict get $st x0] rows [sync_rows $st $nstages $sizing] \
        pins [sync_pins $st $nstages $qx] keep [sync_keep $st $nstages $qx] \
        m3 [list [sync_clock_join $st $nstages]] regions [sync_regions $st $nstages $nsites $sizing]]
}

# The first stage's widths of the style (SYNC_FIRST), each naming a chain
# the style's rows have.
proc sehold::sync_first_widths {name style st} {
    set sizing [sync_sizing $style]
    foreach {r k ww} $sizing {
        if {$r ni {n p}} { fail "$name: first-stage sizing row '$r' must be n or p" }
        set hit 0
        foreach ch [dict get $st rows $r] { if {[lindex $ch 0] == $k} { set hit 1 } }
        if {!$hit} { fail "$name: first-stage sizing names no $r chain at column $k" }
    }
    return $sizing
}

# A net (or NET/PAD gate token) of the flop renamed for stage s; a pad on
# column K moves with the stage (off columns).
proc sehold::sync_rename {st tok s off} {
    lassign [split $tok /] net pad
    if {[regexp {^c(\d+)$} $pad -> k]} { set pad c[expr {$k + $off}] }
    if {$net in {VSS VDD Q}} {
        set n $net
    } elseif {$net eq "CLK"} {
        # a later stage's clock is routed inside its stage as a net of its
        # own and joined to CLK on Metal3
        set n [expr {$s == 1 ? "CLK" : "CLK_$s"}]
    } elseif {$net eq "D"} {
        set n [expr {$s == 1 ? "D" : "[dict get $st slave][expr {$s-1}]"}]
    } else {
        set n $net$s
    }
    return [expr {$pad eq "" ? $n : "$n/$pad"}]
}

# The chains of stage s: the style's, shifted and renamed; a stage before the
# last drops the chains that drive Q; the first takes the sizing widths.
proc sehold::sync_stage_rows {st s nstages sizing} {
    set off [expr {($s-1) * [dict get $st cols]}]
    set rows [dict create n {} p {}]
    foreach row {n p} {
        foreach ch [dict get $st rows $row] {
            lassign $ch k0 w seq
            if {$s < $nstages && [lsearch -glob $seq Q*] >= 0} continue
            if {$s == 1} {
                foreach {r k ww} $sizing { if {$r eq $row && $k == $k0} { set w $ww } }
            }
            set nseq {}
            foreach t $seq { lappend nseq [sync_rename $st $t $s $off] }
            dict lappend rows $row [list [expr {$k0 + $off}] $w $nseq]
        }
    }
    return $rows
}

# All stages' chains, row by row.
proc sehold::sync_rows {st nstages sizing} {
    set rows [dict create n {} p {}]
    for {set s 1} {$s <= $nstages} {incr s} {
        dict for {row chains} [sync_stage_rows $st $s $nstages $sizing] { dict lappend rows $row {*}$chains }
    }
    return $rows
}

# x of stage s's clock column.
proc sehold::sync_clock_x {st s} {
    variable F_PITCH
    set off [expr {($s-1) * [dict get $st cols]}]
    return [expr {[dict get $st x0] + ($off + [dict get $st clkcol]) * $F_PITCH}]
}

# Pins: CLK on the first stage's clock column; a later stage's clock column
# carries an unlabelled strap of the CLK pin's shape, and the previous
# stage's slave node arrives on a strap where a flop has its D pin (joining
# the input inverter's two gate pads); then D, and Q at x qx.
proc sehold::sync_pins {st nstages qx} {
    variable F_PITCH
    set pins [list [ff_pin $st CLK]]
    for {set s 2} {$s <= $nstages} {incr s} {
        set off [expr {($s-1) * [dict get $st cols]}]
        lappend pins [list CLK_$s [sync_clock_x $st $s] {*}[dict get $st pins CLK y] strap]
        lappend pins [list [dict get $st slave][expr {$s-1}] [expr {[dict get $st pins D x] + $off * $F_PITCH}] \
                          {*}[dict get $st pins D y] strap]
    }
    lappend pins [ff_pin $st D] [ff_pin $st Q $qx]
}

# Metal2 keep-outs: a later stage's clock strap has the CLK pin's; then D,
# CLK, and Q at x qx.
proc sehold::sync_keep {st nstages qx} {
    set keep {}
    for {set s 2} {$s <= $nstages} {incr s} { lappend keep [ff_keep $st CLK [sync_clock_x $st $s]] }
    lappend keep [ff_keep $st D] [ff_keep $st CLK] [ff_keep $st Q $qx]
}

# The stages' clock columns joined on Metal3 (the style's m3): CLK and each
# later stage's CLK_s.
proc sehold::sync_clock_join {st nstages} {
    set nets {}; set xs {}
    for {set s 1} {$s <= $nstages} {incr s} {
        lappend nets [expr {$s == 1 ? "CLK" : "CLK_$s"}]
        lappend xs [sync_clock_x $st $s]
    }
    return [dict merge [dict get $st m3] [dict create nets $nets xs $xs]]
}

# Each stage is routed inside its own x range (the boundary runs just right
# of the strip where the next stage's input arrives), one stage after the
# other, its own nets (those no earlier stage has) in the flop's routing
# order.
proc sehold::sync_regions {st nstages nsites sizing} {
    variable F_PITCH; variable SITE_W
    set dx [dict get $st pins D x]; set cols [dict get $st cols]
    set seen {}; set regions {}
    for {set s 1} {$s <= $nstages} {incr s} {
        set xa [expr {$s == 1 ? 0 : $dx + ($s-1) * $cols * $F_PITCH + 0.15}]
        set xb [expr {$s == $nstages ? $nsites * $SITE_W : $dx + $s * $cols * $F_PITCH + 0.15}]
        set own {}
        foreach n [sync_nets [sync_stage_rows $st $s $nstages $sizing]] {
            if {$n ni $seen} { lappend own $n; lappend seen $n }
        }
        lappend regions [list $xa $xb [sync_route_order $st $s $own]]
    }
    return $regions
}

# Stage s's own nets in the flop's routing order (renamed), then any other.
proc sehold::sync_route_order {st s own} {
    set nets {}
    foreach n [dict get $st order] {
        set rn [sync_rename $st $n $s 0]
        if {$rn in $own} { lappend nets $rn }
    }
    foreach n $own { if {$n ni $nets} { lappend nets $n } }
    return $nets
}

# The nets of some chains but the rails, in order of appearance (row n first).
proc sehold::sync_nets {rows} {
    set nets {}
    foreach row {n p} {
        foreach ch [dict get $rows $row] {
            foreach t [lindex $ch 2] {
                set n [lindex [split $t /] 0]
                if {$n ni {VSS VDD} && $n ni $nets} { lappend nets $n }
            }
        }
    }
    return $nets
}
