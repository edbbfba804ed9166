# sehold grid router: Metal1 + Metal2 (via1) wiring of a cell's internal nets.
#
# Pure Tcl (runs in tclsh and in Magic). All coordinates are integer
# nanometres. The routing grid has x positions XG + 255*i (half the 0.51 um
# contact-column pitch, so device columns and gates both sit on it) and a
# fixed list of y levels (device rows, gate bars, the mid-cell channel, the
# bands below/above the device rows; see docs/flops.md). A route is a set of
# grid resources:
#   n1/n2  a Metal1/Metal2 point (square) at (i, l)
#   h1/h2  a Metal1/Metal2 segment from (i, l) to (i+1, l)
#   v1/v2  a Metal1/Metal2 segment from (i, l) to (i, l+1)
#   via    a via1 at (i, l) with Metal1 and Metal2 landings
# Every resource has its drawn rectangles; two resources of different nets
# conflict when any of their rectangles on a layer are closer than the kit's
# spacing (M1.b 0.18, M2.b 0.21, V1.b 0.22; box metric, conservative). Fixed
# shapes (device contact strips, gate pads, rails, pins, keep-outs) block
# every resource that comes too close unless they belong to the same net;
# a resource that touches a fixed shape of its own net connects to it.
#
# Nets are routed one at a time (shortest paths from the connected part of
# the net to the next unconnected fixed component), with negotiated
# congestion (PathFinder): conflicts raise a history cost and the nets are
# routed again until no two nets conflict. route::solve fails with a clear
# message when it cannot find a conflict-free routing.

namespace eval route {
    variable W1 130     ;# half width of Metal1 wire (0.26 um wires)
    variable W2 100     ;# half width of Metal2 wire (0.20 um wires)
    variable LAND 145   ;# half size of via1 landings on Metal2 (and Metal1 in y)
    variable LAND1X 160 ;# half width of via1 landings on Metal1 (0.32 x 0.29: M1.d area)
    variable CUT 95     ;# half size of the via1 cut
    variable BANDUP 25  ;# Metal1 wire at level 0 drawn this much shorter at its bottom (M1.e)
    variable SP [dict create m1 180 m2 210 cut 220]
    variable COST [dict create h1 1.0 v1 2.0 h2 2.5 v2 3.0 via 4.0 n1 0.0 n2 0.0]
}

# route::setup XG NI YLEVELS XMIN XMAX
proc route::setup {xg ni ylevels xmin xmax} {
    variable XG $xg; variable NI $ni; variable YL $ylevels; variable NL [llength $ylevels]
    variable XMIN $xmin; variable XMAX $xmax
    variable fixed {}; variable nets {}; variable LOG {}; variable BEST {}; variable HARD 0; variable BUILT 0
    variable R; variable CONF; variable BLK; variable TOUCH
    array unset R; array unset CONF; array unset BLK; array unset TOUCH
}

proc route::fixed {net layer x0 y0 x1 y1} {
    variable fixed; variable nets
    lappend fixed [list $net $layer [expr {int(round($x0))}] [expr {int(round($y0))}] \
        [expr {int(round($x1))}] [expr {int(round($y1))}]]
    if {$net ne "" && [string index $net 0] ne "_" && $net ni $nets} { lappend nets $net }
}

proc route::x {i} { variable XG; expr {$XG + 255 * $i} }
proc route::y {l} { variable YL; lindex $YL $l }

