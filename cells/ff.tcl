# Flip-flop and synchroniser cells (issue 3): ACFF and TGFF, and sync2/sync3
# chains of them. See docs/flops.md for the circuits, the placements and the
# widths. The styles (device rows, pins, keep-outs, routing order, clock
# column, ...) are data: cells/ff_styles.tcl.
#
# A cell is described by its device rows. Each row is a list of chains; a
# chain is a run of transistors sharing diffusion, all of one width:
#     {k0 w {net gate net gate net ...}}
# k0 is the index of the chain's first contact column (x = X0 + 0.51*k), the
# list alternates column nets and gates. A gate is NET/PAD where PAD places
# its poly contact:
#     bar   on the row's gate bar, right above (NMOS) / below (PMOS) the gate
#     l, r  on the gate bar at the column left / right of the gate (a rail
#           column or an unconnected chain end), joined by a poly bar
#     cK    on the gate bar over contact column K, joined by a poly bar
#     band  below the NMOS diffusion / above the PMOS diffusion (narrow
#           devices only: the band pad needs room under/over the diffusion)
# Internal wiring is not drawn by hand: every net is routed by tcl/route.tcl
# on Metal1 and Metal2 between the device contact strips, the gate pads and
# the pins, and painted from the router's solution.
#
# sehold::ff_build lays a cell out in stages, each a procedure below:
#   ff_place_chains   the devices; their contact columns and gates recorded
#   ff_gate_pads      poly from every gate to its contact pad
#   ff_check_poly     poly of different nets 0.18 um apart (Gat.b)
#   ff_column_strips  contact strips (rail columns to their rail)
#   ff_rails_and_pins the rails and the pin strips
#   ff_m3_joins       via stacks joined by a Metal3 bar (a synchroniser's clock)
#   ff_keepouts       Metal2 keep-outs along the pins' access paths
#   ff_check_metal1   fixed Metal1 of different nets apart
#   ff_route          tcl/route.tcl, region by region; bridges; M1.e
#   ff_paint          the routed wires
# Every stage takes and returns the build state, a dict: the cell spec (see
# ff_build), name, W (cell width), fixed (the router's fixed shapes, {net
# layer x0 y0 x1 y1} nm), polys ({net x0 y0 x1 y1} um, for the poly check),
# gates ({row net pad gx c w alo ahi}) and cols (row,k -> {net ylo yhi}, the
# contact strip of column k).

source [file join [file dirname [file normalize [info script]]] .. tcl route.tcl]

namespace eval sehold {
    # routing levels (nm): below-N band, N row, N bar, channel x2, P bar, P row, above-P band
    variable FF_LEVELS {565 1045 1550 2060 2565 3070 3620 4445}
    # what every style of FF_STYLES (cells/ff_styles.tcl) declares
    variable FF_STYLE_KEYS {rows x0 order pins clkcol slave cols m3}
}

proc sehold::nm {v} { return [expr {int(round($v * 1000.0))}] }

# The style dict of STYLE (cells/ff_styles.tcl) for cell NAME; a style that
# does not exist stops the build naming the parameter (WHAT: flop,
# synchroniser).
proc sehold::ff_style {name what style} {
    variable FF_STYLES; variable FF_STYLE_KEYS
    if {![dict exists $FF_STYLES $style]} {
        fail "$name: $what style '$style' must be [join [dict keys $FF_STYLES] { or }]"
    }
    set st [dict get $FF_STYLES $style]
    foreach k $FF_STYLE_KEYS {
        if {![dict exists $st $k]} { fail "$name: $what style '$style' declares no '$k' (cells/ff_styles.tcl)" }
    }
    return $st
}

# Pin P (D, CLK or Q) of style st at x (default: the style's own x) as
# ff_build takes it: {P x y0 y1 dir}.
proc sehold::ff_pin {st p {x ""}} {
    if {$x eq ""} { set x [dict get $st pins $p x] }
    return [list $p $x {*}[dict get $st pins $p y] [expr {$p eq "Q" ? "output" : "input"}]]
}

# The Metal2 keep-out of pin P of style st at x (default: the style's x).
proc sehold::ff_keep {st p {x ""}} {
    if {$x eq ""} { set x [dict get $st pins $p x] }
    lassign [dict get $st pins $p keep] k0 k1
    return [list [expr {$x-0.10}] $k0 [expr {$x+0.10}] $k1]
}

