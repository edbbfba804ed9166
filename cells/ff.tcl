# Flip-flop and synchroniser cells (issue 3): ACFF and TGFF, and sync2/sync3
# chains of them. See docs/flops.md for the circuits, the placements and the
# widths.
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
#     band  below the NMOS diffusion / above the PMOS diffusion (narrow
#           devices only: the band pad needs room under/over the diffusion)
# Internal wiring is not drawn by hand: every net is routed by tcl/route.tcl
# on Metal1 and Metal2 between the device contact strips, the gate pads and
# the pins, and painted from the router's solution.

source [file join [file dirname [file normalize [info script]]] .. tcl route.tcl]

namespace eval sehold {
    # routing levels (nm): below-N band, N row, N bar, channel x2, P bar, P row, above-P band
    variable FF_LEVELS {565 1045 1550 2060 2565 3070 3620 4445}
}

proc sehold::nm {v} { return [expr {int(round($v * 1000.0))}] }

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

# Build one flip-flop-like cell from rows, pins and keep-outs.
#   rows:  dict n {chains} p {chains}
#   pins:  list of {NAME x y0 y1 dir}   (Metal1 strips on the 0.48 um grid;
#          dir "strap": an unlabelled strip of net NAME, anywhere)
#   keep:  list of {x0 y0 x1 y1} um where no Metal2 may be drawn (pin access)
#   x0:    x of contact column 0 (um)
#   m3:    list of {NETS XS Y ?M2Y0 M2Y1 ?M2W??}: a Metal3 bar at height Y joining via stacks
#          (via1 + via2) at the x values XS; the Metal1 landing at XS(i) is
#          net NETS(i) for the router (a later stage's clock, routed inside
#          its stage as a net of its own, joined to CLK only on Metal3)
#   regions: list of {X0 X1 NETS}: route NETS inside x X0..X1 (um), one
#          region after another (default: all nets over the whole cell)
proc sehold::ff_build {name nsites x0 rows pins keep {order {}} {m3 {}} {regions {}}} {
    variable NACT_TOP; variable PACT_BOT; variable NBAR; variable PBAR; variable H
    variable L; variable F_PITCH; variable width; variable FF_LEVELS; variable cellname
    variable M2_EDGE
    begin $name $nsites
    frame 1
    set W $width
    # --- devices, column strips and gate pads ---------------------------
    set fixed {}          ;# {net layer x0 y0 x1 y1} nm
    set polys {}          ;# {net x0 y0 x1 y1} um, for the poly spacing check
    array set colnet {}   ;# row,k -> net
    array set colext {}   ;# row,k -> {ylo yhi} of the contact strip (um)
    foreach row {n p} {
        set kind [expr {$row eq "n" ? "nmos" : "pmos"}]
        foreach ch [dict get $rows $row] {
            lassign $ch k0 w seq
            if {[llength $seq] % 2 != 1 || [llength $seq] < 3} {
                fail "$name: $row chain at column $k0 must alternate nets and gates: '$seq'"
            }
            set ng [expr {([llength $seq] - 1) / 2}]
            set c0 [expr {$x0 + $k0 * $F_PITCH}]
            for {set j 0} {$j < $ng} {incr j} {
                device $kind [expr {$c0 + $j*$F_PITCH}] $w 1
            }
            if {$row eq "n"} {
                set alo [expr {$NACT_TOP - $w}]; set ahi $NACT_TOP
            } else {
                set alo $PACT_BOT; set ahi [expr {$PACT_BOT + $w}]
            }
            for {set j 0} {$j <= $ng} {incr j} {
                set k [expr {$k0 + $j}]
                set net [lindex $seq [expr {2*$j}]]
                if {[info exists colnet($row,$k)]} { fail "$name: $row column $k used twice" }
                set colnet($row,$k) $net
                set colext($row,$k) [list [expr {$alo + 0.07}] [expr {$ahi - 0.07}]]
            }
            for {set j 0} {$j < $ng} {incr j} {
                set g [lindex $seq [expr {2*$j+1}]]
                lassign [split $g /] gnet pad
                set c [expr {$c0 + $j*$F_PITCH}]
                set gx [expr {$c + $F_PITCH/2.0}]
                lappend polys [list $gnet [expr {$gx-$L/2}] [expr {$alo-0.18}] [expr {$gx+$L/2}] [expr {$ahi+0.18}]]
                lappend gates($row) [list $gnet $pad $gx $c $w $alo $ahi [expr {$k0+$j}]]
            }
        }
    }
    # gate pads
    set padseen {}
    foreach row {n p} {
        if {![info exists gates($row)]} continue
        foreach gt $gates($row) {
            lassign $gt gnet pad gx c w alo ahi k
            switch -glob -- $pad {
                bar - l - r - c* {
                    if {[string match c* $pad]} {
                        set kk [string range $pad 1 end]
                        if {![string is integer -strict $kk]} { fail "$name: bad pad column '$pad' for gate $gnet" }
                        set px [expr {$x0 + $kk * $F_PITCH}]
                    } else {
                        set px [expr {$pad eq "bar" ? $gx : ($pad eq "l" ? $c : $c + $F_PITCH)}]
                    }
                    if {$row eq "n"} {
                        lassign $NBAR b0 b1
                        rect poly [expr {$gx-$L/2}] $NACT_TOP [expr {$gx+$L/2}] $b0
                        lappend polys [list $gnet [expr {$gx-$L/2}] $NACT_TOP [expr {$gx+$L/2}] $b0]
                    } else {
                        lassign $PBAR b0 b1
                        rect poly [expr {$gx-$L/2}] $b1 [expr {$gx+$L/2}] $PACT_BOT
                        lappend polys [list $gnet [expr {$gx-$L/2}] $b1 [expr {$gx+$L/2}] $PACT_BOT]
                    }
                    set xa [expr {min($gx-$L/2, $px-0.15)}]; set xb [expr {max($gx+$L/2, $px+0.15)}]
                    rect poly $xa $b0 $xb $b1
                    lappend polys [list $gnet $xa $b0 $xb $b1]
                    set yc [expr {($b0+$b1)/2.0}]
                    set key "$row,[format %.3f $px]"
                    if {[dict exists $padseen $key]} {
                        if {[dict get $padseen $key] ne $gnet} { fail "$name: two gate pads of different nets at $row x=$px" }
                        continue
                    }
                    dict set padseen $key $gnet
                    set mb [ff_pad $px $yc 0.26 0.35]
                    lappend fixed [concat [list $gnet m1] $mb]
                }
                band {
                    if {$row eq "n"} {
                        set yc 0.565
                        if {$alo < 0.82 - 1e-9} { fail "$name: NMOS band pad for $gnet needs w <= 0.44 (got $w)" }
                        rect poly [expr {$gx-$L/2}] [expr {$yc}] [expr {$gx+$L/2}] $alo
                        lappend polys [list $gnet [expr {$gx-$L/2}] [expr {$yc-0.15}] [expr {$gx+$L/2}] $alo]
                    } else {
                        set yc 4.445
                        if {$ahi > 4.19 + 1e-9} { fail "$name: PMOS band pad for $gnet needs w <= 0.83 (got $w)" }
                        rect poly [expr {$gx-$L/2}] $ahi [expr {$gx+$L/2}] $yc
                        lappend polys [list $gnet [expr {$gx-$L/2}] $ahi [expr {$gx+$L/2}] [expr {$yc+0.15}]]
                    }
                    lappend polys [list $gnet [expr {$gx-0.15}] [expr {$yc-0.15}] [expr {$gx+0.15}] [expr {$yc+0.15}]]
                    set mb [ff_pad $gx $yc 0.32 0.29]
                    lappend fixed [concat [list $gnet m1] $mb]
                }
                default { fail "$name: unknown pad type '$pad' for gate $gnet" }
            }
        }
    }
    # poly spacing between different nets (Gat.b 0.18)
    set np [llength $polys]
    for {set a 0} {$a < $np} {incr a} {
        lassign [lindex $polys $a] na ax0 ay0 ax1 ay1
        for {set b [expr {$a+1}]} {$b < $np} {incr b} {
            lassign [lindex $polys $b] nb bx0 by0 bx1 by1
            if {$na eq $nb} continue
            set gx [expr {max($ax0-$bx1, $bx0-$ax1)}]; set gy [expr {max($ay0-$by1, $by0-$ay1)}]
            if {$gx < 0.18 - 1e-6 && $gy < 0.18 - 1e-6} {
                fail "$name: poly of $na and $nb closer than 0.18 um near x=[r $ax0]..[r $ax1] y=[r $ay0]"
            }
        }
    }
    # contact strips: rail columns run to their rail, others are routed
    set gatenets [dict create]
    foreach row {n p} {
        if {[info exists gates($row)]} { foreach gt $gates($row) { dict set gatenets [lindex $gt 0] 1 } }
    }
    foreach key [array names colnet] {
        lassign [split $key ,] row k
        set net $colnet($key)
        set c [expr {$x0 + $k * $F_PITCH}]
        lassign $colext($key) ylo yhi
        if {$net eq "VSS" && $row eq "n"} {
            to_rail nmos $c 0; set ylo 0.0
        } elseif {$net eq "VDD" && $row eq "p"} {
            to_rail pmos $c 0; set yhi $H
        } elseif {$net in {VSS VDD}} {
            fail "$name: $net column in the $row row"
        }
        # a stack node (one column, no gate, no pin: XN in a clocked
        # keeper) keeps only its contact strip; widen that strip over the
        # neighbouring gates' poly until it holds the Metal1 minimum area
        # (M1.d 0.09 um2)
        set hw 0.13
        if {$net ni {VSS VDD} && ![dict exists $gatenets $net]} {
            set ncol 0
            foreach kk [array names colnet] { if {$colnet($kk) eq $net} { incr ncol } }
            set ispin 0
            foreach p $pins { if {[lindex $p 0] eq $net} { set ispin 1 } }
            if {$ncol == 1 && !$ispin && 2*$hw*($yhi-$ylo) < 0.09} {
                set hw [expr {ceil(0.09 / ($yhi-$ylo) / 2.0 / 0.005) * 0.005}]
                rect metal1 [expr {$c-$hw}] $ylo [expr {$c+$hw}] $yhi
            }
        }
        lappend fixed [list $net m1 [nm [expr {$c-$hw}]] [nm $ylo] [nm [expr {$c+$hw}]] [nm $yhi]]
    }
    # rails
    lappend fixed [list VSS m1 0 -240 [nm $W] 240] [list VDD m1 0 4800 [nm $W] 5280]
    # pins
    foreach p $pins {
        lassign $p pn px py0 py1 dir
        if {$dir eq "strap"} {
            # an unlabelled Metal1 strip of a net (a second stage's clock
            # column joining its two clock pads); anywhere, no pin
            vstrip $px $py0 $py1
            lappend fixed [list $pn m1 [nm [expr {$px-0.13}]] [nm $py0] [nm [expr {$px+0.13}]] [nm $py1]]
            continue
        }
        if {abs($px - [grid $px]) > 1e-6} { fail "$name: pin $pn at x=$px is off the 0.48 um grid" }
        vstrip $px $py0 $py1
        label_pin $pn [expr {$px-0.13}] $py0 [expr {$px+0.13}] $py1 signal $dir
        lappend fixed [list $pn m1 [nm [expr {$px-0.13}]] [nm $py0] [nm [expr {$px+0.13}]] [nm $py1]]
    }
    # Metal3 joins: via stacks are fixed shapes of their stage's net
    foreach j $m3 {
        lassign $j jnets jxs jy m2y0 m2y1 m2w
        if {$m2y0 eq ""} { set m2y0 [expr {$jy-0.25}]; set m2y1 [expr {$jy+0.25}] }
        if {$m2w eq ""} { set m2w 0.29 }
        # a landing wider than 0.29 grows to the left only (the ACFF stage
        # has a via landing 0.22 to the right of its clock column)
        set ml [expr {0.145 - $m2w}]; set mr 0.145
        if {$m2w < 0.29 - 1e-9 || $m2w * ($m2y1 - $m2y0) < 0.144 - 1e-9 || $m2y0 > $jy - 0.145 || $m2y1 < $jy + 0.145} {
            fail "$name: Metal3 join's Metal2 landing $m2y0..$m2y1 must enclose the via at $jy and hold 0.144 um2"
        }
        # cell Metal2 keeps M2_EDGE from the top and bottom edges (template)
        if {$m2y0 < $M2_EDGE - 1e-9 || $m2y1 > $H - $M2_EDGE + 1e-9} {
            fail "$name: Metal3 join's Metal2 landing $m2y0..$m2y1 comes within $M2_EDGE um of a rail edge (power-grid via stacks, M2.b)"
        }
        foreach jn $jnets jx $jxs {
            lappend fixed [list $jn m1 [nm [expr {$jx-0.16}]] [nm [expr {$jy-0.145}]] [nm [expr {$jx+0.16}]] [nm [expr {$jy+0.145}]]]
            # the stack's Metal2 and cut only block (they join nothing the
            # router needs)
            lappend fixed [list _stack m2 [nm [expr {$jx+$ml}]] [nm $m2y0] [nm [expr {$jx+$mr}]] [nm $m2y1]]
            lappend fixed [list _stack cut [nm [expr {$jx-0.095}]] [nm [expr {$jy-0.095}]] [nm [expr {$jx+0.095}]] [nm [expr {$jy+0.095}]]]
            rect metal1 [expr {$jx-0.16}] [expr {$jy-0.145}] [expr {$jx+0.16}] [expr {$jy+0.145}]
            # Metal2 landing M2W (default 0.29) wide, right edge at XS + 0.145, from M2Y0 to M2Y1 (M2.d 0.144 um2)
            rect metal2 [expr {$jx+$ml}] $m2y0 [expr {$jx+$mr}] $m2y1
            rect metal3 [expr {$jx-0.145}] [expr {$jy-0.145}] [expr {$jx+0.145}] [expr {$jy+0.145}]
            rect via1 [expr {$jx-0.10}] [expr {$jy-0.10}] [expr {$jx+0.10}] [expr {$jy+0.10}]
            rect via2 [expr {$jx-0.10}] [expr {$jy-0.10}] [expr {$jx+0.10}] [expr {$jy+0.10}]
        }
        set xa [tcl::mathfunc::min {*}$jxs]; set xb [tcl::mathfunc::max {*}$jxs]
        rect metal3 [expr {$xa-0.145}] [expr {$jy-0.10}] [expr {$xb+0.145}] [expr {$jy+0.10}]
        # the bar is part of the first net's pin (a block reaches CLK on
        # Metal3 as well as on the Metal1 strip)
        set jn0 [lindex $jnets 0]
        foreach p $pins {
            if {[lindex $p 0] eq $jn0 && [lindex $p 4] ne "strap"} {
                label_pin $jn0 [expr {$xa-0.145}] [expr {$jy-0.10}] [expr {$xb+0.145}] [expr {$jy+0.10}] signal [lindex $p 4] metal3
            }
        }
    }
    foreach kb $keep {
        lassign $kb a b c d
        lappend fixed [list _keep m2 [nm $a] [nm $b] [nm $c] [nm $d]]
    }
    # fixed shapes of different nets must not touch or come too close
    set nf [llength $fixed]
    for {set a 0} {$a < $nf} {incr a} {
        set fa [lindex $fixed $a]
        if {[lindex $fa 1] ne "m1"} continue
        for {set b [expr {$a+1}]} {$b < $nf} {incr b} {
            set fb [lindex $fixed $b]
            if {[lindex $fb 1] ne "m1" || [lindex $fa 0] eq [lindex $fb 0]} continue
            if {[route::too_close [lrange $fa 1 end] [lrange $fb 1 end]]} {
                fail "$name: Metal1 of [lindex $fa 0] and [lindex $fb 0] too close ([lrange $fa 2 end] / [lrange $fb 2 end] nm)"
            }
        }
    }
    # --- route ----------------------------------------------------------
    set xg [expr {[nm $x0] % 255}]
    if {$xg < 250} { set xg [expr {$xg + 255}] }
    set ni [expr {int(([nm $W] - $xg) / 255) + 1}]
    if {![llength $regions]} { set regions [list [list 0 $W $order]] }
    set shapes {}; set log {}; set done {}
    foreach reg $regions {
        # one region at a time (a synchroniser stage): its own nets are
        # routed inside its x range; every other shape, routed before or
        # not, is an obstacle
        lassign $reg rx0 rx1 rnets
        route::setup $xg $ni $FF_LEVELS [nm $rx0] [nm $rx1]
        foreach f [concat $fixed $done] {
            set net [lindex $f 0]
            if {$net ni $rnets && $net ni {VSS VDD}} { lset f 0 _obs }
            route::fixed {*}$f
        }
        if {[info exists ::env(SEHOLD_ROUTE_DUMP)]} {
            set fh [open $::env(SEHOLD_ROUTE_DUMP)[expr {[llength $regions] > 1 ? "_[llength $log]" : ""}] w]
            puts $fh [list route::setup $xg $ni $FF_LEVELS [nm $rx0] [nm $rx1]]
            foreach f $route::fixed { puts $fh [concat route::fixed $f] }
            close $fh
        }
        set rt0 [::tcl::clock::milliseconds]
        if {[catch {route::solve_multi $rnets 150 [list sehold::m1e_sol [concat $fixed $done]]} sol]} { fail "$name: [expr {[llength $regions] > 1 ? "x [r $rx0]..[r $rx1]: " : ""}]$sol" }
        set rs [route::shapes $sol]
        set shapes [concat $shapes $rs]
        foreach sh $rs {
            if {[lindex $sh 1] eq "via"} {
                lassign $sh n - a b c d
                set cx [expr {($a+$c)/2}]; set cy [expr {($b+$d)/2}]
                lappend done [list $n cut [expr {$cx-95}] [expr {$cy-95}] [expr {$cx+95}] [expr {$cy+95}]]
            } else { lappend done $sh }
        }
        set tries [llength [lsearch -all $route::LOG "try *"]]
        lappend log "region [r $rx0]..[r $rx1]: [lindex $route::LOG end]"
        puts "route: $name x [r $rx0]..[r $rx1]: [llength $rnets] nets in [expr {([::tcl::clock::milliseconds]-$rt0)/1000.0}] s, try $tries ([lindex $route::LOG [expr {$tries-1}]])"
        flush stdout
    }
    # bridges see every fixed shape under its own net
    route::setup $xg $ni $FF_LEVELS 0 [nm $W]
    foreach f $fixed { route::fixed {*}$f }
    set shapes [concat $shapes [route::bridges $shapes]]
    # M1.e on the finished wiring (the router's check already holds it)
    if {[catch {m1e_check $fixed $shapes} why]} { fail "$name: $why" }
    foreach s $shapes {
        lassign $s net ly a b c d
        set lay [dict get {m1 metal1 m2 metal2 via via1} $ly]
        box [expr {$a/1000.0}] [expr {$b/1000.0}] [expr {$c/1000.0}] [expr {$d/1000.0}]
        paint $lay
    }
    variable ff_log $log
}

