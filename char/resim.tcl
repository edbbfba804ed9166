# Gate check: re-simulate one arc of every registered cell and compare it
# with its Liberty table value (within 10 %).
#
#   tclsh char/resim.tcl [-lib FILE] [-corner C] [-cells "a b"] [-damage CELL]
#
# The arc: cell_rise at the table's mid point (index_1[3], index_2[3]) of the
# first timing arc of the first output (combinational A->Y, flops CLK->Q);
# tie cells: cell_leakage_power (one state); fill and tap cells: no arc and
# no device, so the check asserts exactly that (zero leakage, no transistor).
# The test bench here is written independently of char.tcl: one instance,
# a linear input ramp, 50 % to 50 %.
# -damage CELL: check a copy of the Liberty whose checked value of CELL is
# halved, and pass only if the check then fails on CELL (proves the check
# can fail).
set here [file dirname [file normalize [info script]]]
source $here/common.tcl
source $here/liberty.tcl

namespace eval resim {
    variable TOL 0.10
}

proc resim::registered {} {
    set c [exec tclsh $::char::root/tcl/list_cells.tcl]
    return [split [string trim $c] \n]
}

# returns {what table_value sim_value} for one cell
proc resim::check_cell {lib corner cell work} {
    set desc [char::describe $cell]
    set c [liberty::cell $lib $cell]
    set vdd [dict get $::char::CORNERS $corner vdd]
    set ports_flat [concat [dict get $desc inputs] [dict get $desc outputs] [dict get $desc extra_outputs] VDD VSS]
    lassign [char::prep_netlist $cell [dict get $desc source] $ports_flat] net ports nd
    set head "* resim $cell\n.lib cornerMOSlv.lib [dict get $::char::CORNERS $corner model]\n$net\n.temp [dict get $::char::CORNERS $corner temp]\n.option reltol=1e-5\n"
    set vh [expr {$vdd/2.0}]
    switch -- [dict get $desc kind] {
        fill {
            set lk [liberty::attr $c cell_leakage_power]
            if {$nd != 0} { return [list "devices" 0 $nd] }
            return [list "leakage (no devices)" $lk 0.0]
        }
        tie {
            set lk [liberty::attr $c cell_leakage_power]
            set s $head
            append s "Vdd vdd 0 $vdd\nX1 [lmap p $ports {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : "y"}}] $cell\n"
            append s ".control\nop\nprint -i(vdd)*$vdd*1e12\nmeas_done\n.endc\n.end\n"
            # an op point: print the supply power in pW
            set s [string map [list "print -i(vdd)*$vdd*1e12\nmeas_done\n" "let p = -i(vdd)*$vdd*1e12\necho simend = 1\necho leak = \$&p\n"] $s]
            set r [char::run_deck $work $cell $s]
            return [list "leakage pW" $lk [char::need $r leak]]
        }
        comb {
            lassign [lindex [dict get $desc arcs] 0] in out sense
            set t [liberty::timing [liberty::pin $c $out] $in]
            lassign [liberty::table $lib $t cell_rise] i1 i2 rows
            set sl [lindex $i1 3]; set cl [lindex $i2 3]; set val [lindex $rows 3 3]
            # input edge that makes the output rise
            set r0 [expr {$sl/0.6}]
            if {$sense eq "negative_unate"} { set v0 $vdd; set v1 0 } else { set v0 0; set v1 $vdd }
            set s $head
            append s "Vdd vdd 0 $vdd\nVin a 0 pwl(0 $v0 2n $v0 [expr {2 + $r0}]n $v1)\n"
            append s "X1 [lmap p $ports {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : $p eq $in ? "a" : $p eq $out ? "y" : "n_$p"}}] $cell\n"
            append s "Cl y 0 ${cl}p\n.control\ntran 10p 20n\n"
            append s "meas tran d trig v(a) val=$vh [expr {$sense eq "negative_unate" ? "fall" : "rise"}]=1 targ v(y) val=$vh rise=1\n"
            append s "meas tran simend find v(y) at=19.9n\n.endc\n.end\n"
            set r [char::run_deck $work $cell $s]
            return [list "cell_rise $in->$out slew $sl load $cl" $val [expr {[char::need $r d]*1e9}]]
        }
        flop {
            set C [dict get $desc clk]; set D [dict get $desc d]; set Q [dict get $desc q]
            set t [liberty::timing [liberty::pin $c $Q] $C rising_edge]
            lassign [liberty::table $lib $t cell_rise] i1 i2 rows
            set sl [lindex $i1 3]; set cl [lindex $i2 3]; set val [lindex $rows 3 3]
            set N [dict get $desc latency]
            # clock: period 10 ns, 2N edges; D low for the first N, then high
            set r0 [expr {$sl/0.6}]
            set pw "0 0"
            for {set k 0} {$k < 2*$N} {incr k} {
                set t50 [expr {5.0 + 10*$k}]
                append pw [format " %.4fn 0 %.4fn $vdd %.4fn $vdd %.4fn 0" [expr {$t50-$r0/2}] [expr {$t50+$r0/2}] [expr {$t50+5-$r0/2}] [expr {$t50+5+$r0/2}]]
            }
            set td [expr {5.0 + 10*$N - 5}]
            set tlast [expr {5.0 + 10*(2*$N-1)}]
            set s $head
            append s "Vdd vdd 0 $vdd\nVc c 0 pwl($pw)\nVd d 0 pwl(0 0 ${td}n 0 [expr {$td+0.1}]n $vdd)\n"
            set st [dict get $desc static]
            append s "X1 [lmap p $ports {expr {$p eq "VDD" ? "vdd" : $p eq "VSS" ? "0" : $p eq $C ? "c" : $p eq $D ? "d" : $p eq $Q ? "q" : [dict exists $st $p] ? ([dict get $st $p] ? "vdd" : "0") : "n_$p"}}] $cell\n"
            append s "Cl q 0 ${cl}p\n.control\ntran 10p [expr {$tlast + 5}]n\n"
            append s "meas tran d trig v(c) val=$vh rise=1 td=[expr {$tlast-2}]n targ v(q) val=$vh rise=1 td=[expr {$tlast-2}]n\n"
            append s "meas tran simend find v(q) at=[expr {$tlast + 4.9}]n\n.endc\n.end\n"
            set r [char::run_deck $work $cell $s]
            return [list "cell_rise $C->$Q slew $sl load $cl" $val [expr {[char::need $r d]*1e9}]]
        }
    }
}