# x of the Q pin when the style's Q column is shifted right by OFF columns:
# the first site grid line (SITE_W, tcl/template.tcl) at or right of the column.
proc sehold::ff_q_x {st off} {
    variable F_PITCH; variable SITE_W
    set qx [expr {[dict get $st x0] + ($off + [dict get $st pins Q col]) * $F_PITCH}]
    return [expr {ceil($qx / $SITE_W) * $SITE_W}]
}

# ---------------------------------------------------------------------------
# The single flops: the style's rows and pins, every net routed over the
# whole cell in the style's order.
proc sehold::acff {name nsites} { ff_flop $name $nsites acff }
proc sehold::tgff {name nsites} { ff_flop $name $nsites tgff }

proc sehold::ff_flop {name nsites style} {
    set st [ff_style $name flop $style]
    set qx [ff_q_x $st 0]
    ff_build $name $nsites [dict create x0 [dict get $st x0] rows [dict get $st rows] \
        pins [list [ff_pin $st D] [ff_pin $st CLK] [ff_pin $st Q $qx]] \
        keep [list [ff_keep $st D] [ff_keep $st CLK] [ff_keep $st Q $qx]] \
        order [dict get $st order]]
}

# ---------------------------------------------------------------------------
# Build one flip-flop-like cell from a spec dict:
#   rows:    dict n {chains} p {chains}
#   x0:      x of contact column 0 (um)
#   pins:    list of {NAME x y0 y1 dir}   (Metal1 strips on the 0.48 um grid;
#            dir "strap": an unlabelled strip of net NAME, anywhere)
#   keep:    list of {x0 y0 x1 y1} um where no Metal2 may be drawn (pin access)
#   order:   routing order of the nets (when no regions are given)
#   m3:      list of Metal3 joins, dicts {nets NETS xs XS y Y landing {DX0 Y0
#            DX1 Y1}}: via stacks (via1 + via2) at the x values XS with their
#            Metal2 landing x+DX0..x+DX1, Y0..Y1, joined by a Metal3 bar at
#            height Y; the Metal1 landing at XS(i) is net NETS(i) for the
#            router (a later stage's clock, routed inside its stage as a net
#            of its own, joined to CLK only on Metal3)
#   regions: list of {X0 X1 NETS}: route NETS inside x X0..X1 (um), one
#            region after another (default: all nets over the whole cell)
proc sehold::ff_build {name nsites spec} {
    variable width
    begin $name $nsites
    frame 1
    set b [dict merge {order {} m3 {} regions {}} $spec \
               [dict create name $name W $width fixed {} polys {} gates {} cols {}]]
    if {![llength [dict get $b regions]]} { dict set b regions [list [list 0 $width [dict get $b order]]] }
    set b [ff_place_chains $b]
    set b [ff_gate_pads $b]
    ff_check_poly $b
    set b [ff_column_strips $b]
    set b [ff_rails_and_pins $b]
    set b [ff_m3_joins $b]
    set b [ff_keepouts $b]
    ff_check_metal1 $b
    ff_paint [ff_route $b]
}

# --- devices, column strips and gate pads ---------------------------------
# Every chain's devices, row n then row p.
proc sehold::ff_place_chains {b} {
    foreach row {n p} {
        foreach ch [dict get $b rows $row] { set b [ff_place_chain $b $row $ch] }
    }
    return $b
}

# Diffusion y range {alo ahi} of a device of width w in row n or p.
proc sehold::ff_active {row w} {
    variable NACT_TOP; variable PACT_BOT
    if {$row eq "n"} { return [list [expr {$NACT_TOP - $w}] $NACT_TOP] }
    return [list $PACT_BOT [expr {$PACT_BOT + $w}]]
}

