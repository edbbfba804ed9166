# xcheck/reports.tcl: re-measure the figures of the committed reports with
# the independent suite's own decks, at each report's stated conditions.
#
#   tclsh xcheck/reports.tcl [-jobs N] [-work DIR] [-cells "A B"]
#                            [-cells-report FILE] [-flops-report FILE] [-rows FILE]
#
# One line per figure:  ok|FAIL report cell figure report=.. sim=.. ratio=..
# (values in the report's units, ratio = report / sim), then
# "reports: N ok, M FAIL".  Exit 0 all ok, 1 on a FAIL, 2 on a tool error
# (kit, netlist, a report whose table or stated method is not the one
# reproduced here).  Limits: xcheck/tolerances.tcl.  Shares no code with
# char/ or bench/; only the reports' own Method texts are read.
#
# Method (what the reports state, rebuilt here):
# reports/cells.md, sehold rows only (kit columns are not ours):
#  - FO4: a 0->VDD->0 linear ramp, 50 ps 0-100 %, drives one copy of the
#    cell (driver); the driver drives the cell under test (through a 0 V
#    source, the ammeter) and three more copies; the cell under test drives
#    four copies (outputs open).  tpd: DUT input 50 % -> output 50 %, named
#    by the output edge; slew: output 20-80 %; Cin A: charge through the
#    ammeter over one input transition / VDD, mean of the rising and the
#    falling transition.
#  - Tie cells: Vout with the output open; drive: the current the output
#    delivers into a source holding it at the opposite rail (the rail is
#    chosen from the measured open level).
# reports/flops.md, sehold rows only:
#  - Timing fixture: CLK pin driven by an extracted sehold_inv_x2, D pin by
#    an extracted sehold_inv_x1, each fed by a tanh source with 50 ps 20-80 %
#    edges (tau = 25 ps / ln 2); Q loaded by four sehold_inv_x1 inputs.
#    Clock period P, first rising edge T0 (ours: the report states none).
#  - CLK->Q: D changes 1 ns before a capture edge that follows N flush
#    edges with D old (N stages: 1, or the synchroniser's 2 / 3); Q must
#    stay old until edge 2N-1 and cross once, after it; CLK pin 50 % to
#    Q 50 % of that last edge.  rise/fall name the Q edge.
#  - Setup/hold: N flush edges, one capture edge, the clock stays high.
#    Metric: CLK pin 50 % to Q's last 50 % crossing (flop), or to the last
#    time the first stage's slave latch nodes differ by VDD/2 towards their
#    final side (synchroniser).  A run passes when the new value is
#    captured (Q, or the slave on the side the nominal run settles on) and
#    the metric is <= 1.1 x nominal (nominal: D 1 ns before the edge).
#    setup rise/fall: D rises/falls x before the clock.  hold rise/fall name
#    the D edge AFTER the clock: hold rise = D 1 -> 0 1 ns before the edge
#    and back 0 -> 1 at x after it (captures 0); hold fall the mirror.
#    x is bisected at the sources: the bracket ends are checked first, then
#    STEPS halvings (1.4 ns / 2^11 = 0.7 ps); the figure is the D-to-CLK
#    offset at the pins (50 % to 50 %), the mean of the two final bracket
#    runs' offsets.  Every search of every cell runs in lock step (one
#    parallel batch per halving).
#  - Slave latch of a synchroniser's first stage: candidate pairs are found
#    by topology in the extracted netlist (nodes X, Y where X gates an NMOS
#    path from Y to VSS and a PMOS path from Y to VDD of at most two devices,
#    and Y likewise X: a latch of inverters or clocked inverters); they are
#    brought out as extra subckt ports.  The first stage's slave is the one
#    pair that flips after the capture edge in both nominal one-edge runs
#    (the master flipped before it, the next stage's master is opaque while
#    the clock stays high).
#  - CLK cap, clock energy, leakage: CLK pin on an ideal source (50 ps 20-80 %
#    linear edges, period 4 ns), D held at 0 and at 1 by a source, the cell
#    on its own VDD source.  N+1 rising edges fill the pipeline, then one
#    measured period [t_r - P/4, t_r + 3P/4]: CLK cap = charge into the pin
#    over the rising and over the falling half / VDD; cell energy per edge =
#    VDD x charge from the cell's VDD over the period / 2; + CLK pin = that
#    + VDD x the rising half's pin charge / 2; each the mean of D = 0, 1.
#    Then 500 ns with CLK high and 500 ns with CLK low: leakage = VDD x the
#    mean VDD current over the last 50 ns of each; mean and max of the four.
# Unit conversions to the tolerance table: ps -> ns, fF -> pF, fJ -> pJ,
# nW -> pW, V -> fraction of VDD (level), uA (current).
set XDIR [file dirname [file normalize [info script]]]
source $XDIR/spice.tcl
source $XDIR/tolerances.tcl
# what a cell is (its stage count): the manifest, cells/cells.tcl (a declared fact, no shared code path)
source [file join $XDIR .. tcl manifest.tcl]

namespace eval xr {
    variable nok 0
    variable nfail 0
    variable ROWS {}
    # timing fixture (ns): period, first rising CLK edge, D before the edge
    # for the nominal run, time followed after the last edge
    variable P 1.6
    variable T0 0.3
    variable EARLY 1.0
    variable AFTER 1.5
    variable MAXSTEP 5p
    # source offset brackets (ns) and halvings
    variable SETUP_RANGE {-0.4 1.0}
    variable HOLD_RANGE {-0.8 0.6}
    variable STEPS 11
    # power/leakage bench: period (ns), flat segments (ns)
    variable PP 4.0
    variable FLAT 500.0
    # largest steps of the energy and the leakage decks
    variable EMAXSTEP 5p
    variable LMAXSTEP 0.5n
    variable PUSH 1.10
}

