# sehold characteriser: shared definitions (corners, table indices, cell
# descriptions, SPICE deck helpers, ngspice runner).  Sourced by char.tcl,
# resim.tcl, report.tcl.  Times in ns, capacitances in pF, voltages in V,
# energies in pJ (= V * pF), leakage in pW.
source [file join [file dirname [file normalize [info script]]] .. tcl manifest.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl corners.tcl]
# the one netlist preparation and ngspice runner (spice::prep, spice::batch)
source [file join [file dirname [file normalize [info script]]] .. tcl spice.tcl]
namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable KIT $PDK_ROOT/ihp-sg13g2

    # Corners: name -> {model section, supply, temperature}, and the corners
    # written to views/lib: the one corner table, tcl/corners.tcl
    variable CORNERS $::corners::CORNERS
    variable LIB_CORNERS $::corners::LIB_CORNERS

    # Table indices of this library.  SLEW: input transition (20-80 %, ns);
    # LOAD: output load (pF); CSLEW: transitions of constraint tables.
    variable SLEW  {0.01 0.03 0.08 0.2 0.5 1.0 2.0}
    variable LOAD  {0.001 0.003 0.008 0.02 0.05 0.12 0.3}
    variable CSLEW {0.01 0.2 2.0}
    # Mid-table point used for comparisons and the gate's re-simulation
    variable MID_SLEW 3
    variable MID_LOAD 3
    # Fixed transition of a data input while the clock arc is measured (ns)
    variable D_SLEW 0.08
    # Slew thresholds (fraction of VDD) and delay threshold
    variable SLEW_LO 0.2
    variable SLEW_HI 0.8
    variable DLY_TH  0.5
    # Constraint push-out criterion: CLK->Q may grow by this factor
    variable PUSHOUT 1.10
    # Constraint search: final bracket width (ns)
    variable CTOL 0.002
    # Clock period of the flop test benches (ns)
    variable PERIOD 10.0
    # Leakage: the state is set by a transient that then runs on with growing
    # steps until LEAKT (s); slow internal nodes of a flop settle over us..ms
    variable LEAKT 0.1
    # Transient settings
    variable TSTEP 20p
    # flop test benches (one flop per deck): coarser maximum step
    variable FTSTEP 100p
    variable RELTOL 1e-5
}

# ---------------------------------------------------------------- errors
proc char::fail {msg} { return -code error -errorcode SEHOLD "char: $msg" }

# ---------------------------------------------------------------- numbers
# Fixed-precision formats keep the Liberty deterministic and diff-friendly.
proc char::ft {x} { format %.5f $x }     ;# time, ns (10 fs)
proc char::fc {x} { format %.6f $x }     ;# capacitance, pF (1 aF)
proc char::fe {x} { format %.7f $x }     ;# energy, pJ (0.1 aJ)
proc char::fl {x} { format %.4f $x }     ;# leakage, pW
proc char::join_fmt {fmt xs} {
    set o {}; foreach x $xs { lappend o [$fmt $x] }; return [join $o ", "]
}

# ---------------------------------------------------------------- cells
# Description of a cell, from its declaration in the manifest
# (cells/cells.tcl, tcl/manifest.tcl): a dict with
#   kind     comb | flop | tie | fill (fill and tap cells)
#   inputs   input pins;  outputs  output pins; extra_outputs  left open
#   function dict output -> Liberty function
#   arcs     (comb) list of {in out sense}
#   clk d q latency static ff   (flop and synchroniser)
#   tie      (tie) 1 or 0;  tap  (fill) 1 for the tap cell
#   source   netlist (pex.spice) path; lef  LEF holding the cell's SIZE
proc char::describe {cell} {
    variable root; variable KIT
    if {![manifest::has $cell]} { fail "unknown cell '$cell': not declared in cells/cells.tcl" }
    set m [manifest::get $cell]
    set kind [dict get $m kind]
    set unused [dict get $m unused]
    set d [dict create name $cell static {} outputs {} inputs {} extra_outputs $unused]
    if {[manifest::is_kit $cell]} {
        dict set d source $root/build/kit/$cell.pex.spice
        dict set d lef $KIT/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    } else {
        dict set d source $root/build/spice/$cell.pex.spice
        dict set d lef $root/views/lef/sehold.lef
    }
    dict set d inputs [manifest::pins $cell -dir input]
    dict set d outputs [lmap p [manifest::pins $cell -dir output] { expr {$p in $unused ? [continue] : $p} }]
    if {$kind ni {fill tap}} { dict set d function [dict get $m function] }
    switch -- $kind {
        comb {
            dict set d kind comb
            set arcs {}
            foreach out [dict get $d outputs] {
                set fn [dict get $m function $out]
                foreach in [dict get $d inputs] {
                    switch -- $fn "!$in" { set sense negative_unate } $in { set sense positive_unate } \
                        default { fail "$cell: no unate arc $in -> $out in function '$fn'" }
                    lappend arcs [list $in $out $sense]
                }
            }
            dict set d arcs $arcs
        }
        tie {
            dict set d kind tie
            dict set d tie [dict get $m function Y]
        }
        fill - tap {
            dict set d kind fill
            dict set d tap [expr {$kind eq "tap"}]
        }
        flop - sync {
            dict set d kind flop
            dict set d clk [manifest::pin $cell clock]
            dict set d d [manifest::pin $cell data]
            dict set d q [lindex [dict get $d outputs] 0]
            dict set d latency [dict get $m latency]
            dict set d ff [dict get $m ff]
            # an asynchronous reset is held inactive
            if {[dict get $m reset] ne {}} {
                lassign [dict get $m reset] rpin rpol
                dict set d static [list $rpin [expr {$rpol eq "low" ? 1 : 0}]]
            }
        }
        default { fail "$cell: kind '$kind' has no characterisation in char/" }
    }
    return $d
}