# rectangles of a resource: list of {layer x0 y0 x1 y1}
proc route::rects {res} {
    variable W1; variable W2; variable LAND; variable CUT; variable LAND1X; variable BANDUP
    lassign [split $res ,] t i l
    set x [x $i]; set y [y $l]
    switch $t {
        n1 {
            # at the bottom band (level 0) a wire keeps 0.22 um from the wide
            # VSS rail (M1.e, any run length): drawn 0.025 um higher
            set lo [expr {$l == 0 ? $y - $W1 + $BANDUP : $y - $W1}]
            return [list [list m1 [expr {$x-$W1}] $lo [expr {$x+$W1}] [expr {$y+$W1}]]]
        }
        n2 { return [list [list m2 [expr {$x-$W2}] [expr {$y-$W2}] [expr {$x+$W2}] [expr {$y+$W2}]]] }
        h1 {
            set lo [expr {$l == 0 ? $y - $W1 + $BANDUP : $y - $W1}]
            return [list [list m1 [expr {$x-$W1}] $lo [expr {[x [expr {$i+1}]]+$W1}] [expr {$y+$W1}]]]
        }
        v1 { return [list [list m1 [expr {$x-$W1}] [expr {$y-$W1}] [expr {$x+$W1}] [expr {[y [expr {$l+1}]]+$W1}]]] }
        h2 { return [list [list m2 [expr {$x-$W2}] [expr {$y-$W2}] [expr {[x [expr {$i+1}]]+$W2}] [expr {$y+$W2}]]] }
        v2 { return [list [list m2 [expr {$x-$W2}] [expr {$y-$W2}] [expr {$x+$W2}] [expr {[y [expr {$l+1}]]+$W2}]]] }
        via {
            return [list \
                [list m1 [expr {$x-$LAND1X}] [expr {$y-$LAND}] [expr {$x+$LAND1X}] [expr {$y+$LAND}]] \
                [list m2 [expr {$x-$LAND}] [expr {$y-$LAND}] [expr {$x+$LAND}] [expr {$y+$LAND}]] \
                [list cut [expr {$x-$CUT}] [expr {$y-$CUT}] [expr {$x+$CUT}] [expr {$y+$CUT}]]]
        }
    }
}

# gap of two boxes along x and y (negative: overlap)
proc route::gaps {a b} {
    lassign $a la ax0 ay0 ax1 ay1
    lassign $b lb bx0 by0 bx1 by1
    list [expr {max($ax0-$bx1, $bx0-$ax1)}] [expr {max($ay0-$by1, $by0-$ay1)}]
}
proc route::too_close {a b} {
    variable SP
    if {[lindex $a 0] ne [lindex $b 0]} { return 0 }
    set s [dict get $SP [lindex $a 0]]
    lassign [gaps $a $b] gx gy
    expr {$gx < $s && $gy < $s}
}
proc route::touches {a b} {
    if {[lindex $a 0] ne [lindex $b 0]} { return 0 }
    lassign [gaps $a $b] gx gy
    expr {$gx <= 0 && $gy <= 0}
}