# ---------------------------------------------------------------- output
proc xr::fmt {x} { if {[string is double -strict $x]} { format %.6g $x } else { return $x } }
proc xr::progress {msg} { puts "progress: $msg"; flush stdout }
# rep, sim in the report's unit; scale converts both to the table's unit
# column, pos: where the figure stands in the report (pos 0/1 of "a / b",
# -1 for a single value); kept for -rows (the limit cases edit that place)
proc xr::row {report cell figure rep sim kind scale column pos} {
    variable nok; variable nfail; variable ROWS
    if {![string is double -strict $sim] || ![string is double -strict $rep]} {
        set ok 0; set ratio -
    } else {
        set ok [xtol::ok $kind [expr {$rep*$scale}] [expr {$sim*$scale}]]
        set ratio [expr {$sim == 0 ? "-" : [format %.4f [expr {double($rep)/$sim}]]}]
    }
    incr [expr {$ok ? "nok" : "nfail"}]
    lappend ROWS [list [expr {$ok ? "ok" : "FAIL"}] $report $cell $figure $rep $sim $kind $scale $column $pos]
    puts "[expr {$ok ? "ok" : "FAIL"}] $report $cell $figure report=[fmt $rep] sim=[fmt [expr {$sim eq {} ? "none" : $sim}]] ratio=$ratio"
    flush stdout
}

# ---------------------------------------------------------------- reports
proc xr::slurp {file} {
    if {![file exists $file]} { xsp::fail "report $file not found" }
    set f [open $file]; set s [read $f]; close $f; return $s
}
# The first markdown table after the line matching 'after' whose header has
# every column of 'need': a list of dicts column -> text.
proc xr::table {file text after need} {
    set lines [split $text \n]
    set i [lsearch -regexp $lines $after]
    if {$i < 0} { xsp::fail "$file: no section matching '$after'" }
    for {} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![string match |* $l]} continue
        set head [lmap c [lrange [split $l |] 1 end-1] { string trim $c }]
        if {[llength [lmap n $need { if {$n in $head} continue; set n }]]} continue
        set rows {}
        for {incr i 2} {$i < [llength $lines] && [string match |* [lindex $lines $i]]} {incr i} {
            set r [dict create]
            foreach h $head c [lrange [split [lindex $lines $i] |] 1 end-1] { dict set r $h [string trim $c] }
            lappend rows $r
        }
        return $rows
    }
    xsp::fail "$file: no table with columns [join $need {, }] after '$after'"
}
# The reproduced method must still be the one the report states.
proc xr::method {file text phrases} {
    set norm [regsub -all {\s+} $text { }]
    foreach p $phrases {
        if {[string first $p $norm] < 0} { xsp::fail "$file: the stated method no longer says \"$p\": this bench reproduces that method" }
    }
}
# "a / b" -> {a b}
proc xr::pair {file cell col s} {
    set v [lmap x [split $s /] { string trim $x }]
    if {[llength $v] != 2 || ![string is double -strict [lindex $v 0]] || ![string is double -strict [lindex $v 1]]} {
        xsp::fail "$file: $cell: column '$col' is '$s', not 'a / b'"
    }
    return $v
}

# ---------------------------------------------------------------- decks
# Subckt text and ports of the cells a deck uses.
proc xr::netlist {cell} {
    variable NET
    if {![info exists NET($cell)]} { set NET($cell) [xsp::netlist $cell $xsp::ROOT/build/spice/$cell.pex.spice] }
    return $NET($cell)
}
proc xr::inst {name ports cell conn} {
    set s $name
    foreach p $ports {
        if {![dict exists $conn $p]} { xsp::fail "$cell: port $p has no connection in this bench" }
        append s " [dict get $conn $p]"
    }
    return "$s $cell\n"
}
proc xr::deck {cond title subckts body tran vecs} {
    set s [xsp::head $cond $title]
    foreach t $subckts { append s $t }
    append s $body ".control\ntran $tran\nwrdata @DAT@ [join $vecs]\necho xcheck_end\n.endc\n.end\n"
}
# Pin-level tanh edges (times in ns, alternating from level v0), inverted at
# the source: the driver inverter restores the pin's sense.
proc xr::tanh_src {name node v0 edges vdd} {
    set tau [expr {0.025 / log(2.0)}]
    set e $v0; set lev $v0
    foreach t $edges {
        append e [format {%+d*0.5*(1+tanh((time-%.7e)/%.7e))} [expr {$lev ? -1 : 1}] [expr {$t*1e-9}] [expr {$tau*1e-9}]]
        set lev [expr {1 - $lev}]
    }
    return "$name $node 0 V=$vdd*(1-($e))\n"
}
# last crossing of level in direction dir after t0 (s), {} if none
proc xr::lastcross {w n level dir t0} {
    set last {}
    for {set k 1} {[set t [xsp::cross $w $n $level $dir $t0 $k]] ne {}} {incr k} { set last $t }
    return $last
}