# copy of a Liberty with the checked value of one cell halved
proc resim::damage {src dst cell} {
    set f [open $src]; set t [read $f]; close $f
    set i [string first "cell ($cell)" $t]
    if {$i < 0} { char::fail "no cell $cell in $src" }
    set desc [char::describe $cell]
    switch -- [dict get $desc kind] {
        comb - flop {
            # 4th row, 4th value of the first cell_rise table of the cell
            set j [string first "cell_rise" $t $i]
            set v [string first "values" $t $j]
            set pos $v
            for {set n 0} {$n < 3} {incr n} { set pos [string first "\"" $t [expr {$pos+1}]]; set pos [string first "\"" $t [expr {$pos+1}]] }
            # pos: closing quote of row 3; the opening quote of row 4 follows
            set q0 [string first "\"" $t [expr {$pos+1}]]
            set q1 [string first "\"" $t [expr {$q0+1}]]
            set vals [split [string range $t [expr {$q0+1}] [expr {$q1-1}]] ,]
            lset vals 3 " [char::ft [expr {[string trim [lindex $vals 3]]/2.0}]]"
            set t [string replace $t [expr {$q0+1}] [expr {$q1-1}] [join $vals ,]]
        }
        tie - fill {
            regexp -start $i -indices {cell_leakage_power : ([-0-9.]+);} $t -> ix
            set old [string range $t {*}$ix]
            set t [string replace $t {*}$ix [char::fl [expr {$old/2.0 + ($old == 0 ? 1.0 : 0)}]]]
        }
    }
    set f [open $dst w]; puts -nonewline $f $t; close $f
}

proc resim::main {argv} {
    variable TOL
    set opt [dict create -corner tt_1p20V_27C -lib {} -cells {} -damage {}]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { char::fail "unknown option '$k' (use -lib -corner -cells -damage)" }
        dict set opt $k $v
    }
    set corner [dict get $opt -corner]
    if {![dict exists $::char::CORNERS $corner]} { char::fail "unknown corner '$corner'" }
    set libf [dict get $opt -lib]
    if {$libf eq {}} { set libf $::char::root/views/lib/sehold_$corner.lib }
    set cells [dict get $opt -cells]
    if {$cells eq {}} { set cells [registered] }
    set dmg [dict get $opt -damage]
    # each kind of run works in its own folder: the gate runs them in parallel
    set work $::char::root/build/char/resim/$corner[expr {$dmg ne {} ? ".damage" : ""}]
    file delete -force $work
    if {$dmg ne {}} {
        file mkdir $work
        damage $libf $work/damaged.lib $dmg
        puts "damaged copy: $work/damaged.lib ($dmg checked value halved)"
        set libf $work/damaged.lib
        set cells [list $dmg]
    }
    set lib [liberty::parse $libf]
    set bad {}
    foreach cell $cells {
        if {[catch {check_cell $lib $corner $cell $work} res]} {
            puts "FAIL $cell: $res"; lappend bad $cell; continue
        }
        lassign $res what tv sv
        if {$what eq "devices"} {
            puts "FAIL $cell: fill/tap cell holds $sv transistors"; lappend bad $cell; continue
        }
        if {$tv == 0 && $sv == 0} {
            puts "ok   $cell: $what = 0 (table) and 0 (netlist)"; continue
        }
        set err [expr {$tv == 0 ? 1e9 : ($sv - $tv)/double($tv)}]
        set st [expr {abs($err) <= $TOL ? "ok  " : "FAIL"}]
        puts [format "%s %-18s %-40s table %10.5f  sim %10.5f  error %+6.2f %%" $st $cell $what $tv $sv [expr {100*$err}]]
        if {$st eq "FAIL"} { lappend bad $cell }
    }
    if {$dmg ne {}} {
        if {$dmg in $bad} { puts "PASS: the halved value of $dmg was caught"; return 0 }
        puts "FAIL: the halved value of $dmg was NOT caught"; return 1
    }
    puts "[expr {[llength $cells]-[llength $bad]}] of [llength $cells] cells within [expr {int($TOL*100)}] % ($libf)"
    return [expr {[llength $bad] > 0}]
}

# the kit files the re-simulation uses must be there (table: tcl/kit.tcl); exit 2 names what is missing
source [file join $here .. tcl kit.tcl]
kit::require resim
if {[catch {resim::main $argv} rc]} { puts stderr "ERROR: $rc"; exit 2 }
exit $rc