# ---------------------------------------------------------------------------
# ACFF: 22 transistors, see cdl/sehold_acff_x1.cdl and docs/flops.md.
proc sehold::acff_rows {} {
    set n {
        {0  0.42 {VSS D/l DB}}
        {2  0.42 {VSS DB/l DBB}}
        {5  0.42 {MB DB/band N1 CLK/c8 S}}
        {9  0.42 {SB CLK/c8 N2 DBB/band M}}
        {12 0.42 {N1 M/bar VSS MB/bar N2}}
        {15 0.30 {SB S/bar VSS SB/bar S}}
        {18 0.74 {VSS SB/l Q}}
    }
    set p {
        {0  0.55 {VDD D/l DB}}
        {2  0.55 {VDD DB/l DBB}}
        {4  0.50 {VDD M/l N1 DB/band MB CLK/c8 DBB}}
        {9  0.50 {DB CLK/c8 M DBB/band N2 MB/r VDD}}
        {13 0.55 {SB S/r VDD}}
        {15 0.30 {S SB/r VDD}}
        {18 1.12 {VDD SB/l Q}}
    }
    return [dict create n $n p $p]
}

proc sehold::acff {name nsites} {
    set pins {
        {D   0.48  1.375 3.245 input}
        {CLK 4.80  0.42 4.59 input}
        {Q   10.56 1.91  2.71  output}
    }
    set keep {
        {0.38 -0.10 0.58 5.14}
        {4.70 -0.10 4.90 0.71}
        {10.46 -0.10 10.66 5.14}
    }
    ff_build $name $nsites 0.72 [acff_rows] $pins $keep {DB DBB M MB N1 N2 S SB CLK D Q}
}