# ---------------------------------------------------------------- cells.md
proc xr::fo4_deck {cond cell} {
    lassign [netlist $cell] net ports
    if {[llength $ports] != 4 || [lrange $ports 0 1] ne {VDD VSS}} { xsp::fail "$cell: ports '$ports' are not VDD VSS IN OUT" }
    lassign [lrange $ports 2 3] A Y
    set vdd [dict get $cond vdd]
    set s "Vdd vdd 0 $vdd\nVin nin 0 [xsp::ramps 0 $vdd {{0.3 0.05} {2.3 0.05}} 1.0]\nVm na nb 0\n"
    set c [dict create VDD vdd VSS 0]
    append s [inst Xdrv $ports $cell [dict replace $c $A nin $Y na]]
    append s [inst Xdut $ports $cell [dict replace $c $A nb $Y ny]]
    foreach i {1 2 3} { append s [inst Xs$i $ports $cell [dict replace $c $A na $Y so$i]] }
    foreach i {1 2 3 4} { append s [inst Xl$i $ports $cell [dict replace $c $A ny $Y lo$i]] }
    deck $cond "$cell FO4" [list $net] $s "1p 4.3n 0 $xr::MAXSTEP" {v(nb) v(ny) i(vm)}
}
# {tpd_rise tpd_fall slew_rise slew_fall cin} in ps and fF
proc xr::fo4_measure {cond f} {
    set vdd [dict get $cond vdd]; set h [expr {$vdd/2}]
    set w [xsp::wave $f {v(nb) v(ny) i(vm)}]
    set r [dict create]; set q {}
    foreach t1 {0.1e-9 2.1e-9} t2 {2.1e-9 4.3e-9} {
        set a0 [xsp::at $w v(nb) $t1]; set a1 [xsp::at $w v(nb) [expr {$t2 - 0.05e-9}]]
        set y0 [xsp::at $w v(ny) $t1]; set y1 [xsp::at $w v(ny) [expr {$t2 - 0.05e-9}]]
        if {abs($y1 - $y0) < $h || abs($a1 - $a0) < $h} continue
        set idir [expr {$a1 > $a0 ? "rise" : "fall"}]
        set odir [expr {$y1 > $y0 ? "rise" : "fall"}]
        set ti [xsp::cross $w v(nb) $h $idir $t1]; set to [xsp::cross $w v(ny) $h $odir $t1]
        set lo [xsp::cross $w v(ny) [expr {($odir eq "rise" ? 0.2 : 0.8)*$vdd}] $odir $t1]
        set hi [xsp::cross $w v(ny) [expr {($odir eq "rise" ? 0.8 : 0.2)*$vdd}] $odir $t1]
        if {$ti ne {} && $to ne {}} { dict set r tpd_$odir [expr {($to - $ti)*1e12}] }
        if {$lo ne {} && $hi ne {}} { dict set r slew_$odir [expr {($hi - $lo)*1e12}] }
        lappend q [expr {abs([xsp::integ $w i(vm) $t1 $t2])/$vdd*1e15}]
    }
    if {[llength $q] == 2} { dict set r cin [expr {([lindex $q 0] + [lindex $q 1])/2}] }
    return $r
}
# the open level and the current into either rail: Y open, at 0 V, at VDD
proc xr::tie_deck {cond cell} {
    lassign [netlist $cell] net ports
    if {[llength $ports] != 3 || [lrange $ports 0 1] ne {VDD VSS}} { xsp::fail "$cell: ports '$ports' are not VDD VSS OUT" }
    set Y [lindex $ports 2]
    set vdd [dict get $cond vdd]
    set s "Vdd vdd 0 $vdd\nVy0 y0 0 0\nVy1 y1 0 $vdd\n"
    foreach i {o 0 1} n {yo y0 y1} { append s [inst X$i $ports $cell [dict create VDD vdd VSS 0 $Y $n]] }
    deck $cond "$cell tie" [list $net] $s "10p 2n" {v(yo) i(vy0) i(vy1)}
}
proc xr::tie_measure {cond f} {
    set w [xsp::wave $f {v(yo) i(vy0) i(vy1)}]
    set vo [xsp::at $w v(yo) 2e-9]
    # tie-high: current out of Y into the 0 V source (positive through
    # Vy0); tie-low: current into Y out of the VDD source (negative through Vy1)
    set drive [expr {$vo > [dict get $cond vdd]/2 ? [xsp::at $w i(vy0) 2e-9] : -[xsp::at $w i(vy1) 2e-9]}]
    return [list $vo [expr {$drive*1e6}]]
}