# Build the resource list, the conflict lists and the fixed-shape relations.
proc route::build {} {
    variable NI; variable NL; variable R; variable CONF; variable BLK; variable TOUCH
    variable fixed; variable XMIN; variable XMAX; variable RES; variable comp; variable ncomp
    variable W1; variable LAND
    set RES {}
    for {set i 0} {$i < $NI} {incr i} {
        set xi [x $i]
        if {$xi - $LAND < $XMIN || $xi + $LAND > $XMAX} continue
        set xok1 [expr {[x [expr {$i+1}]] + $LAND <= $XMAX}]
        for {set l 0} {$l < $NL} {incr l} {
            foreach t {n1 n2 via} { lappend RES "$t,$i,$l" }
            if {$xok1} { lappend RES "h1,$i,$l" "h2,$i,$l" }
            if {$l < $NL-1} { lappend RES "v1,$i,$l" "v2,$i,$l" }
        }
    }
    foreach r $RES { set R($r) [rects $r]; set CONF($r) {}; set BLK($r) {}; set TOUCH($r) {} }
    # conflicts between resources (neighbourhood only)
    foreach r $RES {
        lassign [split $r ,] t i l
        for {set di -3} {$di <= 3} {incr di} {
            for {set dl -2} {$dl <= 2} {incr dl} {
                set i2 [expr {$i+$di}]; set l2 [expr {$l+$dl}]
                foreach t2 {n1 n2 h1 h2 v1 v2 via} {
                    set r2 "$t2,$i2,$l2"
                    if {![info exists R($r2)] || [string compare $r2 $r] <= 0} continue
                    set hit 0
                    foreach a $R($r) { foreach b $R($r2) { if {[too_close $a $b]} { set hit 1; break } }; if {$hit} break }
                    if {$hit} { lappend CONF($r) $r2; lappend CONF($r2) $r }
                }
            }
        }
    }
    # fixed shapes: components per net (touching shapes merge)
    set n [llength $fixed]
    for {set k 0} {$k < $n} {incr k} { set par($k) $k }
    for {set a 0} {$a < $n} {incr a} {
        for {set b [expr {$a+1}]} {$b < $n} {incr b} {
            set fa [lindex $fixed $a]; set fb [lindex $fixed $b]
            if {[lindex $fa 0] ne [lindex $fb 0]} continue
            if {[touches [lrange $fa 1 end] [lrange $fb 1 end]]} {
                set ra [find par $a]; set rb [find par $b]
                if {$ra != $rb} { set par($ra) $rb }
            }
        }
    }
    array unset comp
    set ncomp 0
    for {set k 0} {$k < $n} {incr k} {
        set rt [find par $k]
        if {![info exists cid($rt)]} { set cid($rt) $ncomp; incr ncomp }
        set comp($k) $cid($rt)
    }
    variable COMPNET
    array unset COMPNET
    for {set k 0} {$k < $n} {incr k} { set COMPNET($comp($k)) [lindex $fixed $k 0] }
    # relation of every resource to the fixed shapes
    set k 0
    foreach f $fixed {
        set fnet [lindex $f 0]; set fr [lrange $f 1 end]
        lassign $fr fl fx0 fy0 fx1 fy1
        foreach r $RES {
            lassign [split $r ,] t i l
            set xi [x $i]; set yl [y $l]
            # quick reject: anything further than 1 um away
            if {$xi < $fx0 - 1000 || $xi > $fx1 + 1000 || $yl < $fy0 - 1200 || $yl > $fy1 + 1200} continue
            foreach a $R($r) {
                if {[too_close $a $fr]} {
                    if {[touches $a $fr] && $fnet ne "" && [string index $fnet 0] ne "_"} {
                        if {$t eq "n1" && [lsearch -exact $TOUCH($r) $comp($k)] < 0} { lappend TOUCH($r) $comp($k) }
                        if {[lsearch -exact $BLK($r) $fnet] < 0} { lappend BLK($r) $fnet }
                    } else {
                        if {[lsearch -exact $BLK($r) $fnet] < 0} { lappend BLK($r) $fnet }
                    }
                }
            }
        }
        incr k
    }
}

proc route::find {arrname k} {
    upvar $arrname p
    while {$p($k) != $k} { set k $p($k) }
    return $k
}

# usable by net?
proc route::ok {r net} {
    variable BLK
    foreach b $BLK($r) { if {$b ne $net} { return 0 } }
    return 1
}

proc route::rcost {r net} {
    variable COST; variable HIST; variable OWN; variable CONF; variable PF; variable HARD
    set t [lindex [split $r ,] 0]
    set b [dict get $COST $t]
    set occ 0
    foreach o $OWN($r) { if {$o ne $net} { incr occ } }
    foreach c $CONF($r) { foreach o $OWN($c) { if {$o ne $net} { incr occ } } }
    if {$HARD} { if {$occ} { return 1e9 } else { return [expr {$b + 0.2}] } }
    expr {($b + 0.2 + $HIST($r)) * (1.0 + $PF * $occ)}
}

# all permutations of a list
proc route::perms {l} {
    if {[llength $l] <= 1} { return [list $l] }
    set out {}
    foreach x $l {
        set rest [lsearch -all -inline -not -exact $l $x]
        foreach p [perms $rest] { lappend out [concat [list $x] $p] }
    }
    return $out
}