# One chain: its devices (nf = 1, one per gate), its contact columns (cols),
# its gates (gates) and their poly over the diffusion (polys).
proc sehold::ff_place_chain {b row ch} {
    variable F_PITCH; variable L
    set name [dict get $b name]
    lassign $ch k0 w seq
    if {[llength $seq] % 2 != 1 || [llength $seq] < 3} {
        fail "$name: $row chain at column $k0 must alternate nets and gates: '$seq'"
    }
    set ng [expr {([llength $seq] - 1) / 2}]
    set c0 [expr {[dict get $b x0] + $k0 * $F_PITCH}]
    set kind [expr {$row eq "n" ? "nmos" : "pmos"}]
    for {set j 0} {$j < $ng} {incr j} { device $kind [expr {$c0 + $j*$F_PITCH}] $w 1 }
    lassign [ff_active $row $w] alo ahi
    for {set j 0} {$j <= $ng} {incr j} {
        set k [expr {$k0 + $j}]
        if {[dict exists $b cols $row,$k]} { fail "$name: $row column $k used twice" }
        dict set b cols $row,$k [list [lindex $seq [expr {2*$j}]] [expr {$alo + 0.07}] [expr {$ahi - 0.07}]]
    }
    for {set j 0} {$j < $ng} {incr j} {
        lassign [split [lindex $seq [expr {2*$j+1}]] /] gnet pad
        set c [expr {$c0 + $j*$F_PITCH}]
        set gx [expr {$c + $F_PITCH/2.0}]
        dict lappend b polys [list $gnet [expr {$gx-$L/2}] [expr {$alo-0.18}] [expr {$gx+$L/2}] [expr {$ahi+0.18}]]
        dict lappend b gates [list $row $gnet $pad $gx $c $w $alo $ahi]
    }
    return $b
}

# Poly from every gate to its contact pad (pad kinds: the chain format above).
proc sehold::ff_gate_pads {b} {
    dict set b padseen {}
    foreach gt [dict get $b gates] {
        lassign $gt row gnet pad gx c w alo ahi
        switch -glob -- $pad {
            bar - l - r - c* { set b [ff_bar_pad $b $row $gnet [ff_pad_x $b $gnet $pad $gx $c] $gx] }
            band             { set b [ff_band_pad $b $row $gnet $gx $w $alo $ahi] }
            default          { fail "[dict get $b name]: unknown pad type '$pad' for gate $gnet" }
        }
    }
    return $b
}

# x of a gate-bar pad: on the gate (bar), over the column left / right of it
# (l, r, the gate's column c being the left one) or over column K (cK).
proc sehold::ff_pad_x {b gnet pad gx c} {
    variable F_PITCH
    if {[string match c* $pad]} {
        set kk [string range $pad 1 end]
        if {![string is integer -strict $kk]} { fail "[dict get $b name]: bad pad column '$pad' for gate $gnet" }
        return [expr {[dict get $b x0] + $kk * $F_PITCH}]
    }
    return [expr {$pad eq "bar" ? $gx : ($pad eq "l" ? $c : $c + $F_PITCH)}]
}

# A pad on the row's gate bar at px: poly from the diffusion to the bar, a
# poly bar from the gate to px, the contact and its Metal1 (once per place).
proc sehold::ff_bar_pad {b row gnet px gx} {
    variable NACT_TOP; variable PACT_BOT; variable NBAR; variable PBAR; variable L
    if {$row eq "n"} {
        lassign $NBAR b0 b1
        set stub [list [expr {$gx-$L/2}] $NACT_TOP [expr {$gx+$L/2}] $b0]
    } else {
        lassign $PBAR b0 b1
        set stub [list [expr {$gx-$L/2}] $b1 [expr {$gx+$L/2}] $PACT_BOT]
    }
    set bar [list [expr {min($gx-$L/2, $px-0.15)}] $b0 [expr {max($gx+$L/2, $px+0.15)}] $b1]
    foreach pr [list $stub $bar] {
        rect poly {*}$pr
        dict lappend b polys [list $gnet {*}$pr]
    }
    set key "$row,[format %.3f $px]"
    if {[dict exists $b padseen $key]} {
        if {[dict get $b padseen $key] ne $gnet} { fail "[dict get $b name]: two gate pads of different nets at $row x=$px" }
        return $b
    }
    dict set b padseen $key $gnet
    dict lappend b fixed [concat [list $gnet m1] [ff_pad $px [expr {($b0+$b1)/2.0}] 0.26 0.35]]
    return $b
}