proc xr::cells_report {file only} {
    set text [slurp $file]
    xr::method $file $text {
        "a 50 ps ramp drives one copy of the cell (the driver), which drives the cell under test and three more copies"
        "the cell under test drives four copies of the same cell"
        "Delay: input 50 % to output 50 %; rise/fall name the output edge"
        "Slew: output 20-80 %"
        "Cin of A: charge into A over one input transition / VDD, measured through a 0 V source between driver and cell under test"
        "Output level with the output open"
        "the current the output delivers into a source holding it at the opposite rail"
    }
    if {![regexp {Corner: (mos_\w+) \(cornerMOSlv.lib\), VDD ([0-9.]+) V, (-?[0-9.]+) C} $text -> model vdd temp]} {
        xsp::fail "$file: no 'Corner: mos_.. (cornerMOSlv.lib), VDD .. V, .. C' line"
    }
    set cond [dict create model $model vdd $vdd temp $temp]
    set tag [file tail $file]
    set logic [table $file $text {^## Logic cells} {cell {tpd rise ps} {tpd fall ps} {slew r ps} {slew f ps} {Cin A fF}}]
    set ties [table $file $text {^## Tie cells} {cell pin {Vout V} {drive uA}}]
    set logic [lmap r $logic { if {![keep [dict get $r cell] $only]} continue; set r }]
    set ties [lmap r $ties { if {![keep [dict get $r cell] $only]} continue; set r }]
    set decks {}
    foreach r $logic { lappend decks [list fo4_[dict get $r cell] [fo4_deck $cond [dict get $r cell]]] }
    foreach r $ties { lappend decks [list tie_[dict get $r cell] [tie_deck $cond [dict get $r cell]]] }
    if {![llength $decks]} return
    progress "$tag: $model $vdd V $temp C: [llength $logic] logic, [llength $ties] tie cells, [llength $decks] decks"
    set f [xsp::run $decks]
    foreach r $logic {
        set cell [dict get $r cell]
        set m [fo4_measure $cond [dict get $f fo4_$cell]]
        foreach col {{tpd rise ps} {tpd fall ps} {slew r ps} {slew f ps} {Cin A fF}} \
                key {tpd_rise tpd_fall slew_rise slew_fall cin} kind {delay delay transition transition capacitance} {
            set sim [expr {[dict exists $m $key] ? [dict get $m $key] : {}}]
            row $tag $cell [string map {{ } _} $col] [dict get $r $col] $sim $kind 1e-3 $col -1
        }
    }
    foreach r $ties {
        set cell [dict get $r cell]
        lassign [tie_measure $cond [dict get $f tie_$cell]] vo drive
        row $tag $cell Vout_V [dict get $r {Vout V}] $vo level [expr {1.0/$vdd}] {Vout V} -1
        row $tag $cell drive_uA [dict get $r {drive uA}] $drive current 1 {drive uA} -1
    }
}
proc xr::keep {cell only} {
    expr {[manifest::has $cell] && ![manifest::is_kit $cell] && (![llength $only] || $cell in $only)}
}

# ---------------------------------------------------------------- flops.md
# Candidate latch pairs {X Y} of a subckt body (see the header).
proc xr::latch_pairs {body ports} {
    foreach l [split $body \n] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_lv_([np])mos} $l -> d g s t]} continue
        lappend ch($t,$d) [list $s $g]; lappend ch($t,$s) [list $d $g]
        set nodes($d) 1; set nodes($s) 1; set nodes($g) 1
    }
    # gates on a path of at most two devices from node y to the rail of type t
    set gates [dict create]
    foreach t {n p} rail {VSS VDD} {
        foreach y [array names nodes] {
            if {$y in $ports || ![info exists ch($t,$y)]} continue
            set gs {}
            foreach e $ch($t,$y) {
                lassign $e o g
                if {$o eq $rail} { lappend gs $g; continue }
                if {$o in $ports || ![info exists ch($t,$o)]} continue
                foreach e2 $ch($t,$o) { if {[lindex $e2 0] eq $rail} { lappend gs $g [lindex $e2 1] } }
            }
            dict set gates $t,$y [lsort -unique $gs]
        }
    }
    set pairs {}
    foreach y [array names nodes] {
        if {![dict exists $gates n,$y] || ![dict exists $gates p,$y]} continue
        foreach x [dict get $gates n,$y] {
            if {$x eq $y || $x in $ports || $x ni [dict get $gates p,$y]} continue
            if {![dict exists $gates n,$x] || $y ni [dict get $gates n,$x] || $y ni [dict get $gates p,$x]} continue
            lappend pairs [lsort [list $x $y]]
        }
    }
    return [lsort -unique $pairs]
}