# ---------------------------------------------------------------------------
# TGFF: 24 transistors, see cdl/sehold_tgff_x1.cdl and docs/flops.md.
# Columns: input inverter, master TG, master keeper and I1 in one diffusion
# chain (0-5); the clock inverters (7-9) with the CLK pad on the clock
# column 10 (CLK pin 5.76); slave TG, slave keeper and I2 (12-16); output
# inverter (18-19). Columns 6, 11 and 17 are left empty for the wiring.
# Poly never crosses the channel (the ptap/ntap ring segments run there):
# every gate has its own pad in its row.
proc sehold::tgff_rows {} {
    set n {
        {0  0.42 {VSS D/l DB CB/bar M CP/band XN MB/bar VSS M/bar MB}}
        {7  0.42 {CP CB/bar VSS CLK/c10 CB}}
        {12 0.42 {MB CP/band S CB/band YN SB/bar VSS S/bar SB}}
        {18 0.74 {VSS SB/l Q}}
    }
    set p {
        {0  0.55 {VDD D/l DB CP/bar M CB/band XP MB/bar VDD M/bar MB}}
        {7  0.55 {CP CB/bar VDD CLK/c10 CB}}
        {12 0.55 {MB CB/band S CP/band YP SB/bar VDD S/bar SB}}
        {18 1.12 {VDD SB/l Q}}
    }
    return [dict create n $n p $p]
}
proc sehold::tgff {name nsites} {
    set pins {
        {D   0.48  1.375 3.245 input}
        {CLK 5.76  1.375 3.245 input}
        {Q   10.56 1.91  2.71  output}
    }
    set keep {
        {0.38 -0.10 0.58 5.14}
        {5.66 1.20 5.86 3.42}
        {10.46 -0.10 10.66 5.14}
    }
    ff_build $name $nsites 0.72 [tgff_rows] $pins $keep {CB CP DB M MB S SB XN XP YN YP CLK D Q}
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
