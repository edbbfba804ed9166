# bench/ff/sim.tcl: shared ngspice plumbing for the flop benches (bench/ff)
# and the metastability sweep (bench/meta). Plain tclsh, no packages.
#
#   sim::netlist CELL      prepared subckt for CELL (sehold: build/spice/CELL.pex.spice,
#                          kit sg13g2_*: build/kit/CELL.pex.spice); returns a dict
#                          {file ports devices area}
#   sim::inst NAME CELL PINMAP   an X line with pins wired by name
#   sim::run DIR NAME DECK       writes DIR/NAME.sp, runs ngspice -b, returns the
#                          .meas / echo results as a dict; a failed simulation is an error
# The netlist preparation and the ngspice runner are the one pair of tcl/spice.tcl
# (spice::prep, spice::run).
#   sim::master_pair CELL  the two nodes of the first (master) latch seen from D
# the kit files the benches use must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join [file dirname [file normalize [info script]]] .. .. tcl kit.tcl]
# netmap: which extracted device and net is which schematic one
source [file join [file dirname [file normalize [info script]]] netmap.tcl]
# the one netlist preparation and ngspice runner
source [file join [file dirname [file normalize [info script]]] .. .. tcl spice.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tcl manifest.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. tcl corners.tcl]
kit::require bench
namespace eval sim {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable build [file join $root build]
    variable kitdir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
    variable cache [dict create]
    # The temperature span the benches accept. The kit's PSP decks state only
    # TNOM 27 C and no validity range; sehold is specified for -40..150 C, so
    # that is the span we simulate and anything outside it is refused.
    variable TMIN -40
    variable TMAX 150
    # process corner -> VDD: the one corner table, tcl/corners.tcl
    variable CORNERS $::corners::SUPPLY
}

proc sim::fail {msg} { return -code error -errorcode SEHOLD $msg }

proc sim::is_kit {cell} { manifest::is_kit $cell }

# sim::override CELL FILE: simulate FILE (a planted-fault copy, say) as CELL.
proc sim::override {cell file} {
    variable over
    if {![file exists $file]} { fail "netlist $file not found" }
    dict set over $cell [file normalize $file]
}

proc sim::pex_path {cell} {
    variable build; variable over
    if {[info exists over] && [dict exists $over $cell]} { return [dict get $over $cell] }
    if {[is_kit $cell]} { return [file join $build kit $cell.pex.spice] }
    return [file join $build spice $cell.pex.spice]
}

proc sim::check_temp {t} {
    variable TMIN; variable TMAX
    if {![string is double -strict $t]} { fail "temperature '$t' is not a number (C)" }
    if {$t < $TMIN || $t > $TMAX} {
        fail "temperature $t C is outside the simulated model range $TMIN..$TMAX C"
    }
}

proc sim::corner_vdd {corner} {
    variable CORNERS
    if {![dict exists $CORNERS $corner]} {
        fail "unknown corner '$corner' (known: [join [dict keys $CORNERS] {, }])"
    }
    dict get $CORNERS $corner
}

# Prepare an extracted netlist with the one preparation (tcl/spice.tcl,
# spice::prep): continuation lines joined, pre_layout=0 on the kit PSP subckt
# calls (the extraction already holds the parasitics), zero-valued coupling
# caps left out (they carry nothing and make ngspice warn), a bare kit deck
# wrapped in a .subckt with the kit CDL's pin order; write build/sim/net/CELL.sp.
proc sim::netlist {cell} {
    variable cache; variable build
    if {[dict exists $cache $cell]} { return [dict get $cache $cell] }
    set src [pex_path $cell]
    if {![file exists $src]} {
        if {[is_kit $cell]} {
            fail "no extracted netlist for kit cell '$cell' ($src): run 'make kit-extract' (mk/kit.mk)"
        }
        fail "no extracted netlist for cell '$cell' ($src): the cell is not built (not in cells/cells.tcl yet?)"
    }
    set opts [list -dropzero 1 -reject nodev]
    if {[is_kit $cell]} { lappend opts -ports [spice::kit_ports $cell] }
    set n [spice::prep $cell $src {*}$opts]
    set ports [dict get $n ports]
    set devs [dict get $n devices]
    file mkdir $build/sim/net
    set dst $build/sim/net/$cell.sp
    if {$src ne [file join $build spice $cell.pex.spice] && $src ne [file join $build kit $cell.pex.spice]} {
        set dst $build/sim/net/$cell.[file tail $src].[pid].sp
    }
    set tmp $dst.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f [dict get $n text]; close $f
    file rename -force $tmp $dst
    set d [dict create file $dst ports $ports devices $devs area [area $cell]]
    dict set cache $cell $d
    return $d
}