# Flop context: cell, cond, N, net (with the candidate pair nodes brought
# out as ports for a synchroniser), ports, pairs, probes (vectors).
proc xr::ff_ctx {cond cell} {
    lassign [netlist $cell] net ports
    foreach p {D CLK Q VDD VSS} { if {$p ni $ports} { xsp::fail "$cell: no port $p ($ports)" } }
    if {[llength $ports] != 5} { xsp::fail "$cell: ports '$ports': only D CLK Q VDD VSS are benched" }
    set N [manifest::get $cell stages]
    set ctx [dict create cell $cell cond $cond N $N pairs {} probes {}]
    if {$N > 1} {
        set pairs [latch_pairs $net $ports]
        if {![llength $pairs]} { xsp::fail "$cell: no cross-coupled pair found in the extracted netlist" }
        set extra [concat {*}$pairs]
        regsub -line -nocase "^(\\.subckt\\s+$cell\\s.*)\$" $net "\\1 $extra" net
        set ports [concat $ports $extra]
        set i 0
        foreach pr $pairs { dict lappend ctx probes v(pa$i) v(pb$i); incr i }
        dict set ctx pairs $pairs
    }
    dict set ctx net $net; dict set ctx ports $ports
    return $ctx
}
proc xr::ff_conn {ctx} {
    set c [dict create VDD vdd VSS 0 CLK clk D d Q q]
    set i 0
    foreach pr [dict get $ctx pairs] {
        dict set c [lindex $pr 0] pa$i; dict set c [lindex $pr 1] pb$i; incr i
    }
    return $c
}
# Timing deck: N flush edges (0..N-1) with D old fill every stage with it;
# capture edge N.  mode setup: D old -> new x ns before the capture edge;
# hold: old -> new EARLY before it and back x after it (the clock stays
# high after the capture edge); clkq: D EARLY before edge N, edges up to
# 2N-1.  Returns {name text}.
proc xr::tdeck {ctx new mode x} {
    variable P; variable T0; variable EARLY; variable AFTER; variable MAXSTEP
    set cell [dict get $ctx cell]; set cond [dict get $ctx cond]; set vdd [dict get $cond vdd]
    set N [dict get $ctx N]
    set last [expr {$mode eq "clkq" ? 2*$N - 1 : $N}]
    set tc [expr {$T0 + $N*$P}]
    switch -- $mode {
        clkq - setup { set de [list [expr {$tc - ($mode eq "clkq" ? $EARLY : $x)}]] }
        hold { set de [list [expr {$tc - $EARLY}] [expr {$tc + $x}]] }
    }
    set ce {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend ce [expr {$T0 + $k*$P}]
        if {$k < $last} { lappend ce [expr {$T0 + ($k + 0.5)*$P}] }
    }
    lassign [netlist sehold_inv_x1] n1 p1
    lassign [netlist sehold_inv_x2] n2 p2
    set s "Vdd vdd 0 $vdd\nVdl vdl 0 $vdd\n"
    append s [tanh_src Bclk clks 0 $ce $vdd] [tanh_src Bd ds [expr {1 - $new}] $de $vdd]
    append s [inst Xci $p2 sehold_inv_x2 {VDD vdl VSS 0 A clks Y clk}]
    append s [inst Xdi $p1 sehold_inv_x1 {VDD vdl VSS 0 A ds Y d}]
    append s [inst Xdut [dict get $ctx ports] $cell [ff_conn $ctx]]
    foreach i {1 2 3 4} { append s [inst Xl$i $p1 sehold_inv_x1 [list VDD vdl VSS 0 A q Y lo$i]] }
    set tend [expr {$T0 + $last*$P + $AFTER}]
    set vecs [concat {v(clk) v(d) v(q)} [dict get $ctx probes]]
    set name "$cell $mode D=$new x=[fmt $x]"
    list $name [deck $cond $name [list [dict get $ctx net] $n1 $n2] $s "1p ${tend}n 0 $MAXSTEP" $vecs]
}
proc xr::twave {ctx f} { xsp::wave $f [concat {v(clk) v(d) v(q)} [dict get $ctx probes]] }
# CLK pin 50 % of rising edge k (s)
proc xr::tclk {ctx w k} {
    variable P; variable T0
    set h [expr {[dict get $ctx cond vdd]/2}]
    xsp::cross $w v(clk) $h rise [expr {($T0 + $k*$P - $P/4)*1e-9}]
}
# Candidate pairs (indices) whose difference changes side after the capture
# edge of a one-edge run and ends more than VDD/2 apart
proc xr::flipped {ctx w} {
    set h [expr {[dict get $ctx cond vdd]/2}]
    set tc [tclk $ctx $w [dict get $ctx N]]
    set t10 [xsp::cross $w v(clk) [expr {0.2*$h}] rise [expr {$tc - 0.3e-9}]]
    set tend [lindex [dict get $w t] end]
    set out {}
    for {set i 0} {$i < [llength [dict get $ctx pairs]]} {incr i} {
        set d0 [expr {[xsp::at $w v(pa$i) $t10] - [xsp::at $w v(pb$i) $t10]}]
        set d1 [expr {[xsp::at $w v(pa$i) $tend] - [xsp::at $w v(pb$i) $tend]}]
        if {$d0*$d1 < 0 && abs($d1) > $h} { lappend out [list $i [expr {$d1 > 0 ? 1 : -1}]] }
    }
    return $out
}
# Timing metric of a one-edge run: {captured metric(s)}
proc xr::metric {ctx w new} {
    set vdd [dict get $ctx cond vdd]; set h [expr {$vdd/2}]
    set tc [tclk $ctx $w [dict get $ctx N]]
    set tend [lindex [dict get $w t] end]
    if {[dict get $ctx N] == 1} {
        set ok [expr {abs([xsp::at $w v(q) $tend] - $new*$vdd) < 0.1*$vdd}]
        set tq [lastcross $w v(q) $h [expr {$new ? "rise" : "fall"}] $tc]
        if {!$ok || $tq eq {}} { return {0 {}} }
        return [list 1 [expr {$tq - $tc}]]
    }
    set i [dict get $ctx sel]; set side [dict get $ctx side $new]
    dict set w sl$i [lmap a [dict get $w v(pa$i)] b [dict get $w v(pb$i)] { expr {$a - $b} }]
    set d1 [xsp::at $w sl$i $tend]
    if {$d1*$side < $h} { return {0 {}} }
    set ts [lastcross $w sl$i [expr {$side*$h}] [expr {$side > 0 ? "rise" : "fall"}] $tc]
    if {$ts eq {}} { return {0 {}} }
    return [list 1 [expr {$ts - $tc}]]
}
# D-to-CLK offset at the pins (s) of a setup or hold run
proc xr::pin_offset {ctx w new mode} {
    set h [expr {[dict get $ctx cond vdd]/2}]
    set tc [tclk $ctx $w [dict get $ctx N]]
    if {$mode eq "setup"} {
        set td [xsp::cross $w v(d) $h [expr {$new ? "rise" : "fall"}] 0]
        return [expr {$td eq {} ? {} : $tc - $td}]
    }
    set td [lastcross $w v(d) $h [expr {$new ? "fall" : "rise"}] 0]
    return [expr {$td eq {} ? {} : $td - $tc}]
}
# CLK->Q of edge 2N-1 (s), {} unless Q held old until then and crossed once
proc xr::clkq {ctx f new} {
    set vdd [dict get $ctx cond vdd]; set h [expr {$vdd/2}]
    set N [dict get $ctx N]
    set w [twave $ctx $f]
    set tcap [tclk $ctx $w $N]; set tl [tclk $ctx $w [expr {2*$N - 1}]]
    set tend [lindex [dict get $w t] end]
    if {$tcap eq {} || $tl eq {}} { return {} }
    if {[xsp::ncross $w v(q) $h [expr {$tcap - 0.2e-9}] $tend] != 1} { return {} }
    if {abs([xsp::at $w v(q) $tend] - $new*$vdd) > 0.1*$vdd} { return {} }
    set tq [xsp::cross $w v(q) $h [expr {$new ? "rise" : "fall"}] $tl]
    expr {$tq eq {} ? {} : $tq - $tl}
}