# A pad in the band below the NMOS / above the PMOS diffusion, right at the
# gate (narrow devices only: the contact keeps Cnt.e to the diffusion).
proc sehold::ff_band_pad {b row gnet gx w alo ahi} {
    variable L
    set name [dict get $b name]
    set xa [expr {$gx-$L/2}]; set xb [expr {$gx+$L/2}]
    if {$row eq "n"} {
        set yc 0.565
        if {$alo < 0.82 - 1e-9} { fail "$name: NMOS band pad for $gnet needs w <= 0.44 (got $w)" }
        rect poly $xa $yc $xb $alo
        dict lappend b polys [list $gnet $xa [expr {$yc-0.15}] $xb $alo]
    } else {
        set yc 4.445
        if {$ahi > 4.19 + 1e-9} { fail "$name: PMOS band pad for $gnet needs w <= 0.83 (got $w)" }
        rect poly $xa $ahi $xb $yc
        dict lappend b polys [list $gnet $xa $ahi $xb [expr {$yc+0.15}]]
    }
    dict lappend b polys [list $gnet [expr {$gx-0.15}] [expr {$yc-0.15}] [expr {$gx+0.15}] [expr {$yc+0.15}]]
    dict lappend b fixed [concat [list $gnet m1] [ff_pad $gx $yc 0.32 0.29]]
    return $b
}

# Draw a poly contact pad at (x, yc) um with its Metal1; returns the M1 box (nm).
proc sehold::ff_pad {x yc mw mh} {
    rect poly [expr {$x-0.15}] [expr {$yc-0.15}] [expr {$x+0.15}] [expr {$yc+0.15}]
    rect pc [expr {$x-0.08}] [expr {$yc-0.08}] [expr {$x+0.08}] [expr {$yc+0.08}]
    set b [list [expr {$x-$mw/2}] [expr {$yc-$mh/2}] [expr {$x+$mw/2}] [expr {$yc+$mh/2}]]
    rect metal1 {*}$b
    set r {}
    foreach v $b { lappend r [nm $v] }
    return $r
}

# Poly spacing between different nets (Gat.b 0.18).
proc sehold::ff_check_poly {b} {
    set polys [dict get $b polys]
    set np [llength $polys]
    for {set a 0} {$a < $np} {incr a} {
        lassign [lindex $polys $a] na ax0 ay0 ax1 ay1
        for {set c [expr {$a+1}]} {$c < $np} {incr c} {
            lassign [lindex $polys $c] nc cx0 cy0 cx1 cy1
            if {$na eq $nc} continue
            set gx [expr {max($ax0-$cx1, $cx0-$ax1)}]; set gy [expr {max($ay0-$cy1, $cy0-$ay1)}]
            if {$gx < 0.18 - 1e-6 && $gy < 0.18 - 1e-6} {
                fail "[dict get $b name]: poly of $na and $nc closer than 0.18 um near x=[r $ax0]..[r $ax1] y=[r $ay0]"
            }
        }
    }
}

# Contact strips, each a fixed shape of its net for the router: rail columns
# run to their rail; a stack node's strip is widened to the Metal1 minimum
# area (ff_stack_nodes).
proc sehold::ff_column_strips {b} {
    variable F_PITCH; variable H
    set name [dict get $b name]
    set stack [ff_stack_nodes $b]
    foreach key [ff_array_order [dict keys [dict get $b cols]]] {
        lassign [split $key ,] row k
        lassign [dict get $b cols $key] net ylo yhi
        set c [expr {[dict get $b x0] + $k * $F_PITCH}]
        if {$net eq "VSS" && $row eq "n"} {
            to_rail nmos $c 0; set ylo 0.0
        } elseif {$net eq "VDD" && $row eq "p"} {
            to_rail pmos $c 0; set yhi $H
        } elseif {$net in {VSS VDD}} {
            fail "$name: $net column in the $row row"
        }
        set hw 0.13
        if {$net in $stack && 2*$hw*($yhi-$ylo) < 0.09} {
            set hw [expr {ceil(0.09 / ($yhi-$ylo) / 2.0 / 0.005) * 0.005}]
            rect metal1 [expr {$c-$hw}] $ylo [expr {$c+$hw}] $yhi
        }
        dict lappend b fixed [list $net m1 [nm [expr {$c-$hw}]] [nm $ylo] [nm [expr {$c+$hw}]] [nm $yhi]]
    }
    return $b
}

# KEYS in the order `array names` gives for an array filled in their order:
# the order the contact strips have always been drawn and handed to the
# router in (the extracted netlists, and so the byte-identical outputs,
# depend on the drawing order).
proc sehold::ff_array_order {keys} {
    array set a {}
    foreach k $keys { set a($k) 1 }
    return [array names a]
}