# End game: re-route the given nets one after another, each treating every
# other net's wiring as a hard obstacle, trying every order. Returns the new
# solution or "" when no order works.
proc route::endgame {sol cnets} {
    variable OWN; variable HARD
    if {[llength $cnets] > 5} { return "" }
    set HARD 1
    foreach perm [perms $cnets] {
        set trial $sol
        foreach n $cnets { foreach r [dict get $trial $n] { set k [lsearch -exact $OWN($r) $n]; if {$k >= 0} { set OWN($r) [lreplace $OWN($r) $k $k] } } }
        set okall 1
        set added {}
        foreach n $perm {
            if {[catch {route_net $n} rs] || [path_cost_hard $rs $n] >= 1e9} { set okall 0; break }
            dict set trial $n $rs
            foreach r $rs { lappend OWN($r) $n }
            lappend added $n
        }
        if {$okall} { set HARD 0; return $trial }
        # undo
        foreach n $added { foreach r [dict get $trial $n] { set k [lsearch -exact $OWN($r) $n]; if {$k >= 0} { set OWN($r) [lreplace $OWN($r) $k $k] } } }
        foreach n $cnets { foreach r [dict get $sol $n] { lappend OWN($r) $n } }
    }
    set HARD 0
    return ""
}

proc route::path_cost_hard {rs net} {
    set c 0.0
    foreach r $rs { set c [expr {$c + [rcost $r $net]}] }
    return $c
}

# neighbours of node res n (n1,i,l / n2,i,l): list of {edge-res next-node}
proc route::nbrs {n} {
    variable R
    lassign [split $n ,] t i l
    set k [string index $t 1]
    set out {}
    set e "h$k,$i,$l";               if {[info exists R($e)]} { lappend out $e "n$k,[expr {$i+1}],$l" }
    set e "h$k,[expr {$i-1}],$l";    if {[info exists R($e)]} { lappend out $e "n$k,[expr {$i-1}],$l" }
    set e "v$k,$i,$l";               if {[info exists R($e)]} { lappend out $e "n$k,$i,[expr {$l+1}]" }
    set e "v$k,$i,[expr {$l-1}]";    if {[info exists R($e)]} { lappend out $e "n$k,$i,[expr {$l-1}]" }
    set o [expr {$k == 1 ? 2 : 1}]
    lappend out "via,$i,$l" "n$o,$i,$l"
    return $out
}

# binary heap on a list of {key ...} elements (smallest key first)
proc route::heap_push {hv x} {
    upvar $hv h
    lappend h $x
    set i [expr {[llength $h] - 1}]
    set k [lindex $x 0]
    while {$i > 0} {
        set p [expr {($i - 1) / 2}]
        if {[lindex $h $p 0] <= $k} break
        lset h $i [lindex $h $p]
        set i $p
    }
    lset h $i $x
}
proc route::heap_pop {hv} {
    upvar $hv h
    set top [lindex $h 0]
    set last [lindex $h end]
    set h [lreplace $h end end]
    set n [llength $h]
    if {$n == 0} { return $top }
    set i 0
    set k [lindex $last 0]
    while {1} {
        set l [expr {2*$i + 1}]
        if {$l >= $n} break
        set r [expr {$l + 1}]
        set c $l
        if {$r < $n && [lindex $h $r 0] < [lindex $h $l 0]} { set c $r }
        if {[lindex $h $c 0] >= $k} break
        lset h $i [lindex $h $c]
        set i $c
    }
    lset h $i $last
    return $top
}
# admissible estimate: horizontal steps cost >= 1.2, level steps >= 2.2
proc route::h_est {node tlist} {
    lassign [split $node ,] - i l
    set best 1e18
    foreach {ti tl} $tlist {
        set v [expr {abs($ti - $i) * 1.2 + abs($tl - $l) * 2.2}]
        if {$v < $best} { set best $v }
    }
    return $best
}

