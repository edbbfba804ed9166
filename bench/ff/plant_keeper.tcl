# bench/ff/plant_keeper.tcl: planted fault for the flop functional check.
#
# tclsh bench/ff/plant_keeper.tcl CELL NODE IN OUT
#     Writes OUT, a copy of the extracted netlist IN of CELL in which the
#     keeper of storage node NODE (schematic name) no longer reaches NODE:
#     the terminals on NODE of the keeper devices go to a new net KCUT_NODE,
#     so NODE holds its value only on its capacitance while its latch is
#     closed (a dynamic node). The keeper devices are the ones a
#     "*.KEEPER stage=S NODE DEV..." line of cdl/CELL.cdl names; they and
#     NODE are found in IN by matching it with the CDL (bench/ff/netmap.tcl).
# tclsh bench/ff/plant_keeper.tcl --list CELL [STAGE]
#     Prints the declared keeper nodes of CELL (of one stage), one per line.
# Exit 0 written, 2 bad input or tool error.
set here [file dirname [file normalize [info script]]]
source [file join $here netmap.tcl]
set root [file normalize [file join $here .. ..]]

proc fail {msg} { return -code error -errorcode SEHOLD $msg }

# {NODE {stage S devs {...}} ...} from the CDL's *.KEEPER lines
proc keepers {cell} {
    set cdl [file join $::root cdl $cell.cdl]
    if {![file exists $cdl]} { fail "no schematic $cdl for cell '$cell'" }
    set f [open $cdl]; set t [read $f]; close $f
    set k [dict create]
    foreach l [split $t \n] {
        if {![string match {\*.KEEPER *} $l]} continue
        if {![regexp {^\*\.KEEPER\s+stage=(\d+)\s+(\S+)\s+(.+)$} $l -> st node devs]} { fail "$cdl: malformed line '$l'" }
        dict set k $node [dict create stage $st devs [regexp -all -inline {\S+} $devs]]
    }
    if {![dict size $k]} { fail "$cdl declares no keeper (*.KEEPER lines)" }
    return $k
}

proc plant {cell node in out} {
    set k [keepers $cell]
    if {![dict exists $k $node]} { fail "cell $cell has no declared keeper for node '$node' (declared: [join [dict keys $k] {, }])" }
    set sch [netmap::read_cdl [file join $::root cdl $cell.cdl] $cell]
    set lay [netmap::read_pex $in $cell]
    set m [netmap::match $sch $lay]
    set lnode [dict get $m nets $node]
    set cut KCUT_$node
    # extracted device -> its schematic name, for the keeper devices
    set which [dict create]
    foreach d [dict get $k $node devs] {
        if {![dict exists $m devs $d]} { fail "keeper device $d of $node is not in cdl/$cell.cdl" }
        dict set which [dict get $m devs $d] $d
    }
    set f [open $in]; set lines [split [read $f] \n]; close $f
    set done {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set w [regexp -all -inline {\S+} [lindex $lines $i]]
        if {![dict exists $which [lindex $w 0]]} continue
        # terminals d g s b are words 1..4; only drain/source on the node move
        set n 0
        foreach t {1 3} { if {[lindex $w $t] eq $lnode} { lset w $t $cut; incr n } }
        if {$n != 1} { fail "keeper device [dict get $which [lindex $w 0]] ([lindex $w 0]) has $n channel terminals on $node ($lnode), expected 1" }
        if {[string match +* [lindex $lines [expr {$i+1}]]]} { fail "$in: continuation lines on a keeper device (not handled)" }
        lset lines $i [join $w " "]
        lappend done "[dict get $which [lindex $w 0]]=[lindex $w 0]"
    }
    if {[llength $done] != [dict size $which]} { fail "found [llength $done] of [dict size $which] keeper devices in $in" }
    file mkdir [file dirname $out]
    set f [open $out.tmp w]; puts -nonewline $f [join $lines \n]; close $f
    file rename -force $out.tmp $out
    puts "plant_keeper: $out: keeper of $cell $node ($lnode) cut: [join $done {, }] now end on $cut"
}

proc main {argv} {
    if {[lindex $argv 0] eq "--list"} {
        lassign $argv - cell stage
        if {$cell eq ""} { fail "usage: plant_keeper.tcl --list CELL \[STAGE\]" }
        dict for {n v} [keepers $cell] { if {$stage eq "" || [dict get $v stage] == $stage} { puts $n } }
        return
    }
    if {[llength $argv] != 4} { fail "usage: plant_keeper.tcl CELL NODE IN OUT" }
    lassign $argv cell node in out
    if {![file exists $in]} { fail "netlist $in not found (is $cell built?)" }
    plant $cell $node $in $out
}

if {[catch {main $argv} msg]} { puts stderr "plant_keeper: ERROR: $msg"; exit 2 }
exit 0