# Stack nodes: nets with one contact column, no gate and no pin (XN between
# the two devices of a clocked keeper). Nothing but their contact strip is
# drawn, so that strip, widened over the neighbouring gates' poly, must hold
# the Metal1 minimum area (M1.d 0.09 um2).
proc sehold::ff_stack_nodes {b} {
    set ncol [dict create]
    dict for {key col} [dict get $b cols] { dict incr ncol [lindex $col 0] }
    set other {VSS VDD}
    foreach gt [dict get $b gates] { lappend other [lindex $gt 1] }
    foreach p [dict get $b pins] { lappend other [lindex $p 0] }
    set stack {}
    dict for {net n} $ncol { if {$n == 1 && $net ni $other} { lappend stack $net } }
    return $stack
}

# The rails, and the pins: Metal1 strips on the 0.48 um grid, labelled. A
# strap (a synchroniser's later clock column joining its two clock pads, or
# the previous stage's slave node where a flop has its D pin) is an
# unlabelled strip of its net, anywhere.
proc sehold::ff_rails_and_pins {b} {
    set W [dict get $b W]
    dict lappend b fixed [list VSS m1 0 -240 [nm $W] 240] [list VDD m1 0 4800 [nm $W] 5280]
    foreach p [dict get $b pins] {
        lassign $p pn px py0 py1 dir
        if {$dir ne "strap" && abs($px - [grid $px]) > 1e-6} {
            fail "[dict get $b name]: pin $pn at x=$px is off the 0.48 um grid"
        }
        vstrip $px $py0 $py1
        if {$dir ne "strap"} { label_pin $pn [expr {$px-0.13}] $py0 [expr {$px+0.13}] $py1 signal $dir }
        dict lappend b fixed [list $pn m1 [nm [expr {$px-0.13}]] [nm $py0] [nm [expr {$px+0.13}]] [nm $py1]]
    }
    return $b
}

# --- Metal3 joins -----------------------------------------------------------
# Each join: a via stack at every x, a Metal3 bar joining them.
proc sehold::ff_m3_joins {b} {
    foreach j [dict get $b m3] {
        ff_check_m3_landing [dict get $b name] $j
        foreach jn [dict get $j nets] jx [dict get $j xs] { set b [ff_via_stack $b $j $jn $jx] }
        ff_m3_bar $b $j
    }
    return $b
}

# A join's Metal2 landing must enclose the via, hold M2.d 0.144 um2 and keep
# M2_EDGE from the top and bottom edges (template: a block's power-grid via
# stacks, M2.b).
proc sehold::ff_check_m3_landing {name j} {
    variable M2_EDGE; variable H
    set jy [dict get $j y]
    lassign [dict get $j landing] dx0 m2y0 dx1 m2y1
    set m2w [expr {$dx1 - $dx0}]
    if {$m2w < 0.29 - 1e-9 || $m2w * ($m2y1 - $m2y0) < 0.144 - 1e-9 || $dx0 > -0.145 + 1e-9 || $dx1 < 0.145 - 1e-9
        || $m2y0 > $jy - 0.145 || $m2y1 < $jy + 0.145} {
        fail "$name: Metal3 join's Metal2 landing [r $dx0]..[r $dx1] x $m2y0..$m2y1 must enclose the via at $jy and hold 0.144 um2"
    }
    if {$m2y0 < $M2_EDGE - 1e-9 || $m2y1 > $H - $M2_EDGE + 1e-9} {
        fail "$name: Metal3 join's Metal2 landing $m2y0..$m2y1 comes within $M2_EDGE um of a rail edge (power-grid via stacks, M2.b)"
    }
}

# One via stack of join j at jx: its Metal1 landing is a fixed shape of net
# jn; its Metal2 landing and cut only block (they join nothing the router
# needs).
proc sehold::ff_via_stack {b j jn jx} {
    set jy [dict get $j y]
    lassign [dict get $j landing] dx0 m2y0 dx1 m2y1
    dict lappend b fixed [list $jn m1 [nm [expr {$jx-0.16}]] [nm [expr {$jy-0.145}]] [nm [expr {$jx+0.16}]] [nm [expr {$jy+0.145}]]] \
        [list _stack m2 [nm [expr {$jx+$dx0}]] [nm $m2y0] [nm [expr {$jx+$dx1}]] [nm $m2y1]] \
        [list _stack cut [nm [expr {$jx-0.095}]] [nm [expr {$jy-0.095}]] [nm [expr {$jx+0.095}]] [nm [expr {$jy+0.095}]]]
    rect metal1 [expr {$jx-0.16}] [expr {$jy-0.145}] [expr {$jx+0.16}] [expr {$jy+0.145}]
    rect metal2 [expr {$jx+$dx0}] $m2y0 [expr {$jx+$dx1}] $m2y1
    rect metal3 [expr {$jx-0.145}] [expr {$jy-0.145}] [expr {$jx+0.145}] [expr {$jy+0.145}]
    rect via1 [expr {$jx-0.10}] [expr {$jy-0.10}] [expr {$jx+0.10}] [expr {$jy+0.10}]
    rect via2 [expr {$jx-0.10}] [expr {$jy-0.10}] [expr {$jx+0.10}] [expr {$jy+0.10}]
    return $b
}