# Route one net; returns its resource list or an error.
proc route::route_net {net} {
    variable RES; variable TOUCH; variable COMPNET; variable ncomp; variable R
    set comps {}
    for {set c 0} {$c < $ncomp} {incr c} { if {$COMPNET($c) eq $net} { lappend comps $c } }
    if {[llength $comps] < 2} { return {} }
    # nodes touching each component
    foreach r $RES {
        if {[string match n1,* $r]} { foreach c $TOUCH($r) { lappend tn($c) $r } }
    }
    foreach c $comps {
        if {![info exists tn($c)]} { error "route: net $net: a fixed shape (component $c) touches no usable grid point" }
    }
    set done [list [lindex $comps 0]]
    set tree {}
    set treenodes $tn([lindex $comps 0])
    while {[llength $done] < [llength $comps]} {
        # targets
        array unset tgt
        foreach c $comps { if {$c ni $done} { foreach r $tn($c) { set tgt($r) $c } } }
        # A* from the connected part to the nearest unconnected piece
        # (binary heap of {cost node}; heuristic: grid distance to the
        # nearest target times the cheapest step cost)
        set tlist {}
        foreach {r c} [array get tgt] { lassign [split $r ,] - ti tl; lappend tlist $ti $tl }
        array unset dist; array unset prev; array unset closed
        set heap {}
        foreach s $treenodes {
            if {[ok $s $net]} {
                set dist($s) 0.0; set prev($s) ""
                heap_push heap [list [h_est $s $tlist] 0.0 $s]
            }
        }
        set found ""
        while {[llength $heap]} {
            lassign [heap_pop heap] f d u
            if {[info exists closed($u)]} continue
            set closed($u) 1
            if {[info exists tgt($u)]} { set found $u; break }
            foreach {e v} [nbrs $u] {
                if {![info exists R($v)] || ![info exists R($e)]} continue
                if {[info exists closed($v)]} continue
                if {![ok $e $net] || ![ok $v $net]} continue
                set nd [expr {$d + [rcost $e $net] + [rcost $v $net]}]
                if {![info exists dist($v)] || $nd < $dist($v) - 1e-9} {
                    set dist($v) $nd; set prev($v) [list $u $e]
                    heap_push heap [list [expr {$nd + [h_est $v $tlist]}] $nd $v]
                }
            }
        }
        if {$found eq ""} { error "route: net $net: no path to its remaining pieces" }
        # back-trace
        set v $found
        while {$prev($v) ne ""} {
            lassign $prev($v) u e
            lappend tree $v $e
            if {[string match via,* $e]} {
                # both landings: n1 and n2 at this point
                lappend tree $u
            }
            lappend treenodes $v
            set v $u
        }
        lappend tree $v
        # components now reached: every component touched by a tree n1 node
        foreach r $tree {
            if {[string match n1,* $r]} { foreach c $TOUCH($r) { if {$c ni $done && $COMPNET($c) eq $net} { lappend done $c; foreach q $tn($c) { lappend treenodes $q } } } }
        }
        set treenodes [lsort -unique $treenodes]
    }
    return [lsort -unique $tree]
}

# Solve with a few deterministic restarts (negotiation parameters and net
# order); the first conflict-free result wins.
# CHECK (optional) is a command called with a conflict-free solution; an
# error from it rejects that solution and the next try goes on.
proc route::solve_multi {order {maxit 150} {check ""}} {
    variable P_PF0; variable P_PFG; variable P_PFMAX; variable P_HINC; variable LOG
    set tries {
        {0.5 1.1 8 0.4 0} {0.3 1.05 3 0.3 0} {0.5 1.1 8 0.4 1} {1 1.1 20 1 0}
        {0.3 1.05 3 0.3 2} {0.5 1.1 8 0.4 3} {0.3 1.05 3 0.3 1} {0.5 1.1 8 0.4 2}
        {0.3 1.05 3 0.3 3} {0.5 1.1 8 0.4 4} {0.3 1.05 3 0.3 4} {0.5 1.1 8 0.4 5}
    }
    set all {}
    foreach t $tries {
        lassign $t P_PF0 P_PFG P_PFMAX P_HINC rot
        set o $order
        for {set k 0} {$k < $rot} {incr k} { set o [concat [lrange $o 1 end] [lindex $o 0]] }
        if {![catch {solve $o $maxit} sol]} {
            if {$check ne "" && [catch {{*}$check $sol} why]} {
                lappend all "try [list $t]: rejected: $why"
                continue
            }
            lappend all "try [list $t]: [lindex $LOG end]"
            set LOG [concat $all $LOG]
            return $sol
        }
        lappend all "try [list $t]: $sol"
    }
    set LOG $all
    error "route: no conflict-free routing ([join $all {; }])"
}