# Area (um^2) from the SIZE line of the cell's MACRO in a LEF file
proc char::area {cell lef} {
    # the one LEF reader, tcl/lef.tcl
    if {[info commands ::lef::size] eq ""} { source [file join $::char::root tcl lef.tcl] }
    lassign [lef::size $lef $cell] w h
    if {$w eq ""} {
        fail "no SIZE for $cell in $lef"
    }
    return [format %.4f [expr {$w * $h}]]
}

# ---------------------------------------------------------------- netlists
# Read an extracted netlist with the one preparation (tcl/spice.tcl,
# spice::prep): continuation lines joined, pre_layout=0 on the kit MOS subckt
# calls (the extraction already holds the parasitics), a top-level netlist
# (a kit cell) wrapped in .subckt with the pin order ports_if_flat, 1.2 V
# devices only.  Returns {text ports ndevices}.
proc char::prep_netlist {cell src ports_if_flat} {
    if {![file exists $src]} { fail "netlist $src not found (run make first)" }
    set n [spice::prep $cell $src -ports $ports_if_flat -reject hv]
    return [list [dict get $n text] [dict get $n ports] [dict get $n ndev]]
}

# ---------------------------------------------------------------- waveforms
# PWL text for a signal that starts at level v0 (0/1) and moves through
# events {t50 slew to}: each a full-swing linear ramp whose 50 % crossing is
# at t50 and whose 20-80 % time is slew.  Overlapping ramps (a pulse shorter
# than its edges) meet where their lines cross.
proc char::pwl {vdd v0 events} {
    set pts [list [list 0 [expr {$v0 * $vdd}]]]
    set lev $v0
    set lines {}
    foreach e $events {
        lassign $e t50 sl to
        if {$to == $lev} { fail "pwl: event at $t50 ns does not change the level" }
        set r [expr {$sl / 0.6}]
        lappend lines [list [expr {$t50 - $r/2.0}] [expr {$t50 + $r/2.0}] $lev $to]
        set lev $to
    }
    # walk the ramps; a ramp starting before the previous one ended cuts it
    set out [list [list 0 [expr {$v0 * $vdd}]]]
    set prev {}
    foreach L $lines {
        lassign $L a b from to
        if {$prev ne {}} {
            lassign $prev pa pb pfrom pto
            if {$a < $pb} {
                # line of prev: v = pfrom + (pto-pfrom)*(t-pa)/(pb-pa)
                # line of this: v = from + (to-from)*(t-a)/(b-a)
                set s1 [expr {($pto - $pfrom) / ($pb - $pa)}]
                set s2 [expr {($to - $from) / ($b - $a)}]
                set tx [expr {($from - $s2*$a - $pfrom + $s1*$pa) / ($s1 - $s2)}]
                set vx [expr {$pfrom + $s1*($tx - $pa)}]
                if {$tx <= [lindex $out end 0]} { fail "pwl: events too close near $a ns" }
                lappend out [list $tx [expr {$vx * $vdd}]]
                lappend out [list $b [expr {$to * $vdd}]]
                set prev $L
                continue
            }
            lappend out [list $pb [expr {$pto * $vdd}]]
        }
        if {$a <= [lindex $out end 0]} { fail "pwl: ramp at $a ns starts before time 0 or overlaps" }
        lappend out [list $a [expr {$from * $vdd}]]
        set prev $L
    }
    if {$prev ne {}} { lappend out [list [lindex $prev 1] [expr {[lindex $prev 3] * $vdd}]] }
    set s {}
    foreach p $out { append s [format " %.6gn %.6g" {*}$p] }
    return "pwl($s)"
}

# ---------------------------------------------------------------- ngspice
# Header of every deck.
proc char::deck_head {corner cellnet title} {
    variable CORNERS; variable RELTOL
    set c [dict get $CORNERS $corner]
    return "* $title\n.lib cornerMOSlv.lib [dict get $c model]\n$cellnet\n.temp [dict get $c temp]\n.option reltol=$RELTOL\n"
}

# Run decks in dir, up to JOBS ngspice processes at once (env SEHOLD_CHAR_JOBS,
# default 1), with the one runner (tcl/spice.tcl, spice::batch).  items: list
# of {name text}, run as dir/name.sp.  Returns name -> results, where results
# is a dict of measurement name -> value (SI units); measurements that failed
# are absent.  A simulation that did not finish (the sentinel measurement
# 'simend' missing) is an error: it never counts as a failed capture.
proc char::run_batch {dir items} {
    set jobs [expr {[info exists ::env(SEHOLD_CHAR_JOBS)] ? $::env(SEHOLD_CHAR_JOBS) : 1}]
    return [spice::batch $dir $items -jobs $jobs -need simend -strict 0]
}
proc char::run_deck {dir name text} {
    return [dict get [run_batch $dir [list [list $name $text]]] $name]
}

# Value of a measurement, or an error naming it
proc char::need {res k} {
    if {![dict exists $res $k]} { fail "measurement '$k' failed" }
    return [dict get $res $k]
}

# Instance line: map a port-name dict onto the subckt's port order
proc char::inst {name cell ports conn} {
    set s "X$name"
    foreach p $ports {
        if {![dict exists $conn $p]} { fail "$cell: port '$p' not connected in the test bench" }
        append s " " [dict get $conn $p]
    }
    return "$s $cell"
}