# Cell area in um^2 from the LEF abstract (sehold: build/lef, kit: kit LEF).
proc sim::area {cell} {
    variable build; variable kitdir
    if {[is_kit $cell]} { set lef $kitdir/lef/sg13g2_stdcell.lef } else { set lef $build/lef/$cell.lef }
    if {![file exists $lef]} { return "" }
    # the one LEF reader, tcl/lef.tcl (a LEF it cannot read gives no area, as before)
    if {[info commands ::lef::size] eq ""} { source [file join $::sim::root tcl lef.tcl] }
    if {![catch {lef::size $lef $cell} s] && [llength $s] == 2} {
        lassign $s w h
        return [format %.3f [expr {$w * $h}]]
    }
    return ""
}

# X line for an instance; pinmap maps pin name -> net. Every port must be mapped.
proc sim::inst {name cell pinmap} {
    set ports [dict get [netlist $cell] ports]
    set nets {}
    foreach p $ports {
        if {![dict exists $pinmap $p]} { fail "instance $name of $cell: pin $p not connected" }
        lappend nets [dict get $pinmap $p]
    }
    foreach p [dict keys $pinmap] {
        if {$p ni $ports} { fail "instance $name of $cell: $cell has no pin '$p' (pins: $ports)" }
    }
    return "X$name $nets $cell"
}

proc sim::includes {cells} {
    set s ""
    foreach c [lsort -unique $cells] { append s ".include [dict get [netlist $c] file]\n" }
    return $s
}

# A smooth step (0 -> 1) centred at t0 with 20-80 % time tr, as a B-source
# expression. tanh avoids the PWL corners that stop tight-tolerance runs.
proc sim::step {t0 tr} {
    set ts [expr {$tr / 1.3862943611198906}]
    return "(0.5+0.5*tanh((time-($t0))/$ts))"
}

# Run one deck in batch mode (tcl/spice.tcl, spice::run: DIR/.spiceinit with
# one thread per ngspice, DIR/NAME.sp, log DIR/NAME.log). Results: every line
# "NAME = VALUE" printed by .meas, and lines "RES NAME VALUE" echoed from a
# .control block. Any sign of a failed simulation raises an error with the log tail.
proc sim::run {dir name deck} {
    return [spice::run $dir $name.sp $deck -strict 1]
}

# ---- master latch detection on an extracted netlist -------------------------
# The extracted node names of unlabelled nets are Magic's (a_123_45#), so the
# master latch nodes are found by topology: two internal nodes a, b form a
# cross-coupled pair when each gates both an NMOS and a PMOS on the other's
# channel-connected stack (up to 3 series devices, not crossing rails, pins
# or other gate nodes). Among the pairs, the master of the first stage is the
# one nearest to pin D (graph distance over gate->channel and
# channel->channel edges), the first stage's slave the next one.
proc sim::master_pair {cell} {
    return [observe $cell [lrange [lindex [latch_pairs $cell] 0] 0 1]]
}

# Where to read a latch pair {a b}: if a and b each drive a static inverter
# (NMOS and PMOS with that gate, common drain, sources on the rails) whose
# outputs lie outside the pair, read those outputs; else a and b themselves.
# (In the ACFF the master nodes M/MB are written through PMOS passes and held
# through the AC elements, so one of them sits at a degraded level (|Vtp| or
# VDD - Vtn) in a settled state; the master inverters' outputs N1/N2 swing
# rail to rail. In a TG or kit master the pair already is node + inverter
# output and is read as is.)
proc sim::observe {cell pair {devs ""}} {
    if {$devs eq ""} { set devs [dict get [netlist $cell] devices] }
    set out {}
    foreach x $pair {
        set o {}
        foreach dn $devs {
            lassign $dn np d g s
            if {$g ne $x || $np ne "n"} continue
            foreach {dd ss} [list $d $s $s $d] {
                if {$ss ne "VSS"} continue
                foreach dp $devs {
                    lassign $dp np2 d2 g2 s2
                    if {$np2 ne "p" || $g2 ne $x} continue
                    if {($d2 eq $dd && $s2 eq "VDD") || ($s2 eq $dd && $d2 eq "VDD")} { lappend o $dd }
                }
            }
        }
        set o [lsort -unique $o]
        if {[llength $o] != 1 || $o in $pair} { return $pair }
        lappend out $o
    }
    return $out
}