# Solve all nets. Returns a dict net -> resource list.
# Iteration 1 routes every net; later iterations rip up and re-route only the
# nets involved in a conflict, in a (seeded, reproducible) shuffled order.
proc route::solve {{order {}} {maxit 200}} {
    variable RES; variable HIST; variable OWN; variable PF; variable nets; variable CONF
    variable P_PF0; variable P_PFG; variable P_PFMAX; variable P_HINC; variable LOG; variable BEST
    foreach {v d} {P_PF0 0.5 P_PFG 1.1 P_PFMAX 8.0 P_HINC 0.4} { if {![info exists $v]} { set $v $d } }
    variable BUILT
    if {!$BUILT} { build; set BUILT 1 }
    foreach r $RES { set HIST($r) 0.0; set OWN($r) {} }
    set LOG {}
    if {$order eq ""} { set order $nets }
    foreach n $nets { if {$n ni $order} { lappend order $n } }
    set PF $P_PF0
    set sol [dict create]
    set todo $order
    set seed 12345
    for {set it 1} {$it <= $maxit} {incr it} {
        foreach n $todo {
            if {[dict exists $sol $n]} { foreach r [dict get $sol $n] { set k [lsearch -exact $OWN($r) $n]; if {$k >= 0} { set OWN($r) [lreplace $OWN($r) $k $k] } } }
            set rs [route_net $n]
            dict set sol $n $rs
            foreach r $rs { lappend OWN($r) $n }
        }
        # conflicts
        set bad 0
        set cnets {}
        foreach r $RES {
            if {![llength $OWN($r)]} continue
            set mine [lsort -unique $OWN($r)]
            set clash [expr {[llength $mine] > 1}]
            set others {}
            foreach c $CONF($r) { foreach o $OWN($c) { if {$o ni $mine} { set clash 1; lappend others $o } } }
            if {$clash} {
                incr bad
                set HIST($r) [expr {$HIST($r) + $P_HINC}]
                foreach o [concat $mine $others] { if {$o ni $cnets} { lappend cnets $o } }
            }
        }
        lappend LOG "iteration $it: $bad conflicting resources ([llength $cnets] nets)"
        if {![info exists bestbad] || $bad < $bestbad} { set bestbad $bad; set BEST $sol }
        if {$bad == 0} { return $sol }
        if {$it % 10 == 0 && [llength $cnets] <= 5} {
            set eg [endgame $sol $cnets]
            if {$eg ne ""} { lappend LOG "end game solved [llength $cnets] nets"; return $eg }
        }
        set PF [expr {min($PF * $P_PFG, $P_PFMAX)}]
        # shuffle the conflicting nets (linear congruential generator: reproducible)
        set todo {}
        foreach n $cnets {
            set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
            lappend todo [list $seed $n]
        }
        set todo [lmap x [lsort -integer -index 0 $todo] {lindex $x 1}]
    }
    error "route: no conflict-free routing after $maxit iterations ([lindex $LOG end])"
}