# Power decks with D held at v (see the header), one clock schedule; part
# energy: up to the end of the measured period, fine steps; part leak: the
# whole schedule with the two flat segments, coarse steps (static currents).
proc xr::pdeck {ctx v part} {
    variable PP; variable FLAT; variable EMAXSTEP; variable LMAXSTEP
    set cell [dict get $ctx cell]; set cond [dict get $ctx cond]; set vdd [dict get $cond vdd]
    set N [dict get $ctx N]
    set e {}
    for {set k 0} {$k <= $N + 1} {incr k} {
        lappend e [list [expr {1.0 + $k*$PP}] 0.05]
        if {$k <= $N} { lappend e [list [expr {1.0 + ($k + 0.5)*$PP}] 0.05] }
    }
    set tf [expr {1.0 + ($N + 1)*$PP + $FLAT}]
    lappend e [list $tf 0.05]
    lassign [netlist sehold_inv_x1] n1 p1
    set s "Vdd vdd 0 $vdd\nVdl vdl 0 $vdd\nVclk clk 0 [xsp::ramps 0 $vdd $e 0.6]\nVd d 0 [expr {$v*$vdd}]\n"
    append s [inst Xdut [dict get $ctx ports] $cell [ff_conn $ctx]]
    foreach i {1 2 3 4} { append s [inst Xl$i $p1 sehold_inv_x1 [list VDD vdl VSS 0 A q Y lo$i]] }
    set name "$cell $part D=$v"
    if {$part eq "energy"} {
        set tran "1p [expr {1.0 + ($N + 0.75)*$PP + 0.2}]n 0 $EMAXSTEP"
    } else {
        set tran "1p [expr {$tf + $FLAT}]n 0 $LMAXSTEP"
    }
    list $name [deck $cond $name [list [dict get $ctx net] $n1] $s $tran {v(clk) v(q) i(vdd) i(vclk)}]
}
# {crise cfall ecell epin leak_hi leak_lo} in fF, fJ, nW from the two decks
proc xr::power {ctx fe fl v} {
    variable PP; variable FLAT
    set vdd [dict get $ctx cond vdd]; set N [dict get $ctx N]
    set w [xsp::wave $fe {v(clk) v(q) i(vdd) i(vclk)}]
    set tr [expr {1.0 + $N*$PP}]
    set a [expr {($tr - $PP/4)*1e-9}]; set m [expr {($tr + $PP/4)*1e-9}]; set b [expr {($tr + 3*$PP/4)*1e-9}]
    if {abs([xsp::at $w v(q) $b] - $v*$vdd) > 0.1*$vdd} { xsp::fail "[dict get $ctx cell]: Q does not hold D=$v in the energy bench ($fe)" }
    set qr [expr {abs([xsp::integ $w i(vclk) $a $m])}]; set qf [expr {abs([xsp::integ $w i(vclk) $m $b])}]
    set ecyc [expr {-[xsp::integ $w i(vdd) $a $b]*$vdd}]
    set w [xsp::wave $fl {v(clk) v(q) i(vdd) i(vclk)}]
    set tf [expr {(1.0 + ($N + 1)*$PP + $FLAT)*1e-9}]; set tend [expr {$tf + $FLAT*1e-9}]
    foreach t [list $tf $tend] {
        if {abs([xsp::at $w v(q) $t] - $v*$vdd) > 0.1*$vdd} { xsp::fail "[dict get $ctx cell]: Q does not hold D=$v in the leakage bench ($fl)" }
    }
    set lh [expr {-[xsp::mean $w i(vdd) [expr {$tf - 50.1e-9}] [expr {$tf - 0.1e-9}]]*$vdd}]
    set ll [expr {-[xsp::mean $w i(vdd) [expr {$tend - 50e-9}] $tend]*$vdd}]
    list [expr {$qr/$vdd*1e15}] [expr {$qf/$vdd*1e15}] [expr {$ecyc/2*1e15}] [expr {$vdd*$qr/2*1e15}] [expr {$lh*1e9}] [expr {$ll*1e9}]
}

# Run decks given as a dict key -> {name text}; returns key -> data file.
proc xr::runall {items} {
    set f [xsp::run [dict values $items]]
    dict map {k d} $items { dict get $f [lindex $d 0] }
}

