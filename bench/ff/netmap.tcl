# bench/ff/netmap.tcl: which extracted device and net is which schematic
# device and net. Magic names unlabelled nets by position (a_310_168#) and
# devices by number (X5), so a planted fault named in schematic terms (the
# hand CDL's MN_K1B and net M) is found in the extracted netlist by matching
# the two graphs, the way netgen does: colour refinement from the port names
# and device type/W/L, both sides coloured from one table, until no class
# splits; a class still holding several members is an automorphism (mirror
# devices), and one pair of it is fixed and refined again. Both sides must
# end with the same classes, one member each, or the match is refused.
#
#   netmap::read_cdl FILE CELL    -> {ports {...} devs {NAME {type d g s b w l} ...}}
#   netmap::read_pex FILE CELL    -> the same for a Magic extracted netlist
#   netmap::match SCH LAY         -> {devs {SCHDEV LAYDEV ...} nets {SCHNET LAYNET ...}}
#
# Plain tclsh. Errors are raised with -errorcode SEHOLD.
source [file join [file dirname [file normalize [info script]]] .. .. tcl spice.tcl]
namespace eval netmap {
    variable MOS {sg13_lv_nmos sg13_lv_pmos}
}

proc netmap::fail {msg} { return -code error -errorcode SEHOLD "netmap: $msg" }

# Lines of a SPICE file with '+' continuations joined (the one joiner,
# spice::lines of tcl/spice.tcl).
proc netmap::lines {file} {
    if {![file exists $file]} { fail "netlist $file not found" }
    return [spice::lines $file]
}

proc netmap::um {v} {
    if {![regexp {^([0-9.eE+-]+)(u?)$} $v -> x u]} { fail "size '$v' is not a number in um" }
    return [format %.3f [expr {$u eq "u" ? $x : $x * 1e6}]]
}

# CDL: M lines (or X lines) "NAME D G S B MODEL w=.. l=.." inside .SUBCKT CELL.
# The '*.' comment lines are not read here.
proc netmap::read_cdl {file cell} {
    variable MOS
    set ports ""; set devs [dict create]; set in 0
    foreach l [lines $file] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string match {\**} [lindex $w 0]]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; if {$in} { set ports [lrange $w 2 end] }; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || ![regexp {^[mMxX]} $k]} continue
        set model [lindex $w 5]
        if {$model ni $MOS} { fail "$file: device [lindex $w 0] of model '$model' (only $MOS are matched)" }
        dict set devs [lindex $w 0] [dev $w $file]
    }
    if {$ports eq ""} { fail "$file: no .SUBCKT $cell" }
    return [dict create ports $ports devs $devs]
}

# Magic extraction: X lines calling the kit MOS subckts; parasitic C/R ignored
# (ext2spice without extresist keeps device terminals on the net names).
proc netmap::read_pex {file cell} {
    variable MOS
    set ports ""; set devs [dict create]; set in 0
    foreach l [lines $file] {
        regsub {\s*\*\*.*$} $l {} l
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set in [expr {[lindex $w 1] eq $cell}]; if {$in} { set ports [lrange $w 2 end] }; continue }
        if {$k eq ".ends"} { set in 0; continue }
        if {!$in || ![string match x* $k]} continue
        if {[lindex $w 5] in $MOS} { dict set devs [lindex $w 0] [dev $w $file] }
    }
    if {$ports eq ""} { fail "$file: no .subckt $cell" }
    if {![dict size $devs]} { fail "$file: no [join $MOS /] devices in $cell" }
    return [dict create ports $ports devs $devs]
}

proc netmap::dev {w file} {
    set wd ""; set ld ""; set m 1
    foreach p [lrange $w 6 end] {
        regexp -nocase {^w=(\S+)$} $p -> wd
        regexp -nocase {^l=(\S+)$} $p -> ld
        regexp -nocase {^m=(\S+)$} $p -> m
    }
    if {$wd eq "" || $ld eq ""} { fail "$file: device [lindex $w 0] has no w= or l=" }
    if {$m != 1} { fail "$file: device [lindex $w 0] has m=$m (expand multipliers first)" }
    lassign [lrange $w 1 5] d g s b model
    return [list $model $d $g $s $b [um $wd] [um $ld]]
}