# The Metal3 bar of join j, part of its first net's pin (a block reaches CLK
# on Metal3 as well as on the Metal1 strip).
proc sehold::ff_m3_bar {b j} {
    set jy [dict get $j y]
    set xa [tcl::mathfunc::min {*}[dict get $j xs]]; set xb [tcl::mathfunc::max {*}[dict get $j xs]]
    rect metal3 [expr {$xa-0.145}] [expr {$jy-0.10}] [expr {$xb+0.145}] [expr {$jy+0.10}]
    set jn0 [lindex [dict get $j nets] 0]
    foreach p [dict get $b pins] {
        if {[lindex $p 0] eq $jn0 && [lindex $p 4] ne "strap"} {
            label_pin $jn0 [expr {$xa-0.145}] [expr {$jy-0.10}] [expr {$xb+0.145}] [expr {$jy+0.10}] signal [lindex $p 4] metal3
        }
    }
}

# --- checks ---------------------------------------------------------------
# Metal2 keep-outs: fixed shapes of no net.
proc sehold::ff_keepouts {b} {
    foreach kb [dict get $b keep] {
        lassign $kb a c d e
        dict lappend b fixed [list _keep m2 [nm $a] [nm $c] [nm $d] [nm $e]]
    }
    return $b
}

# Fixed Metal1 shapes of different nets must not touch or come too close.
proc sehold::ff_check_metal1 {b} {
    set fixed [dict get $b fixed]
    set nf [llength $fixed]
    for {set a 0} {$a < $nf} {incr a} {
        set fa [lindex $fixed $a]
        if {[lindex $fa 1] ne "m1"} continue
        for {set c [expr {$a+1}]} {$c < $nf} {incr c} {
            set fc [lindex $fixed $c]
            if {[lindex $fc 1] ne "m1" || [lindex $fa 0] eq [lindex $fc 0]} continue
            if {[route::too_close [lrange $fa 1 end] [lrange $fc 1 end]]} {
                fail "[dict get $b name]: Metal1 of [lindex $fa 0] and [lindex $fc 0] too close ([lrange $fa 2 end] / [lrange $fc 2 end] nm)"
            }
        }
    }
}

# --- route and paint ------------------------------------------------------
# Route region by region (a synchroniser stage each): a region's own nets
# inside its x range, every other shape, routed before or not, an obstacle.
# Then close same-net gaps below the spacing rule (bridges, seeing every
# fixed shape under its own net) and check M1.e on the finished wiring (the
# router's check already holds it). Returns the wires {net layer x0 y0 x1 y1}
# (nm); the per-region log is left in ff_log.
proc sehold::ff_route {b} {
    variable FF_LEVELS; variable ff_log
    set xg [expr {[nm [dict get $b x0]] % 255}]
    if {$xg < 250} { set xg [expr {$xg + 255}] }
    set ni [expr {int(([nm [dict get $b W]] - $xg) / 255) + 1}]
    set fixed [dict get $b fixed]
    set shapes {}; set done {}; set ff_log {}
    foreach reg [dict get $b regions] {
        set rs [ff_route_region $b $xg $ni $reg [concat $fixed $done]]
        set shapes [concat $shapes $rs]
        set done [concat $done [ff_obstacles $rs]]
    }
    route::setup $xg $ni $FF_LEVELS 0 [nm [dict get $b W]]
    foreach f $fixed { route::fixed {*}$f }
    set shapes [concat $shapes [route::bridges $shapes]]
    if {[catch {m1e_check $fixed $shapes} why]} { fail "[dict get $b name]: $why" }
    return $shapes
}