# All cross-coupled pairs {a b dist_a dist_b}, nearest to D first.
proc sim::latch_pairs {cell} {
    set n [netlist $cell]
    return [pairs_of [dict get $n ports] [dict get $n devices] $cell]
}

proc sim::pairs_of {ports devs cell} {
    set stop [concat $ports]
    # channel adjacency
    set adj [dict create]
    set i 0
    foreach d $devs {
        lassign $d np dd g s b
        dict lappend adj $dd [list $s $i]
        dict lappend adj $s [list $dd $i]
        incr i
    }
    set nodes [lsort -unique [concat [dict keys $adj] [lmap d $devs {lindex $d 2}]]]
    set internal {}
    foreach x $nodes { if {$x ni $stop} { lappend internal $x } }
    set isgate [dict create]
    foreach d $devs { dict set isgate [lindex $d 2] 1 }
    # gates acting on each internal node's stack
    set gn [dict create]; set gp [dict create]
    foreach a $internal {
        set seen [dict create $a 1]; set front [list $a]; set used [dict create]
        for {set depth 0} {$depth < 3} {incr depth} {
            set nf {}
            foreach x $front {
                if {![dict exists $adj $x]} continue
                foreach e [dict get $adj $x] {
                    lassign $e y di
                    dict set used $di 1
                    if {$y in $stop || [dict exists $seen $y]} continue
                    # a gate node is a signal of its own (an inverter output,
                    # a latch node): the stack ends there
                    if {[dict exists $isgate $y]} continue
                    dict set seen $y 1; lappend nf $y
                }
            }
            set front $nf
        }
        dict set gn $a {}; dict set gp $a {}
        foreach di [dict keys $used] {
            lassign [lindex $devs $di] np dd g
            if {$np eq "n"} { dict lappend gn $a $g } else { dict lappend gp $a $g }
        }
    }
    # distance from D
    set dist [dict create D 0]; set front {D}
    set gadj [dict create]
    foreach d $devs {
        lassign $d np dd g s
        foreach x [list $dd $s] { dict lappend gadj $g $x; dict lappend gadj $x $g }
        dict lappend gadj $dd $s; dict lappend gadj $s $dd
    }
    while {[llength $front]} {
        set nf {}
        foreach x $front {
            if {$x ne "D" && $x in $stop} continue
            if {![dict exists $gadj $x]} continue
            foreach y [dict get $gadj $x] {
                if {[dict exists $dist $y]} continue
                dict set dist $y [expr {[dict get $dist $x] + 1}]
                lappend nf $y
            }
        }
        set front $nf
    }
    set pairs {}
    foreach a $internal {
        foreach b $internal {
            if {[string compare $a $b] >= 0} continue
            if {$b in [dict get $gn $a] && $b in [dict get $gp $a] &&
                $a in [dict get $gn $b] && $a in [dict get $gp $b]} {
                if {![dict exists $dist $a] || ![dict exists $dist $b]} continue
                set da [dict get $dist $a]; set db [dict get $dist $b]
                # a = the node nearer to D
                if {$db < $da} { lassign [list $b $a $db $da] a b da db }
                lappend pairs [list $a $b $da $db]
            }
        }
    }
    if {![llength $pairs]} { fail "$cell: no cross-coupled latch pair found in the extracted netlist" }
    return [lsort -integer -index 2 [lsort -integer -index 3 $pairs]]
}

# The same rule applied to the hand-written schematic cdl/CELL.cdl, whose
# nets carry names: returns the schematic names of the master nodes read
# (for the reports: a_616_672# / a_1126_168# are N1 / N2). Kit cells: the
# kit CDL, read in place. "" if the schematic is not there.
proc sim::cdl_master {cell} {
    variable root; variable kitdir
    if {[is_kit $cell]} { set f $kitdir/cdl/sg13g2_stdcell.cdl } else { set f $root/cdl/$cell.cdl }
    if {![file exists $f]} { return "" }
    set fh [open $f]; set t [read $fh]; close $fh
    set in 0; set ports {}; set devs {}
    foreach l [split $t \n] {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; if {$in} { set ports [lrange $w 2 end] }; continue }
        if {!$in} continue
        if {$k eq ".ends"} break
        if {[string match m* $k] && [regexp {^sg13_lv_(n|p)mos$} [lindex $w 5] -> np]} {
            lappend devs [list $np {*}[lrange $w 1 4] 0 0 [lindex $w 0]]
        }
    }
    if {![llength $devs]} { return "" }
    if {[catch {pairs_of $ports $devs $cell} pairs]} { return "" }
    return [observe $cell [lrange [lindex $pairs 0] 0 1] $devs]
}