# One refinement pass of both graphs with one shared colour table.
# col: dict "side,kind,name" -> colour; returns the new colouring.
proc netmap::refine {graphs col} {
    set sig [dict create]
    foreach side {0 1} {
        set g [lindex $graphs $side]
        set touch [dict create]
        dict for {n v} [dict get $g devs] {
            lassign $v model d gt s b
            set cd [dict get $col $side,n,$d]; set cs [dict get $col $side,n,$s]
            set sd [lsort [list $cd $cs]]
            dict set sig $side,d,$n [list [dict get $col $side,d,$n] [dict get $col $side,n,$gt] $sd [dict get $col $side,n,$b]]
            set c [dict get $col $side,d,$n]
            dict lappend touch $gt "g$c"; dict lappend touch $b "b$c"
            dict lappend touch $d "c$c"; dict lappend touch $s "c$c"
        }
        foreach n [nets $g] {
            set t [expr {[dict exists $touch $n] ? [lsort [dict get $touch $n]] : ""}]
            dict set sig $side,n,$n [list [dict get $col $side,n,$n] $t]
        }
    }
    # signatures -> small integers, in sorted order so both sides agree
    set ids [dict create]; set i 0
    foreach s [lsort -unique [dict values $sig]] { dict set ids $s [incr i] }
    set new [dict create]
    dict for {k s} $sig { dict set new $k [dict get $ids $s] }
    return $new
}

proc netmap::nets {g} {
    set n [dict get $g ports]
    dict for {k v} [dict get $g devs] { lappend n {*}[lrange $v 1 4] }
    return [lsort -unique $n]
}

proc netmap::nclasses {col} { llength [lsort -unique [dict values $col]] }

proc netmap::refine_all {graphs col} {
    set n [nclasses $col]
    while 1 {
        set col [refine $graphs $col]
        set m [nclasses $col]
        if {$m == $n} { return $col }
        set n $m
    }
}

# Members of each colour per side: dict colour -> {side0 members} {side1 members}
proc netmap::classes {col} {
    set cl [dict create]
    dict for {k c} $col {
        lassign [split $k ,] side kind name
        if {![dict exists $cl $c]} { dict set cl $c [list {} {}] }
        set v [dict get $cl $c]
        lset v $side [concat [lindex $v $side] [list $kind,$name]]
        dict set cl $c $v
    }
    return $cl
}

proc netmap::match {sch lay} {
    set graphs [list $sch $lay]
    if {[lsort [dict get $sch ports]] ne [lsort [dict get $lay ports]]} {
        fail "ports differ: schematic {[dict get $sch ports]}, extracted {[dict get $lay ports]}"
    }
    # initial colours: ports by name, other nets alike; devices by model/W/L
    set col [dict create]
    foreach side {0 1} {
        set g [lindex $graphs $side]
        foreach n [nets $g] {
            dict set col $side,n,$n [expr {$n in [dict get $g ports] ? "port $n" : "net"}]
        }
        dict for {n v} [dict get $g devs] { dict set col $side,d,$n [list dev {*}[lrange $v 0 0] {*}[lrange $v 5 6]] }
    }
    set ids [dict create]; set i 0
    foreach s [lsort -unique [dict values $col]] { dict set ids $s [incr i] }
    dict for {k s} $col { dict set col $k [dict get $ids $s] }
    set fixed 0
    while 1 {
        set col [refine_all $graphs $col]
        set open ""
        dict for {c v} [classes $col] {
            lassign $v a b
            if {[llength $a] != [llength $b]} {
                fail "the graphs differ (class of [join [lrange $a 0 3] { }] has [llength $a] schematic and [llength $b] extracted members): not the same circuit"
            }
            if {[llength $a] > 1 && $open eq ""} { set open [list [lindex $a 0] [lindex $b 0]] }
        }
        if {$open eq ""} break
        # a symmetric class: fix one pair and refine again
        if {[incr fixed] > 200} { fail "too many symmetric classes" }
        lassign $open a b
        set top [expr {[lindex [lsort -integer [dict values $col]] end] + 1}]
        dict set col 0,$a $top
        dict set col 1,$b $top
    }
    set devs [dict create]; set nets [dict create]
    dict for {c v} [classes $col] {
        lassign $v a b
        lassign [split [lindex $a 0] ,] kind na
        set nb [lindex [split [lindex $b 0] ,] 1]
        if {$kind eq "d"} { dict set devs $na $nb } else { dict set nets $na $nb }
    }
    # the map must carry every schematic device onto one with the same
    # model and size and the mapped nets on its terminals
    dict for {na nb} $devs {
        lassign [dict get $sch devs $na] ma da ga sa ba wa la
        lassign [dict get $lay devs $nb] mb db gb sb bb wb lb
        set m [lmap x [list $da $ga $sa $ba] { dict get $nets $x }]
        set ok [expr {$ma eq $mb && $wa eq $wb && $la eq $lb && [lindex $m 1] eq $gb && [lindex $m 3] eq $bb
                      && [lsort [list [lindex $m 0] [lindex $m 2]]] eq [lsort [list $db $sb]]}]
        if {!$ok} { fail "inconsistent map: $na -> $nb" }
    }
    return [dict create devs $devs nets $nets]
}