# The setup/hold searches of all cells in lock step.  S: list of
# {cell key new mode}; returns "cell,key" -> pin offset (ps) or {}.
proc xr::searches {ctxs S} {
    variable STEPS; variable SETUP_RANGE; variable HOLD_RANGE
    # B: cell,key -> {lo file_lo hi file_hi}, fails at lo, passes at hi
    set items [dict create]
    foreach s $S {
        lassign $s cell key new mode
        lassign [expr {$mode eq "setup" ? $SETUP_RANGE : $HOLD_RANGE}] lo hi
        set B($cell,$key) [list $lo {} $hi {}]
        dict set items $cell,$key,lo [tdeck [dict get $ctxs $cell] $new $mode $lo]
        dict set items $cell,$key,hi [tdeck [dict get $ctxs $cell] $new $mode $hi]
    }
    progress "setup/hold bracket ends: [dict size $items] decks"
    set f [runall $items]
    foreach s $S {
        lassign $s cell key new mode
        set ctx [dict get $ctxs $cell]
        lassign $B($cell,$key) lo - hi -
        set fl [dict get $f $cell,$key,lo]; set fh [dict get $f $cell,$key,hi]
        if {[pass $ctx $fl $new] || ![pass $ctx $fh $new]} {
            xsp::fail "$cell $key: the bracket \[$lo, $hi\] ns (at the sources) does not hold the pass/fail boundary"
        }
        set B($cell,$key) [list $lo $fl $hi $fh]
    }
    for {set i 1} {$i <= $STEPS} {incr i} {
        set items [dict create]
        foreach s $S {
            lassign $s cell key new mode
            lassign $B($cell,$key) lo - hi -
            dict set items $cell,$key [tdeck [dict get $ctxs $cell] $new $mode [expr {($lo + $hi)/2.0}]]
        }
        progress "setup/hold halving $i/$STEPS: [dict size $items] decks"
        set f [runall $items]
        foreach s $S {
            lassign $s cell key new mode
            lassign $B($cell,$key) lo fl hi fh
            set x [expr {($lo + $hi)/2.0}]; set fx [dict get $f $cell,$key]
            set B($cell,$key) [expr {[pass [dict get $ctxs $cell] $fx $new] ? [list $lo $fl $x $fx] : [list $x $fx $hi $fh]}]
        }
    }
    set out [dict create]
    foreach s $S {
        lassign $s cell key new mode
        set ctx [dict get $ctxs $cell]
        set offs [lmap {x fx} $B($cell,$key) { pin_offset $ctx [twave $ctx $fx] $new $mode }]
        dict set out $cell,$key [expr {"" in $offs ? {} : ([lindex $offs 0] + [lindex $offs 1])/2*1e12}]
    }
    return $out
}
proc xr::pass {ctx f new} {
    variable PUSH
    lassign [metric $ctx [twave $ctx $f] $new] ok m
    expr {$ok && $m <= $PUSH * [dict get $ctx nom $new]}
}

# From the two nominal runs (files fn: new -> file): a synchroniser's slave
# pair and its side per new value, then the nominal metric per new value.
proc xr::nominal {ctx fn} {
    set c [dict get $ctx cell]
    if {[dict get $ctx N] > 1} {
        foreach new {1 0} {
            set fl [flipped $ctx [twave $ctx [dict get $fn $new]]]
            if {[llength $fl] != 1} {
                set names [lmap e $fl { lindex [dict get $ctx pairs] [lindex $e 0] }]
                xsp::fail "$c: [llength $fl] candidate latch pairs ($names) flip after the capture edge for D=$new, not one: the first stage's slave is not identified"
            }
            lassign [lindex $fl 0] i side
            if {[dict exists $ctx sel] && [dict get $ctx sel] != $i} { xsp::fail "$c: D=0 and D=1 flip different pairs" }
            dict set ctx sel $i
            dict set ctx side $new $side
        }
        if {[dict get $ctx side 0] == [dict get $ctx side 1]} { xsp::fail "$c: the slave pair settles on the same side for D=0 and D=1" }
        progress "$c: first-stage slave latch: nodes [lindex [dict get $ctx pairs] [dict get $ctx sel]] (of [llength [dict get $ctx pairs]] candidate pairs)"
    }
    foreach new {1 0} {
        lassign [metric $ctx [twave $ctx [dict get $fn $new]] $new] ok m
        if {!$ok} { xsp::fail "$c: the nominal run (D $xr::EARLY ns early) does not capture D=$new" }
        dict set ctx nom $new $m
    }
    return $ctx
}