# Rectangles to draw for a solution: list of {net layer x0 y0 x1 y1}
# (layer m1, m2 or via; via rectangles are the 0.20 um via1 areas).
proc route::shapes {sol} {
    variable W1; variable W2; variable LAND; variable LAND1X
    set out {}
    dict for {net rs} $sol {
        foreach r $rs {
            lassign [split $r ,] t i l
            set x [x $i]; set y [y $l]
            switch $t {
                via {
                    lappend out [list $net via [expr {$x-100}] [expr {$y-100}] [expr {$x+100}] [expr {$y+100}]]
                    lappend out [list $net m1 [expr {$x-$LAND1X}] [expr {$y-$LAND}] [expr {$x+$LAND1X}] [expr {$y+$LAND}]]
                    lappend out [list $net m2 [expr {$x-$LAND}] [expr {$y-$LAND}] [expr {$x+$LAND}] [expr {$y+$LAND}]]
                }
                default {
                    foreach rr [rects $r] { lappend out [concat [list $net] $rr] }
                }
            }
        }
    }
    return $out
}

# Same-net pieces closer than the spacing rule but not touching (a notch the
# DRC would flag): return filler rectangles that close the gap.
proc route::bridges {shapes} {
    variable SP; variable fixed
    set all $shapes
    foreach f $fixed { if {[string index [lindex $f 0] 0] ne "_"} { lappend all $f } }
    set out {}
    set n [llength $all]
    for {set a 0} {$a < $n} {incr a} {
        set sa [lindex $all $a]
        for {set b [expr {$a+1}]} {$b < $n} {incr b} {
            set sb [lindex $all $b]
            if {[lindex $sa 0] ne [lindex $sb 0] || [lindex $sa 1] ne [lindex $sb 1]} continue
            set ly [lindex $sa 1]
            if {$ly eq "via"} continue
            lassign [gaps [lrange $sa 1 end] [lrange $sb 1 end]] gx gy
            set s [dict get $SP $ly]
            if {!($gx < $s && $gy < $s) || ($gx <= 0 && $gy <= 0)} continue
            lassign $sa - - ax0 ay0 ax1 ay1
            lassign $sb - - bx0 by0 bx1 by1
            if {$gx <= 0} {
                set x0 [expr {max($ax0,$bx0)}]; set x1 [expr {min($ax1,$bx1)}]
                set y0 [expr {min($ay1,$by1)}]; set y1 [expr {max($ay0,$by0)}]
            } elseif {$gy <= 0} {
                set y0 [expr {max($ay0,$by0)}]; set y1 [expr {min($ay1,$by1)}]
                set x0 [expr {min($ax1,$bx1)}]; set x1 [expr {max($ax0,$bx0)}]
            } else {
                # diagonal near-miss: fill the corner box
                set x0 [expr {min($ax1,$bx1)}]; set x1 [expr {max($ax0,$bx0)}]
                set y0 [expr {min($ay1,$by1)}]; set y1 [expr {max($ay0,$by0)}]
            }
            # a bridge narrower than the layer's minimum width would leave a
            # neck (M1.a / M2.a; two via landings at diagonal neighbours of
            # the band and N-row levels): run one shape's full width across
            # the gap and over the other instead, whichever keeps its spacing
            # to every other net
            set mw [dict get {m1 160 m2 200} $ly]
            set cands {}
            if {$gx <= 0 && $x1 - $x0 < $mw} {
                set ylo [expr {min($ay0,$by0)}]; set yhi [expr {max($ay1,$by1)}]
                set cands [list [list $ax0 $ylo $ax1 $yhi] [list $bx0 $ylo $bx1 $yhi]]
            }
            if {$gy <= 0 && $gx > 0 && $y1 - $y0 < $mw} {
                set xlo [expr {min($ax0,$bx0)}]; set xhi [expr {max($ax1,$bx1)}]
                set cands [list [list $xlo $ay0 $xhi $ay1] [list $xlo $by0 $xhi $by1]]
            }
            foreach cand $cands {
                set clash 0
                foreach o $all {
                    if {[lindex $o 1] ne $ly || [lindex $o 0] eq [lindex $sa 0]} continue
                    if {[too_close [concat $ly $cand] [lrange $o 1 end]]} { set clash 1; break }
                }
                if {!$clash} { lassign $cand x0 y0 x1 y1; break }
            }
            lappend out [list [lindex $sa 0] $ly $x0 $y0 $x1 $y1]
        }
    }
    return $out
}