# Route the nets of one region {X0 X1 NETS} among the shapes `obstacles`.
proc sehold::ff_route_region {b xg ni reg obstacles} {
    variable FF_LEVELS; variable ff_log
    set name [dict get $b name]
    set multi [expr {[llength [dict get $b regions]] > 1}]
    lassign $reg rx0 rx1 rnets
    route::setup $xg $ni $FF_LEVELS [nm $rx0] [nm $rx1]
    foreach f $obstacles {
        if {[lindex $f 0] ni $rnets && [lindex $f 0] ni {VSS VDD}} { lset f 0 _obs }
        route::fixed {*}$f
    }
    if {[info exists ::env(SEHOLD_ROUTE_DUMP)]} {
        ff_route_dump $::env(SEHOLD_ROUTE_DUMP)[expr {$multi ? "_[llength $ff_log]" : ""}] \
            [list route::setup $xg $ni $FF_LEVELS [nm $rx0] [nm $rx1]]
    }
    set rt0 [::tcl::clock::milliseconds]
    if {[catch {route::solve_multi $rnets 150 [list sehold::m1e_sol $obstacles]} sol]} {
        fail "$name: [expr {$multi ? "x [r $rx0]..[r $rx1]: " : ""}]$sol"
    }
    set rs [route::shapes $sol]
    set tries [llength [lsearch -all $route::LOG "try *"]]
    lappend ff_log "region [r $rx0]..[r $rx1]: [lindex $route::LOG end]"
    puts "route: $name x [r $rx0]..[r $rx1]: [llength $rnets] nets in [expr {([::tcl::clock::milliseconds]-$rt0)/1000.0}] s, try $tries ([lindex $route::LOG [expr {$tries-1}]])"
    flush stdout
    return $rs
}

# SEHOLD_ROUTE_DUMP: the router's setup and fixed shapes of a region, to
# replay it in tclsh.
proc sehold::ff_route_dump {file setup} {
    set fh [open $file w]
    puts $fh $setup
    foreach f $route::fixed { puts $fh [concat route::fixed $f] }
    close $fh
}

# Routed wires as obstacles for the next region (a via blocks by its cut).
proc sehold::ff_obstacles {rs} {
    set done {}
    foreach sh $rs {
        if {[lindex $sh 1] eq "via"} {
            lassign $sh n - a b c d
            set cx [expr {($a+$c)/2}]; set cy [expr {($b+$d)/2}]
            lappend done [list $n cut [expr {$cx-95}] [expr {$cy-95}] [expr {$cx+95}] [expr {$cy+95}]]
        } else { lappend done $sh }
    }
    return $done
}

proc sehold::ff_paint {shapes} {
    foreach s $shapes {
        lassign $s net ly a b c d
        box [expr {$a/1000.0}] [expr {$b/1000.0}] [expr {$c/1000.0}] [expr {$d/1000.0}]
        paint [dict get {m1 metal1 m2 metal2 via via1} $ly]
    }
}

# M1.e: Metal1 closer than 0.22 um to the wide VSS rail (a band pad, via
# landing or wire at the bottom band, 0.18-0.195 um away) may run beside it
# for at most 1.0 um. The kit deck measures each bottom edge of the merged
# Metal1: shapes whose bottom edges lie at the same height and touch form one
# edge (a wire at 0.435 and the pads at 0.42 it joins are separate edges).
proc sehold::m1e_check {fixed shapes} {
    set iv [dict create]
    foreach s [concat $shapes $fixed] {
        lassign $s net ly a b c d
        if {$ly eq "m1" && $b > 240 && $b < 460} { dict lappend iv $b [list $a $c] }
    }
    dict for {y l} $iv {
        set cur {}
        foreach v [concat [lsort -integer -index 0 $l] [list {1000000000 1000000000}]] {
            lassign $v a c
            if {$cur ne "" && $a <= [lindex $cur 1]} { lset cur 1 [expr {max([lindex $cur 1], $c)}]; continue }
            if {$cur ne "" && [lindex $cur 1] - [lindex $cur 0] > 1000} {
                error "Metal1 runs [expr {([lindex $cur 1]-[lindex $cur 0])/1000.0}] um beside the VSS rail at x=[expr {[lindex $cur 0]/1000.0}] (M1.e allows 1.0 um)"
            }
            set cur $v
        }
    }
}
proc sehold::m1e_sol {fixed sol} { m1e_check $fixed [route::shapes $sol] }