proc xr::flops_report {file only} {
    variable EARLY
    set text [slurp $file]
    xr::method $file $text {
        "CLK pin from an extracted sehold_inv_x2 and D from an extracted sehold_inv_x1, each fed by a tanh source with 50 ps 20-80 % edges"
        "Q loaded by four sehold_inv_x1 inputs"
        "CLK->Q: CLK pin 50 % to Q 50 %, D set 1 ns before the edge"
        "its CLK->Q is timed from the last of them"
        "the D-to-CLK offset (at the pins, 50 % to 50 %) where the timing metric rises 10 % over its nominal value"
        "setup positive = D before CLK, hold positive = D held after CLK"
        "CLK to its slave latch's nodes differing by VDD/2"
        "CLK cap: charge into the CLK pin over an edge / VDD, CLK driven by an ideal source with 50 ps edges, mean of rise and fall with D = 0 and 1"
        "energy the cell draws from its VDD over one clock period / 2 ('cell'), plus VDD times the charge the CLK pin takes on its rising edge, per period / 2"
        "mean of D = 0 and D = 1"
        "VDD current x VDD, mean over the last 50 ns of 500 ns flat segments with CLK high and CLK low, D = 0 and 1: mean and max of the four states"
    }
    if {![regexp {Corner: (\w+), ([0-9.]+) V, (-?[0-9.]+) C} $text -> corner vdd temp]} { xsp::fail "$file: no 'Corner: .., .. V, .. C' line" }
    set cond [dict create model mos_$corner vdd $vdd temp $temp]
    set cols {{CLK->Q rise / fall (ps)} {setup rise / fall (ps)} {hold rise / fall (ps)} {CLK cap (fF)}
              {clock energy per edge, D held: cell / + CLK pin (fJ)} {leakage mean / max (nW)}}
    set rows [lmap r [table $file $text {^# } [concat cell $cols]] { if {![keep [dict get $r cell] $only]} continue; set r }]
    if {![llength $rows]} return
    set ctxs [dict create]
    foreach r $rows { set c [dict get $r cell]; dict set ctxs $c [ff_ctx $cond $c] }
    progress "[file tail $file]: $corner $vdd V $temp C: [llength $rows] cells"

    # power, CLK->Q and the nominal one-edge runs (= setup at EARLY)
    set items [dict create]
    dict for {c ctx} $ctxs {
        foreach v {0 1} {
            dict set items $c,energy,$v [pdeck $ctx $v energy]
            dict set items $c,leak,$v [pdeck $ctx $v leak]
        }
        foreach new {1 0} {
            dict set items $c,clkq,$new [tdeck $ctx $new clkq {}]
            dict set items $c,nom,$new [tdeck $ctx $new setup $EARLY]
        }
    }
    progress "power, CLK->Q, nominal: [dict size $items] decks"
    set f [runall $items]
    dict for {c ctx} $ctxs {
        dict set ctxs $c [nominal $ctx [dict create 1 [dict get $f $c,nom,1] 0 [dict get $f $c,nom,0]]]
    }
    set S {}
    dict for {c ctx} $ctxs {
        foreach key {setup_rise setup_fall hold_rise hold_fall} new {1 0 0 1} mode {setup setup hold hold} { lappend S [list $c $key $new $mode] }
    }
    set res [searches $ctxs $S]
    foreach r $rows { ff_rows [file tail $file] $r $cols [dict get $ctxs [dict get $r cell]] $f $res }
}
# The rows of one flops.md line
proc xr::ff_rows {tag r cols ctx f res} {
    set c [dict get $ctx cell]
    foreach col $cols { set rep($col) [expr {[string match *\ /\ * $col] ? [pair $tag $c $col [dict get $r $col]] : [dict get $r $col]}] }
    foreach new {1 0} rv $rep([lindex $cols 0]) dir {rise fall} pos {0 1} {
        set t [clkq $ctx [dict get $f $c,clkq,$new] $new]
        row $tag $c CLK->Q_${dir}_ps $rv [expr {$t eq {} ? {} : $t*1e12}] delay 1e-3 [lindex $cols 0] $pos
    }
    foreach col [lrange $cols 1 2] what {setup hold} {
        foreach dir {rise fall} rv $rep($col) pos {0 1} { row $tag $c ${what}_${dir}_ps $rv [dict get $res $c,${what}_$dir] constraint 1e-3 $col $pos }
    }
    foreach v {0 1} { set p$v [power $ctx [dict get $f $c,energy,$v] [dict get $f $c,leak,$v] $v] }
    lassign [lmap a $p0 b $p1 { expr {($a + $b)/2} }] cr cf ec ep
    set lk [concat [lrange $p0 4 5] [lrange $p1 4 5]]
    row $tag $c CLK_cap_fF $rep([lindex $cols 3]) [expr {($cr + $cf)/2}] capacitance 1e-3 [lindex $cols 3] -1
    lassign $rep([lindex $cols 4]) rc rt
    row $tag $c clock_energy_cell_fJ $rc $ec power 1e-3 [lindex $cols 4] 0
    row $tag $c clock_energy_with_pin_fJ $rt [expr {$ec + $ep}] power 1e-3 [lindex $cols 4] 1
    lassign $rep([lindex $cols 5]) rm rx
    row $tag $c leakage_mean_nW $rm [expr {[tcl::mathop::+ {*}$lk]/4.0}] leakage 1e3 [lindex $cols 5] 0
    row $tag $c leakage_max_nW $rx [tcl::mathfunc::max {*}$lk] leakage 1e3 [lindex $cols 5] 1
}

# ---------------------------------------------------------------- main
proc xr::main {argv} {
    variable nok; variable nfail
    set root $xsp::ROOT
    set opt [dict create -jobs 1 -work $root/build/xcheck/reports -cells {} -rows {} \
        -cells-report $root/reports/cells.md -flops-report $root/reports/flops.md]
    if {[llength $argv] % 2} { xsp::fail "options come in pairs: $argv" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { xsp::fail "unknown option '$k' (use [join [dict keys $opt] { }])" }
        dict set opt $k $v
    }
    if {![string is integer -strict [dict get $opt -jobs]] || [dict get $opt -jobs] < 1} { xsp::fail "-jobs must be a whole number >= 1" }
    xsp::kit_check
    set xsp::WORK [file normalize [dict get $opt -work]]
    set xsp::JOBS [dict get $opt -jobs]
    set only [dict get $opt -cells]
    set rows [regexp -all -inline -line {^\|\s*(sehold_\w+)\s*\|} "[slurp [dict get $opt -cells-report]]\n[slurp [dict get $opt -flops-report]]"]
    set known [lmap {m n} $rows { set n }]
    foreach c $only { if {$c ni $known} { xsp::fail "-cells: $c is not a sehold row of either report" } }
    set t0 [clock seconds]
    progress "$xsp::JOBS jobs, work $xsp::WORK"
    cells_report [dict get $opt -cells-report] $only
    flops_report [dict get $opt -flops-report] $only
    if {$nok + $nfail == 0} { xsp::fail "no sehold figure selected (-cells '$only')" }
    progress "[expr {[clock seconds] - $t0}] s"
    variable ROWS
    xsp::write_rows [dict get $opt -rows] $ROWS
    puts "reports: $xsp::NRUN decks run, $xsp::NCACHED from the cache"
    puts "reports: $nok ok, $nfail FAIL"
    return [expr {$nfail ? 1 : 0}]
}

if {[info script] eq $argv0} { xsp::entry reports xr::main $argv }
